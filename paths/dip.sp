MACSEL dip path: its loop at full slope, with N1 held
.param vdd=2.5 iload=100u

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

* the paths' reference, offset so that the dip path conducts
voff vpath vrefs dc 0

* N1 is held through rhold once its free value is known
vhold hold 0 dc 0.6
rhold hold xea.n1 1e12

* the path's GATE current is returned by a source into GATE
ibal vin gate dc 0

* injection at VSNS
vinj vsns vout dc 0 ac 0
iinj 0 vsns dc 0 ac 0

.control
set wr_singlescale

* find N1 with the main loop closed and the paths at rest
op
let n1_free = v(xea.n1)
echo "n1_free_v = $&n1_free"
alter vhold dc = n1_free
alter rhold = 1

foreach current 30u 100u
  alter ibal dc = $current

  * offset the path until VFB is back at 0.6 V
  alter voff dc = 0.1
  op
  let shift = 0.7 - v(vfb)
  set shift = "$&shift"
  alter voff dc = $shift
  op
  let shift = $shift + 0.6 - v(vfb)
  set shift = "$&shift"
  alter voff dc = $shift
  op
  let dip_ua = 1e6 * @n.xpaths.xdo.nsg13_hv_nmos[ids]
  let offset_mv = 1e3 * $shift
  let vout_v = v(vout)
  let comparator_vsd = v(xpaths.dr) - v(xpaths.di)
  echo "dip_ua = $&dip_ua"
  echo "offset_mv = $&offset_mv"
  echo "vout_v = $&vout_v"
  echo "comparator_vsd_v = $&comparator_vsd"
  * saturation margin |VDS| - VDSAT of the input, shunt, output and mirror devices
  let xdc_margin = abs(@n.xpaths.xdc.nsg13_hv_pmos[vds]) - abs(@n.xpaths.xdc.nsg13_hv_pmos[vdss])
  echo "xdc_margin_v = $&xdc_margin"
  let xdh_margin = abs(@n.xpaths.xdh.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xdh.nsg13_hv_nmos[vdss])
  echo "xdh_margin_v = $&xdh_margin"
  let xdn_margin = abs(@n.xpaths.xdn.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xdn.nsg13_hv_nmos[vdss])
  echo "xdn_margin_v = $&xdn_margin"
  let xdo_margin = abs(@n.xpaths.xdo.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xdo.nsg13_hv_nmos[vdss])
  echo "xdo_margin_v = $&xdo_margin"
  let xdk_margin = abs(@n.xpaths.xdk.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xdk.nsg13_hv_nmos[vdss])
  echo "xdk_margin_v = $&xdk_margin"
  let xdb_margin = abs(@n.xpaths.xdb.nsg13_hv_pmos[vds]) - abs(@n.xpaths.xdb.nsg13_hv_pmos[vdss])
  echo "xdb_margin_v = $&xdb_margin"

  * voltage injection, then current injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 10k 2g
  write dip_{$current}_v.raw v(vout) v(vsns)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10k 2g
  write dip_{$current}_i.raw i(vinj)
end
.endc
.end
