# Dip boost fed into N1

**Seen.** With the dip boost's current fed into N1, a 1 to 10 mA step left VOUT in a relaxation oscillation of 0.3 V peak to peak that never stopped (tt, VIN = 2.5 V).

**Cause.** N1 moves by the boost current times Rz at once, and the driver's gain is exponential. The boost loop then had a gain far above the main loop's, with the delay of the detector node in it.

**Fix.** The boost current charges Cz (node NZ) instead, so it acts as an integrator. The oscillation is gone, and the undershoot at tt fell from about 400 mV to under 150 mV once Cz was reduced to 36 pF.
