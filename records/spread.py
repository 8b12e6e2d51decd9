# Monitor spread by device group

import re
import sys

import numpy as np

from measure.monitor import gain_errors
from measure.raw import MeasureError, read_raw
from records.run import ROOT, bench_circuit, main, replace_line

PROG = "records.spread"
RATIO = 250.0
LOADS = (("2m", 2e-3), ("5m", 5e-3), ("10m", 10e-3), ("20m", 20e-3))
REST = 0.1e-3
PINS = (("0", 0.0), ("06", 0.6))
SWEEP = "DC transfer characteristic"
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")
GROUPS = ("sense", "pass", "equalizer", "nmos_mirror", "pmos_mirror", "other")
TOP_PORTS = {"VIN": "vin", "VSS": "0", "VOUT": "vout", "VSNS": "vout", "VREF": "vref", "IMON": "imon", "EQO": "eq", "EQG": "eq"}


def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_group(cell, tokens):
    """The group of one kit instance of CELL, or None for a line that is no kit instance."""
    models = [index for index, token in enumerate(tokens) if token.lower() in KIT_DEVICES]
    if not tokens or not tokens[0].lower().startswith("x") or not models:
        return None
    model = tokens[models[0]].lower()
    nodes = [node.upper() for node in tokens[1 : models[0]]]
    if cell == "core" and model == "sg13_hv_pmos" and len(nodes) == 4 and nodes[1] == "GATE":
        if "VOUT" in (nodes[0], nodes[2]):
            return "pass"
        if "SD" in (nodes[0], nodes[2]):
            return "sense"
    if cell == "core":
        return "equalizer"
    if cell == "monitor_mirror":
        return {"sg13_hv_nmos": "nmos_mirror", "sg13_hv_pmos": "pmos_mirror"}.get(model, "other")
    return "other"


def group_netlist(text, group):
    """TEXT with mismatch switched off on every kit instance outside GROUP ('all' keeps it all).

    Returns the netlist and the number of instances that keep their mismatch.
    """
    cell = None
    kept = 0
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        member = device_group(cell, words) if cell else None
        if member is not None:
            if group == "all" or member == group:
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", kept


def probed_top():
    """The blocks of macsel_open at the top level, with a 0 V source in each block's VIN
    and in the release sink's VOUT; returns the lines and the probe names by block."""
    text = (ROOT / "circuit" / "macsel.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+macsel_open\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise MeasureError("circuit/macsel.spice has no macsel_open")
    lines, probes = [], {}
    for line in logical_lines(body[1]):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        block = words[-1].lower()
        nodes = [TOP_PORTS.get(node.upper(), node) for node in words[1:-1]]
        if "vin" in nodes:
            probe = f"vsupply_{block}"
            nodes = [f"vin_{block}" if node == "vin" else node for node in nodes]
            lines.append(f"{probe} vin vin_{block} 0")
            probes[block] = probe
        if block == "release_sink":
            nodes = ["vout_sink" if node == "vout" else node for node in nodes]
            lines.append("vsink vout vout_sink 0")
        lines.append(" ".join([words[0], *nodes, block]))
    if "release_sink" not in probes:
        raise MeasureError("circuit/macsel.spice has no release_sink on VIN")
    return lines, probes


def sweep_controls(stem, with_rest, probes):
    lines = [".control"]
    if with_rest:
        currents = " ".join(["i(vsink)", *(f"i({probe})" for probe in probes.values())])
        lines += [f"dc vset {REST:g} {2 * REST:g} {REST:g}", f"write {stem}_rest.raw {currents}"]
    for label, pin in PINS:
        lines += [f"alter vimon dc = {pin:g}", "dc vset 2m 20m 1m", f"write {stem}_{label}.raw i(vimon) i(vsink)"]
    return lines + [".endc"]


def dc_vector(plot, name):
    values = plot.vector(name)
    if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{plot.path}: {name} is complex or not finite")
    return values.astype(float)


def group_figures(bench, group, circuit, probes, text):
    """Simulate the monitor with mismatch on GROUP alone; return its figures."""
    netlist, kept = group_netlist(text, group)
    if kept == 0:
        raise MeasureError(f"group {group} holds no device of the netlist")
    bench.log(f"group {group}: {kept} instances keep their mismatch")
    cells = bench.folder / f"cells_{group}.sp"
    cells.write_text(netlist)
    deck = bench.deck(f"spread_{group}", f"the {group} group", circuit + sweep_controls(group, group == "all", probes))
    deck.write_text(deck.read_text().replace(f".include {bench.netlist}\n", f".include {cells}\n"))
    bench.simulate(deck, f"{group}_0.raw", SWEEP)

    figures = []
    for label, _ in PINS:
        plot = read_raw(bench.folder / f"{group}_{label}.raw").plot(SWEEP)
        errors = gain_errors(plot.scale, dc_vector(plot, "i(vimon)"), [load for _, load in LOADS], RATIO, str(plot.path))
        figures += [(f"error_{group}_{name}", error) for (name, _), error in zip(LOADS, errors)]
        if group == "all" and label == "0":
            sink = np.interp([load for _, load in LOADS], plot.scale, dc_vector(plot, "i(vsink)"))
            figures += [(f"sink_ua_{name}", 1e6 * value) for (name, _), value in zip(LOADS, sink)]
    if group == "all":
        plot = read_raw(bench.folder / "all_rest.raw").plot(SWEEP)
        figures.append(("sink_ua_rest", 1e6 * float(dc_vector(plot, "i(vsink)")[0])))
        figures += [(f"supply_ua_{block}", 1e6 * float(dc_vector(plot, f"i({probe})")[0])) for block, probe in probes.items()]
    return figures


def record(bench):
    text = bench.netlist.read_text()
    top, probes = probed_top()
    circuit = replace_line(bench_circuit(ROOT / "benches/monitor.sp"), "xdut", top)
    figures = []
    for group in ("all", *GROUPS):
        figures += group_figures(bench, group, circuit, probes, text)
    return figures


if __name__ == "__main__":
    sys.exit(main(PROG, record))
