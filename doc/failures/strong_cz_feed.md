# Cz feed too strong

**Seen.** With the dip path feeding about 6.7 times its GATE current into Cz and the release path draining twice its GATE current, `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3` ended in a limit cycle after the release to 0.1 mA (VOUT about 1.28 V on average with extrema well beyond 25 mV to the end of the record), and the 1 to 10 mA step at ss_hot grew from 272 to 281 mV.

**Cause.** The feed integrates on Cz, so with VOUT's own integration the loop through Cz is second order, and it is damped only while its zero, at the feed's gain times the driver's transconductance over the path's slope times Cz, stays well below the path's crossover. At 20 mA the driver's transconductance is about 0.6 mS and the zero reaches the crossover near a feed of one to two times the GATE current. Both paths feeding the same node then drive each other through it.

**Fix.** The dip path feeds about three times its GATE current (XMUW) and the release path drains once its GATE current (XMOZ).

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
