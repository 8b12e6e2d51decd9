# gm/ID tables

The transistors of MACSEL, the 1.2 V capless LDO with its load-current monitor, are sized with the gm/ID method on the IHP SG13G2 high-voltage devices (`sg13_hv_nmos` and `sg13_hv_pmos`). The tables behind this method are built by `scripts/gmid.py` from device sweeps in ngspice with the PDK's PSP models, and the same script reads them back for you.

## Building the tables

Run `python3 scripts/gmid.py` from the repository root. Each device is swept with W = 10 um and ng = 1 at L = 0.5, 0.6, 1, 2 and 5 um. The source and bulk are at 0 V, |VGS| runs from 0 to 1.8 V in 10 mV steps, and |VDS| is 0.6 V for normal biasing and 0.2 V for headroom checks. Every sweep is repeated at tt 27 C and at ss and ff, each at -40 C and 125 C. The script starts one ngspice process per device and length, with four running at once and one thread each, and the full set of 100 tables takes a few seconds. The PDK is taken from `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when `PDK_ROOT` is not set).

The tables are written to `build/gmid/`, which is not committed, as one CSV file per device, length, corner and |VDS| (for example `nmos_l1u_tt_vds0.6.csv` or `pmos_l0.5u_ss-40_vds0.2.csv`). The corner names are `tt`, `ss-40`, `ss125`, `ff-40` and `ff125`. Decks and logs are kept in `build/gmid/run/` only when a run fails.

The script stops with a non-zero exit and names the device and file when ngspice reports an error, when a vector is missing, or when a value is not finite. It also compares the model gm/ID with the numerical derivative of ln(ID) over VGS and stops if they differ by more than 2 %, because a mismatch there means the wrong quantity was read from the model.

## Table columns

Every value is a magnitude, so the pmos tables read the same way as the nmos tables.

| Column | Unit | Meaning |
|---|---|---|
| `vgs` | V | Gate-source voltage |
| `id` | A | Channel current of the 10 um device |
| `gm` | S | Transconductance |
| `gds` | S | Output conductance |
| `cgg` | F | Total gate capacitance, intrinsic plus overlap |
| `gm_id` | 1/V | gm/ID |
| `id_w` | A/um | Current density ID/W |
| `gm_gds` | | Intrinsic gain gm/gds |
| `ft_hz` | Hz | Transit frequency gm/(2 pi cgg) |
| `vth` | V | Threshold voltage reported by the model at that bias |

## Reading the tables

To read the values at a given gm/ID, give the device, the length in um and gm/ID:

```
python3 scripts/gmid.py lookup nmos 1 15
python3 scripts/gmid.py lookup pmos 2 12 --corner ss125 --vds 0.2
```

This prints ID/W, |VGS|, gm/gds, fT and Vth. To size a device, add the drain current in amperes. The command below prints the width in um for 2 uA at gm/ID 15 and L = 1 um, together with |VGS|, gm/gds and gm:

```
python3 scripts/gmid.py size nmos 1 15 2e-6
```

From Python, `lookup(device, length_um, gm_id, corner="tt", vds=0.6)` and `size(device, length_um, gm_id, current, ...)` in `scripts/gmid.py` return the same values as a dictionary. Only the swept lengths can be looked up, and there is no interpolation between lengths.

The lookup uses the falling side of the gm/ID curve, from its peak in weak inversion towards strong inversion, and interpolates along gm/ID with a monotone cubic (log scale for ID/W and fT). A gm/ID above the peak is rejected. Note that the peak drops to about 20 for the nmos and about 18 for the pmos at 125 C, so gm/ID = 20 cannot be used at the hot corners. The width from `size` assumes that ID scales linearly with W from the 10 um device, so simulate the sized device when the width comes out far from 10 um.

## Typical values

The values below come from `python3 scripts/gmid.py` (schematic-level device sweeps, tt 27 C, |VDS| = 0.6 V) and are printed again by `python3 scripts/gmid.py summary`. Vth is the model threshold at the gm/ID = 10 point. VGS is given as |VGS| for both devices.

| Device | L (um) | Vth (V) | ID/W at gm/ID 20 (A/um) | ID/W at gm/ID 10 (A/um) | VGS at 20 (V) | VGS at 10 (V) | gm/gds at 20 | gm/gds at 10 |
|---|---|---|---|---|---|---|---|---|
| nmos | 0.5 | 0.638 | 4.34e-07 | 3.84e-06 | 0.653 | 0.807 | 52 | 43 |
| nmos | 1 | 0.617 | 1.72e-07 | 1.50e-06 | 0.629 | 0.782 | 118 | 82 |
| nmos | 2 | 0.587 | 7.30e-08 | 6.67e-07 | 0.594 | 0.750 | 237 | 145 |
| pmos | 0.5 | 0.634 | 8.40e-08 | 9.02e-07 | 0.598 | 0.763 | 238 | 166 |
| pmos | 1 | 0.670 | 4.01e-08 | 4.36e-07 | 0.626 | 0.791 | 890 | 540 |
| pmos | 2 | 0.682 | 1.91e-08 | 2.07e-07 | 0.636 | 0.802 | 2056 | 1058 |
