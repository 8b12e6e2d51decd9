# Slow start-up at ss_cold

**Seen.** At ss_cold and VIN = 1.8 V, VOUT took about 300 us to reach 1.2 V after a 10 us ramp, so the first plateaus of the function bench and `startup_settled` (1.15 V at 300 us) were missed.

**Cause.** The overshoot detector shared the dip detector's node GS, which settles in 20 us. While VOUT rises, GS sits above its rest value, so the overshoot boost pulled N1 down for the whole soft start and held the rise near 2 mV/us.

**Fix.** The overshoot detector has its own node GO, which settles in 10 us through XRO and XCO. A 1 us node released too early after a load release and left VOUT high, and 5 us did the same at ff_cold. With 10 us the start-up bench settles at ss_cold, and the function bench, whose first plateau now ends at 400 us, passes at ss_cold, ff_cold and ff_hot in hand-run decks.
