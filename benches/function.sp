MACSEL function: power-up, then 0.1, 2, 20, 2 and 0.1 mA plateaus
.include circuit/macsel.spice
.param vdd=2.5

* supply ramp, reference present from the start
vin vin 0 pwl 0 0 10u {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p

* load profile with 1 us edges
vset iset 0 pwl 0 100u 400u 100u 401u 2m 500u 2m 501u 20m 600u 20m 601u 2m 700u 2m 701u 100u
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 20n 850u
write function.raw v(vout) i(vimon)
.endc
.end
