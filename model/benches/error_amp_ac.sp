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
* The paths' NZ port is held apart from Cz: at rest their output devices couple VSNS into
* NZ above 20 MHz, which the amplifier's form leaves out.
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy nz error_amp
xpaths vin 0 vsns vfb vrefs gate pnz pb nb ncas pcas transient_paths
vpnz pnz 0 0.6
xdivider vsns vfb 0 divider
xsink vin 0 vsns vfb vrefs pb nb ncas copy pnz release_sink

* held terminals at the balance of the light load
vsns vsns 0 dc {vsns_balance} ac 1
vgate gate 0 dc {gate_light}

.control
* amplifier and compensation response to VFB
ac dec 20 10 1g
write error_amp_ac.raw v(vfb) v(xea.n1) v(nz)

* gate admittance of the driver side and the paths' outputs
alter vsns ac = 0
alter vgate ac = 1
ac dec 10 100k 100meg
write error_amp_gate.raw i(vgate)

* supply response of the amplifier
alter vgate ac = 0
alter vin ac = 1
ac dec 20 10 1g
write error_amp_supply.raw v(xea.n1)
.endc
.end
