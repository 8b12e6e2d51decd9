# Tests of the Middlebrook loop-gain figures

import re
from pathlib import Path

import numpy as np
import pytest
from cli import run_measure, run_ngspice
from scipy.optimize import brentq

from measure import loop
from measure.raw import MeasureError, read_raw, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.M)


# Loop models: each returns (T(f), unwrapped phase of T in degrees) exactly.

def single_pole(fp):
    return lambda f: (1.0 / (1.0 + 1j * f / fp), -np.degrees(np.arctan(f / fp)))


def resonance(f0, zeta):
    def factor(f):
        den = f0**2 - f**2 + 2j * zeta * f0 * f
        return f0**2 / den, -np.degrees(np.arctan2(2 * zeta * f0 * f, f0**2 - f**2))

    return factor


def notch(f0, zeta_zero, zeta_pole):
    def factor(f):
        num = f0**2 - f**2 + 2j * zeta_zero * f0 * f
        den = f0**2 - f**2 + 2j * zeta_pole * f0 * f
        phase = np.arctan2(2 * zeta_zero * f0 * f, f0**2 - f**2) - np.arctan2(
            2 * zeta_pole * f0 * f, f0**2 - f**2
        )
        return num / den, np.degrees(phase)

    return factor


def product(gain, *factors):
    def loop_gain(f):
        f = np.asarray(f, dtype=float)
        t = np.full(f.shape, complex(gain))
        phase = np.zeros(f.shape)
        for factor in factors:
            value, angle = factor(f)
            t = t * value
            phase = phase + angle
        return t, phase

    return loop_gain


def true_figures(loop_gain, fmin, fmax):
    """dc gain, worst downward crossover and its margin from the exact T(f)."""
    logf = np.linspace(np.log10(fmin), np.log10(fmax), 200001)
    db = 20 * np.log10(np.abs(loop_gain(10**logf)[0]))
    db_at = lambda x: 20 * np.log10(np.abs(loop_gain(np.array([10**x]))[0][0]))
    crossings = []
    for i in np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]:
        x = brentq(db_at, logf[i], logf[i + 1], xtol=1e-14)
        phase = loop_gain(np.array([10**x]))[1][0]
        crossings.append((180.0 + phase, 10**x))
    margin, f_c = min(crossings)
    return {"dc_gain_db": db[0], "phase_margin_deg": margin, "crossover_hz": f_c}, crossings


def solve_injections(a, zd, zl):
    """Solve both injection circuits by modified nodal analysis.

    Nodes X (amplifier output), D, L; an ideal amplifier sets v(X) = -A v(L);
    Zd joins X to D, Zl joins L to ground; Vinj has plus node L and minus
    node D; Iinj drives current from ground into L. Branch currents follow
    the SPICE convention (into the plus node, through the source).
    Returns v(D), v(L) of the voltage run and i(vinj) of the current run.
    """
    n = len(a)
    x, d, l, ie, iv = range(5)
    m = np.zeros((n, 5, 5), dtype=complex)
    yd, yl = 1.0 / zd, 1.0 / zl
    m[:, x, x] += yd
    m[:, x, d] -= yd
    m[:, d, x] -= yd
    m[:, d, d] += yd
    m[:, l, l] += yl
    m[:, x, ie] += 1.0
    m[:, ie, x] = 1.0
    m[:, ie, l] = a
    m[:, l, iv] += 1.0
    m[:, d, iv] -= 1.0
    m[:, iv, l] = 1.0
    m[:, iv, d] = -1.0

    def solve(vinj, iinj):
        b = np.zeros((n, 5), dtype=complex)
        b[:, iv] = vinj
        b[:, l] += iinj
        return np.linalg.solve(m, b[..., None])[..., 0]

    voltage_run = solve(1.0, 0.0)
    current_run = solve(0.0, 1.0)
    return voltage_run[:, d], voltage_run[:, l], current_run[:, iv]


def write_loop_files(folder, freq, v_d, v_l, i_inj, driver="vout", load="vsns", binary=True):
    write_raw(
        folder / "loop_v.raw",
        [("AC Analysis", [("frequency", freq + 0j), (f"v({driver})", v_d), (f"v({load})", v_l)])],
        binary=binary,
    )
    write_raw(
        folder / "loop_i.raw",
        [("AC Analysis", [("frequency", freq + 0j), ("i(vinj)", i_inj)])],
        binary=binary,
    )


def run_cli(args, folder):
    return run_measure("loop", args, folder)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


