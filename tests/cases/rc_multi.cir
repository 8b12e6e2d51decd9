* RC network for the raw reader tests
V1 in 0 dc 1 ac 1 pulse(0 1 1u 1n 1n 5u 10u)
R1 in out 1k
C1 out 0 1n
Vm out x 0
R2 x 0 1meg
Iload out 0 dc 0
.control
op
ac dec 5 1k 1meg
dc iload 0 2m 0.5m
tran 0.5u 3u
set filetype=ascii
write rc_multi_asc.raw op1.all ac1.all dc1.all tran1.all
set filetype=binary
write rc_multi_bin.raw op1.all ac1.all dc1.all tran1.all
.endc
.end
