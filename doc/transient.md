# Transient paths

MACSEL holds VOUT through load steps with paths that act on GATE while VFB is away from the soft-started reference VREFS, and with a bounded sink on VOUT for releases. This note gives the figures that bound those paths, the loop that each path closes, and the AC and step runs that show each form.

## The gate node

Every path on GATE closes a loop through the gate diode and the output capacitance. The diode carries 1/100 of the pass current, so its transconductance gm_D and the gate capacitance C_G set the gate pole, and both move with the load. The table comes from `signoff sim paths/paths.toml gate --corner CORNER`, which runs `paths/gate.sp` on the extracted core (fingers merged) with the gate diode of `circuit/error_amp.spice`. The deck drives GATE from a voltage source, holds VOUT at 1.2 V, finds the gate voltage of each load, and reads gm_D from a 1 mV step of the diode and C_G from the gate admittance at 1 MHz. VIN is the corner's supply (2.5 V at tt, 1.8 V on the slow corners, 3.3 V on the fast ones). C_G holds the pass array, the sense fingers and the diode, but not the driver or the paths.

| Corner | Load (mA) | GATE (V) | gm_D (uS) | C_G (pF) | Gate pole (MHz) | gm_D C_OUT / C_G (mS) |
|---|---|---|---|---|---|---|
| tt | 0.1 | 1.948 | 22 | 4.06 | 0.84 | 1.3 |
| tt | 1 | 1.825 | 137 | 5.21 | 4.19 | 6.6 |
| tt | 10 | 1.572 | 578 | 5.99 | 15.4 | 24.1 |
| tt | 20 | 1.434 | 844 | 6.12 | 22.0 | 34.5 |
| ss_hot | 0.1 | 1.334 | 17 | 3.95 | 0.68 | 1.1 |
| ss_hot | 1 | 1.175 | 114 | 4.95 | 3.66 | 5.7 |
| ss_hot | 10 | 0.866 | 492 | 5.85 | 13.4 | 21.0 |
| ss_hot | 20 | 0.695 | 722 | 6.09 | 18.9 | 29.6 |
| ss_cold | 0.1 | 1.102 | 29 | 4.10 | 1.12 | 1.8 |
| ss_cold | 1 | 0.996 | 161 | 5.26 | 4.87 | 7.7 |
| ss_cold | 10 | 0.764 | 637 | 5.95 | 17.1 | 26.8 |
| ss_cold | 20 | 0.634 | 926 | 6.11 | 24.1 | 37.9 |
| ff_cold | 0.1 | 2.730 | 25 | 4.27 | 0.93 | 1.5 |
| ff_cold | 1 | 2.628 | 154 | 5.52 | 4.44 | 7.0 |
| ff_cold | 10 | 2.409 | 647 | 6.22 | 16.6 | 26.0 |
| ff_cold | 20 | 2.289 | 950 | 6.32 | 23.9 | 37.6 |
| ff_hot | 0.1 | 2.958 | 15 | 4.12 | 0.59 | 0.9 |
| ff_hot | 1 | 2.803 | 110 | 5.17 | 3.37 | 5.3 |
| ff_hot | 10 | 2.511 | 499 | 6.09 | 13.1 | 20.5 |
| ff_hot | 20 | 2.355 | 735 | 6.23 | 18.8 | 29.5 |

## What the step needs

The 1 to 10 mA step with 1 us edges may take VOUT down by 250 mV. On the 250 pF at VOUT (200 pF on chip and the 50 pF load) that is 62 pC, so the pass must follow the 9 mA ramp to within about 62 uA on average. Held as a slope, that is 9 mA over 250 mV, or 36 mS from VOUT to the pass current. Through the 1:100 diode it is 0.36 mS from VOUT into GATE, or 0.72 mS from VFB (beta = 0.5). At the end of the edge the paths must sink about 90 uA from GATE, the diode current of the extra 9 mA, until the amplifier has slewed Cz.

The step across the whole range is harder at its start. From 0.1 mA, a 20 mA ramp over 1 us takes 0.5 S t^2 / C_OUT out of VOUT, which is 0.4 V after 100 ns, so the pass must have risen by a few milliamperes within about 80 ns, while the gate pole at 0.1 mA has a time constant of 140 to 270 ns.

## The damping bound

A path whose GATE current is g(s) times the error at VFB closes the loop

T_path(s) = 100 beta g(s) gm_D / (s C_OUT (gm_D + s C_G)).

With a memoryless slope g0 the loop is an integrator up to the gate pole, and it keeps 45 deg only while its crossover 100 beta g0 / C_OUT stays below the gate pole gm_D / C_G, that is while 100 beta g0 <= gm_D C_OUT / C_G. The last column of the table is that bound. It is 0.9 to 1.8 mS at 0.1 mA, 5.3 to 7.7 mS at 1 mA and 30 to 38 mS at 20 mA, so no memoryless slope of 36 mS is damped at any load below 20 mA, and at 0.1 mA the bound is 20 to 40 times short. A dead zone does not change this, because a path with a dead zone acts like a slope between 0 and g0 at each amplitude.

