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
| 13 | Attempt 10 with a dead zone of 1.25 times the rest current (the design) | see the first table below | see the first table below |
| 14 | Attempt 13 with the release and sink followers' shunts 3 um wide instead of 8 um, so that they turn off faster | 322 mV at ss_hot (1.8 V), 158 mV at ff_cold (3.3 V), 229 mV at tt (1.8 V), as attempt 13 | 1154 mV at ff_cold (3.3 V), 1017 mV at ff_hot (3.3 V), 416 mV at tt (1.8 V), the limit cycle at ff_cold unchanged |
| 15 | Attempt 13 with the dip path's diode XMUM and its mirrors XMUO and XMUZ four times wider in W/L at the same ratios, all 0.5 um long (not kept) | see the second table below | see the second table below |

Attempt 14 changed nothing and was not kept. The figures of attempt 13's signoff runs are in the table below. They come from `signoff sim signoff/macsel.toml step --corner CORNER` and `signoff sim signoff/macsel.toml fullrange --corner CORNER` on the schematic, one run for each of the five corners.

| Corner | 1 to 10 mA, 1.8 V | 1 to 10 mA, 3.3 V | 0.1 to 20 mA, 1.8 V | 0.1 to 20 mA, 3.3 V |
|---|---|---|---|---|
| tt | 229 mV | 200 mV | 416 mV | 349 mV |
| ss_hot | 322 mV | 278 mV | 1155 mV | 1140 mV |
| ss_cold | 259 mV | 223 mV | 433 mV | 379 mV |
| ff_cold | 185 mV | 158 mV | 308 mV | 1113 mV |
| ff_hot | 227 mV | 202 mV | 1102 mV | 1017 mV |

With attempt 13 the specification's step was missed at ss_hot and at ss_cold with VIN = 1.8 V, and the step across the whole load range was missed everywhere. Two limits meet here. The loop that the dip path closes holds GATE and VOUT, and while the gate diode carries little current both act nearly as integrators. The path is damped only if its slope stays below about the gate diode's transconductance, which is 30 uS at 0.1 mA and 0.3 mS at 1 mA (doc/failures/light_load_dip.md). A steeper path rings at ff_cold, and a gentler one leaves the slow corners short of current, because at ss_hot the comparator's source sits only 1.06 V above ground and its drain, the mirror diode, runs out of headroom near 45 uA at GATE. Attempt 11 met the damping condition at every load, but its biases are then only tens of nanoamperes at 0.1 mA, so its internal nodes were too slow to catch the edge.

## Attempt 15: a wider gate diode for the dip path

At ss_hot the comparator's source sits 1.06 V above ground, and the diode XMUM of attempt 13 needs 0.89 V at 2 uA, so the comparator runs out of drain headroom near 45 uA at GATE. Attempt 15 makes XMUM and its mirrors XMUO (onto GATE) and XMUZ (into the NZ feed) wider at the same W/L ratios of 20 and 4, and 0.5 um long. The length rule allows that, because UD is held by a diode and stayed below 0.9 V in the hand-run decks at ss_hot and ff_cold. The comparator, its 10 kOhm, the dead zone and the followers are unchanged, and so is the standing current.

The sizes were chosen from the variants below. They were simulated in hand-run ngspice decks built from the signoff decks of the step and fullrange benches, with the extracted core and each variant of `circuit/error_amp.spice`. Those decks are not kept. The first row is attempt 13, whose figures come from `signoff sim` runs on the extracted core, and the hand-run decks reproduced its 0.1 to 20 mA figures to 0.1 mV.

| XMUM | XMUO | XMUZ | W/L, times attempt 13 | 1 to 10 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ff_cold, 3.3 V |
|---|---|---|---|---|---|---|
| 0.5 um x 1 um | 5 um x 0.5 um | 2 um x 1 um | 1 | 319 mV | 1154 mV | 1140 mV, limit cycle |
| 2 um x 1 um | 20 um x 0.5 um, 2 fingers | 8 um x 1 um | 4 | 305 mV | 527 mV | 1202 mV, limit cycle |
| 4 um x 1 um | 40 um x 0.5 um, 4 fingers | 16 um x 1 um | 8 | 302 mV | 506 mV | 1202 mV, limit cycle |
| 8 um x 1 um | 80 um x 0.5 um, 8 fingers | 32 um x 1 um | 16 | not run | 1110 mV, ringing | not run |
| 0.5 um x 0.5 um | 10 um x 0.5 um | 2 um x 0.5 um | 2 | 288 mV | 1036 mV | 214 mV |
| 1 um x 0.5 um | 20 um x 0.5 um, 2 fingers | 4 um x 0.5 um | 4 (kept) | 294 mV | 535 mV | 243 mV |
| 2 um x 0.5 um | 40 um x 0.5 um, 4 fingers | 8 um x 0.5 um | 8 | 307 mV | not run | not run |
| 0.9 um x 0.45 um | 18 um x 0.45 um, 2 fingers | 3.6 um x 0.45 um | 4 | 286 mV | not run | 1180 mV, limit cycle |

