# Tests of the model fit and the model bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.raw import MeasureError
from model import fit
from model.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VT = 0.025852


def close(value, expected, tolerance=0.03):
    return abs(value - expected) <= tolerance * abs(expected)


# ---- device and path fits


def test_pmos_fit_recovers_an_ekv_pass():
    vsg, vsd = np.meshgrid(np.linspace(0.5, 1.4, 30), np.linspace(0.3, 2.0, 8))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    current = fit.pmos_current(vsg, vsd, 4e-4, 0.58, 1.35, 0.3, 0.05, VT)
    found = fit.fit_pmos(vsg, vsd, current, VT)
    assert close(found["is"], 4e-4, 0.05)
    assert abs(found["vth"] - 0.58) < 0.01
    assert close(found["n"], 1.35)
    assert close(found["lambda"], 0.05, 0.1)


def test_pmos_fit_rejects_a_negative_current():
    vsg = np.linspace(0.5, 1.4, 20)
    current = fit.pmos_current(vsg, vsg, 4e-4, 0.58, 1.35, 0.0, 0.0, VT)
    current[3] = -current[3]
    with pytest.raises(FitError, match="not positive"):
        fit.fit_pmos(vsg, vsg, current, VT)


def test_diode_fit_recovers_threshold_and_slope():
    vsg = np.linspace(0.4, 1.1, 40)
    current = fit.pmos_current(vsg, vsg, 4e-6, 0.6, 1.4, 0.0, 0.0, VT)
    found = fit.fit_diode(vsg, current, VT)
    assert close(found["is"], 4e-6)
    assert abs(found["vth"] - 0.6) < 0.005
    assert close(found["n"], 1.4)


def test_diode_fit_refuses_nan_and_too_few_points():
    vsg = np.linspace(0.4, 1.1, 40)
    current = fit.pmos_current(vsg, vsg, 4e-6, 0.6, 1.4, 0.0, 0.0, VT)
    current[5] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        fit.fit_diode(vsg, current, VT)
    with pytest.raises(FitError, match="too few"):
        fit.fit_diode(vsg[:4], current[:4] * 0 + 1e-6, VT)


def test_driver_fit_recovers_its_degeneration():
    n1 = np.tile(np.linspace(0.5, 2.3, 60), 2)
    gate = np.repeat([1.0, 1.8], 60)
    current = fit.driver_current(n1, gate, 8e-6, 0.6, 1.25, 0.15, 1200.0, VT)
    found = fit.fit_driver(n1, gate, current, VT)
    assert close(found["r"], 1200.0, 0.05)
    assert abs(found["vth"] - 0.6) < 0.01
    assert close(found["n"], 1.25, 0.05)


def test_driver_current_solves_its_source_node():
    current = fit.driver_current(2.0, 1.5, 8e-6, 0.6, 1.25, 0.0, 1000.0, VT)
    source = current * 1000.0
    vp = (2.0 - 0.6) / 1.25
    direct = 8e-6 * (fit.ekv(vp - source, VT) - fit.ekv(vp - 1.5, VT))
    assert abs(direct - current) < 1e-3 * current


def path_static():
    return {"slope": 0.25e-3, "zone": 0.035, "knee": 0.01, "max": 400e-6, "lambda": 0.3}


def test_bounded_is_zero_inside_its_dead_zone_and_bounded_past_it():
    error = np.array([-0.1, 0.0, 0.0199, 1.0, 10.0])
    current = fit.bounded(error, 1e-3, 0.02, 0.05, 110e-6, 3.0)
    assert np.all(current[:3] == 0)
    assert current[3] < current[4] <= 110e-6


def test_path_static_fit_recovers_dead_zone_slope_and_gate_term():
    error = np.tile(np.linspace(0, 0.3, 150), 3)
    gate = np.repeat([1.8, 1.55, 1.25], 150)
    expected = path_static()
    current = fit.path_target(error, expected)[0] * np.exp(0.3 * (gate - 1.8))
    found = fit.fit_path_static(error, gate, current, 1.8, "path")
    assert close(found["slope"], 0.25e-3)
    assert abs(found["zone"] - 0.035) < 0.002
    assert abs(found["lambda"] - 0.3) < 0.03


def test_path_static_fit_refuses_a_flipped_response():
    error = np.linspace(0, 0.3, 150)
    gate = np.full_like(error, 1.8)
    current = fit.path_target(error, path_static())[0]
    with pytest.raises(FitError):
        fit.fit_path_static(error, gate, current[::-1], 1.8, "path")


def test_deficit_empties_the_input_only_inside_the_dead_zone():
    static = path_static()
    target, deficit = fit.path_target(np.array([0.0, 0.02, 0.05, 0.2]), static)
    assert deficit[0] > deficit[1] > 0
    assert np.all(deficit[2:] == 0) and np.all(target[:2] == 0)


