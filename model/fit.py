#!/usr/bin/env python3
"""Fitted parameters of the LAHM model from the block simulations of the model bench."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

LO_HZ = measure.LO_HZ
WINDOW = measure.WINDOW
WANTED_HZ = measure.WANTED_HZ
IMAGE_HZ = measure.IMAGE_HZ
FOLLOWER_HZ = measure.BASEBAND_HZ
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DEVICES = 8
HARMONICS = 3
DRIVE_OHMS = 1e6
DRAIN_PROBE_HZ = (15e6, 25e6, 50e6)
PATH_HZ = tuple(measure.PUMP_HZ + offset for offset in (-17.5e6,) + measure.BANDWIDTH_OFFSETS_HZ)
PATH_WINDOW = measure.BANDWIDTH_WINDOW
SINGULAR_RATIO = 1e-6
SWEEP_V = (0.0, 1.3)
LOAD_SWEEP_V = (0.2, 1.6)
SWEEP_STEP_V = 0.01
GDS_TABLE = 66
LOAD_TABLE = 24

# lo scales over which the law must hold, the span of the long records
LO_SPAN = (0.5, 1.5)

# one-sigma offset classes: devices of the class that feed one output
OFFSET_COUNTS = {"load": 2, "mixer": 4, "lo_device": 4, "lo_load": 4, "cmfb_input": 2, "follower": 2, "sink": 2}

# pair: its two devices and its drain
PAIRS = {
    "ip": (0, 4, "mix_ip"),
    "in": (2, 6, "mix_in"),
    "qp": (1, 5, "mix_qp"),
    "qn": (3, 7, "mix_qn"),
}

# channel: its plus and minus pairs and the source in its short
CHANNELS = {
    "i": ("ip", "in", "vshort_i"),
    "q": ("qp", "qn", "vshort_q"),
}

# gate probes of each pair: baseband offset of the tone at 2 lo + f2, and the baseband tone f0
PROBES = {
    "ip": (5e6, 30e6),
    "in": (10e6, 35e6),
    "qp": (15e6, 40e6),
    "qn": (20e6, 45e6),
}

COIL = "@l.xdut.xo.xsource_coil.ls[i]"


class FitError(Exception):
    pass


def node(name):
    return f"v(xdut.xo.{name})"


def gate_node(k):
    return node(f"gate{k}")


GATES = [gate_node(k) for k in range(DEVICES)]
MIX = [node(PAIRS[p][2]) for p in PAIRS]
OUTPUTS = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
PROBE_COLUMNS = OUTPUTS + ["i(vshort_i)", "i(vshort_q)", COIL] + GATES + MIX + [node("src")]
FREE_COLUMNS = (["v(rf)"] + OUTPUTS + [COIL, node("rf_gate")] + GATES
                + [node(f"xlo{k}.drain") for k in range(DEVICES)] + MIX + [node("src")]
                + ["v(drive_ip)", "v(drive_in)", "v(drive_qp)", "v(drive_qn)"])
TONES_COLUMNS = ["v(rf)"] + OUTPUTS + [node("rf_gate"), node("src")] + GATES


# readers

def read_run(path, columns, window=WINDOW):
    """A transient record with every named column, covering the window."""
    try:
        record = measure.read_wrdata(path)
        for name in columns:
            measure.column(record, name)
        time = measure.column(record, "time")
        measure.clip(time, time, *window)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    return record


def read_probe_run(path):
    return read_run(path, PROBE_COLUMNS)


def read_free_run(path):
    return read_run(path, FREE_COLUMNS)


def read_tones_run(path):
    return read_run(path, TONES_COLUMNS, PATH_WINDOW)


def read_sweep(path, span=SWEEP_V, columns=("i(vdrain)", "i(vdrain_high)")):
    """Gate voltage, drain current and the current of the copy at the other drain level."""
    try:
        record = measure.read_wrdata(path)
        gate = measure.column(record, "v-sweep")
        current = -measure.column(record, columns[0])
        other = -measure.column(record, columns[1])
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if gate[0] > span[0] + 1e-9 or gate[-1] < span[1] - 1e-9:
        raise FitError(f"{path}: the sweep covers {gate[0]:.4f} to {gate[-1]:.4f} V, "
                       f"not {span[0]:g} to {span[1]:g} V")
    return gate, current, other


def read_load_sweep(path):
    """Gate voltage, source current of the load and of its copy 10 mV lower."""
    gate, current, other = read_sweep(path, LOAD_SWEEP_V, ("i(vdrain)", "i(vdrain_low)"))
    return gate, -current, -other


def read_rsense(path):
    try:
        figures = measure.read_figures(path)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if "rsense_ohm" not in figures:
        raise FitError(f"{path}: no rsense_ohm line")
    if not figures["rsense_ohm"] > 0:
        raise FitError(f"{path}: rsense_ohm {figures['rsense_ohm']:g} is not positive")
    return figures["rsense_ohm"]


# drain current law

def law_current(vgs, law_is, law_vt, law_n, law_theta, law_ut):
    scale = 2 * law_n * law_ut
    q = np.logaddexp(0.0, (np.asarray(vgs) - law_vt) / scale)
    return law_is * q ** 2 / (1 + law_theta * scale * q)


def fit_law(vgs, current, ut, iterations=200):
    """Least squares on the log of the current, so each decade weighs alike.

    Returns the law's parameters and the worst relative error over the points.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vgs) < 20:
        raise FitError(f"{len(vgs)} points, too few for the law")
    if np.any(current <= 0):
        raise FitError("the sweep holds a current that is not positive")
    target = np.log(current)

    def model(p):
        law_is, law_vt, law_n, law_theta = math.exp(p[0]), p[1], math.exp(p[2]), p[3]
        scale = 2 * law_n * ut
        q = np.logaddexp(0.0, (vgs - law_vt) / scale)
        denominator = 1 + law_theta * scale * q
        if np.any(denominator <= 0):
            return None
        return 2 * np.log(q) + p[0] - np.log(denominator)

    def cost(p):
        value = model(p)
        return math.inf if value is None else float(np.sum((value - target) ** 2))

    # subthreshold slope at the low end sets the first n
    low = max(5, len(vgs) // 10)
    slope = np.polyfit(vgs[:low], target[:low], 1)[0]
    n_start = min(max(1.0 / (ut * slope), 1.0), 3.0) if slope > 0 else 1.5

    best = None
    for vt_start in np.linspace(vgs[0], vgs[-1], 9):
        p = np.array([0.0, vt_start, math.log(n_start), 0.3])
        p[0] = target[-1] - model(p)[-1]
        p, value = levenberg_marquardt(model, cost, target, p, iterations)
        if best is None or value < best[1]:
            best = (p, value)
    p = best[0]
    law = {"law_is": math.exp(p[0]), "law_vt": p[1], "law_n": math.exp(p[2]), "law_theta": p[3], "law_ut": ut}
    error = law_current(vgs, **law) / current - 1
    return law, float(np.max(np.abs(error)))


def levenberg_marquardt(model, cost, target, p, iterations):
    damping = 1e-3
    value = cost(p)
    for _ in range(iterations):
        residual = model(p) - target
        jacobian = np.empty((len(target), len(p)))
        for index in range(len(p)):
            step = np.zeros(len(p))
            step[index] = 1e-6 * max(1.0, abs(p[index]))
            upper, lower = model(p + step), model(p - step)
            if upper is None or lower is None:
                return p, value
            jacobian[:, index] = (upper - lower) / (2 * step[index])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_value = cost(trial)
            if trial_value < value:
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return p, value
        improvement = value - trial_value
        p, value = trial, trial_value
        if improvement <= 1e-14 * max(value, 1e-30):
            break
    return p, value


# pair transconductances

def solve_channel(matrix, currents):
    """Least-squares solution of matrix x = currents over complex phasors.

    Each column is scaled to unit norm first, so a column that the probes
    barely reach shows as a small singular value. Fails on a singular system.
    """
    matrix = np.asarray(matrix, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if matrix.ndim != 2 or matrix.shape[0] != len(currents) or matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"a {matrix.shape} system with {len(currents)} currents cannot be solved")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError("singular system: an unknown has no probe")
    scaled = matrix / scale
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] < SINGULAR_RATIO * singular[0]:
        raise FitError(f"singular system: singular values {singular[0]:.3g} to {singular[-1]:.3g}")
    solution = np.linalg.lstsq(scaled, currents, rcond=None)[0] / scale
    residual = np.linalg.norm(matrix @ solution - currents) / np.linalg.norm(currents)
    return solution, float(residual)


