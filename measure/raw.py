# ngspice raw file reader and run-folder helpers

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure cannot be determined from the run folder."""


class RawError(MeasureError):
    """A raw file is missing, truncated, garbled or lacks a vector."""


_REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


class RawPlot:
    """One plot of a raw file: named vectors sharing one scale."""

    def __init__(self, path, title, plotname, flags, names, types, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.data = data
        self.is_complex = "complex" in flags

    @property
    def npoints(self):
        return len(self.data[0]) if self.data else 0

    def _index(self, name):
        wanted = name.strip().lower()
        lower = [n.lower() for n in self.names]
        candidates = [wanted]
        # Older ngspice writes branch currents as NAME#branch and some
        # commands write node voltages without v().
        if wanted.startswith("i(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1] + "#branch")
        elif wanted.endswith("#branch"):
            candidates.append("i(" + wanted[: -len("#branch")] + ")")
        elif wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        else:
            candidates.append("v(" + wanted + ")")
        for candidate in candidates:
            if candidate in lower:
                return lower.index(candidate)
        return None

    def __contains__(self, name):
        return self._index(name) is not None

    def vector(self, name):
        """Return the vector NAME (case-insensitive) as a numpy array."""
        index = self._index(name)
        if index is None:
            raise RawError(
                f"vector '{name}' not found in plot '{self.plotname}' of "
                f"{self.path}; it has: {', '.join(self.names)}"
            )
        if self.npoints == 0:
            raise RawError(f"plot '{self.plotname}' of {self.path} has no data points")
        return self.data[index].copy()

    @property
    def scale(self):
        """The first vector of the plot (time, frequency or the sweep)."""
        if not self.names:
            raise RawError(f"plot '{self.plotname}' of {self.path} has no vectors")
        return self.vector(self.names[0])


class RawFile:
    """All plots of one raw file."""

    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    def plot(self, kind=None):
        """Return the one plot whose name starts with KIND (any plot if None)."""
        if kind is None:
            found = list(self.plots)
        else:
            found = [p for p in self.plots if p.plotname.lower().startswith(kind.lower())]
        if not found:
            have = ", ".join(f"'{p.plotname}'" for p in self.plots) or "none"
            raise RawError(f"no '{kind}' plot in {self.path}; plots: {have}")
        if len(found) > 1:
            raise RawError(
                f"{len(found)} {'plots' if kind is None else repr(kind) + ' plots'} in "
                f"{self.path}; expected exactly one"
            )
        return found[0]

    def vector(self, name, kind=None):
        return self.plot(kind).vector(name)


def _readline(blob, pos):
    end = blob.find(b"\n", pos)
    if end < 0:
        return blob[pos:], len(blob)
    return blob[pos:end], end + 1


def _parse_header(path, blob, pos):
    """Parse one plot header; return (header dict, names, types, data kind, pos)."""
    header = {}
    names, types = [], []
    nvars = None
    while True:
        if pos >= len(blob):
            raise RawError(f"{path}: truncated header (no 'Values:' or 'Binary:' line)")
        raw_line, pos = _readline(blob, pos)
        line = raw_line.decode("latin-1").rstrip("\r")
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep:
            raise RawError(f"{path}: garbled header line {line!r}")
        if key in ("values", "binary"):
            for needed in _REQUIRED_KEYS:
                if needed not in header:
                    raise RawError(f"{path}: header lacks '{needed}'")
            if nvars is None or len(names) != nvars:
                raise RawError(
                    f"{path}: header lists {len(names)} variables but says "
                    f"'No. Variables: {header.get('no. variables')}'"
                )
            return header, names, types, key, pos
        if key == "variables":
            try:
                nvars = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: 'Variables:' before a valid 'No. Variables:'")
            for index in range(nvars):
                if pos >= len(blob):
                    raise RawError(f"{path}: truncated variable list")
                raw_var, pos = _readline(blob, pos)
                fields = raw_var.decode("latin-1").split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: garbled variable line {raw_var!r}")
                names.append(fields[1])
                types.append(fields[2])
            continue
        header[key] = value.strip()


def _parse_ascii(path, blob, pos, nvars, npoints, is_complex):
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    point, slot = 0, 0
    while point < npoints:
        if pos >= len(blob):
            raise RawError(
                f"{path}: truncated data: header says {npoints} points, "
                f"file holds only {point}"
            )
        raw_line, pos = _readline(blob, pos)
        tokens = raw_line.decode("latin-1").split()
        if not tokens:
            continue
        if slot == 0:
            if len(tokens) != 2 or tokens[0] != str(point):
                raise RawError(f"{path}: garbled data at point {point}: {raw_line!r}")
            tokens = tokens[1:]
        elif len(tokens) != 1:
            raise RawError(f"{path}: garbled data at point {point}: {raw_line!r}")
        try:
            if is_complex:
                real, imag = tokens[0].split(",")
                values[point, slot] = complex(float(real), float(imag))
            else:
                values[point, slot] = float(tokens[0])
        except ValueError:
            raise RawError(f"{path}: garbled value {tokens[0]!r} at point {point}")
        slot += 1
        if slot == nvars:
            slot, point = 0, point + 1
    return values, pos


def _parse_binary(path, blob, pos, nvars, npoints, is_complex):
    width = 16 if is_complex else 8
    size = nvars * npoints * width
    if len(blob) - pos < size:
        have = (len(blob) - pos) // (nvars * width) if nvars else 0
        raise RawError(
            f"{path}: truncated data: header says {npoints} points, "
            f"file holds only {have}"
        )
    flat = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
    if is_complex:
        values = flat[0::2] + 1j * flat[1::2]
    else:
        values = flat.copy()
    return values.reshape(npoints, nvars), pos + size


def read_raw(path):
    """Read every plot of an ngspice raw file (binary or ascii)."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} does not exist")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"raw file {path} is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        while pos < len(blob) and blob[pos : pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(blob):
            break
        header, names, types, kind, pos = _parse_header(path, blob, pos)
        flags = header["flags"].lower().split()
        if "real" not in flags and "complex" not in flags:
            raise RawError(f"{path}: unknown flags {header['flags']!r}")
        is_complex = "complex" in flags
        try:
            npoints = int(header["no. points"])
        except ValueError:
            raise RawError(f"{path}: garbled 'No. Points: {header['no. points']}'")
        if npoints < 0:
            raise RawError(f"{path}: negative point count {npoints}")
        parse = _parse_binary if kind == "binary" else _parse_ascii
        values, pos = parse(path, blob, pos, len(names), npoints, is_complex)
        data = [values[:, i].copy() for i in range(len(names))]
        plots.append(
            RawPlot(path, header.get("title", ""), header["plotname"], flags, names, types, data)
        )
    return RawFile(path, plots)


