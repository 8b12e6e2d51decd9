# Tests of the record plumbing: load profile, bench lines and run folders

from pathlib import Path

import numpy as np
import pytest

from measure.raw import MeasureError
from records import load
from records.run import bench_circuit, replace_line
from records.runs import Run, find_runs, read_log

ROOT = Path(__file__).resolve().parents[1]


def test_profile_covers_the_load_range_with_one_microsecond_edges():
    pairs = load.points()
    times = np.array([time for time, _ in pairs])
    loads = np.array([level for _, level in pairs])
    assert np.all(np.diff(times) > 0)
    assert loads.min() == pytest.approx(0.1e-3) and loads.max() == pytest.approx(20e-3)
    assert times[-1] == pytest.approx(load.STOP)
    steps = [(times[k + 1] - times[k]) for k in range(len(pairs) - 1) if loads[k + 1] != loads[k]]
    assert len(steps) == len(load.changes())
    assert np.allclose(steps, 1e-6)


def test_window_starts_idle_and_holds_the_burst():
    start, stop = load.WINDOW
    pairs = load.points(start, stop)
    assert pairs[0] == (0.0, load.IDLE)
    assert pairs[-1] == (pytest.approx(stop - start), load.IDLE)
    assert max(level for _, level in pairs) == pytest.approx(20e-3)
    assert [level for _, _, level in load.plateaus(start, stop)] == [load.IDLE, 20e-3, load.IDLE]


def test_level_and_window_on_an_edge_fail():
    with pytest.raises(ValueError):
        load.level_at(300.5e-6)
    with pytest.raises(ValueError):
        load.points(300e-6, 460e-6)


def test_bench_lines_come_from_the_deck():
    lines = bench_circuit(ROOT / "benches/psrr.sp")
    assert any(line.startswith("xdut ") for line in lines)
    assert not any(line.lstrip().startswith((".", "*")) for line in lines)
    swapped = replace_line(lines, "xdut", ["xmodel a b", ".model m x"])
    assert len(swapped) == len(lines) + 1 and "xmodel a b" in swapped


def test_missing_or_doubled_element_fails(tmp_path):
    lines = bench_circuit(ROOT / "benches/step.sp")
    with pytest.raises(MeasureError):
        replace_line(lines, "xmissing", [])
    with pytest.raises(MeasureError):
        replace_line(lines + [lines[0]], lines[0].split()[0], [])
    deck = tmp_path / "open.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(MeasureError):
        bench_circuit(deck)


def write_run(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "command.log").write_text(text)
    return folder


def test_figures_of_a_passed_run(tmp_path):
    folder = write_run(
        tmp_path,
        "ss_hot_vdd_1.8",
        "records.psrr:  3 s: simulating\nmodel_psrr_1k_db = 48.5\nimon_ua = 0.4\nimon_ua = 80\nrecords.psrr:  9 s: done\n",
    )
    run = Run("psrr_record", folder)
    assert (run.corner, run.vdd, run.failed, run.seconds) == ("ss_hot", 1.8, False, 9)
    assert run.figure("model_psrr_1k_db") == 48.5
    assert run.figures["imon_ua"] == [0.4, 80.0]
    with pytest.raises(MeasureError):
        run.figure("imon_ua")
    with pytest.raises(MeasureError):
        run.figure("absent_db")


def test_failed_runs_carry_their_reason(tmp_path):
    figures, error, seconds = read_log(tmp_path / "command.log")
    assert figures == {} and "missing" in error and seconds is None
    folder = write_run(tmp_path, "tt_vdd_3.3", "x_db = 1\nrecords.profile: error: ngspice failed on a.sp\n")
    run = Run("profile_record", folder)
    assert run.failed and run.error == "ngspice failed on a.sp" and run.figures == {}
    folder = write_run(tmp_path, "tt_vdd_1.8", "Traceback (most recent call last):\nImportError: no fit\n")
    assert "ImportError: no fit" in Run("profile_record", folder).error


def test_garbled_figure_or_folder_fails(tmp_path):
    folder = write_run(tmp_path, "tt_vdd_1.8", "model_psrr_1k_db = 4o.5\n")
    with pytest.raises(MeasureError):
        Run("psrr_record", folder)
    folder = write_run(tmp_path, "tt_1.8", "x = 1\n")
    with pytest.raises(MeasureError):
        Run("psrr_record", folder)


def test_runs_are_found_by_config_and_bench(tmp_path):
    assert find_runs(tmp_path, "macsel_records", "psrr_record") == []
    bench = tmp_path / "macsel_records.sim.psrr_record" / "spec" / "psrr_record"
    bench.mkdir(parents=True)
    for name in ("ss_hot_vdd_1.8", "tt_vdd_3.3", "tt_vdd_1.8"):
        (bench / name).mkdir()
        (bench / name / "command.log").write_text("a_db = 1\n")
    runs = find_runs(tmp_path, "macsel_records", "psrr_record")
    assert [(run.corner, run.vdd) for run in runs] == [("tt", 1.8), ("tt", 3.3), ("ss_hot", 1.8)]
