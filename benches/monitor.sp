MACSEL monitor: IMON against load with the pin at 0 V and 0.6 V
.include circuit/macsel.spice
.param vdd=2.5

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
vset iset 0 2m
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
dc vset 1m 21m 0.25m
write monitor_0.raw i(vimon)
alter vimon dc = 0.6
dc vset 1m 21m 0.25m
write monitor_06.raw i(vimon)
.endc
.end
