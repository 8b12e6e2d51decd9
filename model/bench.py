# MACSEL model bench

import os
import shutil
import sys
from pathlib import Path

from measure.raw import MeasureError, format_figures, log, read_raw, run_folder
from measure.transient import undershoot_mv, waveform
from model.fit import ROOT, compile_model, fit_parameters, model_lines, run_deck, write_spiceinit

PROG = "model.bench"
RISE, END = 20e-6, 39e-6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def undershoot(folder, stem):
    plot = read_raw(Path(folder) / f"{stem}.raw").plot("Transient Analysis")
    time, vout = waveform(plot, "v(vout)")
    value = undershoot_mv(time, vout, RISE, END)
    log(PROG, f"{stem}: {len(time)} points, undershoot {value:.2f} mV")
    return value


def compute():
    folder = run_folder()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    log(PROG, f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, VIN = {vdd:g} V, in {folder}")

    # fit and compile
    parameters = fit_parameters(header, netlist, folder, vdd)
    osdi = compile_model(folder)
    write_spiceinit(folder, [osdi])
    (folder / "model.sp").write_text("\n".join(model_lines(parameters)) + "\n")
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items())
    )

    # same step on the model and on the transistors
    shutil.copyfile(ROOT / "circuit" / "macsel.spice", folder / "macsel.spice")
    run_deck("step_model.sp", folder)
    model = undershoot(folder, "step_model")
    run_deck("step_transistors.sp", folder)
    transistors = undershoot(folder, "step_transistors")
    if transistors <= 0:
        raise MeasureError(f"the transistors show no undershoot ({transistors:.3f} mV)")
    return [
        ("undershoot_error_pct", 100 * (model - transistors) / transistors),
        ("model_undershoot_mv", model),
        ("transistor_undershoot_mv", transistors),
    ]


def main():
    try:
        text = format_figures(compute())
    except MeasureError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
