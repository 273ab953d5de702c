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
BANDWIDTH_STOP = 600e-9

# offset run: threshold step of lo buffer 0, resistance step of lo buffer 2's load as a fraction
OFFSET_STEPS = {"device_step": 0.01, "load_step": 0.01}
STEP_FOLDER = "offset_step"

# mismatch samples at dc: cell, instance, samples, kind, bias (gate-source for a mos, volts across a resistor)
MISMATCH = {
    "load": ("spice/lahm_core.spice", "xload_ip", "pmos", 0.8),
    "mixer": ("spice/mixer_pair.spice", "xa", "nmos", 0.8),
    "lo_device": ("spice/lo_buffer.spice", "xm", "nmos", 0.8),
    "lo_load": ("spice/lo_buffer.spice", "xrlo", "resistor", 0.1),
    "cmfb_input": ("spice/cmfb.spice", "xin_sense", "nmos", 0.8),
    "follower": ("spice/bb_buffer.spice", "xsf", "nmos", 0.6),
    "sink": ("spice/bb_buffer.spice", "xsink", "nmos", 0.8),
}
MISMATCH_SAMPLES = 100
MISMATCH_STEP = 1e-3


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


def mismatch_deck(header, classes=MISMATCH, samples=MISMATCH_SAMPLES):
    """A DC deck with samples copies of each class's device, the kit's mismatch switched on.

    Each copy is its own instance, so each draws its own threshold. The gates of
    every class move together by vstep, so a two-point sweep gives each copy's gm.
    """
    with open(header) as handle:
        text = handle.read()
    if text.count("MC_MM_SWITCH=0") != 1:
        raise BenchError(f"{header}: no single MC_MM_SWITCH=0 to switch the mismatch on")
    lines = ["lahm mismatch samples of each device class at dc", text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
             "vsupply supply 0 dc 1.8", "vdrain drain 0 dc 0.9", "vstep step 0 dc 0"]
    columns = []
    for name, (cell, device, kind, bias) in classes.items():
        model, params = instance(os.path.join(ROOT, cell), device)
        sizes = " ".join(f"{key}={value!r}" for key, value in params.items())
        if kind == "nmos":
            lines.append(f"vgate_{name} gate_{name} step dc {bias}")
        elif kind == "pmos":
            lines.append(f"vgate_{name} gate_{name} step dc {1.8 - bias!r}")
        else:
            lines.append(f"vgate_{name} gate_{name} step dc {bias}")
        for n in range(samples):
            probe = f"v{name}{n}"
            if kind == "nmos":
                lines.append(f"{probe} drain d_{name}{n} dc 0")
                lines.append(f"x{name}{n} d_{name}{n} gate_{name} 0 0 {model} {sizes}")
            elif kind == "pmos":
                lines.append(f"{probe} d_{name}{n} drain dc 0")
                lines.append(f"x{name}{n} d_{name}{n} gate_{name} supply supply {model} {sizes}")
            else:
                lines.append(f"{probe} gate_{name} d_{name}{n} dc 0")
                lines.append(f"x{name}{n} d_{name}{n} 0 0 {model} {sizes}")
            columns.append(f"i({probe})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vstep 0 {MISMATCH_STEP!r} {MISMATCH_STEP!r}"]
    for start in range(0, len(columns), 50):
        lines.append(f"wrdata mismatch_{start // 50}.dat " + " ".join(columns[start:start + 50]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", (len(columns) + 49) // 50


def mismatch_sigmas(folder, parts, classes=MISMATCH, samples=MISMATCH_SAMPLES):
    """Each class's one-sigma threshold in volts, or resistance as a fraction."""
    record = {}
    for part in range(parts):
        try:
            record.update(measure.read_wrdata(os.path.join(folder, f"mismatch_{part}.dat")))
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
    sigmas = {}
    for name, (_, _, kind, _) in classes.items():
        try:
            columns = np.array([measure.column(record, f"i(v{name}{n})") for n in range(samples)])
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        if columns.shape[1] != 2:
            raise BenchError(f"mismatch record: {columns.shape[1]} sweep points, expected 2")
        if kind == "resistor":
            sigmas[name] = fit.relative_sigma(columns[:, 0])
        else:
            sigmas[name] = fit.threshold_sigma(columns[:, 0], columns[:, 1], MISMATCH_STEP)
    return sigmas


# ngspice

class Run:
    def __init__(self, name, source, folder, header, netlist, outputs, params=None, text=None):
        self.name = name
        self.folder = folder
        self.outputs = [os.path.join(folder, output) for output in outputs]
        self.log = os.path.join(folder, name + ".log")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        self.deck = os.path.join(folder, name + ".run.sp")
        with open(self.deck, "w") as handle:
            handle.write(text if text is not None else deck_text(source, header, netlist, params))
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


def run_bandwidth(fitted, pin, folder):
    """The model's -3 dB point in measured mode, from the bandwidth bench's six tones."""
    try:
        import run as model_run
    except ImportError as error:
        raise BenchError(f"model/run.py cannot be imported: {error}") from None
    values = stimulus(0, pin) | {"tone_count": len(measure.BANDWIDTH_OFFSETS_HZ), "t_stop": BANDWIDTH_STOP}
    for n, offset in enumerate(measure.BANDWIDTH_OFFSETS_HZ):
        values |= {f"tone{n}_hz": measure.PUMP_HZ + offset, f"tone{n}_amp": abs(pin), f"tone{n}_phase": 0.0}
    try:
        record = model_run.simulate(fitted, values, os.path.join(folder, "model_bandwidth"))
        corners = []
        for out in (record.out_i, record.out_q):
            gains = [abs(measure.tone(record.time, out, offset, measure.BANDWIDTH_WINDOW)) / abs(pin)
                     for offset in measure.BANDWIDTH_OFFSETS_HZ]
            corner, crossed = measure.corner_frequency(measure.BANDWIDTH_OFFSETS_HZ, gains)
            if not crossed:
                raise BenchError("the model stays within 3 dB up to the highest bandwidth tone")
            corners.append(corner / 1e6)
    except (model_run.ModelError, measure.MeasureError) as error:
        raise BenchError(f"model bandwidth: {error}") from None
    return min(corners)


def read_follower(path):
    try:
        figures = measure.read_figures(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    for name in ("out_v", "step_v", "follower_out_v", "sink_out_v"):
        if name not in figures:
            raise BenchError(f"{path}: no {name} line")
    if not figures["step_v"] > 0:
        raise BenchError(f"{path}: step_v {figures['step_v']:g} is not positive")
    return {name: (figures[f"{name}_out_v"] - figures["out_v"]) / figures["step_v"] for name in ("follower", "sink")}


def step_change(free, step, name, window=fit.WINDOW):
    return (measure.mean(step["time"], step[name], *window) - measure.mean(free["time"], free[name], *window))


def device_current_change(free, step, k, fitted):
    """Change of device k's LO-averaged current that the law gives for its stepped gate waveform."""
    law = {name: fitted[name] for name in ("law_is", "law_vt", "law_n", "law_theta", "law_ut")}
    means = []
    for record in (free, step):
        time, gate = measure.clip(record["time"], record[fit.gate_node(k)], *fit.WINDOW)
        _, src = measure.clip(record["time"], record[fit.node("src")], *fit.WINDOW)
        means.append(measure.mean(time, fit.law_current(gate - src, **law), *fit.WINDOW))
    return means[1] - means[0]


def offset_figures(fitted, report, sigmas, follower, free, step):
    """Each class's sensitivity, the offset sigma of each output, and the checks of the offset run."""
    gain = fitted["follower_gain"]
    resistance = 1 / fitted["load_g_s"]
    device_change = device_current_change(free, step, 0, fitted)
    load_change = device_current_change(free, step, 2, fitted)
    per_unit = {
        "load": gain * resistance * report["load"]["gm"],
        "lo_device": gain * resistance * abs(device_change) / OFFSET_STEPS["device_step"],
        "lo_load": gain * resistance * abs(load_change) / OFFSET_STEPS["load_step"],
        "cmfb_input": 0.0,
        "follower": abs(follower["follower"]),
        "sink": abs(follower["sink"]),
    }
    figures = {}
    shares = {}
    for output, (plus, minus, _) in fit.CHANNELS.items():
        sensitivity = {name: [per_unit[name]] * count for name, count in fit.OFFSET_COUNTS.items() if name != "mixer"}
        sensitivity["mixer"] = [gain * resistance * fitted[f"pair_{p}_g0"] for p in (plus, plus, minus, minus)]
        sigma, shares[output] = fit.offset_sigma(sigmas, sensitivity)
        figures[f"offset_sigma_{output}_mv"] = 1e3 * sigma
    for name in fit.OFFSET_COUNTS:
        unit = 1e2 if name == "lo_load" else 1e3
        figures[f"sigma_{name}_{'pct' if name == 'lo_load' else 'mv'}"] = unit * sigmas[name]
        first = per_unit.get(name, gain * resistance * fitted["pair_ip_g0"])
        figures[f"offset_{name}_mv"] = 1e3 * first * sigmas[name]
        figures[f"share_{name}_pct"] = 100 * shares["i"][name]

    # the lo steps at the transistors' i output, against the model's
    measured = step_change(free, step, "v(out_ip)") - step_change(free, step, "v(out_in)")
    figures["offset_step_i_mv"] = 1e3 * measured
    figures["offset_step_model_i_mv"] = -1e3 * gain * resistance * (device_change - load_change)
    return figures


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
    check_same_device("model/device_sweep.sp", "xdevice_high", "spice/mixer_pair.spice", "xa")
    check_same_device("model/load_sweep.sp", "xload", "spice/lahm_core.spice", "xload_ip")
    check_same_device("model/load_sweep.sp", "xload_low", "spice/lahm_core.spice", "xload_ip")
    check_same_device("model/rsense.sp", "xsense", "spice/cmfb.spice", "xsense_p")
    conversion_folder = os.path.join(folder, CONVERSION_FOLDER)

    # lo drive of a run at another drive (--at lo_amp=...), the decks' own default otherwise
    drive = {"lo_amp": float(os.environ["SIGNOFF_LO_AMP"])} if "SIGNOFF_LO_AMP" in os.environ else {}

    # four transients, one thread each
    run_all([
        Run("core_tones", "model/core_tones.sp", folder, header, netlist, ["core_tones.dat"], drive),
        Run("core_probe", "model/core_probe.sp", folder, header, netlist, ["core_probe.dat"], drive),
        Run("core_free", "model/core_free.sp", folder, header, netlist, ["core_free.dat"], drive),
        Run("conversion", "benches/conversion.sp", conversion_folder, header, netlist,
            ["conversion.dat", "conversion_op.txt"], drive),
    ])

    # devices, follower and sense resistor at the running levels, mismatch samples at dc, and the
    # offset run: the free run again with the lo buffers' steps
    free = fit.read_free_run(os.path.join(folder, "core_free.dat"))
    op = fit.operating_point(free)
    mismatch, parts = mismatch_deck(header)
    step_folder = os.path.join(folder, STEP_FOLDER)
    run_all([
        Run("device_sweep", "model/device_sweep.sp", folder, header, netlist, ["device_sweep.dat"],
            {"drain_v": op["drain_v"], "source_v": op["src_dc"]}),
        Run("load_sweep", "model/load_sweep.sp", folder, header, netlist, ["load_sweep.dat"],
            {"drain_v": op["drain_v"]}),
        Run("rsense", "model/rsense.sp", folder, header, netlist, ["rsense.txt"], {"drain_v": op["drain_v"]}),
        Run("follower", "model/follower.sp", folder, header, netlist, ["follower.txt"], {"drain_v": op["drain_v"]}),
        Run("mismatch", None, folder, header, netlist, [f"mismatch_{part}.dat" for part in range(parts)],
            text=mismatch),
        Run("core_step", "model/core_free.sp", step_folder, header, netlist, ["core_free.dat"],
            drive | OFFSET_STEPS),
    ])

    # fit
    fitted, report = fit.fit_blocks(free, os.path.join(folder, "core_probe.dat"),
                                    os.path.join(folder, "device_sweep.dat"), os.path.join(folder, "load_sweep.dat"),
                                    os.path.join(folder, "rsense.txt"), os.path.join(folder, "core_tones.dat"),
                                    temp_c)
    fit.write_fitted(os.path.join(folder, FITTED), fitted)
    offset = offset_figures(fitted, report, mismatch_sigmas(folder, parts),
                            read_follower(os.path.join(folder, "follower.txt")), free,
                            fit.read_free_run(os.path.join(step_folder, "core_free.dat")))

    # model and transistors
    transistor_db = transistor_gain(conversion_folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        bandwidth = pool.submit(run_bandwidth, fitted, report["pin_phasor"], folder)
        gains, law = run_model(fitted, report["pin_phasor"], folder)
        bandwidth_mhz = bandwidth.result()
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
        "law_level": report["law_level"],
        "law_vgs_low_v": report["law_span"][0],
        "law_vgs_high_v": report["law_span"][1],
        "running_vgs_low_v": report["vgs_low"],
        "running_vgs_high_v": report["vgs_high"],
        "model_bw_mhz": bandwidth_mhz,
        "rl_ohm": 1 / fitted["load_g_s"],
        "load_c_f": fitted["load_c_f"],
        "load_cm_f": fitted["load_cm_f"],
        "load_tau_s": fitted["load_tau_s"],
        "rl_5mhz_ohm": report["rl_5mhz_ohm"],
        "cout_5mhz_f": report["cout_5mhz_f"],
        "load_fit_residual_pct": 100 * report["load_fit_residual"],
        "load_rc_rl_ohm": report["rc_fit"][0],
        "load_rc_cout_f": report["rc_fit"][1],
        "load_rc_residual_pct": 100 * report["rc_fit"][2],
        "rsense_ohm": fitted["rsense_ohm"],
        "ro_i0_v": report["ro_i0_v"],
        "pair_gds_us": 1e6 * report["pair_gds"],
        "load_gds_us": 1e6 * report["load"]["gds"],
        "load_gm_ms": 1e3 * report["load"]["gm"],
        "load_rest_us": 1e6 * fitted["load_rest_s"],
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
    wanted = fitted["match_gain"] * fitted["rf_divider"]
    for n in range(round(fitted["path_count"])):
        label = measure.tone_label((fitted[f"path{n}_hz"] - measure.PUMP_HZ)).replace("-", "minus")
        figures[f"path_{label}_db"] = 20 * math.log10(fitted[f"path{n}_mag"] / wanted)
    for p in fit.PAIRS:
        figures[f"pair_{p}_gc_ms"] = 1e3 * fitted[f"pair_{p}_gc_mag"]
    for p in fit.PAIRS:
        figures[f"pair_{p}_g0_ms"] = 1e3 * fitted[f"pair_{p}_g0"]
    figures["gc_spread_pct"] = 100 * (max(gc) - min(gc)) / np.mean(gc)
    figures["solve_residual_pct"] = 100 * report["solve_residual"]
    figures["probe_gate_mv"] = report["probe_gate_mv"]
    figures["probe_leak_pct"] = report["probe_leak_pct"]
    figures["drain_probe_ua"] = report["drain_probe_ua"]
    figures |= offset
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
