# Loop gain by Middlebrook double injection

import argparse

import numpy as np

from measure.raw import MeasureError, log, read_raw, run_cli, run_folder

PROG = "measure.loop"
FIGURES = ("dc_gain_db", "phase_margin_deg", "crossover_hz")

# Phase of T at the lowest frequency must lie within this many degrees of 0.
START_PHASE_LIMIT_DEG = 90.0


def voltage_loop_gain(v_driver, v_load):
    """T_v from the voltage-injection run: -v(D) / v(L)."""
    return -np.asarray(v_driver) / np.asarray(v_load)


def current_loop_gain(i_vinj):
    """T_i from the current-injection run with a unit current into L.

    i(vinj) flows from L through Vinj to D, so the current leaving the driver
    towards L is -i(vinj) and the current into the load side of L is
    1 - i(vinj); T_i is minus their ratio.
    """
    i_vinj = np.asarray(i_vinj)
    return i_vinj / (1.0 - i_vinj)


def combine(t_v, t_i):
    """Middlebrook's loop gain from the two injections."""
    t_v = np.asarray(t_v)
    t_i = np.asarray(t_i)
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def loop_figures(freq, t):
    """dc_gain_db, phase_margin_deg and crossover_hz of the loop gain T(freq)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or len(t) != len(freq):
        raise MeasureError("the loop gain needs at least two frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        bad = freq[~(np.isfinite(freq) & np.isfinite(t))][0]
        raise MeasureError(f"loop gain is not finite at {bad:g} Hz")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError(f"loop gain is zero at {freq[mag == 0][0]:g} Hz")
    gain_db = 20.0 * np.log10(mag)
    if gain_db[0] <= 0:
        raise MeasureError(
            f"|T| = {mag[0]:.4g} at the lowest frequency {freq[0]:g} Hz is not above 1; "
            "no crossover"
        )
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise MeasureError(
            f"phase of T at the lowest frequency {freq[0]:g} Hz is {phase[0]:.1f} deg, "
            "not near 0: positive feedback or swapped driver and load"
        )
    down = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(down) == 0:
        raise MeasureError(
            f"|T| never falls to 1 up to {freq[-1]:g} Hz (|T| = {mag[-1]:.4g} there)"
        )
    logf = np.log10(freq)
    best = None
    for i in down:
        frac = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        f_c = 10.0 ** (logf[i] + frac * (logf[i + 1] - logf[i]))
        margin = 180.0 + phase[i] + frac * (phase[i + 1] - phase[i])
        if best is None or margin < best[0]:
            best = (margin, f_c)
    margin, f_c = best
    return {"dc_gain_db": gain_db[0], "phase_margin_deg": margin, "crossover_hz": f_c}


def _ac_plot(path, names):
    plot = read_raw(path).plot("AC Analysis")
    freq = plot.vector("frequency")
    if np.any(freq.imag != 0):
        raise MeasureError(f"{path}: frequency vector is not real")
    vectors = [plot.vector(name) for name in names]
    return freq.real, vectors


def loop_gain(folder, driver, load, vraw="loop_v.raw", iraw="loop_i.raw", source="vinj"):
    """Frequencies and the combined loop gain T of the two injection runs in FOLDER."""
    v_path = folder / vraw
    i_path = folder / iraw
    freq_v, (v_d, v_l) = _ac_plot(v_path, [f"v({driver})", f"v({load})"])
    freq_i, (i_inj,) = _ac_plot(i_path, [f"i({source})"])
    log(PROG, f"read {v_path} and {i_path}: {len(freq_v)} frequencies")
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9, atol=0):
        raise MeasureError(f"{v_path} and {i_path} do not share one frequency grid")
    if np.any(v_l == 0):
        raise MeasureError(f"v({load}) is zero in {v_path}; voltage injection missing")
    t_v = voltage_loop_gain(v_d, v_l)
    t_i = current_loop_gain(i_inj)
    with np.errstate(divide="ignore", invalid="ignore"):
        return freq_v, combine(t_v, t_i)


def measure(folder, driver, load, vraw="loop_v.raw", iraw="loop_i.raw", source="vinj"):
    """Loop figures from the two injection runs in FOLDER."""
    return loop_figures(*loop_gain(folder, driver, load, vraw, iraw, source))


def compute(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROG, description="Loop gain figures from the two Middlebrook injection runs."
    )
    parser.add_argument("--driver", required=True, help="driver-side node D (minus node of Vinj)")
    parser.add_argument("--load", required=True, help="load-side node L (plus node of Vinj)")
    parser.add_argument("--only", help="comma list of figures to print")
    parser.add_argument("--prefix", default="", help="text put before each printed name")
    parser.add_argument("--vraw", default="loop_v.raw", help="voltage-injection raw file")
    parser.add_argument("--iraw", default="loop_i.raw", help="current-injection raw file")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    wanted = list(FIGURES)
    if args.only is not None:
        wanted = [name.strip() for name in args.only.split(",") if name.strip()]
        unknown = [name for name in wanted if name not in FIGURES]
        if unknown or not wanted:
            raise MeasureError(
                f"--only {args.only!r}: choose from {', '.join(FIGURES)}"
            )
    figures = measure(run_folder(args.dir), args.driver, args.load, args.vraw, args.iraw)
    return [(args.prefix + name, figures[name]) for name in FIGURES if name in wanted]


def main(argv=None):
    return run_cli(PROG, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
