#!/usr/bin/env python3
# Plots for the datasheet

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import loop_gain  # noqa: E402
from measure.raw import MeasureError, read_raw  # noqa: E402
from measure.runs import Runs, monitor_errors, spread  # noqa: E402
from measure.transient import waveform  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

# The full run has the step and monitor benches at VIN = 1.8 and 3.3 V only, so tt,
# whose own VIN is 2.5 V, is shown at 1.8 V beside the slow corners.
VIN = {"tt": 1.8, "ss_hot": 1.8, "ss_cold": 1.8, "ff_cold": 3.3, "ff_hot": 3.3}
LOADS = {"100u": "0.1 mA", "2m": "2 mA", "20m": "20 mA"}
MONITOR_LOADS = np.array([2e-3, 5e-3, 10e-3, 20e-3])
MISMATCH_SAMPLES = 16


def finish(figure, runs, folders, out):
    figure.text(0.01, 0.005, f"{runs.note(folders)}, plotted by scripts/plots.py", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {out} ({out.stat().st_size // 1024} kB)", file=sys.stderr)


def transient(folder, raw, name):
    plot = read_raw(folder / raw).plot("Transient Analysis")
    return waveform(plot, name)


def function_plot(runs, out):
    folder = runs.point("function", "tt")
    time, vout = transient(folder, "function.raw", "v(vout)")
    time, imon = transient(folder, "function.raw", "i(vimon)")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(time * 1e6, vout)
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.0, 1.4)
    bottom.plot(time * 1e6, imon * 1e6)
    bottom.set_ylabel("IMON (uA)")
    bottom.set_xlabel("time (us)")
    top.set_title("Power-up and 0.1-2-20-2-0.1 mA load profile, tt", fontsize=9)
    finish(figure, runs, [folder], out)


def steps_plot(runs, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7, 3.6))
    folders = []
    for corner in CORNERS:
        folder = runs.point("step", corner, {"vdd": VIN[corner]})
        folders.append(folder)
        time, vout = transient(folder, "step.raw", "v(vout)")
        for side, (start, stop) in zip(axes, ((18e-6, 40e-6), (58e-6, 80e-6))):
            inside = (time >= start) & (time <= stop)
            if inside.sum() < 2:
                raise MeasureError(f"{folder}/step.raw holds no points from {start * 1e6:g} to {stop * 1e6:g} us")
            side.plot(time[inside] * 1e6, vout[inside], linewidth=1, label=f"{corner}, {VIN[corner]:g} V")
    axes[0].set_title("1 to 10 mA in 1 us", fontsize=9)
    axes[1].set_title("10 to 1 mA in 1 us", fontsize=9)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7, title="corner, VIN", title_fontsize=7)
    for side in axes:
        side.set_xlabel("time (us)")
        side.grid(linewidth=0.3)
    finish(figure, runs, folders, out)


def loop_gain_plot(runs, out):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(7.5, 4.6))
    folders = []
    loops = (("loop", "vout", "vsns", "Main loop at VSNS"), ("senseloop", "eqo", "eqg", "Sense loop at EQO-EQG"))
    for column, (bench, driver, load, title) in enumerate(loops):
        top, bottom = axes[0, column], axes[1, column]
        for iload, label in LOADS.items():
            folder = runs.point(bench, "tt", {"iload": iload, "vdd": 1.8})
            folders.append(folder)
            frequency, gain = loop_gain(folder, driver, load)
            if not np.all(np.isfinite(gain)):
                raise MeasureError(f"{folder}: the loop gain is not finite at every frequency")
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=label)
            bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1)
        top.axhline(0, color="gray", linewidth=0.5)
        bottom.axhline(-180, color="gray", linewidth=0.5)
        top.set_title(f"{title}, tt, VIN = 1.8 V", fontsize=9)
        bottom.set_xlabel("frequency (Hz)")
        top.legend(fontsize=7)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    finish(figure, runs, folders, out)


def monitor_plot(runs, out):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    loads = np.linspace(MONITOR_LOADS[0], MONITOR_LOADS[-1], 73)
    folders = []

    # spread of the mismatch samples
    curves = []
    for vdd in (1.8, 3.3):
        samples = runs.samples("monitor", "tt", {"vdd": vdd})
        if len(samples) != MISMATCH_SAMPLES:
            raise MeasureError(f"{len(samples)} mismatch samples at tt, {vdd:g} V; the row has {MISMATCH_SAMPLES}")
        folders += samples
        curves += [monitor_errors(folder, loads, raw) for folder in samples
                   for raw in ("monitor_0.raw", "monitor_06.raw")]
    low, high = spread(curves)
    axes.fill_between(loads * 1e3, low, high, color="0.85",
                      label=f"mismatch at tt,\n{MISMATCH_SAMPLES} samples a VIN end,\npin at 0 and 0.6 V")
    print(f"plots: mismatch spread {low.min():.2f} to {high.max():.2f} % over {len(curves)} sweeps",
          file=sys.stderr)

    # corners at both pin voltages
    for corner in CORNERS:
        folder = runs.point("monitor", corner, {"vdd": VIN[corner]})
        folders.append(folder)
        line, = axes.plot(loads * 1e3, monitor_errors(folder, loads), linewidth=1,
                          label=f"{corner}, {VIN[corner]:g} V")
        axes.plot(loads * 1e3, monitor_errors(folder, loads, "monitor_06.raw"), linewidth=1,
                  linestyle="--", color=line.get_color())
        axes.plot(MONITOR_LOADS * 1e3, monitor_errors(folder, MONITOR_LOADS), "o", markersize=3,
                  color=line.get_color())
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xscale("log")
    axes.set_xticks(MONITOR_LOADS * 1e3, [f"{load * 1e3:g}" for load in MONITOR_LOADS])
    axes.minorticks_off()
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("IMON x 250 / load - 1 (%)")
    axes.set_title("Monitor gain error, IMON pin at 0 V (solid) and 0.6 V (dashed)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1), title="corner, VIN", title_fontsize=7)
    axes.grid(linewidth=0.3)
    finish(figure, runs, folders, out)


def startup_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    folders = []
    for temp in (-40, 125):
        for vdd in (1.8, 3.3):
            folder = runs.point("startup", "tt", {"temp": temp, "vdd": vdd})
            folders.append(folder)
            time, vout = transient(folder, "startup.raw", "v(vout)")
            axes.plot(time * 1e6, vout, linewidth=1, label=f"{temp} C, {vdd:g} V")
            if temp == 125:
                time, vin = transient(folder, "startup.raw", "v(vin)")
                axes.plot(time * 1e6, vin, linewidth=0.8, linestyle=":", color="gray")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT, VIN dotted (V)")
    axes.set_title("Start-up from a 10 us VIN ramp at 0.1 mA, tt", fontsize=9)
    axes.legend(fontsize=7, title="temperature, VIN", title_fontsize=7, loc="center right")
    axes.grid(linewidth=0.3)
    finish(figure, runs, folders, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots", description="Datasheet plots from signoff runs.")
    parser.add_argument("--runs", action="append",
                        help="signoff output or spec folder, repeatable (default: build/signoff/macsel)")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = (("function_tt.png", function_plot), ("steps.png", steps_plot), ("loop_gain.png", loop_gain_plot),
             ("monitor.png", monitor_plot), ("startup.png", startup_plot))
    try:
        runs = Runs(args.runs or ["build/signoff/macsel"])
        for name, plot in plots:
            print(f"plots: making {name}", file=sys.stderr)
            plot(runs, out / name)
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
