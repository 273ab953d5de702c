#!/usr/bin/env python3
"""Writes the generated parts of doc/datasheet.rst and doc/records/transistor_curves.csv from a whole signoff run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results  # noqa: E402

ROOT = results.ROOT
RUN = os.path.join(ROOT, "build", "signoff")
DATASHEET = os.path.join(ROOT, "doc", "datasheet.rst")
RECORDS = os.path.join(ROOT, "doc", "records")
MAIN, CORE, RECEIVER = results.RUNS
CORE_CHECKS = ("drc", "lvs", "pex")
CURVES = "transistor_curves.csv"
CURVE_COLUMNS = ("corner", "curve", "frequency_hz", "db")

MODEL_RECORDS = {
    "multitone": ("model's multitone record", ("baseband_hz", "out_i_dbv", "out_q_dbv")),
    "lo_sweep": ("model's LO sweep record",
                 ("lo_scale", "gate_h1_v", "gain_i_db", "gain_q_db", "pair_current_ua", "rl_ohm")),
    "offset": ("model's offset record", ("class", "devices_per_output", "sigma", "unit", "offset_mv", "share_pct")),
    "model_vs_transistors": ("record of the model against the transistors",
                             ("lo_drive_v", "gate_h1_v", "model_gain_db", "transistor_gain_db", "error_db")),
}

CHARACTERISATION = "characterisation.csv"
CHARACTERISATION_COLUMNS = ("part", "figure", "corner", "samples", "worst", "where", "least", "greatest", "unit",
                            "source", "run")
CHARACTERISATION_PARTS = {"lahm": "LAHM", "rx_high": "Receiver, high gain", "rx_low": "Receiver, low gain"}
# keyed by lahm's name of each figure; the receiver's benches carry rx_ in front
CHARACTERISATION_FIGURES = {
    "two_tone.iip3_dbm": "Input IP3 at the lower tone level, worst of I, Q and both products",
    "two_tone.iip3_high_level_dbm": "Input IP3 from the tones 6 dB higher",
    "two_tone.im3_slope_min": "Rise of the IM3 products over the 6 dB step, least, in dB per dB",
    "two_tone.im3_slope_max": "Rise of the IM3 products over the 6 dB step, greatest, in dB per dB",
    "two_tone.iip2_dbm": "Input IP2 with no mismatch, worse of I and Q",
    "two_tone.gain_dc_source_db": "Gain from the source EMF, extrapolated to DC, higher of I and Q",
    "p1db.p1db_dbm": "Input 1 dB compression point, worse of I and Q",
    "p1db.gain_small_db": "Conversion gain at the lowest level of the compression sweep",
    "two_tone_mismatch.iip2_dbm": "Input IP2 over the mismatch samples, worse of I and Q",
    "two_tone_mismatch.iip3_dbm": "Input IP3 over the mismatch samples",
    "two_tone_mismatch.iq_gain_imbalance_db": "I/Q gain imbalance, I over Q",
    "two_tone_mismatch.iq_phase_imbalance_deg": "I/Q phase imbalance, Q against I less 90 degrees",
    "two_tone_mismatch.gain_dc_source_db": "Gain from the source EMF, extrapolated to DC, over the mismatch "
                                           "samples",
    "lo_leakage.leak_lo_dbm": "LO leakage into the RF source at f_LO (1.22 GHz)",
    "lo_leakage.leak_2lo_dbm": "LO leakage into the RF source at 2 f_LO (2.44 GHz)",
    "computed.reflected_offset_gamma_1_mv": "DC offset from the 2 f_LO leakage fully reflected (computed)",
    "computed.reflected_offset_gamma_0p32_mv": "DC offset from the 2 f_LO leakage with 10 dB return loss "
                                              "(computed)",
    "gain_band.gain_2405_db": "Conversion gain, channel at 2.405 GHz",
    "gain_band.gain_2425_db": "Conversion gain, channel at 2.425 GHz",
    "gain_band.gain_2445_db": "Conversion gain, channel at 2.445 GHz",
    "gain_band.gain_2465_db": "Conversion gain, channel at 2.465 GHz",
    "gain_band.gain_2485_db": "Conversion gain, channel at 2.485 GHz",
    "gain_band.band_gain_min_db": "Lowest conversion gain over the band",
    "gain_band.band_gain_spread_db": "Conversion gain spread over the band",
    "power.power_mw": "Supply power, whole circuit",
    "power.power_lna_mw": "Supply power, LNA",
    "power.power_lo_buffers_mw": "Supply power, eight LO buffers",
    "power.power_core_mw": "Supply power, lahm_core (the total less the other blocks)",
    "power.power_bb_buffers_mw": "Supply power, four baseband buffers",
    "power.power_bias_mw": "Supply power, bias",
}
CHARACTERISATION_CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_low", "ff_cold")


def characterisation_key(part, figure):
    """Lahm's name of a figure in the record, checked against the part that it belongs to."""
    bench, _, name = figure.partition(".")
    receiver = part.startswith("rx_")
    if bench == "computed":
        return figure
    if bench.startswith("rx_") != receiver:
        raise DatasheetError(f"figure {figure!r} does not belong to part {part!r}")
    return f"{bench[3:] if receiver else bench}.{name}"


FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
SIMULATOR_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|to|at)\s*=.*)?")
SAMPLE = re.compile(r"(\S+) sample (\d+)")
RESPONSE = re.compile(r"response_([iq])_(\d+(?:p\d+)?)_db")
S11_TONE = re.compile(r"s11_(\d+)_db")


class DatasheetError(Exception):
    pass


# printed figures

def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text!r} is not finite")
    return value


