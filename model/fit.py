# MACSEL model parameters from block benches

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import raw
from measure.raw import MeasureError, read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "model" / "benches"
SOURCE = ROOT / "model" / "macsel.va"
KIT_SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
MODEL_NAME = "macsel_fit"
STEP_LIGHT, STEP_HEAVY = 1e-3, 10e-3
VOUT = 1.2
# Newton first; the same fallback as the project's own benches if it fails
OPTRAN = "optran 1 1 1 50n 1m 0"
LOG_ERROR = re.compile(r"^\s*error\b|simulation interrupted|no simulations run|timestep too small", re.I | re.M)


class FitError(MeasureError):
    """A bench failed or its response cannot be fitted."""


def log(text):
    raw.log("model.fit", text)


# run ngspice decks


def kit_osdi_lines():
    """The osdi lines of the kit's .spiceinit with PDK set to ihp-sg13g2."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FitError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_SPICEINIT
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith("osdi"):
            lines.append(line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2"))
    if not lines:
        raise FitError(f"{path} holds no osdi line")
    return lines


def write_spiceinit(workdir, extra_osdi=()):
    lines = kit_osdi_lines() + [f"osdi '{Path(path).resolve()}'" for path in extra_osdi]
    lines += ["set num_threads=1", OPTRAN]
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(workdir, header, netlist):
    """Copy the corner header and the cells into WORKDIR beside a kit .spiceinit."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.sp"), (netlist, "cells.sp")):
        if not Path(source).is_file():
            raise FitError(f"{source} does not exist")
        shutil.copyfile(source, workdir / name)
    write_spiceinit(workdir)


def check_log(text, what):
    """Raise on the first error line of an ngspice log."""
    match = LOG_ERROR.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1 : text.find("\n", match.end())]
        raise FitError(f"{what}: ngspice reports '{line.strip()}'")


def run_deck(name, workdir, source=BENCHES):
    """Run one deck of SOURCE in WORKDIR with ngspice and check its log."""
    workdir = Path(workdir)
    deck = Path(source) / name
    if not deck.is_file():
        raise FitError(f"deck {deck} does not exist")
    shutil.copyfile(deck, workdir / name)
    # clear appended raw files
    for raw in workdir.glob(f"{Path(name).stem}*.raw"):
        raw.unlink()
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on PATH")
    log(f"running {name}")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", name], cwd=workdir, env=env, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (workdir / (Path(name).stem + ".log")).write_text(text)
    if run.returncode != 0:
        raise FitError(f"{name}: ngspice exited with {run.returncode}")
    check_log(text, name)
    return text


def plots(workdir, name):
    return read_raw(Path(workdir) / name).plots


def finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError("a response holds a non-finite value")


def responses(what, minimum, *arrays, complex_ok=False):
    """ARRAYS as numpy arrays, checked to be finite and at least MINIMUM points long."""
    arrays = [np.asarray(array) if complex_ok else np.asarray(array, float) for array in arrays]
    finite(*arrays)
    if len(arrays[0]) < minimum:
        raise FitError(f"{what}: {len(arrays[0])} points are too few")
    return arrays


# evaluate the device forms of model/macsel.va


def softplus(x):
    return np.logaddexp(0.0, x)


def ekv(u, vt):
    return softplus(u / (2 * vt)) ** 2


def pmos_current(vsg, vsd, scale, vth, slope, theta, lam, vt, drain=1.0):
    vp = (vsg - vth) / slope
    return (scale * (ekv(vp, vt) - ekv(vp - drain * vsd, vt)) * (1 + lam * vt * softplus(vsd / vt))
            / (1 + theta * vt * softplus(vp / vt)))


def driver_current(vn1, vgate, scale, vth, slope, lam, resistance, vt):
    """Degenerated NMOS current, its source node solved by bisection."""
    vn1, vgate = np.broadcast_arrays(np.asarray(vn1, float), np.asarray(vgate, float))
    low = np.zeros_like(vn1)
    high = np.maximum(np.minimum(vn1, vgate), 0.0) + 1e-9
    vp = (vn1 - vth) / slope

    def current(vs):
        return scale * (ekv(vp - vs, vt) - ekv(vp - vgate, vt)) * (1 + lam * vt * softplus((vgate - vs) / vt))

    for _ in range(60):
        middle = 0.5 * (low + high)
        above = middle / resistance > current(middle)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return current(0.5 * (low + high))


def bounded(x, slope, zone, knee, limit, sharpness):
    past = np.maximum(np.asarray(x, float) - zone, 0.0)
    linear = slope * np.where(past < knee, past**2 / (2 * knee), past - knee / 2)
    return linear / (1 + (linear / limit) ** sharpness) ** (1 / sharpness)


def lagged(time, target, tau):
    """First-order lag of TARGET, taken as linear between samples, starting from its first value."""
    time, target = np.asarray(time, float), np.asarray(target, float)
    step = np.diff(time)
    if np.any(step <= 0):
        raise FitError("time does not increase")
    decay = np.exp(-step / tau)
    offset = np.diff(target) / step * tau
    out = np.empty_like(target)
    out[0] = target[0]
    for k in range(1, len(time)):
        out[k] = target[k] - offset[k - 1] + (out[k - 1] - target[k - 1] + offset[k - 1]) * decay[k - 1]
    return out


