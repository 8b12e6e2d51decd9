# MACSEL macromodel

`model/macsel.va` is a continuous-time Verilog-A model of MACSEL that OpenVAF compiles. Its ports are those of the `macsel` subcircuit in the same order (VIN, VSS, VOUT, VSNS, VREF, IMON), so it replaces `xdut vin 0 vout vout vref imon macsel` in a deck. Every parameter comes from a block bench simulated at the corner of the run, on the cells that signoff hands to the run, so the model follows the circuit as it stands and is refitted for each corner.

## Structure

The model follows the signal path of the regulator.

- The divider is two resistors from VSNS to VFB and from VFB to VSS.
- The error amplifier is a transconductance on VFB less VREF, its offset and its input-referred supply coupling (`supply` times VIN less `vin_nominal`). Its output current is bounded by `i_up` and `i_down` through a tanh, lags by `tau_ea` and drives N1, which carries `r_out` and `c_n1` to VSS, `c_n1_vin` to VIN, and Rz-Cz to VSS through NZ. N1 is held between VSS and VIN.
- The gate driver is an EKV NMOS from GATE into a degeneration resistor `r_d`, with its gate on N1. Its saturated current, scaled by `copy_ratio`, is the copy that caps the release sink.
- The gate diode is an EKV PMOS from VIN to GATE with its drain on its gate.
- The pass array is an EKV PMOS from VIN to VOUT with mobility reduction, channel-length modulation and a drain factor (`pass_drain`) that places the triode knee, so it carries VIN = 1.8 V near dropout. Its gate charge against VIN rises from `c_gate` by `c_gate_rise` around `c_gate_vsg`, and `c_gd` and `c_sd` couple GATE and VIN to VOUT. With the diode these are the paths by which VIN reaches VOUT.
- The dip path sinks current from GATE when VFB falls below VREF. Its input is the error plus the lead, which is `dip_lead` times the falling rate of VSNS through the input's pole `dip_lead_tau`, divided by `dip_slope`, so that past the dead zone the error's current and the lead's add. The settled current is zero inside the dead zone `dip_zone`, rises quadratically over the knee `dip_knee`, then with `dip_slope`, and is limited at `dip_max` as x / sqrt(1 + (x / max)^2).
- The dip path's input state starts empty and must charge before the path conducts. `dip_charge` times its rate of change is the settled current times (1 - state) less the deficit times the state, where the deficit is `dip_slope` times the depth inside the dead zone. The path passes its settled current once the state has passed one half, over a width `dip_onset`. The output lags by `dip_tau`, grows with V(GATE) through `dip_lambda` about `path_gate`, and `dip_feed` times it is fed from VIN into NZ.
- The release path has the same form with the signs turned: it sources current into GATE when VFB rises above VREF, its lead answers a rising VSNS, and it takes `release_feed` times its current out of NZ.
- Each path and its feed close as their output device reaches a rail, so that no path drives GATE or NZ past VSS or VIN.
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
| `diode_is`, `diode_vth`, `diode_n` | `error_amp.sp`: bias, error amplifier, divider, release sink and transient paths; GATE swept just above the balance, where the driver and both paths are off | Least squares on the log of the GATE current less the paths' from 0.1 uA to 1 mA |
| `driver_is`, `driver_vth`, `driver_n`, `driver_lambda`, `r_d`, `copy_ratio` | `error_amp.sp`: VSNS stepped by 5 uV across the balance at the GATE voltages of 1 mA, 10 mA and 0.3 V below that | GATE current less the diode's and the paths' against V(N1); the COPY current against the driver's |
| `offset` | `error_amp.sp` | VFB less VREF where the driver carries the diode's current at 1 mA |
| `i_up`, `i_down` | `error_amp_slew.sp`: the same blocks, VSNS stepped 0.4 V below and then above the 1 mA balance | Current through Rz while the error exceeds 100 mV and N1 stays 0.1 V inside the rails |
| `dip_slope`, `dip_zone`, `dip_knee`, `dip_max`, `dip_lambda` and the same `release_` parameters | `transient_paths.sp`: bias and transient paths, VFB swept from 0.3 to 0.9 V with VREFS at 0.6 V, VSNS at 1.2 V and NZ at its 1 mA value, at the three GATE voltages | Least squares on the GATE current, each point weighted by its current plus 5 % of the peak |
| `dip_feed`, `release_feed` | `transient_paths.sp`: the same sweep at the GATE voltage of 1 mA | NZ current against GATE current, where the path carries more than a tenth of its peak |
| `dip_lead`, `dip_lead_tau`, `dip_charge`, `dip_onset`, `dip_tau` | `transient_paths.sp`: VSNS ramped down by 300 mV at 2, 1 and 0.5 V/us, VFB following at half, GATE at the 1 mA value | The path's form, with its settled current as fitted, against the three ramps together |
| `release_lead`, `release_lead_tau`, `release_charge`, `release_onset`, `release_tau` | `transient_paths.sp`: the same ramps upward | As for the dip path |
| `gm`, `r_out`, `r_z`, `c_n1`, `tau_ea` | `error_amp_ac.sp`: AC at VSNS at the 1 mA balance, GATE held | N1 and NZ responses to VFB from 10 Hz to 50 MHz |
| `supply`, `c_n1_vin`, `vin_nominal` | `error_amp_ac.sp`: AC at VIN at the same balance | N1's response to VIN over its response to VFB below 100 Hz; the rest from 1 to 30 MHz as a capacitance into N1's impedance; `vin_nominal` is the corner's VIN |
| `sink_slope`, `sink_zone`, `sink_knee`, `sink_ratio`, `sink_sharpness` | `release_sink.sp`: bias and release sink, VFB swept above VREF with 0.25, 1, 4 and 16 uA drawn from COPY | Sink current against the error and the copy |
| `path_gate` | `core.sp` | GATE voltage of the 1 mA load, the reference of `dip_lambda` and `release_lambda` |