def test_onset_state_charges_at_the_rate_of_its_target():
    time = np.linspace(0, 100e-9, 2001)
    target = np.full_like(time, 10e-6)
    state = fit.onset_state(time, target, np.zeros_like(time), 0.5e-12)
    assert abs(np.interp(50e-9, time, state) - (1 - np.exp(-1))) < 0.01
    assert fit.onset_gate(1.0, 0.05) == pytest.approx(1.0)
    assert fit.onset_gate(0.0, 0.05) < 1e-4


def test_lead_rate_reads_the_slope_of_a_ramp():
    time = np.linspace(0, 200e-9, 2001)
    vsns = 1.2 - 2e6 * np.maximum(time - 50e-9, 0)
    rate = fit.lead_rate(time, vsns, 5e-9)
    assert abs(rate[-1] + 2e6) < 0.01 * 2e6
    assert abs(rate[0]) < 1e-6


def path_ramps(dynamic, direction):
    records = []
    for duration in (150e-9, 300e-9, 600e-9):
        time = np.linspace(0, duration + 200e-9, 600)
        shape = np.clip((time - 50e-9) / duration, 0, 1)
        vsns = 1.2 + direction * 0.3 * shape
        error = 0.15 * shape
        current = fit.path_response(time, error, vsns, path_static(), dynamic, direction)
        records.append((time, error, vsns, current))
    return records


def test_path_dynamics_fit_separates_the_lead_from_the_proportional_part():
    expected = {"lead": 4e-12, "lead_tau": 6e-9, "charge": 0.6e-12, "onset": 0.05, "tau": 3e-9}
    found = fit.fit_path_dynamics(path_ramps(expected, -1), path_static(), -1, "dip ramps")
    assert close(found["lead"], 4e-12, 0.1)
    assert close(found["charge"], 0.6e-12, 0.2)


def test_dip_lead_answers_a_falling_vsns_only():
    dynamic = {"lead": 4e-12, "lead_tau": 6e-9, "charge": 0.6e-12, "onset": 0.05, "tau": 3e-9}
    time = np.linspace(0, 400e-9, 800)
    error = np.full_like(time, 0.02)
    falling = 1.2 - 4e6 * np.maximum(time - 50e-9, 0)
    rising = 1.2 + 4e6 * np.maximum(time - 50e-9, 0)
    assert np.max(fit.path_response(time, error, falling, path_static(), dynamic, -1)) > 5e-6
    assert np.max(fit.path_response(time, error, rising, path_static(), dynamic, -1)) == 0


def test_path_dynamics_fit_needs_two_rates():
    dynamic = {"lead": 4e-12, "lead_tau": 6e-9, "charge": 0.6e-12, "onset": 0.05, "tau": 3e-9}
    records = path_ramps(dynamic, -1)
    with pytest.raises(FitError, match="rate"):
        fit.fit_path_dynamics([records[0], records[0]], path_static(), -1, "dip ramps")
    with pytest.raises(FitError, match="two rates"):
        fit.fit_path_dynamics(records[:1], path_static(), -1, "dip ramps")


def test_lag_follows_a_step_by_its_time_constant():
    time = np.linspace(0, 50e-9, 5001)
    target = np.where(time > 0, 1.0, 0.0)
    response = fit.lagged(time, target, 10e-9)
    assert abs(np.interp(10e-9, time, response) - (1 - np.exp(-1))) < 0.01


def test_lag_refuses_time_that_does_not_advance():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    with pytest.raises(FitError, match="does not increase"):
        fit.lagged(time, np.ones(4), 1e-9)
    kept = fit.increasing(time, np.arange(4.0))
    assert list(kept[1]) == [0.0, 1.0, 3.0]


def compensation_response(frequency, gm, r_out, r_z, c_z, c_n1, tau):
    s = 2j * np.pi * frequency
    branch = r_z + 1 / (s * c_z)
    h_n1 = -gm / (1 + s * tau) / (1 / r_out + s * c_n1 + 1 / branch)
    return h_n1, h_n1 / (s * c_z * branch)


def test_compensation_fit_recovers_a_pole_zero_response():
    frequency = np.logspace(1, 7.7, 140)
    n1, nz = compensation_response(frequency, 13e-6, 3e8, 36e3, 36e-12, 0.13e-12, 5e-9)
    found = fit.fit_compensation(frequency, n1, nz, 36e-12)
    assert close(found["gm"], 13e-6)
    assert close(found["r_out"], 3e8, 0.05)
    assert close(found["r_z"], 36e3)
    assert close(found["c_n1"], 0.13e-12, 0.1)


def test_compensation_fit_refuses_an_inverted_amplifier():
    frequency = np.logspace(1, 7.7, 140)
    n1, nz = compensation_response(frequency, 13e-6, 3e8, 36e3, 36e-12, 0.13e-12, 5e-9)
    with pytest.raises(FitError, match="does not fit"):
        fit.fit_compensation(frequency, -n1, -nz, 36e-12)


