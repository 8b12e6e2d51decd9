* Ideal current monitor: a mirror of gain 0.0042 with a 600k leak at the IMON pin
Vsup vin 0 dc 1.2
Vsense vin vout dc 0
Rout vout 0 1meg
iload vout 0 dc 0
Fmon 0 imon Vsense 0.0042
Rleak imon 0 600k
Vimon imon 0 dc 0
.control
dc iload 0 25m 1m
write monitor_0.raw
alter vimon dc=0.6
dc iload 0 25m 1m
write monitor_06.raw
.endc
.end