Whether the step to 20 mA at ff_cold settles or locks into the limit cycle turns on small differences in the mirror. A DC run of each mirror alone, with the output held at 1 V and 0.5 to 5 uA in the diode (a hand-run deck on the kit's MOS corner models, not kept), shows that the narrow diode of attempt 15 gives a current gain well below its W/L ratio on the cold corners.

| Corner | XMUO over XMUM, attempt 13 | XMUO over XMUM, attempt 15 | XMUM VGS at 2 uA, attempt 13 | XMUM VGS at 2 uA, attempt 15 |
|---|---|---|---|---|
| tt | 15.9 to 19.2 | 15.0 to 15.4 | 0.86 V | 0.72 V |
| ss_hot | 12.4 to 18.6 | 17.7 to 17.9 | 0.89 V | 0.74 V |
| ss_cold | 11.9 to 15.4 | 11.9 to 12.9 | 0.90 V | 0.80 V |
| ff_cold | 18.7 to 19.8 | 11.7 to 12.4 | 0.80 V | 0.67 V |
| ff_hot | 17.7 to 21.0 | 17.4 to 17.8 | 0.78 V | 0.61 V |

So attempt 15 keeps the drawn ratios, but its slope at GATE is about 40 % lower than attempt 13's at ff_cold, and higher at ss_hot while the path carries little current. The lower gain at ff_cold is the likely reason that the step to 20 mA settles there, and the lower gain at ss_cold the likely reason that the 1 to 10 mA step at ss_cold grew from 259 to 271 mV. The damping at ff_cold therefore rests on the kit's narrow-width behaviour, and three of the five variants run at ff_cold lock in, so you should rerun the fullrange bench after any change to these three devices.

The figures of attempt 15 are in the table below, with the core extracted and fingers merged and every other block on the schematic. They come from `signoff sim -j 5 signoff/macsel.toml step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` (1 min 12 s of wall time) and the same command for the fullrange bench (3 min 42 s).

| Corner | 1 to 10 mA, 1.8 V | 1 to 10 mA, 3.3 V | 0.1 to 20 mA, 1.8 V | 0.1 to 20 mA, 3.3 V |
|---|---|---|---|---|
| tt | 231 mV | 173 mV | 393 mV | 312 mV |
| ss_hot | 294 mV | 237 mV | 535 mV | 431 mV |
| ss_cold | 271 mV | 192 mV | 455 mV | 349 mV |
| ff_cold | 188 mV | 136 mV | 327 mV | 243 mV |
| ff_hot | 218 mV | 178 mV | 379 mV | 323 mV |

With attempt 15 the limit cycle is gone at the nominal point: VOUT is back within 1.164 to 1.236 V 50 us after every edge of the full-range profile at all ten points. The other rows that were met with attempt 13 were still met, in the runs below, all on the extracted core.

| Bench | Corners | Worst figure | Wall time |
|---|---|---|---|
| loop | all five | phase margin 46.8 deg at ff_hot, 0.1 mA, 3.3 V, DC loop gain 84.7 dB at ss_hot (the run at ss_cold, 0.1 mA, 1.8 V took its operating point from the transient fallback, see `doc/failures/operating_point.md`) | 1 min 16 s |
| startup | all five | 1.2012 V peak and settled at ff_cold and ff_hot, 125 C, 3.3 V | 3 min 4 s |
| ground | tt, ff_hot | 35.4 uA at tt, 3.3 V | 14 s |
| function | tt, ff_hot | VOUT error 0.101 %, monitor error 1.47 % at ff_hot | 1 min 21 s |
| psrr | ss_hot | 43.6 dB at 1 kHz, 1.8 V, 20 mA | 6 s |
| dc | all five | VOUT 1.1998 to 1.2012 V | 10 s |
| monitor (no mismatch samples) | all five | gain error 1.47 % at ff_hot, 3.3 V | 14 s |
| senseloop | all five | 85.5 deg, and 80.6 deg at 0.1 mA | 32 s |
| model | all five | model against transistors +18.4 % at ff_cold | 1 min 18 s |
| planted fault amplifier_bias_swap, from `signoff run -j 5 signoff/macsel.toml --only faults` | all five | still caught, `model_undershoot` fails at four corners (`doc/model.md`) | about 5 min, the clean rerun of every row stopped before it finished |

The model's worst difference grew from 3.8 % (attempt 13, the same command) to 18.4 % against a limit of 20 %, and it is +9.4 % at tt. The fit itself still succeeds at every corner, with the dip path fitted within 6.4 % of its peak current.

At the crossed corners of `doc/crossed_corners.md`, where every row but core_ratio was run again with attempt 15, `signoff sim -j 5 corners/macsel_crossed.toml step --corner C` and the same for fullrange, with C the eight crossed corners, give at worst 282 mV on the 1 to 10 mA step and 497 mV on the 0.1 to 20 mA step, both at ff_wcs_hot with VIN = 1.8 V, and no limit cycle at any of the sixteen points.

The rows carry no mismatch samples, but four samples show how little margin the damping at ff_cold has. `signoff sim -j 5 signoff/macsel.toml fullrange --corner ff_cold --samples 4` (6 min 31 s) runs them at VIN = 3.3 V, and the same command with `--at vdd=3.3` was run on attempt 13 with the same seeds.

| Sample | Attempt 13 | Attempt 15 |
|---|---|---|
| 1 | 275 mV | 264 mV |
| 2 | 1193 mV, limit cycle, 238 mV of ripple at 0.1 mA | 1197 mV, limit cycle, 256 mV of ripple at 0.1 mA |
| 3 | 1167 mV, limit cycle | 1152 mV, limit cycle |
| 4 | 303 mV | 285 mV |

Two of the four samples still lock into the limit cycle with attempt 15, as they do with attempt 13, and in sample 2 of both the 0.1 mA tail oscillates too. So attempt 15 removes the limit cycle at the nominal ff_cold point but not under mismatch.

With attempt 15 the 1 to 10 mA step was still missed at ss_hot (1.8 V) and ss_cold (1.8 V), and the 0.1 to 20 mA step at every point but ff_cold with VIN = 3.3 V. In the hand-run deck of the kept sizes at ss_hot with VIN = 1.8 V, VOUT is lowest (0.665 V) at the end of the 1 us edge, when GATE has just reached its final 0.70 V, and GATE never falls below that value. At that moment the comparator's source (UR, 0.98 V) is only 0.10 V above its drain (UD, 0.88 V), so the comparator is again near the end of its headroom, now at a larger current.

Attempt 15 was not kept. With the release sink that is now in the design, it meets no row that the design misses, it makes the 1 to 10 mA step worse at ss_cold, it leaves the model's agreement 1.5 points inside its 20 % limit at ff_cold, and it brings back the transient fallback for one operating point. Its damping at ff_cold also rests on the narrow-width behaviour of the mirror. The release sink of overshoot attempt 23 (doc/attempts/overshoot.md), which is in the design, removes the limit cycle's effect on recovery with attempt 13's dip path: `signoff sim -j 4 --out build/signoff/ffcold_mismatch signoff/macsel.toml fullrange --corner ff_cold --samples 4 --at vdd=3.3` (4 min 22 s, while another run shared the machine) gives VOUT within 1.196 to 1.231 V 50 us after every edge and under 0.5 uV of ripple at 0.1 mA in every sample, although the step to 20 mA still rings to 1193 mV in one of them.

The next form to try keeps the followers' bias fixed, so that the internal nodes stay fast, and scales only the current that reaches GATE with a copy of the gate diode's current, for example through a translinear multiplier ahead of the output mirror, with a floor so that the path still acts at 0.1 mA. It should also set the path's slope by matched devices, so that its damping at ff_cold does not rest on the mirror's narrow-width behaviour. This form was not tried.

## Third form: a lead from VSNS

The third form (`circuit/transient_paths.spice`, doc/transient.md) moves the dip and release paths out of the error amplifier. Each path has a proportional comparator on VFB against VREFS, a low-voltage input held near 0.25 V by a common-gate NMOS and a shunt that takes the current above a dead zone, and a lead: a capacitor from VSNS into the source of a common-gate device that carries two bias units. The dip path's lead passes its current through a PMOS mirror into the input's common gate, and the release path's lead feeds its common gate directly. Each path also feeds Cz.

Each variant below was simulated in hand-run copies of the run folders that `signoff sim signoff/macsel.toml step --corner ss_hot --at vdd=1.8` and `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3` wrote, with the variant's `transient_paths` swapped into the cells and the path nodes saved; the step copy ran to 30 us. Those copies are not kept. The figures are the two bounding points: undershoot of the 1 to 10 mA step at ss_hot with VIN = 1.8 V, and undershoot, overshoot and the count of VOUT extrema more than 25 mV from the settled value after the rising and the falling edge of the 0.1 to 20 mA profile at ff_cold with VIN = 3.3 V (counted from the waveform, every local extremum). Attempts 16, 18 and 28 were also run through `signoff sim` with the commands above.

| Attempt | Dip path | 1 to 10 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ff_cold, 3.3 V: under, over, extrema |
|---|---|---|---|
| 16 | First wiring: common gates on NCAS with 1 uA, 20 kOhm, lead 0.25 pF through its own mirror into DI, output gain 20 in weak inversion, feed half the GATE current | 268.8 mV | not run |
| 17 | Attempt 16 with the feed twice the GATE current through a feed device four times wider | 303 mV, lowest 170 ns after the edge began | not run |
| 18 | Attempt 16 with the common gate at 4 uA and four times wider | 265.7 mV | 213.4 mV, 245.0 mV, not counted |
| 19 | Lead at 4 uA, 40 kOhm, feed twice the GATE current | 219.2 mV | VOUT rested at 1.37 V (doc/failures/low_voltage_input_rest.md) |
| 20 | Attempt 19 with 20 kOhm | 184.1 mV | as attempt 19 |
| 21 | Common gates on their own bias VC, 40 kOhm, sinks 4 um long | 425.7 mV | 356.8 mV, 428.9 mV, 1 and 80 |
| 22 | Sinks 2 um long in whole bias units; the lead's mirror feeds the common gate (one unit); dense output devices; leads 0.2 pF; 40 kOhm in both paths | 193.9 mV | 232.8 mV, 164.0 mV, 3 and 50 |
| 23 | 60 kOhm in the dip path, 80 kOhm and a 0.1 pF lead in the release path, dip feed four times the GATE current | 221.3 mV | 258.4 mV, 219.7 mV, 21 and 13 |
| 24 | Attempt 23 with a 0.3 pF dip lead | 179.1 mV | 211.0 mV, 219.5 mV, 25 and 13 |
| 25 | Attempt 23 with 80 kOhm and a feed six times the GATE current | 246.7 mV | 280.2 mV, 219.7 mV, 13 and 13 |
| 26 | Attempt 24 with the dip lead at two units | 170.2 mV | 198.3 mV, 218.9 mV, 27 and 15 |
| 27 | Attempt 26 with the feed equal to the GATE current | 271.8 mV | 207.3 mV, 218.9 mV, 3 and 15 |
| 28 | Attempt 26 with the feed twice the GATE current | 205.1 mV | 199.1 mV, 218.9 mV, 3 and 15 |
| 29 | Attempt 28 with a 0.25 pF dip lead (the design; the release side is overshoot attempt 30) | 208.1 mV | 218.3 mV, 203.4 mV, 1 and 7 |
| 30 | Attempt 29 with a 0.2 pF dip lead and 80 kOhm | 256.1 mV | 266.8 mV, 203.4 mV, 1 and 7 |

Attempt 29 is the design. `signoff sim signoff/macsel.toml step --corner ss_hot --at vdd=1.8` gives 208.1 mV (45 s), and `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 2` (7 min 6 s) gives the figures below, with the extrema counted from the saved waveforms.

| Run | Undershoot | Overshoot | VOUT from 50 us after each edge | Ripple, last 20 us | Extrema after the rise and the release |
|---|---|---|---|---|---|
| nominal | 218.5 mV | 203.4 mV | 1.2006 to 1.2008 V | 0.3 uV | 1 and 7 |
| sample 1 | 227.6 mV | 247.6 mV | within 1.200 to 1.229 V | under 1 uV | 1 and 39 |
| sample 2 | 211.7 mV | 226.9 mV | within 1.200 to 1.229 V | under 1 uV | 1 and 7 |
| sample 3 | 259.0 mV | 227.7 mV | within 1.200 to 1.229 V | under 1 uV | 1 and 13 |
| sample 4 | 250.8 mV | 192.8 mV | within 1.200 to 1.229 V | under 1 uV | 3 and 15 |

No sample locks into a limit cycle, and the ringing after the release decays within 3 us. Samples 3 and 4 miss 250 mV by 9 and 1 mV, in the first 90 ns of the edge, before the dip path has left its dead zone; the dead zone's spread under mismatch is set by the lead's two units that pass through it.

The variants show the bound of this form. The undershoot needs the proportional slope: with the feed fixed, 60 kOhm gives 208 mV and 80 kOhm 256 mV at ss_hot. The loop at full slope then needs a lead, and a lead of fixed size cannot serve both ends of the load. At 0.1 mA the gate pole is 0.6 MHz on ff_hot, and a path of slope g_P (as pass current per volt of VOUT) keeps 45 deg only with a lead of about sqrt(g_P C_OUT / (1.4 w_G)), 1 nF for 20 mS. At 20 mA the same lead closes a loop of flat gain C_lead / C_OUT up to the 19 MHz gate pole, which crosses over near 75 MHz, so the lead's input pole (its common gate's gm over C_L, 30 MHz at two units) and the output mirror must sit above 180 MHz. That takes about 15 uA in the lead's common gate at 125 C, and the lead's standing current passes through the dead zone, whose spread would grow with it. The design takes the middle (about 500 pF of lead for a 14.5 mS slope), keeps 45 deg at every load of the dip path but 20 mA on ff_hot (doc/transient.md), and meets the step; attempts 23 to 30 are four variants of that trade-off. A lead whose size falls with the load, or a gate network that raises the gate pole while the path acts, is the next idea; neither was tried here.

