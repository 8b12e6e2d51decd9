# Operating point of the capped copy

**Seen.** With the copy's source fed only by a PMOS mirror of the dip path's feed diode, `signoff sim paths/paths.toml dip --corner tt --at iload=1m` fell back to the transient operating point in all three offsets, and the runs did not finish, because the AC deck holds the amplifier's input on a 1 F capacitor.

**Cause.** At rest the mirror is off, so the copy's source node rests between two devices that are both off, and Newton, gmin stepping and source stepping fail.

**Fix.** A PB-biased PMOS of a fraction of a unit feeds the copy's source at rest (XMUB, XMOB), so the node is defined. The AC decks raise their capacitor to 1 F only after the operating point, so a fallback would at least start from a settled amplifier.

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
