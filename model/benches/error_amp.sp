MACSEL model bench: error amplifier, gate driver and transient paths
.include header.sp
.include cells.sp
.include operating.sp
.csparam gate_max = {vdd - 0.3}

* supply, reference and bias
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xbias vin 0 pb nb ncas ncasm pcas bias

* blocks under test: VFB through the divider, the driver copy into the release sink
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy error_amp
xdivider vsns vfb 0 divider
xsink vin 0 vsns vfb vrefs pb nb ncas sinkcopy release_sink
vcopy copy sinkcopy 0

* held terminals
vsns vsns 0 1.21
vgate gate 0 {gate_light}

.control
set appendwrite

* sweep the gate diode alone, the amplifier's output low just past the balance
dc vgate 0 $&gate_max 10m
write error_amp_diode.raw v(gate) i(vgate) v(xea.n1)

foreach gate $&gate_light $&gate_heavy $&gate_low
  alter vgate dc = $gate

  * cross the balance finely for the amplifier and the driver
  dc vsns 1.197 1.203 5u
  write error_amp_fine.raw v(gate) v(vfb) v(vrefs) v(xea.n1) i(vgate) i(vcopy)

  * raise VFB for the release path, the driver off
  dc vsns 1.2 1.7 5m
  write error_amp_release.raw v(gate) v(vfb) v(vrefs) v(xea.n1) i(vgate)

  * ramp VFB down from the release side twice, the driver still off, for the dip path
  alter vsns pwl = [ 0 1.5 100n 1.5 500n 0.7 600n 0.7 ]
  tran 1n 600n
  write error_amp_dip.raw v(gate) v(vfb) v(vrefs) v(xea.n1) v(xea.nz) i(vgate)
  alter vsns pwl = [ 0 1.5 100n 1.5 1100n 0.7 1200n 0.7 ]
  tran 1n 1200n
  write error_amp_dip.raw v(gate) v(vfb) v(vrefs) v(xea.n1) v(xea.nz) i(vgate)

  * ramp VFB up from just below the balance for the release feed
  alter vsns pwl = [ 0 1.19 100n 1.19 1100n 1.7 1200n 1.7 ]
  tran 1n 1200n
  write error_amp_rise.raw v(gate) v(vfb) v(vrefs) v(xea.n1) v(xea.nz) i(vgate)
  alter vsns dc = 1.21
end
.endc
.end
