#!/usr/bin/env python3
"""Collects the figures of a make characterise run of LAHM or of the receiver into doc/records/characterisation.csv."""

import argparse
import csv
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402
import results  # noqa: E402

ROOT = results.ROOT
RECORD = os.path.join(ROOT, "doc", "records", "characterisation.csv")
COLUMNS = datasheet.CHARACTERISATION_COLUMNS
FOLDER = re.compile(r"(.+?)(?:_gain_lo_v_(\d+))?(?:_sample_(\d+))?")
RUN_LINE = re.compile(r"(lahm|rx) (?:command|netlist): .+")

# the receiver's gain pin in units of vdd, as its decks take it
GAIN_MODES = {"0": "high", "1": "low"}

# reflection at the rf port for the offset from 2 f_lo leakage: an open or short, and an
# antenna filter with 10 dB return loss
REFLECTIONS = (("1", 1.0), ("0p32", 10 ** (-10 / 20)))


# bench, figure, unit, and how the worst is picked
FIGURES = (
    ("two_tone", "iip3_dbm", "dBm", min),
    ("two_tone", "iip3_high_level_dbm", "dBm", min),
    ("two_tone", "im3_slope_min", "dB/dB", min),
    ("two_tone", "im3_slope_max", "dB/dB", max),
    ("two_tone", "iip2_dbm", "dBm", min),
    ("two_tone", "gain_dc_source_db", "dB", max),
    ("p1db", "p1db_dbm", "dBm", min),
    ("p1db", "gain_small_db", "dB", min),
    ("two_tone_mismatch", "iip2_dbm", "dBm", min),
    ("two_tone_mismatch", "iip3_dbm", "dBm", min),
    ("two_tone_mismatch", "iq_gain_imbalance_db", "dB", measure.largest),
    ("two_tone_mismatch", "iq_phase_imbalance_deg", "deg", measure.largest),
    ("lo_leakage", "leak_lo_dbm", "dBm", max),
    ("lo_leakage", "leak_2lo_dbm", "dBm", max),
    *(("gain_band", f"gain_{rf_hz / 1e6:.0f}_db", "dB", min) for rf_hz in measure.BAND_RF_HZ),
    ("gain_band", "band_gain_min_db", "dB", min),
    ("gain_band", "band_gain_spread_db", "dB", max),
    ("power", "power_mw", "mW", max),
    ("power", "power_lo_buffers_mw", "mW", max),
    ("power", "power_core_mw", "mW", max),
    ("power", "power_bb_buffers_mw", "mW", max),
    ("power", "power_bias_mw", "mW", max),
)

# the receiver's benches print lahm's figures, and the mismatch bench's gain near dc is kept
# for the offset
RX_FIGURES = (
    *((f"rx_{bench}", figure, unit, pick) for bench, figure, unit, pick in FIGURES),
    ("rx_two_tone_mismatch", "gain_dc_source_db", "dB", max),
    ("rx_power", "power_lna_mw", "mW", max),
)

PARTS = {
    "lahm": {
        "config": os.path.join("benches", "characterise.toml"),
        "run": os.path.join(ROOT, "build", "characterise"),
        "figures": FIGURES,
        "leakage": "lo_leakage",
        "gain": "two_tone",
    },
    "rx": {
        "config": os.path.join("benches", "characterise_rx.toml"),
        "run": os.path.join(ROOT, "build", "characterise_rx"),
        "figures": RX_FIGURES,
        "leakage": "rx_lo_leakage",
        "gain": "rx_two_tone_mismatch",
    },
}


class CharacterisationError(Exception):
    pass


def row_part(part, mode):
    return part if mode is None else f"{part}_{mode}"


def family(row_part_name):
    return row_part_name.split("_")[0]


