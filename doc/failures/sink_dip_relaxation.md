# Relaxation between the release sink and the dip path

**Seen.** Two stronger sinks rang after the 20 to 0.1 mA release in hand-run decks at ss_hot and ff_cold with VIN = 3.3 V (overshoot attempt 31). VOUT swung by 150 to 450 mV at 10 to 12 MHz. Each time the sink pulled VOUT down, the dip path conducted 50 to 110 uA from GATE for about 20 ns, although VOUT was still 70 to 250 mV above 1.2 V. At ss_hot the swings grew for 6 us: the driver rose from 190 to 900 uA, the pass and the sink each carried 50 to 90 mA, and VOUT stayed between 1.5 and 2.9 V.

**Cause.** The dip path's lead passes its dead zone once VOUT falls faster than about 3 V/us (half a bias unit over 0.25 pF), whatever the level of VOUT, and 1 mA of net sink current on the 250 pF at VOUT is enough for that. Each pulse of the dip path puts twice its GATE current into Cz, so N1 and the driver climb, and the sink's cap, 160 times the driver copy, climbs with them. A sink whose gate node SD is slow against the loop at VOUT overshoots its own target every cycle, so the pulses repeat.

**Fix.** The sink's slope is kept at the one that the lead capacitor XCML damps (doc/transient.md), and its comparator's rest current at 2 uA. With the design, the hand-run decks show no dip-path current after any release at the five corners.
