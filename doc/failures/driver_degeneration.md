# Phase margin at 20 mA

**Seen.** The first cut had -12 deg of phase margin at 20 mA (VIN = 1.8 V, tt), with crossover at 17 MHz, against 61 deg at 0.1 mA.

**Cause.** The loop gain above the Rz-Cz zero scales with the driver transconductance. That transconductance follows the load, so the crossover moved from 0.6 MHz to 17 MHz, above the N1 pole set by Rz and the driver gate.

**Fix.** XRD (1.3 kOhm) degenerates the driver, so its transconductance stops growing near 0.7 mS. The crossover at 20 mA fell to about 5 MHz. The driver current of 200 uA drops 0.3 V across XRD, and that headroom is why the PCAS diode was widened (next note).