def read_printed(folder):
    """Every figure that a run printed, each name with its values.

    post.log holds the measurement script's output alone, so any other line
    in it fails. run.log and command.log also hold the simulator's own output,
    so only their figure lines are read.
    """
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    logs = [name for name in ("post.log", "command.log", "run.log") if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise DatasheetError(f"{folder}: no post.log, command.log or run.log")
    printed = {}
    for log in logs:
        path = os.path.join(folder, log)
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, start=1):
                text = line.strip()
                if log == "post.log":
                    if not text or text.startswith("note:"):
                        continue
                    match = FIGURE_LINE.fullmatch(text)
                    if not match:
                        raise DatasheetError(f"{path}:{number}: unparsed line {text!r}")
                else:
                    match = SIMULATOR_LINE.fullmatch(line.rstrip("\n"))
                    if not match:
                        continue
                printed.setdefault(match.group(1), []).append(finite(match.group(2), f"{path}:{number}"))
    return printed


def single(printed, name):
    values = printed.get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"figure {name} printed {len(values)} times, expected once")
    return values[0]


def first(name):
    return lambda printed: single(printed, name)


def lower(*names):
    return lambda printed: min(single(printed, name) for name in names)


def worst_s11_tone(printed):
    """Frequency in MHz of the tone with the highest S11."""
    tones = {int(match.group(1)): single(printed, name)
             for name in printed if (match := S11_TONE.fullmatch(name))}
    if not tones:
        raise DatasheetError("no S11 tone figures")
    return float(max(tones, key=tones.get))


# printed figures of the table: name, parameter, unit, bench, value
FIGURES = (
    ("conversion.gain_i_db", "Conversion gain, I", "dB", "conversion", first("gain_i_db")),
    ("conversion.gain_q_db", "Conversion gain, Q", "dB", "conversion", first("gain_q_db")),
    ("conversion.power_mw", "Supply power with the LO running, every corner", "mW", "conversion",
     first("power_mw")),
    ("conversion.out_cm_i_v", "Output common mode, I", "V", "conversion", first("out_cm_i_v")),
    ("conversion.out_cm_q_v", "Output common mode, Q", "V", "conversion", first("out_cm_q_v")),
    ("conversion.mix_cm_error_mv", "Mixer output common mode against vcm_ref, worse channel", "mV", "conversion",
     first("mix_cm_error_mv")),
    ("conversion.offset_mv", "Output DC offset with no mismatch, worse of I and Q", "mV", "conversion",
     first("offset_mv")),
    ("conversion.mixer_margin_v", "Mixing device drain above its gate crest less VTN", "V", "conversion",
     first("mixer_margin_v")),
    ("conversion.cmfb_floor_margin_v", "PMOS load gates above the CMFB amplifier's output floor", "V", "conversion",
     first("cmfb_floor_margin_v")),
    ("conversion.sink_margin_v", "Follower sinks, VDS - VDSsat", "V", "conversion", first("sink_margin_v")),
    ("bandwidth.bw_i_mhz", "Baseband -3 dB bandwidth, I", "MHz", "bandwidth", first("bw_i_mhz")),
    ("bandwidth.bw_q_mhz", "Baseband -3 dB bandwidth, Q", "MHz", "bandwidth", first("bw_q_mhz")),
    ("compression.gain_large_db", "Conversion gain at -25 dBm available, worse of I and Q", "dB", "compression",
     first("gain_large_db")),
    ("s11.s11_*_db", "Frequency of the worst S11 tone", "MHz", "s11", worst_s11_tone),
    ("cmfb_loop.pm_stopped_*_deg", "CMFB phase margin, LO stopped, worse of I and Q", "deg", "cmfb_loop",
     lower("pm_stopped_i_deg", "pm_stopped_q_deg")),
    ("cmfb_loop.pm_running_*_deg", "CMFB phase margin, LO running, worse of I and Q", "deg", "cmfb_loop",
     lower("pm_running_i_deg", "pm_running_q_deg")),
    ("cmfb_loop.crossover_stopped_*_mhz", "CMFB crossover, LO stopped, lower of I and Q", "MHz", "cmfb_loop",
     lower("crossover_stopped_i_mhz", "crossover_stopped_q_mhz")),
    ("cmfb_loop.crossover_running_*_mhz", "CMFB crossover, LO running, lower of I and Q", "MHz", "cmfb_loop",
     lower("crossover_running_i_mhz", "crossover_running_q_mhz")),
    ("cmfb_loop.cm_tau_running_ns", "Common-mode time constant with the LO running, worse of I and Q", "ns",
     "cmfb_loop", first("cm_tau_running_ns")),
    ("cmfb_loop.tail_pm_stopped_deg", "Tail loop phase margin, LO stopped", "deg", "cmfb_loop",
     first("tail_pm_stopped_deg")),
    ("cmfb_loop.tail_pm_running_deg", "Tail loop phase margin, LO running", "deg", "cmfb_loop",
     first("tail_pm_running_deg")),
    ("cmfb_loop.tail_crossover_stopped_mhz", "Tail loop crossover, LO stopped", "MHz", "cmfb_loop",
     first("tail_crossover_stopped_mhz")),
    ("cmfb_loop.tail_crossover_running_mhz", "Tail loop crossover, LO running", "MHz", "cmfb_loop",
     first("tail_crossover_running_mhz")),
    ("startup.iref_op_ua", "Bias reference current", "uA", "startup", first("iref_op_ua")),
    ("noise.rb_share_running_pct", "Gate-bias resistors' share of the output noise (noise estimate)", "%", "noise",
     first("rb_share_running_pct")),
    ("noise.pmos_share_running_pct", "Core PMOS devices' share of the output noise (noise estimate)", "%", "noise",
     first("pmos_share_running_pct")),
    ("noise_lo.nf_lo_running_white_db", "DSB noise figure with the LO running, flicker left out", "dB", "noise_lo",
     first("nf_lo_running_white_db")),
    ("noise_lo.share_rb_pct", "Gate-bias resistors' share of the output noise, LO running", "%", "noise_lo",
     first("share_rb_pct")),
    ("noise_lo.share_mixer_flicker_pct", "Mixing devices' flicker share, LO running (scaled)", "%", "noise_lo",
     first("share_mixer_flicker_pct")),
    ("noise_lo.share_mixer_pct", "Mixing devices' thermal share, LO running", "%", "noise_lo",
     first("share_mixer_pct")),
    ("noise_lo.share_lo_input_pct", "LO buffers' input resistors' share, LO running", "%", "noise_lo",
     first("share_lo_input_pct")),
    ("noise_lo.share_load_pct", "PMOS loads' thermal share, LO running", "%", "noise_lo", first("share_load_pct")),
)


