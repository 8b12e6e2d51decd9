* MACSEL feedback divider

.subckt divider VSNS VFB VSS

* 1:2 from identical units
* eight 10 kOhm units carry 15 uA at 1.2 V
XR1 VSNS R12 VSS rppd w=1u l=37u
XR2 R12 R23 VSS rppd w=1u l=37u
XR3 R23 R34 VSS rppd w=1u l=37u
XR4 R34 VFB VSS rppd w=1u l=37u
XR5 VFB R56 VSS rppd w=1u l=37u
XR6 R56 R67 VSS rppd w=1u l=37u
XR7 R67 R78 VSS rppd w=1u l=37u
XR8 R78 VSS VSS rppd w=1u l=37u
XCFB VFB VSS cparasitic c=10f

.ends divider
