# Ideal load current sink

**Seen.** With an ideal current source as the load, the operating point at the cold corners converged to VOUT between -2 V and -12 V, and a step bench drove VOUT to -2 V when the loop fell behind.

**Cause.** An ideal sink keeps its current with no supply behind it, so an unpowered or lagging output is pulled below ground. No electronic load does that.

**Fix.** Every bench loads VOUT with the set current times (1 - exp(-VOUT / 50 mV)). Above 0.6 V the factor is 1 to within 1e-5, so figures at 1.2 V are unchanged.
