#!/usr/bin/env python3
"""Long records of the LAHM model: multitone spectrum, LO sweep, model against transistors at three drives."""

import argparse
import datetime
import glob
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run  # noqa: E402
from run import measure  # noqa: E402

RECORDS = os.path.join(ROOT, "doc", "records")
PUMP_HZ = 2 * 1.22e9
WANTED_HZ = 2.445e9
SMALL_AMP = 1e-3

OFFSET_CLASSES = ("load", "mixer", "lo_device", "lo_load", "cmfb_input", "follower", "sink")
OFFSET_COUNTS = {"load": 2, "mixer": 4, "lo_device": 4, "lo_load": 4, "cmfb_input": 2, "follower": 2, "sink": 2}

# baseband tones on a 0.25 MHz grid, none on a second- or third-order product of the others
MULTITONE_HZ = (1.0e6, 4.0e6, 5.5e6, 7.25e6, 9.75e6)
MULTITONE_WINDOW = (200e-9, 4.2e-6)
MULTITONE_DBM = -30.0
SPECTRUM_TOP_HZ = 12e6
BIN_HZ = 0.25e6

LO_SCALES = [round(0.5 + 0.1 * step, 2) for step in range(11)]


class RecordError(Exception):
    pass


def pin_amplitude(dbm):
    """Peak voltage at a matched 50 ohm pin for an available power."""
    return math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def stimulus(mode, tones, t_stop=400e-9, lo_scale=1.0, dvt=None, sample_every=10):
    values = {"mode": mode, "lo_scale": lo_scale, "tone_count": len(tones), "t_stop": t_stop, "dt": 5e-12,
              "sample_every": sample_every}
    for n, (hz, amp) in enumerate(tones):
        values |= {f"tone{n}_hz": hz, f"tone{n}_amp": amp, f"tone{n}_phase": 0.0}
    values |= {f"dvt{k}": (dvt or {}).get(k, 0.0) for k in range(8)}
    return values


def drive_runs(folder):
    """Model bench runs at tt for each LO drive, keyed by the drive in volts."""
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "model", "tt_lo_amp_*"))):
        match = re.fullmatch(r"tt_lo_amp_([0-9.]+)", os.path.basename(path))
        if not match:
            raise RecordError(f"{path}: not a run named by its LO drive")
        runs[float(match.group(1))] = path
    if len(runs) != 3:
        raise RecordError(f"{folder}: expected model bench runs at three LO drives, found {len(runs)}")
    return runs


def printed_figures(path):
    """name = value lines that the model bench printed."""
    log = os.path.join(path, "command.log")
    if not os.path.isfile(log):
        raise RecordError(f"{path}: no command.log")
    figures = {}
    with open(log) as handle:
        for line in handle:
            key, equals, value = line.partition(" = ")
            if equals and re.fullmatch(r"\w+", key.strip()):
                try:
                    figures[key.strip()] = float(value)
                except ValueError:
                    raise RecordError(f"{log}: {line.strip()!r} is not a figure") from None
    for name in ("model_gain_db", "transistor_gain_db", "law_gain_db", "gate0_h1_v", "ro_i0_v",
                 "offset_sigma_i_mv", "offset_sigma_q_mv", "model_bw_mhz"):
        if name not in figures:
            raise RecordError(f"{log}: no {name}")
    return figures


def write_record(name, comments, columns, rows):
    os.makedirs(RECORDS, exist_ok=True)
    path = os.path.join(RECORDS, name + ".csv")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")
    print(f"wrote {os.path.relpath(path, ROOT)}")


def lo_sweep(fitted, work):
    rows = []
    for scale in LO_SCALES:
        record = run.simulate(fitted, stimulus(1, [(WANTED_HZ, SMALL_AMP)], lo_scale=scale),
                              os.path.join(work, f"lo_sweep_{scale:g}"))
        gain = run.conversion_gain(record, WANTED_HZ, SMALL_AMP, fitted["lo_hz"])
        current = np.mean([record.printed[f"pair_{pair}_idc"] for pair in ("ip", "in", "qp", "qn")])
        rows.append((scale, scale * fitted["gate0_h1_amp"], gain.gain_i_db, gain.gain_q_db, current * 1e6,
                     record.printed["rl_ohm"]))
    return rows


def model_against_transistors(fitted, runs, nominal, work):
    """The swept-LO model (law mode, fitted at the nominal drive, its gate waveform scaled to each
    drive's first harmonic) and the model refitted at each drive, against the transistors."""
    figures = {drive: printed_figures(path) for drive, path in runs.items()}
    rows, refit = [], []
    for drive, printed in figures.items():
        scale = printed["gate0_h1_v"] / figures[nominal]["gate0_h1_v"]
        record = run.simulate(fitted, stimulus(1, [(WANTED_HZ, SMALL_AMP)], lo_scale=scale),
                              os.path.join(work, f"drive_{drive:g}"))
        model_db = run.conversion_gain(record, WANTED_HZ, SMALL_AMP, fitted["lo_hz"]).gain_db
        transistor_db = printed["transistor_gain_db"]
        rows.append((drive, printed["gate0_h1_v"], model_db, transistor_db, model_db - transistor_db))
        refit.append((drive, printed["model_gain_db"] - transistor_db, printed["law_gain_db"] - transistor_db,
                      printed["ro_i0_v"]))
    return rows, refit


