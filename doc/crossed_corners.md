# Crossed corners

The locked corners move process, passives, supply and temperature together. The crossed corners below take the combinations that the specification's ranges also allow, and you run them by hand, because CI runs every configuration in `signoff/` and these are kept in `corners/`. `corners/macsel_crossed.toml` includes `signoff/macsel.toml` and `corners/core_crossed.toml` includes `signoff/core.toml`, so every row keeps its locked limit and adds only corners. Rows whose `at` sets VIN or the temperature run at both ends of those ranges here too, so a corner's own VIN matters only for the rows that do not.

| Corner | Transistors | Passives | VIN | Temperature |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.8 V | -40 C |
| ss_bcs_hot | ss | bcs | 1.8 V | 125 C |
| ff_wcs_cold | ff | wcs | 3.3 V | -40 C |
| ff_wcs_hot | ff | wcs | 3.3 V | 125 C |
| ff_hot_low | ff | bcs | 1.8 V | 125 C |
| ss_cold_high | ss | wcs | 3.3 V | -40 C |
| sf_cold | sf | typical | 1.8 V | -40 C |
| fs_hot | fs | typical | 1.8 V | 125 C |

## Commands

Each block's shortest bench was run once at every crossed corner, with the core extracted and merged as in CI. The bias is judged by the start-up bench, the error amplifier by the loop bench, the transient paths and release sink by the step bench, the divider by the dc bench, the monitor mirror by the monitor bench (without its mismatch samples), the output capacitor by the psrr bench, and the core by the senseloop bench and by the ratio bench of its own configuration.

```
C=ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ff_hot_low,ss_cold_high,sf_cold,fs_hot
signoff sim corners/macsel_crossed.toml startup step dc monitor psrr --corner $C --samples 0
signoff sim corners/macsel_crossed.toml loop senseloop --corner $C
signoff sim corners/core_crossed.toml ratio --corner $C
```

## Results

The table gives the worst value of each row at each crossed corner, over its supply ends, loads and temperatures. Figures come from the commands above on the commit that carries this file, with the core extracted (fingers merged for `macsel_crossed`, as Magic extracts it for `core_crossed`) and every other block on the schematic. The limits are those of the README's results table.

| Row | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_hot_low | ss_cold_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| vout_regulation (V) | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 |
| loop_gain_dc (dB) | 93.6 | 88.1 | 91.7 | 86.2 | 89.2 | 90.6 | 93.0 | 86.8 |
| phase_margin (deg) | 52.5 | 46.5 | 56.1 | 52.8 | 46.3 | 57.1 | 54.4 | 50.1 |
| sense_phase_margin (deg) | 85.7 | 85.8 | 86.7 | 86.8 | 85.6 | 86.8 | 86.2 | 86.3 |
| sense_phase_margin_light (deg) | 82.3 | 80.7 | 84.3 | 83.2 | 80.6 | 84.5 | 83.5 | 82.1 |
| undershoot (mV) | 197 | 238 | 234 | **292** | 225 | **257** | 221 | **260** |
| overshoot (mV) | 143 | 167 | 150 | 185 | 158 | 160 | 150 | 172 |
| psrr_1k (dB) | 54.0 | 49.0 | 51.2 | 46.4 | 51.2 | 48.8 | 53.1 | 47.1 |
| psrr_100k, stretch (dB) | **16.2** | **11.6** | **14.9** | **10.8** | **13.7** | **12.6** | **16.0** | **10.6** |
| monitor_gain (%) | +1.22 | +1.37 | +1.02 | +1.24 | +1.47 | +0.98 | +1.11 | +1.27 |
| startup_overshoot (V) | 1.211 | 1.211 | 1.201 | 1.201 | 1.201 | 1.201 | 1.201 | 1.201 |
| startup_settled (V) | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 | 1.200 to 1.201 |
| core_ratio (%) | -0.04 | +0.03 | -0.04 | +0.03 | +0.03 | -0.04 | -0.04 | -0.03 |

The overshoot row comes from `signoff sim corners/macsel_crossed.toml step --corner $C --samples 0 -j 3`, run again after the release sink was widened (overshoot attempt 23 in `doc/attempts/overshoot.md`). The other rows come from the runs with the earlier sink (attempt 11) and were not repeated with the present one, so they do not show whether the wider sink moves the operating points at these corners (`doc/failures/operating_point.md`).

Every run on this page predates the third form of the transient paths and the present release sink (`doc/transient.md`), and none was repeated with them, so the step rows here are those of the second form.

Values in bold miss their limit. Every block works at every crossed corner. The misses are the undershoot row, which already misses at the locked corners and stands in `signoff/pending`, and the stretch row psrr_100k. The worst crossed undershoot, 292 mV at ff_wcs_hot and VIN = 1.8 V, lies below the 319 mV of ss_hot. The overshoot row was run again after the release sink was widened (attempt 23 of doc/attempts/overshoot.md), with `signoff sim corners/macsel_crossed.toml step --corner $C --samples 0`, and its worst is 185 mV at ff_wcs_hot and VIN = 1.8 V. That run gave the undershoot row's figures unchanged. Every other row comes from the commit before that change. The fullrange bench, function bench and the mismatch run were not run at the crossed corners.

## Operating point at ss_bcs_cold

At ss_bcs_cold with VIN = 1.8 V, Newton iteration, gmin stepping and source stepping all failed in four AC runs (loop at 0.1, 2 and 20 mA, senseloop at 0.1 mA), and their operating points come from the 1 ms transient fallback. The cause and what was tried are in `doc/failures/operating_point.md`. The dc, psrr and monitor benches at the same corner found their operating points by Newton iteration and read VOUT at 1.200 V.
