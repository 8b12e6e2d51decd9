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
