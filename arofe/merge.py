# Parallel fingers of an extracted block, merged into one device each

"""Merge the parallel fingers of a flat extracted netlist.

Magic extracts each finger of a multi-finger transistor as a device of its own,
so the five drawn blocks hold 595 transistors where their schematics hold 68,
and a transient bench runs about six times slower on them (one iip2 run at tt:
171 s against 29 s). Fingers that share all four
nets, the model, the width and the length are one transistor in parallel. Each
such group is written once with

    m = N       ngspice copies the device N times, exactly in parallel
    mult = N    the kit scales each device's mismatch by 1/sqrt(w*l*mult)
    ad, as, pd, ps = the mean over the N fingers

Junction capacitance and leakage are linear in area and perimeter, so N copies
of the mean carry the fingers' total. A finger written with drain and source
the other way round joins its group with its areas exchanged. Every other line
(capacitors, resistors, MIMs, comments, the subcircuit's own lines) passes
through as it is, so the wiring capacitance is the extraction's own.

    python3 -m arofe.merge build/extracted/s2d.spice -o build/merged/s2d.spice
"""

import argparse
import re
import sys
from pathlib import Path

from arofe import number

# The kit's transistors; a name of this shape with other than four nets is an error
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    """A line that the merge can't read."""


def transistor_words(line):
    """Return a transistor line's words and its nodes (nets, then model), or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not TRANSISTOR.match(nodes[-1]):
        return None
    return words, nodes


def parse_instance(line, line_number):
    """Split a transistor line into name, nets, model and parameters, or return None."""
    found = transistor_words(line)
    if found is None:
        return None
    words, nodes = found
    if words[1:len(nodes) + 1] != nodes:
        raise MergeError(f"line {line_number}: a parameter comes before the model: {line}")
    if len(nodes) != 5:
        raise MergeError(f"line {line_number}: a transistor needs four nets and a model: {line}")
    parameters = {}
    for word in words[len(nodes) + 1:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or key in parameters:
            raise MergeError(f"line {line_number}: parameter '{word}' can't be read: {line}")
        if key in ("m", "mult", "nf"):
            raise MergeError(f"line {line_number}: the device is already multiplied ({key}): {line}")
        parameters[key] = value
    for key in AREAS:
        if key not in parameters:
            raise MergeError(f"line {line_number}: the device has no {key}: {line}")
        try:
            parameters[key] = number(parameters[key])
        except ValueError as error:
            raise MergeError(f"line {line_number}: {key} is not a number: {line}") from error
    return words[0], nodes[:4], nodes[4], parameters


def oriented(nets, parameters):
    """Return the nets and parameters with drain and source in name order."""
    drain, gate, source, body = nets
    if drain <= source:
        return nets, parameters
    flipped = {SWAPPED.get(key, key): value for key, value in parameters.items()}
    return [source, gate, drain, body], flipped


def merge_lines(lines):
    """Return the lines with each group of parallel fingers written once."""
    groups = {}
    order = []
    for line_number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise MergeError(f"line {line_number}: continuation lines are not read: {line}")
        parsed = parse_instance(line, line_number)
        if parsed is None:
            order.append(line)
            continue
        name, nets, model, parameters = parsed
        nets, parameters = oriented(nets, parameters)
        fixed = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS))
        key = (model.lower(), tuple(nets), fixed)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "nets": nets, "fixed": fixed, "areas": []}
            order.append(key)
        groups[key]["areas"].append([parameters[area] for area in AREAS])
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        count = len(group["areas"])
        means = [sum(column) / count for column in zip(*group["areas"])]
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{area}={mean:.6g}" for area, mean in zip(AREAS, means)]
        words += [f"{key}={value}" for key, value in group["fixed"]]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    return merged


def count_transistors(lines):
    """Return the fingers that the lines hold: one a line, or m where it is given."""
    total = 0
    for line in lines:
        found = transistor_words(line)
        if found:
            counts = [int(word.split("=")[1]) for word in found[0] if word.lower().startswith("m=")]
            total += counts[0] if counts else 1
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist", type=Path, help="flat extracted netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        merged = merge_lines(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    before, after = count_transistors(lines), count_transistors(merged)
    if before != after or before == 0:
        print(f"merge: {args.netlist}: {before} fingers in, {after} out", file=sys.stderr)
        return 1
    lines_in = sum(1 for line in lines if transistor_words(line))
    lines_out = sum(1 for line in merged if transistor_words(line))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(merged) + "\n")
    print(f"merge: {args.netlist}: {lines_in} transistor lines into {lines_out}, {before} fingers kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
