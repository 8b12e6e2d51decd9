# Ringing of the third form's first variant

**Seen.** With the dip path's slope near 1 mS at GATE and its copy uncapped, `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3` held VOUT in an 8 MHz oscillation between 0.04 and 3.06 V from the step to 20 mA to the end of the record, with both paths and the sink taking turns and NZ wound up to 2.7 V. The AC run of the dip path at full slope (`signoff sim paths/paths.toml dip --corner tt --at iload=100u,1m,20m`) gave 22.5, 14.2 and 15.8 deg.

**Cause.** The comparator's source node, held by a flipped-voltage follower at 0.25 uA, moved by a fifth of the input at 10 MHz and resonated near 50 MHz, adding about 17 deg of lag, and the slope was three to ten times what the gate pole allows at 0.1 and 1 mA.

**Fix.** The comparators became differential pairs with a tail current, whose common source needs no follower, and the slope was lowered to about 0.3 mS with the copy's conductance added at light load (doc/attempts/undershoot.md, attempts 52 and 54 to 60).

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
