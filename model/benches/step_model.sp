MACSEL model bench: macromodel step, 1 to 10 mA
.include header.sp
.include model.sp

* supply, reference and load
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
vimon imon 0 0
cl vout 0 50p
vset iset 0 pwl 0 1m 20u 1m 21u 10m
bload vout 0 i = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

.control
tran 5n 40u
write step_model.raw v(vout)
.endc
.end
