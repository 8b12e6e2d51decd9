# Limit of the paths in the model

**Seen.** In the five-corner model run, the static fit of the release path at ff_hot did not converge. Least squares stopped at its 4000 evaluations with the worst error already at 4.8 %, while the limit and the sharpness of the bounded form drifted together.

**Cause.** The paths of the third form do not saturate over the swept errors. A hand-run sweep of VFB from 0 to 1.2 V at ff_hot, in a copy of the run folder, gave a release current still rising at 146 uA and a dip current at 204 uA, with no bend. With no bend in the data, a large limit fits as well as any other, whatever the sharpness.

**Fix.** The paths reach their limit with a fixed sharpness of 2, as x / sqrt(1 + (x / max)^2). The release sink keeps its fitted sharpness. The fit at ff_hot then converged in 19 evaluations, within 3.0 %.
