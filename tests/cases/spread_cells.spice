* cells for the spread tests
.subckt core VIN VSS GATE VOUT ISNS EQO EQG NB
XP0 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u
XP1 VIN GATE VOUT VIN sg13_hv_pmos w=300u
+ l=0.5u
XS0 sd GATE VIN VIN sg13_hv_pmos w=6u l=0.5u
XD0 VIN VIN sd VIN sg13_hv_pmos w=6u l=0.5u
XA0 oa VOUT tailq VSS sg13_hv_nmos w=10u l=1u
XC0 EQO VSS cap_cmim l=26u w=26u
.ends core
.subckt monitor_mirror VIN VSS ISNS IMON NCASM
XN1 ISNS ISNS VSS VSS sg13_hv_nmos w=200u l=5u
XP1 PS1 NPD VIN VIN sg13_hv_pmos w=320u l=2u
.ends monitor_mirror
.subckt divider VSNS VFB VSS
XR1 VSNS VFB VSS rppd w=1u l=37u
XCFB VFB VSS cparasitic c=10f
.ends divider
