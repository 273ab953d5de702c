#!/usr/bin/env python3
"""Runs the real-number LAHM model in Icarus and reads its samples and figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

SOURCE = os.path.join(ROOT, "model", "lahm_model.sv")
WINDOW = measure.WINDOW
COLUMNS = ("time", "out_i", "out_q", "v_ip", "v_in", "v_qp", "v_qn")
PARAMETERS = "params.txt"
SAMPLES = "samples.txt"
LOG = "model.log"
PROGRAM = "lahm_model.vvp"
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class ModelError(Exception):
    pass


@dataclass
class Record:
    """Samples of one model run and the name = value lines it printed."""
    time: np.ndarray
    out_i: np.ndarray
    out_q: np.ndarray
    v_ip: np.ndarray
    v_in: np.ndarray
    v_qp: np.ndarray
    v_qn: np.ndarray
    printed: dict = field(default_factory=dict)
    folder: str = ""


class Conversion(NamedTuple):
    gain_i_db: float
    gain_q_db: float
    iq_phase_deg: float

    @property
    def gain_db(self):
        return measure.worst([self.gain_i_db, self.gain_q_db], min)


class Offset(NamedTuple):
    i_v: float
    q_v: float


# parameter file

def write_parameters(path, fitted, stimulus):
    shared = sorted(set(fitted) & set(stimulus))
    if shared:
        raise ModelError(f"named both as fitted and as stimulus: {', '.join(shared)}")
    lines = []
    for name, value in {**fitted, **stimulus}.items():
        if not re.fullmatch(r"\w+", str(name)):
            raise ModelError(f"parameter name {name!r} is not a single word")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"parameter {name} = {value!r} is not finite")
        lines.append(f"{name} {number!r}\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


def read_parameters(path):
    """A name value file as a dict."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ModelError(f"{path}:{number}: expected a name and a value")
            name, text = fields
            if name in values:
                raise ModelError(f"{path}:{number}: {name} is given twice")
            try:
                values[name] = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
    return values


# icarus

def compile_model(folder):
    """Compiles the model into folder once, and again only when the source is newer."""
    program = os.path.join(folder, PROGRAM)
    if os.path.isfile(program) and os.path.getmtime(program) >= os.path.getmtime(SOURCE):
        return program
    try:
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program, SOURCE],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    if result.returncode != 0 or not os.path.isfile(program):
        raise ModelError(f"iverilog failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return program


def simulate(fitted: dict, stimulus: dict, folder: str, timeout: float = 3600.0) -> Record:
    """Writes the parameter file into folder, runs the model there and reads its record."""
    os.makedirs(folder, exist_ok=True)
    parameters = os.path.join(folder, PARAMETERS)
    samples = os.path.join(folder, SAMPLES)
    write_parameters(parameters, fitted, stimulus)
    program = compile_model(folder)
    if os.path.exists(samples):
        os.remove(samples)

    try:
        result = subprocess.run(["vvp", "-n", program, f"+params={parameters}", f"+out={samples}"],
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran longer than {timeout:g} s in {folder}") from None
    with open(os.path.join(folder, LOG), "w") as handle:
        handle.write(result.stdout + result.stderr)

    fatal = [line.strip() for line in result.stdout.splitlines() if line.startswith("FATAL")]
    if fatal:
        raise ModelError(f"model stopped in {folder}: {fatal[0]}")
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode} in {folder}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        raise ModelError(f"vvp wrote to stderr in {folder}:\n{result.stderr}")
    return read_record(folder)


# record

def read_printed(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no model log")
    printed = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = PRINTED.match(line.strip())
            if not match:
                raise ModelError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return printed


def read_samples(path):
    """Sample columns, in the order of COLUMNS, read as a wrdata record."""
    try:
        record = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if tuple(record) != COLUMNS:
        raise ModelError(f"{path}: header is not {' '.join(COLUMNS)}")
    return np.column_stack([record[name] for name in COLUMNS])


def read_record(folder):
    """The record of a finished run in folder: its samples and printed lines."""
    printed = read_printed(os.path.join(folder, LOG))
    data = read_samples(os.path.join(folder, SAMPLES))
    if "samples" not in printed:
        raise ModelError(f"{folder}: the model did not finish writing its samples")
    if len(data) != printed["samples"]:
        raise ModelError(f"{folder}: {len(data)} samples in the file, the model wrote {printed['samples']:g}")
    return Record(*(data[:, index] for index in range(len(COLUMNS))), printed=printed, folder=folder)


# figures

def conversion_gain(record, tone_hz, tone_amp, lo_hz, window=WINDOW):
    """I and Q gains in dB from the RF pin to the outputs, and the phase of Q against I in degrees."""
    if tone_amp <= 0:
        raise ModelError("the tone's amplitude must be positive")
    baseband_hz = abs(tone_hz - 2 * lo_hz)
    try:
        i = measure.tone(record.time, record.out_i, baseband_hz, window)
        q = measure.tone(record.time, record.out_q, baseband_hz, window)
        gain_i_db = measure.db(abs(i) / tone_amp)
        gain_q_db = measure.db(abs(q) / tone_amp)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return Conversion(gain_i_db, gain_q_db, math.degrees(np.angle(q / i)))


def output_offset(record, window=WINDOW):
    """Mean of out_i and out_q over the window, in volts."""
    try:
        return Offset(measure.mean(record.time, record.out_i, *window),
                      measure.mean(record.time, record.out_q, *window))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fitted", help="name value file of fitted parameters")
    parser.add_argument("stimulus", help="name value file of the stimulus")
    parser.add_argument("folder", help="folder for the parameter file, the program and the samples")
    parser.add_argument("--window", nargs=2, type=float, default=WINDOW, metavar=("START", "STOP"))
    args = parser.parse_args(argv[1:])
    try:
        fitted = read_parameters(args.fitted)
        stimulus = read_parameters(args.stimulus)
        record = simulate(fitted, stimulus, args.folder)
        figures = dict(record.printed)
        for n in range(round(stimulus["tone_count"])):
            gain = conversion_gain(record, stimulus[f"tone{n}_hz"], stimulus[f"tone{n}_amp"],
                                   fitted["lo_hz"], tuple(args.window))
            figures[f"tone{n}_gain_i_db"] = gain.gain_i_db
            figures[f"tone{n}_gain_q_db"] = gain.gain_q_db
            figures[f"tone{n}_gain_db"] = gain.gain_db
            figures[f"tone{n}_iq_phase_deg"] = gain.iq_phase_deg
        offset = output_offset(record, tuple(args.window))
    except ModelError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    figures["offset_i_mv"] = 1e3 * offset.i_v
    figures["offset_q_mv"] = 1e3 * offset.q_v
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
