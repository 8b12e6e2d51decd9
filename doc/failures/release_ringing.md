# Ringing of the release path at ff_hot

**Seen.** With the release path mirroring 20 times through a 10 kOhm source resistor, the 10 to 1 mA release rang at about 5 MHz for 4 us at ff_hot and VIN = 3.3 V, and the overshoot was 302 mV.

**Cause.** Current sourced into GATE takes it away from the gate diode, so the gate pole falls while the release path acts. Each pulse also restarts the path from its dead zone, where both of its mirror nodes are discharged.

**Fix.** The release path mirrors 10 times through 5 kOhm, which keeps the same bound on the slope with half the gain at the edge of the dead zone. The ringing is gone, and the release sink removes most of the charge instead (next note).
