* MACSEL release sink

.subckt release_sink VIN VSS VOUT VFB VREFS PB NB NCAS COPY

* feedback follower
* shunt sources the comparator's current at VFB + VSG
XMF SS SX VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* follower on VFB at 0.12 uA
XMA SZ VFB SS SS sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* fold sink, 1/8 of the bias unit
XMS SZ NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* folding cascode
XMG SX NCAS SZ VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* shunt gate pull-up, 1/32 of the unit
XMP SX PB VIN VIN sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator and dead zone
* four followers wide, rests at 0.5 uA
XMC SD VREFS SS SS sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 1.3 times the rest current: the dead zone, 0.26 n Vt on VFB, must stay under the
* 36 mV that VOUT may be above 1.2 V 50 us after a release
XMK SD NB VSS VSS sg13_hv_nmos w=1.9u l=2u as=0.646p ad=0.646p ps=4.48u pd=4.48u
* long diode, 1/2000 of the switch in W/L, so a microampere above the dead zone opens it
XMD SD SD VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink
* switch from VOUT, wide enough for about 2 mA with SD near 1 V
XMO VOUT SD SY VSS sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* cap at 40 times the driver current
XMCAP SY CAPG VSS VSS sg13_hv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* driver-current copy
* diode for the copy from the error amplifier
XMCP COPY COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror into the cap's diode
XMCQ CAPG COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/400 of XMCAP
XMCN CAPG CAPG VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends release_sink
