# Load-profile record over milliseconds

import sys

from measure.compare import difference, settled_difference
from measure.plateaus import plateau_figures
from measure.raw import MeasureError
from measure.transient import waveform, window_max, window_mean, window_min
from measure.worst import worst_abs
from records import load
from records.run import ROOT, bench_circuit, main, replace_line

PROG = "records.profile"
RATIO = 250.0


def control(step, stop, raw):
    return [".control", f"tran {step} {stop:.9g}", f"write {raw} v(vout) i(vimon) v(iset)", ".endc"]


def traces(plot):
    time, vout = waveform(plot, "v(vout)")
    _, imon = waveform(plot, "i(vimon)")
    return time, vout, imon


def excursions(time, vout):
    """Undershoot in the window's burst and overshoot after its release, in mV.

    TIME counts from the start of the window.
    """
    start, stop = load.WINDOW
    rise, fall = (round(edge - start, 12) for edge, _ in load.changes() if start < edge < stop)
    before = window_mean(time, vout, rise - load.SETTLED, rise)
    held = window_mean(time, vout, fall - load.SETTLED, fall)
    under = before - window_min(time, vout, rise, fall)
    over = window_max(time, vout, fall, round(stop - start, 12)) - held
    return 1e3 * under, 1e3 * over


def worst(values):
    return worst_abs([(value, index) for index, value in enumerate(values)])[0]


def record(bench):
    circuit = bench_circuit(ROOT / "benches/step.sp")
    start, stop = load.WINDOW
    span = round(stop - start, 12)

    # simulate the transistors over the window
    source = f"vset iset 0 pwl {load.pwl(load.points(start, stop))}"
    lines = replace_line(circuit, "vset", [source]) + control("5n", span, "profile_transistors.raw")
    deck = bench.deck("profile_transistors", "the transistors", lines)
    t_time, t_vout, t_imon = traces(bench.simulate(deck, "profile_transistors.raw", "Transient Analysis"))

    # run the model over the whole profile
    source = f"vset iset 0 pwl {load.pwl(load.points())}"
    lines = replace_line(replace_line(circuit, "xdut", bench.model()), "vset", [source])
    deck = bench.deck("profile_model", "the model", lines + control("20n", load.STOP, "profile_model.raw"))
    m_time, m_vout, m_imon = traces(bench.simulate(deck, "profile_model.raw", "Transient Analysis"))

    # compare VOUT over the window
    shifted = m_time - start
    vout = difference(shifted, m_vout, t_time, t_vout, 0.0, span)
    model_under, model_over = excursions(shifted, m_vout)
    transistor_under, transistor_over = excursions(t_time, t_vout)
    figures = [
        ("window_vout_largest_mv", 1e3 * vout["largest"]),
        ("window_vout_largest_at_us", 1e6 * (vout["largest_time"] + start)),
        ("window_vout_rms_mv", 1e3 * vout["rms"]),
        ("window_undershoot_model_mv", model_under),
        ("window_undershoot_transistors_mv", transistor_under),
        ("window_overshoot_model_mv", model_over),
        ("window_overshoot_transistors_mv", transistor_over),
    ]

    # compare settled IMON
    for begin, end, _ in load.plateaus(start, stop):
        begin, end = round(begin - start, 12), round(end - start, 12)
        model_mean, transistor_mean, delta = settled_difference(shifted, m_imon, t_time, t_imon, begin, end)
        if transistor_mean <= 0:
            raise MeasureError(f"the transistors source no IMON from {begin:g} to {end:g} s of the window")
        figures += [
            ("window_imon_model_ua", 1e6 * model_mean),
            ("window_imon_transistors_ua", 1e6 * transistor_mean),
            ("window_imon_difference_pct", 100.0 * delta / transistor_mean),
        ]

    # summarize the model's whole profile
    vout_errors, monitor_errors = plateau_figures(m_time, m_vout, m_imon, load.plateaus(), 1.2, RATIO)
    figures += [
        ("model_vout_min_v", min(m_vout)),
        ("model_vout_max_v", max(m_vout)),
        ("model_vout_error_pct", worst(vout_errors)),
        ("model_monitor_error_pct", worst(monitor_errors)),
    ]
    return figures


if __name__ == "__main__":
    sys.exit(main(PROG, record))
