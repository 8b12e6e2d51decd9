# Overshoot attempts

The project's row limits the overshoot of a 10 to 1 mA load release with 1 us edges to 250 mV at every corner and both VIN ends. The figures come from hand-run ngspice decks on the schematic and, for the last attempt, from `signoff run signoff/macsel.toml`.

| Attempt | Overshoot path | Result |
|---|---|---|
| 1 | None | 1.3 V at tt: the amplifier sinks 0.6 uA from a 36 pF node |
| 2 | Dead-zone detector pulling out of N1 without limit | 130 to 160 mV at tt and ss_hot, but a limit cycle of 55 to 230 mV at 0.1 mA |
| 3 | Same detector, pull capped near 5 uA, dead zone n Vt ln 4 | No limit cycle above 1 mV except 30 mV at ss_cold and 1.8 V; overshoot 0.4 to 2 V |

The pull must be large right after a release and small at light load. The next attempt is to scale the cap of XMOL with the driver current, which follows the load.

## DC-coupled paths on GATE and the release sink

The overshoot boost was replaced by a release path that sources into GATE from VIN and takes a fifth of its current out of Cz, and by the release sink (`circuit/release_sink.spice`), an NMOS from VOUT capped at 40 times the driver current. The release path compares VREFS with VFB shifted up by a follower, through a dead zone set by a ratio of currents, and the sink does the same with its own follower and a dead zone of 1.3 times its comparator's rest current.

Attempts 4 to 11 were simulated on the schematic in hand-run ngspice decks with the stimulus of `benches/step.sp` (10 to 1 mA) and of `benches/fullrange.sp` (20 to 0.1 mA), and attempt 9 also by `signoff sim` on the step and fullrange benches. Those decks are not kept. Where a form was run at all ten corner and supply points, the table gives the points above 250 mV.

| Attempt | Release path and sink | 10 to 1 mA | 20 to 0.1 mA |
|---|---|---|---|
| 4 | Comparator 4 um x 2 um, mirror gain 20; sink at 50 times its excess, cap 10 times the driver current | 555 mV at tt, 562 mV at ss_cold (1.8 V) | not run |
| 5 | Comparator 10 um x 0.5 um, 5 kOhm | 301 mV at tt, 306 mV at ss_cold (1.8 V), 448 mV at ff_hot (3.3 V) | not run |
| 6 | Mirror gain 10, 10 kOhm, sink diode 2 um x 1 um | 380, 383 and 368 mV at the same points | not run |
| 7 | Mirror gain 20, 10 kOhm, sink switch at 270 times its diode | 284 mV at ff_hot (3.3 V), ringing at 5 MHz | not run |
| 8 | Mirror gain 10, 5 kOhm, sink switch 80 um, cap 40 times the driver current | 243, 242 and 244 mV at tt, ss_cold (1.8 V) and ff_hot (3.3 V) | 404, 399 and 425 mV at the same points |
| 9 | Attempt 8 with the dip path of undershoot attempt 10 | ss_hot 329 and 305 mV, ff_hot 262 mV at 1.8 V, ff_cold at 3.3 V ringing (803 mV) | 404 to 577 mV at 1.8 V; at 3.3 V 1787 mV (tt) and 2087 mV (ss_cold), with VOUT swinging between 0 V and VIN |
| 10 | Release path biased from the gate diode's current (undershoot attempt 11) | 292 mV at tt (1.8 V), 329 mV at ss_hot (1.8 V), 266 mV at ff_cold (3.3 V) | not run |
| 11 | 10 kOhm in the release path, sink switch 160 um, dead zones 1.25 times the rest current | see below | see below |

Attempt 11 kept this release path, which is still the design, and attempt 19 below changed its sink. The figures of the signoff runs of attempt 11 are in the table below. They come from `signoff sim signoff/macsel.toml step --corner CORNER` and `signoff sim signoff/macsel.toml fullrange --corner CORNER` on the schematic, one run for each of the five corners.

