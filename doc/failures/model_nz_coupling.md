# The paths' NZ port in the amplifier's AC bench

**Seen.** With the transient paths wired to Cz in `model/benches/error_amp_ac.sp`, the fit of the amplifier and its compensation at ss_hot missed by 0.542 in log magnitude or phase against its bound of 0.5, and the model bench stopped there in `signoff sim signoff/macsel.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`. The worst point was the NZ response at 40 MHz, 0.63 mV/V against 0.42 mV/V for the form.

**Cause.** The coupling comes from the paths. With their NZ port held apart, the same deck at ss_hot, run by hand in a copy of the run folder, was fitted within 0.094. At rest the leads still move the paths' inputs with VSNS, and the feed devices XDY and XRZ are the block's only devices on NZ. Which of them carries the coupling was not traced. The amplifier's form, N1 into Rz-Cz, has no path from VSNS into NZ.

**Fix.** The amplifier's decks hold the paths' NZ port by its own source at 0.6 V, and the feed is fitted from `transient_paths.sp`. The fit then met the response within 0.05 to 0.09 at the five corners. The model leaves the coupling out. It acts above 20 MHz, where NZ answers VFB with less than 2 mV/V.