def test_supply_fit_recovers_coupling_and_capacitance():
    frequency = np.logspace(1, 9, 161)
    amplifier = {"gm": 13e-6, "r_out": 3e8, "r_z": 36e3, "c_n1": 0.13e-12, "tau": 5e-9}
    feedback, _ = compensation_response(frequency, 13e-6, 3e8, 36e3, 36e-12, 0.13e-12, 5e-9)
    s = 2j * np.pi * frequency
    impedance = 1 / (1 / 3e8 + s * 0.13e-12 + 1 / (36e3 + 1 / (s * 36e-12)))
    supply = -2e-4 * feedback + s * 5e-15 * impedance
    coupling, capacitance = fit.fit_supply(frequency, supply, feedback, amplifier, 36e-12)
    assert close(coupling, -2e-4)
    assert close(capacitance, 5e-15, 0.05)
    with pytest.raises(FitError, match="outside"):
        fit.fit_supply(frequency, -2e-4 * feedback - s * 5e-15 * impedance, feedback, amplifier, 36e-12)


def test_share_fit_recovers_the_feed_ratio_and_its_sign():
    path = np.linspace(1e-6, 60e-6, 50)
    assert close(fit.fit_share(path, 2.0 * path, "dip feed"), 2.0)
    with pytest.raises(FitError, match="against"):
        fit.fit_share(path, -0.25 * path, "release feed")
    with pytest.raises(FitError, match="non-finite"):
        fit.fit_share(path, np.full_like(path, np.nan), "dip feed")


def test_gate_capacitance_fit_recovers_its_rise():
    vsg = np.linspace(0.2, 1.6, 100)
    capacitance = 3e-12 + 2.6e-12 / (1 + np.exp(-(vsg - 0.65) / 0.08))
    found = fit.gate_capacitance(vsg, capacitance)
    assert close(found["base"], 3e-12)
    assert close(found["rise"], 2.6e-12)
    assert abs(found["centre"] - 0.65) < 0.01


def test_sink_fit_recovers_its_cap_ratio():
    error = np.tile(np.linspace(-0.02, 0.2, 100), 3)
    copy = np.repeat([0.5e-6, 2e-6, 8e-6], 100)
    ramp = fit.bounded(error, 0.05, 0.01, 0.03, 1.0, 2.0)
    cap = 300 * copy
    current = ramp / (1 + (ramp / cap) ** 2.0) ** 0.5
    found = fit.fit_sink(error, copy, current)
    assert close(found["ratio"], 300, 0.05)
    assert abs(found["zone"] - 0.01) < 0.003


# ---- decks, logs and model lines


def test_prepare_refuses_a_missing_header(tmp_path):
    with pytest.raises(FitError, match="does not exist"):
        fit.prepare(tmp_path, tmp_path / "nokit.spice", tmp_path / "cells.spice")


def test_check_log_raises_on_an_ngspice_error():
    text = (CASES / "ngspice_error.log").read_text()
    with pytest.raises(FitError, match="Error on line 27"):
        fit.check_log(text, "core.sp")
    fit.check_log("Note: Simulation executed from .control section\n", "core.sp")


def test_thermal_voltage_reads_the_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.8\n")
    assert abs(fit.thermal_voltage(header) - 0.034310) < 1e-5
    header.write_text("* no temperature\n.param vdd=1.8\n")
    with pytest.raises(FitError, match="no .temp"):
        fit.thermal_voltage(header)


def test_compensation_device_is_read_from_the_error_amplifier(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt other A B\nXCZ A B cap_cmim w=1u l=1u\n.ends\n"
        ".subckt error_amp VIN VSS\nXCZ NZ VSS cap_cmim w=155u l=155u\n.ends\n"
    )
    assert fit.compensation_devices(netlist) == "XCZ nz 0 cap_cmim w=155u l=155u"
    netlist.write_text(".subckt error_amp VIN VSS\n.ends\n")
    with pytest.raises(FitError, match="no XCZ"):
        fit.compensation_devices(netlist)


def test_model_lines_carry_every_parameter_and_refuse_nan():
    lines = fit.model_lines({"gm": 1.3e-5, "c_z": 3.6e-11})
    assert lines[0] == f".model {fit.MODEL_NAME} macsel"
    assert "+ gm=1.3e-05" in lines and "+ c_z=3.6e-11" in lines
    assert lines[-1] == f"ndut vin 0 vout vout vref imon {fit.MODEL_NAME}"
    with pytest.raises(FitError, match="not finite"):
        fit.model_lines({"gm": float("nan")})


def test_the_model_compiles(tmp_path):
    osdi = fit.compile_model(tmp_path)
    assert osdi.is_file() and osdi.stat().st_size > 0


def test_model_bench_exits_non_zero_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER is not set" in run.stderr
    assert "undershoot_error_pct" not in run.stdout


def test_fit_error_is_a_measure_error():
    assert issubclass(FitError, MeasureError)
