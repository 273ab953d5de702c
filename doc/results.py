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
RUNS = ("lahm", "lahm_core", "lahm_rx")


def load(config):
    """Spec rows, cells and corners of a configuration and its includes."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    specs, cells, corners = data.get("spec", []), data.get("cell", []), data.get("corner", [])
    if "include" in data:
        more_specs, more_cells, more_corners = load(data["include"])
        specs, cells, corners = specs + more_specs, cells + more_cells, corners + more_corners
    return specs, cells, corners


def configuration(config):
    """Row names keyed by their about text, and the cells with a layout, of a configuration and its includes."""
    specs, cells, _ = load(config)
    rows = {spec["about"]: spec["name"] for spec in specs if "about" in spec}
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    return rows, drawn


def read_values(values):
    """Rows of signoff's values.csv, each with its row, where, value, unit and netlist."""
    with open(values) as handle:
        header = handle.readline().strip().split(",")
        if header[:2] != ["row", "where"] or not {"value", "unit", "netlist"} <= set(header):
            raise ValueError(f"{values}: unexpected header {header}")
        found = []
        for line in handle:
            if not line.strip():
                continue
            fields = line.strip().split(",")
            if len(fields) != len(header):
                raise ValueError(f"{values}: unparsed line {line.strip()!r}")
            entry = dict(zip(header, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise ValueError(f"{values}: unparsed value in {line.strip()!r}") from None
            found.append(entry)
    return found


def netlist_names(drawn):
    """Words for signoff's netlist labels.

    signoff calls a netlist schematic while any block in it is, so a run whose
    drawn cells are extracted and the rest simulated from schematics is named
    here by both.
    """
    return {"layout": "extracted layout",
            "schematic": f"extracted {', '.join(sorted(drawn))}, other blocks schematic" if drawn else "schematic"}


def model_rows(specs):
    """Rows whose figure the real-number model prints."""
    return {spec["name"] for spec in specs if spec.get("figure", "").startswith("model.")}


def run_folder(where):
    """Folder name of a run: "tt sample 3" is tt_sample_3 and "tt gain_lo_v=1" is tt_gain_lo_v_1."""
    return where.replace(" ", "_").replace("=", "_")


def cells_in_run(folder, drawn):
    """Drawn cells that a run folder's netlist holds; a folder that keeps no cells.spice is taken to hold all."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return set(drawn)
    with open(path, errors="replace") as handle:
        defined = {line.split()[1] for line in handle if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    return set(drawn) & defined


def sources(values, drawn, models=(), figures=None):
    """Netlists that each row's figures came from; a model row names the netlist its model was fitted to.

    With figures (each row's BENCH.NAME), the drawn cells are those of the run
    folder beside values.csv that made the figure, since a bench of a few
    blocks leaves the drawn ones out.
    """
    found = {}
    for entry in read_values(values):
        used = drawn
        if figures is not None and entry["row"] in figures:
            bench = figures[entry["row"]].split(".", 1)[0]
            folder = os.path.join(os.path.dirname(values), bench, run_folder(entry["where"]))
            used = cells_in_run(folder, drawn)
        names = netlist_names(used)
        if entry["netlist"] not in names:
            raise ValueError(f"{values}: unknown netlist {entry['netlist']!r}")
        source = names[entry["netlist"]]
        if entry["row"] in models:
            source = f"model, fitted to {source}"
        found.setdefault(entry["row"], set()).add(source)
    return found


def run_date(spec_folder):
    """Date of a whole run, taken from its table."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(spec_folder, "table.md")))
    return stamp.strftime("%Y-%m-%d")


def table(run):
    folder = os.path.join(ROOT, "build", "signoff", run, "spec")
    with open(os.path.join(folder, "table.md")) as handle:
        lines = handle.read().strip().splitlines()
    names, drawn = configuration(os.path.join("signoff", run + ".toml"))
    specs = load(os.path.join("signoff", run + ".toml"))[0]
    figures = {spec["name"]: spec["figure"] for spec in specs}
    netlists = sources(os.path.join(folder, "values.csv"), drawn, model_rows(specs), figures)
    out = [lines[0] + " Source |", lines[1] + "---|"]
    for line in lines[2:]:
        about = re.split(r"(?<!\\)\|", line)[1].strip().replace("\\|", "|")
        if about not in names:
            raise ValueError(f"{run}: no row has the about text {about!r}")
        source = " and ".join(sorted(netlists.get(names[about], ()))) or "no figure"
        out.append(f"{line} {source} |")
    return "\n".join(out), run_date(folder)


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
