# Tests of the monitor gain error from DC sweeps

import re
from pathlib import Path

import numpy as np
import pytest
from cli import run_measure, run_ngspice

from measure import monitor
from measure.raw import MeasureError, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)
LOADS = [2e-3, 5e-3, 10e-3, 20e-3]


def imon_model(load, gain, offset):
    """A monitor whose output is linear in the load: gain * load + offset."""
    return gain * np.asarray(load) + offset


def write_sweeps(folder, sweep_name="i(i-sweep)", sweep=None, binary=True, imon_name="i(vimon)"):
    sweep = np.arange(0, 26) * 1e-3 if sweep is None else sweep
    files = {
        "monitor_0.raw": imon_model(sweep, 1.03 / 250, 0.0),
        "monitor_06.raw": imon_model(sweep, 0.97 / 250, -2e-6),
    }
    for name, imon in files.items():
        write_raw(
            folder / name,
            [
                (
                    "DC transfer characteristic",
                    [(sweep_name, sweep), ("v(vout)", 1.2 - 0 * sweep), (imon_name, imon)],
                )
            ],
            binary=binary,
        )


def expected_errors():
    loads = np.array(LOADS)
    first = (imon_model(loads, 1.03 / 250, 0.0) * 250 / loads - 1) * 100
    second = (imon_model(loads, 0.97 / 250, -2e-6) * 250 / loads - 1) * 100
    return list(first) + list(second)


def test_gain_errors_are_signed_and_exact():
    sweep = np.linspace(0, 25e-3, 26)
    errors = monitor.gain_errors(sweep, imon_model(sweep, 1.03 / 250, 0.0), LOADS, 250)
    assert errors == pytest.approx([3.0] * 4, abs=1e-9)
    errors = monitor.gain_errors(sweep, imon_model(sweep, 0.97 / 250, -2e-6), LOADS, 250)
    assert errors == pytest.approx([-3 - 25, -3 - 10, -3 - 5, -3 - 2.5], abs=1e-9)


def test_loads_between_sweep_points_are_interpolated():
    sweep = np.linspace(0, 25e-3, 6)
    errors = monitor.gain_errors(sweep, imon_model(sweep, 1.0 / 250, 1e-6), [2e-3, 7.5e-3], 250)
    assert errors == pytest.approx([12.5, 100 / 30], rel=1e-9)


def test_decreasing_sweep_is_accepted():
    sweep = np.linspace(25e-3, 0, 26)
    errors = monitor.gain_errors(sweep, imon_model(sweep, 1.05 / 250, 0.0), LOADS, 250)
    assert errors == pytest.approx([5.0] * 4, abs=1e-9)


def test_load_outside_the_sweep_fails():
    sweep = np.linspace(0, 10e-3, 11)
    with pytest.raises(MeasureError, match="outside the sweep"):
        monitor.gain_errors(sweep, imon_model(sweep, 1 / 250, 0), [20e-3], 250)


def run_cli(args, folder):
    return run_measure("monitor", args, folder)


@pytest.mark.parametrize(
    "sweep_name, binary", [("i(i-sweep)", True), ("v-sweep", False), ("i-sweep", True)]
)
def test_cli_prints_both_files_in_order(sweep_name, binary, tmp_path, capsys, monkeypatch):
    write_sweeps(tmp_path, sweep_name=sweep_name, binary=binary)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert monitor.main(["--ratio", "250", "--loads", "2m,5m,10m,20m"]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in lines] == ["gain_error_pct"] * 8
    assert [float(v) for _, v in lines] == pytest.approx(expected_errors(), abs=1e-3)


def test_ngspice_sweep(tmp_path):
    # Mirror gain 0.0042 of the load plus 1.2 uA through Rout; 1 uA leaks
    # into 600k when the IMON pin sits at 0.6 V.
    run_ngspice(CASES / "monitor_sweep.cir", tmp_path)
    cli = run_cli(["--ratio", "250", "--loads", "2m,5m,10m,20m"], tmp_path)
    assert cli.returncode == 0, cli.stderr
    values = [float(line.split(" = ")[1]) for line in cli.stdout.splitlines()]
    loads = np.array(LOADS)
    first = (0.0042 * (loads + 1.2e-6) * 250 / loads - 1) * 100
    second = ((0.0042 * (loads + 1.2e-6) - 1e-6) * 250 / loads - 1) * 100
    assert values == pytest.approx(list(first) + list(second), abs=1e-3)


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing-file", "monitor_06.raw does not exist"),
        ("truncated", "truncated data"),
        ("missing-vector", "vector 'i(vimon)' not found"),
        ("outside", "outside the sweep"),
    ],
)
def test_cli_failures_print_no_figure(damage, message, tmp_path):
    sweep = np.arange(0, 16) * 1e-3 if damage == "outside" else None
    write_sweeps(
        tmp_path,
        sweep=sweep,
        imon_name="i(vmon)" if damage == "missing-vector" else "i(vimon)",
    )
    if damage == "missing-file":
        (tmp_path / "monitor_06.raw").unlink()
    elif damage == "truncated":
        path = tmp_path / "monitor_06.raw"
        path.write_bytes(path.read_bytes()[:-24])
    run = run_cli(["--ratio", "250", "--loads", "2m,5m,10m,20m"], tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert message in run.stderr