def channel_system(pair_voltage, difference, plus, minus, freqs, lo_hz=LO_HZ):
    """Rows of one channel's solve, unknowns Gc plus, Gc minus, g0 plus, g0 minus.

    The plus pair's current less the minus pair's, at baseband f, is
    Gc V(2 lo + f) + 2 g0 V(f) of the plus pair less the same of the minus pair,
    each V the pair's gate-source phasor.
    """
    matrix, currents = [], []
    for f in freqs:
        rf = 2 * lo_hz + f
        matrix.append([pair_voltage[plus][rf], -pair_voltage[minus][rf],
                       2 * pair_voltage[plus][f], -2 * pair_voltage[minus][f]])
        currents.append(difference[f])
    return matrix, currents


def load_impedance(freq, rl_ohm, cout_f):
    return 1.0 / (1.0 / rl_ohm + 2j * math.pi * freq * cout_f)


def feedback_impedance(freq, terms):
    w = 2 * math.pi * freq
    return 1.0 / (terms["g"] + 1j * w * terms["c"] + 1j * w * terms["cm"] / (1 + 1j * w * terms["tau"]))


def fit_load(freqs, voltages, currents):
    """rl and cout of Z = rl || cout from differential voltage and injected current phasors.

    Z = V / I with v_ip - v_in = Z (i_inj_ip - i_inj_in). The admittance is
    fitted, its real part to 1/rl and its imaginary part to 2 pi f cout.
    Returns rl, cout and the largest relative distance of a measured Z from the fit.
    """
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(voltages, dtype=complex) / np.asarray(currents, dtype=complex)
    if len(set(freqs)) < 2:
        raise FitError("the load fit needs two probe frequencies")
    admittance = 1.0 / impedance
    omega = 2 * math.pi * freqs
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance <= 0:
        raise FitError(f"the load fit gives g = {conductance:.4g} S and c = {capacitance:.4g} F")
    rl_ohm = 1.0 / conductance
    fitted = load_impedance(freqs, rl_ohm, capacitance)
    residual = float(np.max(np.abs(fitted - impedance) / np.abs(impedance)))
    return rl_ohm, capacitance, residual