| Corner | 10 to 1 mA, 1.8 V | 10 to 1 mA, 3.3 V | 20 to 0.1 mA, 1.8 V | 20 to 0.1 mA, 3.3 V |
|---|---|---|---|---|
| tt | 269 mV | 246 mV | 468 mV | 437 mV |
| ss_hot | 353 mV | 328 mV | 543 mV | 639 mV |
| ss_cold | 281 mV | 253 mV | 483 mV | 449 mV |
| ff_cold | 217 mV | 197 mV | 382 mV | 1861 mV |
| ff_hot | 278 mV | 258 mV | 496 mV | 472 mV |

After every edge of the full-range profile VOUT is back within 1.164 to 1.236 V 50 us later, and it settles at 0.1 mA with a few microvolts of ripple, except at ff_cold and VIN = 3.3 V. There the dip path's ringing on the step to 20 mA grows into a limit cycle between 0.10 V and 2.01 V that lasts the whole 20 mA plateau (doc/failures/light_load_dip.md).

Softening the release path removed the oscillations of the release path that attempt 9 showed at 3.3 V, at the price of 20 to 40 mV more overshoot at the points that had not rung. Current sourced into GATE takes it away from the gate diode, so the gate pole falls while the release path acts, and a path strong enough for 250 mV at ss_hot rings at ff_cold. The sink is limited by its own detector rather than by its cap: at ss_hot the comparator of a follower biased at 0.12 uA needs about 150 mV on VFB to deliver a few microamperes. The next form to try gives the release path a slope that follows the gate diode's current (attempt 10 showed it stays damped) while keeping the followers' bias fixed, and drives the sink's switch through a PMOS mirror so that its gate is not limited to the comparator's drain headroom.

## A wider sink switch with a higher cap

At ss_hot and VIN = 1.8 V the sink of attempt 11 reached only 1.5 mA on the 10 to 1 mA release, although its cap allowed 4 mA. Its gate SD stopped near 1.2 V at the comparator's drain headroom, and its source SY rose by 0.2 V because the cap device was in triode at that current, so the switch was left with about 1.0 V of gate drive. Attempts 12 to 20 kept the detector and the release path of attempt 11 and changed only the switch XMO and the cap device XMCAP (and in some the cap's diode XMCN) in `circuit/release_sink.spice`.

Attempts 12 to 20 were simulated in hand-run copies of the decks that `signoff sim signoff/macsel.toml step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` writes, so with the extracted core (fingers merged) and every other block on the schematic. Each copy took the changed release sink and saved the sink's current; the fullrange figures used the same copy with the stimulus and length of `benches/fullrange.sp`. Overshoot is the peak after the release less VOUT 1 us before it. Those decks are not kept.

| Attempt | Switch XMO | Cap | 10 to 1 mA, ss_hot, 1.8 V | Other points | Sink peak at ss_hot, 1.8 V |
|---|---|---|---|---|---|
| 12 | 320 um | 40 times, XMCAP 400 um on a 1 um diode | 338 mV | not run | 2.1 mA |
| 13 | 480 um | 40 times, XMCAP 600 um on a 1.5 um diode | 330 mV | not run | 2.4 mA |
| 14 | 320 um | 80 times, XMCAP 400 um on a 0.5 um diode | 287 mV | not run | 3.0 mA |
| 15 | 320 um | 80 times, XMCAP 800 um on a 1 um diode | 273 mV | not run | 3.3 mA |
| 16 | 480 um | 120 times, XMCAP 600 um on a 0.5 um diode | 230 mV | 137 mV on the 10 to 1 mA release at ff_cold (3.3 V); 20 to 0.1 mA 450 mV at ss_hot (3.3 V) and 227 mV at ff_cold (3.3 V) | 4.2 mA |
| 17 | 320 um | 160 times, XMCAP 800 um on a 0.5 um diode | 239 mV | not run | 4.0 mA |
| 18 | 480 um | 160 times, XMCAP 800 um on a 0.5 um diode | 210 mV | not run | 4.6 mA |
| 19 | 640 um | 160 times, XMCAP 800 um on a 0.5 um diode | 193 mV | 20 to 0.1 mA 383 mV at ss_hot (3.3 V) and 189 mV at ff_cold (3.3 V) | 4.9 mA |
| 20 | 960 um | 240 times, XMCAP 1200 um on a 0.5 um diode | 196 mV | 20 to 0.1 mA 183 mV at ff_cold (3.3 V) | 5.4 mA |