FREQ = np.logspace(0, 8, 8 * 100 + 1)

# Physical loop: amplifier 1000 with poles at 1 kHz and 20 MHz, driver
# resistance Rd, load Rl || Cl. The last two cases load the loop so heavily
# that T_v alone misses the phase margin by tens of degrees.
PHYSICAL = [
    pytest.param(1.0, 10e3, 10e-12, id="light-loading"),
    pytest.param(5e3, 10e3, 100e-12, id="heavy-loading"),
    pytest.param(20e3, 5e3, 200e-12, id="heavier-loading"),
]


def physical(rd, rl, cl):
    def loop_gain(f):
        s = 2j * np.pi * f
        a = 1000.0 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 20e6)))
        zd = rd + 0 * s
        zl = 1.0 / (1.0 / rl + s * cl)
        return a, zd, zl

    return loop_gain


@pytest.mark.parametrize("rd, rl, cl", PHYSICAL)
def test_extractor_returns_the_built_in_loop_gain(rd, rl, cl):
    a, zd, zl = physical(rd, rl, cl)(FREQ)
    exact = a * zl / (zl + zd)
    v_d, v_l, i_inj = solve_injections(a, zd, zl)
    t_v = loop.voltage_loop_gain(v_d, v_l)
    t_i = loop.current_loop_gain(i_inj)
    t = loop.combine(t_v, t_i)
    assert np.allclose(t, exact, rtol=1e-9, atol=0)
    # Each single injection carries its own loading error.
    assert np.allclose(t_v, exact * (1 + zd / zl) + zd / zl, rtol=1e-9, atol=0)
    # 1 - i(vinj) cancels when Zd is small, so T_i is compared less tightly.
    assert np.allclose(t_i, exact * (1 + zl / zd) + zl / zd, rtol=1e-6, atol=0)


def physical_exact(rd, rl, cl):
    """The same loop gain A Zl / (Zl + Zd) as a product of poles."""
    k = 1.0 + rd / rl
    return product(
        1000.0 / k,
        single_pole(1e3),
        single_pole(20e6),
        single_pole(k / (2 * np.pi * rd * cl)),
    )


@pytest.mark.parametrize("rd, rl, cl", PHYSICAL)
def test_figures_of_a_loaded_loop(rd, rl, cl, tmp_path):
    gain = physical_exact(rd, rl, cl)
    a, zd, zl = physical(rd, rl, cl)(FREQ)
    assert np.allclose(gain(FREQ)[0], a * zl / (zl + zd), rtol=1e-12, atol=0)
    expected, _ = true_figures(gain, FREQ[0], FREQ[-1])
    v_d, v_l, i_inj = solve_injections(a, zd, zl)
    write_loop_files(tmp_path, FREQ, v_d, v_l, i_inj)
    figures = loop.measure(tmp_path, "vout", "vsns")
    assert figures["dc_gain_db"] == pytest.approx(expected["dc_gain_db"], abs=1e-6)
    assert figures["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.05)
    # T_v alone is close under light loading only; under heavy loading it
    # misses the margin or finds no crossover at all.
    try:
        t_v_only = loop.loop_figures(FREQ, loop.voltage_loop_gain(v_d, v_l))
        error = abs(t_v_only["phase_margin_deg"] - expected["phase_margin_deg"])
    except MeasureError:
        error = np.inf
    if rd > 100:
        assert error > 20
    else:
        assert error < 0.5


def test_phase_margin_near_45_degrees_is_exact(tmp_path):
    # Two-pole loop with a known closed form: T = A0 / ((1 + s/p1)(1 + s/p2)).
    a0, f1, f2 = 1e4, 10.0, 1e5
    gain = product(a0, single_pole(f1), single_pole(f2))
    expected, _ = true_figures(gain, FREQ[0], FREQ[-1])
    # |T| = 1 solves (1 + x^2/f1^2)(1 + x^2/f2^2) = a0^2 in x^2.
    b = f1**2 + f2**2
    x2 = (-b + np.sqrt(b**2 + 4 * (a0**2 - 1) * f1**2 * f2**2)) / 2
    f_c = np.sqrt(x2)
    margin = 180 - np.degrees(np.arctan(f_c / f1) + np.arctan(f_c / f2))
    assert expected["crossover_hz"] == pytest.approx(f_c, rel=1e-9)
    assert expected["phase_margin_deg"] == pytest.approx(margin, abs=1e-6)
    t, _ = gain(FREQ)
    zd = 3e3 + 0 * FREQ
    zl = 1.0 / (1.0 / 4e3 + 2j * np.pi * FREQ * 50e-12)
    a = t * (1 + zd / zl)
    write_loop_files(tmp_path, FREQ, *solve_injections(a, zd, zl))
    figures = loop.measure(tmp_path, "vout", "vsns")
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(t[0])), abs=1e-9)
    assert figures["crossover_hz"] == pytest.approx(f_c, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert 50 < margin < 55


MULTI = [
    # A resonance lifts |T| above 1 again; the last crossing, past -180 deg, is worst.
    pytest.param(product(1000.0, single_pole(100.0), resonance(1e6, 0.03)), 1, id="last-worst"),
    # A notch dips |T| below 1 early with a large lag; the first crossing is worst.
    pytest.param(product(1000.0, single_pole(100.0), notch(2e4, 0.01, 0.5)), 0, id="first-worst"),
]


@pytest.mark.parametrize("gain, worst", MULTI)
def test_several_crossings_report_the_smallest_margin(gain, worst, tmp_path):
    freq = np.logspace(0, 8, 8 * 400 + 1)
    expected, crossings = true_figures(gain, freq[0], freq[-1])
    assert len(crossings) == 2
    margins = [m for m, _ in crossings]
    assert int(np.argmin(margins)) == worst
    assert max(margins) - min(margins) > 30
    t, _ = gain(freq)
    zd = 2e3 + 0 * freq
    zl = 1.0 / (1.0 / 8e3 + 2j * np.pi * freq * 20e-12)
    a = t * (1 + zd / zl)
    write_loop_files(tmp_path, freq, *solve_injections(a, zd, zl), binary=False)
    figures = loop.measure(tmp_path, "vout", "vsns")
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.5)
    assert figures["crossover_hz"] == pytest.approx(expected["crossover_hz"], rel=2e-3)


