#!/usr/bin/env python3
# gm/ID tables for the SG13G2 HV devices

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REPO = Path(__file__).resolve().parent.parent
TABLE_DIR = REPO / "build" / "gmid"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = (0.5, 0.6, 1.0, 2.0, 5.0)
WIDTH_UM = 10.0
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss-40": ("mos_ss", -40),
    "ss125": ("mos_ss", 125),
    "ff-40": ("mos_ff", -40),
    "ff125": ("mos_ff", 125),
}
VDS_VALUES = (0.6, 0.2)
VGS_STOP = 1.8
VGS_STEP = 0.01
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "gm_gds", "ft_hz", "vth")
PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MAX_JOBS = 4
RUN_TIMEOUT_S = 100
DERIVATIVE_TOLERANCE = 0.02


class GmidError(Exception):
    pass


def kit_paths(pdk_root):
    kit = Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    osdi = [kit / "libs.tech" / "ngspice" / "osdi" / name for name in OSDI_FILES]
    missing = [str(path) for path in [models, *osdi] if not path.is_file()]
    if missing:
        raise GmidError(f"IHP SG13G2 kit incomplete under {pdk_root}, missing: {', '.join(missing)}")
    return {"models": models, "osdi": osdi}


def device_name(device):
    if device in DEVICES:
        return device
    for short, full in DEVICES.items():
        if device == full:
            return short
    raise GmidError(f"unknown device '{device}', use one of: {', '.join(DEVICES)}")


def table_name(device, length_um, corner, vds):
    return f"{device}_l{length_um:g}u_{corner}_vds{vds:g}.csv"


def gm_over_id(vgs, current):
    # Differentiate log(ID) rather than ID, so an exponential branch comes out exact
    return np.gradient(np.log(np.abs(current)), vgs)


def table_columns(vgs, current, gm, gds, cgg, vth, width_um=WIDTH_UM):
    current = np.abs(current)
    gm = np.abs(gm)
    return {
        "vgs": np.abs(vgs),
        "id": current,
        "gm": gm,
        "gds": gds,
        "cgg": cgg,
        "gm_id": gm / current,
        "id_w": current / width_um,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vth": np.abs(vth),
    }


def check_columns(columns, source):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise GmidError(f"{source}: missing column(s) {', '.join(missing)}")
    for name in COLUMNS:
        values = columns[name]
        if values.size == 0:
            raise GmidError(f"{source}: column {name} is empty")
        if not np.all(np.isfinite(values)):
            row = int(np.flatnonzero(~np.isfinite(values))[0])
            raise GmidError(f"{source}: column {name} is not finite at row {row + 1}")


def check_derivative(columns, source):
    # Skip the end points, where the numeric derivative is one-sided
    numeric = gm_over_id(columns["vgs"], columns["id"])[1:-1]
    model = columns["gm_id"][1:-1]
    error = np.abs(numeric / model - 1)
    worst = int(np.argmax(error))
    if error[worst] > DERIVATIVE_TOLERANCE:
        raise GmidError(
            f"{source}: model gm/ID {model[worst]:.3g} disagrees with dlnID/dVGS "
            f"{numeric[worst]:.3g} at |VGS| {columns['vgs'][worst + 1]:.2f} V"
        )


def write_table(path, columns):
    check_columns(columns, path.name)
    data = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.9e")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table {path}, run python3 scripts/gmid.py first")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    data = np.genfromtxt(path, delimiter=",", skip_header=1, ndmin=2)
    if data.shape[1] != len(header):
        raise GmidError(f"{path.name}: {data.shape[1]} values per row but {len(header)} column names")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    check_columns(columns, path.name)
    return columns


def corner_netlist(device, length_um, corner, models):
    section, temperature = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    return "\n".join([
        f"* {DEVICES[device]} L {length_um:g} um, {corner}",
        f".lib {models} {section}",
        f".temp {temperature}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS_VALUES[0]:g}",
        f"x1 d g 0 0 {DEVICES[device]} w={WIDTH_UM:g}u l={length_um:g}u ng=1",
        ".end",
        "",
    ])


