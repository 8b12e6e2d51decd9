* The cells of bench step
* core, extracted by the project
* core
.subckt core VIN VSS GATE VOUT
XM0 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50
.ends
* bias
.subckt bias VIN VSS PB NB
XR1 NB VSS VSS rppd w=1u l=270u
.ends
* divider
.subckt divider VSNS VFB VSS
XR1 VSNS VFB VSS rppd w=1u l=100u
.ends
