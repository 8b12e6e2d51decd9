# Signoff run folders for the plots

import re
from pathlib import Path

import numpy as np

from measure.monitor import gain_errors
from measure.raw import MeasureError, read_raw

ROOT = Path(__file__).resolve().parent.parent


def point_name(corner, changes=None, sample=None):
    """The folder that signoff gives one run: corner, conditions by name, sample."""
    words = [corner, *(f"{name}={value}" for name, value in sorted((changes or {}).items()))]
    if sample:
        words.append(f"sample {sample}")
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def run_command(spec):
    """The signoff command that leaves its runs in SPEC, or None for a folder of another name."""
    out = Path(spec).resolve().parent.name
    sim = re.fullmatch(r"(\w+)\.sim\.([\w+-]+)", out)
    if sim and (ROOT / "signoff" / f"{sim[1]}.toml").is_file():
        return f"signoff sim signoff/{sim[1]}.toml {sim[2].replace('+', ' ')}"
    if re.fullmatch(r"\w+", out) and (ROOT / "signoff" / f"{out}.toml").is_file():
        return f"signoff run signoff/{out}.toml"
    return None


def netlist_blocks(text, source="cells.spice"):
    """(extracted, schematic) block names of a run's cells.spice."""
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not cells:
        raise MeasureError(f"{source}: no .subckt, so the run's netlist is unknown")
    extracted = re.findall(r"(?im)^\*\s*(\S+), extracted\b", text)
    if unknown := [name for name in extracted if name not in cells]:
        raise MeasureError(f"{source}: {', '.join(unknown)} marked extracted but not defined")
    schematic = [name for name in cells if name not in extracted]
    return tuple(extracted), tuple(schematic)


def describe_blocks(extracted, schematic):
    if not extracted:
        return "every block schematic"
    if not schematic:
        return "every block extracted"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


class Runs:
    """Bench runs found in one or more signoff output folders."""

    def __init__(self, folders):
        self.specs = []
        for folder in map(Path, folders):
            spec = folder / "spec" if (folder / "spec").is_dir() else folder
            if not spec.is_dir():
                raise MeasureError(f"run folder {folder} does not exist")
            if spec.resolve() not in map(Path.resolve, self.specs):
                self.specs.append(spec)
        if not self.specs:
            raise MeasureError("no run folder given")
        self.used = {}

    def bench(self, name):
        """The folder of bench NAME, which exactly one run folder must hold."""
        found = [spec / name for spec in self.specs if (spec / name).is_dir()]
        if not found:
            raise MeasureError(f"no run of bench {name} in {', '.join(map(str, self.specs))}")
        if len(found) > 1:
            raise MeasureError(f"bench {name} was run in more than one folder: {', '.join(map(str, found))}")
        return found[0]

    def point(self, bench, corner, changes=None, sample=None):
        """The folder of one run, recorded for the note."""
        folder = self.bench(bench) / point_name(corner, changes, sample)
        if not folder.is_dir():
            have = sorted(path.name for path in folder.parent.iterdir() if path.is_dir())
            raise MeasureError(f"no run {folder}; {bench} has {', '.join(have) or 'none'}")
        self.used[folder] = folder.parent.parent
        return folder

    def samples(self, bench, corner, changes=None):
        """Every mismatch sample of one condition, by sample number."""
        stem = point_name(corner, changes) + "_sample_"
        found = {}
        for path in self.bench(bench).iterdir():
            if path.is_dir() and path.name.startswith(stem) and path.name[len(stem):].isdigit():
                found[int(path.name[len(stem):])] = path
        if not found:
            raise MeasureError(f"no mismatch sample {stem}N in {self.bench(bench)}")
        folders = [found[number] for number in sorted(found)]
        for folder in folders:
            self.used[folder] = folder.parent.parent
        return folders

    def note(self, folders):
        """Which runs made FOLDERS and on which netlist."""
        commands = []
        for folder in folders:
            spec = self.used[folder]
            command = run_command(spec) or f"the runs in {spec}"
            if command not in commands:
                commands.append(command)
        kinds = set()
        for folder in folders:
            path = folder / "cells.spice"
            if not path.is_file():
                raise MeasureError(f"{path} does not exist, so the run's netlist is unknown")
            kinds.add(netlist_blocks(path.read_text(), str(path)))
        if len(kinds) > 1:
            raise MeasureError(f"the runs of one plot used different netlists: {sorted(kinds)}")
        return f"from {' and '.join(commands)}, {describe_blocks(*kinds.pop())}"


def monitor_errors(folder, loads, raw="monitor_0.raw", ratio=250.0):
    """Monitor gain error in percent at LOADS from one run's DC sweep."""
    path = Path(folder) / raw
    plot = read_raw(path).plot("DC transfer characteristic")
    return np.array(gain_errors(plot.scale, plot.vector("i(vimon)"), loads, ratio, str(path)))


def spread(curves):
    """Least and greatest value at each point over several curves of one grid."""
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if len(curves) < 2:
        raise MeasureError(f"a spread needs two curves or more, got {len(curves)}")
    if len({len(curve) for curve in curves}) > 1:
        raise MeasureError("the curves of a spread differ in length")
    table = np.vstack(curves)
    if not np.all(np.isfinite(table)):
        raise MeasureError("a curve of the spread holds a non-finite value")
    return table.min(axis=0), table.max(axis=0)
