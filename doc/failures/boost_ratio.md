# Dead zone of the dip detector

**Seen.** Three sizings of the dip detector were tried. With XMDN at 1.5 times XMDP and no cascode, the ground current at 0.1 mA and VIN = 3.3 V was 199.5 uA (tt), against 200 uA, because XMDN carried 160 uA. With a cascode that held XMDN's drain near its replica's and a ratio of 1.25, the ground current fell to about 100 uA, but the function bench failed: after the 20 to 2 mA release VOUT stayed between 1.3 V and 2.4 V.

**Cause.** DIBL at L = 0.5 um raises XMDN's current at the rest voltage of DQ, to about 2.4 times XMDP at 3.3 V. That costs standing current, and it also widens the dead zone. With the cascode the dead zone was only n Vt ln 1.25, and VOUT falling back after an overshoot looked like a dip to the AC-coupled detector, which then pushed Cz up again.

**Fix.** No cascode, XMDN at 1.5 times a 48 uA XMDP. The ground current at the same point is 178 uA, and the function bench settles on every plateau at tt, ss_hot (1.8 V) and ff_cold (3.3 V) in hand-run decks.