def fit_load_feedback(freqs, voltages, currents, at_hz, taus=np.logspace(-10, -6, 1601)):
    """Load with the drain's feedback through the gate network, as rl || cout at one frequency.

    A drain's baseband voltage reaches the gates through Cgd and returns as
    g0 times the gate voltage, and the gate network's pole puts that between
    a capacitance below it and a conductance above it:
    Y = g + jwc + jw cm / (1 + jw tau). The fit scans tau and solves for the
    rest. Returns rl and cout that give Y at at_hz, the terms, and the largest
    relative distance of a measured admittance from the fit.
    """
    freqs = np.asarray(freqs, dtype=float)
    admittance = np.asarray(currents, dtype=complex) / np.asarray(voltages, dtype=complex)
    if len(set(freqs)) < 3:
        raise FitError("the load fit with the gate feedback needs three probe frequencies")
    omega = 2 * math.pi * freqs
    target = np.concatenate([admittance.real, admittance.imag])

    def columns(tau):
        feedback = 1j * omega / (1 + 1j * omega * tau)
        matrix = np.column_stack([np.ones(len(omega)), 1j * omega, feedback])
        return np.vstack([matrix.real, matrix.imag])

    best = None
    for tau in taus:
        matrix = columns(tau)
        terms = np.linalg.lstsq(matrix, target, rcond=None)[0]
        error = np.linalg.norm(matrix @ terms - target)
        if best is None or error < best[0]:
            best = (error, tau, terms)
    _, tau, (conductance, capacitance, feedback) = best

    def fitted(freq):
        w = 2 * math.pi * np.asarray(freq, dtype=float)
        return conductance + 1j * w * capacitance + 1j * w * feedback / (1 + 1j * w * tau)

    at = fitted(at_hz)
    if at.real <= 0 or at.imag <= 0:
        raise FitError(f"the load fit gives Y = {at:.4g} S at {at_hz:g} Hz")
    residual = float(np.max(np.abs(admittance / fitted(freqs) - 1)))
    terms = {"g": conductance, "c": capacitance, "cm": feedback, "tau": tau}
    return 1.0 / at.real, at.imag / (2 * math.pi * at_hz), terms, residual


