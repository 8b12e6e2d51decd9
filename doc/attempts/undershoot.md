# Undershoot attempts

The specification's limit is 250 mV for a 1 to 10 mA step with 1 us edges, at every corner and both VIN ends. Each attempt below was simulated on the schematic in hand-run ngspice decks with the step of `benches/step.sp`; the last one is the design in `circuit/error_amp.spice`, and its figures come from `signoff run signoff/macsel.toml`.

| Attempt | Dip boost | Result |
|---|---|---|
| 1 | None (error amplifier, Rz-Cz and driver only) | VOUT collapsed to the load's 50 mV fold-back: the linear loop moves N1 by 0.25 V per volt of droop |
| 2 | Common-gate NMOS, source coupled to VSNS through 2 pF, drain into the amplifier's mirror | VOUT still collapsed: the coupling capacitor delivers only C dV/dt, about 0.5 uA |
| 3 | PMOS on VIN, gate coupled to VSNS and biased through 1 MOhm, drain into N1 (the form first planned) | 241 mV at tt, but 1.39 to 2.1 V at power-up, as the review's second case predicted |
| 4 | VSS-referenced dead-zone detector, surplus into N1 | 290 to 400 mV at tt with an endless relaxation oscillation |
| 5 | Same detector, surplus into Cz, blocking NMOS, cascoded detector, 48 uA | 81 to 176 mV on four corners; ss_cold at VIN = 1.8 V still misses (see `signoff/pending`) |

At ss_cold and VIN = 1.8 V the boost's PMOS cascode XMDC needs the detector node within about 0.15 V of VIN before it conducts, and the highest thresholds of the kit leave it nearly off. The next attempt is to bias XMDC's gate from its own replica rather than from PCAS, so that it turns on at the same overdrive on every corner.

## DC-coupled paths on GATE

The detectors above were replaced by paths that compare VFB with the soft-started VREFS. Each path holds its comparator's source at VREFS + VSG (or VFB + VSG) with a folded flipped-voltage follower, so the comparator's current grows with the error without a tail to bound it. Its drain feeds a diode that conducts only the current above 1.5 times the comparator's rest current, and that diode is mirrored onto GATE and, at a fifth of the GATE current, into Cz. The figures below come from hand-run ngspice decks on the schematic, with the stimulus of `benches/step.sp` (1 to 10 mA) and of `benches/fullrange.sp` (0.1 to 20 mA). Those decks are not kept.

| Attempt | Dip path | 1 to 10 mA (tt 1.8 V, ss_cold 1.8 V, ff_hot 3.3 V) | 0.1 to 20 mA (same points) |
|---|---|---|---|
| 6 | Comparator 4 um x 2 um, mirror gain 20, 10 kOhm source resistor | 653, 663, not run | not run |
| 7 | Comparator 10 um x 0.5 um, 5 kOhm | 321, 322, 315 mV | not run |
| 8 | Comparator 20 um x 0.5 um at 0.5 uA, mirror gain 80, 10 kOhm | 1010, 1146, 1126 mV, an endless 8 MHz oscillation with the release path (doc/failures/path_oscillation.md) | not run |
| 9 | Mirror gain 20, 5 kOhm, a fifth into Cz | 209, 226, 225 mV | 888, 1158, 631 mV, the path rising in growing pulses |
| 10 | Mirror gain 20, 10 kOhm, a fifth into Cz (the design in `circuit/error_amp.spice`) | see the table below | 424, 438, 1029 mV |

Attempt 10 meets the specification's step. The step across the whole load range still fails because the dip path at 0.1 mA sees a gate diode carrying about 1 uA, so GATE and VOUT form a loop of two integrators that the path's own delay makes ring (doc/failures/light_load_dip.md). A larger output device and a feed of half the path's current into Cz made the ringing grow at tt as well. The next form to try makes the path's slope follow the gate diode's current, which also sets the gate pole, so that the path is damped at light load and strong at heavy load.
