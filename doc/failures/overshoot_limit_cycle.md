# Limit cycle at 0.1 mA

**Seen.** At 0.1 mA the first overshoot boost, which pulled current out of N1 without limit, held VOUT in a limit cycle of 55 to 140 mV peak to peak on several corners, and at ss_cold up to 230 mV.

**Cause.** At light load a small change of N1 moves the pass current by a large fraction, and an exponential pull-down with no bound overcorrects every time the dead zone is left.

**Fix.** XMOL caps the pull near 5 uA, and the dead zone was widened to n Vt ln 4. No limit cycle above 1 mV remained at tt, ss_hot, ff_cold and ff_hot; at ss_cold and VIN = 1.8 V about 30 mV peak to peak remained. The price is overshoot, which stays pending.
