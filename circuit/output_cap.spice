* MACSEL output capacitor

.subckt output_cap VOUT VSS

* 25 units of 8 pF, 133,000 um2
XC VOUT VSS cap_cmim w=73u l=73u m=25

.ends output_cap