# runs

def read_table(path):
    """Rows of signoff's table.md, each as its cells keyed by the header."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]

    header = cells(lines[0])
    if header[:2] != ["Row", "Limit"] or not {"Unit", "Status"} <= set(header):
        raise DatasheetError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        rows.append(dict(zip(header, fields)))
    return rows


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such report")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unparsed report, {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: report has no verdict or checks")
    return report


def corner_of(where):
    """Corner and sample of a run; a run at set parameters ("tt gain_lo_v=1") has its corner first."""
    match = SAMPLE.fullmatch(where)
    return (match.group(1), int(match.group(2))) if match else (where.split()[0], None)


def read_run(top, name):
    """Rows, values and printed figures of one whole run of signoff/NAME.toml."""
    folder = os.path.join(top, name)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run")
    report = read_report(os.path.join(folder, "report.json"))
    spec = os.path.join(folder, "spec")
    table = read_table(os.path.join(spec, "table.md"))
    values_path = os.path.join(spec, "values.csv")
    if not os.path.isfile(values_path):
        raise DatasheetError(f"{values_path}: no such values file")
    config = os.path.join("signoff", name + ".toml")
    specs, cells, corners = results.load(config)
    specs = {entry["name"]: entry for entry in specs}
    by_about = {entry["about"]: entry["name"] for entry in specs.values() if "about" in entry}
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    try:
        values = results.read_values(values_path)
        sources = results.sources(values_path, drawn, results.model_rows(specs.values()),
                                  {row: entry["figure"] for row, entry in specs.items()})
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    order = [corner["name"] for corner in corners]

    rows = []
    for entry in table:
        if entry["Row"] not in by_about:
            raise DatasheetError(f"{name}: no row has the about text {entry['Row']!r}")
        rows.append(by_about[entry["Row"]])

    # every value is checked against the figure that its run folder printed
    printed = {}
    for entry in values:
        if entry["row"] not in specs:
            raise DatasheetError(f"{values_path}: unknown row {entry['row']!r}")
        corner = corner_of(entry["where"])[0]
        if corner not in order:
            raise DatasheetError(f"{values_path}: unknown corner {corner!r}")
        bench, figure = specs[entry["row"]]["figure"].split(".", 1)
        key = (bench, entry["where"])
        if key not in printed:
            printed[key] = read_printed(os.path.join(spec, bench, results.run_folder(entry["where"])))
        if not any(math.isclose(value, entry["value"], rel_tol=1e-4, abs_tol=1e-9)
                   for value in printed[key].get(figure, [])):
            raise DatasheetError(f"{name}: {entry['row']} at {entry['where']} is {entry['value']:g} in values.csv, "
                                 f"but {bench}/{entry['where']} printed no such {figure}")
    return {
        "name": name,
        "date": results.run_date(spec),
        "rows": rows,
        "specs": specs,
        "values": values,
        "sources": sources,
        "printed": printed,
        "corners": order,
        "limits": {by_about[entry["Row"]]: entry["Limit"] for entry in table},
        "statuses": {by_about[entry["Row"]]: entry["Status"] for entry in table},
        "verdict": report["verdict"],
        "checks": report["checks"],
    }


def bench_corners(run, bench):
    """Corners, in the configuration's order, at which a bench ran with no mismatch sample."""
    found = {where for (name, where) in run["printed"] if name == bench and corner_of(where)[1] is None}
    if not found:
        raise DatasheetError(f"{run['name']}: no row comes from the {bench} bench")
    return [corner for corner in run["corners"] if corner in found]


def bench_source(run, bench):
    rows = [name for name, entry in run["specs"].items() if entry["figure"].split(".")[0] == bench]
    return " and ".join(sorted(set().union(*(run["sources"].get(row, set()) for row in rows))))


def samples(run, bench):
    """Sample folders of a bench, corner by corner, in sample order."""
    found = {}
    for name, where in run["printed"]:
        corner, sample = corner_of(where)
        if name == bench and sample is not None:
            found.setdefault(corner, []).append((sample, where))
    return {corner: [where for _, where in sorted(found[corner])] for corner in run["corners"] if corner in found}


# numbers and tables

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return f"{value:.0f}" if "e+" in text else text


def wrap(text):
    return textwrap.fill(text, 79, break_long_words=False, break_on_hyphens=False)


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return "\n".join(lines)


def run_words(run):
    return f"``signoff run signoff/{run['name']}.toml`` of {run['date']}"


def spread(values, typical):
    return [number(min(values)), number(typical) if typical is not None else "no tt run", number(max(values))]


