# Release sink limited by its own detector

**Seen.** The first release sink drew at most 380 uA during the 10 to 1 mA release, although its cap allowed 1 mA, and the overshoot was 320 mV at tt.

**Cause.** The switch XMO got only 50 times the comparator's excess current, and its source sat up to 0.2 V above ground on the cap device, which took gate drive from the switch.

**Fix.** The sink's diode was made long (0.3 um x 2 um, about 270 times), the switch 80 um wide and the cap 40 times the driver current. The sink then reaches 800 uA, and the overshoot fell to 242 mV at tt.
