# Load-step figures and waveform helpers

import argparse
import re
from decimal import Decimal, InvalidOperation

import numpy as np

from measure.raw import MeasureError, log, read_raw, run_cli, run_folder

PROG = "measure.transient"

_SUFFIXES = {
    "f": -15,
    "p": -12,
    "n": -9,
    "u": -6,
    "m": -3,
    "k": 3,
    "meg": 6,
    "g": 9,
    "t": 12,
}
_NUMBER = re.compile(
    r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?\s*$", re.IGNORECASE
)


def parse_value(text):
    """A number in ngspice notation (20u, 1.5meg, 2e-3) as a float."""
    match = _NUMBER.match(str(text))
    if not match:
        raise MeasureError(f"cannot read {text!r} as a number (suffixes: f p n u m k meg g t)")
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        raise MeasureError(f"cannot read {text!r} as a number")
    if suffix:
        value = value.scaleb(_SUFFIXES[suffix.lower()])
    return float(value)


def waveform(plot, name):
    """(time, values) of a real vector, checked for a usable time axis."""
    time = plot.vector("time")
    values = plot.vector(name)
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise MeasureError(f"{plot.path}: time or {name} is complex; expected a transient")
    if len(time) < 2:
        raise MeasureError(f"{plot.path}: fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{plot.path}: time or {name} holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{plot.path}: time is not increasing")
    return time.astype(float), values.astype(float)


def _check_window(time, start, end, what):
    if not end > start:
        raise MeasureError(f"{what}: window {start:g} to {end:g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"{what}: window {start:g} to {end:g} s lies outside the record "
            f"{time[0]:g} to {time[-1]:g} s"
        )


def segment(time, values, start, end, what="window"):
    """The linearly interpolated waveform from START to END, end points included."""
    _check_window(time, start, end, what)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)])
    )
    return t, v


def window_mean(time, values, start, end, what="window"):
    """Time average of the linearly interpolated waveform from START to END."""
    t, v = segment(time, values, start, end, what)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def window_min(time, values, start, end, what="window"):
    return float(np.min(segment(time, values, start, end, what)[1]))


def window_max(time, values, start, end, what="window"):
    return float(np.max(segment(time, values, start, end, what)[1]))


def settling_time(time, values, start, end, final, band):
    """Time after START at which VALUES last crosses the band FINAL +- BAND.

    Zero if the waveform stays inside the band from START to END; an error if
    it is still outside at END.
    """
    t, v = segment(time, values, start, end, "settling")
    outside = np.abs(v - final) > band
    if not np.any(outside):
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    if k == len(v) - 1:
        raise MeasureError(
            f"VOUT is still {1e3 * (v[-1] - final):+.2f} mV from its final value at "
            f"{end:g} s, outside the +-{1e3 * band:.2f} mV band: not settled"
        )
    edge = final + band * np.sign(v[k] - final)
    crossing = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return float(crossing - start)


def undershoot_mv(time, vout, rise, end, pre=1e-6):
    """Mean VOUT over PRE before the rising edge less its lowest value from RISE to END, in mV."""
    if not end > rise:
        raise MeasureError(f"undershoot: window {rise:g} to {end:g} s is empty")
    before = window_mean(time, vout, rise - pre, rise, "before the rising edge")
    return 1e3 * (before - window_min(time, vout, rise, end, "after the rising edge"))


def step_figures(time, vout, rise, rise_end, fall, fall_end, pre=1e-6, vnom=1.2, band_pct=1.0):
    """undershoot_mv, overshoot_mv and settle_us of a load step up and back down."""
    if not (rise < rise_end <= fall < fall_end):
        raise MeasureError(
            f"edges out of order: rise {rise:g}, rise end {rise_end:g}, fall {fall:g}, "
            f"fall end {fall_end:g} s"
        )
    if fall_end > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the falling edge ends")
    before_fall = window_mean(time, vout, fall - pre, fall, "before the falling edge")
    high = window_max(time, vout, fall, time[-1], "falling edge to the end")
    band = vnom * band_pct / 100.0
    settle = settling_time(time, vout, rise_end, fall, before_fall, band)
    return {
        "undershoot_mv": undershoot_mv(time, vout, rise, fall, pre),
        "overshoot_mv": 1e3 * (high - before_fall),
        "settle_us": 1e6 * settle,
    }


def add_edge_arguments(parser):
    """The load edges, the averaging window before them and the output node."""
    parser.add_argument("--rise", required=True, help="start of the rising load edge")
    parser.add_argument("--rise-end", required=True, help="end of the rising load edge")
    parser.add_argument("--fall", required=True, help="start of the falling load edge")
    parser.add_argument("--fall-end", required=True, help="end of the falling load edge")
    parser.add_argument("--pre", default="1u", help="averaging window before each edge")
    parser.add_argument("--node", default="vout", help="output node (default vout)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")


def compute(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="Load-step figures from a transient.")
    parser.add_argument("bench", help="raw file stem in the run folder (step reads step.raw)")
    add_edge_arguments(parser)
    parser.add_argument("--vnom", default="1.2", help="nominal output for the settling band")
    parser.add_argument("--band-pct", default="1", help="settling band in percent of --vnom")
    args = parser.parse_args(argv)
    rise, rise_end, fall, fall_end, pre, vnom, band_pct = (
        parse_value(v)
        for v in (args.rise, args.rise_end, args.fall, args.fall_end, args.pre, args.vnom, args.band_pct)
    )
    if pre <= 0 or vnom <= 0 or band_pct <= 0:
        raise MeasureError("--pre, --vnom and --band-pct must be positive")
    name = args.bench if args.bench.endswith(".raw") else args.bench + ".raw"
    path = run_folder(args.dir) / name
    plot = read_raw(path).plot("Transient Analysis")
    time, vout = waveform(plot, f"v({args.node})")
    log(PROG, f"read {path}: {len(time)} points to {time[-1]:g} s")
    figures = step_figures(time, vout, rise, rise_end, fall, fall_end, pre, vnom, band_pct)
    return [(key, figures[key]) for key in ("undershoot_mv", "overshoot_mv", "settle_us")]


def main(argv=None):
    return run_cli(PROG, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