def row_line(run, name):
    entry = run["specs"][name]
    found = [(item["where"], item["value"]) for item in run["values"] if item["row"] == name]
    limit = run["limits"][name] + (", stretch" if entry.get("stretch") else "")
    if not found:
        return [f"``{name}``", escape(entry["about"]), limit, "", "", "", entry.get("unit", ""),
                "no figure in this run", f"{run['name']}, {run['date']}"]
    values = [value for _, value in found]
    at_tt = [value for where, value in found if corner_of(where)[0] == "tt"]
    pick = max if "max" in entry else min
    typical = pick(at_tt) if at_tt else None
    source = " and ".join(sorted(run["sources"][name]))
    return ([f"``{name}``", escape(entry["about"]), limit] + spread(values, typical)
            + [entry.get("unit", ""), source, f"{run['name']}, {run['date']}"])


def figure_line(run, figure):
    label, parameter, unit, bench, value_of = figure
    values, typical = [], None
    for corner in bench_corners(run, bench):
        try:
            value = value_of(run["printed"][(bench, corner)])
        except DatasheetError as error:
            raise DatasheetError(f"{run['name']}: {bench}/{corner}: {error}") from None
        values.append(value)
        if corner == "tt":
            typical = value
    return ([f"``{label}``", escape(parameter), ""] + spread(values, typical)
            + [unit, bench_source(run, bench), f"{run['name']}, {run['date']}"])


# generated parts

def part_figures(main, core):
    lines = [row_line(main, name) for name in main["rows"]]
    lines += [row_line(core, name) for name in core["rows"]]
    lines += [figure_line(main, figure) for figure in FIGURES]
    intro = (f"Generated by doc/datasheet.py from the whole runs {run_words(main)}, which ended SIGNOFF "
             f"{main['verdict']}, and {run_words(core)}, which ended SIGNOFF {core['verdict']}. The first rows "
             "are the specification's and the project's rows, with their limits. The rest are figures that the "
             "benches print at every corner. Minimum and maximum run over the corners, and over "
             "every mismatch sample for the rejection rows, whose typical column holds the worst tt sample. "
             "The Source column names the netlist of each figure.")
    table = list_table(["Name", "Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source", "Run"], lines,
                       widths=[14, 30, 9, 7, 7, 7, 5, 14, 9])
    return wrap(intro) + "\n\n" + table


def lna_share(printed):
    return sum(single(printed, name) for name in printed if name.startswith("share_lna_"))


RECEIVER_FIGURES = (
    ("gain_low", "Conversion gain in low gain, worse of I and Q", "dB", "rx_response", first("gain_low_db")),
    ("iq_phase_error_high", "Phase of Q against I in high gain, distance from +90 degrees", "deg", "rx_response",
     first("iq_phase_error_high_deg")),
    ("lna_share", "The LNA's share of the output noise, LO running, high gain", "%", "rx_noise_lo", lna_share),
    ("source_share", "The source's share of the output noise, LO running, high gain", "%", "rx_noise_lo",
     first("share_source_pct")),
    ("lna_low_current", "Supply current of the LNA in low gain", "mA", "rx_stability", first("lna_low_ma")),
)


def part_receiver(receiver):
    lines = [row_line(receiver, name) for name in receiver["rows"]]
    lines += [figure_line(receiver, figure) for figure in RECEIVER_FIGURES]
    intro = (f"Generated by doc/datasheet.py from {run_words(receiver)}, which ended SIGNOFF "
             f"{receiver['verdict']}. The rows are the receiver's own, with their limits, and the rest are "
             "figures that its benches print. Minimum and maximum run over the corners at which each bench ran.")
    table = list_table(["Name", "Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source", "Run"], lines,
                       widths=[14, 30, 9, 7, 7, 7, 5, 14, 9])
    return wrap(intro) + "\n\n" + table


def part_unmet(main):
    lines = []
    for name in main["rows"]:
        entry, status = main["specs"][name], main["statuses"][name]
        if status.startswith("met"):
            continue
        unit = entry.get("unit", "")
        found = [(item["value"], item["where"]) for item in main["values"] if item["row"] == name]
        if not found:
            lines.append([f"``{name}``", f"{main['limits'][name]} {unit}", "no figure", "", "", "", "", status])
            continue
        bound = entry["max"] if "max" in entry else entry["min"]
        sign = 1 if "max" in entry else -1
        worst = max(found, key=lambda item: sign * item[0])
        best = min(found, key=lambda item: sign * item[0])
        meeting = sum(sign * value <= sign * bound for value, _ in found)
        counted = "sample" if any(corner_of(where)[1] for _, where in found) else "corner"
        counted += "" if len(found) == 1 else "s"
        lines.append([f"``{name}``", f"{main['limits'][name]} {unit}", f"{number(worst[0])} {unit}", worst[1],
                      f"{number(best[0])} {unit}", best[1], f"{meeting} of {len(found)} {counted}", status])
    intro = (f"Generated by doc/datasheet.py from {run_words(main)}, on the same netlist as the table above. "
             "The Status column is signoff's wording, which calls a figure schematic while any block of its "
             "netlist is.")
    if not lines:
        return wrap(intro + " Every row is met.")
    table = list_table(["Row", "Limit", "Worst", "Where", "Best", "Where", "Meeting the limit", "Status"], lines)
    return wrap(intro) + "\n\n" + table


