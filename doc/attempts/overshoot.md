# Overshoot attempts

The project's row limits the overshoot of a 10 to 1 mA load release with 1 us edges to 250 mV at every corner and both VIN ends. The figures come from hand-run ngspice decks on the schematic and, for the last attempt, from `signoff run signoff/macsel.toml`.

| Attempt | Overshoot path | Result |
|---|---|---|
| 1 | None | 1.3 V at tt: the amplifier sinks 0.6 uA from a 36 pF node |
| 2 | Dead-zone detector pulling out of N1 without limit | 130 to 160 mV at tt and ss_hot, but a limit cycle of 55 to 230 mV at 0.1 mA |
| 3 | Same detector, pull capped near 5 uA, dead zone n Vt ln 4 | No limit cycle above 1 mV except 30 mV at ss_cold and 1.8 V; overshoot 0.4 to 2 V |

The pull must be large right after a release and small at light load. The next attempt is to scale the cap of XMOL with the driver current, which follows the load.

## DC-coupled paths on GATE and the release sink

The overshoot boost was replaced by a release path that sources into GATE from VIN and takes a fifth of its current out of Cz, and by the release sink (`circuit/release_sink.spice`), an NMOS from VOUT whose current is capped at 40 times the driver current. Both compare VFB with VREFS, the path through a dead zone of 1.5 times its comparator's rest current and the sink through 1.3 times. The figures below come from hand-run ngspice decks on the schematic, with the stimulus of `benches/step.sp` (10 to 1 mA) and of `benches/fullrange.sp` (20 to 0.1 mA). Those decks are not kept.

| Attempt | Release path and sink | 10 to 1 mA (tt 1.8 V, ss_cold 1.8 V, ff_hot 3.3 V) | 20 to 0.1 mA (same points) |
|---|---|---|---|
| 4 | Comparator 4 um x 2 um, mirror gain 20; sink at 50 times its excess, cap 10 times the driver | 555, 562, not run | not run |
| 5 | Comparator 10 um x 0.5 um, 5 kOhm | 301, 306, 448 mV | not run |
| 6 | Mirror gain 10, 10 kOhm | 380, 383, 368 mV | not run |
| 7 | Mirror gain 20, 10 kOhm, sink at 270 times its excess | 254, 242, 284 mV, 5 MHz ringing at ff_hot (doc/failures/release_ringing.md) | not run |
| 8 | Mirror gain 10, 5 kOhm, sink switch 80 um, cap 40 times the driver | 243, 242, 244 mV | 404, 399, 425 mV |

Attempt 8 is the design in `circuit/error_amp.spice` and `circuit/release_sink.spice`. On the release from 20 mA the sink is limited by its detector, near 800 uA, while the pass still carries several milliamperes for the first microsecond. More mirror gain in the release path rings at ff_hot, because current sourced into GATE lowers the gate diode's current and with it the gate pole.
