# Tests of the monitor spread record and its page

import sys
from pathlib import Path

import numpy as np
import pytest

from measure.raw import MeasureError
from records.spread import GROUPS, LOADS, group_netlist, probed_top

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spread  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "spread_cells.spice").read_text()


def switched_off(netlist):
    return sorted(line.split()[0] + "/" + cell for cell, line in lines_by_cell(netlist) if line.endswith("mm_ok=0"))


def lines_by_cell(netlist):
    cell = None
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
        elif line.strip():
            yield cell, line


@pytest.mark.parametrize(
    "group, kept",
    [("all", 9), ("pass", 2), ("sense", 1), ("equalizer", 3), ("nmos_mirror", 1), ("pmos_mirror", 1), ("other", 1)],
)
def test_each_group_keeps_its_own_devices(group, kept):
    netlist, count = group_netlist(CELLS, group)
    assert count == kept
    assert len(switched_off(netlist)) == 9 - kept


def test_pass_group_holds_both_drain_orders_and_joins_continuations():
    netlist, _ = group_netlist(CELLS, "pass")
    off = switched_off(netlist)
    assert "XP0/core" not in off and "XP1/core" not in off
    assert "XS0/core" in off and "XP1/monitor_mirror" in off
    assert "XP1 VIN GATE VOUT VIN sg13_hv_pmos w=300u l=0.5u" in netlist


def test_project_parts_are_never_given_the_kit_switch():
    netlist, _ = group_netlist(CELLS, "sense")
    assert "XCFB VFB VSS cparasitic c=10f\n" in netlist


def test_top_level_probes_every_supply_and_the_sink():
    lines, probes = probed_top()
    assert "release_sink" in probes and "core" in probes
    assert "vsink vout vout_sink 0" in lines
    sink = [line for line in lines if line.split()[-1] == "release_sink"][0]
    assert "vout_sink" in sink.split() and "vout" not in sink.split()


def figures(errors, pin_offset=0.1):
    table = {}
    for group in ("all", *GROUPS):
        for load, _ in LOADS:
            table[f"error_{group}_{load}"] = [errors, errors + pin_offset]
    table["sink_ua_rest"] = [0.0]
    return table


def test_sigma_is_taken_over_samples_and_pins():
    runs = [("a", 1, 3.3, figures(1.0)), ("b", 2, 3.3, figures(3.0))]
    mean, sigma = spread.spread_table(runs)["sense"]["2m"]
    data = np.array([1.0, 1.1, 3.0, 3.1])
    assert mean == pytest.approx(data.mean())
    assert sigma == pytest.approx(data.std(ddof=1))


def test_worst_error_is_found_in_either_order():
    low, high = figures(-7.0), figures(2.0)
    for runs in ([("a", 1, 3.3, low), ("b", 2, 3.3, high)], [("b", 2, 3.3, high), ("a", 1, 3.3, low)]):
        assert spread.worst_error(runs)[:2] == (-7.0, "a")


def test_a_missing_figure_fails():
    broken = figures(1.0)
    del broken["error_pass_20m"]
    with pytest.raises(MeasureError, match="error_pass_20m"):
        spread.spread_table([("a", 1, 3.3, figures(1.0)), ("b", 2, 3.3, broken)])


def test_failed_or_unknown_runs_fail(tmp_path):
    (tmp_path / "tt_vdd_3.3_sample_1").mkdir()
    (tmp_path / "tt_vdd_3.3_sample_1" / "command.log").write_text("records.spread: error: ngspice failed\n")
    with pytest.raises(MeasureError, match="failed"):
        spread.read_runs(tmp_path)
    (tmp_path / "tt_vdd_3.3_sample_1" / "command.log").write_text("error_all_2m = 1\n")
    (tmp_path / "notes").mkdir()
    with pytest.raises(MeasureError, match="not a sample run folder"):
        spread.read_runs(tmp_path)
    with pytest.raises(MeasureError, match="does not exist"):
        spread.read_runs(tmp_path / "missing")
