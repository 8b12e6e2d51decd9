MACSEL psrr: ripple on VIN to VOUT
.include circuit/macsel.spice
.param vdd=2.5 iload=20m

* supply with ripple, reference and load
vin vin 0 dc {vdd} ac 1
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xdut vin 0 vout vout vref imon macsel
vimon imon 0 0
cl vout 0 50p
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

.control
ac dec 20 100 100meg
meas ac gain1k find vdb(vout) at=1k
meas ac gain100k find vdb(vout) at=100k
meas ac gain10m find vdb(vout) at=10meg
let psrr_1k_db = -gain1k
let psrr_100k_db = -gain100k
let psrr_10m_db = -gain10m
print psrr_1k_db
print psrr_100k_db
print psrr_10m_db
.endc
.end
