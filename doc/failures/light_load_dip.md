# Dip path at light load

**Seen.** On the 0.1 to 20 mA step the dip path rises in pulses of about 125 ns. At tt and VIN = 1.8 V the ringing decays within 0.5 us and the dip is 424 mV; at ff_hot and VIN = 3.3 V it grows and VOUT falls to 0.17 V. A larger output device or a feed of half the path's current into Cz made the pulses grow at tt too.

**Cause.** At 0.1 mA the gate diode carries about 1 uA, so GATE integrates whatever the path sinks, and VOUT integrates the pass current: the loop has two integrators and the delay of the path's discharged mirror node. The path switches off between pulses, and each restart costs that delay again. The path also saturates near 100 uA, half of what the 20 mA load needs before the driver has caught up.

**Fix.** Not found yet. The step rows on the full load range stay open; see doc/attempts/undershoot.md.
