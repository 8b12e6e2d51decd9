# MACSEL datasheet

MACSEL is a 1.2 V, 20 mA capless LDO hard macro on IHP SG13G2 with a built-in load-current monitor. It regulates VOUT from a 1.8 to 3.3 V supply with 200 pF of on-chip MIM capacitance and needs no external capacitor. It sources a copy of the load current, scaled by 1/250, out of its IMON pin, so that a power-management chip can report the current of each rail. The monitor gain error is within 10% before trim from -40 to 125 C.

```
VREF -[10k]-+--[soft start]--+ VREFS                VIN -----+-------------+-------------+
            |                |                               |             |             |
            |    [EA folded cascode]--N1--[driver]--GATE--[diode 1:100] [pass 500] [sense 2]
            |          ^ VFB      Rz-Cz (NZ)        ^   |                  |             | SD
            |          |   [dip and release paths]--+   |                  VOUT--+      [M4]<-[follower]<-[OTA: VOUT, SD]
            |      [divider]<---------------------- VSNS [release sink]--VOUT  |       | ISNS
            |                                                   [200 pF] load  [NMOS cascode mirror]->[PMOS cascode mirror]-> IMON
[bias: beta multiplier, start-up, cascode biases] feeds every block
```

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | Input supply for every block |
| VSS | ground | 0 V | Ground |
| VOUT | output | 1.2 V, 0.1 to 20 mA | Regulated output with 200 pF on chip |
| VSNS | input | VOUT | Kelvin sense, tied to VOUT at the load; top of the divider |
| VREF | input | 0.6 V through 10 kOhm | Reference |
| IMON | output | held at 0 to 0.6 V | Monitor current sourced out, I_LOAD / 250 (4 uA per mA) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VIN | 1.8 to 3.3 V |
| Junction temperature | -40 to 125 C |
| Load current | 0.1 to 20 mA |
| Load capacitance beside the on-chip 200 pF | 50 pF, as in every testbench |
| Reference | 0.6 V through 10 kOhm |
| IMON pin voltage | 0 to 0.6 V |
| Supply ramp at power-up | from 0 V in 10 us, as in the start-up testbench |

You tie VSNS to VOUT at the load. The monitor reads the current that leaves VOUT, so you hold IMON at a voltage within its range (a transimpedance input or a resistor to ground of at most 7.5 kOhm at 20 mA) and read I_LOAD as 250 times the IMON current.

## Operation

The error amplifier is a PMOS-input folded cascode whose pair runs near threshold. Its output N1 carries Rz-Cz to ground and drives an NMOS gate driver, which is loaded by a diode PMOS at 1:100 to the pass array, so the driver current follows the load and the gate pole moves with it. A resistive divider in rppd feeds half of VOUT back as VFB. The reference is soft-started through 1 MOhm and 20 pF, and a reset empties that capacitor until the bias is up, so the reference rises over about 20 us at power-up. VOUT stays near 0 V after the supply ramp until the amplifier has charged Cz. It then steps up within a few microseconds to twice the soft-started reference and follows the reference for the rest of the rise. The delay before the step depends on temperature and supply, and the start-up plot shows it at tt.

Two transient paths (`circuit/transient_paths.spice`) compare VFB with the soft-started reference through PMOS comparators, each into a low-voltage common-gate input held near 0.25 V, and a capacitor from VSNS adds a lead on a falling or rising VOUT. Past a dead zone set by ratioed currents, the dip path sinks current from GATE and puts twice that into Cz, and the release path sources current into GATE and takes half that out of Cz, so that the amplifier catches up within the edge. A release sink pulls VOUT down after a load release, capped at 160 times a copy of the driver current, and a replica of its switch takes current out of Cz while it conducts. At rest the paths and the sink carry only leakage at the nominal corners, so they add no small-signal gain there and little ground current. With mismatch a path can rest partly on, mostly at the slow cold corner, and it then adds gain to the main loop and lowers its phase margin. No row judges the loop under mismatch. `doc/transient.md` gives the bounds that set their sizes and the loop that each closes.

The monitor is the replica current detector of Class-G PA supply modulators (Qing Liu, *Study on Wideband Voltage Controlled Oscillator and High Efficiency Power Amplifier ICs for Wireless Communications*, Waseda University, 2012, section 4.3.3). A sense PMOS of two unit fingers shares the gate of the 500-finger pass array, and a five-transistor OTA forces the sense drain (SD) to VOUT through a series PMOS (M4), so channel-length modulation and triode operation near dropout drop out of the ratio. The sense current then folds through an NMOS mirror with a cascoded output and a PMOS cascode mirror to IMON.

