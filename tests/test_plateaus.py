# Tests of the function-bench plateau figures

import re
from pathlib import Path

import numpy as np
import pytest
from cli import run_measure

from measure import plateaus
from measure.raw import MeasureError, write_raw

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)

RATIO = 250.0
# (start, end, load, VOUT error, monitor error) of a 0.1-2-20-2-0.1 mA profile.
PROFILE = [
    (30e-6, 50e-6, 100e-6, +0.004, +0.30),
    (70e-6, 90e-6, 2e-3, -0.011, +0.031),
    (110e-6, 130e-6, 20e-3, -0.027, -0.052),
    (150e-6, 170e-6, 2e-3, +0.008, +0.074),
    (190e-6, 210e-6, 100e-6, +0.019, -0.40),
]
PLATEAU_ARGS = [
    "--plateau", "30u:50u:100u",
    "--plateau", "70u:90u:2m",
    "--plateau", "110u:130u:20m",
    "--plateau", "150u:170u:2m",
    "--plateau", "190u:210u:100u",
]


def function_waveforms(seed=7):
    """VOUT and i(vimon) settled on each plateau, with ripple of zero mean and transitions between."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-9, 20e-9, size=30000))))
    time = time[time < 220e-6]
    edges = sorted({t for start, end, *_ in PROFILE for t in (start, end)} | {220e-6})
    time = np.unique(np.concatenate((time, edges)))
    vout = np.full(len(time), 0.9)
    imon = np.full(len(time), -1e-6)
    for start, end, load, v_err, m_err in PROFILE:
        inside = (time >= start - 5e-6) & (time <= end + 5e-6)
        # Ripple with whole periods inside the settled window.
        ripple = np.sin(2 * np.pi * (time[inside] - start) / 2e-6)
        vout[inside] = 1.2 * (1 + v_err) + 2e-3 * ripple
        imon[inside] = load / RATIO * (1 + m_err) * (1 + 0.01 * ripple)
    return time, vout, imon


def write_function(folder, vout_name="v(vout)", imon_name="i(vimon)", binary=True):
    time, vout, imon = function_waveforms()
    write_raw(
        folder / "function.raw",
        [("Transient Analysis", [("time", time), (vout_name, vout), (imon_name, imon)])],
        binary=binary,
    )


def test_figures_match_the_built_in_errors():
    time, vout, imon = function_waveforms()
    windows = [(start, end, load) for start, end, load, *_ in PROFILE]
    vout_errors, monitor_errors = plateaus.plateau_figures(time, vout, imon, windows, 1.2, RATIO)
    assert vout_errors == pytest.approx([abs(p[3]) * 100 for p in PROFILE], abs=2e-4)
    assert monitor_errors == pytest.approx([p[4] * 100 for p in PROFILE if p[2] >= 2e-3], abs=2e-4)


def test_monitor_threshold_is_inclusive_at_2ma():
    time, vout, imon = function_waveforms()
    windows = [(70e-6, 90e-6, 2e-3), (70e-6, 90e-6, 1.99e-3)]
    _, monitor_errors = plateaus.plateau_figures(time, vout, imon, windows, 1.2, RATIO)
    assert len(monitor_errors) == 1


def run_cli(args, folder):
    return run_measure("plateaus", args, folder)


@pytest.mark.parametrize("binary", [True, False])
def test_cli_prints_every_plateau_in_order(binary, tmp_path):
    write_function(tmp_path, binary=binary)
    run = run_cli(["--vout", "1.2", "--ratio", "250", *PLATEAU_ARGS], tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    assert [name for name, _ in lines] == ["vout_error_pct"] * 5 + ["monitor_error_pct"] * 3
    values = [float(value) for _, value in lines]
    assert values[:5] == pytest.approx([0.4, 1.1, 2.7, 0.8, 1.9], abs=1e-3)
    assert values[5:] == pytest.approx([3.1, -5.2, 7.4], abs=1e-3)


def test_plateau_outside_the_record_fails(tmp_path, capsys):
    write_function(tmp_path)
    args = ["--vout", "1.2", "--ratio", "250", "--plateau", "200u:230u:2m", "--dir", str(tmp_path)]
    assert plateaus.main(args) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "outside the record" in captured.err


@pytest.mark.parametrize("text", ["30u:50u", "50u:30u:2m", "30u:50u:0", "30u:50u:2x"])
def test_bad_plateau_fails(text):
    with pytest.raises(MeasureError):
        plateaus.parse_plateau(text)


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing-file", "function.raw does not exist"),
        ("truncated", "truncated data"),
        ("missing-vector", "vector 'i(vimon)' not found"),
    ],
)
def test_cli_failures_print_no_figure(damage, message, tmp_path):
    write_function(tmp_path, imon_name="i(vother)" if damage == "missing-vector" else "i(vimon)")
    path = tmp_path / "function.raw"
    if damage == "missing-file":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:-30])
    run = run_cli(["--vout", "1.2", "--ratio", "250", *PLATEAU_ARGS], tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert message in run.stderr


@pytest.mark.parametrize("level, expected", [(1.0, 16.6667), (0.0, 100.0), (1.4, 16.6667)])
def test_low_or_dead_output_is_a_large_error(level, expected):
    time = np.linspace(0, 100e-6, 1001)
    vout = np.full(len(time), 1.2)
    vout[time >= 50e-6] = level
    imon = np.full(len(time), 8e-6)
    vout_errors, _ = plateaus.plateau_figures(time, vout, imon, [(20e-6, 40e-6, 2e-3), (60e-6, 90e-6, 2e-3)], 1.2, RATIO)
    assert vout_errors == pytest.approx([0.0, expected], abs=1e-3)
