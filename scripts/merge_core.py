#!/usr/bin/env python3
# Merged extracted core netlist

"""Generates build/extracted/core_merged.spice from Magic's build/extracted/core.spice.

Parallel fingers are merged into as many instances as circuit/core.spice has for the
same device, so that each row of the pass array and each sense finger keeps its own
mismatch draw. Every capacitor of the extraction is kept as it is.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    """(name, drain, gate, source, body, model, parameters) of a MOS line, else None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    parameters = dict(word.split("=", 1) for word in words[6:])
    return words[0], *words[1:5], words[5], parameters


def signature(drain, gate, source, body, model, parameters):
    """Key of parallel fingers: the drain and source in a fixed order, and one finger's size."""
    fingers = int(value(parameters.get("ng", "1")))
    finger_width = round(value(parameters["w"]) / fingers * 1e9)
    ends = tuple(sorted((drain.lower(), source.lower())))
    return model, ends, gate.lower(), body.lower(), round(value(parameters["l"]) * 1e9), finger_width


def schematic_counts(path):
    counts = defaultdict(int)
    for line in Path(path).read_text().splitlines():
        found = device(line)
        if found:
            counts[signature(*found[1:])] += 1
    return counts


def merge(extracted, schematic):
    counts = schematic_counts(schematic)
    header, footer, groups, others, nets = [], [], defaultdict(list), [], {}
    for line in Path(extracted).read_text().splitlines():
        found = device(line)
        if found:
            name, drain, gate, source, body, model, parameters = found
            key = signature(drain, gate, source, body, model, parameters)
            nets.setdefault(key, (drain, gate, source, body))
            finger = {area: value(parameters.get(area, "0")) for area in AREAS}
            if drain.lower() != nets[key][0].lower():
                finger["as"], finger["ad"] = finger["ad"], finger["as"]
                finger["ps"], finger["pd"] = finger["pd"], finger["ps"]
            finger["ng"] = int(value(parameters.get("ng", "1")))
            groups[key].append(finger)
        elif line.startswith(".subckt"):
            header.append(line)
        elif line.startswith(".ends"):
            footer.append(line)
        elif line.strip() and not line.startswith("*"):
            others.append(line)

    lines = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, _, _, _, length, finger_width = key
        drain, gate, source, body = nets[key]
        parts = max(1, min(counts.get(key, 1), len(fingers)))
        for part in range(parts):
            share = fingers[part::parts]
            ng = sum(finger["ng"] for finger in share)
            sums = {area: sum(finger[area] for finger in share) for area in AREAS}
            lines.append(
                f"XM{index}_{part} {drain} {gate} {source} {body} {model} w={ng * finger_width / 1000:g}u "
                f"l={length / 1000:g}u ng={ng} as={sums['as']:.6g} ad={sums['ad']:.6g} ps={sums['ps']:.6g} "
                f"pd={sums['pd']:.6g}"
            )
    fingers = sum(len(group) for group in groups.values())
    return header, lines, others, footer, fingers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_core")
    parser.add_argument("--extracted", default="build/extracted/core.spice")
    parser.add_argument("--schematic", default="circuit/core.spice")
    parser.add_argument("--out", default="build/extracted/core_merged.spice")
    args = parser.parse_args(argv)

    header, lines, others, footer, fingers = merge(args.extracted, args.schematic)
    if len(header) != 1 or len(footer) != 1:
        sys.exit(f"merge_core: {args.extracted} does not hold exactly one subcircuit")
    text = [
        "* core, extracted by Magic, parallel fingers merged by scripts/merge_core.py",
        *header,
        *lines,
        *others,
        *footer,
    ]
    Path(args.out).write_text("\n".join(text) + "\n")
    print(f"merge_core: {fingers} fingers into {len(lines)} instances, {len(others)} other elements kept, "
          f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