# block figures

def phasor(record, name, freq):
    try:
        return measure.tone(measure.column(record, "time"), measure.column(record, name), freq, WINDOW)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def average(record, name):
    time = measure.column(record, "time")
    return measure.mean(time, measure.column(record, name), *WINDOW)


def pair_current(record):
    """Mean current of one pair, the degeneration coil's current over four."""
    current = average(record, COIL) / 4
    if not current > 0:
        raise FitError(f"the degeneration coil carries {current:g} A, no pair current")
    return current


def settled(record):
    settled_in(record, WINDOW)


def settled_in(record, window):
    try:
        measure.check_settled(record, window, measure.settle_nodes(record))
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def operating_point(free):
    """Drain and source levels of the running circuit, and the gate-source span of its waveforms."""
    time = measure.column(free, "time")
    src_dc = average(free, node("src"))
    lowest = min(np.min(measure.clip(time, free[name], *WINDOW)[1]) for name in GATES)
    highest = max(np.max(measure.clip(time, free[name], *WINDOW)[1]) for name in GATES)
    return {
        "drain_v": float(np.mean([average(free, name) for name in MIX])),
        "gate_dc": float(np.mean([average(free, name) for name in GATES])),
        "src_dc": src_dc,
        "vgs_low": lowest - src_dc,
        "vgs_high": highest - src_dc,
    }


