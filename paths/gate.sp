MACSEL gate node: diode transconductance and gate capacitance against load
.param vdd=2.5

* supply and the gate diode of the driver
vin vin 0 {vdd}
vdiode vin dsrc 0
xdiode gate gate dsrc vin sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

* core with VOUT held, sense loop closed, OTA biased from a 1 uA diode
xcore vin 0 gate vout isns eq eq nb core
vout vout 0 1.2
visns isns 0 0.9
ib vin nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate driven by a voltage source that carries the AC probe
vg gate 0 dc 1 ac 1

.control
set wr_singlescale
dc vg 0 3.3 2m
let ipass = abs(i(vout))
let idiode = i(vdiode)
meas dc vg0m1 when ipass=0.1m fall=1
meas dc vg1m when ipass=1m fall=1
meas dc vg10m when ipass=10m fall=1
meas dc vg20m when ipass=20m fall=1
let v = vg0m1
set vg0 = "$&v"
let v = vg1m
set vg1 = "$&v"
let v = vg10m
set vg2 = "$&v"
let v = vg20m
set vg3 = "$&v"
foreach point $vg0 $vg1 $vg2 $vg3
  alter vg dc = $point
  op
  let gate_v = v(gate)
  let pass_ma = 1e3 * abs(i(vout))
  let diode_ua = 1e6 * i(vdiode)
  print gate_v pass_ma diode_ua
  set above = "$&diode_ua"
  alter vg dc = $point - 1m
  op
  let gm_d_us = 1e3 * (1e6 * i(vdiode) - $above)
  print gm_d_us
  alter vg dc = $point
  ac lin 1 1meg 1meg
  let c_g_pf = 1e12 * imag(-i(vg)) / (2 * pi * 1e6)
  let g_g_us = 1e6 * real(-i(vg))
  print c_g_pf g_g_us
end
.endc
.end
