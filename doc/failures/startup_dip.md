# Dip path at power-up

**Seen.** With the DC-coupled paths in place, the start-up ramp drove VOUT to 1.55 V at ss_cold (VIN = 1.8 V, -40 C) and 1.69 V at VIN = 3.3 V, against 1.30 V. The dip path sank 145 uA from GATE as soon as the bias came up.

**Cause.** The start-up bench applies VREF before VIN, so the operating point at t = 0 leaves XCSS charged to 0.6 V and the soft start never runs. When the bias starts near VIN = 1.5 V, VFB is still at 0 V against a full VREFS, and the dip path reads the whole output as a dip.

**Fix.** XCSR couples the VIN ramp onto SR, and XMSR empties XCSS until XMSN, driven from NB, releases SR, so VREFS restarts from 0 V once the bias is up. The dip path's fold sink takes its bias through a 30 us filter (XRUB, XCUB), so the path stays off until VOUT has followed the soft start. Hand-run start-up decks then peaked at 1.20 V at ff_hot (3.3 V, 125 C), ss_cold (1.8 V, -40 C) and ff_cold (3.3 V, -40 C), with the dip path below 0.3 uA. The release path and the sink still conduct for about a microsecond, up to 37 uA, where VOUT steps past the rising reference as the driver turns on.