def test_crossover_is_interpolated_in_log_frequency():
    # An integrator's |T| is a straight line in log-log, so interpolating in
    # log frequency finds its crossover exactly even on a sparse grid.
    freq = np.logspace(0, 8, 17)
    t = 2e5 / (1j * freq)
    figures = loop.loop_figures(freq, t)
    assert figures["crossover_hz"] == pytest.approx(2e5, rel=1e-9)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=1e-9)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(2e5), abs=1e-9)


def test_phase_is_unwrapped_past_minus_180():
    # Three coincident poles: the phase passes -180 deg before the crossover.
    freq = np.logspace(0, 7, 701)
    gain = product(1000.0, single_pole(1e3), single_pole(1e3), single_pole(1e3))
    t, phase = gain(freq)
    expected, _ = true_figures(gain, freq[0], freq[-1])
    figures = loop.loop_figures(freq, t)
    assert expected["phase_margin_deg"] < -50
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.1)


def test_gain_below_one_at_the_lowest_frequency_fails():
    freq = np.logspace(0, 6, 61)
    t, _ = product(0.5, single_pole(1e3))(freq)
    with pytest.raises(MeasureError, match="not above 1"):
        loop.loop_figures(freq, t)


def test_gain_never_reaching_one_fails():
    freq = np.logspace(0, 3, 31)
    t, _ = product(1e4, single_pole(1e3))(freq)
    with pytest.raises(MeasureError, match="never falls to 1"):
        loop.loop_figures(freq, t)


def test_positive_feedback_fails():
    freq = np.logspace(0, 6, 61)
    t, _ = product(-1000.0, single_pole(1e2))(freq)
    with pytest.raises(MeasureError, match="not near 0"):
        loop.loop_figures(freq, t)


def test_swapped_driver_and_load_fails(tmp_path):
    a, zd, zl = physical(5e3, 10e3, 100e-12)(FREQ)
    write_loop_files(tmp_path, FREQ, *solve_injections(a, zd, zl))
    with pytest.raises(MeasureError):
        loop.measure(tmp_path, "vsns", "vout")


def test_frequency_grids_must_match(tmp_path):
    a, zd, zl = physical(5e3, 10e3, 100e-12)(FREQ)
    v_d, v_l, i_inj = solve_injections(a, zd, zl)
    write_loop_files(tmp_path, FREQ, v_d, v_l, i_inj)
    write_raw(
        tmp_path / "loop_i.raw",
        [("AC Analysis", [("frequency", 1.01 * FREQ + 0j), ("i(vinj)", i_inj)])],
    )
    with pytest.raises(MeasureError, match="frequency grid"):
        loop.measure(tmp_path, "vout", "vsns")


