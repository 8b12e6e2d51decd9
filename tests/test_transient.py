# Tests of the load-step figures

import re
from pathlib import Path

import numpy as np
import pytest
from cli import run_measure
from scipy.optimize import brentq

from measure import transient
from measure.raw import MeasureError, write_raw
from measure.transient import parse_value, settling_time, step_figures, window_mean

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)

V0 = 1.2
RISE, RISE_END, FALL, FALL_END, STOP = 20e-6, 21e-6, 60e-6, 61e-6, 100e-6
BAND = 0.012


class SecondOrder:
    """Unity-gain H(s) = wn^2 / (s^2 + 2 zeta wn s + wn^2) driven by a unit ramp of length TR."""

    def __init__(self, fn, zeta, tr):
        wn = 2 * np.pi * fn
        self.wn, self.zeta, self.tr = wn, zeta, tr
        root = np.sqrt(complex(zeta**2 - 1))
        self.s1 = wn * (-zeta + root)
        self.s2 = wn * (-zeta - root)
        self.c1 = self.s2 / (self.s1 - self.s2)
        self.c2 = self.s1 / (self.s2 - self.s1)

    def step(self, t):
        t = np.asarray(t, dtype=float)
        tp = np.maximum(t, 0)
        y = 1 + (self.c1 * np.exp(self.s1 * tp) + self.c2 * np.exp(self.s2 * tp)).real
        return np.where(t > 0, y, 0.0)

    def _ramp_integral(self, t):
        tp = np.maximum(np.asarray(t, dtype=float), 0)
        r = tp + (
            self.c1 * np.expm1(self.s1 * tp) / self.s1 + self.c2 * np.expm1(self.s2 * tp) / self.s2
        ).real
        return np.where(np.asarray(t) > 0, r, 0.0)

    def __call__(self, t):
        """Response to an input rising from 0 at t = 0 to 1 at t = TR."""
        return (self._ramp_integral(t) - self._ramp_integral(np.asarray(t) - self.tr)) / self.tr

    def peak(self):
        """Largest response value and its time, found from the closed form."""
        if self.zeta >= 1:
            return None
        wd = self.wn * np.sqrt(1 - self.zeta**2)
        slope = lambda t: float(self.step(t) - self.step(t - self.tr))
        t_peak = brentq(slope, self.tr, self.tr + np.pi / wd, xtol=1e-18)
        return float(self(t_peak)), t_peak


def last_band_crossing(f, start, end, band):
    """Last time in [start, end] where |f(t)| = band, from the closed form."""
    t = np.linspace(start, end, 400001)
    g = np.abs(f(t)) - band
    idx = np.nonzero(np.sign(g[:-1]) != np.sign(g[1:]))[0]
    if len(idx) == 0:
        return start if g[0] < 0 else None
    i = idx[-1]
    return brentq(lambda x: abs(float(f(x))) - band, t[i], t[i + 1], xtol=1e-16)


