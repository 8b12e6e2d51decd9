# Dip path leaking at rest

**Seen.** With the thin-oxide mirror in the dip path, `signoff sim signoff/macsel.toml dc loop function --corner ff_hot` regulated VOUT at up to 1.2187 V (3.3 V, 0.1 mA) against 1.201 V before, the loop's DC gain at 0.1 mA fell to 42 dB, and the function bench's VOUT error rose to 1.56 %. In the monitor's mismatch run at ff_cold with VIN = 3.3 V (`--samples 4`), sample 4 held VOUT 32 mV high and read 32.4 % high at 2 mA, because the release sink then drew 0.65 to 1 mA from VOUT.

**Cause.** At rest the dead-zone sink holds the diode node UD a few tens of millivolts above ground, where the thin-oxide devices still conduct. At ff_hot the output mirror sank that current from GATE, more than the 1 uA the driver carries at 0.1 mA. The feed mirror copies the same current into the PMOS diode UP, whose pull-up of a sixteenth of a unit let it through, twenty times larger, into NZ. The amplifier cancels a current into NZ only with an input offset, about 1 mV for 10 nA, and in sample 4 that offset moved VFB past the release sink's dead zone.

**Fix.** A quarter unit flows into the cascode's source UO (XMUL), which supplies the output's leakage at rest and turns the cascode off, and the pull-ups on UP and OP are a quarter unit each. With them VOUT is 1.2012 to 1.2027 V at ff_hot (`signoff sim signoff/macsel.toml dc --corner ff_hot,ff_cold --at vdd=3.3`) and the monitor's four samples at ff_cold read -2.7 to 7.8 %.

The form with conductance at GATE is not kept (doc/attempts/undershoot.md, attempts 51 to 63).
