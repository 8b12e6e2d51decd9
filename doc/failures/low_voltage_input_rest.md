# Rest state of the low-voltage inputs

**Seen.** In a hand-run copy of the fullrange deck at ff_cold and VIN = 3.3 V, VOUT rested at 1.37 V before the first edge. The dip path sank 3 uA from GATE, the release path sourced 30 uA into it, and the release sink drew 8 to 12 mA, all at a steady load of 0.1 mA. The variant had the lead's standing current at 4 uA and the common gates XDH and XRH on NCAS.

**Cause.** With its gate on NCAS (0.79 V at ff_cold), XDH held DI near 0.16 V. The dead-zone sink XDK, 2 um long and carrying several microamperes, left saturation there, sank less than the lead and the common gate fed into DI, and the shunt XDN took the rest. The dip path then conducted at rest, VOUT rose, and the release path and the sink answered. A second error had the same effect: sinks 4 um long mirrored from the 2 um bias diode carried 2.35 units where 2 were meant, so the dead zone, set by a ratio of currents, was off by a fraction of a unit.

**Fix.** The common gates take their bias from VC, a replica of their own VGS at the same current density plus 250 kOhm times one bias unit (XCB, XCR, XCV), so DI, RI and the lead's input DL sit near 0.25 V at every corner. Every device of the dead-zone balance is 2 um long, as the bias diode is. Hand-run decks of the operating point at the five corners with their own VIN, and at tt and ff_cold with 1.8 V and ss_hot with 3.3 V, each at 0.1 and 20 mA, then showed the paths at 18 nA or less and the sink at 98 nA or less at rest (both at ff_hot, VIN = 3.3 V), and Newton converged without the transient fallback. Those decks are not kept.
