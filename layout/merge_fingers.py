#!/usr/bin/env python3
"""Joins the per-finger transistors of a Magic extraction back into multi-finger devices.

Magic lists every finger as its own transistor. In parallel they are exactly
one device with nf fingers, which ngspice evaluates several times faster.
Capacitors, resistors and every other line pass through unchanged.
"""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("ad", "as", "pd", "ps")
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def parameters(text):
    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"unparsed parameter {item!r}")
        try:
            values[name] = spice_number(value)
        except ValueError:
            raise ValueError(f"unparsed value {item!r}") from None
    for name in SUMMED + ("w", "l"):
        if name not in values:
            raise ValueError(f"device without {name}")
    return values


def merge(lines):
    groups = {}
    order = []
    output = []
    for number, line in enumerate(lines, start=1):
        match = DEVICE.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        try:
            values = parameters(rest)
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        key = (tuple(sorted((drain, source))), gate, bulk, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           **{field: 0.0 for field in SUMMED}}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["fingers"] += 1
        if drain != group["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for field in SUMMED:
            group[field] += values[field]

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        _, gate, bulk, model, width, length = item
        fingers = group["fingers"]
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={width * fingers:.6g} l={length:.6g} nf={fingers} "
            + " ".join(f"{field}={group[field]:.6g}" for field in SUMMED))
    return merged, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    try:
        merged, devices = merge(lines)
    except ValueError as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: {argv[1]}: no transistor found", file=sys.stderr)
        return 1
    try:
        with open(argv[2], "w") as handle:
            handle.write("\n".join(merged) + "\n")
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}: {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
