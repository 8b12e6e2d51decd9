# Settled output and monitor figures of the function bench

import argparse

from measure.raw import MeasureError, log, read_raw, run_cli, run_folder
from measure.transient import parse_value, waveform, window_mean

PROG = "measure.plateaus"


def parse_plateau(text):
    """START:END:ILOAD in ngspice notation -> (start, end, iload)."""
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError(f"--plateau {text!r}: expected START:END:ILOAD")
    start, end, iload = (parse_value(part) for part in parts)
    if not end > start:
        raise MeasureError(f"--plateau {text!r}: END must be after START")
    if not iload > 0:
        raise MeasureError(f"--plateau {text!r}: ILOAD must be positive")
    return start, end, iload


def plateau_figures(time, vout, imon, plateaus, vnom, ratio, monitor_min=2e-3):
    """vout_error_pct for every plateau, monitor_error_pct for loads >= MONITOR_MIN."""
    vout_errors = []
    monitor_errors = []
    for start, end, iload in plateaus:
        what = f"plateau {start:g} to {end:g} s"
        mean_v = window_mean(time, vout, start, end, what)
        vout_errors.append(abs(mean_v / vnom - 1.0) * 100.0)
        if iload >= monitor_min * (1.0 - 1e-9):
            mean_i = window_mean(time, imon, start, end, what)
            monitor_errors.append((mean_i * ratio / iload - 1.0) * 100.0)
    return vout_errors, monitor_errors


def compute(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROG, description="Settled VOUT and monitor errors on load plateaus."
    )
    parser.add_argument("--vout", required=True, help="nominal output voltage")
    parser.add_argument("--ratio", required=True, help="load current over monitor current")
    parser.add_argument(
        "--plateau", action="append", required=True, help="START:END:ILOAD, repeatable"
    )
    parser.add_argument("--monitor-min", default="2m", help="smallest load judged for the monitor")
    parser.add_argument("--raw", default="function.raw", help="raw file in the run folder")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    vnom = parse_value(args.vout)
    ratio = parse_value(args.ratio)
    monitor_min = parse_value(args.monitor_min)
    if vnom <= 0 or ratio <= 0:
        raise MeasureError("--vout and --ratio must be positive")
    plateaus = [parse_plateau(text) for text in args.plateau]
    path = run_folder(args.dir) / args.raw
    plot = read_raw(path).plot("Transient Analysis")
    time, vout = waveform(plot, "v(vout)")
    _, imon = waveform(plot, "i(vimon)")
    log(PROG, f"read {path}: {len(time)} points to {time[-1]:g} s")
    vout_errors, monitor_errors = plateau_figures(time, vout, imon, plateaus, vnom, ratio, monitor_min)
    return [("vout_error_pct", v) for v in vout_errors] + [
        ("monitor_error_pct", v) for v in monitor_errors
    ]


def main(argv=None):
    return run_cli(PROG, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
