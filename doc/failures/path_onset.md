# Onset delay of the dip path

**Seen.** With the dip path's feed device XDZ four times wider (80 um), the 1 to 10 mA step at ss_hot and VIN = 1.8 V reached its lowest VOUT 170 ns after the edge began, 303 mV under, although the path then held VOUT within 170 mV for the rest of the edge. With the first common-gate bias current of 1 uA, DG needed about 75 ns to rise from its rest near 0.11 V to the output threshold.

**Cause.** At rest the common gate XDH pulls DG down to DI, so every start of the path has to lift the gates of the shunt, the output device and the feed device by about 0.5 V with the common gate's own bias current. Wide output devices in weak inversion made that gate capacitance near 0.35 pF.

**Fix.** The output devices are dense (XDO 20 um and XDZ 10 um at 0.5 um, near 0.8 V of VGS at full current), which keeps DG near 80 fF, and the lead's two bias units feed DG, so the start of an edge charges it with the lead's current as well. In the release path the PMOS mirror RP is dense for the same reason (XRQ 2 um, XRO 20 um).
