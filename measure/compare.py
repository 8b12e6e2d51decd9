# Two waveforms on a common time base

import numpy as np

from measure.raw import MeasureError
from measure.transient import segment, window_mean


def _checked(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"{what}: time and values must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a time or value is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time is not increasing")
    return time, values


def difference(time_a, values_a, time_b, values_b, start, end):
    """Largest (signed) and RMS difference A - B from START to END.

    Both waveforms are taken as piecewise linear between their own points, so
    the difference is linear between points of the merged time base and its
    square is integrated exactly.
    """
    t_a, v_a = segment(*_checked(time_a, values_a, "first waveform"), start, end, "first waveform")
    t_b, v_b = segment(*_checked(time_b, values_b, "second waveform"), start, end, "second waveform")
    time = np.union1d(t_a, t_b)
    delta = np.interp(time, t_a, v_a) - np.interp(time, t_b, v_b)

    # integrate the square of each linear piece
    head, tail = delta[:-1], delta[1:]
    energy = np.sum((head * head + head * tail + tail * tail) / 3.0 * np.diff(time))
    index = int(np.argmax(np.abs(delta)))
    return {
        "largest": float(delta[index]),
        "largest_time": float(time[index]),
        "rms": float(np.sqrt(energy / (end - start))),
    }


def settled_difference(time_a, values_a, time_b, values_b, start, end):
    """Means of A and B from START to END, and A - B."""
    mean_a = window_mean(*_checked(time_a, values_a, "first waveform"), start, end, "first waveform")
    mean_b = window_mean(*_checked(time_b, values_b, "second waveform"), start, end, "second waveform")
    return mean_a, mean_b, mean_a - mean_b
