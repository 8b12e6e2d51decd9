# First pulse of the light-load lead

**Seen.** With undershoot attempt 44, mismatch sample 3 of the fullrange bench at ff_cold and VIN = 3.3 V left 5 extrema more than 25 mV from the settled value after the rising edge, against 3 for the design with the same seed (`signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 3 --out build/signoff/light_lead_ffcold`). VOUT fell to 1.109 V 50 ns into the edge, turned up to 1.128 V at 90 ns, fell to 0.990 V at 170 ns, and then moved in small steps near 1.04 V for 150 ns.

**Cause.** The lead fires as soon as VOUT falls by a few millivolts per 10 ns, pulls GATE down faster than the load rises, and turns off when VOUT turns up. The comparator then starts from its dead zone with VOUT already falling again, so the edge shows two dips and the steps of the path's restart.

**Fix.** None found. A smaller feed or output on the lead lowers the pulse but gives back the undershoot (attempts 45 and 46), and the lead was not kept.
