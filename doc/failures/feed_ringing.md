# Ringing of the feed into Cz

**Seen.** With the dip path putting four times its GATE current into Cz, the 0.1 to 20 mA step at ff_cold and VIN = 3.3 V rang at about 8 MHz through the whole edge, VOUT swinging by 10 to 40 mV around 1.1 V, so the edge left 21 to 27 extrema more than 25 mV from the settled value. With the release path taking twice its GATE current out of Cz, the release from 20 mA rang at 20 to 25 MHz for 3 us, with 74 to 77 extrema. The AC decks of the paths did not show it, because they hold N1.

**Cause.** The feed acts through Cz, N1 and the driver, so it adds an integral term to the path with its zero at feed ratio times gm of the driver over Cz. At 5 mA the driver's gm is near 0.4 mS, and a ratio of 4 puts that zero near 7 MHz, where the path's loop crosses over.

**Fix.** The dip feed is twice the GATE current (XDY 40 um) and the release feed half of it (XRZ 10 um). With the driver near 0.45 mS at 10 mA, the dip feed puts its zero near 4 MHz, about a fifth of the crossover there. The fullrange deck at ff_cold then gave 1 to 3 extrema after the rising edge.
