# Tests of the run-folder helpers behind the plots

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import runs
from measure.raw import MeasureError, write_raw

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "cells_extracted.spice"


def make_run(spec, bench, point, cells=CELLS):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    if cells:
        shutil.copy(cells, folder / "cells.spice")
    return folder


def write_monitor(folder, gain, offset, name="monitor_0.raw"):
    sweep = np.arange(1, 22) * 1e-3
    write_raw(folder / name, [("DC transfer characteristic",
                               [("v-sweep", sweep), ("i(vimon)", gain / 250 * sweep + offset)])])


@pytest.mark.parametrize("changes", [{"vdd": 1.8, "iload": "2m"}, {"iload": "2m", "vdd": 1.8}])
def test_point_names_sort_conditions(changes):
    assert runs.point_name("tt", changes) == "tt_iload_2m_vdd_1.8"


def test_point_names_of_temperature_and_sample():
    assert runs.point_name("ss_cold", {"vdd": 3.3, "temp": -40}) == "ss_cold_temp_-40_vdd_3.3"
    assert runs.point_name("tt", {"vdd": 1.8}, 12) == "tt_vdd_1.8_sample_12"
    assert runs.point_name("ff_hot") == "ff_hot"


def test_run_command_from_the_output_folder(tmp_path):
    assert runs.run_command(tmp_path / "macsel" / "spec") == "signoff run signoff/macsel.toml"
    assert runs.run_command(tmp_path / "macsel.sim.loop+senseloop" / "spec") == \
        "signoff sim signoff/macsel.toml loop senseloop"
    assert runs.run_command(tmp_path / "nokit" / "spec") is None
    assert runs.run_command(tmp_path / "nokit.sim.step" / "spec") is None


def test_netlist_blocks_of_an_extracted_core():
    extracted, schematic = runs.netlist_blocks(CELLS.read_text())
    assert extracted == ("core",)
    assert schematic == ("bias", "divider")
    assert runs.describe_blocks(extracted, schematic) == "core extracted, other blocks schematic"
    assert runs.describe_blocks((), schematic) == "every block schematic"


@pytest.mark.parametrize("text, message", [
    ("* The cells of bench step\n* core, extracted by the project\n", "no .subckt"),
    ("* bias, extracted by the project\n.subckt core A B\n.ends\n", "bias marked extracted"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        runs.netlist_blocks(text)


def test_note_names_run_and_netlist(tmp_path):
    spec = tmp_path / "macsel" / "spec"
    make_run(spec, "step", "tt_vdd_1.8")
    found = runs.Runs([tmp_path / "macsel"])
    folder = found.point("step", "tt", {"vdd": 1.8})
    assert found.note([folder]) == \
        "from signoff run signoff/macsel.toml, core extracted, other blocks schematic"


def test_note_with_two_netlists_fails(tmp_path):
    spec = tmp_path / "macsel" / "spec"
    make_run(spec, "step", "tt_vdd_1.8")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(CELLS.read_text().replace("* core, extracted by the project\n", ""))
    make_run(spec, "step", "tt_vdd_3.3", schematic)
    found = runs.Runs([spec])
    folders = [found.point("step", "tt", {"vdd": vdd}) for vdd in (1.8, 3.3)]
    with pytest.raises(MeasureError, match="different netlists"):
        found.note(folders)


def test_note_without_cells_fails(tmp_path):
    make_run(tmp_path / "macsel" / "spec", "step", "tt_vdd_1.8", cells=None)
    found = runs.Runs([tmp_path / "macsel"])
    with pytest.raises(MeasureError, match="cells.spice does not exist"):
        found.note([found.point("step", "tt", {"vdd": 1.8})])


def test_missing_folder_bench_and_point_fail(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        runs.Runs([tmp_path / "nothing"])
    make_run(tmp_path / "a" / "spec", "step", "tt_vdd_1.8")
    found = runs.Runs([tmp_path / "a"])
    with pytest.raises(MeasureError, match="no run of bench loop"):
        found.point("loop", "tt", {"vdd": 1.8})
    with pytest.raises(MeasureError, match="step has tt_vdd_1.8"):
        found.point("step", "tt", {"vdd": 3.3})


def test_bench_in_two_folders_fails(tmp_path):
    for name in ("a", "b"):
        make_run(tmp_path / name / "spec", "step", "tt_vdd_1.8")
    found = runs.Runs([tmp_path / "a", tmp_path / "b"])
    with pytest.raises(MeasureError, match="more than one folder"):
        found.bench("step")


def test_samples_in_numeric_order(tmp_path):
    spec = tmp_path / "macsel" / "spec"
    for number in (10, 2, 1):
        make_run(spec, "monitor", f"tt_vdd_1.8_sample_{number}")
    make_run(spec, "monitor", "tt_vdd_3.3_sample_1")
    make_run(spec, "monitor", "tt_vdd_1.8")
    found = runs.Runs([spec])
    names = [folder.name for folder in found.samples("monitor", "tt", {"vdd": 1.8})]
    assert names == ["tt_vdd_1.8_sample_1", "tt_vdd_1.8_sample_2", "tt_vdd_1.8_sample_10"]
    with pytest.raises(MeasureError, match="no mismatch sample"):
        found.samples("monitor", "ss_hot", {"vdd": 1.8})


def test_monitor_errors_known_answer(tmp_path):
    write_monitor(tmp_path, 1.03, 0.0)
    write_monitor(tmp_path, 1.0, -2e-6, "monitor_06.raw")
    loads = [2e-3, 20e-3]
    assert runs.monitor_errors(tmp_path, loads) == pytest.approx([3.0, 3.0], abs=1e-9)
    assert runs.monitor_errors(tmp_path, loads, "monitor_06.raw") == pytest.approx([-25.0, -2.5], abs=1e-9)


def test_monitor_errors_of_missing_or_garbled_raw_fail(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        runs.monitor_errors(tmp_path, [2e-3])
    write_monitor(tmp_path, 1.0, 0.0)
    path = tmp_path / "monitor_0.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(MeasureError, match="truncated"):
        runs.monitor_errors(tmp_path, [2e-3])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    curves = [[1.0, -4.0, 2.0], [3.0, 0.5, -1.0], [2.0, 1.0, 0.0]][::order]
    low, high = runs.spread(curves)
    assert list(low) == [1.0, -4.0, -1.0]
    assert list(high) == [3.0, 1.0, 2.0]


@pytest.mark.parametrize("curves, message", [
    ([[1.0, 2.0]], "two curves"),
    ([[1.0, 2.0], [1.0]], "differ in length"),
    ([[1.0, np.nan], [1.0, 2.0]], "non-finite"),
])
def test_bad_spread_fails(curves, message):
    with pytest.raises(MeasureError, match=message):
        runs.spread(curves)
