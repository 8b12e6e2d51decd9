MACSEL model bench: error amplifier, gate driver and gate diode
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
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy nz error_amp
xdivider vsns vfb 0 divider
xsink vin 0 vsns vfb vrefs pb nb ncas sinkcopy pnz release_sink
vcopy copy sinkcopy 0

* transient paths beside the amplifier, their GATE current read through vpgate
* Their NZ port is held apart from Cz; transient_paths.sp fits the feed.
xpaths vin 0 vsns vfb vrefs pgate pnz pb nb ncas pcas transient_paths
vpgate pgate gate 0
vpnz pnz 0 0.6

* held terminals
vsns vsns 0 1.21
vgate gate 0 {gate_light}

.control
set appendwrite

* sweep the gate diode alone, the amplifier's output low just past the balance
dc vgate 0 $&gate_max 10m
write error_amp_diode.raw v(gate) i(vgate) i(vpgate) v(xea.n1)

foreach gate $&gate_light $&gate_heavy $&gate_low
  alter vgate dc = $gate

  * cross the balance finely for the amplifier and the driver
  dc vsns 1.197 1.203 5u
  write error_amp_fine.raw v(gate) v(vfb) v(vrefs) v(xea.n1) i(vgate) i(vpgate) i(vcopy)
end
.endc
.end
