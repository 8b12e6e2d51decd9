# Overshoot attempts

The project's row limits the overshoot of a 10 to 1 mA load release with 1 us edges to 250 mV at every corner and both VIN ends. The figures come from hand-run ngspice decks on the schematic and, for the last attempt, from `signoff run signoff/macsel.toml`.

| Attempt | Overshoot path | Result |
|---|---|---|
| 1 | None | 1.3 V at tt: the amplifier sinks 0.6 uA from a 36 pF node |
| 2 | Dead-zone detector pulling out of N1 without limit | 130 to 160 mV at tt and ss_hot, but a limit cycle of 55 to 230 mV at 0.1 mA |
| 3 | Same detector, pull capped near 5 uA, dead zone n Vt ln 4 | No limit cycle above 1 mV except 30 mV at ss_cold and 1.8 V; overshoot 0.4 to 2 V |

The pull must be large right after a release and small at light load. The next attempt is to scale the cap of XMOL with the driver current, which follows the load.
