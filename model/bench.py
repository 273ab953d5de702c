#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the fit, and the model against the transistors."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import measure  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR = re.compile(r"error|abort|timestep too small", re.IGNORECASE)
LOG_TAIL = 20
FITTED = "model_fitted.txt"
CONVERSION_FOLDER = "conversion"
RUN_STOP = 400e-9
STEP = 5e-12
SAMPLE_EVERY = 4


class BenchError(Exception):
    pass


# decks

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} {os.environ[name]}: no such file")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp_c


def deck_text(source, header, netlist, params=None):
    """The committed deck with the corner's header and netlist, its includes made absolute."""
    path = os.path.join(ROOT, source)
    if not os.path.isfile(path):
        raise BenchError(f"{source}: no such deck")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{source}: empty deck")
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".param" and fields[1] in params:
            line = f".param {fields[1]} = {float(params.pop(fields[1]))!r}"
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            included = os.path.join(ROOT, fields[1])
            if not os.path.isfile(included):
                raise BenchError(f"{source}: included {fields[1]} is missing")
            line = f".include {included}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name} = {float(value)!r}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def instance(path, name):
    """Model and parameters of one instance line, its continuations joined."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == name:
            text = line
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                text += " " + following[1:]
            text = text.split("$")[0]
            models = [field for field in text.split() if field.startswith("sky130_fd_pr__")]
            params = dict(field.split("=", 1) for field in text.split() if "=" in field)
            if len(models) != 1:
                raise BenchError(f"{path}: {name} names no single device model")
            return models[0], {key.lower(): float(value) for key, value in params.items()}
    raise BenchError(f"{path}: no instance {name}")


def check_same_device(deck, deck_name, cell, cell_name):
    """Fails when a deck's device differs from the cell's in model or geometry."""
    deck_model, deck_params = instance(os.path.join(ROOT, deck), deck_name)
    cell_model, cell_params = instance(os.path.join(ROOT, cell), cell_name)
    if deck_model != cell_model or deck_params != cell_params:
        raise BenchError(f"{deck} {deck_name} ({deck_model} {deck_params}) is not {cell} {cell_name} "
                         f"({cell_model} {cell_params})")


# ngspice

class Run:
    def __init__(self, name, source, folder, header, netlist, outputs, params=None):
        self.name = name
        self.folder = folder
        self.outputs = [os.path.join(folder, output) for output in outputs]
        self.log = os.path.join(folder, name + ".log")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        self.deck = os.path.join(folder, name + ".run.sp")
        with open(self.deck, "w") as handle:
            handle.write(deck_text(source, header, netlist, params))
        for output in self.outputs:
            if os.path.exists(output):
                os.remove(output)
        self.process = None

    def start(self):
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        with open(self.log) as handle:
            text = handle.read()
        tail = "\n".join(text.splitlines()[-LOG_TAIL:])
        missing = [output for output in self.outputs if not os.path.isfile(output)]
        found = ERROR.search(text)
        if code != 0 or found or missing:
            reason = (f"exit {code}" if code != 0 else f"'{found.group(0)}' in its log" if found
                      else f"no {', '.join(os.path.basename(path) for path in missing)}")
            raise BenchError(f"{self.name}: ngspice failed ({reason}), {self.log} ends:\n{tail}")


def run_all(runs):
    """Starts every run at once, each one ngspice thread, and fails if any failed."""
    for run in runs:
        run.start()
    errors = []
    for run in runs:
        try:
            run.finish()
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("\n".join(errors))


# transistors' gain

def transistor_gain(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "conversion", folder],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"measure.py conversion failed:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            figures[name.strip()] = float(value)
    if "gain_db" not in figures:
        raise BenchError(f"measure.py conversion printed no gain_db:\n{result.stdout}")
    return figures["gain_db"]


# model

def stimulus(mode, pin):
    values = {
        "mode": mode,
        "lo_scale": 1.0,
        "tone_count": 1,
        "tone0_hz": fit.WANTED_HZ,
        "tone0_amp": abs(pin),
        "tone0_phase": float(np.angle(pin)),
        "t_stop": RUN_STOP,
        "dt": STEP,
        "sample_every": SAMPLE_EVERY,
    }
    for k in range(fit.DEVICES):
        values[f"dvt{k}"] = 0.0
    return values


def run_model(fitted, pin, folder):
    """The model in measured and in law mode, at the same time."""
    try:
        import run as model_run
    except ImportError as error:
        raise BenchError(f"model/run.py cannot be imported: {error}") from None
    runs = {"measured": 0, "law": 1}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {label: pool.submit(model_run.simulate, fitted, stimulus(mode, pin),
                                      os.path.join(folder, f"model_{label}"))
                   for label, mode in runs.items()}
        try:
            records = {label: future.result() for label, future in futures.items()}
        except model_run.ModelError as error:
            raise BenchError(f"model: {error}") from None
    try:
        gains = {label: model_run.conversion_gain(record, fit.WANTED_HZ, abs(pin), fit.LO_HZ).gain_db
                 for label, record in records.items()}
    except model_run.ModelError as error:
        raise BenchError(f"model: {error}") from None
    return gains, records["law"].printed


def printed(values, name):
    if name not in values:
        raise BenchError(f"the model printed no {name}")
    return values[name]


def law_errors(fitted, law):
    """Worst pair's Gc error in dB and g0 error in percent, the law's against the measured."""
    gc, g0 = [], []
    for p in fit.PAIRS:
        gc.append(20 * math.log10(printed(law, f"pair_{p}_gc_mag") / fitted[f"pair_{p}_gc_mag"]))
        g0.append(100 * (printed(law, f"pair_{p}_g0") / fitted[f"pair_{p}_g0"] - 1))
    return max(gc, key=abs), max(g0, key=abs)


# bench

def main():
    folder, header, netlist, temp_c = environment()
    check_same_device("model/device_sweep.sp", "xdevice", "spice/mixer_pair.spice", "xa")
    check_same_device("model/rsense.sp", "xsense", "spice/cmfb.spice", "xsense_p")
    conversion_folder = os.path.join(folder, CONVERSION_FOLDER)

    # lo drive of a run at another drive (--at lo_amp=...), the decks' own default otherwise
    drive = {"lo_amp": float(os.environ["SIGNOFF_LO_AMP"])} if "SIGNOFF_LO_AMP" in os.environ else {}

    # three transients, one thread each
    run_all([
        Run("core_probe", "model/core_probe.sp", folder, header, netlist, ["core_probe.dat"], drive),
        Run("core_free", "model/core_free.sp", folder, header, netlist, ["core_free.dat"], drive),
        Run("conversion", "benches/conversion.sp", conversion_folder, header, netlist,
            ["conversion.dat", "conversion_op.txt"], drive),
    ])

    # device and sense resistor at the running levels
    free = fit.read_free_run(os.path.join(folder, "core_free.dat"))
    op = fit.operating_point(free)
    run_all([
        Run("device_sweep", "model/device_sweep.sp", folder, header, netlist, ["device_sweep.dat"],
            {"drain_v": op["drain_v"], "source_v": op["src_dc"]}),
        Run("rsense", "model/rsense.sp", folder, header, netlist, ["rsense.txt"], {"drain_v": op["drain_v"]}),
    ])

    # fit
    fitted, report = fit.fit_blocks(free, os.path.join(folder, "core_probe.dat"),
                                    os.path.join(folder, "device_sweep.dat"), os.path.join(folder, "rsense.txt"),
                                    temp_c)
    fit.write_fitted(os.path.join(folder, FITTED), fitted)

    # model and transistors
    transistor_db = transistor_gain(conversion_folder)
    gains, law = run_model(fitted, report["pin_phasor"], folder)
    model_db = gains["measured"]
    gc_error_db, g0_error_pct = law_errors(fitted, law)

    gc = [fitted[f"pair_{p}_gc_mag"] for p in fit.PAIRS]
    figures = {
        "model_gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "gain_error_db": abs(model_db - transistor_db),
        "law_gain_db": gains["law"],
        "law_gc_error_db": gc_error_db,
        "law_g0_error_pct": g0_error_pct,
        "conduction_angle_deg": printed(law, "device0_conduction_deg"),
        "law_is": fitted["law_is"],
        "law_vt": fitted["law_vt"],
        "law_n": fitted["law_n"],
        "law_theta": fitted["law_theta"],
        "law_fit_error_pct": 100 * report["law_fit_error"],
        "law_vgs_low_v": report["vgs_low"],
        "law_vgs_high_v": report["vgs_high"],
        "rl_ohm": fitted["rl_ohm"],
        "cout_f": fitted["cout_f"],
        "load_fit_residual_pct": 100 * report["load_fit_residual"],
        "load_rc_rl_ohm": report["rc_fit"][0],
        "load_rc_cout_f": report["rc_fit"][1],
        "load_rc_residual_pct": 100 * report["rc_fit"][2],
        "rsense_ohm": fitted["rsense_ohm"],
        "ro_i0_v": fitted["ro_i0_v"],
        "pair_current_ua": 1e6 * fitted["pair_ip_idc"],
        "probe_pair_current_ua": 1e6 * report["pair_current"],
        "gate_dc_v": float(np.mean([fitted[f"gate{k}_dc"] for k in range(fit.DEVICES)])),
        "probe_gate_dc_v": float(np.mean(report["gate_dc"])),
        "probe_gate_h1_change_pct": 100 * float(np.mean([
            report["gate_h1"][k] / fitted[f"gate{k}_h1_amp"] - 1 for k in range(fit.DEVICES)])),
        "src_dc_mv": 1e3 * fitted["src_dc"],
        "gate0_h1_v": fitted["gate0_h1_amp"],
        "gate0_h3_ratio": fitted["gate0_h3_amp"] / fitted["gate0_h1_amp"],
        "follower_gain": fitted["follower_gain"],
        "match_gain": fitted["match_gain"],
        "match_gain_1225": report["match_gain_1225"],
        "rf_divider": fitted["rf_divider"],
        "rf_divider_gate": report["rf_divider_gate"],
        "rf_divider_1225": report["rf_divider_1225"],
        "lo_divider": fitted["lo_divider"],
    }
    for p in fit.PAIRS:
        figures[f"pair_{p}_gc_ms"] = 1e3 * fitted[f"pair_{p}_gc_mag"]
    for p in fit.PAIRS:
        figures[f"pair_{p}_g0_ms"] = 1e3 * fitted[f"pair_{p}_g0"]
    figures["gc_spread_pct"] = 100 * (max(gc) - min(gc)) / np.mean(gc)
    figures["solve_residual_pct"] = 100 * report["solve_residual"]
    figures["probe_gate_mv"] = report["probe_gate_mv"]
    figures["probe_leak_pct"] = report["probe_leak_pct"]
    figures["drain_probe_ua"] = report["drain_probe_ua"]
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
