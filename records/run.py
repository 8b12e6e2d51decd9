# Command-bench plumbing of the records

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from measure.raw import MeasureError, format_figures, read_raw

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|no such vector|cannot open", re.IGNORECASE)


def bench_circuit(path):
    """Element lines of a bench deck: no title, include, parameter, comment or control lines."""
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".control", ".end"):
            return lines
        if word and not word.startswith(("*", ".include", ".param")):
            lines.append(line)
    raise MeasureError(f"{path} has no .control block")


def replace_line(lines, name, replacement):
    """LINES with the one element called NAME replaced by the lines REPLACEMENT."""
    found = [index for index, line in enumerate(lines) if line.split()[0].lower() == name]
    if len(found) != 1:
        raise MeasureError(f"expected one element '{name}' in the bench, found {len(found)}")
    index = found[0]
    return lines[:index] + list(replacement) + lines[index + 1 :]


class Bench:
    """One run of a record at the corner and supply that signoff sets."""

    def __init__(self, prog):
        self.prog = prog
        self.started = time.monotonic()
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}; run this through signoff sim")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise MeasureError(f"{path} does not exist")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.where = f"{self.corner}, VIN = {self.vdd:g} V"

    def log(self, message):
        elapsed = time.monotonic() - self.started
        print(f"{self.prog}: {elapsed:6.0f} s: {message}", file=sys.stderr, flush=True)

    def model(self):
        """Fit the model at this corner, compile it beside the decks; return its instance lines."""
        from model.fit import compile_model, fit_parameters, model_lines, write_spiceinit

        workdir = self.folder / "fit"
        self.log(f"fitting the model at {self.where}")
        parameters = fit_parameters(str(self.header), str(self.netlist), str(workdir), self.vdd)
        osdi = Path(compile_model(str(self.folder))).resolve()
        if not osdi.is_file():
            raise MeasureError(f"the model compiler left no {osdi}")
        write_spiceinit(self.folder, [osdi])
        self.log(f"compiled {osdi.name}")
        return model_lines(parameters)

    def deck(self, name, what, lines):
        """Write NAME.sp with the corner's header, the cells and the top level."""
        text = [
            f"MACSEL {self.prog} on {what}, {self.where}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuit/macsel.spice'}",
            *lines,
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def simulate(self, deck, raw, kind):
        """Run ngspice on DECK; return the KIND plot of RAW, or fail on any error."""
        deck = Path(deck)
        log_path = deck.with_suffix(".log")
        self.log(f"simulating {deck.name}")
        with open(log_path, "w") as log_file:
            done = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.folder, stdout=log_file, stderr=subprocess.STDOUT
            )
        text = log_path.read_text(errors="replace")
        failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or failures:
            detail = failures[0] if failures else f"exit code {done.returncode}"
            raise MeasureError(f"ngspice failed on {deck.name} ({detail}); see {log_path}")
        plot = read_raw(self.folder / raw).plot(kind)
        self.log(f"{deck.name}: {plot.npoints} points")
        return plot


def main(prog, record):
    """Run RECORD(bench) -> [(name, value)] and print the figures; exit 1 on any failure."""
    try:
        bench = Bench(prog)
        text = format_figures(record(bench))
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    bench.log("done")
    return 0