def lead_rate(time, vsns, tau):
    """dV(VSNS)/dt through a first-order pole."""
    return (np.asarray(vsns, float) - lagged(time, vsns, tau)) / tau


def onset_state(time, target, deficit, charge):
    """Input state of a path from rest: charge da/dt = target (1 - a) - deficit a."""
    total = target + deficit
    aim = np.divide(target, total, out=np.zeros_like(total), where=total > 0)
    decay = np.exp(-total[1:] * np.diff(time) / charge)
    state = np.zeros_like(total)
    for k in range(1, len(time)):
        state[k] = aim[k] + (state[k - 1] - aim[k]) * decay[k - 1]
    return state


def path_target(x, static):
    """Current a path settles to at input X, and the deficit that empties its input below the dead zone.

    The paths reach their limit through x / sqrt(1 + (x / max)^2). Over the swept errors they
    do not saturate, and a free sharpness would leave the limit undetermined.
    """
    slope, zone, knee = static["slope"], static["zone"], static["knee"]
    target = bounded(x, slope, zone, knee, static["max"], 2.0)
    deficit = bounded(zone - np.asarray(x, float), slope, 0.0, knee, slope * (zone + knee), 2.0)
    return target, deficit


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, float)))


def onset_gate(state, width):
    """Share of its settled current that a path passes at input STATE, 1 once the input is full."""
    return logistic((state - 0.5) / width) / logistic(0.5 / width)


def path_response(time, error, vsns, static, dynamic, direction):
    """GATE current of a path at its reference GATE voltage, as model/macsel.va computes it.

    DIRECTION is -1 for the dip path, whose lead answers a falling VSNS, and +1 for the release path.
    """
    lead = direction * dynamic["lead"] * lead_rate(time, vsns, dynamic["lead_tau"])
    target, deficit = path_target(np.asarray(error, float) + lead / static["slope"], static)
    state = onset_state(time, target, deficit, dynamic["charge"])
    return lagged(time, target * onset_gate(state, dynamic["onset"]), dynamic["tau"])


# fit forms to responses


def _solve(residual, start, what, worst, bounds=(-np.inf, np.inf)):
    """Least squares from START; the largest residual must stay within WORST."""
    result = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=4000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    error = np.max(np.abs(result.fun))
    if not error <= worst:
        raise FitError(f"{what}: the form does not fit the response (worst residual {error:.3g}, allowed {worst:g})")
    return result.x, result


def fit_pmos(vsg, vsd, current, vt, conductance=None, what="pmos"):
    """Scale, threshold, slope factor, mobility, length and drain terms of an EKV PMOS.

    CONDUCTANCE, (vsg, vsd, step, gds) with gds taken over VSD +- step, adds the output
    conductance to the fit at a third of the weight of the current.
    """
    vsg, vsd, current = responses(what, 8, vsg, vsd, current)
    if np.any(current <= 0):
        raise FitError(f"{what}: a current is not positive")
    if conductance is not None:
        conductance = [np.asarray(a, float) for a in conductance]
        finite(*conductance)
        if np.any(conductance[2] <= 0) or np.any(conductance[3] <= 0):
            raise FitError(f"{what}: an output conductance is not positive")

    def model(p, vsg, vsd):
        return pmos_current(vsg, vsd, np.exp(p[0]), p[1], p[2], np.exp(p[3]), np.exp(p[4]), vt, p[5])

    def residual(p):
        parts = [np.log(model(p, vsg, vsd) / current)]
        if conductance is not None:
            g_vsg, g_vsd, step, gds = conductance
            slope = (model(p, g_vsg, g_vsd + step) - model(p, g_vsg, g_vsd - step)) / (2 * step)
            parts.append(np.log(np.maximum(slope, 1e-30) / gds) / 3)
        return np.concatenate(parts)

    start = [np.log(np.max(current)), 0.5, 1.3, np.log(0.1), np.log(0.02), 1.0]
    bounds = ([-40, -0.5, 1.0, np.log(1e-4), np.log(1e-5), 0.2], [5, 1.5, 3.0, np.log(20), np.log(2), 1.5])
    p, result = _solve(residual, start, what, 0.3, bounds)
    error = np.max(np.abs(result.fun[: len(current)]))
    log(f"{what}: {len(current)} points, worst current error {100 * (np.exp(error) - 1):.1f} %")
    return {"is": float(np.exp(p[0])), "vth": float(p[1]), "n": float(p[2]),
            "theta": float(np.exp(p[3])), "lambda": float(np.exp(p[4])), "drain": float(p[5])}


