# Gate-diode copy without a cap

**Seen.** In the first variant of the third form, a copy of the gate diode (a 6 um PMOS on GATE through 270 kOhm, mirrored five times into the dip path's diode node UD) left the dip path without any GATE current at 20 mA on ss_hot and ff_hot, even with VFB 150 mV below VREFS, and moved its onset to 100 to 185 mV at 10 and 20 mA (a hand-run deck of the paths alone on the schematic, with GATE held at the gate voltage of each load; not kept).

**Cause.** The copy follows the diode current, so at heavy load it draws hundreds of microamperes at GATE level, which the comparator must exceed before the path acts. A conductance of x gm_D costs x times the diode current in weak inversion and more in strong inversion.

**Fix.** The copy is capped by a PB-biased current source of three quarters of a bias unit, so it adds about three times gm_D at 0.1 mA and little above 1 mA, where the gate pole no longer needs it. The cap still moves the onset by about 20 to 40 mV at heavy load (doc/attempts/undershoot.md, attempts 54 to 60).

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
