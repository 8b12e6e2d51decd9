# Relaxation of a second lead

**Seen.** A second lead capacitor of 1 to 4 pF from VSNS, with its own dead zone and an output 10 to 20 times its input current onto GATE, made VOUT swing in pulses of 100 to 650 mV at 15 to 20 MHz through the whole 0.1 to 20 mA edge at ss_hot with VIN = 1.8 V, 6 to 28 extrema more than 25 mV from the settled value. The largest variants lifted VOUT to 1.46 and 1.64 V within the rising edge. The lead's bias was released by a copy of half the gate diode's current, filtered over 3 us.

**Cause.** A lead of C_L times an output gain k closes a loop with a flat gain of 100 k C_L / C_OUT up to the gate pole, 16 for 2 pF times 20. The filtered copy kept the lead biased while the pass current rose to several milliamperes, where the gate pole is 4 to 13 MHz, so the loop crossed over far above the lead's input pole (5 to 10 MHz with two bias units over 2 pF) and its mirror. The lead conducts only while VOUT falls, so the loop turns into pulses rather than a sine.

**Fix.** The copy XELC takes the lead's bias from GATE without a filter and is as wide as the gate diode, so it removes the lead's four bias units by about 0.5 mA of load, and the lead acts only while the gate pole is near or below 1 MHz. Its input carries four units, which puts its pole near 5 to 10 MHz with 3 pF. The pulses are gone at ss_hot with VIN = 1.8 V (doc/attempts/undershoot.md, attempts 44 on), but that form was not kept for its operating point (doc/failures/light_lead_operating_point.md).
