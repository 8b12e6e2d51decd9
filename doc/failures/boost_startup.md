# Dip boost at power-up

**Seen.** With the boost PMOS on VIN and its gate coupled to VSNS, a 10 us ramp of VIN to 3.3 V drove VOUT to 2.1 V (ff_cold). A later NMOS detector pushed VOUT to 1.5 V at power-up.

**Cause.** In the first form the gate lagged a rising VIN, which the boost read as a dip. In the second, the detector's gate settles through 1 MOhm in 20 us while its current source XMDP came up at once, so the boost pushed Cz during the ramp.

**Fix.** The detector is VSS-referenced and coupled to VSNS only, XMDP's gate reaches PB through the same 20 us (PBF), and the reference rises through a 20 us soft start (XRSS, XCSS). The start-up peak is 1.21 V or less on the corners tried.
