# Release sink holding the driver on

**Seen.** With the sink's comparator given headroom and a lead (overshoot attempt 32), the 20 to 0.1 mA release at ss_hot and VIN = 3.3 V stayed within 243 mV, but VOUT then stayed 130 to 170 mV above 1.2 V for more than 5 us and was still 80 mV above it 30 us after the edge. The sink carried 15 to 17 mA all that time, and the driver still sank 147 uA from GATE 5 us after the edge.

**Cause.** The sink's dead zone (0.41 n Vt on VFB) is much narrower than the release path's, so the sink holds VOUT below the level at which the release path conducts. The release path's feed out of Cz then stays off, and only the amplifier's own current, about 1 uA, slews Cz, which takes about 25 us.

**Fix.** The sink has its own feed out of Cz, XMZ, a replica of the switch that takes about 20 uA from Cz at 10 mA of sink. With it the driver falls to 26 uA within 1.5 us of the edge and the sink current to 0.3 mA within 3 us.