def bench_runs(spec, bench, part):
    """Printed figures of each run of a bench, keyed by gain mode and corner, each a list of (where, figures)."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise CharacterisationError(f"{folder}: no such bench folder")
    runs = {}
    for name in sorted(os.listdir(folder)):
        corner, gain, sample = FOLDER.fullmatch(name).groups()
        if (gain is None) != (part == "lahm"):
            raise CharacterisationError(f"{folder}/{name}: a run of {part} "
                                        + ("with" if gain is not None else "without") + " a gain mode")
        if gain is not None and gain not in GAIN_MODES:
            raise CharacterisationError(f"{folder}/{name}: unknown gain mode {gain}")
        mode = GAIN_MODES.get(gain)
        where = corner if sample is None else f"{corner} sample {sample}"
        try:
            printed = datasheet.read_printed(os.path.join(folder, name))
        except datasheet.DatasheetError as error:
            raise CharacterisationError(str(error)) from None
        runs.setdefault((mode, corner), []).append((int(sample or 0), where, printed))
    if not runs:
        raise CharacterisationError(f"{folder}: no run")
    return {key: [(where, printed) for _, where, printed in sorted(found)] for key, found in runs.items()}


def summary(runs, figure, pick):
    """Worst, where, least and greatest of a figure over the runs at one corner."""
    values = []
    for where, printed in runs:
        try:
            values.append((datasheet.single(printed, figure), where))
        except datasheet.DatasheetError as error:
            raise CharacterisationError(f"{where}: {error}") from None
    worst = pick([value for value, _ in values])
    where = next(place for value, place in values if value == worst)
    return worst, where, min(value for value, _ in values), max(value for value, _ in values)


def collect(run, part, run_label, source):
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise CharacterisationError(f"{spec}: no such run")
    settings = PARTS[part]
    order = [corner["name"] for corner in results.load(settings["config"])[2]]
    modes = [None] if part == "lahm" else list(GAIN_MODES.values())
    benches = {}
    for bench in dict.fromkeys(bench for bench, _, _, _ in settings["figures"]):
        benches[bench] = bench_runs(spec, bench, part)
        unknown = {corner for _, corner in benches[bench]} - set(order)
        if unknown:
            raise CharacterisationError(f"{bench}: unknown corner {sorted(unknown)[0]!r}")
        for mode in modes:
            if not any(found == mode for found, _ in benches[bench]):
                raise CharacterisationError(f"{bench}: no run in {mode} gain")

    lines = []
    for mode in modes:
        label = row_part(part, mode)
        for bench, figure, unit, pick in settings["figures"]:
            for corner in order:
                runs = benches[bench].get((mode, corner))
                if runs is None:
                    continue
                samples = sum(1 for where, _ in runs if " sample " in where)
                worst, where, least, greatest = summary(runs, figure, pick)
                lines.append([label, f"{bench}.{figure}", corner, samples, worst, where, least, greatest, unit,
                              source, run_label])

        # offset from reflected 2 f_lo leakage of each sample, with the highest near-dc gain at its corner
        leakage, gain_bench = settings["leakage"], settings["gain"]
        for corner in order:
            runs = benches[leakage].get((mode, corner))
            if runs is None:
                continue
            if (mode, corner) not in benches[gain_bench]:
                raise CharacterisationError(f"no {gain_bench} run at {corner} for the gain near DC")
            gain = summary(benches[gain_bench][(mode, corner)], "gain_dc_source_db", max)[0]
            samples = sum(1 for where, _ in runs if " sample " in where)
            for name, gamma in REFLECTIONS:
                offsets = [(measure.reflected_offset_mv(datasheet.single(printed, "leak_2lo_dbm"), gamma, gain),
                            where) for where, printed in runs]
                worst, where = max(offsets)
                lines.append([label, f"computed.reflected_offset_gamma_{name}_mv", corner, samples, worst, where,
                              min(offsets)[0], worst, "mV",
                              f"computed from {leakage}.leak_2lo_dbm and {gain_bench}.gain_dc_source_db", run_label])
    return lines


def run_source(spec, config):
    """Netlist words of the run, from the netlist column of its values."""
    _, cells, _ = results.load(config)
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    values = os.path.join(spec, "values.csv")
    if not os.path.isfile(values):
        raise CharacterisationError(f"{values}: no such values file")
    try:
        found = set().union(*results.sources(values, drawn).values())
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    if len(found) != 1:
        raise CharacterisationError(f"{values}: the run names {len(found)} netlists, expected one")
    return found.pop()


def kept(path, part):
    """Comment lines and rows of the other part in an earlier record, so that one part can be run alone."""
    try:
        found = datasheet.read_characterisation(path)
    except datasheet.DatasheetError as error:
        raise CharacterisationError(str(error)) from None
    if found is None:
        return [], []
    comments, rows = found
    others = [comment for comment in comments
              if RUN_LINE.fullmatch(comment) and RUN_LINE.fullmatch(comment).group(1) != part]
    lines = [[row[column] for column in COLUMNS] for row in rows if family(row["part"]) != part]
    return others, lines


def method(parts):
    """Comment lines on how the figures were taken, those of each part present after the common ones."""
    low, high = (freq / 1e9 for freq in measure.TWO_TONE_HZ)
    lines = [
        f"two tones at {low:g} and {high:g} GHz (7.5 and 12.5 MHz at the output, 5 MHz apart), IM3 at 2.5 and "
        "17.5 MHz, IM2 at 5 MHz, window 200 to 600 ns; each product is referred to the RF pin through the gain "
        "at its own frequency (one-pole fit through the two fundamentals)",
        "powers are available power of the 50 ohm source, leakage is power delivered into it; p1db is "
        "interpolated in dB between the steps that bracket 1 dB; gain_band puts the RF 5 MHz above twice the LO",
        "samples: fixed-seed mismatch samples (0 for no mismatch); worst and where over them, least and greatest "
        "give the spread",
        "computed: the DC offset that 2 f_LO leakage makes when the source reflects it with |gamma| of 1 or "
        "0.32 (10 dB return loss), worst phase, from each leakage sample and the gain near DC at its corner",
    ]
    if "lahm" in parts:
        lines += [
            "part lahm: tones at -30 and -24 dBm a tone, two_tone_mismatch at -30 dBm; p1db from -40 to -1 dBm; "
            "gain_band at -40 dBm; leakage window 200 to 400 ns; the offset with the gain of two_tone",
        ]
    if "rx" in parts:
        lines += [
            "parts rx_high and rx_low: lahm_rx with gain_lo at 0 V and at vdd (gain_lo_v 0 and 1), each mode a "
            "run of its own",
            "rx tones at -55 and -49 dBm a tone in high gain, -39 and -33 dBm in low gain, rx_two_tone_mismatch "
            "at the lower level; rx_p1db at -60 dBm, then -40 to -31 dBm in 3 dB steps in high gain, and at "
            "-48 dBm, then -28 to -19 dBm in low gain",
            f"rx_gain_band at {measure.RX_BAND_LEVEL_DBM:g} dBm; leakage window 200 to 300 ns; the offset with "
            "the highest gain of rx_two_tone_mismatch over the samples at the corner and mode",
        ]
    return lines


def write(path, lines, comments):
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for line in lines:
            writer.writerow([f"{field:.6g}" if isinstance(field, float) else field for field in line])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=sorted(PARTS), help="lahm alone, or the receiver lahm_rx in both gain modes")
    parser.add_argument("run", nargs="?", help="folder of the run (default build/characterise or "
                                               "build/characterise_rx)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--output", default=RECORD, help="record to write (default doc/records/characterisation.csv)")
    args = parser.parse_args(argv)
    run = args.run or PARTS[args.part]["run"]

    try:
        spec = os.path.join(run, "spec")
        if not os.path.isfile(os.path.join(spec, "table.md")):
            raise CharacterisationError(f"{spec}: no table.md, so the run did not finish")
        date = results.run_date(spec)
        source = run_source(spec, PARTS[args.part]["config"])
        lines = collect(run, args.part, f"make characterise-{args.part}, {date}", source)
        others, other_lines = kept(args.output, args.part)
    except CharacterisationError as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1

    # each part keeps its own place, lahm first
    own = [f"{args.part} command: {args.command}", f"{args.part} netlist: {source}"]
    parts = sorted({args.part} | {RUN_LINE.fullmatch(comment).group(1) for comment in others}, key=list(PARTS).index)
    comments = ["written by doc/characterisation.py, each part from its own run"]
    for part in parts:
        comments += own if part == args.part else [comment for comment in others if comment.startswith(part + " ")]
    comments += method(parts)
    ordered = sorted(lines + other_lines, key=lambda line: list(PARTS).index(family(line[0])))
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    write(args.output, ordered, comments)
    print(f"wrote {args.output}: {len(lines)} lines of {args.part}, {len(other_lines)} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
