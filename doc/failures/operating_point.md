# Operating point

**Seen.** At ss_cold and VIN = 1.8 V the first operating point came back with VOUT near 0 V and N1 at 0.2 V, while a power-up transient of the same circuit regulated at 1.2 V. The benches were then given a 1 ms transient fallback (`optran 1 1 1 50n 1m 0` in the `[spice]` init), and signoff noted on every bench that an operating point had come from that fallback.

**Cause.** The optran line keeps Newton iteration, gmin stepping and source stepping on, and only lengthens the fallback from ngspice's default 10 us, which stops while Cz is still slewing. The fallback ran where all three failed. On the first cut's error amplifier without that line, Newton converged in all but 5 of 50 runs of the dc, loop and psrr benches at the five corners, and the failures lay at VIN = 3.3 V (dc at ss_cold, loop at 2 mA on tt, ss_cold and ff_cold, loop at 0.1 mA on ss_cold). That circuit had the AC-coupled boost detectors, whose nodes rested on 1 MOhm against 20 pF.

The DC-coupled transient paths that replaced the detectors, and the release sink, stack devices that are off at rest. The first `signoff run signoff/macsel.toml` with them still fell back in six runs (dc, loop, senseloop and fullrange at ff_cold and VIN = 3.3 V, senseloop at ss_cold and VIN = 1.8 V), and with the 10 us fallback the dc bench read VOUT as 2 uV at 0.1 mA. A `.nodeset` of every node of the settled circuit made Newton converge, and no single node was essential: leaving any one of them out still converged, and the smallest set that converged held eleven nodes in five blocks.

**Fix.** The `[spice]` options of signoff/macsel.toml carry `rshunt=1e12`, a 1 TOhm conductance from every node to ground, which draws at most 3.3 pA. With it, Newton converged in every run of the whole `signoff run signoff/macsel.toml` at the five corners, and signoff's note on the fallback is gone. The 1 ms fallback stays as the last resort, so that a run whose Newton iteration fails starts from a settled circuit.

At the crossed corner ss_bcs_cold (doc/crossed_corners.md) Newton still fails in four AC runs at VIN = 1.8 V, which use the fallback. Raising the number of gmin or source steps, itl1 of 500, a smaller pivot tolerance, other rshunt values and a `.nodeset` of VOUT alone did not make all four converge. KLU converged three of them, but it breaks `.noise`, so it is not used.
