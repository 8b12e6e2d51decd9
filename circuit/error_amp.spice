* MACSEL error amplifier and gate driver

.subckt error_amp VIN VSS VREF VFB VSNS GATE PB NB NCAS PCAS

* tail
XM0 TAIL PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair near threshold
* wells tied to TAIL; 20 um2 each for about 1 mV of offset sigma
XM1 FA VFB TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 FB VREFS TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* soft start
* 1 MOhm against 20 pF lets the reference, and VOUT, rise over about 20 us at power-up,
* so the slow Cz node is never wound up past its final value
XRSS VREF VREFS VSS rhigh w=0.5u l=340u
XCSS VREFS VSS cap_cmim w=115u l=115u

* folding sinks
XM3 FA NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 FB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascodes
XM5 PD NCAS FB VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 N1 NCAS FA VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS cascode mirror
* low-voltage diode connection: the mirror gates hang on PD, the cascode's drain
XM7 PS7 PD VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 PS8 PD VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 PD PCAS PS7 VIN sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 N1 PCAS PS8 VIN sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* compensation
* 36 kOhm and 36 pF put the zero near 120 kHz at typical
XRZ N1 NZ VSS rppd w=1u l=140u
XCZ NZ VSS cap_cmim w=155u l=155u
XCN1 N1 VSS cparasitic c=20f

* load-step detector
* GS follows VSNS through XCS and rests at the replica's VGS through XRS; 1 MOhm
* against 20 pF holds a step for about 20 us, and XMDN is 60 replicas wide
XMSR GR GR VSS VSS sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSRS GR PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRS GR GS VSS rhigh w=0.5u l=340u
XCS VSNS GS cap_cmim w=115u l=115u

* dip boost
* XMDN can sink 1.5 times what XMDP sources, so DQ rests near VIN - VSG on the clamp XMDK
* and XMDC is off; a dip of more than n Vt ln 1.5 starves XMDN and the surplus, up to
* 48 uA, charges Cz directly. DIBL raises the ratio to about 2 at the rest voltage of DQ,
* which widens the dead zone; a cascode that held the ratio at its nominal value let the
* recovery from a load release trip the boost and hold VOUT high.
* Fed into N1 instead, the surplus made the loop ring without end.
* XMDB opens only with DQ high; without it XMDC leaks from NZ once N1 rises above about
* 1.2 V (1.8 V, 20 mA), which took 35 dB of loop gain at ss_hot.
* PBF reaches PB through the same 20 us as GS reaches GR, so the boost stays off while the
* detector settles at power-up.
XRPF PB PBF VSS rhigh w=0.5u l=340u
XCPF VIN PBF cap_cmim w=115u l=115u
XMDN DQ GS VSS VSS sg13_hv_nmos w=600u l=0.5u ng=48 as=117.8p ad=114p ps=643.8u pd=618.2u
XMDP DQ PBF VIN VIN sg13_hv_pmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XMDK DQ DQ VIN VIN sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDC DX PCAS DQ VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMDB DX DQ NZ VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* overshoot boost
* XMON sinks a quarter of what XMOP sources, so OQ rests on the clamp XMOK and XMOC is off;
* a rise of more than n Vt ln 4 pulls the excess out of N1. XMOL caps the pull near 5 uA,
* because an unbounded pull made a limit cycle at 0.1 mA on ss_cold. Its own detector node
* GO settles in 10 us; on GS, with 20 us, it braked the soft start to 500 us on ss_cold.
XRO GR GO VSS rhigh w=0.5u l=340u
XCO VSNS GO cap_cmim w=81.6u l=81.6u
XMON OQ GO OS VSS sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMOL OS NB VSS VSS sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMOP OQ PB VIN VIN sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMOK OQ OQ VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOC N1 NCAS OQ VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* gate driver
* 1:100 to the pass array, so the driver current tracks the load; XRD degenerates the
* driver so that its gain, and the crossover, grow less from 2 to 20 mA
XMD GATE N1 DS VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRD DS VSS VSS rppd w=2u l=10u
XMDI GATE GATE VIN VIN sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

.ends error_amp
