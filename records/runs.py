# Run folders of the records

import re
from pathlib import Path

from measure.raw import MeasureError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^[\w.]+: error: (.*)$")
DONE = re.compile(r"^[\w.]+:\s+(\d+) s: done$")
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)$")


class Run:
    """One corner and supply of a record: its figures, or why it failed."""

    def __init__(self, bench, folder):
        self.bench = bench
        self.folder = Path(folder)
        match = FOLDER.match(self.folder.name)
        if not match:
            raise MeasureError(f"{self.folder}: not a run folder of the form CORNER_vdd_VIN")
        self.corner = match["corner"]
        self.vdd = float(match["vdd"])
        self.figures, self.error, self.seconds = read_log(self.folder / "command.log")

    @property
    def failed(self):
        return self.error is not None

    def figure(self, name):
        values = self.figures.get(name)
        if not values:
            raise MeasureError(f"{self.folder}: no figure {name}")
        if len(values) > 1:
            raise MeasureError(f"{self.folder}: figure {name} is printed {len(values)} times")
        return values[0]


def read_log(path):
    """({name: [values]}, error, seconds) of a record's command.log.

    ERROR is None for a run that passed, and SECONDS is None where the run
    did not log its end.
    """
    path = Path(path)
    if not path.is_file():
        return {}, f"{path.name} is missing, so the record did not run to its end", None
    figures = {}
    error = seconds = None
    lines = path.read_text(errors="replace").splitlines()
    for line in lines:
        failed = ERROR.match(line.strip())
        if failed:
            error = failed[1]
            continue
        done = DONE.match(line.strip())
        if done:
            seconds = int(done[1])
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: figure {match[1]} has no number: {match[2]!r}") from None
        figures.setdefault(match[1], []).append(value)
    if error is None and not figures:
        last = [line.strip() for line in lines if line.strip()][-1:]
        error = "the record printed no figure" + (f"; its log ends with: {last[0]}" if last else "")
    if error is not None:
        figures = {}
    return figures, error, seconds


def find_runs(root, config, bench):
    """Every run of BENCH that signoff sim left under ROOT for CONFIG, in name order."""
    folder = Path(root) / f"{config}.sim.{bench}" / "spec" / bench
    if not folder.is_dir():
        return []
    runs = [Run(bench, path) for path in folder.iterdir() if path.is_dir()]
    return sorted(runs, key=lambda run: (run.corner != "tt", run.corner, run.vdd))