In `error_amp.sp`, `error_amp_slew.sp` and `error_amp_ac.sp` the paths' NZ port is held by its own source at 0.6 V rather than wired to Cz. Their feed would otherwise rail N1 during the slew steps, and at rest their output devices couple VSNS into NZ above 20 MHz, which the amplifier's form leaves out. The feed is fitted from `transient_paths.sp` instead. The paths' GATE port stays on GATE, so the gate admittance of `error_amp_ac.sp` holds their output devices.

Each fit stops with an error when its form misses the response by more than a set bound, and every ngspice run stops the fit when its log reports an error.

## Use

`signoff sim signoff/macsel.toml model --corner tt` runs the model bench (`python3 -m model.bench`) at one corner. It fits the parameters in the run folder, compiles the model there, runs the specification's rising step (1 to 10 mA in 1 us at 20 us, 40 us in all) on the model and on the transistors, and prints `undershoot_error_pct` (model less transistors, over transistors) with `model_undershoot_mv` and `transistor_undershoot_mv`. The fitted values are written to `model_parameters.txt` in the run folder. A run takes about a minute and a half of one core.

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

The table gives the undershoot of the 1 to 10 mA step at each corner's own VIN. The figures come from one `signoff sim signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`, which took 4 min 19 s of wall time and 7 min 9 s of processor time. The transistors are the schematic blocks with Magic's extraction of the drawn core, fingers merged, and the model is fitted to the same netlist. That run predates the present release sink (overshoot attempts 31 to 35), which the model's sink form does not follow in its feed out of Cz. The datasheet's model agreement table comes from `signoff run signoff/macsel.toml` on the present design.

| Corner | VIN | Transistors | Model | Error |
|---|---|---|---|---|
| tt | 2.5 V | 165.3 mV | 161.7 mV | -2.2 % |
| ss_hot | 1.8 V | 208.1 mV | 207.8 mV | -0.1 % |
| ss_cold | 1.8 V | 177.0 mV | 173.8 mV | -1.8 % |
| ff_cold | 3.3 V | 140.9 mV | 141.0 mV | +0.0 % |
| ff_hot | 3.3 V | 147.9 mV | 143.0 mV | -3.3 % |

From the edge to the end of the run, the model's VOUT stays within 5 to 13 mV of the transistors' (13 mV at ff_hot). In the same run the paths' forms met the ramps of `transient_paths.sp` within 3 to 9 % of their peak current for the dip path and 7 to 16 % for the release path, whose onset is steeper. The largest misses fall within 15 ns after the onset, except for the dip path at ff_hot, whose largest miss (3.4 %) lies later on the ramp.

Both records were run once with this model, at tt with VIN = 1.8 V: `signoff sim -j 2 records/macsel_records.toml psrr_record --corner tt --at vdd=1.8` and `signoff sim -j 1 records/macsel_records.toml profile_record --corner tt --at vdd=1.8` (2 min 26 s). The other corners and supplies of `doc/records.md` were made with the model before this refit and have not been rerun. PSRR at 20 mA, in dB:

| Frequency | Model | Transistors | Difference |
|---|---|---|---|
| 1 kHz | 52.7 | 50.6 | +2.1 |
| 100 kHz | 15.5 | 13.7 | +1.8 |
| 10 MHz | 8.1 | 4.9 | +3.2 |

The model reads 2 dB high at VIN = 1.8 V and 20 mA, where the pass array sits at its triode knee and its output conductance changes steeply with VOUT, and about 3 dB high at 10 MHz, near the loop's crossover. Treat its PSRR there as optimistic by that much.

On the load profile's window from 280 to 460 us, the model's VOUT follows the transistors' with 15.8 mV RMS. The undershoot of the step from 0.1 to 20 mA agrees (295.0 mV on the model, 294.3 mV on the transistors), but after the release from 20 mA the model overshoots by 379.0 mV against 269.1 mV, and the largest difference, 136.5 mV, falls 1.4 us after the start of that release. Treat the model's release overshoot as pessimistic by about 110 mV.

## Planted fault

`tests/faults/amplifier_bias_swap.patch` swaps PB and PCAS on the error amplifier's instance in `circuit/macsel.spice`. The blocks are unchanged, so the refitted model keeps its undershoot while the transistors' grows. The patch was applied with `patch -p1` to a copy of the project outside git, `make extracted` was run there, and then `signoff sim signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` (5 min 0 s of wall time):

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 218.3 mV | 161.7 mV | -25.9 % |
| ss_hot | 247.9 mV | 207.8 mV | -16.2 % |
| ss_cold | 215.4 mV | 173.8 mV | -19.3 % |
| ff_cold | 190.8 mV | 141.0 mV | -26.1 % |
| ff_hot | 199.2 mV | 143.0 mV | -28.2 % |

`model_undershoot` fails at tt, ff_cold and ff_hot, so the fault is caught. With the paths in their own block the slip no longer reaches them, and on the slow corners the transistors' undershoot grows by less than a fifth. `signoff run signoff/macsel.toml --only faults` was not run.
