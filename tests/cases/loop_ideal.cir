* Middlebrook injection on an ideal amplifier loop
E1 x1 0 vsns 0 -1000
R1 x1 x2 1k
C1 x2 0 159.154943n
E2 x 0 x2 0 1
Rd x vout 5k
Vinj vsns vout dc 0 ac 1
Iinj 0 vsns dc 0 ac 0
Rl vsns 0 10k
Cl vsns 0 100p
.control
ac dec 20 1 100meg
write loop_v.raw v(vout) v(vsns)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
write loop_i.raw i(vinj)
.endc
.end