def fit_diode(vsg, current, vt):
    """A PMOS diode: EKV scale, threshold and slope factor."""
    vsg, current = responses("diode", 8, vsg, current)
    if np.any(current <= 0):
        raise FitError("diode: a current is not positive")

    def residual(p):
        model = pmos_current(vsg, vsg, np.exp(p[0]), p[1], p[2], 0.0, 0.0, vt)
        return np.log(model / current)

    p, result = _solve(residual, [np.log(np.max(current)), 0.5, 1.3], "diode", 0.3,
                       ([-40, -0.5, 1.0], [5, 1.5, 3.0]))
    log(f"diode: {len(current)} points, worst current error {100 * (np.exp(np.max(np.abs(result.fun))) - 1):.1f} %")
    return {"is": float(np.exp(p[0])), "vth": float(p[1]), "n": float(p[2])}


def fit_driver(vn1, vgate, current, vt):
    """Degenerated NMOS driver: scale, threshold, slope factor, length term and resistance."""
    vn1, vgate, current = responses("driver", 8, vn1, vgate, current)
    top = np.max(current)
    if top <= 0:
        raise FitError("driver: no current")

    def residual(p):
        model = driver_current(vn1, vgate, np.exp(p[0]), p[1], p[2], np.exp(p[3]), np.exp(p[4]), vt)
        return (model - current) / (np.abs(current) + 0.02 * top)

    start = [np.log(top), 0.5, 1.3, np.log(0.02), np.log(1e3)]
    bounds = ([np.log(top) - 15, -0.5, 1.0, np.log(1e-5), np.log(1.0)],
              [np.log(top) + 10, 1.5, 3.0, np.log(2), np.log(1e6)])
    p, result = _solve(residual, start, "driver", 0.3, bounds)
    log(f"driver: {len(current)} points, worst error {100 * np.max(np.abs(result.fun)):.1f} % of current plus 2 % of peak")
    return {"is": float(np.exp(p[0])), "vth": float(p[1]), "n": float(p[2]),
            "lambda": float(np.exp(p[3])), "r": float(np.exp(p[4]))}


def fit_path_static(error, gate, current, reference_gate, what):
    """Slope, dead zone, knee, limit and GATE term of a path's settled current.

    The dead zone is never negative, because a path at rest carries no current.
    """
    error, gate, current = responses(what, 10, error, gate, current)
    top = np.max(current)
    if top <= 0:
        raise FitError(f"{what}: no current")
    span = np.max(error) - np.min(error)

    def residual(p):
        static = {"slope": np.exp(p[0]), "zone": p[1], "knee": np.exp(p[2]), "max": np.exp(p[3])}
        model = path_target(error, static)[0] * np.exp(p[4] * (gate - reference_gate))
        return (model - current) / (np.abs(current) + 0.05 * top)

    start = [np.log(2 * top / span), max(np.min(error), 0.0) + 0.1 * span, np.log(0.05 * span), np.log(1.5 * top), 0.0]
    bounds = ([-30, 0.0, np.log(1e-4 * span), np.log(0.3 * top), -5],
              [10, np.max(error), np.log(span), np.log(100 * top), 5])
    p, result = _solve(residual, start, what, 0.25, bounds)
    log(f"{what}: {len(error)} points, worst error {100 * np.max(np.abs(result.fun)):.1f} % "
        f"of the current plus 5 % of peak, dead zone {1e3 * p[1]:.1f} mV")
    return {"slope": float(np.exp(p[0])), "zone": float(p[1]), "knee": float(np.exp(p[2])),
            "max": float(np.exp(p[3])), "lambda": float(p[4])}


def fit_path_dynamics(records, static, direction, what):
    """Lead gain and pole, onset charge and width, and output lag of a path.

    RECORDS holds (time, error, vsns, current) of ramps at the reference GATE voltage, each
    in time order, at two or more rates, so that the lead and the proportional part separate.
    """
    if len(records) < 2:
        raise FitError(f"{what}: {len(records)} ramps, at least two rates are needed")
    checked = []
    for record in records:
        time, error, vsns, current = responses(what, 10, *record)
        checked.append((time, error, vsns, current))
    rates = {round(float(np.max(np.abs(np.gradient(r[2], r[0])))), -3) for r in checked}
    if len(rates) < 2:
        raise FitError(f"{what}: the ramps of VSNS do not differ in rate")
    top = max(np.max(r[3]) for r in checked)
    if top <= 0:
        raise FitError(f"{what}: no current")
    names = ("lead", "lead_tau", "charge", "onset", "tau")

    def residual(p):
        dynamic = dict(zip(names, np.exp(p)))
        return np.concatenate([(path_response(time, error, vsns, static, dynamic, direction) - current) / top
                               for time, error, vsns, current in checked])

    start = np.log([5e-12, 5e-9, 0.1e-12, 0.1, 3e-9])
    bounds = (np.log([1e-15, 1e-11, 1e-16, 0.005, 1e-11]), np.log([1e-9, 1e-6, 1e-10, 0.5, 1e-6]))
    p, result = _solve(residual, start, what, 0.2, bounds)
    dynamic = {name: float(value) for name, value in zip(names, np.exp(p))}
    log(f"{what}: {len(result.fun)} points, worst error {100 * np.max(np.abs(result.fun)):.1f} % of peak, "
        f"lead {1e12 * dynamic['lead']:.2f} pF, lag {1e9 * dynamic['tau']:.1f} ns")
    return dynamic


