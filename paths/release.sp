MACSEL release path: its loop at full slope, with N1 held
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

* the paths' reference, offset so that the release path conducts
voff vpath vrefs dc 0

* N1 is held through rhold once its free value is known
vhold hold 0 dc 0.6
rhold hold xea.n1 1e12

* the path's GATE current is returned by a sink from GATE
ibal gate 0 dc 0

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
  * At 20 mA the sink shares the balance while VFB is above VREFS, so two steps are not
  * enough there; six bring VFB within a millivolt at every point.
  alter voff dc = -0.1
  op
  let shift = 0.5 - v(vfb)
  set shift = "$&shift"
  let step = 0
  while step < 6
    alter voff dc = $shift
    op
    let shift = $shift + 0.6 - v(vfb)
    set shift = "$&shift"
    let step = step + 1
  end
  alter voff dc = $shift
  op
  let vfb_error_mv = 1e3 * (v(vfb) - 0.6)
  echo "vfb_error_mv = $&vfb_error_mv"
  let release_ua = -1e6 * @n.xpaths.xro.nsg13_hv_pmos[ids]
  let offset_mv = 1e3 * $shift
  let vout_v = v(vout)
  let comparator_vsd = v(xpaths.rr) - v(xpaths.ri)
  echo "release_ua = $&release_ua"
  echo "offset_mv = $&offset_mv"
  echo "vout_v = $&vout_v"
  echo "comparator_vsd_v = $&comparator_vsd"
  * saturation margin |VDS| - VDSAT of the input, shunt, output and mirror devices
  let xrc_margin = abs(@n.xpaths.xrc.nsg13_hv_pmos[vds]) - abs(@n.xpaths.xrc.nsg13_hv_pmos[vdss])
  echo "xrc_margin_v = $&xrc_margin"
  let xrh_margin = abs(@n.xpaths.xrh.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xrh.nsg13_hv_nmos[vdss])
  echo "xrh_margin_v = $&xrh_margin"
  let xrn_margin = abs(@n.xpaths.xrn.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xrn.nsg13_hv_nmos[vdss])
  echo "xrn_margin_v = $&xrn_margin"
  let xre_margin = abs(@n.xpaths.xre.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xre.nsg13_hv_nmos[vdss])
  echo "xre_margin_v = $&xre_margin"
  let xrk_margin = abs(@n.xpaths.xrk.nsg13_hv_nmos[vds]) - abs(@n.xpaths.xrk.nsg13_hv_nmos[vdss])
  echo "xrk_margin_v = $&xrk_margin"
  let xrlg_margin = abs(@n.xpaths.xrlg.nsg13_hv_pmos[vds]) - abs(@n.xpaths.xrlg.nsg13_hv_pmos[vdss])
  echo "xrlg_margin_v = $&xrlg_margin"

  * voltage injection, then current injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 10k 2g
  write release_{$current}_v.raw v(vout) v(vsns)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10k 2g
  write release_{$current}_i.raw i(vinj)
end
.endc
.end