The slope is reachable only with a zero in g(s) at or below the gate pole, or with more conductance at GATE while the path acts. With g(s) = g0 (1 + s / w_z) and w_z at or below the gate pole, T_path falls at 20 dB a decade through its crossover whatever g0 is, until the path's own poles come in. A lead from dVOUT/dt gives that zero: a capacitor C_L from VSNS into a current input of gain k adds a derivative term 100 k C_L s to the numerator (no beta, because it is taken at VSNS), which acts on VOUT like a capacitance of 100 k C_L behind the gate pole. Its own pole sits at the input's transconductance over C_L, and the input must be fast enough to keep that pole above the crossover.

Extra conductance g_x at GATE while a path acts lowers the pass current that each microampere of path current buys by gm_D / (gm_D + g_x), and lifts the gate pole by the same factor. The bound on the slope at the pass then grows as (1 + g_x / gm_D). At 0.1 mA it needs g_x of 20 to 40 times gm_D, which is a path current 20 to 40 times the diode's, so that form helps from about 1 mA upward and needs a lead or a floor below it.

## Headroom of the dip path

At ss_hot with VIN = 1.8 V, GATE sits at 0.87 V at 10 mA and 0.70 V at 20 mA, so an NMOS sink on GATE has room. The comparator is the tight part. A PMOS on VFB has its source at 0.6 V plus its VSG, about 0.53 V at gm/ID 15 and L = 0.5 um on the ss125 tables (`python3 scripts/gmid.py lookup pmos 0.5 15 --corner ss125 --vds 0.2`), so near 1.13 V before any degeneration. An NMOS diode under it needs 0.65 V at gm/ID 15 (nmos, 0.5 um, ss125) and more at the densities of a narrow diode, so a diode input leaves the comparator about 0.3 V, less the drop across a degeneration resistor. The second form had 0.09 V left at the end of the edge and saturated near 45 uA at GATE. A current input held near 0.2 to 0.3 V (the source of a folded common-gate NMOS) leaves the comparator about 0.8 V at that corner.

## Third form: a lead from VSNS

The paths live in `circuit/transient_paths.spice`. Each has a proportional comparator on VFB against VREFS, as before, but its drain goes into a low-voltage input: the source of a common-gate NMOS (XDH, XRH) whose gate bias VC is a replica VGS plus 0.25 V, so the input sits near 0.25 V on every corner. A dead-zone sink (XDK, XRK) takes the comparator's rest current and the lead's standing current with half a bias unit to spare, so at rest the input falls low, the common gate pulls its drain (DG, RG) down, and the shunt and the output mirrors are off. Once the input receives more than the sink takes, the common gate holds it, and the shunt (XDN, XRN) carries the surplus, which is mirrored 20 times onto GATE. The dip path puts twice its GATE current into Cz and the release path takes half of its GATE current out of Cz, so that the amplifier's driver takes over within the edge.

The lead is a capacitor from VSNS into the source of a common-gate device held by two bias units. On the dip side a falling VOUT pulls current out of DL, and the PMOS mirror XDLP and XDB passes it into DG. On the release side a rising VOUT pushes current into RL, and the PMOS common gate XRLG passes it into RG. The lead's own two units feed the input's common gate, so every start of a path charges its output gates with them. The slow enable of the dip path and the common-gate bias are in the same block. The error amplifier keeps the amplifier, soft start, Rz-Cz, the driver, its copy and the gate diode.

| Quantity | Dip path | Release path |
|---|---|---|
| Comparator source resistor | 60 kOhm | 80 kOhm |
| Comparator rest current | 0.2 to 0.5 uA | 0.2 to 0.5 uA |
| Full slope at GATE (about 5 uA above the dead zone) | 0.29 mS per volt of VFB | 0.22 mS per volt of VFB |
| Lead capacitor C_L, times the output gain k = 20 | 0.25 pF, 5 pF | 0.15 pF, 3 pF |
| Lead's standing current | two bias units (2 to 4 uA) | two bias units |
| Cz feed | twice the GATE current into Cz | half the GATE current out of Cz |

With the lead, the path's GATE current per volt of VOUT is g(s) = beta g_P + s k C_L / (1 + s / w_L), where w_L is the lead input's transconductance over C_L, so

T_path(s) = 100 beta g_P (1 + s / w_z) gm_D / (s C_OUT (gm_D + s C_G)), with w_z = beta g_P / (k C_L),