def curves(main):
    """Per-tone response and S11 of every corner, as rows of the curves record."""
    rows = []
    with_response = []
    for corner in bench_corners(main, "bandwidth"):
        tones = {}
        for name in main["printed"][("bandwidth", corner)]:
            if match := RESPONSE.fullmatch(name):
                frequency = float(match.group(2).replace("p", ".")) * 1e6
                tones[(match.group(1), frequency)] = single(main["printed"][("bandwidth", corner)], name)
        with_response.append(bool(tones))
        if tones and {frequency for channel, frequency in tones if channel == "i"} != \
                {frequency for channel, frequency in tones if channel == "q"}:
            raise DatasheetError(f"{main['name']}: bandwidth/{corner} has different I and Q tones")
        for (channel, frequency), value in sorted(tones.items()):
            rows.append((corner, f"response_{channel}", frequency, value))
    if any(with_response) and not all(with_response):
        raise DatasheetError(f"{main['name']}: the per-tone response is printed at some corners only")
    for corner in bench_corners(main, "s11"):
        printed = main["printed"][("s11", corner)]
        tones = sorted((int(match.group(1)), single(printed, name))
                       for name in printed if (match := S11_TONE.fullmatch(name)))
        if not tones:
            raise DatasheetError(f"{main['name']}: s11/{corner} printed no S11 tone")
        rows.extend((corner, "s11", frequency * 1e6, value) for frequency, value in tones)
    return rows, all(with_response)


def write_curves(path, main, rows, with_response):
    comments = [f"written by doc/datasheet.py from signoff run signoff/{main['name']}.toml of {main['date']}",
                f"source: {bench_source(main, 'bandwidth')}",
                "response: gain from the RF pin to the differential output at each baseband tone; "
                "s11: reflection at the RF port with the LO running"]
    if not with_response:
        comments.append(f"the run of {main['date']} printed no per-tone baseband response, "
                        "so this record holds S11 alone")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        handle.write(",".join(CURVE_COLUMNS) + "\n")
        for corner, curve, frequency, value in rows:
            handle.write(f"{corner},{curve},{frequency:.0f},{value:.6g}\n")


def part_curves(main, with_response):
    source = bench_source(main, "bandwidth")
    text = [f"Generated by doc/datasheet.py from {run_words(main)}, on the transistors ({source}). "
            "It copies the figures into doc/records/transistor_curves.csv, from which doc/plot_datasheet.py "
            "draws the plots."]
    if with_response:
        text.append(".. figure:: datasheet_response.png\n   :alt: baseband response at each corner\n\n"
                    "   Conversion gain at each tone of the bandwidth bench, from the RF pin to the "
                    "differential output, I solid and Q dashed.")
    else:
        text.append(f"The run of {main['date']} printed no per-tone baseband response, so the response curves "
                    "are not drawn. The bandwidth rows and figures in the table come from the same tones.")
    text.append(".. figure:: datasheet_s11.png\n   :alt: S11 at each corner\n\n"
                "   Input reflection at the RF port with the LO running, at each tone of the s11 bench.")
    return "\n\n".join(wrap(part) if not part.startswith("..") else part for part in text)


def offsets(main):
    """Worst output offset, sign kept, and the mean and standard deviation of I and Q, at each corner."""
    lines = []
    for corner, wheres in samples(main, "rejection").items():
        if len(wheres) < 2:
            raise DatasheetError(f"{main['name']}: rejection at {corner} has fewer than two samples")
        figures = []
        for where in wheres:
            printed = main["printed"][("rejection", where)]
            try:
                figures.append([single(printed, name) for name in ("offset_mv", "offset_i_mv", "offset_q_mv")])
            except DatasheetError as error:
                raise DatasheetError(f"{main['name']}: rejection/{where}: {error}") from None
        figures = np.array(figures)
        worst = int(np.argmax(np.abs(figures[:, 0])))
        lines.append({
            "corner": corner,
            "samples": len(wheres),
            "worst_mv": figures[worst, 0],
            "worst_sample": corner_of(wheres[worst])[1],
            "mean_i_mv": figures[:, 1].mean(),
            "sigma_i_mv": figures[:, 1].std(ddof=1),
            "mean_q_mv": figures[:, 2].mean(),
            "sigma_q_mv": figures[:, 2].std(ddof=1),
        })
    if not lines:
        raise DatasheetError(f"{main['name']}: no rejection samples")
    return lines


def offset_comparison(lines, found):
    """The model's offset sigma against the samples' spread at tt."""
    if "offset" not in found:
        return "The model's offset record (doc/records/offset.csv) has not been made."
    typical = [line for line in lines if line["corner"] == "tt"]
    if not typical:
        raise DatasheetError("no rejection samples at tt to compare the model's offset with")
    line, meta = typical[0], found["offset"][1]
    return (f"At tt the model gives an offset sigma of {meta['offset_sigma_i_mv']:.1f} mV on I and "
            f"{meta['offset_sigma_q_mv']:.1f} mV on Q (doc/records/offset.csv), against a standard deviation over "
            f"the {line['samples']} samples of {line['sigma_i_mv']:.1f} mV on I and {line['sigma_q_mv']:.1f} mV on Q. "
            f"With {line['samples']} samples a standard deviation lies within {chi_band(line['samples'])} "
            "its true value nine times in ten.")


def chi_band(samples):
    """The 90% band of a sample standard deviation over the true one, as text."""
    low, high = CHI_BANDS.get(samples, (None, None))
    if low is None:
        return "a band not tabulated here"
    return f"{low:.2f} to {high:.2f} times"


# sqrt(chi2(p, n - 1) / (n - 1)) at p = 0.05 and 0.95
CHI_BANDS = {10: (0.61, 1.37), 20: (0.73, 1.26), 40: (0.81, 1.18)}