def test_cli_prints_the_three_figures(tmp_path):
    a, zd, zl = physical(5e3, 10e3, 100e-12)(FREQ)
    write_loop_files(tmp_path, FREQ, *solve_injections(a, zd, zl))
    expected = loop.measure(tmp_path, "vout", "vsns")
    run = run_cli(["--driver", "vout", "--load", "vsns"], tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "dc_gain_db",
        "phase_margin_deg",
        "crossover_hz",
    ]
    figures = parse_figures(run.stdout)
    for name in loop.FIGURES:
        assert figures[name][0] == pytest.approx(expected[name], rel=1e-5)


def test_cli_only_prefix_and_dir(tmp_path, capsys, monkeypatch):
    a, zd, zl = physical(5e3, 10e3, 100e-12)(FREQ)
    write_loop_files(tmp_path, FREQ, *solve_injections(a, zd, zl), driver="eqo", load="eqg")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = ["--driver", "eqo", "--load", "eqg", "--dir", str(tmp_path)]
    assert loop.main(args + ["--only", "phase_margin_deg"]) == 0
    out = capsys.readouterr().out
    assert re.fullmatch(r"phase_margin_deg = -?[0-9.]+\n", out)
    assert loop.main(args + ["--only", "crossover_hz, dc_gain_db", "--prefix", "sense_"]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "sense_dc_gain_db",
        "sense_crossover_hz",
    ]
    assert loop.main(args + ["--only", "gain_margin_db"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "--only" in captured.err


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing-file", "loop_i.raw does not exist"),
        ("truncated", "truncated data"),
        ("missing-vector", "vector 'v(vsns)' not found"),
        ("no-crossover", "never falls to 1"),
    ],
)
def test_cli_failures_print_no_figure(damage, message, tmp_path):
    freq = FREQ if damage != "no-crossover" else FREQ[:200]
    a, zd, zl = physical(5e3, 10e3, 100e-12)(freq)
    v_d, v_l, i_inj = solve_injections(a, zd, zl)
    write_loop_files(tmp_path, freq, v_d, v_l, i_inj)
    if damage == "missing-file":
        (tmp_path / "loop_i.raw").unlink()
    elif damage == "truncated":
        path = tmp_path / "loop_v.raw"
        path.write_bytes(path.read_bytes()[:-100])
    elif damage == "missing-vector":
        write_raw(
            tmp_path / "loop_v.raw",
            [("AC Analysis", [("frequency", freq + 0j), ("v(vout)", v_d), ("v(other)", v_l)])],
        )
    run = run_cli(["--driver", "vout", "--load", "vsns"], tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout)
    assert message in run.stderr


def test_ngspice_deck_matches_the_analytic_loop(tmp_path):
    # Proves the injection polarities of a real ngspice run: E-source
    # amplifier -1000 with a 1 kHz RC pole, Rd = 5k, load 10k || 100p.
    run_ngspice(CASES / "loop_ideal.cir", tmp_path)
    plot_v = read_raw(tmp_path / "loop_v.raw").plot("AC Analysis")
    plot_i = read_raw(tmp_path / "loop_i.raw").plot("AC Analysis")
    freq = plot_v.vector("frequency").real
    s = 2j * np.pi * freq
    a = 1000.0 / (1 + s * 1e3 * 159.154943e-9)
    zl = 1.0 / (1.0 / 10e3 + s * 100e-12)
    exact = a * zl / (zl + 5e3)
    t = loop.combine(
        loop.voltage_loop_gain(plot_v.vector("v(vout)"), plot_v.vector("v(vsns)")),
        loop.current_loop_gain(plot_i.vector("i(vinj)")),
    )
    assert np.allclose(t, exact, rtol=1e-8, atol=0)
    expected = loop.loop_figures(freq, exact)
    cli = run_cli(["--driver", "vout", "--load", "vsns"], tmp_path)
    assert cli.returncode == 0, cli.stderr
    figures = parse_figures(cli.stdout)
    assert figures["phase_margin_deg"][0] == pytest.approx(expected["phase_margin_deg"], abs=1e-3)
    assert figures["crossover_hz"][0] == pytest.approx(expected["crossover_hz"], rel=1e-5)
    assert figures["dc_gain_db"][0] == pytest.approx(20 * np.log10(abs(exact[0])), abs=1e-4)
    assert 40 < figures["phase_margin_deg"][0] < 50
