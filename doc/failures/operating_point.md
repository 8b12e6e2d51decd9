# Operating point

**Seen.** At ss_cold and VIN = 1.8 V the first operating point came back with VOUT near 0 V and N1 at 0.2 V, while a power-up transient of the same circuit regulated at 1.2 V. The benches were then given a 1 ms transient fallback (`optran 1 1 1 50n 1m 0` in the `[spice]` init), and every AC and DC bench took its operating point from it.

**Cause.** Two causes stacked. The three 1 in that optran line skip Newton iteration, gmin stepping and source stepping, so the fallback ran on every bench whether Newton would have converged or not. Without the line, Newton with gmin stepping converged on most runs, but failed on several at VIN = 3.3 V (dc at ss_cold, loop at 2 mA on tt and ff_cold, loop at 0.1 mA on ss_cold), and ngspice then fell back to its default 10 us transient, which stops while Cz is still slewing. Those runs had the AC-coupled boost detectors in the circuit, whose nodes rested on 1 MOhm against 20 pF with no other DC path.

**Fix.** The detectors were replaced by DC-coupled transient paths, and the optran line was taken out. With the first form of those paths, `signoff sim signoff/macsel.toml dc loop psrr monitor senseloop` at all five corners and `ground startup` at tt, ss_cold and ff_hot found every operating point by Newton iteration. The final paths and the release sink stack devices that are off at rest, and the node between two such devices has almost no conductance at ff_cold. The first `signoff run signoff/macsel.toml` with them fell back to the transient in six runs (dc, loop, senseloop and fullrange at ff_cold and VIN = 3.3 V, senseloop at ss_cold and VIN = 1.8 V), and the dc bench read VOUT as 2 uV at 0.1 mA. A `.nodeset` of every node of the settled circuit made Newton converge, but no smaller set did. The `[spice]` options of signoff/macsel.toml therefore carry `rshunt=1e12`, a 1 TOhm conductance from every node to ground, which draws at most 3.3 pA. With it, `signoff sim signoff/macsel.toml dc loop senseloop --corner ff_cold,ss_cold` found every operating point by Newton iteration, and so did the whole run that the README's table comes from. Every load in the benches still folds back below 50 mV (see load_compliance.md).
