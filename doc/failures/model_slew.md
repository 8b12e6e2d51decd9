# Slew currents of the amplifier in the model

**Seen.** After the paths moved into their own block, `signoff sim signoff/macsel.toml model --corner tt` stopped with "the slew ramps never saturate the amplifier". On the downward ramp of `model/benches/error_amp.sp`, N1 rose only from 2 mV to 82 mV in 1 us, below the 0.1 V that the fit takes as clear of the rail.

**Cause.** GATE is held in that bench, so the loop is open and N1 rests on a rail at any error beyond a fraction of a millivolt. The dip path used to feed Cz from inside the amplifier and lifted N1 off the rail during the ramp, so the amplifier's current could be read through Rz. With the paths' NZ port held apart, nothing lifts it.

**Fix.** `model/benches/error_amp_slew.sp` starts from the 1 mA balance found by the fine sweep, where N1 sits between the rails, and steps VSNS 0.4 V down and then up. The current through Rz then reads 0.87 to 1.80 uA each way over the five corners.
