MACSEL release sink: its loop while it conducts, with N1 held
.param vdd=2.5 iload=100u
.csparam load = {iload}

* supply, reference and blocks
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xbias vin 0 pb nb ncas ncasm pcas bias
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy nz error_amp
xpaths vin 0 vsns vfb vpath gate nz pb nb ncas pcas transient_paths
xsink vin 0 vout vfb vrefs pb nb ncas copy nz release_sink
xdiv vsns vfb 0 divider
xcore vin 0 gate vout isns eq eq nb core
xmon vin 0 isns imon ncasm monitor_mirror
xcap vout 0 output_cap
vimon imon 0 0
cl vout 0 50p
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

* The paths compare VFB with its own DC value, so they stay at rest while the sink conducts
rpath vfb vpath 1e9
cpath vpath 0 1

* N1 is held through rhold once its free value is known
vhold hold 0 dc 0.6
rhold hold xea.n1 1e12

* surplus current into VOUT, which the sink must take while the pass is held
isurplus vin vout dc 0

* injection at VSNS
vinj vsns vout dc 0 ac 0
iinj 0 vsns dc 0 ac 0

.control
set wr_singlescale

* find N1 with the main loop closed and the sink at rest
op
let n1_free = v(xea.n1)
echo "n1_free_v = $&n1_free"
alter vhold dc = n1_free
alter rhold = 1

* a quarter and a half of the load, under the cap of 1.6 times the load
foreach share 0.25 0.5
  let surplus = $share * load
  alter isurplus dc = surplus
  op
  let sink_ma = 1e3 * @n.xsink.xmo.nsg13_hv_nmos[ids]
  let vfb_error_mv = 1e3 * (v(vfb) - v(vrefs))
  let sd_v = v(xsink.sd)
  let sy_v = v(xsink.sy)
  echo "sink_ma = $&sink_ma"
  echo "vfb_error_mv = $&vfb_error_mv"
  echo "sd_v = $&sd_v"
  echo "sy_v = $&sy_v"

  * voltage injection, then current injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 10k 2g
  write sink_{$share}_v.raw v(vout) v(vsns)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10k 2g
  write sink_{$share}_i.raw i(vinj)
end
.endc
.end