def offset_rows(printed):
    """Each class's devices per output, one-sigma mismatch, one device's output offset and share of I."""
    rows = []
    for name in OFFSET_CLASSES:
        unit = "pct" if name == "lo_load" else "mv"
        for figure in (f"sigma_{name}_{unit}", f"offset_{name}_mv", f"share_{name}_pct"):
            if figure not in printed:
                raise RecordError(f"the model bench printed no {figure}")
        rows.append((name, OFFSET_COUNTS[name], printed[f"sigma_{name}_{unit}"], "%" if unit == "pct" else "mV",
                     printed[f"offset_{name}_mv"], printed[f"share_{name}_pct"]))
    return rows


def multitone(fitted, work):
    amp = pin_amplitude(MULTITONE_DBM)
    tones = [(PUMP_HZ + hz, amp) for hz in MULTITONE_HZ]
    record = run.simulate(fitted, stimulus(1, tones, t_stop=MULTITONE_WINDOW[1], sample_every=20),
                          os.path.join(work, "multitone"))
    bins = np.arange(BIN_HZ, SPECTRUM_TOP_HZ + BIN_HZ / 2, BIN_HZ)
    levels = {}
    for label, out in (("i", record.out_i), ("q", record.out_q)):
        levels[label] = np.array([abs(measure.tone(record.time, out, hz, MULTITONE_WINDOW)) for hz in bins])

    is_tone = np.isin(np.round(bins / BIN_HZ), np.round(np.array(MULTITONE_HZ) / BIN_HZ))
    gains = 20 * np.log10(np.concatenate([levels[label][is_tone] for label in "iq"]) / amp)
    flatness = float(gains.max() - gains.min())
    tone_level = np.mean(np.concatenate([levels[label][is_tone] for label in "iq"]))
    product = max(levels[label][~is_tone].max() for label in "iq")
    rows = [(hz, 20 * np.log10(levels["i"][n]), 20 * np.log10(levels["q"][n])) for n, hz in enumerate(bins)]
    return rows, flatness, 20 * np.log10(product / tone_level)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("drive_runs", help="signoff sim output folder of the model bench at tt and three LO drives")
    parser.add_argument("--nominal", type=float, default=0.4, help="LO drive whose fit the long records use")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records_model"))
    args = parser.parse_args(argv[1:])

    try:
        runs = drive_runs(args.drive_runs)
        if args.nominal not in runs:
            raise RecordError(f"{args.drive_runs}: no run at the nominal drive {args.nominal:g} V")
        fitted = run.read_parameters(os.path.join(runs[args.nominal], "model_fitted.txt"))
        today = datetime.date.today().isoformat()
        made = f"made by model/records.py (make records) on {today}"
        bench = (f"signoff sim signoff/lahm.toml model --corner tt --at lo_amp=... in "
                 f"{os.path.relpath(args.drive_runs, ROOT)} (extracted lahm_core, other blocks schematic)")
        source = f"model in law mode, fitted at tt and an LO drive of {args.nominal:g} V by {bench}"

        rows, flatness, product = multitone(fitted, args.work)
        write_record("multitone", [
            made, source,
            f"five RF tones at 2.44 GHz plus the baseband tones, {MULTITONE_DBM:g} dBm available each, "
            f"window {MULTITONE_WINDOW[0] * 1e9:g} ns to {MULTITONE_WINDOW[1] * 1e6:g} us",
            "tones_hz = " + ", ".join(f"{hz:g}" for hz in MULTITONE_HZ),
            f"flatness_db = {flatness:.3f}",
            f"largest_product_dbc = {product:.1f}"],
            ("baseband_hz", "out_i_dbv", "out_q_dbv"), rows)

        write_record("lo_sweep", [
            made, source,
            f"gain of a {WANTED_HZ / 1e9:g} GHz tone, lo_scale multiplies the gate waveform's harmonics at tt",
            "rl_ohm is the drain's resistance at dc in law mode"],
            ("lo_scale", "gate_h1_v", "gain_i_db", "gain_q_db", "pair_current_ua", "rl_ohm"),
            lo_sweep(fitted, args.work))

        printed = {drive: printed_figures(path) for drive, path in runs.items()}
        write_record("offset", [
            made,
            f"model bench at tt and an LO drive of {args.nominal:g} V: {bench}",
            "sigma: one-sigma threshold (lo_load: resistance) of one device, from 100 fixed-seed mismatch samples "
            "at dc; offset: the output offset of one device at one sigma; share: of the I output's variance",
            f"offset_sigma_i_mv = {printed[args.nominal]['offset_sigma_i_mv']:.2f}",
            f"offset_sigma_q_mv = {printed[args.nominal]['offset_sigma_q_mv']:.2f}",
            "offset sigma at each drive, I and Q: " + ", ".join(
                f"{figures['offset_sigma_i_mv']:.2f} and {figures['offset_sigma_q_mv']:.2f} mV at {drive:g} V"
                for drive, figures in printed.items())],
            ("class", "devices_per_output", "sigma", "unit", "offset_mv", "share_pct"), offset_rows(printed[args.nominal]))

        rows, refit = model_against_transistors(fitted, runs, args.nominal, args.work)
        write_record("model_vs_transistors", [
            made, source + ", with lo_scale set to each drive's gate0 first harmonic over the nominal one",
            f"transistors: the conversion bench at each drive, in the same runs",
            "model in measured mode refitted at each drive, less the transistors: " +
            ", ".join(f"{row[1]:+.2f} dB at {row[0]:g} V" for row in refit),
            "model in law mode fitted at each drive with its own gate waveform, less the transistors: " +
            ", ".join(f"{row[2]:+.2f} dB at {row[0]:g} V" for row in refit),
            "ro0 I0 fitted at each drive: " + ", ".join(f"{row[3]:.3f} V at {row[0]:g} V" for row in refit)],
            ("lo_drive_v", "gate_h1_v", "model_gain_db", "transistor_gain_db", "error_db"), rows)
    except (RecordError, run.ModelError, measure.MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
