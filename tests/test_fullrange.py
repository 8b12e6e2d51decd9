# Tests of the full-range load-step figures

import re

import numpy as np
import pytest
from cli import run_measure

from measure import fullrange
from measure.fullrange import range_figures, ringing_count
from measure.raw import MeasureError, write_raw

FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)

V0 = 1.2
RISE, RISE_END, FALL, FALL_END, STOP = 50e-6, 51e-6, 150e-6, 151e-6, 300e-6
RECOVER, TAIL = 50e-6, 20e-6
ARGS = [
    "--rise", "50u", "--rise-end", "51u", "--fall", "150u", "--fall-end", "151u",
    "--recover", "50u", "--tail", "20u",
]


def pulse(t, start, depth, tau):
    """depth * x * exp(1 - x) with x = (t - start) / tau: peaks at depth when x = 1."""
    x = np.maximum((np.asarray(t) - start) / tau, 0.0)
    return depth * x * np.exp(1.0 - x)


def time_axis(seed=1):
    """Irregular steps that hit the edges and the window bounds."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 40e-9, size=int(STOP / 10e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    marks = [RISE, RISE_END, FALL, FALL_END, RISE + RECOVER, FALL + RECOVER, STOP - TAIL, STOP]
    return np.unique(np.concatenate((t[t < STOP], marks)))


def build(dip, dip_tau, bump, bump_tau, ripple=0.0, seed=1):
    t = time_axis(seed)
    v = V0 - pulse(t, RISE, dip, dip_tau) + pulse(t, FALL, bump, bump_tau)
    v = v + ripple * np.sin(2 * np.pi * 1e6 * t) * (t > FALL + 100e-6)
    return t, v


def ring(t, start, first, ratio, frequency=2e6):
    """A damped sine after START whose extrema alternate in sign and fall by RATIO each,
    the first (negative) one FIRST deep."""
    omega = 2 * np.pi * frequency
    alpha = -np.log(ratio) * omega / np.pi
    peak = np.arctan(omega / alpha) / omega
    scale = first / (np.exp(-alpha * peak) * np.sin(omega * peak))
    x = np.maximum(np.asarray(t) - start, 0.0)
    return -scale * np.exp(-alpha * x) * np.sin(omega * x)


def figures(t, v):
    return range_figures(t, v, RISE, RISE_END, FALL, FALL_END, RECOVER, TAIL)


def test_dip_and_bump_are_read_from_their_own_edges():
    # The dip is deeper than the bump, so swapping the edges cannot pass.
    t, v = build(0.200, 2e-6, 0.120, 3e-6)
    got = figures(t, v)
    assert got["undershoot_mv"] == pytest.approx(200.0, rel=1e-4)
    assert got["overshoot_mv"] == pytest.approx(120.0, rel=1e-4)


def test_bump_larger_than_dip():
    t, v = build(0.090, 3e-6, 0.230, 2e-6)
    got = figures(t, v)
    assert got["undershoot_mv"] == pytest.approx(90.0, rel=1e-4)
    assert got["overshoot_mv"] == pytest.approx(230.0, rel=1e-4)


def test_a_rise_on_the_step_is_no_dip():
    t, v = build(-0.050, 2e-6, 0.0, 2e-6)
    assert figures(t, v)["undershoot_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize(
    "dip_tau, bump_tau",
    [pytest.param(15e-6, 5e-6, id="slow-after-rise"), pytest.param(5e-6, 15e-6, id="slow-after-fall")],
)
def test_recovery_window_starts_50_us_after_each_edge(dip_tau, bump_tau):
    # The deviation decays after its peak, so the slow edge's extreme lies at its window's start.
    t, v = build(0.300, dip_tau, 0.300, bump_tau)
    low_rise, high_rise, low_fall, high_fall = figures(t, v)["recovery_v"]
    slow_is_rise = dip_tau > bump_tau
    if slow_is_rise:
        assert low_rise == pytest.approx(V0 - float(pulse(RISE + RECOVER, RISE, 0.300, dip_tau)), abs=1e-6)
        assert low_rise < 1.164 and high_fall < 1.236
    else:
        assert high_fall == pytest.approx(V0 + float(pulse(FALL + RECOVER, FALL, 0.300, bump_tau)), abs=1e-6)
        assert high_fall > 1.236 and low_rise > 1.164
    for value in (high_rise, low_fall):
        assert value == pytest.approx(V0, abs=0.01)


def test_ripple_is_peak_to_peak_of_the_tail():
    t, v = build(0.1, 2e-6, 0.1, 2e-6, ripple=0.004)
    assert figures(t, v)["ripple_mv"] == pytest.approx(8.0, rel=1e-3)


def test_settled_tail_has_no_ripple():
    t, v = build(0.1, 2e-6, 0.1, 2e-6)
    assert figures(t, v)["ripple_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ratio, count", [(0.4, 3), (0.55, 4)])
def test_damped_ring_counts_its_extrema_beyond_25_mv(ratio, count):
    # Extrema of 200, 80, 32 and 12.8 mV give 3; 200, 110, 60.5, 33.3 and 18.3 mV give 4.
    t = time_axis()
    v = V0 + ring(t, RISE, 0.200, ratio)
    assert ringing_count(t, v, RISE, FALL, V0) == count


def test_worst_edge_is_printed_in_either_order():
    t = time_axis()
    rings_on_rise = V0 + ring(t, RISE, 0.200, 0.55) - ring(t, FALL, 0.200, 0.4)
    rings_on_fall = V0 + ring(t, RISE, 0.200, 0.4) - ring(t, FALL, 0.200, 0.55)
    assert figures(t, rings_on_rise)["ringing_count"] == 4
    assert figures(t, rings_on_fall)["ringing_count"] == 4


def test_response_without_ringing_has_one_extremum_an_edge():
    t, v = build(0.200, 2e-6, 0.120, 3e-6)
    assert figures(t, v)["ringing_count"] == 1
    t, v = build(0.020, 2e-6, 0.010, 3e-6)
    assert figures(t, v)["ringing_count"] == 0


def test_wiggle_on_a_monotonic_recovery_is_no_extremum():
    # 10 mV of 5 MHz on the recovery turns VOUT by less than 25 mV, so only the dip counts.
    t, v = build(0.200, 2e-6, 0.0, 2e-6)
    wiggle = 0.005 * np.sin(2 * np.pi * 5e6 * t) * ((t > RISE + 3e-6) & (t < RISE + 6e-6))
    assert figures(t, v + wiggle)["ringing_count"] == 1


def test_ringing_is_judged_against_the_settled_value():
    # A ring about 1.15 V reads 3 against 1.15 V, and more against a wrong 1.2 V.
    t = time_axis()
    v = 1.15 + ring(t, RISE, 0.200, 0.4)
    assert ringing_count(t, v, RISE, FALL, 1.15) == 3
    assert ringing_count(t, v, RISE, FALL, 1.2) > 3


def test_windows_that_do_not_fit_fail():
    t, v = build(0.1, 2e-6, 0.1, 2e-6)
    with pytest.raises(MeasureError, match="out of order"):
        range_figures(t, v, FALL, FALL_END, RISE, RISE_END, RECOVER, TAIL)
    with pytest.raises(MeasureError, match="heavy-load plateau ends"):
        range_figures(t, v, RISE, RISE_END, FALL, FALL_END, 120e-6, TAIL)
    keep = t < 190e-6
    with pytest.raises(MeasureError, match="record ends"):
        range_figures(t[keep], v[keep], RISE, RISE_END, FALL, FALL_END, RECOVER, TAIL)
    with pytest.raises(MeasureError, match="overlap the release"):
        range_figures(t, v, RISE, RISE_END, FALL, FALL_END, RECOVER, 160e-6)


def write(folder, t, v, name="v(vout)"):
    path = folder / "fullrange.raw"
    write_raw(path, [("Transient Analysis", [("time", t), (name, v)])])
    return path


def test_cli_prints_every_figure_in_order(tmp_path):
    t, v = build(0.200, 2e-6, 0.120, 3e-6, ripple=0.002)
    write(tmp_path, t, v)
    run = run_measure("fullrange", ARGS, tmp_path)
    assert run.returncode == 0, run.stderr
    pairs = [line.split(" = ") for line in run.stdout.splitlines()]
    names = [name for name, _ in pairs]
    assert names == ["undershoot_mv", "overshoot_mv"] + ["recovery_v"] * 4 + ["ripple_mv", "ringing_count"]
    values = [float(value) for _, value in pairs]
    assert values[0] == pytest.approx(200.0, rel=1e-4)
    assert values[1] == pytest.approx(120.0, rel=1e-4)
    assert values[6] == pytest.approx(4.0, rel=1e-3)
    assert values[7] == 1


def test_cli_reads_the_dir_option(tmp_path, capsys, monkeypatch):
    t, v = build(0.200, 2e-6, 0.120, 3e-6)
    write(tmp_path, t, v)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fullrange.main(ARGS + ["--dir", str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.splitlines()[0].split(" = ")
    assert name == "undershoot_mv"
    assert float(value) == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing-file", "fullrange.raw does not exist"),
        ("truncated", "truncated data"),
        ("garbled", "header lacks"),
        ("missing-vector", "vector 'v(vout)' not found"),
        ("short-record", "record ends"),
        ("not-finite", "non-finite"),
    ],
)
def test_cli_failures_print_no_figure(damage, message, tmp_path):
    t, v = build(0.200, 2e-6, 0.120, 3e-6)
    keep = t < 180e-6 if damage == "short-record" else np.ones(len(t), bool)
    if damage == "not-finite":
        v = np.where((t > 60e-6) & (t < 61e-6), np.nan, v)
    path = write(tmp_path, t[keep], v[keep], "v(out)" if damage == "missing-vector" else "v(vout)")
    if damage == "missing-file":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:-1000])
    elif damage == "garbled":
        path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    run = run_measure("fullrange", ARGS, tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert message in run.stderr
