# gm/ID table and lookup tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import e as CHARGE, k as BOLTZMANN
from scipy.optimize import brentq

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE
SLOPE = 1.3
THRESHOLD = 0.5
SPECIFIC_CURRENT = 1e-6
GATE_CAP = 1e-14
VGS = np.round(np.arange(0, 1.8 + 1e-9, 0.01), 6)


def ekv_current(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL_VOLTAGE)
    return SPECIFIC_CURRENT * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL_VOLTAGE)
    return 1 / (1 + np.exp(-x)) / (SLOPE * THERMAL_VOLTAGE * np.log1p(np.exp(x)))


def synthetic_columns(leakage=0.0):
    current = ekv_current(VGS) + leakage
    gm = ekv_gm_id(VGS) * ekv_current(VGS)
    gds = gm / (10 + 100 * VGS)
    return gmid.table_columns(VGS, current, gm, gds, np.full(VGS.size, GATE_CAP), np.full(VGS.size, THRESHOLD))


def write_synthetic(folder, columns, device="nmos", length=1.0, corner="tt", vds=0.6):
    path = folder / gmid.table_name(device, length, corner, vds)
    gmid.write_table(path, columns)
    return path


def expected_point(gm_id):
    vgs = brentq(lambda v: ekv_gm_id(v) - gm_id, 0.0, 1.8, xtol=1e-12)
    return vgs, ekv_current(vgs) / gmid.WIDTH_UM


# Check gm/ID from the I-V curve

def test_exponential_gives_inverse_slope_factor():
    current = 1e-12 * np.exp(VGS / (SLOPE * THERMAL_VOLTAGE))
    ratio = gmid.gm_over_id(VGS, current)
    assert np.allclose(ratio, 1 / (SLOPE * THERMAL_VOLTAGE), rtol=0.01)


def test_square_law_gives_two_over_overdrive():
    overdrive = VGS - THRESHOLD
    strong = overdrive > 0.1
    current = np.where(overdrive > 0, 1e-4 * np.clip(overdrive, 0, None) ** 2, 1e-20)
    ratio = gmid.gm_over_id(VGS, current)
    assert np.allclose(ratio[strong], 2 / overdrive[strong], rtol=0.01)


def test_table_columns_use_magnitudes():
    vgs = -np.array([0.5, 0.6, 0.7])
    current = -np.array([1e-7, 1e-6, 4e-6])
    gm = -np.array([2e-6, 1.5e-5, 4e-5])
    gds = np.array([1e-8, 1e-7, 4e-7])
    cgg = np.array([1e-14, 2e-14, 2e-14])
    columns = gmid.table_columns(vgs, current, gm, gds, cgg, -np.full(3, 0.6), width_um=10)
    assert np.allclose(columns["vgs"], [0.5, 0.6, 0.7])
    assert np.allclose(columns["id"], [1e-7, 1e-6, 4e-6])
    assert np.allclose(columns["gm_id"], [20, 15, 10])
    assert np.allclose(columns["id_w"], [1e-8, 1e-7, 4e-7])
    assert np.allclose(columns["gm_gds"], [200, 150, 100])
    assert np.allclose(columns["ft_hz"], np.array([2e-6, 1.5e-5, 4e-5]) / (2 * math.pi * cgg))
    assert np.allclose(columns["vth"], 0.6)


# Check the lookup on a synthetic table

@pytest.mark.parametrize("gm_id", [25, 20, 15, 10, 5])
def test_lookup_matches_model(tmp_path, gm_id):
    write_synthetic(tmp_path, synthetic_columns())
    point = gmid.lookup("nmos", 1, gm_id, table_dir=tmp_path)
    vgs, id_w = expected_point(gm_id)
    assert point["vgs"] == pytest.approx(vgs, abs=2e-3)
    assert point["id_w"] == pytest.approx(id_w, rel=0.01)
    assert point["gm_gds"] == pytest.approx(10 + 100 * vgs, rel=0.01)
    assert point["ft_hz"] == pytest.approx(gm_id * id_w * gmid.WIDTH_UM / (2 * math.pi * GATE_CAP), rel=0.01)


def test_lookup_skips_leakage_branch(tmp_path):
    columns = synthetic_columns(leakage=1e-9)
    assert columns["gm_id"][0] < 15 < columns["gm_id"].max()
    write_synthetic(tmp_path, columns)
    point = gmid.lookup("nmos", 1, 15, table_dir=tmp_path)
    vgs, id_w = expected_point(15)
    assert point["vgs"] == pytest.approx(vgs, abs=5e-3)
    assert point["id_w"] == pytest.approx(id_w, rel=0.02)


def test_size_divides_current_by_density(tmp_path):
    write_synthetic(tmp_path, synthetic_columns(), device="pmos", length=2.0, corner="ss-40", vds=0.2)
    point = gmid.size("sg13_hv_pmos", 2, 12, 2e-6, corner="ss-40", vds=0.2, table_dir=tmp_path)
    _, id_w = expected_point(12)
    assert point["w_um"] == pytest.approx(2e-6 / id_w, rel=0.01)
    assert point["gm"] == pytest.approx(24e-6)


def test_lookup_outside_range(tmp_path):
    write_synthetic(tmp_path, synthetic_columns())
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("nmos", 1, 40, table_dir=tmp_path)


# Check broken tables and kit

def test_nan_in_table(tmp_path):
    path = write_synthetic(tmp_path, synthetic_columns())
    lines = path.read_text().splitlines()
    fields = lines[50].split(",")
    fields[3] = "nan"
    lines[50] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError, match="column gds is not finite at row 50"):
        gmid.lookup("nmos", 1, 15, table_dir=tmp_path)


def test_missing_column(tmp_path):
    columns = synthetic_columns()
    path = tmp_path / gmid.table_name("nmos", 1.0, "tt", 0.6)
    names = [name for name in gmid.COLUMNS if name != "gm_gds"]
    np.savetxt(path, np.column_stack([columns[name] for name in names]),
               delimiter=",", header=",".join(names), comments="")
    with pytest.raises(gmid.GmidError, match="missing column.*gm_gds"):
        gmid.lookup("nmos", 1, 15, table_dir=tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.lookup("nmos", 1, 15, table_dir=tmp_path)
    with pytest.raises(gmid.GmidError, match="no table for L 0.7 um"):
        gmid.lookup("nmos", 0.7, 15, table_dir=tmp_path)


def test_missing_vector(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v-sweep"] + [f"@n.x1.nsg13_hv_nmos[{name}]" for name in gmid.PARAMETERS if name != "gds"]
    np.savetxt(path, np.ones((181, len(names))), header=" ".join(names), comments="")
    with pytest.raises(gmid.GmidError, match=r"missing vector.*\[gds\]"):
        gmid.parse_sweep(path, "nmos")


def test_wrong_kit(tmp_path):
    with pytest.raises(gmid.GmidError, match="kit incomplete"):
        gmid.kit_paths(tmp_path / "nokit")


def test_unknown_device():
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.lookup("npn", 1, 15)
