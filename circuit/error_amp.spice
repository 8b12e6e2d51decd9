* MACSEL error amplifier and gate driver

.subckt error_amp VIN VSS VREF VFB GATE PB NB NCAS PCAS VREFS COPY NZ

* tail
XM0 TAIL PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair near threshold
* wells tied to TAIL; 20 um2 each for about 1 mV of offset sigma
XM1 FA VFB TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 FB VREFS TAIL TAIL sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* soft start
* 1 MOhm against 20 pF lets the reference rise over about 20 us at power-up, so the
* slow Cz node is never wound up past its final value. VOUT stays low until the
* amplifier has charged Cz, and then follows twice the reference.
XRSS VREF VREFS VSS rhigh w=0.5u l=340u
XCSS VREFS VSS cap_cmim w=115u l=115u

* soft-start reset
* VREF is present before VIN, so XCSS starts charged. XCSR lifts SR with the VIN ramp,
* and XMSR empties XCSS until the bias is up and XMSN pulls SR low. The reference then
* restarts from 0 V, and the transient paths see no error at power-up.
XCSR VIN SR cap_cmim w=10u l=10u
* turns the reset off once NB is up
XMSN SR NB VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 um long, so its leakage through XRSS moves VREFS by well under 1 mV at ff_hot
XMSR VREFS SR VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* driver copy
* a tenth of XMD with ten times XRD, drawn through the release sink's mirror
XMC COPY N1 CS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRC CS VSS VSS rppd w=2u l=100u

* gate driver
* 1:100 to the pass array, so the driver current tracks the load; XRD degenerates the
* driver so that its gain, and the crossover, grow less from 2 to 20 mA
XMD GATE N1 DS VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRD DS VSS VSS rppd w=2u l=10u
XMDI GATE GATE VIN VIN sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

.ends error_amp