def fit_share(path, feed, what):
    """Ratio of a feed current to its path's current, by least squares through the origin."""
    path, feed = responses(what, 5, path, feed)
    if np.ptp(path) <= 0:
        raise FitError(f"{what}: the path current does not move")
    share = float(np.sum(path * feed) / np.sum(path**2))
    if not share > 0:
        raise FitError(f"{what}: the feed runs against the path ({share:.3g})")
    worst = np.max(np.abs(share * path - feed)) / np.max(np.abs(feed))
    log(f"{what}: {share:.3f} of the path current, worst error {100 * worst:.1f} % of peak")
    return share


def fit_compensation(frequency, n1, nz, c_z):
    """gm, its lag, output resistance, Rz and N1 capacitance from the responses of N1 and NZ to VFB."""
    frequency, n1, nz = responses("compensation", 10, frequency, n1, nz, complex_ok=True)
    if not c_z > 0:
        raise FitError("compensation: Cz must be positive")
    s = 2j * np.pi * frequency

    def transfer(p):
        gm, r_out, r_z, c_n1, tau = np.exp(p)
        branch = r_z + 1 / (s * c_z)
        impedance = 1 / (1 / r_out + s * c_n1 + 1 / branch)
        h_n1 = -gm / (1 + s * tau) * impedance
        return h_n1, h_n1 / (s * c_z * branch)

    def residual(p):
        h_n1, h_nz = transfer(p)
        return np.concatenate([np.log(h_n1 / n1).view(float), np.log(h_nz / nz).view(float)])

    plateau = np.abs(n1[np.argmin(np.abs(frequency - 1e6))])
    integrator = np.abs(n1[np.argmin(np.abs(frequency - 1e3))]) * 2 * np.pi * 1e3 * c_z
    start = np.log([integrator, 10 * np.abs(n1[0]) / integrator, plateau / integrator, 0.1e-12, 1e-9])
    p, result = _solve(residual, start, "compensation", 0.5)
    gm, r_out, r_z, c_n1, tau = np.exp(p)
    log(f"compensation: worst error {np.max(np.abs(result.fun)):.3f} in log magnitude or phase")
    return {"gm": float(gm), "r_out": float(r_out), "r_z": float(r_z), "c_n1": float(c_n1), "tau": float(tau)}


def fit_supply(frequency, n1_supply, n1_feedback, amplifier, c_z):
    """Input-referred supply coupling at low frequency and the capacitance from VIN to N1.

    N1's response to VIN is taken as the low-frequency ratio times its response to VFB,
    plus the current of a capacitance from VIN into N1's impedance.
    """
    frequency, n1_supply, n1_feedback = (np.asarray(a) for a in (frequency, n1_supply, n1_feedback))
    finite(frequency, n1_supply, n1_feedback)
    low = frequency <= 100
    high = (frequency >= 1e6) & (frequency <= 30e6)
    if np.sum(low) < 2 or np.sum(high) < 4:
        raise FitError("supply: the response does not span 100 Hz and 1 to 30 MHz")
    coupling = float(np.median(np.real(n1_supply[low] / n1_feedback[low])))
    s = 2j * np.pi * frequency[high]
    impedance = 1 / (1 / amplifier["r_out"] + s * amplifier["c_n1"] + 1 / (amplifier["r_z"] + 1 / (s * c_z)))
    rest = n1_supply[high] - coupling * n1_feedback[high]
    basis = s * impedance
    capacitance = float(np.real(np.sum(np.conj(basis) * rest)) / np.sum(np.abs(basis) ** 2))
    if not 0 <= capacitance < amplifier["c_n1"]:
        raise FitError(f"supply: {capacitance:.3g} F from VIN to N1 lies outside 0 to c_n1")
    log(f"supply: {1e3 * coupling:.3f} mV/V at the input, {1e15 * capacitance:.1f} fF from VIN to N1")
    return coupling, capacitance


def gate_capacitance(vsg, capacitance):
    """Base, rise, centre and width of C(VSG) = base + rise * sigmoid((VSG - centre) / width)."""
    vsg, capacitance = responses("gate capacitance", 8, vsg, capacitance)
    if np.any(capacitance <= 0):
        raise FitError("gate capacitance: a value is not positive")
    top = np.max(capacitance)

    def residual(p):
        model = np.exp(p[0]) + np.exp(p[1]) / (1 + np.exp(-(vsg - p[2]) / np.exp(p[3])))
        return (model - capacitance) / top

    start = [np.log(np.min(capacitance)), np.log(max(top - np.min(capacitance), 1e-3 * top)), np.median(vsg), np.log(0.05)]
    p, result = _solve(residual, start, "gate capacitance", 0.1)
    log(f"gate capacitance: worst error {100 * np.max(np.abs(result.fun)):.1f} % of peak")
    return {"base": float(np.exp(p[0])), "rise": float(np.exp(p[1])), "centre": float(p[2]), "width": float(np.exp(p[3]))}


