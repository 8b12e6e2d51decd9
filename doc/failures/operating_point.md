# Operating point at ss_cold

**Seen.** At ss_cold and VIN = 1.8 V the operating point came back with VOUT near 0 V and N1 at 0.2 V, while a power-up transient of the same circuit regulated at 1.2 V. The "solution" carried about 1 uA of DC current into Cz.

**Cause.** Newton iteration failed, and ngspice fell back to a transient operating point of only 10 us. The error amplifier charges Cz with about 1 uA, so N1 was still slewing when that transient stopped.

**Fix.** The benches run the fallback for 1 ms (`optran 1 1 1 50n 1m 0` in the `[spice]` init of signoff/macsel.toml; a 100 ns step left one senseloop run at ff_cold without an operating point), with `method=gear reltol=1e-4`. Every load in the benches also folds back below 50 mV (next note).
