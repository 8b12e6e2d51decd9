MACSEL model bench: pass array, sense device and monitor mirror
.include header.sp
.include cells.sp
.csparam gate_max = {vdd}
.csparam vout_max = {vdd - 0.2}
.csparam gate_a = {vdd - 0.7}
.csparam gate_b = {vdd - 0.9}
.csparam gate_c = {vdd - 1.1}

* supply, bias and the blocks under test
vin vin 0 {vdd}
xbias vin 0 pb nb ncas ncasm pcas bias
xcore vin 0 gate vout isns eq eq nb core
xmonitor vin 0 isns imon ncasm monitor_mirror

* held terminals
vgate gate 0 {vdd}
vout vout 0 1.2
vimon imon 0 0

.control
set appendwrite

* sweep the pass over VSG and VSD
dc vgate 0 $&gate_max 10m vout 0.2 $&vout_max 0.1
write core_dc.raw v(gate) v(vout) i(vout) i(vimon)

* drive VOUT for the drain capacitances at three gate voltages
foreach gate $&gate_a $&gate_b $&gate_c
  alter vgate dc = $gate
  alter vout ac = 1
  ac lin 1 1meg 1meg
  write core_ac.raw v(gate) i(vgate) i(vin)
end

* ramp GATE slowly for its capacitance
alter vout ac = 0
alter vgate pwl = [ 0 $&gate_max 1u $&gate_max 21u 0 ]
tran 20n 21u
write core_ramp.raw v(gate) i(vgate)
.endc
.end
