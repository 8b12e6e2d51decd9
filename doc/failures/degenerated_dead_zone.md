# Dead zone lost to the comparator's degeneration

**Seen.** With the dip comparator's degeneration raised to 25 kOhm (and the reference side's to 3.1 kOhm in a resistor of another width), a hand-run deck of the paths alone with GATE held (not kept) drew 6.5 uA from GATE at ff_hot with VFB 50 mV above VREFS, so the dip path conducted at rest. At ss_hot the same path still reached only 61 uA at 300 mV of error.

**Cause.** The dead zone is 1.5 times the feedback side's rest current, which rests at a ninth of the tail only while both degeneration drops match. The two resistors were of different widths, so their ratio moved with the corner, and the larger drop (0.3 V at full current) left the offset to the resistors rather than to the transistors' ratio.

**Fix.** The degeneration stays at 4.2 kOhm and 0.52 kOhm, both in the same 1 um and 2 um strips as before, and the variant was not kept.

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