def free_figures(free):
    """Gate waveforms, rf path, follower and load from run 2 (drains free)."""
    settled(free)
    fitted, report = {"lo_hz": LO_HZ}, {}

    # gate waveforms
    for k in range(DEVICES):
        fitted[f"gate{k}_dc"] = average(free, gate_node(k))
        for h in range(1, HARMONICS + 1):
            value = phasor(free, gate_node(k), h * LO_HZ)
            fitted[f"gate{k}_h{h}_amp"] = abs(value)
            fitted[f"gate{k}_h{h}_phase"] = float(np.angle(value))
    fitted["src_dc"] = average(free, node("src"))

    # rf path
    for freq, label in ((WANTED_HZ, ""), (IMAGE_HZ, "_1225")):
        pin = phasor(free, "v(rf)", freq)
        rf_gate = phasor(free, node("rf_gate"), freq)
        gate = np.mean([phasor(free, gate_node(k), freq) for k in range(DEVICES)])
        divider = (gate - phasor(free, node("src"), freq)) / rf_gate
        match = rf_gate / pin
        report["rf_divider_gate" + label] = abs(gate / rf_gate)
        if label:
            report["match_gain" + label] = abs(match)
            report["rf_divider" + label] = abs(divider)
        else:
            fitted["match_gain"], fitted["match_phase"] = abs(match), float(np.angle(match))
            fitted["rf_divider"], fitted["rf_divider_phase"] = abs(divider), float(np.angle(divider))
            report["pin_phasor"] = pin
    ratios = [abs(phasor(free, gate_node(k), LO_HZ)) / abs(phasor(free, node(f"xlo{k}.drain"), LO_HZ))
              for k in range(DEVICES)]
    fitted["lo_divider"] = float(np.mean(ratios))

    # follower
    gains = []
    for plus, minus, out_plus, out_minus in (("ip", "in", "v(out_ip)", "v(out_in)"),
                                             ("qp", "qn", "v(out_qp)", "v(out_qn)")):
        mix = phasor(free, node(PAIRS[plus][2]), FOLLOWER_HZ) - phasor(free, node(PAIRS[minus][2]), FOLLOWER_HZ)
        out = phasor(free, out_plus, FOLLOWER_HZ) - phasor(free, out_minus, FOLLOWER_HZ)
        gains.append(abs(out / mix))
    fitted["follower_gain"] = float(np.mean(gains))

    # drain load
    freqs, voltages, currents = [], [], []
    for plus, minus, _ in CHANNELS.values():
        drain_plus, drain_minus = node(PAIRS[plus][2]), node(PAIRS[minus][2])
        for freq in DRAIN_PROBE_HZ:
            v_plus, v_minus = phasor(free, drain_plus, freq), phasor(free, drain_minus, freq)
            into_plus = (phasor(free, f"v(drive_{plus})", freq) - v_plus) / DRIVE_OHMS
            into_minus = (phasor(free, f"v(drive_{minus})", freq) - v_minus) / DRIVE_OHMS
            freqs.append(freq)
            voltages.append(v_plus - v_minus)
            currents.append(into_plus - into_minus)
    rl_ohm, cout_f, terms, residual = fit_load_feedback(freqs, voltages, currents, FOLLOWER_HZ)
    if terms["cm"] < 0:
        raise FitError(f"the load fit gives a feedback capacitance of {terms['cm']:.4g} F")
    fitted |= {"load_g_s": terms["g"], "load_c_f": terms["c"], "load_cm_f": terms["cm"], "load_tau_s": terms["tau"]}
    report["rl_5mhz_ohm"], report["cout_5mhz_f"] = rl_ohm, cout_f
    report["load_fit_residual"] = residual
    report["load_terms"] = terms
    report["rc_fit"] = fit_load(freqs, voltages, currents)
    report["drain_probe_ua"] = 1e6 * float(np.mean(np.abs(currents)) / 2)

    idc = pair_current(free)
    for p in PAIRS:
        fitted[f"pair_{p}_idc"] = idc
    return fitted, report


