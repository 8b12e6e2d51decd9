# Ringing of the release path

**Seen.** With the release path mirroring 20 times through a 10 kOhm source resistor, the 10 to 1 mA release rang at about 5 MHz for 4 us at ff_hot and VIN = 3.3 V. With 10 times through 5 kOhm it rang at ff_cold and VIN = 3.3 V (803 mV of overshoot), and after the 20 to 0.1 mA release VOUT swung between 0 V and VIN for 4 us at tt and ss_cold, then held a small limit cycle for 50 us (2087 mV of overshoot at ss_cold, VOUT at 1.135 V 50 us after the edge).

**Cause.** Current sourced into GATE takes it away from the gate diode, so the gate pole falls while the release path acts. Each pulse also restarts the path from its dead zone, where both of its mirror nodes are discharged, and the dip path then answers the undershoot that follows.

**Fix.** The release path mirrors 10 times through 10 kOhm, which bounds its slope near 1 mS at GATE per volt of VFB, and the release sink takes more of the charge. The oscillations are gone at every corner; the overshoot that remains is listed in doc/attempts/overshoot.md.