## Changes from the original class-AB sensing

The sensing circuit of section 4.3.3 copies the current of a class-AB amplifier's output devices with a 3 mm to 18 um PMOS pair at 0.3 um, an operational amplifier that sets the copy's drain to the output's, and a series device that feeds the copy into a resistor. MACSEL keeps the principle and changes the parts listed below.

| Part | Section 4.3.3 | MACSEL | Reason |
|---|---|---|---|
| Sensed devices | PMOS and NMOS of a push-pull output, each with its copy, and an adder | PMOS pass only | An LDO only sources current, so the NMOS copy and the adder have nothing to sense |
| Sense device and ratio | One 18 um copy of a 3 mm device at 0.3 um (1:167) | Two 6 um x 0.5 um fingers of the 500-finger pass array, separate instances placed common-centroid (1:250) | sg13_hv PMOS at 0.5 um hold the 3.3 V supply. Unit fingers shared with the pass make the ratio a finger count, and two separate instances average the threshold and length draws (see `doc/attempts/monitor_mismatch.md`) |
| Drain equalizer | A general operational amplifier | A five-transistor OTA with NMOS inputs at 1.2 V and about 1 uA of tail | VOUT and SD sit at 1.2 V, so an NMOS pair fits from 1.8 V, and a single stage is stable with the sense loop's one capacitor |
| Level shift | None is described | An NMOS source follower from the OTA output to M4's gate | The OTA output cannot fall below about 0.7 V, while M4's gate must sit 0.25 to 0.5 V below 1.2 V across corners |
| Series device M4 | Its well is not described | Its own n-well, tied to SD | Removing M4's body effect leaves it about 0.2 V of headroom at VIN = 1.8 V on the slow corner |
| Output | A resistor that turns the copy into a voltage | A cascoded NMOS mirror (plain diode on the sense side) and a PMOS cascode mirror that source the current out of IMON | The specification asks for a current into a pin held at 0 to 0.6 V. The plain diode leaves M4 its headroom, and the cascodes keep the IMON voltage out of the ratio |

## Results

Every figure below comes from one full run of each configuration with the circuit and benches of the commit that carries this file: `signoff run signoff/macsel.toml` and `signoff run signoff/core.toml`. In the first, the core is Magic's extraction of the drawn core with its parallel fingers merged and every capacitor kept, and the other blocks are schematics with estimated wire loads. The second judges the drawn core alone on Magic's extraction as it is. The worst is taken over the five corners of the table below, both supply ends and every load of a row, and over the 16 samples of the mismatch run where the row has one. "At tt" gives the range at the typical corner over the same conditions.

| Corner | Process | Passives | VIN | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 2.5 V | 27 C |
| ss_hot | ss | wcs | 1.8 V | 125 C |
| ss_cold | ss | wcs | 1.8 V | -40 C |
| ff_cold | ff | bcs | 3.3 V | -40 C |
| ff_hot | ff | bcs | 3.3 V | 125 C |

Rows that name both VIN ends run at 1.8 V and at 3.3 V at every corner, in place of the corner's own VIN.

