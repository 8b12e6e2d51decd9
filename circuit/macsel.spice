* MACSEL top level

* every block, with the sense loop's break points as ports
.subckt macsel_open VIN VSS VOUT VSNS VREF IMON EQO EQG
Xbias VIN VSS PB NB NCAS NCASM PCAS bias
Xerror_amp VIN VSS VREF VFB GATE PB NB NCAS PCAS VREFS COPY NZ error_amp
Xtransient_paths VIN VSS VSNS VFB VREFS GATE NZ PB NB NCAS PCAS transient_paths
Xrelease_sink VIN VSS VOUT VFB VREFS PB NB NCAS COPY NZ release_sink
Xdivider VSNS VFB VSS divider
Xcore VIN VSS GATE VOUT ISNS EQO EQG NB core
Xmonitor_mirror VIN VSS ISNS IMON NCASM monitor_mirror
Xoutput_cap VOUT VSS output_cap
.ends macsel_open

* sense loop closed
.subckt macsel VIN VSS VOUT VSNS VREF IMON
Xmacsel VIN VSS VOUT VSNS VREF IMON EQ EQ macsel_open
.ends macsel
