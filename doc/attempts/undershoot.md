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