def control_deck(device, length_um):
    sign = 1 if device == "nmos" else -1
    instance = f"@n.x1.n{DEVICES[device]}"
    vectors = " ".join(f"{instance}[{name}]" for name in PARAMETERS)
    lines = [
        f"* gm/ID sweeps {DEVICES[device]} L {length_um:g} um",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    for corner in CORNERS:
        lines += [f"source {corner}.cir", f"save {vectors}"]
        for vds in VDS_VALUES:
            lines += [
                f"alter vd dc={sign * vds:g}",
                f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
                f"wrdata {table_name(device, length_um, corner, vds)}.raw {vectors}",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_sweep(path, device):
    instance = f"@n.x1.n{DEVICES[device]}"
    if not path.is_file():
        raise GmidError(f"ngspice wrote no {path.name}")
    # Check the vector names
    with open(path) as handle:
        header = handle.readline().split()
    expected = [f"{instance}[{name}]" for name in PARAMETERS]
    missing = [name for name in expected if name not in header]
    if missing:
        raise GmidError(f"{path.name}: missing vector(s) {', '.join(missing)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape != (points, len(header)):
        raise GmidError(f"{path.name}: expected {points} x {len(header)} values, got {data.shape}")
    vectors = {name: data[:, header.index(f"{instance}[{name}]")] for name in PARAMETERS}
    return table_columns(
        data[:, 0],
        vectors["ids"],
        vectors["gm"],
        vectors["gds"],
        vectors["cgg"] + vectors["cgsol"] + vectors["cgdol"],
        vectors["vth"],
    )


def run_sweeps(device, length_um, kit, run_root, table_dir):
    # Write the decks
    folder = Path(tempfile.mkdtemp(prefix=f"{device}_l{length_um:g}u_", dir=run_root))
    spiceinit = ["set num_threads=1"] + [f"osdi {path}" for path in kit["osdi"]]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    for corner in CORNERS:
        (folder / f"{corner}.cir").write_text(corner_netlist(device, length_um, corner, kit["models"]))
    (folder / "sweep.cir").write_text(control_deck(device, length_um))

    # Run ngspice in the deck folder so it picks up the local .spiceinit
    environment = dict(os.environ, PDK="ihp-sg13g2")
    label = f"{device} L {length_um:g} um"
    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.cir"],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise GmidError(f"{label}: ngspice did not finish in {RUN_TIMEOUT_S} s, decks kept in {folder}")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    # Check the log, because ngspice exits with 0 after most deck errors
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise GmidError(f"{label}: ngspice failed ({detail}), see {folder / 'ngspice.log'}")

    # Convert and check every sweep
    written = []
    for corner in CORNERS:
        for vds in VDS_VALUES:
            name = table_name(device, length_um, corner, vds)
            try:
                columns = parse_sweep(folder / f"{name}.raw", device)
                check_columns(columns, name)
                check_derivative(columns, name)
            except GmidError as error:
                raise GmidError(f"{label}: {error}, decks kept in {folder}")
            write_table(table_dir / name, columns)
            written.append(name)

    shutil.rmtree(folder)
    return written


def build(table_dir=TABLE_DIR):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = kit_paths(pdk_root)
    run_root = table_dir / "run"
    run_root.mkdir(parents=True, exist_ok=True)
    print(f"gmid: models {kit['models']}")
    print(f"gmid: {len(DEVICES) * len(LENGTHS_UM)} ngspice runs, {MAX_JOBS} at a time, tables in {table_dir}")

    # Sweep every device and length
    start = time.monotonic()
    jobs = [(device, length) for device in DEVICES for length in LENGTHS_UM]
    count = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {pool.submit(run_sweeps, device, length, kit, run_root, table_dir): (device, length)
                   for device, length in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                device, length = futures[future]
                written = future.result()
                count += len(written)
                print(f"gmid: {device} L {length:g} um done, {len(written)} tables "
                      f"({time.monotonic() - start:.1f} s)")
        except BaseException:
            for pending in futures:
                pending.cancel()
            raise
    print(f"gmid: {count} tables written in {time.monotonic() - start:.1f} s")
    return count


def strong_branch(columns):
    # Keep the falling part of gm/ID from its peak, dropping any point that does not fall
    start = int(np.argmax(columns["gm_id"]))
    gm_id = columns["gm_id"][start:]
    keep = np.ones(gm_id.size, dtype=bool)
    keep[1:] = gm_id[1:] < np.minimum.accumulate(gm_id)[:-1]
    index = np.arange(start, columns["gm_id"].size)[keep]
    return {name: values[index] for name, values in columns.items()}


def lookup(device, length_um, gm_id, corner="tt", vds=0.6, table_dir=None):
    device = device_name(device)
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}', use one of: {', '.join(CORNERS)}")
    table_dir = Path(table_dir) if table_dir is not None else TABLE_DIR
    path = table_dir / table_name(device, float(length_um), corner, float(vds))
    if not path.is_file() and float(length_um) not in LENGTHS_UM:
        lengths = ", ".join(f"{length:g}" for length in LENGTHS_UM)
        raise GmidError(f"no table for L {length_um:g} um, the sweeps cover L {lengths} um")
    columns = read_table(path)
    branch = strong_branch(columns)
    # Reject points off the branch
    low, high = branch["gm_id"][-1], branch["gm_id"][0]
    if not low <= gm_id <= high:
        raise GmidError(f"gm/ID {gm_id:g} outside {low:.2f} to {high:.2f} for {device} "
                        f"L {length_um:g} um {corner} VDS {vds:g} V")

    # Interpolate currents and frequencies on a log scale, the rest linearly
    axis = branch["gm_id"][::-1]
    result = {}
    for name, logarithmic in (("id_w", True), ("vgs", False), ("gm_gds", False),
                              ("ft_hz", True), ("vth", False)):
        values = branch[name][::-1]
        if logarithmic:
            result[name] = float(np.exp(PchipInterpolator(axis, np.log(values))(gm_id)))
        else:
            result[name] = float(PchipInterpolator(axis, values)(gm_id))
    return result


def size(device, length_um, gm_id, current, corner="tt", vds=0.6, table_dir=None):
    point = lookup(device, length_um, gm_id, corner, vds, table_dir)
    point["w_um"] = abs(current) / point["id_w"]
    point["gm"] = gm_id * abs(current)
    return point


def summary(table_dir=None):
    lines = [
        "| Device | L (um) | Vth (V) | ID/W at gm/ID 20 (A/um) | ID/W at gm/ID 10 (A/um) "
        "| VGS at 20 (V) | VGS at 10 (V) | gm/gds at 20 | gm/gds at 10 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for device in DEVICES:
        for length in (0.5, 1.0, 2.0):
            weak = lookup(device, length, 20, table_dir=table_dir)
            strong = lookup(device, length, 10, table_dir=table_dir)
            lines.append(
                f"| {device} | {length:g} | {strong['vth']:.3f} | {weak['id_w']:.2e} | {strong['id_w']:.2e} "
                f"| {weak['vgs']:.3f} | {strong['vgs']:.3f} | {weak['gm_gds']:.0f} | {strong['gm_gds']:.0f} |"
            )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables for the SG13G2 HV devices")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("build", help="run the sweeps and write the tables (default)")
    for name, text in (("lookup", "device values at a gm/ID"), ("size", "width for a current at a gm/ID")):
        command = commands.add_parser(name, help=text)
        command.add_argument("device", help="nmos or pmos")
        command.add_argument("length", type=float, help="channel length in um")
        command.add_argument("gm_id", type=float, help="gm/ID in 1/V")
        if name == "size":
            command.add_argument("current", type=float, help="drain current in A")
        command.add_argument("--corner", default="tt", choices=list(CORNERS))
        command.add_argument("--vds", type=float, default=0.6, choices=list(VDS_VALUES))
    commands.add_parser("summary", help="print the typical values at tt 27 C as a Markdown table")
    arguments = parser.parse_args(argv)

    # Dispatch the command
    try:
        if arguments.command in (None, "build"):
            build()
        elif arguments.command == "lookup":
            point = lookup(arguments.device, arguments.length, arguments.gm_id, arguments.corner, arguments.vds)
            print(f"{arguments.device} L {arguments.length:g} um, gm/ID {arguments.gm_id:g}, "
                  f"{arguments.corner}, |VDS| {arguments.vds:g} V")
            print(f"  ID/W    {point['id_w']:.4g} A/um")
            print(f"  |VGS|   {point['vgs']:.4f} V")
            print(f"  gm/gds  {point['gm_gds']:.4g}")
            print(f"  fT      {point['ft_hz']:.4g} Hz")
            print(f"  |Vth|   {point['vth']:.4f} V")
        elif arguments.command == "size":
            point = size(arguments.device, arguments.length, arguments.gm_id, arguments.current,
                         arguments.corner, arguments.vds)
            print(f"{arguments.device} L {arguments.length:g} um, ID {arguments.current:g} A, "
                  f"gm/ID {arguments.gm_id:g}, {arguments.corner}, |VDS| {arguments.vds:g} V")
            print(f"  W       {point['w_um']:.4g} um")
            print(f"  |VGS|   {point['vgs']:.4f} V")
            print(f"  gm/gds  {point['gm_gds']:.4g}")
            print(f"  gm      {point['gm']:.4g} S")
        elif arguments.command == "summary":
            print(summary())
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