<!-- datasheet results: generated by scripts/results_table.py; do not edit by hand -->
| Row | Limit | At tt | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| vout_regulation | 1.164 to 1.236 V | 1.2 to 1.201 V | 1.201 V | ff_hot vdd=3.3 | transistors, core extracted, fingers merged | met |
| loop_gain_dc | at least 50 dB |  | 84.41 dB | ss_hot iload=20m vdd=1.8 | transistors, core extracted, fingers merged | met |
| phase_margin | at least 45 deg | 53.46 to 73.52 deg | 46.65 deg | ff_hot iload=100u vdd=3.3 | transistors, core extracted, fingers merged | met |
| undershoot | at most 250 mV | 152.3 to 175.7 mV | 207.9 mV | ss_hot vdd=1.8 | transistors, core extracted, fingers merged | met |
| psrr_1k | at least 40 dB | 48.73 to 55.89 dB | 42.72 dB | ss_hot iload=20m vdd=1.8 | transistors, core extracted, fingers merged | met |
| monitor_gain | -10 to 10 % | -0.5137 to 1.168 % | 1.473 % | ff_hot vdd=3.3 | transistors, core extracted, fingers merged | met |
| monitor_gain_mismatch | -10 to 10 % | -2.918 to 4.194 % | 4.194 % | tt vdd=3.3 sample 11 | transistors, core extracted, fingers merged | met |
| ground_current | at most 200 uA | 44.17 to 46.61 uA | 46.61 uA | tt vdd=3.3 | transistors, core extracted, fingers merged | met |
| psrr_100k (stretch) | at least 20 dB | 13.52 to 23.51 dB | 8.266 dB | ss_hot iload=20m vdd=1.8 | transistors, core extracted, fingers merged | missed |
| ground_current_low (stretch) | at most 100 uA | 44.17 to 46.61 uA | 46.61 uA | tt vdd=3.3 | transistors, core extracted, fingers merged | met |
| function_vout_typical | at most 3 % | 0.01769 to 0.04234 % | 0.04234 % | tt | transistors, core extracted, fingers merged | met |
| function_monitor_typical | -10 to 10 % | -0.5041 to 1.046 % | 1.046 % | tt | transistors, core extracted, fingers merged | met |
| function_vout | at most 3 % | 0.01769 to 0.04234 % | 0.1094 % | ff_hot | transistors, core extracted, fingers merged | met |
| function_monitor | -10 to 10 % | -0.5041 to 1.046 % | 1.473 % | ff_hot | transistors, core extracted, fingers merged | met |
| sense_phase_margin | at least 45 deg | 86.37 to 86.89 deg | 85.55 deg | ff_cold iload=2m vdd=3.3 | transistors, core extracted, fingers merged | met |
| startup_overshoot | at most 1.3 V | 1.2 to 1.201 V | 1.201 V | ff_cold temp=125 vdd=3.3 | transistors, core extracted, fingers merged | met |
| startup_settled | 1.164 to 1.236 V | 1.2 to 1.201 V | 1.201 V | ff_cold temp=125 vdd=3.3 | transistors, core extracted, fingers merged | met |
| model_undershoot | -20 to 20 % | -1.203 % | -2.109 % | ff_hot | model against transistors, core extracted, fingers merged | met |
| overshoot | at most 250 mV | 199.9 to 204 mV | 237.3 mV | ss_hot vdd=3.3 | transistors, core extracted, fingers merged | met |
| sense_phase_margin_light | at least 45 deg | 83.05 to 83.51 deg | 80.6 deg | ff_hot iload=100u vdd=3.3 | transistors, core extracted, fingers merged | met |
| range_undershoot | at most 250 mV | 227.7 to 293.8 mV | 363.3 mV | ss_hot vdd=1.8 | transistors, core extracted, fingers merged | missed |
| range_overshoot | at most 250 mV | 210.2 to 221.3 mV | 247.7 mV | ss_hot vdd=3.3 | transistors, core extracted, fingers merged | met |
| range_recovery | 1.164 to 1.236 V | 1.2 to 1.201 V | 1.201 V | ff_hot vdd=3.3 | transistors, core extracted, fingers merged | met |
| range_ripple | at most 10 mV | 0.0006477 to 0.0006592 mV | 0.00237 mV | ss_cold vdd=1.8 | transistors, core extracted, fingers merged | met |
| range_ringing | at most 3  | 1 to 3  | 4  | ss_cold vdd=1.8 | transistors, core extracted, fingers merged | missed |
| range_undershoot_mismatch | at most 250 mV |  | 256.4 mV | ff_cold vdd=3.3 sample 3 | transistors, core extracted, fingers merged | missed |
| range_ripple_mismatch | at most 10 mV |  | 0.0002917 mV | ff_cold vdd=3.3 sample 4 | transistors, core extracted, fingers merged | met |
| core_ratio | -10 to 10 % | -0.03582 to 0.01947 % | -0.04245 % | ff_cold iload=2m vdd=3.3 | transistors, core extracted | met |
<!-- end of datasheet results -->

## Model agreement

`model/macsel.va` is a Verilog-A macromodel of the whole regulator and monitor. The `model` bench of `signoff/macsel.toml` fits its parameters at each corner from block benches on the same cells as the transistor runs, runs the specification's 1 to 10 mA step on the model and on the transistors at the corner's own VIN, and prints the difference of the undershoots, which row `model_undershoot` holds within 20%. `doc/model.md` describes the model, which block bench gives each parameter, and how you use it in your own testbench. The table comes from the same run as the results above.

<!-- model agreement: generated by scripts/results_table.py; do not edit by hand -->
| Corner | Transistors | Model | Model less transistors |
|---|---|---|---|
| tt | 163.8 mV | 161.9 mV | -1.2 % |
| ss_hot | 207.9 mV | 208.1 mV | +0.1 % |
| ss_cold | 175.8 mV | 174.0 mV | -1.0 % |
| ff_cold | 139.9 mV | 141.2 mV | +0.9 % |
| ff_hot | 146.2 mV | 143.1 mV | -2.1 % |
<!-- end of model agreement -->

