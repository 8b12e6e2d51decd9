# MACSEL core layout

`layout/core.py` draws the core with gdstk from the kit's layers, and `make layout` writes `build/gds/core.gds`. The cell is 82.8 um wide and 104.9 um tall (8,686 um2). Coordinates below are in um, with the origin at the bottom left corner of row 0's active.

![Drawn core](../doc/plots/core.png)

## Floorplan

The pass array takes the left 53 um, and the OTA, level shifter, drain equalizer (M4) and the EQO capacitor sit in a column to its right. The sense lines leave the array at its centre height (y = 43.05), so the OTA's inputs are reached from the middle of the array.

| Part | Contents | Place |
|---|---|---|
| Pass array | 10 rows of 54 gate slots of 6 x 0.5 um at a 0.88 um pitch, rows 47.8 um long | x -0.15 to 47.67, y 0 to 86.1 |
| Sense fingers | XMS0 in row 4 (gate 25) and XMS1 in row 5 (gate 28) | (22.44, 37.6) and (25.08, 48.5) |
| OTA pair | XMA and XMB, four 2.5 x 1 um fingers each, in the order A A B B B B A A, with a dummy at each end | x 52.0 to 66.1, centred on y = 43.05 |
| PMOS mirror | XML1 and XML2 on one active in a VIN well, gates on a bar below | above the pair |
| Tail, sink, follower | XMT, XMFS and XMF, with one substrate tie strip below them | below the pair |
| M4 | four 10 x 0.5 um fingers in its own n-well, tied to SD | x 53 to 57, y 12 to 22 |
| EQO capacitor | cap_cmim 26 x 26 um, Metal5 plate on VSS, TopMetal1 plate on EQO | x 53.6 to 79.6, y 58.6 to 84.6 |

Each regular row holds 50 pass fingers with two dummies at each end. Rows 4 and 5 hold 50 pass fingers, one sense finger, one isolation dummy and one dummy at each end. Every dummy is a unit finger with its gate on VIN. The end dummies have VIN on both sides and drop out of LVS. The isolation dummy sits on the other side of the sense finger's drain stripe, between SD and VIN, so that no pass drain shares a diffusion with SD. It is not shorted, so the schematic carries it (XMDS0, XMDS1).

Row 5 is row 4 turned by 180 degrees about the array centre, so the two sense fingers sit 1.32 um either side of the centre in x and 5.45 um either side in y, and their centroid is the array's centre. The other rows are mirrored in pairs. Drains face drains across a drain channel (3.0 um, 4.9 um between rows 4 and 5) and sources face sources across a source channel (2.3 um), where the n-well tie strip runs under the VIN bus.

## Buses

| Net | Drawn as |
|---|---|
| VIN | Metal2 bus 1.1 um wide in each of the six source channels, on a Metal1 bar over the n-well tie. Via stacks from Metal2 to TopMetal1 every 2 um (24 columns, every other column in the two edge channels). A TopMetal1 strap 6 um wide over each source channel. Four TopMetal2 straps 5 um wide down the array, joined by the VIN bar (TopMetal2, 4 um) along the top. |
| VOUT | Metal2 bus 1.8 um wide in each drain channel, and two buses of 0.8 um in the central channel, one a row. Via stacks to TopMetal1 as for VIN (every other column on each central bus). A TopMetal1 strap 6 um wide over each drain channel. Three TopMetal2 straps 5 um wide, between the VIN straps, joined by the VOUT bar along the bottom. |
| GATE | A poly bar under each row, contacted at both ends and taken up to a Metal3 spine on each side of the array. The spines meet in a Metal3 bar along the bottom. |
| SD, VOUT Kelvin | Three Metal2 lines 0.4 um wide in the central drain channel: SD in the middle, a Kelvin line on each side. Each sense finger's drain stripe lands on SD, and the pass drain stripe two pitches from it lands on the Kelvin line next to it, so that VOUT reaches the OTA from where the sense drain is taken. The three lines run side by side to the OTA. |

Every via stack carries the same current, 167 uA at 20 mA: an interior channel feeds two rows through 24 stacks, and an edge channel or a central VOUT bus feeds one row through 12. The drop through a stack is then the same for every row and drops out of the ratio, whatever the via resistance.

## Pins

| Pin | Layer | Place |
|---|---|---|
| VIN | TopMetal2 | bar along the top, y 90.25 to 94.25 |
| VOUT | TopMetal2 | bar along the bottom, y -10.65 to -6.65 |
| GATE | Metal3 | bar along the bottom of the array, y -3.4 to -2.6 |
| VSS, NB, EQG, ISNS, EQO | Metal3 | lanes at x 67 to 75, right of the OTA |

## Sign-off

