MACSEL startup: VIN ramp from 0 V in 10 us at 0.1 mA
.include circuit/macsel.spice
.param vdd=2.5 iload=100u

* supply ramp, reference present from the start, and load
vin vin 0 pwl 0 0 10u {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 20n 300u
write startup.raw v(vout) v(vin)
meas tran vout_peak_v max v(vout) from=0 to=300u
meas tran vout_final_v avg v(vout) from=280u to=300u
.endc
.end