## Records on the model

Two records are too long for CI and run on the model, with the transistors at a few points: PSRR from 10 Hz to 10 MHz at 20 mA, and a load profile of 3.5 ms with bursts across the whole load range. You make them with `make records`, which writes `doc/records.md` with every figure, the runs that made them, and any run that failed. The records were last made at tt (both) and ss_hot (PSRR) at both VIN ends, with the model as it stood before the transient paths moved into their own block. Since the model was refitted to that block, both records have been rerun only at tt with VIN = 1.8 V, and `doc/model.md` gives those figures.

![PSRR of the model with the transistor points](plots/psrr_model.png)

![Load profile, model against transistors](plots/profile.png)

The model's PSRR is within 3 dB of the transistors' at 1 kHz and 100 kHz and reads 3 to 4 dB high at 10 MHz, near the loop's crossover, so treat its curve there as optimistic by that much. On the load profile, the model's VOUT follows the transistors' within about 8 mV RMS over the compared window. Its undershoot on the step to 20 mA agrees within a few percent, but after the release from 20 mA it overshoots about 90 mV more than the transistors, so treat the model's release overshoot as pessimistic.

## Plots

`make plots` draws these from the runs of `signoff run signoff/macsel.toml` (`scripts/plots.py`, core extracted, other blocks schematic), and each plot names its run at its foot. The typical corner is shown at VIN = 1.8 V, because the step and monitor rows run at both VIN ends and not at 2.5 V.

![Load steps at the corners](plots/steps.png)

The 1 to 10 to 1 mA step at the five corners. Of the five shown, the undershoot and the overshoot are largest at ss_hot with VIN = 1.8 V.

![Main and sense loop gain](plots/loop_gain.png)

![Monitor error against load](plots/monitor.png)

The grey band is the spread of the 16-sample mismatch run at tt.

![Start-up](plots/startup.png)

![Function bench at tt](plots/function_tt.png)

![Drawn core](plots/core.png)

The drawn core comes from `make core-plot` (`scripts/core_plot.py`), which draws `build/gds/core.gds`.

## What was not run

- Noise was not simulated. ngspice has no periodic noise analysis, but MACSEL is not clocked, so `.noise` would serve. The specification has no noise row, and no noise run was made.
- Only the core is drawn. Every other block is a schematic with estimated wire loads. The extraction is capacitance only, so the VIN and VOUT bus drops seen by the sense fingers are calculated by hand in `layout/core.md` and not simulated.
- The mismatch runs cover the monitor bench, with 16 fixed seeds at tt at both VIN ends, and the full-range profile, with 4 fixed seeds at ff_cold with VIN = 3.3 V. The 64-seed monitor spread by device group (`doc/monitor_spread.md`) runs outside CI.
- The crossed corners (doc/crossed_corners.md) were run outside CI with each block's shortest bench. The fullrange, function and mismatch benches were not run there.
- Newton finds the operating point of every bench run of `signoff run signoff/macsel.toml`. One ngspice run inside the model bench, the gate ramp of the core's block bench at ss_cold, still takes ngspice's transient fallback (`doc/failures/operating_point.md`).
- Line transients (steps on VIN), load edges faster than 1 us, and the monitor below 2 mA of load are not judged by any row.

## Rows that stay unmet

Three rows of the table are missed, and each stays listed in `signoff/pending` with its worst figure, which is the one in the table. Their attempts are recorded in `doc/attempts/undershoot.md` and `doc/attempts/overshoot.md`.

| Row | Where it fails | Cause |
|---|---|---|
| range_undershoot | every corner at VIN = 1.8 V, and ss_hot at 3.3 V | VOUT is lowest about 200 ns into the step from 0.1 mA, before the gate pole lets the pass follow, and a lead large enough for that start costs the dip loop's margin at 20 mA |
| range_undershoot_mismatch | sample 3 of the four at ff_cold, VIN = 3.3 V | The same light-load start, with the sample's draws |
| range_ringing | ss_cold at VIN = 1.8 V | The release sink's dead zone lies above the amplifier's offset, so the sink turns on later and harder within the edge of the release from 20 mA |

The stretch row psrr_100k is missed at VIN = 1.8 V, where the pass array nears the triode region at 20 mA and the loop gain at 100 kHz is too low. A stretch row gates nothing.

