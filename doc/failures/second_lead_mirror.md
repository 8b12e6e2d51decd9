# A load-gated lead through the shared lead mirror

**Seen.** With a second lead of 0.5 or 1 pF added to the dip path's lead mirror XDLP, its bias released by a filtered copy of the gate diode's current, VOUT fell more slowly than with the design in the first 200 ns of the 0.1 to 20 mA edge at ss_hot with VIN = 1.8 V (1.01 V at 200 ns with 1 pF) and then fell to 0.52 and 0.55 V near the end of the edge, where the design's lowest VOUT is 0.84 V. The 1 pF variant rang at 15 MHz through the edge with 33 extrema more than 25 mV from the settled value.

**Cause.** The second lead's standing current passes through XDB into DG, so the copy that removes it as the load rises subtracts the same current from the dip path's input. During the edge that acts as a signal against the path, about 20 times the copy's rise at GATE.

**Fix.** The second lead has its own mirror, dead zone and output, so a change of its bias only moves it further into its own dead zone.
