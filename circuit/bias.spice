* MACSEL bias

.subckt bias VIN VSS PB NB NCAS NCASM PCAS

* beta multiplier
* 8:1 pair in weak inversion, so the unit current is n Vt ln(8) / R, about 1 uA
XMN1 NB NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 PB NB RS VSS sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 70 kOhm at 260 Ohm/sq
XR1 RS VSS VSS rppd w=1u l=270u
XMP1 NB PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 PB PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* XMS2 leaks up to 1 uA into SX (VIN = 3.3 V) while the multiplier is off; XMS3 outsinks it once NB is up
XMS2 SX VSS VIN VIN sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 SX NB VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS1 PB SX NB VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS cascode bias, error amplifier
* a quarter-width diode puts NCAS one VGS plus one overdrive above VSS
XMP3 NCAS PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS cascode bias, monitor mirror
* two diodes at 4x the unit width hold the mirror output near the diode's own VGS
XMP5 NCASM PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN6 NCASM NCASM NC1 VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN4 NC1 NC1 VSS VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PMOS cascode bias
* a half-width diode puts PCAS one VSG plus part of an overdrive below VIN
XMN5 PCAS NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 PCAS PCAS VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
