MACSEL model bench: transient paths at their ports
.include header.sp
.include cells.sp
.include operating.sp

* supply, bias and the block under test
vin vin 0 {vdd}
xbias vin 0 pb nb ncas ncasm pcas bias
xpaths vin 0 vsns vfb vrefs gate nz pb nb ncas pcas transient_paths

* held terminals: the reference, NZ at the light-load balance
vsns vsns 0 1.2
vfb vfb 0 0.6
vrefs vrefs 0 0.6
vgate gate 0 {gate_light}
vnz nz 0 {nz_rest}

.control
set appendwrite

* sweep VFB across both dead zones at each GATE voltage
foreach gate $&gate_light $&gate_heavy $&gate_low
  alter vgate dc = $gate
  dc vfb 0.3 0.9 2m
  write transient_paths_dc.raw v(gate) v(vfb) v(vrefs) i(vgate) i(vnz)
end
alter vgate dc = $&gate_light

* ramp VSNS down by 300 mV at 2, 1 and 0.5 V/us, VFB following at half, for the dip path
foreach duration 150e-9 300e-9 600e-9
  let ramp_end = 50e-9 + $duration
  let stop = 250e-9 + $duration
  alter vsns pwl = [ 0 1.2 50n 1.2 $&ramp_end 0.9 $&stop 0.9 ]
  alter vfb pwl = [ 0 0.6 50n 0.6 $&ramp_end 0.45 $&stop 0.45 ]
  tran 0.5n $&stop
  write transient_paths_dip.raw v(gate) v(vsns) v(vfb) v(vrefs) i(vgate) i(vnz)
end

* the same ramps upward for the release path
foreach duration 150e-9 300e-9 600e-9
  let ramp_end = 50e-9 + $duration
  let stop = 250e-9 + $duration
  alter vsns pwl = [ 0 1.2 50n 1.2 $&ramp_end 1.5 $&stop 1.5 ]
  alter vfb pwl = [ 0 0.6 50n 0.6 $&ramp_end 0.75 $&stop 0.75 ]
  tran 0.5n $&stop
  write transient_paths_release.raw v(gate) v(vsns) v(vfb) v(vrefs) i(vgate) i(vnz)
end
.endc
.end
