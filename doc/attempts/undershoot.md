# Undershoot attempts

The specification's limit is 250 mV for a 1 to 10 mA step with 1 us edges, at every corner and both VIN ends. Each attempt below was simulated on the schematic in hand-run ngspice decks with the step of `benches/step.sp`; the last one is the design in `circuit/error_amp.spice`, and its figures come from `signoff run signoff/macsel.toml`.

| Attempt | Dip boost | Result |
|---|---|---|
| 1 | None (error amplifier, Rz-Cz and driver only) | VOUT collapsed to the load's 50 mV fold-back: the linear loop moves N1 by 0.25 V per volt of droop |
| 2 | Common-gate NMOS, source coupled to VSNS through 2 pF, drain into the amplifier's mirror | VOUT still collapsed: the coupling capacitor delivers only C dV/dt, about 0.5 uA |
| 3 | PMOS on VIN, gate coupled to VSNS and biased through 1 MOhm, drain into N1 (the form first planned) | 241 mV at tt, but 1.39 to 2.1 V at power-up, as the review's second case predicted |
| 4 | VSS-referenced dead-zone detector, surplus into N1 | 290 to 400 mV at tt with an endless relaxation oscillation |
| 5 | Same detector, surplus into Cz, blocking NMOS, cascoded detector, 48 uA | 81 to 176 mV on four corners; ss_cold at VIN = 1.8 V still misses (see `signoff/pending`) |

At ss_cold and VIN = 1.8 V the boost's PMOS cascode XMDC needs the detector node within about 0.15 V of VIN before it conducts, and the highest thresholds of the kit leave it nearly off. The next attempt is to bias XMDC's gate from its own replica rather than from PCAS, so that it turns on at the same overdrive on every corner.

## DC-coupled paths on GATE

The detectors above were replaced by paths that compare VFB with the soft-started VREFS (`circuit/error_amp.spice`). A folded flipped-voltage follower holds the dip comparator's source at VREFS + VSG, so the comparator's current grows with the error and no tail bounds it. Its drain feeds a diode that conducts only the current above a fixed multiple of the comparator's rest current (the dead zone), and that diode is mirrored onto GATE and, at a fifth of the GATE current, into Cz.

Attempts 6 to 12 and 14 were simulated on the schematic in hand-run ngspice decks with the stimulus of `benches/step.sp` (1 to 10 mA) and of `benches/fullrange.sp` (0.1 to 20 mA), and attempt 10 also by `signoff sim` on the step and fullrange benches. Those decks are not kept. Where a form was run at all ten corner and supply points, the table gives the points above 250 mV.

| Attempt | Dip path | 1 to 10 mA | 0.1 to 20 mA |
|---|---|---|---|
| 6 | Comparator 4 um x 2 um, mirror gain 20, 10 kOhm in its source | 653 mV at tt, 663 mV at ss_cold (1.8 V) | not run |
| 7 | Comparator 10 um x 0.5 um, 5 kOhm | 321 mV at tt, 322 mV at ss_cold (1.8 V), 315 mV at ff_hot (3.3 V) | not run |
| 8 | Comparator 20 um x 0.5 um at 0.5 uA, mirror gain 80, 10 kOhm | above 1 V everywhere, in an 8 MHz oscillation with the release path | not run |
| 9 | Mirror gain 20, 5 kOhm, dead zone 1.5 times the rest current | ss_hot 288 and 252 mV, ff_cold at 3.3 V oscillating (1201 mV) | 888 mV at tt (1.8 V), 1158 mV at ss_cold (1.8 V), 631 mV at ff_hot (3.3 V) |
| 10 | Mirror gain 20, 10 kOhm | ss_hot 332 and 288 mV, ss_cold 264 mV at 1.8 V | 424 mV at tt (1.8 V), 438 mV at ss_cold (1.8 V), 1029 mV at ff_hot (3.3 V) |
| 11 | Biases that follow the gate diode's current (a 1/30 copy from GATE plus 20 nA), dead zone twice the rest current | 326 mV at tt (1.8 V), 411 mV at ss_hot (1.8 V), 268 mV at ff_cold (3.3 V) | 740, 1151 and 1024 mV at tt (1.8 V), ss_hot (1.8 V) and ff_hot (3.3 V) |
| 12 | Attempt 13 with a mirror gain of 40 and 15 or 20 kOhm | oscillating at 3.3 V on tt, ff_cold and ff_hot | not run |
| 13 | Attempt 10 with a dead zone of 1.25 times the rest current (the design) | see below | see below |
| 14 | Attempt 13 with the release and sink followers' shunts 3 um wide instead of 8 um, so that they turn off faster | 322 mV at ss_hot (1.8 V), 158 mV at ff_cold (3.3 V), 229 mV at tt (1.8 V), as attempt 13 | 1154 mV at ff_cold (3.3 V), 1017 mV at ff_hot (3.3 V), 416 mV at tt (1.8 V), the limit cycle at ff_cold unchanged |

Attempt 14 changed nothing and was not kept, so attempt 13 is the design. The figures of its signoff runs are in the table below. They come from `signoff sim signoff/macsel.toml step --corner CORNER` and `signoff sim signoff/macsel.toml fullrange --corner CORNER` on the schematic, one run for each of the five corners.

| Corner | 1 to 10 mA, 1.8 V | 1 to 10 mA, 3.3 V | 0.1 to 20 mA, 1.8 V | 0.1 to 20 mA, 3.3 V |
|---|---|---|---|---|
| tt | 229 mV | 200 mV | 416 mV | 349 mV |
| ss_hot | 322 mV | 278 mV | 1155 mV | 1140 mV |
| ss_cold | 259 mV | 223 mV | 433 mV | 379 mV |
| ff_cold | 185 mV | 158 mV | 308 mV | 1113 mV |
| ff_hot | 227 mV | 202 mV | 1102 mV | 1017 mV |

The specification's step is still missed at ss_hot and at ss_cold with VIN = 1.8 V, and the step across the whole load range is missed everywhere. Two limits meet here. The loop that the dip path closes holds GATE and VOUT, and while the gate diode carries little current both act nearly as integrators. The path is damped only if its slope stays below about the gate diode's transconductance, which is 30 uS at 0.1 mA and 0.3 mS at 1 mA (doc/failures/light_load_dip.md). A steeper path rings at ff_cold, and a gentler one leaves the slow corners short of current, because at ss_hot the comparator's source sits only 1.06 V above ground and its drain, the mirror diode, runs out of headroom near 45 uA at GATE. Attempt 11 met the damping condition at every load, but its biases are then only tens of nanoamperes at 0.1 mA, so its internal nodes were too slow to catch the edge.

The next form to try keeps the followers' bias fixed, so that the internal nodes stay fast, and scales only the current that reaches GATE with a copy of the gate diode's current, for example through a translinear multiplier ahead of the output mirror. The dip path's diode should also be made wider with its output, to give the ss_hot corner headroom.
