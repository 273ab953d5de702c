#!/usr/bin/env python3
"""Copies signoff's results tables of the whole runs into the README, with the source of each row."""

import datetime
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
README = os.path.join(ROOT, "README.md")
BEGIN = "<!-- results: written by doc/results.py from the whole signoff runs -->"
END = "<!-- end of results -->"
RUNS = ("lahm", "lahm_core")


def configuration(config):
    """Row names keyed by their about text, and the cells with a layout, of a configuration and its includes."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = {spec["about"]: spec["name"] for spec in data.get("spec", []) if "about" in spec}
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    if "include" in data:
        more_rows, more_drawn = configuration(data["include"])
        rows |= more_rows
        drawn |= more_drawn
    return rows, drawn


def sources(values, drawn):
    """Netlists that each row's figures came from.

    signoff calls a netlist schematic while any block in it is, so a run whose
    drawn cells are extracted and the rest simulated from schematics is named
    here by both.
    """
    names = {"layout": "extracted layout",
             "schematic": f"extracted {', '.join(sorted(drawn))}, other blocks schematic" if drawn else "schematic"}
    found = {}
    with open(values) as handle:
        header = handle.readline().strip().split(",")
        if header[:2] != ["row", "where"] or "netlist" not in header:
            raise ValueError(f"{values}: unexpected header {header}")
        column = header.index("netlist")
        for line in handle:
            fields = line.strip().split(",")
            if len(fields) != len(header):
                raise ValueError(f"{values}: unparsed line {line.strip()!r}")
            netlist = fields[column]
            if netlist not in names:
                raise ValueError(f"{values}: unknown netlist {netlist!r}")
            found.setdefault(fields[0], set()).add(names[netlist])
    return found


def table(run):
    folder = os.path.join(ROOT, "build", "signoff", run, "spec")
    with open(os.path.join(folder, "table.md")) as handle:
        lines = handle.read().strip().splitlines()
    names, drawn = configuration(os.path.join("signoff", run + ".toml"))
    netlists = sources(os.path.join(folder, "values.csv"), drawn)
    out = [lines[0] + " Source |", lines[1] + "---|"]
    for line in lines[2:]:
        about = re.split(r"(?<!\\)\|", line)[1].strip().replace("\\|", "|")
        if about not in names:
            raise ValueError(f"{run}: no row has the about text {about!r}")
        source = " and ".join(sorted(netlists.get(names[about], ()))) or "no figure"
        out.append(f"{line} {source} |")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(folder, "table.md")))
    return "\n".join(out), stamp.strftime("%Y-%m-%d")


def main():
    blocks = []
    for run in RUNS:
        try:
            text, stamp = table(run)
        except (OSError, ValueError) as error:
            print(f"results: {error}; run 'make signoff' first", file=sys.stderr)
            return 1
        blocks.append(f"From `signoff run signoff/{run}.toml` of {stamp}:\n\n{text}")
    block = BEGIN + "\n\n" + "\n\n".join(blocks) + "\n\n" + END
    with open(README) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(README, "w") as handle:
        handle.write(head + block + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
