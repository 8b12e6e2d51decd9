# Weak comparator in the transient paths

**Seen.** In the first form of the DC-coupled dip path, VOUT still fell to 0.55 V on the 1 to 10 mA step (tt, VIN = 1.8 V). The comparator carried only 3.5 uA with 1 V across its gate and source.

**Cause.** The comparator and its follower were 4 um x 2 um PMOS devices. At that length an sg13_hv PMOS is far too weak for a path that must reach tens of microamperes within a few hundred millivolts of error.

**Fix.** Every follower and comparator is 0.5 um long, and the comparator is four followers wide, so it rests at 0.5 uA in weak inversion and its current grows with the error from there.
