# Monitor mismatch attempts

The specification's limit is a monitor gain error within 10 % in the fixed-seed mismatch run (16 samples, both VIN ends, pin at 0 and 0.6 V, 2 to 20 mA). The figures come from `signoff run signoff/macsel.toml` on the schematic.

| Attempt | Sense path | Result |
|---|---|---|
| 1 | One 12 um x 0.5 um sense finger, 200 um2 NMOS mirror, 160 um2 PMOS mirror, OTA pair of 10 um2 | 2.6 to 2.7 % sigma; the worst of 256 values was 7.3 % in one run and 11.4 % (4 values above 10 %) after devices were added elsewhere, which moved the fixed-seed draws |

The sense finger's threshold mismatch dominates: 6 um2 gives about 2.5 % sigma at its gm/ID. The next attempt is a sense device of two or three unit fingers with the pass array grown to match, which keeps 1:250 and halves that term; it changes the core that is still to be drawn, so it is made together with the layout.
