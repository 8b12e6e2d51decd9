MACSEL step: 1 to 10 to 1 mA load steps with 1 us edges
.include circuit/macsel.spice
.param vdd=2.5

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
vset iset 0 pwl 0 1m 20u 1m 21u 10m 60u 10m 61u 1m
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 5n 100u
write step.raw v(vout)
.endc
.end