def probe_figures(probe, load):
    """Gc and g0 of each pair from run 1 (gate probes, drains shorted).

    The degeneration coil puts the devices' rf current back on src, a voltage
    common to every pair, so each pair's voltage is gate less src. load(f) is
    the drain node's impedance, for the voltage left across the shorts.
    """
    settled(probe)
    freqs = sorted(f for pair in PROBES.values() for f in pair)
    pair_voltage = {}
    for p, (a, b, _) in PAIRS.items():
        pair_voltage[p] = {}
        for f in freqs:
            for freq in (f, 2 * LO_HZ + f):
                gate = 0.5 * (phasor(probe, gate_node(a), freq) + phasor(probe, gate_node(b), freq))
                pair_voltage[p][freq] = gate - phasor(probe, node("src"), freq)

    fitted, report = {}, {}
    residuals = []
    for plus, minus, short in CHANNELS.values():
        difference = {}
        for f in freqs:
            across = phasor(probe, node(PAIRS[plus][2]), f) - phasor(probe, node(PAIRS[minus][2]), f)
            difference[f] = -2 * phasor(probe, f"i({short})", f) - across / load(f)
        matrix, currents = channel_system(pair_voltage, difference, plus, minus, freqs)
        solution, residual = solve_channel(matrix, currents)
        residuals.append(residual)
        for p, gc, g0 in ((plus, solution[0], solution[2]), (minus, solution[1], solution[3])):
            fitted[f"pair_{p}_gc_mag"] = abs(gc)
            fitted[f"pair_{p}_gc_phase"] = float(np.angle(gc))
            fitted[f"pair_{p}_g0"] = float(g0.real)
    report["solve_residual"] = max(residuals)

    # lower sideband that each gate's modulated capacitance leaves from its pair's rf probe
    for p, (a, b, _) in PAIRS.items():
        offset = PROBES[p][0]
        for k in (a, b):
            sideband = phasor(probe, gate_node(k), LO_HZ + offset) - phasor(probe, node("src"), LO_HZ + offset)
            ratio = sideband / pair_voltage[p][2 * LO_HZ + offset]
            fitted[f"gate{k}_sideband_mag"] = abs(ratio)
            fitted[f"gate{k}_sideband_phase"] = float(np.angle(ratio))

    # probe size and leakage
    own = [abs(pair_voltage[p][2 * LO_HZ + PROBES[p][0]]) for p in PAIRS]
    leak = [abs(pair_voltage[q][2 * LO_HZ + PROBES[p][0]]) / abs(pair_voltage[p][2 * LO_HZ + PROBES[p][0]])
            for p in PAIRS for q in PAIRS if q != p]
    report["probe_gate_mv"] = 1e3 * float(np.mean(own))
    report["probe_leak_pct"] = 100 * max(leak)
    report["pair_current"] = pair_current(probe)
    report["gate_dc"] = [average(probe, gate_node(k)) for k in range(DEVICES)]
    report["gate_h1"] = [abs(phasor(probe, gate_node(k), LO_HZ)) for k in range(DEVICES)]
    return fitted, report


def path_transfer(record, freq, window=WINDOW):
    """Mean gate less src over the port voltage at one rf tone."""
    try:
        time = measure.column(record, "time")
        pin = measure.tone(time, measure.column(record, "v(rf)"), freq, window)
        src = measure.tone(time, measure.column(record, node("src")), freq, window)
        gate = np.mean([measure.tone(time, measure.column(record, name), freq, window) for name in GATES])
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if not abs(pin) > 0:
        raise FitError(f"no port voltage at {freq:g} Hz")
    return (gate - src) / pin


def path_table(tones, wanted, freqs=PATH_HZ, wanted_hz=WANTED_HZ, window=PATH_WINDOW):
    """The rf path's transfer at every tone of the tones run and at the wanted tone of the free run.

    Sorted by frequency, with the phase unwrapped so that the model can interpolate it.
    """
    settled_in(tones, window)
    points = {freq: path_transfer(tones, freq, window) for freq in freqs}
    points[wanted_hz] = wanted
    order = sorted(points)
    phase = np.unwrap([float(np.angle(points[freq])) for freq in order])
    table = {"path_count": float(len(order))}
    for n, freq in enumerate(order):
        table |= {f"path{n}_hz": freq, f"path{n}_mag": abs(points[freq]), f"path{n}_phase": float(phase[n])}
    return table


def swept_span(op, span=LO_SPAN):
    """Gate-source span of the running waveforms with the LO scaled over span about the gate DC."""
    centre = op["gate_dc"] - op["src_dc"]
    scale = max(span)
    return centre + scale * (op["vgs_low"] - centre), centre + scale * (op["vgs_high"] - centre)


def law_figures(gate, current, ut, vgs_low, vgs_high, src_dc):
    """The law fitted over a gate-source span."""
    vgs = gate - src_dc
    inside = (vgs >= vgs_low) & (vgs <= vgs_high)
    if np.count_nonzero(inside) < 20:
        raise FitError(f"the sweep holds {np.count_nonzero(inside)} points in {vgs_low:.3f} to {vgs_high:.3f} V")
    return fit_law(vgs[inside], current[inside], ut)