below w_L. For the dip path beta g_P is 0.145 mS and k C_L is 5 pF, so the zero sits at 4.6 MHz, and the lead acts on VOUT like 500 pF. The zero is below the gate pole from about 2 mA upward, and four to eight times above it at 0.1 mA. By hand, on ff_hot at 0.1 mA (gate pole 0.59 MHz), the loop crosses over near 2.3 MHz with 180 - 90 - 76 + 27 = 41 deg before the path's own poles. At 20 mA the lead alone has a flat gain of 100 k C_L / C_OUT = 2 up to the gate pole (19 to 24 MHz), so the loop crosses over near 1.7 times the gate pole, where the lead's input pole (near 30 MHz with two units at 125 C) and the output mirror sit; the margin there rests on those poles. The release path, at 0.11 mS and 3 pF, has its zero at 5.8 MHz.

The AC decks `paths/dip.sp` and `paths/release.sp` instantiate the blocks one by one, hold N1 at the value it takes with the main loop closed, return the path's GATE current through a current source at GATE, offset the paths' reference until VFB is back at 0.6 V with the path conducting 30 uA and then 100 uA, and inject at VSNS as `benches/loop.sp` does. Each prints the offset the path needed, the margin of VDS over VDSAT of the comparator, the input's common gate, the shunt, the output and the mirror devices, and the phase margin and crossover of each point through `python3 -m measure.loop`. Because N1 is held, the Cz feed has no effect in these decks; its zero (feed ratio times the driver's gm over Cz) lies near 4 MHz at 10 mA for the dip path, below a fifth of the crossover there (doc/failures/feed_ringing.md). The figures come from

`signoff sim paths/paths.toml dip release --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=100u,1m,20m -j 2` (6 min 51 s).

| Corner | Load | Dip, 30 uA | Dip, 100 uA | Release, 30 uA | Release, 100 uA |
|---|---|---|---|---|---|
| tt | 0.1 mA | 56.6 deg | 59.8 deg | 48.5 deg | 52.7 deg |
| tt | 1 mA | 72.8 deg | 73.9 deg | 78.0 deg | 81.1 deg |
| tt | 20 mA | 62.0 deg | 57.0 deg | 79.5 deg | 109.6 deg |
| ss_hot | 0.1 mA | 56.7 deg | 60.1 deg | 49.0 deg | 64.0 deg |
| ss_hot | 1 mA | 72.1 deg | 70.8 deg | 82.9 deg | 86.6 deg |
| ss_hot | 20 mA | 71.7 deg | 59.1 deg | 136.6 deg | 106.2 deg |
| ss_cold | 0.1 mA | 66.3 deg | 71.1 deg | 56.9 deg | 58.2 deg |
| ss_cold | 1 mA | 89.8 deg | 87.8 deg | 86.7 deg | 90.2 deg |
| ss_cold | 20 mA | 111.4 deg | 87.0 deg | 103.2 deg | 92.0 deg |
| ff_cold | 0.1 mA | 55.0 deg | 58.5 deg | 47.5 deg | 48.5 deg |
| ff_cold | 1 mA | 72.7 deg | 76.3 deg | 65.4 deg | 75.9 deg |
| ff_cold | 20 mA | 66.8 deg | 69.4 deg | 48.4 deg | 85.9 deg |
| ff_hot | 0.1 mA | 47.7 deg | 51.3 deg | 42.0 deg | 70.0 deg |
| ff_hot | 1 mA | 58.8 deg | 62.3 deg | 68.8 deg | 73.5 deg |
| ff_hot | 20 mA | 41.4 deg | 35.3 deg | 70.6 deg | 91.4 deg |

Both paths keep 45 deg at every point but two: the dip path at 20 mA on ff_hot (35.3 deg, crossing over at 31 MHz) and the release path at 0.1 mA on ff_hot with 30 uA (42.0 deg). At 20 mA the release path reached only 47 to 75 uA within the deck's two offset steps where 100 uA was asked, and its figures are taken there. A larger lead raises the first and a smaller one the second, and the variants that trade them are recorded in doc/attempts/undershoot.md and doc/attempts/overshoot.md with the calculation that bounds this form.

### Headroom of the dip path

At ss_hot with VIN = 1.8 V the dip path delivers 100 uA at GATE with its comparator offset by 491 mV at VFB (0.1 mA load) to 521 mV (20 mA), and every device of the path stays in saturation. The margins of VDS over VDSAT at 100 uA are below; they come from the same run.

| Device | Role | Margin at 100 uA, ss_hot, 1.8 V |
|---|---|---|
| XDC | comparator | 0.70 V (VSD 0.85 V) |
| XDH | input common gate | 0.28 V |
| XDN | shunt | 0.05 to 0.06 V |
| XDK | dead-zone sink | 0.10 V |
| XDB | lead mirror into DG | 0.77 to 0.78 V |
| XDO | output onto GATE | 0.45 V at 20 mA, 1.08 V at 0.1 mA |

