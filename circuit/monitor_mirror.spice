* MACSEL monitor mirror

.subckt monitor_mirror VIN VSS ISNS IMON NCASM

* NMOS mirror
* plain diode on the sense side leaves the drain equalizer its headroom
* 1000 um2 each for about 0.4% a device at 8 uA; at 5 um the diode's VGS is only 15 mV above 2 um
XMN1 ISNS ISNS VSS VSS sg13_hv_nmos w=200u l=5u ng=8 as=45.5p ad=38p ps=253.6u pd=203u
XMN2 NX ISNS VSS VSS sg13_hv_nmos w=200u l=5u ng=8 as=45.5p ad=38p ps=253.6u pd=203u
XMNC NPD NCASM NX VSS sg13_hv_nmos w=200u l=1u ng=8 as=45.5p ad=38p ps=253.6u pd=203u

* cascode bias tracking the monitor current
* a quarter copy into a diode of 1/32 the cascode's width sets PCASM near VIN - VSG - 2 Vov
XMN3 PCASM ISNS VSS VSS sg13_hv_nmos w=50u l=5u ng=2 as=17p ad=9.5p ps=101.4u pd=50.76u
XMPB PCASM PCASM VIN VIN sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS cascode mirror to IMON
* 640 um2 each for about 0.35% a device at 8 uA; VSG stays near 1 V at 80 uA on ss_cold
XMP1 PS1 NPD VIN VIN sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
XMP2 PS2 NPD VIN VIN sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
XMPC1 NPD PCASM PS1 VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
XMPC2 IMON PCASM PS2 VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

.ends monitor_mirror
