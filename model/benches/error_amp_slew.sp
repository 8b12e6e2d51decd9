MACSEL model bench: error amplifier slew from its balance
.include header.sp
.include cells.sp
.include operating.sp
.csparam vsns_balance = {vsns_balance}
.csparam vsns_low = {vsns_balance - 0.4}
.csparam vsns_high = {vsns_balance + 0.4}

* supply, reference and bias
vin vin 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 10k
xbias vin 0 pb nb ncas ncasm pcas bias

* blocks under test, the paths' NZ port held apart from Cz so that their feed cannot
* rail N1 while the amplifier slews
xea vin 0 vref vfb gate pb nb ncas pcas vrefs copy nz error_amp
xdivider vsns vfb 0 divider
xsink vin 0 vsns vfb vrefs pb nb ncas copy pnz release_sink
xpaths vin 0 vsns vfb vrefs gate pnz pb nb ncas pcas transient_paths
vpnz pnz 0 0.6

* held terminals at the balance of the light load
vsns vsns 0 dc {vsns_balance}
vgate gate 0 dc {gate_light}

.control
set appendwrite

* step VFB 200 mV below, then above, the balance for the amplifier's slew currents
alter vsns pwl = [ 0 $&vsns_balance 100n $&vsns_balance 200n $&vsns_low 2u $&vsns_low ]
tran 2n 2u
write error_amp_slew.raw v(vfb) v(vrefs) v(xea.n1) v(nz)
alter vsns pwl = [ 0 $&vsns_balance 100n $&vsns_balance 200n $&vsns_high 2u $&vsns_high ]
tran 2n 2u
write error_amp_slew.raw v(vfb) v(vrefs) v(xea.n1) v(nz)
.endc
.end
