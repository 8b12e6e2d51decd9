# Release path latched by its own copy

**Seen.** With the release path's copy of the gate diode capped by a mirror of twice the release current, `signoff sim signoff/macsel.toml step --corner ss_hot --at vdd=1.8` showed VOUT in a relaxation oscillation between 0.08 and 1.42 V with a period of about 10 us, from the first microsecond on. Both paths conducted at once.

**Cause.** The copy adds its current to the release path's diode node OD, and its cap follows the current of that same node, so the loop through the copy and the cap has a gain equal to the cap's ratio. At a ratio of two it latches on.

**Fix.** The cap of the release copy is half the mirror current (XMOS 2 um against XMOQ 4 um), and the copy's rest current from XMOB stays below the release path's dead zone.

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
