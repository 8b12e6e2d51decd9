# Dip and release paths driving each other

**Seen.** With a mirror gain of 80 from the dip comparator to GATE, the 1 to 10 mA step left VOUT swinging between 0.3 V and 1.7 V at about 8 MHz on every corner tried (tt and ss_cold at 1.8 V, ff_hot at 3.3 V). Each path drove GATE past the other path's dead zone.

**Cause.** The loop that an active path closes holds VOUT and GATE, two nodes that act nearly as integrators while the diode current is small. An exponential comparator feeding a gain of 80 put its crossover far above the gate pole.

**Fix.** A 10 kOhm resistor in each comparator's source (XRUC, XROC) bounds the slope at GATE per volt of VFB, near 2 mS for the dip path, which mirrors 20 times, and near 1 mS for the release path, which mirrors 10 times. The 1 to 10 mA step then settles without ringing.
