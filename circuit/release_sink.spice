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
* 1.5 times the rest current: the dead zone, 0.41 n Vt on VFB, must exceed the offsets
* of the follower and the amplifier, so that the sink draws nothing at rest
XMK SD NB VSS VSS sg13_hv_nmos w=2.19u l=2u as=0.7446p ad=0.7446p ps=5.06u pd=5.06u
* long diode, 1/8500 of the switch in W/L, so a microampere above the dead zone opens it
XMD SD SD VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink
* switch from VOUT, wide enough for about 5 mA with SD near 1 V
XMO VOUT SD SY VSS sg13_hv_nmos w=640u l=0.5u ng=64 as=133.6p ad=121.6p ps=746.72u pd=664.32u
* cap at 160 times the driver current
XMCAP SY CAPG VSS VSS sg13_hv_nmos w=800u l=1u ng=80 as=164p ad=152p ps=912.8u pd=830.4u

* driver-current copy
* diode for the copy from the error amplifier
XMCP COPY COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror into the cap's diode
XMCQ CAPG COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/1600 of XMCAP
XMCN CAPG CAPG VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends release_sink