def law_level(fitted, law):
    """Factor on law_is that makes the law's g0 along the fitted gate waveforms the pairs' measured g0.

    The lone device of the sweep sets the law's shape and the running core its level.
    """
    try:
        measured = [fitted[f"pair_{p}_g0"] for p in PAIRS]
    except KeyError as error:
        raise FitError(f"no measured g0 for the law's level: {error}") from None
    slope = lo_average(fitted, lambda vgs: law_slope(vgs, law))
    swept = [0.5 * (slope[a] + slope[b]) for a, b, _ in PAIRS.values()]
    level = float(np.mean(measured) / np.mean(swept))
    if not (math.isfinite(level) and level > 0):
        raise FitError(f"the law's level comes out {level:g}")
    return level


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def write_fitted(path, fitted):
    with open(path, "w") as handle:
        for name, value in fitted.items():
            if not math.isfinite(value):
                raise FitError(f"fitted {name} is {value}")
            handle.write(f"{name} {float(value)!r}\n")


def fit_blocks(free, probe_path, sweep_path, load_path, rsense_path, tones_path, temp_c, span=LO_SPAN):
    """Every fitted parameter, and the figures that go with the fits."""
    fitted, report = free_figures(free)
    wanted = fitted["match_gain"] * fitted["rf_divider"] * np.exp(1j * (fitted["match_phase"]
                                                                        + fitted["rf_divider_phase"]))
    fitted.update(path_table(read_tones_run(tones_path), wanted))
    load_terms = report["load_terms"]
    probe_fitted, probe_report = probe_figures(read_probe_run(probe_path),
                                               lambda f: feedback_impedance(f, load_terms))
    fitted.update(probe_fitted)
    report.update(probe_report)

    op = operating_point(free)
    gate, current, higher = read_sweep(sweep_path)
    low, high = swept_span(op, span)
    law, error = law_figures(gate, current, thermal_voltage(temp_c), low, high, op["src_dc"])
    level = law_level(fitted, law)
    law["law_is"] *= level
    fitted.update(law)
    report["law_fit_error"] = error
    report["law_level"] = level
    report["law_span"] = (low, high)
    report.update(op)
    fitted.update(gds_table(gate, current, higher, op["src_dc"]))

    # output conductance: the sense resistors, the pairs' and the load's own, and the rest
    fitted["rsense_ohm"] = read_rsense(rsense_path)
    idc = float(np.mean([fitted[f"pair_{p}_idc"] for p in PAIRS]))
    load, table = load_figures(*read_load_sweep(load_path), idc)
    fitted.update(table)
    gds = output_conductance(current, higher)
    device_gds = lo_average(fitted, lambda vgs: np.interp(vgs + op["src_dc"], gate, gds))
    pair_gds = np.mean([device_gds[a] + device_gds[b] for a, b, _ in PAIRS.values()])
    fitted["load_rest_s"] = fitted["load_g_s"] - 1 / fitted["rsense_ohm"] - pair_gds - load["gds"]
    fitted["load_g0_s"] = float(np.mean(lo_average(fitted, lambda vgs: law_slope(vgs, law))))
    report["load"] = load
    report["pair_gds"] = float(pair_gds)
    conductance = fitted["load_g_s"] - 1 / fitted["rsense_ohm"]
    if conductance <= 0:
        raise FitError(f"the drain's conductance {fitted['load_g_s']:.4g} S is not above the sense resistors'")
    report["ro_i0_v"] = idc / conductance
    return fitted, report


# output conductance

def output_conductance(current, other, step=SWEEP_STEP_V):
    """Drain conductance from two sweeps a step apart in drain voltage."""
    return (np.asarray(other, dtype=float) - np.asarray(current, dtype=float)) / step


def waveform(fitted, k, theta, scale=1.0):
    v = np.full_like(theta, fitted[f"gate{k}_dc"])
    for h in range(1, HARMONICS + 1):
        v += scale * fitted[f"gate{k}_h{h}_amp"] * np.cos(h * theta + fitted[f"gate{k}_h{h}_phase"])
    return v


