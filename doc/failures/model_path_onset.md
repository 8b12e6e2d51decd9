# Onset of the paths in the model

**Seen.** The first refit of the paths gave each one a lead through the input's pole and a first-order output lag. Fitted to the three dip ramps of `model/benches/transient_paths.sp`, run by hand at tt, that form conducted 3 to 8 uA while the block still carried none, and it started 40 to 90 ns before the block. Its worst residual was 25 % of the peak against the fit's bound of 20 %, and the fitted lead fell to 2.6 pF where the slow ramps showed about 4.6 pF. A first-order pole on the whole input in place of the output lag did no better (24 %). A state that charged from rest and passed the current as its power (a^n, n up to 200) met the dip ramps within 6 % but missed the release ramps by 23 %, and `signoff sim signoff/macsel.toml model --corner tt` stopped at the release fit.

**Cause.** A path's input (DI or RI) rests near 0.1 V on its starved dead-zone sink. Past the dead zone, the surplus must first lift the input to the common gate's 0.25 V and charge the output gates before the path conducts, so the onset is a delay that shrinks as the surplus grows, not a lag. The release path's onset is sharper still, because its PMOS mirror RP, held at VIN by XRU, must also be pulled down. A power of the state makes a step that sharp only with an exponent far above 200.

**Fix.** In the model each path has an input state that charges at the rate of the surplus and empties at the rate of the deficit inside the dead zone. The path passes its settled current once the state is half full, through a logistic step of fitted width, and the output lag follows. At tt the fits then met the ramps within 6 % (dip) and 10 % (release), and within 16 % at every corner.

The first two forms were fitted by hand in Python to that hand run, the third by the bench itself. The scripts and the hand run are not kept.