def fit_sink(error, copy, current):
    """Release sink: bounded current of the error, capped at a multiple of the driver copy."""
    error, copy, current = responses("release sink", 10, error, copy, current)
    top = np.max(current)
    if top <= 0:
        raise FitError("release sink: no current")

    def model(p):
        ramp = bounded(error, np.exp(p[0]), p[1], np.exp(p[2]), 1.0, np.exp(p[4]))
        cap = np.exp(p[3]) * copy
        return ramp / (1 + (ramp / cap) ** np.exp(p[4])) ** (1 / np.exp(p[4]))

    def residual(p):
        return (model(p) - current) / (np.abs(current) + 0.02 * top)

    start = [np.log(1e-2), 0.02, np.log(0.01), np.log(top / np.max(copy)), np.log(2)]
    bounds = ([-30, 0.0, np.log(1e-5), -10, np.log(1.0)], [10, 0.5, np.log(1.0), 20, np.log(20)])
    p, result = _solve(residual, start, "release sink", 0.6, bounds)
    log(f"release sink: {len(error)} points, worst error {100 * np.max(np.abs(result.fun)):.1f} %")
    return {"slope": float(np.exp(p[0])), "zone": float(p[1]), "knee": float(np.exp(p[2])),
            "ratio": float(np.exp(p[3])), "sharpness": float(np.exp(p[4]))}


def thermal_voltage(header):
    """kT/q at the .temp of a corner header."""
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.M)
    if not match:
        raise FitError(f"{header} sets no .temp")
    return 1.380649e-23 * (float(match.group(1)) + 273.15) / 1.602176634e-19


# run the block benches


def _one(array, what):
    if len(array) == 0:
        raise FitError(f"{what}: no point")
    return array


