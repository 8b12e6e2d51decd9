MACSEL model bench: error amplifier small signal at its balance
.include header.sp
.include cells.sp
.include operating.sp

* supply, reference and bias
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xbias vin 0 pb nb ncas ncasm pcas bias

* blocks under test
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy error_amp
xdivider vsns vfb 0 divider
xsink vin 0 vsns vfb vrefs pb nb ncas copy release_sink

* held terminals at the balance of the light load
vsns vsns 0 dc {vsns_balance} ac 1
vgate gate 0 dc {gate_light}

.control
* amplifier and compensation response to VFB
ac dec 20 10 1g
write error_amp_ac.raw v(vfb) v(xea.n1) v(xea.nz)

* gate admittance of the driver side
alter vsns ac = 0
alter vgate ac = 1
ac dec 10 100k 100meg
write error_amp_gate.raw i(vgate)
.endc
.end
