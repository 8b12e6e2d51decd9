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
| 11 | 10 kOhm in the release path, sink switch 160 um, dead zones 1.25 times the rest current (the design) | see below | see below |

Attempt 11 is the design. The figures of its signoff runs are in the table below. They come from `signoff sim signoff/macsel.toml step --corner CORNER` and `signoff sim signoff/macsel.toml fullrange --corner CORNER` on the schematic, one run for each of the five corners.

| Corner | 10 to 1 mA, 1.8 V | 10 to 1 mA, 3.3 V | 20 to 0.1 mA, 1.8 V | 20 to 0.1 mA, 3.3 V |
|---|---|---|---|---|
| tt | 269 mV | 246 mV | 468 mV | 437 mV |
| ss_hot | 353 mV | 328 mV | 543 mV | 639 mV |
| ss_cold | 281 mV | 253 mV | 483 mV | 449 mV |
| ff_cold | 217 mV | 197 mV | 382 mV | 1861 mV |
| ff_hot | 278 mV | 258 mV | 496 mV | 472 mV |

After every edge of the full-range profile VOUT is back within 1.164 to 1.236 V 50 us later, and it settles at 0.1 mA with a few microvolts of ripple, except at ff_cold and VIN = 3.3 V. There the dip path's ringing on the step to 20 mA grows into a limit cycle between 0.10 V and 2.01 V that lasts the whole 20 mA plateau (doc/failures/light_load_dip.md).

Softening the release path removed the oscillations of the release path that attempt 9 showed at 3.3 V, at the price of 20 to 40 mV more overshoot at the points that had not rung. Current sourced into GATE takes it away from the gate diode, so the gate pole falls while the release path acts, and a path strong enough for 250 mV at ss_hot rings at ff_cold. The sink is limited by its own detector rather than by its cap: at ss_hot the comparator of a follower biased at 0.12 uA needs about 150 mV on VFB to deliver a few microamperes. The next form to try gives the release path a slope that follows the gate diode's current (attempt 10 showed it stays damped) while keeping the followers' bias fixed, and drives the sink's switch through a PMOS mirror so that its gate is not limited to the comparator's drain headroom.
