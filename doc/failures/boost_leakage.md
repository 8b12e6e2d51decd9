# Leakage of the dip boost into Cz

**Seen.** After the dip boost was tied to NZ, the DC loop gain at VIN = 1.8 V, 20 mA and ss_hot fell from 85 dB to 47 dB.

**Cause.** NZ follows N1 to 1.29 V there, above the PMOS XMDC's gate (PCAS, 0.84 V). XMDC then conducts backwards in weak inversion, from NZ to the detector node, and the leakage shunts the amplifier's output.

**Fix.** XMDB, an NMOS in series whose gate is the detector node DQ, opens only while the boost is active. The loop gain returned to 85 dB.