def ngspice_like_time(seed, breakpoints=(RISE, RISE_END, FALL, FALL_END)):
    """Irregular time steps from 0 to STOP that hit every breakpoint."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 25e-9, size=int(STOP / 5e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < STOP]
    return np.unique(np.concatenate((t, breakpoints, [STOP])))


def build(rise_drop, rise_system, fall_jump, fall_system, seed=1):
    time = ngspice_like_time(seed)
    vout = V0 - rise_drop * rise_system(time - RISE) + fall_jump * fall_system(time - FALL)
    return time, vout


def expected_figures(rise_drop, rise_system, fall_jump, fall_system):
    rise_peak = rise_system.peak()
    dip = rise_drop * (rise_peak[0] if rise_peak else float(rise_system(FALL - RISE)))
    fall_peak = fall_system.peak()
    bump = fall_jump * (fall_peak[0] if fall_peak else float(fall_system(STOP - FALL)))
    error = lambda t: rise_drop * (1.0 - rise_system(t - RISE))
    settle = last_band_crossing(error, RISE_END, FALL, BAND) - RISE_END
    return {"undershoot_mv": 1e3 * dip, "overshoot_mv": 1e3 * bump, "settle_us": 1e6 * settle}


UNDER = SecondOrder(300e3, 0.3, RISE_END - RISE)
UNDER_FALL = SecondOrder(500e3, 0.45, FALL_END - FALL)
OVER = SecondOrder(400e3, 2.0, RISE_END - RISE)
OVER_FALL = SecondOrder(600e3, 1.5, FALL_END - FALL)
FAST_EDGE = SecondOrder(300e3, 0.3, 1e-9)

CASES = [
    pytest.param(0.050, UNDER, 0.020, UNDER_FALL, id="underdamped-big-dip"),
    pytest.param(0.020, SecondOrder(500e3, 0.45, 1e-6), 0.050, SecondOrder(300e3, 0.3, 1e-6), id="underdamped-big-bump"),
    pytest.param(0.060, OVER, 0.025, OVER_FALL, id="overdamped-big-dip"),
    pytest.param(0.025, OVER, 0.060, OVER_FALL, id="overdamped-big-bump"),
]


def test_closed_form_matches_its_definition():
    # The ramp response integrates the step response; the step response
    # peaks at pi / wd by exp(-pi zeta / sqrt(1 - zeta^2)).
    t = np.linspace(0, 10e-6, 20001)
    y = UNDER.step(t)
    r = UNDER._ramp_integral(t)
    assert np.allclose(np.gradient(r, t), y, atol=1e-3)
    wd = UNDER.wn * np.sqrt(1 - UNDER.zeta**2)
    overshoot = np.exp(-np.pi * UNDER.zeta / np.sqrt(1 - UNDER.zeta**2))
    assert float(UNDER.step(np.pi / wd)) == pytest.approx(1 + overshoot, rel=1e-12)
    assert float(UNDER(50e-6)) == pytest.approx(1.0, abs=1e-9)
    assert float(OVER(50e-6)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("drop, rise_sys, jump, fall_sys", CASES)
def test_step_figures_match_the_closed_form(drop, rise_sys, jump, fall_sys):
    time, vout = build(drop, rise_sys, jump, fall_sys)
    expected = expected_figures(drop, rise_sys, jump, fall_sys)
    got = step_figures(time, vout, RISE, RISE_END, FALL, FALL_END)
    assert got["undershoot_mv"] == pytest.approx(expected["undershoot_mv"], rel=1e-3)
    assert got["overshoot_mv"] == pytest.approx(expected["overshoot_mv"], rel=1e-3)
    assert got["settle_us"] == pytest.approx(expected["settle_us"], abs=2e-3)
    # The two edges differ enough that swapping them cannot pass.
    assert abs(expected["undershoot_mv"] / expected["overshoot_mv"] - 1) > 0.5


def test_underdamped_values_are_what_the_design_says():
    # A 50 mV drop with zeta 0.3 rings to about 1.37 times the drop.
    expected = expected_figures(0.050, UNDER, 0.020, UNDER_FALL)
    assert 60 < expected["undershoot_mv"] < 70
    assert 20 < expected["overshoot_mv"] < 30
    assert 0.5 < expected["settle_us"] < 3


def test_fast_edge_gives_the_classic_step_overshoot():
    time = ngspice_like_time(3, (RISE, RISE + 1e-9, FALL, FALL_END))
    vout = V0 - 0.05 * FAST_EDGE(time - RISE) + 0.02 * UNDER_FALL(time - FALL)
    got = step_figures(time, vout, RISE, RISE + 1e-9, FALL, FALL_END)
    overshoot = np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3**2))
    assert got["undershoot_mv"] == pytest.approx(50 * (1 + overshoot), rel=2e-3)


def test_settling_of_a_pure_exponential():
    # v = final - 50 mV * exp(-t / tau) leaves the 12 mV band at tau ln(50/12).
    tau = 0.5e-6
    time = ngspice_like_time(4)
    vout = np.where(time < RISE, V0, V0 - 0.1 + 0.05 * np.exp(-(time - RISE_END) / tau))
    vout = np.where((time >= RISE) & (time < RISE_END), V0 - 0.1 + 0.05, vout)
    got = settling_time(time, vout, RISE_END, FALL, V0 - 0.1, BAND)
    assert got == pytest.approx(tau * np.log(50 / 12), rel=1e-4)


def test_settled_at_once_gives_zero():
    time = ngspice_like_time(5)
    vout = np.where(time < RISE, V0, V0 - 0.005)
    assert settling_time(time, vout, RISE_END, FALL, V0 - 0.005, BAND) == 0.0


def test_not_settled_fails():
    ringing = SecondOrder(300e3, 0.002, RISE_END - RISE)
    time, vout = build(0.05, ringing, 0.02, UNDER_FALL)
    with pytest.raises(MeasureError, match="not settled"):
        step_figures(time, vout, RISE, RISE_END, FALL, FALL_END)


def test_window_mean_weights_by_time():
    # Samples crowd the end of the window; a plain sample mean would be biased.
    time = np.concatenate((np.linspace(0, 0.9, 4), np.linspace(0.9, 1.0, 200)[1:]))
    values = 3.0 * time + 1.0
    assert window_mean(time, values, 0.2, 1.0) == pytest.approx(3.0 * 0.6 + 1.0, rel=1e-12)
    assert np.mean(values[time >= 0.2]) > 3.0 * 0.6 + 1.0 + 0.5


def test_edges_out_of_order_or_outside_the_record_fail():
    time, vout = build(0.05, UNDER, 0.02, UNDER_FALL)
    with pytest.raises(MeasureError, match="out of order"):
        step_figures(time, vout, FALL, FALL_END, RISE, RISE_END)
    with pytest.raises(MeasureError, match="before the falling edge ends"):
        step_figures(time, vout, RISE, RISE_END, FALL, STOP + 1e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        step_figures(time, vout, 0.5e-6, RISE_END, FALL, FALL_END)


@pytest.mark.parametrize(
    "text, value",
    [
        ("20u", 20e-6),
        ("1.5meg", 1.5e6),
        ("1.5MEG", 1.5e6),
        ("2m", 2e-3),
        ("2M", 2e-3),
        ("100p", 100e-12),
        ("3f", 3e-15),
        ("4n", 4e-9),
        ("10k", 1e4),
        ("2e-3", 2e-3),
        ("-0.5", -0.5),
        (".5u", 0.5e-6),
        ("1e3k", 1e6),
    ],
)
def test_parse_value(text, value):
    assert parse_value(text) == value


@pytest.mark.parametrize("text", ["", "u", "20x", "20 u", "1..2", "20us", "meg"])
def test_parse_value_rejects_garbage(text):
    with pytest.raises(MeasureError, match="cannot read"):
        parse_value(text)


def run_cli(args, folder):
    return run_measure("transient", args, folder)


STEP_ARGS = ["step", "--rise", "20u", "--rise-end", "21u", "--fall", "60u", "--fall-end", "61u"]


def test_cli_prints_the_three_figures(tmp_path):
    time, vout = build(0.05, UNDER, 0.02, UNDER_FALL)
    write_raw(tmp_path / "step.raw", [("Transient Analysis", [("time", time), ("v(vout)", vout)])])
    expected = expected_figures(0.05, UNDER, 0.02, UNDER_FALL)
    run = run_cli(STEP_ARGS, tmp_path)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["undershoot_mv", "overshoot_mv", "settle_us"]
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    for name, value in expected.items():
        assert float(values[name]) == pytest.approx(value, rel=2e-3)


def test_cli_accepts_plain_floats_and_dir(tmp_path, capsys, monkeypatch):
    time, vout = build(0.05, UNDER, 0.02, UNDER_FALL)
    write_raw(tmp_path / "step.raw", [("Transient Analysis", [("time", time), ("v(vout)", vout)])])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = ["step", "--rise", "2e-5", "--rise-end", "2.1e-5", "--fall", "6e-5", "--fall-end", "6.1e-5"]
    assert transient.main(args + ["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("undershoot_mv = ")


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing-file", "step.raw does not exist"),
        ("truncated", "truncated data"),
        ("missing-vector", "vector 'v(vout)' not found"),
        ("short-record", "before the falling edge ends"),
    ],
)
def test_cli_failures_print_no_figure(damage, message, tmp_path):
    time, vout = build(0.05, UNDER, 0.02, UNDER_FALL)
    name = "v(out)" if damage == "missing-vector" else "v(vout)"
    keep = time < 60.5e-6 if damage == "short-record" else np.ones(len(time), bool)
    path = tmp_path / "step.raw"
    write_raw(path, [("Transient Analysis", [("time", time[keep]), (name, vout[keep])])])
    if damage == "missing-file":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:-1000])
    run = run_cli(STEP_ARGS, tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert message in run.stderr


def test_undershoot_reads_the_lowest_point_after_the_rising_edge():
    time = np.linspace(0, 40e-6, 4001)
    def dip(centre, depth):
        return depth * np.clip(1 - np.abs(time - centre) / 1e-6, 0, None)

    vout = 1.2 - dip(21e-6, 0.25) + 0.01 * (time > 30e-6)
    assert abs(transient.undershoot_mv(time, vout, 20e-6, 39e-6) - 250.0) < 0.5
    # a deeper dip before the edge is not the step's
    earlier = vout - dip(10e-6, 0.4)
    assert abs(transient.undershoot_mv(time, earlier, 20e-6, 39e-6) - 250.0) < 0.5
    assert abs(transient.undershoot_mv(time, earlier, 9e-6, 19e-6) - 400.0) < 0.5
    with pytest.raises(MeasureError, match="empty"):
        transient.undershoot_mv(time, vout, 20e-6, 20e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        transient.undershoot_mv(time, vout, 20e-6, 41e-6)