def part_offset(main, found=None):
    lines = offsets(main)
    counts = sorted({line["samples"] for line in lines})
    count = str(counts[0]) if len(counts) == 1 else " to ".join(str(value) for value in (counts[0], counts[-1]))
    intro = (f"Generated by doc/datasheet.py from the rejection samples of {run_words(main)}, {count} fixed-seed "
             f"mismatch samples at each corner ({bench_source(main, 'rejection')}). The offset is the mean "
             "differential output over the 200 ns window with the 2.445 GHz tone applied. The worst column gives "
             "the largest offset of either output over the samples, with its sign, and the sample that gave it. "
             "The standard deviation is taken over the samples with n - 1.")
    table = list_table(
        ["Corner", "Worst (mV)", "Sample", "Mean I (mV)", "Std. dev. I (mV)", "Mean Q (mV)", "Std. dev. Q (mV)"],
        [[line["corner"], f"{line['worst_mv']:.1f}", str(line["worst_sample"]), f"{line['mean_i_mv']:.1f}",
          f"{line['sigma_i_mv']:.1f}", f"{line['mean_q_mv']:.1f}", f"{line['sigma_q_mv']:.1f}"] for line in lines])
    return wrap(intro) + "\n\n" + table + "\n\n" + wrap(offset_comparison(lines, found or {}))


