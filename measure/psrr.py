# Supply rejection from an AC sweep

import numpy as np

from measure.raw import MeasureError


def psrr_curve(plot, output="v(vout)", supply="v(vin)"):
    """(frequency, PSRR in dB) of an AC plot, from the output over the supply ripple."""
    if not plot.is_complex:
        raise MeasureError(f"{plot.path}: plot '{plot.plotname}' is not an AC sweep")
    frequency = plot.vector("frequency").real
    ripple = plot.vector(output) / plot.vector(supply)
    if len(frequency) < 2:
        raise MeasureError(f"{plot.path}: fewer than two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ripple))):
        raise MeasureError(f"{plot.path}: a frequency or {output} is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{plot.path}: frequencies are not positive and increasing")
    if np.any(ripple == 0):
        raise MeasureError(f"{plot.path}: {output} carries no ripple at some frequency")
    return frequency, -20.0 * np.log10(np.abs(ripple))


def psrr_at(frequency, psrr, wanted):
    """PSRR at WANTED, interpolated linearly in dB against log frequency."""
    low, high = frequency[0], frequency[-1]
    if not low * (1 - 1e-9) <= wanted <= high * (1 + 1e-9):
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep {low:g} to {high:g} Hz")
    return float(np.interp(np.log10(wanted), np.log10(frequency), psrr))


def worst_psrr(frequency, psrr):
    """The lowest PSRR of the sweep and its frequency."""
    index = int(np.argmin(psrr))
    return float(psrr[index]), float(frequency[index])
