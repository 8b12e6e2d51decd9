MACSEL senseloop: drain-equalizer loop gain by double injection between EQO and EQG
.include circuit/macsel.spice
.param vdd=2.5 iload=2m

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon eqo eqg macsel_open
vimon imon 0 0
cl vout 0 50p
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

* injection: the voltage source carries AC only, the current source injects into EQG
vinj eqg eqo dc 0 ac 1
iinj 0 eqg dc 0 ac 0

.control
ac dec 40 10 1g
write loop_v.raw v(eqo) v(eqg)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g
write loop_i.raw i(vinj)
.endc
.end
