MACSEL ground: VIN current less the load at 0.1 mA, settled
.include circuit/macsel.spice
.param vdd=2.5 iload=100u

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
vset iset 0 {iload}
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 100n 200u
meas tran iin avg i(vin) from=150u to=200u
meas tran iset avg v(iset) from=150u to=200u
let iground_ua = (-iin - iset) * 1e6
print iground_ua
.endc
.end
