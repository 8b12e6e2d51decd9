# Monitor gain error from DC load sweeps

import argparse

import numpy as np

from measure.raw import MeasureError, log, read_raw, run_cli, run_folder
from measure.transient import parse_value

PROG = "measure.monitor"


def parse_list(text, what):
    values = [parse_value(part) for part in text.split(",") if part.strip()]
    if not values:
        raise MeasureError(f"{what} {text!r} lists no value")
    return values


def gain_errors(sweep, imon, loads, ratio, source="sweep"):
    """(i(vimon) * RATIO / load - 1) * 100 at each load, interpolated in the sweep."""
    sweep = np.asarray(sweep)
    imon = np.asarray(imon)
    if np.iscomplexobj(sweep) or np.iscomplexobj(imon):
        raise MeasureError(f"{source}: complex data; expected a DC sweep")
    if len(sweep) < 1 or len(sweep) != len(imon):
        raise MeasureError(f"{source}: sweep and i(vimon) differ in length or are empty")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(imon))):
        raise MeasureError(f"{source}: non-finite value in the sweep or in i(vimon)")
    order = np.argsort(sweep, kind="stable")
    sweep = sweep[order].astype(float)
    imon = imon[order].astype(float)
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{source}: the sweep repeats a value")
    span = max(abs(sweep[0]), abs(sweep[-1])) * 1e-9
    errors = []
    for load in loads:
        if not load > 0:
            raise MeasureError(f"load {load:g} A must be positive")
        if load < sweep[0] - span or load > sweep[-1] + span:
            raise MeasureError(
                f"{source}: load {load:g} A lies outside the sweep {sweep[0]:g} to {sweep[-1]:g} A"
            )
        current = float(np.interp(load, sweep, imon))
        errors.append((current * ratio / load - 1.0) * 100.0)
    return errors


def compute(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="Monitor gain error from DC sweeps.")
    parser.add_argument("--ratio", required=True, help="load current over monitor current")
    parser.add_argument("--loads", required=True, help="comma list of load currents")
    parser.add_argument(
        "--raw",
        default="monitor_0.raw,monitor_06.raw",
        help="comma list of raw files in the run folder",
    )
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    ratio = parse_value(args.ratio)
    if not ratio > 0:
        raise MeasureError("--ratio must be positive")
    loads = parse_list(args.loads, "--loads")
    names = [name.strip() for name in args.raw.split(",") if name.strip()]
    if not names:
        raise MeasureError("--raw lists no file")
    folder = run_folder(args.dir)
    figures = []
    for name in names:
        path = folder / name
        plot = read_raw(path).plot("DC transfer characteristic")
        sweep = plot.scale
        imon = plot.vector("i(vimon)")
        log(PROG, f"read {path}: sweep {plot.names[0]}, {len(sweep)} points")
        for value in gain_errors(sweep, imon, loads, ratio, str(path)):
            figures.append(("gain_error_pct", value))
    return figures


def main(argv=None):
    return run_cli(PROG, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