def core_bench(workdir, vdd, vt):
    run_deck("core.sp", workdir)
    dc = plots(workdir, "core_dc.raw")[0]
    gate, vout = dc.vector("v(gate)"), dc.vector("v(vout)")
    current, monitor = dc.vector("i(vout)"), dc.vector("i(vimon)")
    finite(gate, vout, current, monitor)
    vsg, vsd = vdd - gate, vdd - vout

    # fit the pass over the step's loads
    rows = np.unique(np.round(vout, 6))
    if len(gate) % len(rows) or len(rows) < 3:
        raise FitError("core_dc.raw is not a grid of VOUT and GATE")
    shape = (len(rows), len(gate) // len(rows))
    grid_vsd, grid_current = vsd.reshape(shape), current.reshape(shape)
    half_step = (grid_vsd[:-2] - grid_vsd[2:]) / 2
    gds = (grid_current[:-2] - grid_current[2:]) / (2 * half_step)
    use = (current > 10e-6) & (current < 40e-3) & (vout > 0.5) & (vout < 1.45)
    # The output conductance enters only above 0.5 mA, where it sets the loop gain and PSRR;
    # below that the kit's drain-induced barrier lowering outgrows the length term.
    inner = use.reshape(shape)[1:-1] & (grid_current[1:-1] > 0.5e-3) & (gds > 0)
    conductance = (vsg.reshape(shape)[1:-1][inner], grid_vsd[1:-1][inner], half_step[inner], gds[inner])
    passed = fit_pmos(vsg[use], vsd[use], current[use], vt, conductance, "pass")

    # find the step's gate voltages
    nominal = np.abs(vout - VOUT) < 1e-6
    rising = np.argsort(current[nominal])
    light = float(np.interp(STEP_LIGHT, current[nominal][rising], gate[nominal][rising]))
    heavy = float(np.interp(STEP_HEAVY, current[nominal][rising], gate[nominal][rising]))
    in_range = nominal & (current > 1e-3) & (current < 20e-3)
    ratio = float(np.mean(_one(monitor[in_range], "monitor") / current[in_range]))

    # read the drain capacitances
    drains = plots(workdir, "core_ac.raw")
    if len(drains) != 3:
        raise FitError(f"core_ac.raw holds {len(drains)} plots, not 3")
    middle = drains[1]
    omega = 2 * np.pi * np.real(middle.vector("frequency"))[0]
    c_gd = float(abs(np.imag(middle.vector("i(vgate)"))[0]) / omega)
    c_sd = float(abs(np.imag(middle.vector("i(vin)"))[0]) / omega)

    # derive the gate capacitance
    ramp = plots(workdir, "core_ramp.raw")[0]
    time, vgate, igate = ramp.vector("time"), ramp.vector("v(gate)"), ramp.vector("i(vgate)")
    finite(time, vgate, igate)
    slope = np.gradient(vgate, time)
    falling = (time > 1.5e-6) & (slope < -0.5 * vdd / 20e-6)
    capacitance = igate[falling] / slope[falling]
    if np.median(capacitance) < 0:
        capacitance = -capacitance
    vsg_ramp = vdd - vgate[falling]
    window = (vsg_ramp > 0.2) & (vsg_ramp < min(1.6, vdd - 0.1))
    gate_shape = gate_capacitance(vsg_ramp[window], capacitance[window] - c_gd)
    return {"pass": passed, "gate_light": light, "gate_heavy": heavy, "monitor_ratio": ratio,
            "c_gd": c_gd, "c_sd": c_sd, "gate_shape": gate_shape}


def write_operating(workdir, values):
    lines = []
    for name, value in values.items():
        lines.append(f".param {name}={value:.9g}")
        lines.append(f".csparam {name} = {{{name}}}")
    (Path(workdir) / "operating.sp").write_text("\n".join(lines) + "\n")


def compensation_devices(netlist):
    """The compensation capacitor line of the error amplifier, reconnected from NZ to ground."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "error_amp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper() == "XCZ":
            return " ".join([words[0], "nz", "0"] + words[3:])
    raise FitError(f"{netlist}: error_amp holds no XCZ")


def error_amp_bench(workdir, vdd, vt, core):
    gate_light, gate_heavy = core["gate_light"], core["gate_heavy"]
    gate_low = max(gate_heavy - 0.3, 0.2)
    write_operating(workdir, {"gate_light": gate_light, "gate_heavy": gate_heavy, "gate_low": gate_low})
    run_deck("error_amp.sp", workdir)

    # fit the gate diode
    diode_plot = plots(workdir, "error_amp_diode.raw")[0]
    vgate, n1 = diode_plot.vector("v(gate)"), diode_plot.vector("v(xea.n1)")
    idiode = diode_plot.vector("i(vgate)") - diode_plot.vector("i(vpgate)")
    finite(vgate, idiode, n1)
    use = (idiode > 0.1e-6) & (idiode < 1e-3)
    diode = fit_diode(vdd - vgate[use], idiode[use], vt)

    def diode_at(gate):
        return float(np.interp(gate, vgate, idiode))

    # fit the driver across the balance
    fine = plots(workdir, "error_amp_fine.raw")
    if len(fine) != 3:
        raise FitError(f"error_amp_fine.raw holds {len(fine)} plots, not 3")
    drive_n1, drive_gate, drive_current, copies, balance = [], [], [], [], None
    for plot in fine:
        gate = plot.vector("v(gate)")
        n1 = plot.vector("v(xea.n1)")
        current = diode_at(gate[0]) + plot.vector("i(vpgate)") - plot.vector("i(vgate)")
        finite(gate, n1, current)
        drive_n1.append(n1)
        drive_gate.append(gate)
        drive_current.append(current)
        copies.append(-plot.vector("i(vcopy)"))
        if balance is None:
            # find the light-load balance
            sweep = plot.vector("v(v-sweep)")
            error = plot.vector("v(vfb)") - 0.6
            order = np.argsort(current)
            if not (current.min() < diode_at(gate[0]) < current.max()):
                raise FitError("the light-load balance lies outside the fine sweep")
            target = diode_at(gate[0])
            balance = {"vsns": float(np.interp(target, current[order], sweep[order])),
                       "offset": float(np.interp(target, current[order], error[order])),
                       "n1": float(np.interp(target, current[order], n1[order]))}
    drive_n1, drive_gate, drive_current = map(np.concatenate, (drive_n1, drive_gate, drive_current))
    copies = np.concatenate(copies)
    use = (drive_current > 0.2e-6) & (drive_n1 < vdd - 0.05)
    driver = fit_driver(drive_n1[use], drive_gate[use], drive_current[use], vt)
    useful = (drive_current > 1e-6) & (drive_current < 20 * STEP_HEAVY / 100)
    copy_ratio = float(np.sum(copies[useful] * drive_current[useful]) / np.sum(drive_current[useful] ** 2))

    return {"diode": diode, "driver": driver, "copy_ratio": copy_ratio, "balance": balance,
            "gate_light": gate_light, "gate_heavy": gate_heavy, "gate_low": gate_low}


def slew_bench(workdir, balance, gate_light, r_z, vdd):
    """The amplifier's upward and downward output currents while it is saturated."""
    write_operating(workdir, {"gate_light": gate_light, "vsns_balance": balance["vsns"]})
    run_deck("error_amp_slew.sp", workdir)
    steps = plots(workdir, "error_amp_slew.raw")
    if len(steps) != 2:
        raise FitError(f"error_amp_slew.raw holds {len(steps)} plots, not 2")
    currents = []
    for plot, sign in zip(steps, (-1, 1)):
        error = plot.vector("v(vfb)") - plot.vector("v(vrefs)")
        n1, nz = plot.vector("v(xea.n1)"), plot.vector("v(nz)")
        finite(error, n1, nz)
        saturated = (sign * error > 0.1) & (n1 > 0.1) & (n1 < vdd - 0.1)
        if np.sum(saturated) < 10:
            raise FitError("the slew steps do not saturate the amplifier within its output range")
        current = float(np.median(sign * (nz[saturated] - n1[saturated]) / r_z))
        if not current > 0:
            raise FitError(f"the amplifier's slew current runs the wrong way ({current:.3g} A)")
        currents.append(current)
    log(f"slew: {1e6 * currents[0]:.2f} uA up, {1e6 * currents[1]:.2f} uA down")
    return currents


def increasing(time, *arrays):
    """TIME and ARRAYS without the points at which time does not advance."""
    keep = np.concatenate([[True], np.diff(time) > 0])
    return [np.asarray(time)[keep]] + [np.asarray(array)[keep] for array in arrays]


def transient_paths_bench(workdir, amplifier):
    """Static and dynamic forms of both paths and their feeds, from the block's ports."""
    gate_light = amplifier["gate_light"]
    write_operating(workdir, {"gate_light": gate_light, "gate_heavy": amplifier["gate_heavy"],
                              "gate_low": amplifier["gate_low"], "nz_rest": amplifier["balance"]["n1"]})
    run_deck("transient_paths.sp", workdir)

    # read the sweeps of VFB; the dip path sinks from GATE and feeds NZ
    sweeps = plots(workdir, "transient_paths_dc.raw")
    if len(sweeps) != 3:
        raise FitError(f"transient_paths_dc.raw holds {len(sweeps)} plots, not 3")
    curves = {"dip": [], "release": []}
    for plot in sweeps:
        gate = plot.vector("v(gate)")
        error = plot.vector("v(vrefs)") - plot.vector("v(vfb)")
        gate_current, feed = plot.vector("i(vgate)"), plot.vector("i(vnz)")
        finite(gate, error, gate_current, feed)
        curves["dip"].append((error, gate, -gate_current, feed))
        curves["release"].append((-error, gate, gate_current, -feed))

    # fit the settled currents and the feeds
    static, shares = {}, {}
    for name, parts in curves.items():
        error, gate, current = (np.concatenate([part[k] for part in parts]) for k in range(3))
        side = error > 0
        static[name] = fit_path_static(error[side], gate[side], current[side], gate_light, f"{name} path")
        error, _, current, feed = parts[0]
        busy = (error > 0) & (current > 0.1 * np.max(current))
        shares[name] = fit_share(current[busy], feed[busy], f"{name} feed")

    # fit the lead, onset and lag to the ramps of VSNS
    dynamic = {}
    for name, direction in (("dip", -1), ("release", 1)):
        ramps = plots(workdir, f"transient_paths_{name}.raw")
        if len(ramps) != 3:
            raise FitError(f"transient_paths_{name}.raw holds {len(ramps)} plots, not 3")
        records = []
        for plot in ramps:
            time, vsns, error, current = increasing(
                plot.vector("time"), plot.vector("v(vsns)"),
                direction * (plot.vector("v(vfb)") - plot.vector("v(vrefs)")), direction * plot.vector("i(vgate)"))
            if not np.allclose(plot.vector("v(gate)"), gate_light, atol=1e-6):
                raise FitError(f"{name} ramps: GATE is not held at the light load")
            records.append((time, error, vsns, current))
        dynamic[name] = fit_path_dynamics(records, static[name], direction, f"{name} ramps")
    return static, dynamic, shares


def error_amp_small_signal(workdir, balance, gate_light, c_z):
    write_operating(workdir, {"gate_light": gate_light, "vsns_balance": balance["vsns"]})
    run_deck("error_amp_ac.sp", workdir)
    ac = plots(workdir, "error_amp_ac.raw")[0]
    frequency = np.real(ac.vector("frequency"))
    vfb = ac.vector("v(vfb)")
    n1, nz = ac.vector("v(xea.n1)") / vfb, ac.vector("v(nz)") / vfb
    band = frequency <= 50e6
    amplifier = fit_compensation(frequency[band], n1[band], nz[band], c_z)
    supply_plot = plots(workdir, "error_amp_supply.raw")[0]
    supply_frequency = np.real(supply_plot.vector("frequency"))
    if not np.allclose(supply_frequency, frequency):
        raise FitError("error_amp_supply.raw and error_amp_ac.raw differ in frequency")
    amplifier["supply"], amplifier["c_n1_vin"] = fit_supply(frequency, supply_plot.vector("v(xea.n1)"), n1, amplifier, c_z)
    gate = plots(workdir, "error_amp_gate.raw")[0]
    frequency = np.real(gate.vector("frequency"))
    admittance = gate.vector("i(vgate)")
    band = (frequency >= 1e6) & (frequency <= 1e7)
    c_gate = float(np.median(np.abs(np.imag(admittance[band])) / (2 * np.pi * frequency[band])))
    return amplifier, c_gate


def capacitance_bench(workdir, name, current):
    """Capacitance from the first frequency point of an AC bench driving one node."""
    run_deck(f"{name}.sp", workdir)
    plot = plots(workdir, f"{name}.raw")[0]
    omega = 2 * np.pi * np.real(plot.vector("frequency"))[0]
    return float(abs(np.imag(plot.vector(current))[0]) / omega)


def compensation_bench(workdir, netlist):
    (Path(workdir) / "compensation_devices.sp").write_text(compensation_devices(netlist) + "\n")
    return capacitance_bench(workdir, "compensation", "i(vz)")


def divider_bench(workdir):
    run_deck("divider.sp", workdir)
    plot = plots(workdir, "divider.raw")[0]
    vsns, top, middle = plot.vector("v(vsns)"), -plot.vector("i(vsns)"), plot.vector("i(vfb)")
    finite(vsns, top, middle)
    r_top = float(1 / np.polyfit(vsns, top, 1)[0])
    r_bottom = float(0.6 / np.mean(top - middle))
    if r_top <= 0 or r_bottom <= 0:
        raise FitError("divider: a resistance is not positive")
    return r_top, r_bottom


def output_cap_bench(workdir):
    return capacitance_bench(workdir, "output_cap", "i(vout)")


def release_sink_bench(workdir):
    run_deck("release_sink.sp", workdir)
    error, copy, current = [], [], []
    for plot, value in zip(plots(workdir, "release_sink.raw"), (0.25e-6, 1e-6, 4e-6, 16e-6)):
        e = plot.vector("v(vfb)") - 0.6
        i = plot.vector("i(vout)")
        error.append(e)
        copy.append(np.full_like(e, value))
        current.append(i)
    error, copy, current = map(np.concatenate, (error, copy, current))
    if np.median(current[error > 0.1]) < 0:
        current = -current
    return fit_sink(error, copy, np.maximum(current, 0.0))


def fit_parameters(header, netlist, workdir, vdd):
    """Model parameters from the block benches at the corner that HEADER sets."""
    workdir = Path(workdir)
    prepare(workdir, header, netlist)
    vt = thermal_voltage(workdir / "header.sp")
    vdd = float(vdd)

    core = core_bench(workdir, vdd, vt)
    c_z = compensation_bench(workdir, workdir / "cells.sp")
    r_top, r_bottom = divider_bench(workdir)
    c_out = output_cap_bench(workdir)
    sink = release_sink_bench(workdir)
    amp = error_amp_bench(workdir, vdd, vt, core)
    small, c_gate_driver = error_amp_small_signal(workdir, amp["balance"], amp["gate_light"], c_z)
    up, down = slew_bench(workdir, amp["balance"], amp["gate_light"], small["r_z"], vdd)
    static, dynamic, shares = transient_paths_bench(workdir, amp)

    passed, diode, driver, shape = core["pass"], amp["diode"], amp["driver"], core["gate_shape"]
    parameters = {
        "r_top": r_top, "r_bottom": r_bottom,
        "gm": small["gm"], "r_out": small["r_out"], "offset": amp["balance"]["offset"],
        "i_up": up, "i_down": down,
        "r_z": small["r_z"], "c_z": c_z, "c_n1": small["c_n1"] - small["c_n1_vin"], "c_n1_vin": small["c_n1_vin"],
        "tau_ea": small["tau"], "supply": small["supply"], "vin_nominal": vdd,
        "driver_is": driver["is"], "driver_vth": driver["vth"], "driver_n": driver["n"],
        "driver_lambda": driver["lambda"], "r_d": driver["r"], "copy_ratio": amp["copy_ratio"],
        "diode_is": diode["is"], "diode_vth": diode["vth"], "diode_n": diode["n"],
        "pass_is": passed["is"], "pass_vth": passed["vth"], "pass_n": passed["n"],
        "pass_theta": passed["theta"], "pass_lambda": passed["lambda"], "pass_drain": passed["drain"],
        "c_gate": shape["base"] + c_gate_driver, "c_gate_rise": shape["rise"],
        "c_gate_vsg": shape["centre"], "c_gate_width": shape["width"],
        "c_gd": core["c_gd"], "c_sd": core["c_sd"], "c_out": c_out,
    }
    for name in ("dip", "release"):
        for key in ("slope", "zone", "knee", "max", "lambda"):
            parameters[f"{name}_{key}"] = static[name][key]
        for key in ("lead", "lead_tau", "charge", "onset", "tau"):
            parameters[f"{name}_{key}"] = dynamic[name][key]
        parameters[f"{name}_feed"] = shares[name]
    parameters.update({
        "path_gate": amp["gate_light"],
        "sink_slope": sink["slope"], "sink_zone": sink["zone"], "sink_knee": sink["knee"],
        "sink_ratio": sink["ratio"], "sink_sharpness": sink["sharpness"],
        "monitor_ratio": core["monitor_ratio"],
    })
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    log(f"{len(parameters)} parameters fitted")
    return parameters


def compile_model(workdir):
    """Compile model/macsel.va into WORKDIR with OpenVAF and return the .osdi path."""
    if shutil.which("openvaf") is None:
        raise FitError("openvaf is not on PATH")
    target = Path(workdir).resolve() / "macsel.osdi"
    if target.exists():
        target.unlink()
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if run.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed on {SOURCE}: {run.stdout}{run.stderr}")
    log(f"compiled {target}")
    return target


def model_lines(parameters):
    """The .model card and the instance that replace 'xdut vin 0 vout vout vref imon macsel'."""
    if not parameters:
        raise FitError("no parameters")
    words = []
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        words.append(f"+ {name}={value:.9g}")
    return [f".model {MODEL_NAME} macsel", *words, f"ndut vin 0 vout vout vref imon {MODEL_NAME}"]
