MACSEL fullrange: 0.1 to 20 to 0.1 mA load steps with 1 us edges
.include circuit/macsel.spice
.param vdd=2.5

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
* the release is followed by 150 us at light load, so that the last 20 us show any limit cycle
vset iset 0 pwl 0 100u 50u 100u 51u 20m 150u 20m 151u 100u
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 5n 300u
write fullrange.raw v(vout)
.endc
.end
