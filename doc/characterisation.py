#!/usr/bin/env python3
"""Collects the figures of a make characterise run into doc/records/characterisation.csv."""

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
CONFIG = os.path.join("benches", "characterise.toml")
RUN = os.path.join(ROOT, "build", "characterise")
RECORD = os.path.join(ROOT, "doc", "records", "characterisation.csv")
COLUMNS = datasheet.CHARACTERISATION_COLUMNS
FOLDER = re.compile(r"(.+?)(?:_sample_(\d+))?")

# reflection at the rf port for the offset from 2 f_lo leakage: an open or short, and an
# antenna filter with 10 dB return loss
REFLECTIONS = (("1", 1.0), ("0p32", 10 ** (-10 / 20)))


def largest(values):
    return max(values, key=abs)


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
    ("two_tone_mismatch", "iq_gain_imbalance_db", "dB", largest),
    ("two_tone_mismatch", "iq_phase_imbalance_deg", "deg", largest),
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


class CharacterisationError(Exception):
    pass


def bench_runs(spec, bench):
    """Printed figures of each run of a bench, keyed by corner, each a list of (where, figures)."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise CharacterisationError(f"{folder}: no such bench folder")
    runs = {}
    for name in sorted(os.listdir(folder)):
        corner, sample = FOLDER.fullmatch(name).groups()
        where = corner if sample is None else f"{corner} sample {sample}"
        try:
            printed = datasheet.read_printed(os.path.join(folder, name))
        except datasheet.DatasheetError as error:
            raise CharacterisationError(str(error)) from None
        runs.setdefault(corner, []).append((int(sample or 0), where, printed))
    if not runs:
        raise CharacterisationError(f"{folder}: no run")
    return {corner: [(where, printed) for _, where, printed in sorted(found)] for corner, found in runs.items()}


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


def collect(run, run_label, source):
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise CharacterisationError(f"{spec}: no such run")
    order = [corner["name"] for corner in results.load(CONFIG)[2]]
    benches = {}
    lines = []
    for bench, figure, unit, pick in FIGURES:
        if bench not in benches:
            benches[bench] = bench_runs(spec, bench)
            unknown = set(benches[bench]) - set(order)
            if unknown:
                raise CharacterisationError(f"{bench}: unknown corner {sorted(unknown)[0]!r}")
        for corner in sorted(benches[bench], key=order.index):
            runs = benches[bench][corner]
            samples = sum(1 for where, _ in runs if " sample " in where)
            worst, where, least, greatest = summary(runs, figure, pick)
            lines.append([f"{bench}.{figure}", corner, samples, worst, where, least, greatest, unit, source,
                          run_label])

    # offset from reflected 2 f_lo leakage of each sample, with the near-dc gain of the same corner
    for corner in sorted(benches["lo_leakage"], key=order.index):
        runs = benches["lo_leakage"][corner]
        if corner not in benches["two_tone"]:
            raise CharacterisationError(f"no two-tone run at {corner} for the gain near DC")
        gain = summary(benches["two_tone"][corner], "gain_dc_source_db", max)[0]
        samples = sum(1 for where, _ in runs if " sample " in where)
        for label, gamma in REFLECTIONS:
            offsets = [(measure.reflected_offset_mv(datasheet.single(printed, "leak_2lo_dbm"), gamma, gain), where)
                       for where, printed in runs]
            worst, where = max(offsets)
            lines.append([f"computed.reflected_offset_gamma_{label}_mv", corner, samples, worst, where,
                          min(offsets)[0], worst, "mV",
                          "computed from lo_leakage.leak_2lo_dbm and two_tone.gain_dc_source_db", run_label])
    return lines


def write(path, lines, comments):
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for line in lines:
            writer.writerow([f"{field:.6g}" if isinstance(field, float) else field for field in line])


def run_source(spec):
    """Netlist words of the run, from the netlist column of its values."""
    _, cells, _ = results.load(CONFIG)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, help="folder of the run (default build/characterise)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--output", default=RECORD, help="record to write (default doc/records/characterisation.csv)")
    args = parser.parse_args(argv)

    try:
        spec = os.path.join(args.run, "spec")
        if not os.path.isfile(os.path.join(spec, "table.md")):
            raise CharacterisationError(f"{spec}: no table.md, so the run did not finish")
        date = results.run_date(spec)
        source = run_source(spec)
        lines = collect(args.run, f"make characterise, {date}", source)
    except CharacterisationError as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1

    low, high = (freq / 1e9 for freq in measure.TWO_TONE_HZ)
    comments = [
        f"written by doc/characterisation.py from the run of {date}",
        f"command: {args.command}",
        f"netlist: {source}",
        f"two tones at {low:g} and {high:g} GHz (7.5 and 12.5 MHz at the output, 5 MHz apart), IM3 at 2.5 and "
        "17.5 MHz, IM2 at 5 MHz, window 200 to 600 ns; two_tone at -30 and -24 dBm a tone, two_tone_mismatch "
        "at -30 dBm",
        "each product is referred to the RF pin through the gain at its own frequency (one-pole fit through "
        "the two fundamentals); powers are available power of the 50 ohm source, leakage is power delivered "
        "into it",
        "p1db: one tone at 2.445 GHz from -40 to -1 dBm, the 1 dB point interpolated in dB; gain_band: -40 dBm, "
        "the RF 5 MHz above twice the LO",
        "samples: fixed-seed mismatch samples (0 for no mismatch); worst and where over them, least and greatest "
        "give the spread",
        "computed: the DC offset that 2 f_LO leakage makes when the source reflects it with |gamma| of 1 or "
        "0.32 (10 dB return loss), worst phase, from each leakage sample and the two-tone gain near DC at its corner",
    ]
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    write(args.output, lines, comments)
    print(f"wrote {args.output}: {len(lines)} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
