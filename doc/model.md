# MACSEL macromodel

`model/macsel.va` is a continuous-time Verilog-A model of MACSEL that OpenVAF compiles. Its ports are those of the `macsel` subcircuit in the same order (VIN, VSS, VOUT, VSNS, VREF, IMON), so it replaces `xdut vin 0 vout vout vref imon macsel` in a deck. Every parameter comes from a block bench simulated at the corner of the run, on the cells that signoff hands to the run, so the model follows the circuit as it stands and is refitted for each corner.

## Structure

The model follows the signal path of the regulator.

- The divider is two resistors from VSNS to VFB and from VFB to VSS.
- The error amplifier is a transconductance on VFB less VREF, its offset and its input-referred supply coupling (`supply` times VIN less `vin_nominal`). Its output current is bounded by `i_up` and `i_down` through a tanh, lags by `tau_ea` and drives N1, which carries `r_out` and `c_n1` to VSS, `c_n1_vin` to VIN, and Rz-Cz to VSS through NZ. N1 is held between VSS and VIN.
- The gate driver is an EKV NMOS from GATE into a degeneration resistor `r_d`, with its gate on N1. Its saturated current, scaled by `copy_ratio`, is the copy that caps the release sink.
- The gate diode is an EKV PMOS from VIN to GATE with its drain on its gate.
- The pass array is an EKV PMOS from VIN to VOUT with mobility reduction, channel-length modulation and a drain factor (`pass_drain`) that places the triode knee, so it carries VIN = 1.8 V near dropout. Its gate charge against VIN rises from `c_gate` by `c_gate_rise` around `c_gate_vsg`, and `c_gd` and `c_sd` couple GATE and VIN to VOUT. With the diode these are the paths by which VIN reaches VOUT.
- The dip path sinks a bounded current from GATE when VFB falls below VREF. It is zero inside its dead zone, rises quadratically over its knee, then linearly, and saturates at `dip_max`. It grows with V(GATE) through `dip_lambda`, lags by `dip_tau`, and a share `dip_feed` of it is fed from VIN into NZ.
- The release path sources a bounded current of the same form into GATE when VFB rises above VREF, and sinks a share `release_feed` of it from NZ.
- The release sink draws a bounded current of the same form from VOUT, capped at `sink_ratio` times the driver copy.
- The output capacitance `c_out` is the on-chip capacitor alone. The benches add their own 50 pF.
- IMON sources `monitor_ratio` times the pass current from VIN.

The model leaves out the soft start (VREF is used as it is), the bias and quiescent currents, the IMON pin's voltage range, mismatch and noise.

## Parameters

| Parameters | Block bench (`model/benches/`) | How they are found |
|---|---|---|
| `r_top`, `r_bottom` | `divider.sp`: divider, VSNS swept with VFB held | Slope and level of the two currents |
| `c_out` | `output_cap.sp`: output capacitor, AC at VOUT | Admittance at 1 MHz |
| `c_z` | `compensation.sp`: the error amplifier's XCZ line, taken from the netlist and driven alone | Admittance at 1 MHz |
| `pass_is`, `pass_vth`, `pass_n`, `pass_theta`, `pass_lambda`, `pass_drain` | `core.sp`: bias, core and monitor mirror, GATE swept with VOUT held from 0.2 V to VIN - 0.2 V | Least squares on the log of the current and a third weight on the log of the output conductance, from 10 uA to 40 mA and VOUT from 0.5 to 1.45 V |
| `c_gate`, `c_gate_rise`, `c_gate_vsg`, `c_gate_width` | `core.sp`: GATE ramped from VIN to 0 in 20 us | Gate current over the ramp rate, less `c_gd`, plus the driver side's gate capacitance from `error_amp_ac.sp` |
| `c_gd`, `c_sd` | `core.sp`: AC at VOUT with GATE 0.9 V below VIN | GATE and VIN currents at 1 MHz |
| `monitor_ratio` | `core.sp` | IMON current over the pass current from 1 to 20 mA at VOUT = 1.2 V |
| `diode_is`, `diode_vth`, `diode_n` | `error_amp.sp`: bias, error amplifier, divider and release sink; GATE swept just above the balance, where the driver and both paths are off | Least squares on the log of the GATE current from 0.1 uA to 1 mA |
| `driver_is`, `driver_vth`, `driver_n`, `driver_lambda`, `r_d`, `copy_ratio` | `error_amp.sp`: VSNS stepped by 5 uV across the balance at the GATE voltages of 1 mA, 10 mA and 0.3 V below that | GATE current less the diode's against V(N1); the COPY current against the driver's |
| `offset` | `error_amp.sp` | VFB less VREF where the driver carries the diode's current at 1 mA |
| `release_slope`, `release_zone`, `release_knee`, `release_max`, `release_sharpness` | `error_amp.sp`: VFB raised 0 to 250 mV above the balance | GATE current less the diode's, the driver off |
| `dip_slope`, `dip_zone`, `dip_knee`, `dip_max`, `dip_sharpness`, `dip_lambda`, `dip_tau` | `error_amp.sp`: VFB ramped from 150 mV above to 250 mV below VREF in 400 ns and in 1 us at each GATE voltage, so that N1 starts low and the driver stays off | Bounded form with its first-order lag fitted to both ramps together |
| `i_up`, `dip_feed` | `error_amp.sp`: the same downward ramps | Current through Rz once the amplifier is saturated; Cz dV(NZ)/dt less the current through Rz, against the dip current |
| `i_down`, `release_feed` | `error_amp.sp`: VFB ramped from 5 mV below to 250 mV above VREF in 1 us | As for the dip path |
| `gm`, `r_out`, `r_z`, `c_n1`, `tau_ea` | `error_amp_ac.sp`: AC at VSNS at the 1 mA balance, GATE held | N1 and NZ responses to VFB from 10 Hz to 50 MHz |
| `supply`, `c_n1_vin`, `vin_nominal` | `error_amp_ac.sp`: AC at VIN at the same balance | N1's response to VIN over its response to VFB below 100 Hz; the rest from 1 to 30 MHz as a capacitance into N1's impedance; `vin_nominal` is the corner's VIN |
| `sink_slope`, `sink_zone`, `sink_knee`, `sink_ratio`, `sink_sharpness` | `release_sink.sp`: bias and release sink, VFB swept above VREF with 0.25, 1, 4 and 16 uA drawn from COPY | Sink current against the error and the copy |
| `dip_gate` | `core.sp` | GATE voltage of the 1 mA load, the reference of `dip_lambda` |

