# Release sink limited by its own detector

**Seen.** The first release sink drew at most 380 uA during the 10 to 1 mA release, although its cap allowed 1 mA, and the overshoot was 320 mV at tt.

**Cause.** The switch XMO got only 50 times the comparator's excess current, and its source sat up to 0.2 V above ground on the cap device, which took gate drive from the switch.

**Fix.** The sink's diode was made long (0.3 um x 2 um) and the switch wider (160 um), so that the switch has 2000 times the diode's W/L, and the cap was raised to 40 times the driver current. The sink then reaches about 800 uA on that release. Its gate is still limited by the comparator's drain headroom, near 1 V.

**Seen again.** At ss_hot and VIN = 1.8 V that sink reached 1.5 mA on the 10 to 1 mA release against a cap of 4 mA. The cap device XMCAP was in triode at that current and lifted the switch's source by 0.2 V.

**Fix.** The cap was raised to 160 times the driver current with XMCAP four times as wide, and the switch to 640 um, so that the switch keeps its gate drive up to about 5 mA. Attempts 12 to 23 of doc/attempts/overshoot.md show the steps.

**Seen again.** With the third form of the transient paths, the 20 to 0.1 mA release reached 430 mV over at ss_hot (VIN = 3.3 V) and 344 mV at ff_hot. At the end of the edge the sink's comparator XMC had 30 mV between its source SS (1.28 V) and its drain SD (1.25 V) and delivered 4 uA, so the switch stopped near 10 mA. The comparator sat in triode at every corner but ff_cold.

**Fix.** The wells of the follower XMA and of the comparator sit at VIN, so the body effect lifts SS by 0.24 V at VIN = 1.8 V and by 0.64 V at 3.3 V, and the comparator keeps its drain headroom with SD above 1.2 V. The switch is 0.6 um long, because SD can now rise past 1.5 V (overshoot attempts 31 to 33).