The five corners of attempt 29, from `signoff sim signoff/macsel.toml dc loop psrr ground startup function monitor senseloop step fullrange --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` (44 minutes, the monitor's 16 mismatch samples included), are below. The 1 to 10 mA step now meets 250 mV at all ten points. The 0.1 to 20 mA step meets it at VIN = 3.3 V on tt, ss_cold, ff_cold and ff_hot and misses it at the other six points.

| Corner | 1 to 10 mA, 1.8 V | 1 to 10 mA, 3.3 V | 0.1 to 20 mA, 1.8 V | 0.1 to 20 mA, 3.3 V |
|---|---|---|---|---|
| tt | 177.1 mV | 153.7 mV | 294.3 mV | 230.5 mV |
| ss_hot | 208.1 mV | 163.2 mV | 363.6 mV | 276.3 mV |
| ss_cold | 177.0 mV | 152.3 mV | 334.2 mV | 227.4 mV |
| ff_cold | 164.0 mV | 140.9 mV | 274.9 mV | 218.5 mV |
| ff_hot | 177.6 mV | 147.8 mV | 294.0 mV | 237.8 mV |

## Light-load support for the dip path

With attempt 29 the 0.1 to 20 mA step still misses 250 mV at VIN = 1.8 V on every corner. At ss_hot with VIN = 1.8 V VOUT is lowest 240 ns after the edge begins, at 0.837 V, before the comparator has left its dead zone and while the lead gives about 14 uA at GATE. The attempts below try to give the dip path more current in the first 100 to 200 ns of a step from light load without adding gain to the loop it closes at heavy load.

Each variant was simulated in hand-run copies of the run folders that the two commands below wrote, with the variant's devices added to the `transient_paths` (or, for attempts 31 and 32, a capacitor) in `cells.spice`, and the core extracted. Those copies are not kept. The figures are undershoot of the 1 to 10 mA step at ss_hot with VIN = 1.8 V, and undershoot and the `ringing_count` of `measure.fullrange` for the 0.1 to 20 mA step at ss_hot with VIN = 1.8 V. The fullrange bench at ff_cold with VIN = 3.3 V and its four mismatch samples was run only on attempt 44, through `signoff sim`; for the other attempts it was not run.

| Run | Command | Wall time |
|---|---|---|
| Design at ss_hot | `signoff sim signoff/macsel.toml fullrange step --corner ss_hot --at vdd=1.8 --samples 0 -j 2 --out build/signoff/base_sshot` | 3 min 6 s |
| Design at ff_cold | `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 2 --out build/signoff/base_ffcold` | 10 min 46 s |

The design's figures from those runs are 207.8 mV on the 1 to 10 mA step and 363.2 mV on the 0.1 to 20 mA step at ss_hot (overshoot 237.1 mV, one extremum), and 216.2 mV at ff_cold with 225.0, 209.3, 256.5 and 250.9 mV in the four samples.

### A capacitor from VSNS to GATE

| Attempt | Change | 1 to 10 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ss_hot, 1.8 V |
|---|---|---|---|
| 31 | 3 pF from VSNS to GATE | not run | 375.3 mV, 1 extremum |
| 32 | 10 pF from VSNS to GATE | 240.1 mV | 392.0 mV, 3 extrema, and 254.8 mV of overshoot |

Both sizes are worse than the design, and the waveforms show why. At 200 ns GATE and VOUT are where the design has them (1.025 V and 0.843 V with 10 pF), but VOUT goes on falling to 0.808 V at 295 ns, because the capacitor takes the later paths' current as well.

The hand calculation bounds this idea. While the gate diode carries about 1 uA, GATE moves by the charge put on it, so a capacitor C_F from VOUT gives

dV_GATE = (Q_paths + C_F dV_OUT) / (C_G + C_F).

The design already moves GATE by 0.30 V while VOUT falls by 0.35 V, a ratio of 0.85, so C_F speeds GATE only if C_F / (C_G + C_F) exceeds 0.85, which is C_F above 5.7 C_G, about 23 pF at C_G = 4 pF. Above the output pole the same capacitor loads GATE with a conductance of 100 gm_D C_F / C_OUT, because VOUT follows GATE through the pass, and every current into GATE then moves the pass by 1 / (1 + 100 C_F / C_OUT) of what it did. At 23 pF that factor is 1/10, for the paths, the lead and the driver alike. No size of this capacitor helps, and the idea was dropped.

### A second lead whose bias falls with the load

A second capacitor C_L2 from VSNS feeds a common-gate NMOS on VC, as the first lead does, and a PMOS copy of the gate diode's current pushes into the lead's input, so that the common gate loses its bias as the load rises. At heavy load the lead is then off and adds nothing to the loop whose margin is short at 20 mA on ff_hot.

| Attempt | Change | 1 to 10 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ss_hot, 1.8 V |
|---|---|---|---|
| 33 | C_L2 = 0.5 pF at two units into the first lead's mirror XDLP, copy of half the diode's current filtered over 3 us, XDK two units wider | not run | 684.9 mV, 1 extremum |
| 34 | Attempt 33 with 1 pF | not run | 647.2 mV, 33 extrema |
| 35 | Own mirror, dead zone of half a unit and an output 20 times onto GATE, 1 pF | not run | 392.4 mV, 1 extremum |
| 36 | Attempt 35 with 2 pF | not run | 456.9 mV, 17 extrema |
| 37 | Attempt 35 with 4 pF | not run | 648.5 mV, 28 extrema |
| 38 | Attempt 35 with a feed into the Cz mirror of 10 times the lead's input | not run | 342.3 mV, 1 extremum |
| 39 | Attempt 38 with 2 pF | not run | 288.2 mV, 11 extrema |
| 40 | Attempt 39 with a feed of 20 times | not run | 249.9 mV, 8 extrema |
| 41 | Attempt 40 with the output onto GATE 10 times | not run | 249.7 mV, 7 extrema |
| 42 | Attempt 40 with the output 5 times and the feed 40 times | not run | 225.9 mV, 6 extrema, VOUT up to 1.64 V within the edge |
| 43 | 3 pF, output 10 times, feed 30 times | not run | 215.5 mV, 11 extrema, VOUT up to 1.46 V |
| 44 | 3 pF at four units, output 10 times, feed 20 times, the copy as wide as the gate diode and taken from GATE without a filter | 208.5 mV | 284.3 mV, 1 extremum |
| 45 | Attempt 44 with 2 pF | not run | 294.9 mV, 1 extremum |
| 46 | Attempt 45 with output 5 times and feed 10 times | not run | 311.4 mV, 1 extremum |
| 47 | Attempt 45 with feed 40 times | not run | 268.3 mV, 3 extrema |
| 48 | Attempt 44 with feed 30 times | not run | 269.9 mV, 3 extrema |
| 49 | Attempt 44 with 4 pF | not run | 280.4 mV, 1 extremum |
| 50 | Attempt 44 at six units with a copy 1.6 times the diode | not run | 293.0 mV, 1 extremum |

Three failures shaped the form. Through the first lead's mirror, the copy's growth during the edge subtracted from the dip path's input, and VOUT fell to 0.52 V near the end of the edge (doc/failures/second_lead_mirror.md). With its own output but no feed into Cz, the lead held VOUT near 1.0 V for 200 ns and then let go, because a lead gives current only while VOUT falls. At the end of the edge GATE needs a steady sink of about 200 uA, the gate diode's current at 20 mA, and a lead supplies that only with VOUT falling at 200 uA / (100 k C_L2). Over the ramp that is the 10 nC of the edge on an effective 100 k C_L2, so the lead must hand the edge on to the driver through Cz, and the feed does that. With the feed, the lead's loop relaxed at 15 to 20 MHz until its bias was released by about 0.5 mA of load instead of a filtered copy (doc/failures/second_lead_relaxation.md).

Attempt 44 keeps the lead's dead zone and the copy's gating out of the small-signal loop: at rest the lead's output node EG sits near 0.07 V, so none of the AC decks of `paths/paths.toml` sees it, and the margins of doc/transient.md hold for the dip path whatever its size. Its damping therefore rests on the transient benches alone.

### Attempt 44 at the other points

Attempt 44 was put into `circuit/transient_paths.spice` (the light-load lead, devices XCEL to XEZ, beside the dip path) and run through signoff on the extracted core. The 1 to 10 mA step comes from `signoff sim signoff/macsel.toml fullrange step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 4 -j 3 --out build/signoff/light_lead`, whose fullrange runs were stopped once the step runs had shown the fallback below. The fullrange figures come from `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 3 --out build/signoff/light_lead_ffcold` (8 min 19 s), the same command with `--corner ss_hot,ss_cold --at vdd=1.8 --samples 0 -j 2` (5 min 24 s) and with `--corner tt,ff_cold,ff_hot --at vdd=1.8 --samples 0 -j 1`. The fullrange bench at VIN = 3.3 V was not run on tt, ss_hot, ss_cold and ff_hot.

These are the devices of attempt 44, added inside `transient_paths` after the dip path's outputs.

```
XCEL VSNS EL cap_cmim w=44.7u l=44.7u
XELS EL NB VSS VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XELG ED VC EL VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XELC EL GATE VIN VIN sg13_hv_pmos w=32u l=0.5u ng=2 as=10.88p ad=6.08p ps=66.72u pd=33.52u
XEP ED ED VIN VIN sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XEB EG ED VIN VIN sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XEK EG NB VSS VSS sg13_hv_nmos w=18u l=2u as=6.12p ad=6.12p ps=36.68u pd=36.68u
XEN EG EG VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEO GATE EG VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=11.36u
XEZ DP EG VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
```

| Corner | 1 to 10 mA, 1.8 V | 1 to 10 mA, 3.3 V | 0.1 to 20 mA, 1.8 V | 0.1 to 20 mA, 3.3 V |
|---|---|---|---|---|
| tt | 175.5 mV | 152.0 mV | 221.5 mV, 1 extremum | not run |
| ss_hot | 208.3 mV | 162.8 mV | 283.8 mV, 1 extremum | not run |
| ss_cold | 176.0 mV, operating point from the fallback | 150.8 mV | 261.0 mV, 3 extrema, operating point from the fallback | not run |
| ff_cold | 163.0 mV | 139.6 mV | 185.5 mV, 1 extremum | 121.0 mV, 1 extremum |
| ff_hot | 175.8 mV | 146.0 mV | 218.3 mV, 1 extremum | not run |

The overshoot of the 1 to 10 mA step is 165 to 230 mV, as in the design. `signoff sim signoff/macsel.toml loop psrr --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2 --out build/signoff/light_lead_ac` gives a phase margin of 46.3 deg at worst (ff_hot, 0.1 mA, VIN = 3.3 V) and 42.7 dB of PSRR at 1 kHz at worst (ss_hot, 20 mA, VIN = 1.8 V), but the three loop runs and the psrr run at ss_cold with VIN = 1.8 V took their operating point from the fallback too. On the 0.1 to 20 mA step the overshoot is 188.4 mV at ff_cold with VIN = 3.3 V and 181 to 237 mV at VIN = 1.8 V, VOUT is within 1.1998 to 1.2008 V from 50 us after each edge, and the ripple is at most 2 uV.

The dip AC deck, `signoff sim paths/paths.toml dip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=100u,1m,20m -j 2 --out build/signoff/light_lead_dip2`, finished only its tt and ss_hot points before this record was written. Its ss_cold points took every operating point from the fallback and had not finished, and the ff_cold and ff_hot points were not run, so the margin at 20 mA on ff_hot is not known for attempt 44. The design was not run with this deck on the same commit, so the figures below are not compared with the table in doc/transient.md.

| Corner | Load | Dip, 30 uA | Dip, 100 uA |
|---|---|---|---|
| tt | 0.1 mA | 53.4 deg | 57.5 deg |
| tt | 1 mA | 74.1 deg | 75.1 deg |
| tt | 20 mA | 64.5 deg | 59.6 deg |
| ss_hot | 0.1 mA | 54.0 deg | 58.2 deg |
| ss_hot | 1 mA | 73.4 deg | 72.1 deg |
| ss_hot | 20 mA | 74.2 deg | 61.7 deg |

| Run at ff_cold, 3.3 V | Design | Attempt 44 | Extrema, attempt 44 |
|---|---|---|---|
| nominal | 216.2 mV | 121.0 mV | 1 |
| sample 1 | 225.0 mV | 136.1 mV (fallback) | 3 |
| sample 2 | 209.3 mV (fallback) | 117.7 mV (fallback) | 1 |
| sample 3 | 256.5 mV | 209.9 mV | 5 |
| sample 4 | 250.9 mV (fallback) | 178.4 mV | 1 |

Attempt 44 meets `range_undershoot_mismatch` and lowers the 0.1 to 20 mA undershoot by 73 to 95 mV at every point where it was run, and meets 250 mV at tt, ff_cold and ff_hot with VIN = 1.8 V, but it is not kept. The step bench at ss_cold with VIN = 1.8 V, and the fullrange bench there, take their operating point from the transient fallback, which the design does not need at those points (doc/failures/light_lead_operating_point.md). ss_hot and ss_cold at VIN = 1.8 V still miss 250 mV, and sample 3 leaves 5 extrema after the rising edge, because the lead's first pulse turns VOUT up 90 ns into the edge, before the main dip (doc/failures/light_lead_first_pulse.md).

The lead form is bounded as follows. With attempt 44 the lowest VOUT at ss_hot moves from 240 ns to about 370 ns after the edge begins, when the load is 7 mA and the lead has been released. There the gate pole is 5 to 13 MHz, and a lead of k C_L keeps a flat loop gain of 100 k C_L / C_OUT up to it. A gain above about 2 puts the crossover beyond twice the gate pole, where the lead's input pole (5 to 30 MHz for two to four units) and its mirror sit, which is why the first lead is held at k C_L = 5 pF and the dip path at 20 mA on ff_hot already has 35.3 deg. So a lead can serve only the first 100 to 200 ns, and the middle of the edge is left to the proportional slope and the driver's takeover through Cz, whose bounds are given in doc/transient.md (the damping bound and the feed's zero in doc/failures/feed_ringing.md). The next form to try should act there, for example a gate network that adds conductance at GATE while the dip path conducts, so that the slope's bound grows with (1 + g_x / gm_D).

## A second idea: conductance at GATE while a path acts

Before the lead, the third form was built in `circuit/transient_paths.spice` with conductance at GATE while a path acts (doc/transient.md, "A second idea: conductance at GATE"). Each attempt below changed only that block, and neither the block nor its AC decks are kept. The two points that bound the design were run for every attempt with `signoff sim signoff/macsel.toml step --corner ss_hot --at vdd=1.8` and `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3`, and the step across the whole range at the other bounding supply with `signoff sim signoff/macsel.toml fullrange --corner ss_hot --at vdd=1.8`, all on the extracted core (fingers merged) with every other block on the schematic. Those fullrange runs are nominal, without mismatch samples, except where the text says otherwise. The AC runs of the paths' loops use the decks of `paths/` (doc/transient.md).

| Attempt | Dip path | 1 to 10 mA, ss_hot, 1.8 V | 0.1 to 20 mA, ff_cold, 3.3 V | 0.1 to 20 mA, ss_hot, 1.8 V | Loop at full slope |
|---|---|---|---|---|---|
| 51 | Second form's comparator (20 um at 1 uA, 3 kOhm), 4 um diode mirrored 8 times, a 6 um copy of the gate diode through 270 kOhm taken from the diode node without a cap, Cz fed twice the GATE current | 253 mV | 1194 mV, VOUT in an 8 MHz limit cycle between 0.04 and 3.06 V (doc/failures/path_ringing_third_form.md) | 387 mV | 22.5, 14.2 and 15.8 deg at 0.1, 1 and 20 mA, tt |
| 52 | Differential pair with a 12-unit tail, 1:8, 4.2 kOhm; 8 um diode mirrored 10 times; 15 um copy capped at half the path's mirror current; Cz fed once the GATE current | 250 mV | 269 mV | 440 mV | 48.1, 40.5 and 74.0 deg at tt (offset 100 mV); 14.9 and 32.1 deg at 50 mV of offset |
| 53 | Second form's comparators with a resistor in the follower's source matching the comparator's, 20 kOhm, copy capped at twice the path current | VOUT in a 10 us relaxation oscillation from the start (doc/failures/release_copy_latch.md) | not run | not run | dip 44.9 to 57.9 deg at 0.1 mA and 87 to 95 deg at 20 mA, tt; the 1 mA runs fell back to the transient operating point (doc/failures/copy_source_newton.md) |
| 54 | Attempt 52's pair with a thin-oxide diode (1 um) mirrored 6 times through a cascode, copy capped at half a unit through 18 kOhm, Cz fed 3.3 times the GATE current | 272 mV | 258 mV, 34 extrema beyond 25 mV after the release | 441 mV | not run |
| 55 | Attempt 54 with Cz fed 6.7 times the GATE current and the release path draining twice its own | 281 mV | limit cycle after the release (doc/failures/strong_cz_feed.md) | not run | not run |
| 56 | Attempt 54 with the release mirror at 6 times and its Cz drain equal to its GATE current | 272 mV | 258 mV, 29 extrema after the release | 441 mV | dip 42.3 deg at worst (ff_hot, 0.1 mA), release -39.6 deg (ff_cold, 0.1 mA, 50 mV of offset) |
| 57 | Attempt 56 with the copy capped at one unit | 340 mV | not run | not run | dip 49.9 deg at worst (tt, ss_hot, ff_hot) |
| 58 | Attempt 56 with the copy capped at three quarters of a unit | 306 mV | 271 mV, 23 extrema after the release | 468 mV | dip 46.4 deg at worst over the five corners |
| 59 | Attempt 58 with a thin-oxide release mirror | 288 mV | 271 mV, 35 extrema after the release | 449 mV, VOUT settled at 1.177 V | release -8 to 34 deg at 50 mV of offset |
| 60 | Attempt 58 with the release path at 16.6 kOhm and its copy fed a quarter unit at rest (kept on that form) | 306 mV | 271 mV, 13 extrema after the release | 468 mV | see doc/transient.md |
| 61 | Attempt 60 with the mirror at 12 times and the degeneration at 8.3 kOhm, then 25 kOhm | not run | not run | not run | dip 24 to 49 deg at 8.3 kOhm; at 25 kOhm the path conducted at rest on ff_hot (doc/failures/degenerated_dead_zone.md) |
| 62 | Attempt 60 with both dead zones raised (dip 1.75 times its rest current, sinks 75 and 40 um2) | 395 mV | 343 mV nominal, 321 to 358 mV in four samples | not run | not run |
| 63 | Attempt 60 with a quarter unit into the dip output's cascode source and quarter-unit pull-ups on both feed mirrors (kept on that form, doc/failures/dip_path_rest_leakage.md) | 317 mV | 293 mV, 14 extrema after the release | not run | see doc/transient.md |

The AC runs of attempts 51 and 52 are `signoff sim paths/paths.toml dip --corner tt --at iload=100u,1m,20m` (and `release`, and `--at offset=50m,150m,200m` for attempt 52), and those of attempts 56 to 61 the same command over the five corners and at offsets of 50, 100 and 200 mV.

Attempt 63 was kept on that form. Attempt 60 sank the thin-oxide mirror's leakage from GATE at ff_hot and passed the diode node's subthreshold current into NZ, which moved VOUT by up to 18 mV at ff_hot and by 32 mV in one mismatch sample at ff_cold (doc/failures/dip_path_rest_leakage.md). The rest holding of attempt 63 removes that and costs 10 mV on the step at ss_hot and 21 mV on the step to 20 mA at ff_cold, because the feed into Cz now starts a quarter unit later. Its second bounding point under mismatch comes from `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 2`. Adding a device changes the order of the mismatch draws, so its samples are other draws than those of attempts 60 and 62.

| Sample | Undershoot | Overshoot | VOUT 50 us after each edge | Extrema beyond 25 mV after the step, the release |
|---|---|---|---|---|
| nominal | 293 mV | 206 mV | 1.2006 to 1.2008 V | 3, 14 |
| 1 | 286 mV | 408 mV | 1.2026 to 1.2029 V | 5, 45 |
| 2 | 287 mV | 210 mV | 1.1969 to 1.1972 V | 3, 11 |
| 3 | 294 mV | 448 mV | 1.1992 to 1.1995 V | 5, 60 |
| 4 | 340 mV | 153 mV | 1.2306 to 1.2315 V | 3, 0 |

No sample locks into a limit cycle, and the ripple over the last 20 us is 13 uV at most (sample 4). The extrema were counted from the waveforms with a hysteresis of 5 mV, because the project had no measurement for them then. The ringing after the release comes from the release path, whose loop had less than 45 deg near its onset, and from the sink, and the second form rang there too (17 extrema at the nominal point). Sample 4 holds VOUT 31 mV high at both loads. With attempt 60, raising the dip path's dead zone (attempt 62) left the same sample's offset unchanged, so its cause lies outside the dip path's comparator, and it was not found.

Rule 3 is met by the dip path at every corner and load at 100 and 200 mV of offset, and at 50 mV everywhere but at tt and 0.1 mA (43.0 deg), and the gate conductance is what makes that possible at 0.1 mA. The release path missed it near its onset, down to 10.7 deg at ff_hot and 0.1 mA. Two variants of the idea (attempts 51 and 52) missed the step at ss_hot or the damping, and the hand calculation below bounds the form. The specification's step is missed at ss_hot with VIN = 1.8 V by 67 mV, and the range undershoot is missed everywhere these points were run.

A copy of the gate diode lifts gm_D only while it carries current, and the path must deliver that current before it acts. In weak inversion a conductance of x gm_D costs x times the diode current, so at 1 mA the x of 0.4 that the dip path needs costs 4 uA of GATE current, and the cap that stops the copy at heavy load moves the onset by the cap itself, 20 to 40 mV of VFB. The path's own poles then set the crossover. With 45 deg or more at full slope, the AC runs of the design cross between 1 and 11 MHz. A proportional slope with an integral feed into Cz is damped only while the feed's zero stays a factor of about three below that crossover, so the integral gain is at most G_p omega_c / 3 = (2 pi f_c)^2 C_OUT / 3, and a ramp of a A/s leaves an error of 3 a / ((2 pi f_c)^2 C_OUT). At f_c = 5 MHz that is 109 mV for 9 mA/us and 243 mV for 20 mA/us, before the dead zone, the onset of the copy and the light-load start, where the crossover falls to about 2 MHz. The measured 317 mV (1 to 10 mA, ss_hot) and 293 mV (0.1 to 20 mA, ff_cold) lie above that bound by about the onset.

The lead from dVOUT/dt, the other form of rule 3, became the design (attempts 16 to 30).