def part_core(core):
    lines, notes = [], []
    for check in CORE_CHECKS + ("faults",):
        entry = core["checks"].get(check)
        if entry is None and check == "faults":
            continue
        try:
            items = [(item["name"], item["status"], item["text"]) for item in entry["items"]]
            status = entry["status"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{core['name']}: report has no readable {check} check") from None
        if not items:
            raise DatasheetError(f"{core['name']}: report's {check} check has no item")
        lines += [[check, item_status, f"{name}: {text}"] for name, item_status, text in items]
        notes += [note for note in entry.get("notes", []) if note not in notes]
    rows = []
    for name in core["rows"]:
        entry = core["specs"][name]
        found = [item["value"] for item in core["values"] if item["row"] == name]
        if found:
            worst = max(found) if "max" in entry else min(found)
            rows.append(f"Its row {name} gives {number(worst)} {entry.get('unit', '')} at worst, against the "
                        f"limit of {core['limits'][name]} {entry.get('unit', '')}.")
    intro = (f"Generated by doc/datasheet.py from {run_words(core)}, which ended SIGNOFF {core['verdict']}. "
             + " ".join(rows) + (" " if rows else "") + "Its checks of the drawn core:")
    text = wrap(intro) + "\n\n" + list_table(["Check", "Status", "Result"], [[escape(cell) for cell in line]
                                                                       for line in lines])
    if notes:
        text += "\n\nThe run left out the following:\n\n" + "\n".join(f"- {escape(note)}" for note in notes)
    return text


# model records

def read_record(path, columns, text=()):
    """Comment lines, their key = value entries and the columns of a record."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    comments, meta, rows = [], {}, []
    with open(path) as handle:
        lines = list(enumerate(handle, start=1))
    index = 0
    while index < len(lines) and lines[index][1].startswith("#"):
        comment = lines[index][1][1:].strip()
        comments.append(comment)
        key, equals, value = comment.partition(" = ")
        if equals and re.fullmatch(r"\w+", key):
            meta[key] = value.strip()
        index += 1
    if not comments:
        raise DatasheetError(f"{path}: no comment lines naming its command, date and source")
    if index == len(lines) or tuple(lines[index][1].strip().split(",")) != tuple(columns):
        raise DatasheetError(f"{path}: header is not {','.join(columns)}")
    for number, line in lines[index + 1:]:
        if not line.strip():
            continue
        fields = line.strip().split(",")
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        rows.append([field if name in text else finite(field, f"{path}:{number}")
                     for name, field in zip(columns, fields)])
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    data = {name: [row[position] for row in rows] for position, name in enumerate(columns)}
    data = {name: (values if name in text else np.array(values)) for name, values in data.items()}
    return comments, meta, data


def read_models(folder):
    """Model records found in the folder, and the names of those missing."""
    found, missing = {}, []
    for name, (_, columns) in MODEL_RECORDS.items():
        try:
            found[name] = read_record(os.path.join(folder, name + ".csv"), columns,
                                      ("class", "unit") if name == "offset" else ())
        except FileNotFoundError:
            missing.append(name)
    if "model_vs_transistors" in found:
        data = found["model_vs_transistors"][2]
        difference = np.abs(data["model_gain_db"] - data["transistor_gain_db"])
        if np.any(np.abs(np.abs(data["error_db"]) - difference) > 0.011):
            raise DatasheetError(f"{folder}/model_vs_transistors.csv: error_db is not the model less the transistors")
    if "multitone" in found:
        meta = found["multitone"][1]
        for key in ("tones_hz", "flatness_db", "largest_product_dbc"):
            if key not in meta:
                raise DatasheetError(f"{folder}/multitone.csv: no '# {key} = ...' line")
        tones = [finite(value, f"{folder}/multitone.csv: tones_hz") for value in re.split(r"[,\s]+", meta["tones_hz"])
                 if value]
        if not tones:
            raise DatasheetError(f"{folder}/multitone.csv: tones_hz lists no tone")
        meta["tones"] = tones
        for key in ("flatness_db", "largest_product_dbc"):
            meta[key] = finite(meta[key], f"{folder}/multitone.csv: {key}")
    if "offset" in found:
        meta = found["offset"][1]
        for key in ("offset_sigma_i_mv", "offset_sigma_q_mv"):
            if key not in meta:
                raise DatasheetError(f"{folder}/offset.csv: no '# {key} = ...' line")
            meta[key] = finite(meta[key], f"{folder}/offset.csv: {key}")
        shares = found["offset"][2]["share_pct"]
        if abs(float(np.sum(shares)) - 100) > 0.5:
            raise DatasheetError(f"{folder}/offset.csv: the shares add up to {float(np.sum(shares)):.2f}%, not 100%")
    return found, missing


def header_block(name, comments):
    return (f"The first lines of doc/records/{name}.csv read::\n\n"
            + "\n".join(f"   # {comment}" for comment in comments))


def part_model(found, missing):
    text = ["Generated by doc/datasheet.py from the model's records in doc/records/. Every figure here comes "
            "from the model, except the transistor column of the comparison, and each record names the command "
            "and date that made it."]
    for name in missing:
        text.append(f"The {MODEL_RECORDS[name][0]} (doc/records/{name}.csv) has not been made.")

    if "multitone" in found:
        comments, meta, _ = found["multitone"]
        tones = [number(tone / 1e6) for tone in meta["tones"]]
        tones = tones[0] if len(tones) == 1 else ", ".join(tones[:-1]) + " and " + tones[-1]
        text.append(f"With tones at {tones} MHz, the model's multitone spectrum is flat within "
                    f"{number(meta['flatness_db'])} dB, and its largest product lies at "
                    f"{number(meta['largest_product_dbc'])} dBc.")
        text.append(header_block("multitone", comments))
        text.append(".. figure:: datasheet_multitone.png\n   :alt: multitone spectrum of the model\n\n"
                    "   Output spectrum of the model with the multitone input, I and Q.")

    if "lo_sweep" in found:
        comments, _, data = found["lo_sweep"]
        rows = [["LO scale", number(data["lo_scale"].min()), number(data["lo_scale"].max()), "ratio"],
                ["Gate LO amplitude, first harmonic", number(data["gate_h1_v"].min()),
                 number(data["gate_h1_v"].max()), "V"],
                ["Conversion gain, I", number(data["gain_i_db"].min()), number(data["gain_i_db"].max()), "dB"],
                ["Conversion gain, Q", number(data["gain_q_db"].min()), number(data["gain_q_db"].max()), "dB"],
                ["Pair current", number(data["pair_current_ua"].min()), number(data["pair_current_ua"].max()),
                 "uA"],
                ["Drain resistance at DC", number(data["rl_ohm"].min()), number(data["rl_ohm"].max()), "ohm"]]
        text.append(f"The LO sweep runs the model at {len(data['lo_scale'])} LO amplitudes.")
        text.append(list_table(["Quantity", "Least", "Greatest", "Unit"], rows))
        text.append(header_block("lo_sweep", comments))

    if "model_vs_transistors" in found:
        comments, _, data = found["model_vs_transistors"]
        rows = [[number(drive), number(gate), number(model), number(transistor), number(error)]
                for drive, gate, model, transistor, error in zip(
                    data["lo_drive_v"], data["gate_h1_v"], data["model_gain_db"], data["transistor_gain_db"],
                    data["error_db"])]
        text.append(f"At the {len(rows)} LO drives where the model was compared with the transistors, the largest "
                    f"difference in gain is {number(float(np.max(np.abs(data['error_db']))))} dB.")
        text.append(list_table(["LO drive (V)", "Gate LO, first harmonic (V)", "Model gain (dB)",
                                "Transistor gain (dB)", "Difference (dB)"], rows))
        text.append(header_block("model_vs_transistors", comments))

    if "lo_sweep" in found and "model_vs_transistors" in found:
        text.append(".. figure:: datasheet_lo_sweep.png\n   :alt: gain and pair current against the LO amplitude\n\n"
                    "   Conversion gain and pair current of the model against the gate LO amplitude, with the "
                    "transistors' gain at the compared drives.")

    if "offset" in found:
        comments, meta, data = found["offset"]
        rows = [[escape(name), str(int(count)), number(sigma), escape(unit), number(offset), number(share)]
                for name, count, sigma, unit, offset, share in zip(
                    data["class"], data["devices_per_output"], data["sigma"], data["unit"], data["offset_mv"],
                    data["share_pct"])]
        text.append(f"The model's output offset is {number(meta['offset_sigma_i_mv'])} mV (one sigma) on I and "
                    f"{number(meta['offset_sigma_q_mv'])} mV on Q, from every device class below, each device "
                    "mismatching on its own.")
        text.append(list_table(["Class", "Devices per output", "Sigma", "Unit", "Offset of one device (mV)",
                                "Share of I (%)"], rows))
        text.append(header_block("offset", comments))
    return "\n\n".join(wrap(part) if not part.startswith((".. ", "The first lines")) else part
                         for part in text)


# characterisation record

def read_characterisation(path):
    """Comment lines and rows of the characterisation record; None when it has not been made."""
    if not os.path.isfile(path):
        return None
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(next(csv.reader(body[:1]))) != CHARACTERISATION_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(CHARACTERISATION_COLUMNS)}")
    rows = []
    for number, fields in enumerate(csv.reader(body[1:]), start=len(comments) + 2):
        if not fields:
            continue
        if len(fields) != len(CHARACTERISATION_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(CHARACTERISATION_COLUMNS)}")
        row = dict(zip(CHARACTERISATION_COLUMNS, fields))
        if row["part"] not in CHARACTERISATION_PARTS:
            raise DatasheetError(f"{path}:{number}: unknown part {row['part']!r}")
        try:
            row["key"] = characterisation_key(row["part"], row["figure"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if row["key"] not in CHARACTERISATION_FIGURES:
            raise DatasheetError(f"{path}:{number}: unknown figure {row['figure']!r}")
        if row["corner"] not in CHARACTERISATION_CORNERS:
            raise DatasheetError(f"{path}:{number}: unknown corner {row['corner']!r}")
        for name in ("worst", "least", "greatest"):
            row[name] = finite(row[name], f"{path}:{number}")
        if not row["samples"].isdigit():
            raise DatasheetError(f"{path}:{number}: unparsed sample count {row['samples']!r}")
        row["samples"] = int(row["samples"])
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    for family in sorted({row["part"].split("_")[0] for row in rows}):
        if not any(comment.startswith(f"{family} command: ") for comment in comments):
            raise DatasheetError(f"{path}: no comment line naming the command of the {family} run")
    return comments, rows


def characterisation_cell(row):
    if not row["samples"]:
        return number(row["worst"])
    sample = row["where"].split(" sample ")[1]
    return (f"{number(row['worst'])} (sample {sample} of {row['samples']}, {number(row['least'])} to "
            f"{number(row['greatest'])})")


def part_characterisation(found):
    if found is None:
        return wrap(f"The characterisation record (doc/records/{CHARACTERISATION}) has not been made.")
    comments, rows = found
    parts = [part for part in CHARACTERISATION_PARTS if any(row["part"] == part for row in rows)]
    cells = {}
    for row in rows:
        place = (row["key"], row["corner"], row["part"])
        if place in cells:
            raise DatasheetError(f"{row['figure']} at {row['corner']} appears twice for {row['part']}")
        cells[place] = row

    # netlist and run of each part, from its measured rows
    heads = {}
    for part in parts:
        measured = [row for row in rows if row["part"] == part and not row["figure"].startswith("computed.")]
        heads[part] = (", ".join(sorted({row["source"] for row in measured})) or "computed only",
                       ", ".join(sorted({row["run"] for row in measured})))
    lines = [["Source", "", *(escape(heads[part][0]) for part in parts), ""],
             ["Run", "", *(heads[part][1] for part in parts), ""]]
    for key, about in CHARACTERISATION_FIGURES.items():
        for corner in CHARACTERISATION_CORNERS:
            found_here = [cells.get((key, corner, part)) for part in parts]
            if not any(found_here):
                continue
            unit = next(row["unit"] for row in found_here if row)
            lines.append([escape(about), corner, *(characterisation_cell(row) if row else "" for row in found_here),
                          unit])
    runs = []
    for run in sorted({row["run"] for row in rows}):
        command, _, date = run.rpartition(", ")
        runs.append(f"``{command}`` of {date}" if command else run)
    intro = (f"Copied by doc/datasheet.py from doc/records/{CHARACTERISATION}, which doc/characterisation.py "
             f"wrote from the run{'s' if len(runs) > 1 else ''} {' and '.join(runs)}. LAHM and the receiver's two gain modes stand side by side, "
             "with the netlist and run of each in the first two rows. An empty cell was not run at that corner. "
             "A sampled figure gives its worst sample and the least and greatest over the fixed-seed mismatch "
             "samples at the corner. The worst is the lowest intercept, compression point and gain, the highest "
             "leakage, offset and power, and the largest imbalance of either sign.")
    table = list_table(["Parameter", "Corner", *(CHARACTERISATION_PARTS[part] for part in parts), "Unit"], lines,
                       widths=[30, 9, *(16 for _ in parts), 5])
    return wrap(intro) + "\n\n" + table + "\n\n" + header_block("characterisation", comments)


# datasheet

def markers(part):
    return f".. generated {part}: doc/datasheet.py", f".. end of generated {part}"


def fill(text, parts):
    for part, body in parts.items():
        begin, end = markers(part)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"the datasheet has no single pair of markers for {part}")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = f"{head}{begin}\n\n{body}\n\n{end}{tail}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, help="folder of the whole run (default build/signoff)")
    parser.add_argument("--records", default=RECORDS, help="folder of the records (default doc/records)")
    parser.add_argument("--datasheet", default=DATASHEET, help="datasheet to fill (default doc/datasheet.rst)")
    parser.add_argument("--require-records", action="store_true", help="fail when a model record is missing")
    args = parser.parse_args(argv)

    try:
        main_run = read_run(args.run, MAIN)
        core_run = read_run(args.run, CORE)
        receiver_run = read_run(args.run, RECEIVER)
        found, missing = read_models(args.records)
        if missing and args.require_records:
            raise DatasheetError("no model record " + ", ".join(f"{name}.csv" for name in missing)
                                 + f" in {args.records}")
        rows, with_response = curves(main_run)
        characterised = read_characterisation(os.path.join(args.records, CHARACTERISATION))
        if characterised is None and args.require_records:
            raise DatasheetError(f"no record {CHARACTERISATION} in {args.records}")
        parts = {
            "figures": part_figures(main_run, core_run),
            "unmet": part_unmet(main_run),
            "curves": part_curves(main_run, with_response),
            "offset": part_offset(main_run, found),
            "core": part_core(core_run),
            "receiver": part_receiver(receiver_run),
            "model": part_model(found, missing),
            "characterisation": part_characterisation(characterised),
        }
        if not os.path.isfile(args.datasheet):
            raise DatasheetError(f"{args.datasheet}: no such datasheet")
        with open(args.datasheet) as handle:
            text = fill(handle.read(), parts)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.records, exist_ok=True)
    write_curves(os.path.join(args.records, CURVES), main_run, rows, with_response)
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    for name in missing + ([] if characterised else [CHARACTERISATION[:-4]]):
        print(f"datasheet: no {name}.csv in {args.records}, so the datasheet says that it has not been made")
    if not with_response:
        print(f"datasheet: the run of {main_run['date']} printed no per-tone baseband response")
    return 0


if __name__ == "__main__":
    sys.exit(main())