The cap mattered more than the switch: with the cap at 40 times, a switch twice or three times as wide gained only 13 to 20 mV, because the sink stayed at the cap device's triode limit. Attempt 20 gained nothing over attempt 19 at ss_hot, where the comparator's few microamperes above the dead zone must charge the wider gate.

Attempt 19 was then run by `signoff sim signoff/macsel.toml step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`, by the same command with `fullrange`, and by `signoff sim signoff/macsel.toml loop startup ground function monitor --corner tt,ff_hot -j 3` and `signoff sim signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`. It met the 10 to 1 mA release at all ten points (193 mV at ss_hot, 1.8 V) and brought the release from 20 mA to 383 mV (ss_hot, 3.3 V), but the monitor's mismatch run missed its 10 % at both corners (14.2 % at ff_hot, 3.3 V, sample 16), because in some samples the sink conducts at rest (doc/failures/sink_standing_current.md). Attempt 19 was therefore not kept. Attempts 21 to 23 were simulated in the same hand-run decks as attempts 12 to 20, each on the switch and cap of attempt 19 unless the table says otherwise, and the standing current in a copy of the monitor deck of tt, VIN = 3.3 V, mismatch sample 4.

| Attempt | Change | 10 to 1 mA, ss_hot, 1.8 V | Sink at rest, sample 4 |
|---|---|---|---|
| 21 | Diode XMD 1.2 um x 2 um, so that the switch has 2000 times its W/L as in attempt 11 | 259 mV | not run |
| 22 | Switch 160 um as in attempt 11 | 291 mV | not run |
| 23 | Dead zone 1.5 times the comparator's rest current (XMK 2.19 um) | 196 mV | 7 nA |

Attempt 23 is the design. Its figures come from the four signoff commands above, run again on it, with the extracted core (fingers merged) and every other block on the schematic. The step and fullrange figures are in the table below.

| Corner | 10 to 1 mA, 1.8 V | 10 to 1 mA, 3.3 V | 20 to 0.1 mA, 1.8 V | 20 to 0.1 mA, 3.3 V |
|---|---|---|---|---|
| tt | 154 mV | 153 mV | 244 mV | 234 mV |
| ss_hot | 196 mV | 188 mV | 381 mV | 382 mV |
| ss_cold | 160 mV | 156 mV | 241 mV | 232 mV |
| ff_cold | 134 mV | 125 mV | 199 mV | 190 mV |
| ff_hot | 158 mV | 152 mV | 305 mV | 294 mV |

The 10 to 1 mA release now meets 250 mV at all ten points. The release from 20 mA still misses at ss_hot and ff_hot, where the sink, at up to 9 mA, is again held by its gate drive. At ff_cold and VIN = 3.3 V the stronger sink damps the ringing that follows the dip path's undershoot on the step to 20 mA, so the limit cycle over the 20 mA plateau no longer forms, and VOUT is back within 1.164 to 1.236 V 50 us after every edge at all ten points. The undershoot figures of both step benches are those of attempt 11 within 2 mV.

The same runs of attempt 23 give a phase margin of 46.2 deg (ff_hot, 0.1 mA, VIN = 3.3 V, and at least 51.8 deg at the other three corners from `signoff sim signoff/macsel.toml loop --corner ss_hot,ss_cold,ff_cold -j 3`), a ground current of 33.8 to 35.4 uA at tt, a monitor gain error of at most 5.7 % in the mismatch run (tt, VIN = 3.3 V, sample 6), and every row of the function, startup and model benches met. In the hand-run deck of ss_hot and VIN = 1.8 V, the sink draws 8 nA at rest.

The next form to try for the release from 20 mA drives the switch's gate through a PMOS mirror from VIN, so that SD is no longer held at the comparator's drain headroom. The switch must then be 0.6 um long, because its gate can see VIN.

The full `signoff run signoff/macsel.toml` of attempt 23 showed that 38 of its 174 runs take their operating point from the transient fallback, where attempt 11 needed none (doc/failures/operating_point.md). Two variants were run to find a sink without it, with `signoff sim -j 8 signoff/macsel.toml step fullrange dc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` and, for attempt 25, `loop` and `monitor` as well, on the extracted core.

