# Full-range load-step figures

import argparse

from measure.raw import MeasureError, log, read_raw, run_cli, run_folder
from measure.transient import add_edge_arguments, parse_value, segment, waveform, window_max, window_mean, window_min

PROG = "measure.fullrange"
RINGING_BAND = 25e-3


def ringing_count(time, vout, start, stop, settled, band=RINGING_BAND):
    """Number of VOUT extrema from START to STOP that lie more than BAND from SETTLED.

    An extremum is a turn of VOUT by at least BAND, so a wiggle smaller than the
    band on a monotonic recovery is no extremum. A last excursion that has not
    turned back by STOP counts as an extremum too.
    """
    if band <= 0:
        raise MeasureError("the ringing band must be positive")
    deviation = segment(time, vout, start, stop, "ringing window")[1] - settled
    extrema = []
    direction = 0
    high = low = deviation[0]
    for value in deviation:
        if direction >= 0 and value > high:
            high = value
        if direction <= 0 and value < low:
            low = value
        if direction >= 0 and high - value >= band:
            extrema.append(high)
            direction, low = -1, value
        elif direction <= 0 and value - low >= band:
            extrema.append(low)
            direction, high = 1, value
    if direction:
        extrema.append(high if direction > 0 else low)
    return sum(1 for value in extrema if abs(value) > band)


def range_figures(time, vout, rise, rise_end, fall, fall_end, recover, tail, pre=1e-6):
    """Figures of a light-to-heavy load step and its release.

    undershoot_mv and overshoot_mv are taken from the mean over PRE before each
    edge. recovery_v holds the lowest and highest VOUT from RECOVER after the
    start of each edge to the next edge (or the end of the record), rise first.
    ripple_mv is the peak-to-peak VOUT over the last TAIL of the record.
    ringing_count is the larger of the two edges' counts of extrema more than
    25 mV from the value each edge settles to: the mean over PRE before the
    release for the rising edge, and the mean over the last TAIL for the release.
    """
    if not (rise < rise_end <= fall < fall_end):
        raise MeasureError(
            f"edges out of order: rise {rise:g}, rise end {rise_end:g}, fall {fall:g}, "
            f"fall end {fall_end:g} s"
        )
    if recover <= 0 or tail <= 0 or pre <= 0:
        raise MeasureError("the recovery time, the tail and the averaging window must be positive")
    end = time[-1]
    if rise + recover >= fall:
        raise MeasureError(
            f"the heavy-load plateau ends {1e6 * (fall - rise):g} us after the rise, "
            f"before the recovery time of {1e6 * recover:g} us"
        )
    if fall + recover >= end:
        raise MeasureError(
            f"the record ends {1e6 * (end - fall):g} us after the release, "
            f"before the recovery time of {1e6 * recover:g} us"
        )
    if end - tail < fall_end:
        raise MeasureError(f"the last {1e6 * tail:g} us of the record overlap the release")

    before_rise = window_mean(time, vout, rise - pre, rise, "before the rising edge")
    before_fall = window_mean(time, vout, fall - pre, fall, "before the falling edge")
    low = window_min(time, vout, rise, fall, "rising edge to falling edge")
    high = window_max(time, vout, fall, end, "falling edge to the end")

    recovery = []
    for start, stop, what in (
        (rise + recover, fall, "after the rising edge"),
        (fall + recover, end, "after the falling edge"),
    ):
        recovery.append(window_min(time, vout, start, stop, what))
        recovery.append(window_max(time, vout, start, stop, what))

    last_low = window_min(time, vout, end - tail, end, "tail")
    last_high = window_max(time, vout, end - tail, end, "tail")
    settled_fall = window_mean(time, vout, end - tail, end, "tail")
    ringing = max(
        ringing_count(time, vout, rise, fall, before_fall),
        ringing_count(time, vout, fall, end, settled_fall),
    )
    return {
        "undershoot_mv": 1e3 * (before_rise - low),
        "overshoot_mv": 1e3 * (high - before_fall),
        "recovery_v": recovery,
        "ripple_mv": 1e3 * (last_high - last_low),
        "ringing_count": ringing,
    }


def compute(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROG, description="Figures of a full-range load step and release."
    )
    add_edge_arguments(parser)
    parser.add_argument("--recover", required=True, help="time after each edge's start to judge VOUT from")
    parser.add_argument("--tail", required=True, help="length of the last window for the ripple")
    parser.add_argument("--raw", default="fullrange.raw", help="raw file in the run folder")
    args = parser.parse_args(argv)
    rise, rise_end, fall, fall_end, recover, tail, pre = (
        parse_value(v)
        for v in (args.rise, args.rise_end, args.fall, args.fall_end, args.recover, args.tail, args.pre)
    )

    path = run_folder(args.dir) / args.raw
    plot = read_raw(path).plot("Transient Analysis")
    time, vout = waveform(plot, f"v({args.node})")
    log(PROG, f"read {path}: {len(time)} points to {time[-1]:g} s")

    figures = range_figures(time, vout, rise, rise_end, fall, fall_end, recover, tail, pre)
    lines = [("undershoot_mv", figures["undershoot_mv"]), ("overshoot_mv", figures["overshoot_mv"])]
    lines += [("recovery_v", value) for value in figures["recovery_v"]]
    lines.append(("ripple_mv", figures["ripple_mv"]))
    lines.append(("ringing_count", figures["ringing_count"]))
    return lines


def main(argv=None):
    return run_cli(PROG, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
