# Tests of the results table generator

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "results_limits.toml"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_status_in_both_orders(tmp_path, order):
    lines = ["gain,tt a,4.5,%,schematic", "gain,ss b,-9.5,%,schematic",
             "droop,tt a,120,mV,schematic", "droop,ss b,260,mV,schematic",
             "margin,tt a,60,deg,schematic", "margin,ff b,48,deg,schematic"]
    values = write_values(tmp_path / "values.csv", lines[::order])
    text = results_table.table(results_table.read_rows([LIMITS]), results_table.read_values(values), "extracted")
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert all("| extracted |" in line for line in rows.values())
    assert "-9.5 %" in rows["gain"] and "ss b" in rows["gain"] and "| met |" in rows["gain"]
    assert "260 mV" in rows["droop"] and "| missed |" in rows["droop"]
    assert "48 deg" in rows["margin"] and "ff b" in rows["margin"] and "| met |" in rows["margin"]
    assert "not measured" in rows["model"]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="values.csv"):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", ["gain,tt,abc,%,schematic"])
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.read_values(values)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,1\n")
    with pytest.raises(results_table.TableError, match="columns"):
        results_table.read_values(path)


def test_readme_block_is_replaced_once(tmp_path):
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    assert results_table.replace_block(text, "new") == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\ntail\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no markers", "new")


def test_cli_fails_without_output(tmp_path, capsys):
    assert results_table.main(["--run", str(tmp_path / "none.csv"), "schematic", str(LIMITS)]) == 1
    assert capsys.readouterr().out == ""


def test_cli_run_without_config_fails(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv", ["gain,tt a,4.5,%,schematic"])
    assert results_table.main(["--run", str(values), "schematic"]) == 1
    assert "expected VALUES CORE CONFIG" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_datasheet_typical_and_source(tmp_path, order):
    lines = ["gain,tt vdd=1.8,4.5,%,schematic", "gain,tt vdd=3.3,-2.5,%,schematic",
             "gain,ss vdd=1.8,-9.5,%,schematic", "model,tt,12,%,schematic", "model,ff,-3,%,schematic"]
    values = write_values(tmp_path / "values.csv", lines[::order])
    text = results_table.sheet_table(results_table.read_rows([LIMITS]), results_table.read_values(values),
                                     "extracted")
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}
    assert rows["gain"][1] == "-2.5 to 4.5 %"
    assert rows["gain"][2:4] == ["-9.5 %", "ss vdd=1.8"]
    assert rows["gain"][4] == "transistors, core extracted"
    assert rows["model"][1] == "12 %" and rows["model"][2] == "12 %"
    assert rows["model"][4].startswith("model against transistors")
    assert rows["droop"][-1] == "not measured"


def test_datasheet_block_needs_its_own_markers(tmp_path):
    text = f"{results_table.BEGIN}\nold\n{results_table.END}\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_block(text, "new", results_table.SHEET_BEGIN, results_table.SHEET_END)


def write_model_runs(folder, errors):
    for corner, error in errors.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(
            f"model.bench: step\ntransistor_undershoot_mv = 200\nmodel_undershoot_mv = {200 * (1 + error / 100)}\n"
            f"undershoot_error_pct = {error}\n")


def test_model_table_reads_each_corner(tmp_path):
    write_model_runs(tmp_path, {"tt": 2.5, "ss_hot": -12.0})
    lines = results_table.model_table(tmp_path, ["tt", "ss_hot"]).splitlines()
    assert lines[2] == "| tt | 200.0 mV | 205.0 mV | +2.5 % |"
    assert lines[3] == "| ss_hot | 200.0 mV | 176.0 mV | -12.0 % |"


def test_model_table_fails_on_a_missing_corner_or_figure(tmp_path):
    write_model_runs(tmp_path, {"tt": 2.5})
    with pytest.raises(results_table.TableError, match="ss_hot"):
        results_table.model_table(tmp_path, ["tt", "ss_hot"])
    (tmp_path / "tt" / "command.log").write_text("undershoot_error_pct = 2.5\n")
    with pytest.raises(results_table.TableError, match="no transistor_undershoot_mv"):
        results_table.model_table(tmp_path, ["tt"])


def test_model_table_fails_on_a_garbled_figure(tmp_path):
    write_model_runs(tmp_path, {"tt": 2.5})
    (tmp_path / "tt" / "command.log").write_text("transistor_undershoot_mv = nope\n")
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.model_table(tmp_path, ["tt"])
