* MACSEL monitor mirror

.subckt monitor_mirror VIN VSS ISNS IMON NCASM

* NMOS mirror
* plain diode on the sense side leaves the drain equalizer its headroom
* 200 um2 each holds the mirror mismatch under 1%
XMN1 ISNS ISNS VSS VSS sg13_hv_nmos w=100u l=2u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u
XMN2 NX ISNS VSS VSS sg13_hv_nmos w=100u l=2u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u
XMNC NPD NCASM NX VSS sg13_hv_nmos w=200u l=1u ng=8 as=45.5p ad=38p ps=253.6u pd=203u

* cascode bias tracking the monitor current
* a quarter copy into a diode of 1/32 the cascode's width sets PCASM near VIN - VSG - 2 Vov
XMN3 PCASM ISNS VSS VSS sg13_hv_nmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
XMPB PCASM PCASM VIN VIN sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS cascode mirror to IMON
XMP1 PS1 NPD VIN VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
XMP2 PS2 NPD VIN VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
XMPC1 NPD PCASM PS1 VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
XMPC2 IMON PCASM PS2 VIN sg13_hv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

.ends monitor_mirror
