# Monitor mismatch attempts

The specification's limit is a monitor gain error within 10 % in the fixed-seed mismatch run (16 samples, both VIN ends, pin at 0 and 0.6 V, 2 to 20 mA). Each attempt below was run with `signoff sim signoff/macsel.toml monitor --corner tt --samples 16` on the schematic, and the sigma is taken over the 32 values of each load (16 seeds, two pin voltages). The phase margin at 0.1 mA is the worst of both VIN ends on ff_hot, from `signoff sim signoff/macsel.toml loop --corner ff_hot --at iload=100u`.

| Attempt | Sense path | Sigma at 2 mA | Sigma at 20 mA | Worst value | Phase margin at 0.1 mA, ff_hot |
|---|---|---|---|---|---|
| 1 | One 12 um x 0.5 um sense finger, pass as one instance of 250 fingers, 200 um2 NMOS mirror at 2 um, 160 um2 PMOS mirror at 1 um | 4.0 % | 2.2 % | 11.4 % (4 of 256 values above 10 %) | 48.7 deg |
| 2 | Two 6 um x 0.5 um sense fingers as separate instances, pass as ten instances of 50 such fingers, 1000 um2 NMOS mirror at 5 um, 640 um2 PMOS mirror at 2 um | 1.5 % | 0.7 % | 5.8 % | 48.3 deg |

Before attempt 2 the sources of the spread were separated in ngspice decks run by hand on the core, the monitor mirror and the bias alone, with VOUT held at 1.2 V and mismatch enabled on one group of devices at a time (24 seeds each, 2 mA). The sense finger gave 2.2 %, the pass drawn as one instance 1.1 %, the NMOS mirror 1.5 % and the PMOS mirror 1.2 %. The sense finger's threshold term (1.84 mV at gm/ID 11) is the one that attempt 2 leaves in place, because only a larger or longer array would reduce it, and both raise C_G.

## Spread of the full design by device group

The full design's 16-sample run (core extracted, attempt 2's sense path) spread 2.7 % sigma at 2 mA and 1.3 % at 20 mA, twice the figures of attempt 2's own 16 seeds. `make spread-record` attributes it again with 64 fixed seeds at tt and both VIN ends, running the monitor once with every device mismatched and once for each device group with mismatch on that group alone (the kit's `mm_ok` switch of every other instance set to 0). Its results are in `doc/monitor_spread.md`, written by `scripts/spread.py`.

With every device mismatched the sigma is 2.32 % at 2 mA and 1.06 % at 20 mA, and the largest error is +6.22 % at 2 mA. The sense fingers alone give 2.68 % and 1.12 %, and the NMOS mirror, the PMOS mirror and the pass array 0.3 to 0.6 % each, so the root sum of the groups (2.85 % and 1.25 %) matches the whole within the spread of a 64-sample estimate. The 16-sample spread was therefore real, and the 1.5 % of attempt 2 was a low draw of 16 seeds. The sense fingers' threshold and length draws dominate, and their share falls with gm/ID toward 20 mA, which a two-point trim must follow. These figures come from the design with the release sink of overshoot attempt 35 (`make spread-record SPREAD_JOBS=6`, 22 min of wall time on 8 cores), and Newton found every operating point of its 128 runs.

No standing current from VOUT reads as load. The release sink draws at most 53 pA from VOUT at rest and from 2 to 20 mA in any of the 128 runs, and the transient paths draw nothing from VOUT, because their leads are capacitors. With the sink of overshoot attempt 34, whose dead zone was 1.5 times its comparator's rest current, the same record showed the sink drawing 7.6 and 12.4 uA at rest in sample 4, where the amplifier's offset holds VFB 16.5 mV high (doc/failures/sink_rest_current.md). Its dead zone is now twice that rest current.