`signoff run signoff/core.toml` signs the core off with zero DRC errors, an LVS match and the planted fault caught by LVS. Its ratio bench (`benches/ratio.sp`) holds VOUT at 1.2 V, drives GATE through the driver's 1:100 diode, takes NB from the bias block and ISNS into a diode like the monitor mirror's input. It interpolates to the point where the pass carries exactly 2 or 20 mA. The worst core_ratio at each corner, on Magic's extracted netlist, is:

| Corner | Worst ratio error | Where |
|---|---|---|
| tt | -0.036% | 2 mA, VIN = 3.3 V |
| ss_hot | -0.027% | 2 mA, VIN = 3.3 V |
| ss_cold | -0.039% | 2 mA, VIN = 3.3 V |
| ff_cold | -0.042% | 2 mA, VIN = 3.3 V |
| ff_hot | +0.032% | 2 mA, VIN = 1.8 V |

Magic gives each finger its own transistor, 559 in all. In `signoff/macsel.toml` the core is therefore simulated from `build/extracted/core_merged.spice`, which `make extracted` writes with `scripts/merge_core.py`. It merges parallel fingers into as many instances as the schematic has, so each pass row and each sense finger keeps its own mismatch draw, and keeps every capacitor of Magic's extraction. The step bench at tt (`signoff sim signoff/macsel.toml step --corner tt -j 2`, both VIN ends) took these wall times:

| Core netlist | Wall time |
|---|---|
| Schematic (`--schematic`) | 1 min 22 s |
| Magic's extraction, one transistor a finger | 7 min 9 s |
| Merged extraction | 1 min 23 s |

## Bus drops and the ratio error

The extraction is capacitance only, so these drops are computed from the drawn widths. The sheet resistances are 110 mOhm/sq for Metal1, 88 for Metal2, 18 for TopMetal1 and 11 for TopMetal2. The load is 20 mA, 2 mA a row and 80 uA a source stripe, and VIN is assumed to arrive along the whole VIN bar. A sense finger whose source sits 1 mV below the pass fingers' mean reads about 0.4% low at 20 mA and 1.1% low at 2 mA. A sense drain 1 mV nearer its source than the pass drains' mean reads about 0.2% low at the triode knee and nearly nothing in saturation.

**VIN along y.** The four TopMetal2 straps are 20 um of TopMetal2 together, 0.55 mOhm per um of height. The current in them falls from 20 mA at the VIN bar by 2 mA at each edge channel and 4 mA at each interior channel:

| Source channel | 5 (top) | 4 | 3 | 2 | 1 | 0 (bottom) |
|---|---|---|---|---|---|---|
| Centre y (um) | 87.25 | 69.95 | 52.65 | 33.45 | 16.15 | -1.15 |
| Current above it (mA) | 20 | 18 | 14 | 10 | 6 | 2 |
| Drop from the VIN bar (uV) | 33 | 204 | 337 | 443 | 500 | 519 |

Rows 1 to 8 are fed from the channel next to them, and rows 0 and 9 from the edge channels. The mean over the ten rows is 352 uV, and the sense rows 4 and 5 sit at 443 and 337 uV, 390 uV on average. The sense sources are therefore 38 uV further below VIN than the pass mean, an error of -0.015% at 20 mA. At 2 mA every drop is ten times smaller, which gives -0.004%.

**VIN along x.** Each TopMetal1 strap (3 mOhm per um) is fed by the four straps 14.6 um apart and gives up its 4 mA evenly along 48 um. The peak drop between two feeds is 83 uA/um x (14.6 um)^2 / 8 x 3 mOhm/um = 7 uV. The Metal2 bus (80 mOhm per um, 84 uA/um, stacks 2 um apart) drops 3 uV between two stacks in an interior channel and 7 uV in an edge channel. Each sense finger lies 0.32 um from a stack column. The stripes are alike except the first and last of each row, which feed one finger instead of two and shift the mean by about 2 uV. These terms together stay under 15 uV, under 0.006% at 20 mA.

**VOUT.** The three VOUT straps are 15 um of TopMetal2, 0.73 mOhm per um. From the VOUT bar (top edge at y = -6.65) the drain channels at y = 7.5, 24.8, 43.05, 61.3 and 78.6 sit 207, 410, 571, 678 and 729 uV above it, 519 uV on average. The Kelvin lines are taken at the central channel, 52 uV above the pass drains' mean, so SD is held 52 uV nearer VIN than the mean pass drain. That is -0.010% at the triode knee and less in saturation.

| Term | At 20 mA | At 2 mA |
|---|---|---|
| VIN along y | -0.015% | -0.004% |
| VIN along x, buses and stripes | within 0.006% | within 0.002% |
| VOUT at the Kelvin point | -0.010% at the knee | within 0.002% |
| Total | within -0.031% | within -0.008% |

If the VIN bar were fed at its centre only, it would drop about 0.4 mV to the outer straps before the TopMetal1 straps share the current again. Even unshared, that bounds the error at +0.06% at 20 mA. Every figure here is far inside the 0.3 mV of source spread that the monitor budget allows.