def lo_average(fitted, function, points=1024):
    """Each device's LO average of function(vgs) along its fitted gate waveform."""
    theta = 2 * math.pi * np.arange(points) / points
    return [float(np.mean(function(waveform(fitted, k, theta) - fitted["src_dc"]))) for k in range(DEVICES)]


def gds_table(gate, current, other, src_dc, count=GDS_TABLE):
    """The mixing device's drain conductance against gate-source voltage, on an even grid."""
    gds = output_conductance(current, other)
    grid = np.linspace(gate[0], gate[-1], count)
    table = {"gds_vgs0": float(grid[0] - src_dc), "gds_step": float(grid[1] - grid[0])}
    table |= {f"gds{n}": float(value) for n, value in enumerate(np.interp(grid, gate, gds))}
    return table


def load_figures(gate, current, other, target):
    """gm and drain conductance of the load where it carries target, and its conductance table.

    The table runs over currents from a tenth to four times target, as far as the sweep reaches.
    """
    gds = output_conductance(current, other)
    gm = np.abs(np.gradient(current, gate))
    order = np.argsort(current)
    if not current[order[0]] < target < current[order[-1]]:
        raise FitError(f"the load sweep carries {current.min():.4g} to {current.max():.4g} A, not {target:.4g} A")
    at = float(np.interp(target, current[order], gate[order]))
    low = max(0.1 * target, current[order[0]])
    high = min(4 * target, current[order[-1]])
    grid = np.geomspace(low, high, LOAD_TABLE)
    table_gds = np.interp(grid, current[order], gds[order])
    table = {f"load_i{n}": float(value) for n, value in enumerate(grid)}
    table |= {f"load_gds{n}": float(value) for n, value in enumerate(table_gds)}
    return {"gm": float(np.interp(at, gate, gm)), "gds": float(np.interp(at, gate, gds)), "gate_v": at}, table


def law_slope(vgs, law, step=1e-4):
    return (law_current(np.asarray(vgs) + step, **law) - law_current(np.asarray(vgs) - step, **law)) / (2 * step)


# offset

def threshold_sigma(current, current_up, step):
    """Standard deviation of the threshold shifts of like devices at DC.

    Each device's shift is its current's distance from the mean over its own
    gm, taken from a gate step; the sign of the shift does not matter here.
    """
    current = np.asarray(current, dtype=float)
    gm = (np.asarray(current_up, dtype=float) - current) / step
    if len(current) < 8:
        raise FitError(f"{len(current)} samples, too few for a sigma")
    if np.any(gm == 0) or np.any(np.sign(gm) != np.sign(gm[0])):
        raise FitError("a sample's gm is zero or of the other sign")
    return float(np.std((current - current.mean()) / gm, ddof=1))


def relative_sigma(current):
    current = np.asarray(current, dtype=float)
    if len(current) < 8:
        raise FitError(f"{len(current)} samples, too few for a sigma")
    if np.any(current <= 0):
        raise FitError("a resistor sample carries no current")
    return float(np.std(current, ddof=1) / current.mean())


def offset_sigma(sigma, sensitivity, counts=OFFSET_COUNTS):
    """One output's offset sigma and each class's share of its variance.

    sigma holds each class's one-sigma mismatch, sensitivity each device's output
    change per unit of it, one entry for every device of the class that feeds
    the output.
    """
    variance = {}
    for name, count in counts.items():
        if name not in sigma or name not in sensitivity:
            raise FitError(f"no {'sigma' if name not in sigma else 'sensitivity'} for the {name} class")
        if len(sensitivity[name]) != count:
            raise FitError(f"{len(sensitivity[name])} {name} devices feed an output, expected {count}")
        variance[name] = sum((value * sigma[name]) ** 2 for value in sensitivity[name])
    total = sum(variance.values())
    if not total > 0:
        raise FitError("no class moves the output")
    return math.sqrt(total), {name: value / total for name, value in variance.items()}