| Attempt | Change from attempt 23 | 10 to 1 mA, worst | 20 to 0.1 mA, worst | Runs on the fallback |
|---|---|---|---|---|
| 24 | Switch 160 um as in attempt 11, cap 800 um | 1336 mV at ss_cold (3.3 V), ringing | 2043 mV at ss_cold (3.3 V), and VOUT 0.09 to 2.02 V after the edges at ff_cold (3.3 V) | not counted |
| 25 | Cap 400 um (80 times) | 256 mV at ss_hot (1.8 V) | 488 mV at ss_hot (3.3 V) | 15 of the step, fullrange, dc, loop and monitor runs, mismatch samples included |

Neither was kept. Attempt 23 stays the design, with the fallback recorded.

## Third form: a lead from VSNS

The release path of the third form (`circuit/transient_paths.spice`) compares VREFS with the shifted VFB as before, but its comparator feeds a low-voltage input near 0.25 V, a capacitor from VSNS pushes current into the source of a PMOS common gate that feeds the input's common gate, and the shunt above the dead zone drives the PMOS mirror onto GATE and takes half the GATE current out of Cz. The release sink is unchanged. The variants were run in the same hand-run copies of the step and fullrange decks as undershoot attempts 16 to 30, whose dip paths they share; the 10 to 1 mA figure is the step bench's overshoot at ss_hot with VIN = 1.8 V, and the other columns are the 20 to 0.1 mA release at ff_cold with VIN = 3.3 V.

| Attempt | Release path | Dip path | 10 to 1 mA, ss_hot, 1.8 V | 20 to 0.1 mA, ff_cold, 3.3 V: over, extrema after the release |
|---|---|---|---|---|
| 26 | 40 kOhm, lead 0.2 pF at one unit, PMOS mirror 4 um to 40 um | undershoot attempt 22 | not read | 164.0 mV, 50, in bursts at 5 MHz and at the start at 25 MHz |
| 27 | 80 kOhm, lead 0.1 pF | attempts 23 to 28 | not read | 218.9 to 219.7 mV, 13 to 15 |
| 28 | Attempt 27 with the feed out of Cz twice the GATE current and a 0.15 pF lead | attempt 28 | not read | 248.3 mV, 77 |
| 29 | Attempt 28 with 40 kOhm | attempt 28 | not read | 180.6 mV, 74 |
| 30 | Attempt 27 with the lead at two units, a dense PMOS mirror (2 um to 20 um) and a 0.15 pF lead (the design) | attempt 29 | 229.1 mV | 203.4 mV, 7 |

With attempt 30, `signoff sim signoff/macsel.toml step --corner ss_hot --at vdd=1.8` gives 229.1 mV of overshoot, and the four mismatch samples of `signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 2` give 192.8 to 247.6 mV with 7 to 39 extrema after the release (doc/attempts/undershoot.md). The ringing that remains starts as the release path leaves its dead zone while the driver still sinks 200 uA, at 20 to 25 MHz, and decays within 3 us. A stronger feed out of Cz turns the driver off sooner but rings with it (doc/failures/feed_ringing.md).

The five corners of attempt 30 come from the same run as undershoot attempt 29. The 10 to 1 mA release stays within 250 mV at all ten points, and the release from 20 mA misses it at seven.

| Corner | 10 to 1 mA, 1.8 V | 10 to 1 mA, 3.3 V | 20 to 0.1 mA, 1.8 V | 20 to 0.1 mA, 3.3 V |
|---|---|---|---|---|
| tt | 192.1 mV | 196.3 mV | 269.1 mV | 258.9 mV |
| ss_hot | 229.1 mV | 230.9 mV | 406.6 mV | 429.6 mV |
| ss_cold | 178.0 mV | 180.6 mV | 254.5 mV | 239.2 mV |
| ff_cold | 161.8 mV | 166.0 mV | 215.3 mV | 203.4 mV |
| ff_hot | 196.0 mV | 201.0 mV | 343.4 mV | 344.2 mV |

