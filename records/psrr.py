# PSRR record from 10 Hz to 10 MHz

import sys

from measure.psrr import psrr_at, psrr_curve, worst_psrr
from records.run import ROOT, bench_circuit, main, replace_line

PROG = "records.psrr"
POINTS = (("1k", 1e3), ("100k", 1e5), ("10m", 1e7))


def control(analysis, raw):
    return [".control", analysis, f"write {raw} v(vin) v(vout)", ".endc"]


def record(bench):
    circuit = [".param iload=20m", *bench_circuit(ROOT / "benches/psrr.sp")]

    # simulate the transistors at five points
    lines = circuit + control("ac dec 1 1k 10meg", "psrr_transistors.raw")
    deck = bench.deck("psrr_transistors", "the transistors", lines)
    transistors = psrr_curve(bench.simulate(deck, "psrr_transistors.raw", "AC Analysis"))

    # sweep the model over the band
    lines = replace_line(circuit, "xdut", bench.model()) + control("ac dec 20 10 10meg", "psrr_model.raw")
    deck = bench.deck("psrr_model", "the model", lines)
    model = psrr_curve(bench.simulate(deck, "psrr_model.raw", "AC Analysis"))

    # compare at the points
    figures = []
    for label, frequency in POINTS:
        on_model = psrr_at(*model, frequency)
        on_transistors = psrr_at(*transistors, frequency)
        figures += [
            (f"model_psrr_{label}_db", on_model),
            (f"transistor_psrr_{label}_db", on_transistors),
            (f"difference_psrr_{label}_db", on_model - on_transistors),
        ]
    worst, where = worst_psrr(*model)
    figures += [
        ("model_psrr_10_db", psrr_at(*model, 10.0)),
        ("model_psrr_worst_db", worst),
        ("model_psrr_worst_hz", where),
    ]
    return figures


if __name__ == "__main__":
    sys.exit(main(PROG, record))
