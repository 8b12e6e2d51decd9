# Dip path at light load

**Seen.** On the 0.1 to 20 mA step the dip path rises in pulses of about 125 ns. At tt and VIN = 1.8 V the ringing decays within 0.5 us, and at ss_hot VOUT collapses to the load's fold-back for about 1 us. At ff_cold and VIN = 3.3 V the ringing grows into a limit cycle between 0.10 V and 2.01 V that lasts the whole 20 mA plateau, with the release path and the sink joining in (`signoff sim signoff/macsel.toml fullrange --corner ff_cold`). A larger output device, or a feed of half the path's current into Cz, made the pulses grow at tt too.

**Cause.** At 0.1 mA the gate diode carries about 1 uA, so GATE integrates whatever the path sinks, and VOUT integrates the pass current. The loop has two integrators and the delay of the path's discharged mirror node, and it is damped only while the path's slope stays below about the gate diode's transconductance, 30 uS at that load. The path switches off between pulses, and each restart costs that delay again. At ss_hot the path also saturates near 45 uA at GATE, because its comparator's source sits only 1.06 V above ground and the mirror diode on its drain runs out of headroom.

**Fix.** Not found. A form whose biases follow the gate diode's current was damped at every load but too slow at 0.1 mA (doc/attempts/undershoot.md, attempt 11). The full-range step rows stay open.