At ss_hot the release from 20 mA is now worse than with the second form (382 mV). The release path reaches 100 uA at GATE only with about 0.5 V of error at VFB, and the driver keeps sinking 200 uA until Cz has moved, so the sink takes the excess as before.

## Third form: the sink with headroom, a lead and a feed out of Cz

At the end of the release from 20 mA the sink's comparator XMC had 30 mV between its source and its drain and delivered 4 uA, so the switch stopped near 10 mA (doc/failures/sink_detector_limit.md). These attempts changed only `circuit/release_sink.spice`, with the transient paths of attempt 30. Attempts 31 and 32 were run in hand-run decks of the fullrange bench, which are not kept.

| Attempt | Release sink | 20 to 0.1 mA |
|---|---|---|
| 31 | Two stronger sinks with a faster comparator | VOUT rang by 150 to 450 mV at 10 to 12 MHz at ss_hot and ff_cold with VIN = 3.3 V, and grew for 6 us at ss_hot (doc/failures/sink_dip_relaxation.md) |
| 32 | Wells of the follower and the comparator at VIN, the comparator 16 followers wide at 2 uA of rest current, a lead XCML from VOUT to SD, the switch 768 um by 0.6 um, XMCAP 1200 um | 243 mV at ss_hot with VIN = 3.3 V, but VOUT stayed 80 mV high 30 us after the edge, because the sink held the driver on (doc/failures/sink_holds_driver.md) |
| 33 | Attempt 32 with a replica of the switch, XMZ, that takes about 20 uA out of Cz at 10 mA of sink | the same figures as attempt 34 to within 0.2 mV and two extrema, but the operating point came from the transient fallback at ss_cold with VIN = 1.8 V (XMZ's source on SY) or in two of the four samples (source on VSS) |
| 34 | Attempt 33 with XMZ's gate coupled to SD through 2 pF and resting at VSS | see below; the amplifier's offset held the sink on at rest in one of 64 samples (doc/failures/sink_rest_current.md) |
| 35 | Attempt 34 with the dead zone at twice the comparator's rest current and a 1 pF lead (the design) | see below |

Attempt 34 comes from `signoff sim signoff/macsel.toml fullrange step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at vdd=1.8,3.3 --samples 0 -j 4` on the extracted core (fingers merged) with every other block on the schematic. The release from 20 mA stays within 250 mV at all ten points, and no edge leaves more than 3 extrema beyond 25 mV.

| Corner | 20 to 0.1 mA, 1.8 V | 20 to 0.1 mA, 3.3 V | Extrema, 1.8 V | Extrema, 3.3 V | 10 to 1 mA, 1.8 V | 10 to 1 mA, 3.3 V |
|---|---|---|---|---|---|---|
| tt | 207.2 mV | 216.8 mV | 1 | 1 | 196.5 mV | 200.3 mV |
| ss_hot | 237.3 mV | 242.7 mV | 1 | 1 | 228.2 mV | 231.3 mV |
| ss_cold | 211.9 mV | 205.1 mV | 3 | 1 | 181.7 mV | 184.7 mV |
| ff_cold | 182.2 mV | 189.7 mV | 1 | 1 | 166.0 mV | 170.4 mV |
| ff_hot | 204.4 mV | 215.0 mV | 1 | 1 | 184.8 mV | 175.9 mV |

The four mismatch samples at ff_cold with VIN = 3.3 V (`signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 1`) give 133.1 to 242.4 mV of overshoot and 1 to 3 extrema. Newton found the operating point of every run.

## A second idea: conductance at GATE while a path acts

The release path of the third form is a differential pair like the dip path, whose output sources into GATE through a PMOS mirror and drains Cz, and a copy of the gate diode adds to its diode node while it conducts, which lifts gm_D as the path takes current away from the diode. The release sink of attempt 23 is unchanged. The attempts share their numbers with doc/attempts/undershoot.md (attempts 51 to 63), where the dip path of each is described, and the commands are the same.

| Attempt | Release path | 10 to 1 mA, ss_hot, 1.8 V | 20 to 0.1 mA, ff_cold, 3.3 V | 20 to 0.1 mA, ss_hot, 1.8 V |
|---|---|---|---|---|
| 51 | Second form's release path | 196 mV | 1047 mV, limit cycle | 381 mV |
| 52 | Pair with a 6-unit tail, 1:8, 4.2 kOhm, mirrored 10 times, Cz drain a tenth of the GATE current | 233 mV | 213 mV | 434 mV |
| 54 | As 52, with a copy capped at half its mirror current | 272 mV | 334 mV, 34 extrema | 413 mV |
| 55 | Cz drain twice the GATE current | 279 mV | limit cycle | not run |
| 56 | Mirror 6 times, Cz drain equal to the GATE current | 274 mV | 252 mV, 29 extrema | 373 mV |
| 58 | 8.3 kOhm, copy fed an eighth of a unit at rest | 268 mV | 232 mV, 23 extrema | 371 mV |
| 59 | Thin-oxide mirror through a cascode | 237 mV | 177 mV, 35 extrema | 307 mV |
| 60 | 16.6 kOhm, copy fed a quarter unit at rest (kept on that form) | 255 mV | 201 mV, 13 extrema | 369 mV |

With attempt 60 the 10 to 1 mA release at ss_hot and VIN = 1.8 V is 5 mV over its row, where the second form met it at 196 mV, and the release from 20 mA stays over its row at ss_hot. In four mismatch samples at ff_cold and VIN = 3.3 V the release from 20 mA overshoots by 113 to 359 mV. The release path's slope was halved twice to keep its loop damped, which leaves the charge to the sink and to the drain of Cz.

Attempt 35 widens the sink's dead zone so that the amplifier's offset cannot hold it on at rest. A later onset raises the overshoot, and a smaller lead gives it back. Each variant was run with `signoff sim signoff/macsel.toml fullrange step --corner ss_hot --at vdd=1.8,3.3 --samples 0 -j 4` or `signoff sim signoff/macsel.toml fullrange --corner ss_cold,ss_hot --at vdd=1.8,3.3 --samples 0 -j 3`, where the release from 20 mA is highest and rings most.

| Dead zone, times the rest current | Lead XCML | Other change | 20 to 0.1 mA, ss_hot, 1.8 V | 20 to 0.1 mA, ss_hot, 3.3 V | Extrema, ss_cold, 1.8 V | 10 to 1 mA, ss_hot, 3.3 V |
|---|---|---|---|---|---|---|
| 1.5 (attempt 34) | 1.5 pF | | 237.3 mV | 242.7 mV | 3 | 231.3 mV |
| 1.75 | 1.5 pF | | 245.3 mV | 249.0 mV | not run | 235.8 mV |
| 2 | 1.5 pF | | 251.5 mV | 255.2 mV | not run | 238.8 mV |
| 2.5 | 1.5 pF | | 262.1 mV | 264.6 mV | not run | 242.9 mV |
| 2 | 2.5 pF | | 267.6 mV | 264.7 mV | not run | 238.8 mV |
| 1.75 | 1 pF | | 234.3 mV | 245.5 mV | 4 | 232.8 mV |
| 1.75 | 1.25 pF | | 240.1 mV | 245.5 mV | 5 | not run |
| 2 | 1.25 pF | | 246.6 mV | 250.6 mV | 5 | not run |
| 2 | 1 pF | diode XMD 0.6 um wide | 241.0 mV | 247.7 mV | 5 | not run |
| 2 | 1.5 pF | diode XMD 0.6 um wide | 251.7 mV | 255.3 mV | 5 | not run |
| 2 | 1 pF | cap at 120 times the driver current | 241.0 mV | 247.7 mV | 5 | not run |
| 2 (attempt 35) | 1 pF | | 240.9 mV | 247.7 mV | 4 | 237.3 mV |

Every wider dead zone leaves 4 or 5 extrema beyond 25 mV at ss_cold with VIN = 1.8 V. They fall within the 1 us edge, while the sink holds VOUT near 1.3 V and turns on later and harder than with the narrower dead zone, so it pulls VOUT down by about 130 mV and lets go once more before the edge ends. The figures of attempt 35 at every corner come from `signoff run signoff/macsel.toml` and are given in the README and the datasheet.
