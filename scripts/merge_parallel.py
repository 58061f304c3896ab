#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist's MOSFETs into one device each.

Magic writes every finger of a drawn transistor as a device of its own. Fingers with the same
model, gate, bulk, drain-source pair, finger width, length and other parameters are one
transistor: they become one device with nf the number of fingers, w their summed width and the
summed junction areas and perimeters, oriented as the first of them. The kit's mismatch scales
as 1/sqrt(l w), so the merged device has the spread of the fingers' sum. Every other line,
capacitors and resistors among them, is kept as it is."""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet\S*$")
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"not a number in: {line}") from None


def logical_lines(text):
    """The netlist's lines with '+' continuations joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOSFET line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOSFET.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"a device parameter is not key=value in: {line}")
        parameters[key.lower()] = value
    for key in ("w", "l", *SUMMED):
        if key not in parameters:
            raise MergeError(f"a device has no {key} in: {line}")
    return (words[0], *words[1:6], parameters)


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        found = device(line)
        if found is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        fingers = number(parameters.get("nf", "1"), line)
        width = number(parameters["w"], line)
        if fingers < 1 or fingers != int(fingers) or width <= 0:
            raise MergeError(f"a device has a bad w or nf in: {line}")
        others = tuple(sorted((key, value) for key, value in parameters.items()
                              if key not in ("w", "nf", *SUMMED)))
        key = (model, gate, bulk, frozenset((drain, source)), round(width / fingers, 9), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "others": others, "w": 0.0, "nf": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            order.append(key)
        group = groups[key]
        group["w"] += width
        group["nf"] += int(fingers)
        group["count"] += 1
        for field in SUMMED:
            target = field if drain == group["drain"] else SWAPPED[field]
            group["sums"][target] += number(parameters[field], line)
    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"]]
        words += [f"{key}={value}" for key, value in group["others"]]
        words += [f"w={group['w']:.6g}", f"nf={group['nf']}"]
        words += [f"{field}={group['sums'][field]:.6g}" for field in SUMMED]
        out.append(" ".join(words))
    before = sum(group["count"] for group in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("output", help="netlist to write")
    options = parser.parse_args(argv[1:])
    try:
        text = Path(options.netlist).read_text()
        merged, before, after = merge(text)
        if before == 0:
            raise MergeError(f"{options.netlist} holds no MOSFET")
        header = (f"* written by scripts/merge_parallel.py from {options.netlist}: "
                  f"{before} MOSFETs merged into {after}\n")
        Path(options.output).write_text(header + merged)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    print(f"merge_parallel: {before} MOSFETs into {after} in {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