def _type_of(name):
    lower = name.lower()
    if lower in ("time", "frequency"):
        return lower
    if lower.startswith("i(") or lower.endswith("#branch"):
        return "current"
    return "voltage"


def write_raw(path, plots, binary=True):
    """Write plots as an ngspice raw file.

    PLOTS is a list of (plotname, [(name, array), ...]); the first vector is
    the scale. A plot is complex if any of its vectors is complex.
    """
    chunks = []
    for plotname, vectors in plots:
        names = [name for name, _ in vectors]
        arrays = [np.asarray(values) for _, values in vectors]
        npoints = len(arrays[0])
        if any(len(a) != npoints for a in arrays):
            raise ValueError("vectors of one plot must have equal lengths")
        is_complex = any(np.iscomplexobj(a) for a in arrays)
        lines = [
            "Title: * measure test data",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {npoints}",
            "Variables:",
        ]
        lines += [f"\t{i}\t{name}\t{_type_of(name)}" for i, name in enumerate(names)]
        lines.append("Binary:" if binary else "Values:")
        chunks.append(("\n".join(lines) + "\n").encode("latin-1"))
        table = np.array(arrays, dtype=complex if is_complex else float).T
        if binary:
            if is_complex:
                pairs = np.empty(table.shape + (2,))
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                table = pairs
            chunks.append(np.ascontiguousarray(table, dtype="<f8").tobytes())
        else:
            text = []
            for index, row in enumerate(table):
                if is_complex:
                    cells = [f"{v.real:.15e},{v.imag:.15e}" for v in row]
                else:
                    cells = [f"{v:.15e}" for v in row]
                text.append(f" {index}\t{cells[0]}\n")
                text += [f"\t{cell}\n" for cell in cells[1:]]
                text.append("\n")
            chunks.append("".join(text).encode("latin-1"))
    Path(path).write_bytes(b"".join(chunks))


def run_folder(directory=None):
    """The run folder: DIRECTORY if given, else $SIGNOFF_DIR."""
    chosen = directory or os.environ.get("SIGNOFF_DIR")
    if not chosen:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(chosen)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def format_number(value):
    """A finite float as plain positional text with 6 significant digits."""
    return np.format_float_positional(
        float(value), precision=6, unique=False, fractional=False, trim="-"
    )


def format_figures(figures):
    """(name, value) pairs as 'name = number' lines; every value must be finite."""
    lines = []
    for name, value in figures:
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number ({value})")
        lines.append(f"{name} = {format_number(value)}\n")
    if not lines:
        raise MeasureError("no figure to print")
    return "".join(lines)


def run_cli(prog, compute, argv=None):
    """Run COMPUTE(argv) -> [(name, value)]; print all figures or none; return the exit code."""
    try:
        text = format_figures(compute(argv))
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    sys.stdout.flush()
    return 0


def log(prog, message):
    print(f"{prog}: {message}", file=sys.stderr)
