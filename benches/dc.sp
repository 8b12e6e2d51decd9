MACSEL dc: VOUT against load
.include circuit/macsel.spice
.param vdd=2.5

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
* electronic load: the set current in amperes, folding back below 50 mV so that an
* unpowered output is not driven negative
vset iset 0 1m
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
dc vset 0.1m 20.1m 0.1m
meas dc v0m1 find v(vout) at=0.1m
meas dc v1m find v(vout) at=1m
meas dc v2m find v(vout) at=2m
meas dc v5m find v(vout) at=5m
meas dc v10m find v(vout) at=10m
meas dc v20m find v(vout) at=20m
let vout_v = v0m1
print vout_v
let vout_v = v1m
print vout_v
let vout_v = v2m
print vout_v
let vout_v = v5m
print vout_v
let vout_v = v10m
print vout_v
let vout_v = v20m
print vout_v
.endc
.end