Each fit stops with an error when its form misses the response by more than a set bound, and every ngspice run stops the fit when its log reports an error.

## Use

`signoff sim signoff/macsel.toml model --corner tt` runs the model bench (`python3 -m model.bench`) at one corner. It fits the parameters in the run folder, compiles the model there, runs the specification's rising step (1 to 10 mA in 1 us at 20 us, 40 us in all) on the model and on the transistors, and prints `undershoot_error_pct` (model less transistors, over transistors) with `model_undershoot_mv` and `transistor_undershoot_mv`. The fitted values are written to `model_parameters.txt` in the run folder. A run takes about a minute of one core.

In your own bench you can call the three functions of `model/fit.py` from a folder that holds a corner header and the cells:

```python
from model.fit import compile_model, fit_parameters, model_lines, write_spiceinit

parameters = fit_parameters(header, netlist, folder, vdd)
osdi = compile_model(folder)
write_spiceinit(folder, [osdi])
lines = model_lines(parameters)
```

`model_lines` returns the `.model` card and the instance `ndut vin 0 vout vout vref imon macsel_fit`. The deck must include the header for its temperature and load the compiled model, which the `.spiceinit` that `write_spiceinit` writes beside the deck does.

## Agreement

The table gives the undershoot of the 1 to 10 mA step at each corner's own VIN. The figures come from one `signoff sim -j 3 --out build/signoff/model_final signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, which runs `signoff sim signoff/macsel.toml model --corner X` for the five corners, three at a time, in 1 min 59 s of wall time and 4 min 49 s of processor time. The transistors are the schematic blocks with Magic's extraction of the drawn core, fingers merged, and the model is fitted to the same netlist.

| Corner | VIN | Transistors | Model | Error |
|---|---|---|---|---|
| tt | 2.5 V | 211.9 mV | 216.3 mV | +2.1 % |
| ss_hot | 1.8 V | 318.6 mV | 320.6 mV | +0.6 % |
| ss_cold | 1.8 V | 257.2 mV | 266.9 mV | +3.8 % |
| ff_cold | 3.3 V | 155.9 mV | 161.7 mV | +3.7 % |
| ff_hot | 3.3 V | 200.0 mV | 200.1 mV | +0.0 % |

The small-signal paths were compared by hand on the fitted models of that run: the stimulus of `benches/psrr.sp` (AC on VIN, 50 pF and a current load on VOUT) in a deck with the model and in one with the transistors, in the run folders of tt and ss_hot. The decks are not kept. VOUT over VIN, as PSRR in dB:

| Corner and load | 1 kHz, model | 1 kHz, transistors | 100 kHz, model | 100 kHz, transistors | 10 MHz, model | 10 MHz, transistors |
|---|---|---|---|---|---|---|
| tt, 2.5 V, 20 mA | 58.1 | 59.4 | 20.9 | 22.3 | 10.0 | 6.6 |
| ss_hot, 1.8 V, 1 mA | 61.3 | 60.2 | 25.2 | 23.8 | 21.2 | 20.6 |
| ss_hot, 1.8 V, 20 mA | 46.5 | 43.6 | 10.7 | 8.3 | 8.8 | 5.5 |

The model reads up to 3 dB high at VIN = 1.8 V and 20 mA, where the pass array sits at its triode knee and its output conductance changes steeply with VOUT, and 3 to 4 dB high at 10 MHz, near the loop's crossover. Treat its PSRR there as optimistic by that much.

## Planted fault

`tests/faults/amplifier_bias_swap.patch` swaps PB and PCAS on the error amplifier's instance in `circuit/macsel.spice`. The blocks are unchanged, so the refitted model keeps its undershoot while the transistors' grows. The patch was applied to a copy of the project and the bench run there with `signoff sim -j 3 --out build/signoff/fault signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`:

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 324.1 mV | 216.3 mV | -33.3 % |
| ss_hot | 538.8 mV | 320.6 mV | -40.5 % |
| ss_cold | 303.1 mV | 266.9 mV | -12.0 % |
| ff_cold | 269.1 mV | 161.7 mV | -39.9 % |
| ff_hot | 347.9 mV | 200.1 mV | -42.5 % |

`model_undershoot` fails at four corners. `signoff run signoff/macsel.toml --only faults` first runs every row of the clean project on one core. That run was stopped before it finished, and the figures above come from the copy.
