* MACSEL release sink

.subckt release_sink VIN VSS VOUT VFB VREFS PB NB NCAS COPY NZ

* feedback follower
* shunt sources the comparator's current at VFB + VSG
XMF SS SX VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* follower on VFB at 0.12 uA; its well and XMC's sit at VIN, and the body effect lifts
* SS by 0.24 V (VIN = 1.8 V) to 0.64 V (3.3 V), which is the comparator's headroom above SD
XMA SZ VFB SS VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* fold sink, 1/8 of the bias unit
XMS SZ NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* folding cascode
XMG SX NCAS SZ VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* shunt gate pull-up, 1/32 of the unit
XMP SX PB VIN VIN sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator and dead zone
* sixteen followers wide, rests at 2 uA, so that its excess lifts SD within about 150 ns
XMC SD VREFS SS VIN sg13_hv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* twice the rest current: the dead zone, 0.69 n Vt or about 23 mV on VFB at 27 C, must
* exceed the amplifier's offset as well as the follower's, because a sink held on at rest
* draws from VOUT and the monitor reads it as load
XMK SD NB VSS VSS sg13_hv_nmos w=11.68u l=2u as=3.971p ad=3.971p ps=24.04u pd=24.04u
* long diode, so a few microamperes above the dead zone open the switch
XMD SD SD VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lead
* Puts a zero near the SD pole. Without it the SD pole and VOUT form two integrators, and
* a faster comparator rings with them. 1 pF, because a larger lead raises the overshoot
* of a release from 20 mA.
XCML VOUT SD cap_cmim w=25.8u l=25.8u

* sink
* 0.6 um long, because SD can rise past 1.5 V; about 10 mA with SD near 1.1 V
XMO VOUT SD SY VSS sg13_hv_nmos w=768u l=0.6u ng=64 as=149.5p ad=145.9p ps=816.9u pd=792.3u
* cap at 160 times the driver current, 1.5 times wider than the cap needs, so that SY
* stays near 0.1 V at 10 mA
XMCAP SY CAPG VSS VSS sg13_hv_nmos w=1200u l=1u ng=120 as=231p ad=228p ps=1266u pd=1246u

* feed out of Cz
* A replica of the switch, about 20 uA at 10 mA of sink, so the driver turns off within
* the edge while the sink holds VOUT. Its gate follows SD through XCZ and rests at VSS,
* because a feed that follows SD at DC made Newton fail at ss_cold and in mismatch runs.
XMZ NZ ZG VSS VSS sg13_hv_nmos w=4.8u l=2u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* 2 pF, 20 times the feed's gate
XCZ SD ZG cap_cmim w=36.5u l=36.5u
* off device, so that ZG keeps the edge for far longer than a release lasts
XMZH ZG VSS VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* driver-current copy
* diode for the copy from the error amplifier
XMCP COPY COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror into the cap's diode
XMCQ CAPG COPY VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/1600 of XMCAP
XMCN CAPG CAPG VSS VSS sg13_hv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u

.ends release_sink