The tightest is the shunt, whose drain is the input node itself; on ff_hot it keeps 9 to 14 mV at 100 uA.

## The release sink

The release sink (`circuit/release_sink.spice`) pulls VOUT down while VFB is above VREFS by more than its dead zone, capped at 160 times the driver copy. Its comparator XMC and follower XMA have their wells at VIN, so the body effect lifts their common source by 0.24 V at VIN = 1.8 V and by 0.64 V at 3.3 V, and XMC keeps its drain headroom with SD above 1.2 V. A 1 pF lead XCML from VOUT to SD puts a zero near the SD pole. The feed XMZ, a replica of the switch, takes about 20 uA out of Cz at 10 mA of sink, so the driver turns off within the edge. Its gate follows SD through 2 pF and rests at VSS, so it closes no DC loop (doc/failures/sink_feed_operating_point.md). Its dead zone, twice its comparator's rest current or about 23 mV on VFB at 27 C, lies above the amplifier's offset, so the sink draws nothing from VOUT at rest (doc/failures/sink_rest_current.md). Because it lies above VREFS and the dip path's below, the sink never conducts with the dip path.

`paths/sink.sp` holds N1 at its closed-loop value, forces a quarter and then half of the load into VOUT, so that the sink carries it, and breaks the loop at VSNS as the loop bench does. The figures come from

`signoff sim paths/paths.toml sink --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at iload=1m,20m -j 2`.

| Corner | 1 mA, sink 0.25 mA | 1 mA, sink 0.5 mA | 20 mA, sink 5 mA | 20 mA, sink 10 mA |
|---|---|---|---|---|
| tt | 23.7 deg, 2.4 MHz | 26.6 deg, 2.7 MHz | 35.2 deg, 5.3 MHz | 31.8 deg, 6.4 MHz |
| ss_hot | 25.0 deg, 1.9 MHz | 28.2 deg, 2.2 MHz | 54.9 deg, 3.3 MHz | 54.1 deg, 4.0 MHz |
| ss_cold | 25.6 deg, 2.2 MHz | 28.8 deg, 2.4 MHz | 42.4 deg, 4.6 MHz | 35.4 deg, 5.8 MHz |
| ff_cold | 22.1 deg, 2.9 MHz | 25.1 deg, 3.2 MHz | 29.2 deg, 6.8 MHz | 24.9 deg, 8.2 MHz |
| ff_hot | 22.2 deg, 2.5 MHz | 24.5 deg, 2.9 MHz | 31.3 deg, 5.7 MHz | 30.4 deg, 6.6 MHz |

The sink misses 45 deg at every point but ss_hot at 20 mA. With the 1.5 pF lead of overshoot attempt 34 the same run gave 31.2 to 41.1 deg at 1 mA and 42.6 to 67.9 deg at 20 mA, and the smaller lead of attempt 35 trades that margin for the overshoot that its wider dead zone costs. The sink conducts only within a release, and the full-range profile passes through these points within the edge, where the fullrange bench counts at most 4 extrema beyond 25 mV at the ten points (doc/attempts/overshoot.md, attempt 35). Rule 3 is therefore not met by the sink, and the ringing row that it bounds is listed in `signoff/pending`.

## A second idea: conductance at GATE

Before the lead, the third form was built with conductance at GATE that rises while a path acts (undershoot attempts 51 to 63, overshoot attempts of the same numbers). Each path compared VFB with VREFS in a PMOS differential pair ratioed 1:8, and the current above its dead zone was mirrored onto GATE. A PMOS copy of half the gate diode's width, with its gate on GATE, was switched in by the conducting path, so that the GATE current fell by x gm_D per volt of GATE. The loop that a path then closes is

T_path(s) = 100 beta g gm_D / (s C_OUT (gm_D + g_x + s C_G)), with g_x = x gm_D,

which keeps 45 deg, with the path's own poles well above the crossover, while 100 beta g C_G gm_D <= 1.41 C_OUT (gm_D + g_x)^2. For a slope of 0.3 mS that needs x of 2.4 at 0.1 mA on ff_hot and 0.4 at 1 mA. The dip path of that form kept 45 deg at 100 and 200 mV of offset at every corner and load, but the release path missed it near its onset (10.7 deg at ff_hot and 0.1 mA). The step at ss_hot with VIN = 1.8 V read 317 mV at best against 250 mV. In weak inversion a conductance of x gm_D costs x times the diode current, and the cap that stops the copy at heavy load moves the onset. A proportional path with an integral feed into Cz is then bounded by its crossover f_c: a ramp of a A/s leaves an error of 3 a / ((2 pi f_c)^2 C_OUT), which is 109 mV for 9 mA/us and 243 mV for 20 mA/us at f_c = 5 MHz, before the dead zone and the onset. That form is not kept, and its block and AC decks are not in the repository.
