# Operating point

**Seen.** At ss_cold and VIN = 1.8 V the first operating point came back with VOUT near 0 V and N1 at 0.2 V, while a power-up transient of the same circuit regulated at 1.2 V. The benches were then given a 1 ms transient fallback (`optran 1 1 1 50n 1m 0` in the `[spice]` init), and signoff noted on every bench that an operating point had come from that fallback.

**Cause.** The optran line keeps Newton iteration, gmin stepping and source stepping on, and only lengthens the fallback from ngspice's default 10 us, which stops while Cz is still slewing. The fallback ran where all three failed. On the first cut's error amplifier without that line, Newton converged in all but 5 of 50 runs of the dc, loop and psrr benches at the five corners, and the failures lay at VIN = 3.3 V (dc at ss_cold, loop at 2 mA on tt, ss_cold and ff_cold, loop at 0.1 mA on ss_cold). That circuit had the AC-coupled boost detectors, whose nodes rested on 1 MOhm against 20 pF.

The DC-coupled transient paths that replaced the detectors, and the release sink, stack devices that are off at rest. The first `signoff run signoff/macsel.toml` with them still fell back in six runs (dc, loop, senseloop and fullrange at ff_cold and VIN = 3.3 V, senseloop at ss_cold and VIN = 1.8 V), and with the 10 us fallback the dc bench read VOUT as 2 uV at 0.1 mA. A `.nodeset` of every node of the settled circuit made Newton converge, and no single node was essential: leaving any one of them out still converged, and the smallest set that converged held eleven nodes in five blocks.

**Fix.** The `[spice]` options of signoff/macsel.toml carry `rshunt=1e12`, a 1 TOhm conductance from every node to ground, which draws at most 3.3 pA. With it, Newton converged in every run of the whole `signoff run signoff/macsel.toml` at the five corners, and signoff's note on the fallback is gone. The 1 ms fallback stays as the last resort, so that a run whose Newton iteration fails starts from a settled circuit.

At the crossed corner ss_bcs_cold (doc/crossed_corners.md) Newton still fails in four AC runs at VIN = 1.8 V, which use the fallback. Raising the number of gmin or source steps, itl1 of 500, a smaller pivot tolerance, other rshunt values and a `.nodeset` of VOUT alone did not make all four converge. KLU converged three of them, but it breaks `.noise`, so it is not used.

## With the stronger release sink

**Seen.** The release sink of overshoot attempt 23 (a 640 um switch over an 800 um cap device) brought the fallback back. In `signoff run signoff/macsel.toml` of the commit that carries this note, 38 of the 174 run folders took an operating point from it (4 dc, 3 fullrange, 1 ground, 6 loop, 6 senseloop, 4 step, 1 psrr and 10 monitor runs, 6 of those in the mismatch run, and 3 runs inside the model bench), mostly on the cold corners and at tt with VIN = 3.3 V. signoff notes it on every bench.

**Cause.** Not found. In the dc bench at tt and VIN = 3.3 V, Newton, gmin stepping and source stepping all fail at the 0.1 mA start of the sweep with the 640 um switch and the 800 um cap together, and converge with either one at its attempt-11 size (160 um or 200 um). The two devices are in series from VOUT to VSS and both are off at rest, so their midpoint SY rests on the balance of two subthreshold leakages. A 0.9 MOhm rhigh from SY or from the sink's comparator drain SD to VSS did not help, nor did itl1 of 1000, 50 gmin and source steps, or a smaller gmin. With the cap at 400 um, the dc bench converged at tt but 15 runs of the five corners still fell back, and the overshoot was missed at ss_hot (256 mV). Those decks were run by hand from signoff's run folders and are not kept.

**Fix.** None yet. The 1 ms fallback solves these runs from a settled circuit, and their figures agree with the runs made before the sink was widened wherever the sink does not act (DC regulation, loop gain and phase margin within 0.1 deg). The rows stay judged on them, and the note stays until the sink's midpoint is given a defined rest state.

## With the third form of the transient paths

**Seen.** After the paths moved into `circuit/transient_paths.spice`, `signoff sim signoff/macsel.toml dc loop psrr ground startup function monitor senseloop step fullrange --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` took the transient fallback in 4 runs, all mismatch samples of the monitor bench at ss_cold with VIN = 1.8 V (samples 3, 7, 10 and 13). Newton, with gmin stepping where needed, found the operating point of every other run, the nominal runs of all ten benches included. The release sink is unchanged.

**Cause.** Not found for those four samples. Every node of the new paths has a defined rest state (their inputs rest low on a starved sink, their mirror gates are pulled to VIN or VSS), so the paths add no node that rests between two off devices.

**Fix.** None yet; the fallback stays the last resort, as above.

## With the present release sink

**Seen.** The release sink of overshoot attempts 31 to 33 put Newton back at its limit. Its feed out of Cz, XMZ, made the fullrange bench fall back at ss_cold with VIN = 1.8 V, or in two of the four samples at ff_cold with VIN = 3.3 V, depending on where its source was tied (doc/failures/sink_feed_operating_point.md). The light-load lead of undershoot attempt 44 made the step, fullrange, loop and psrr benches fall back at ss_cold with VIN = 1.8 V (doc/failures/light_lead_operating_point.md).

**Cause.** Each of them closed a DC loop beside the amplifier's own (XMZ through Cz, and the lead's gate-diode copy through GATE), or added a bias-driven node where the operating point at ss_cold sits near the edge of what Newton solves.

**Fix.** XMZ's gate is coupled to SD through a capacitor and rests at VSS, and the light-load lead was not kept. The sink's rest state is defined: SD rests low on the dead-zone sink XMK, SY on XMCAP, and ZG on XMZH. In `signoff run signoff/macsel.toml` of the commit that carries this note, Newton finds the operating point of every bench run, mismatch samples included, and signoff's note on the fallback is gone.

One ngspice run inside the model bench still takes the fallback: the gate ramp of `model/benches/core.sp` at ss_cold. The ramp starts with GATE at VIN, so the pass array and the sense finger are off, and the sense loop's drain SD (2.5 mV) and the OTA's output EQ (at VIN) rest on devices that carry no current. Starting the ramp 0.15 V below VIN, or 200 gmin and source steps, did not make Newton converge. The fit reads the gate capacitance from the falling part of the ramp, which starts 1 us after the operating point, so the fallback does not enter the fitted values. It stays listed in `signoff/pending`.
