#!/usr/bin/env python3
"""Figures of the LAHM benches, from the records that their decks write."""

import math
import os
import re
import sys

import numpy as np

LO_HZ = 1.22e9
PUMP_HZ = 2 * LO_HZ
WANTED_HZ = 2.445e9
IMAGE_HZ = 1.225e9
BASEBAND_HZ = 5e6
WINDOW = (200e-9, 400e-9)
BANDWIDTH_WINDOW = (200e-9, 600e-9)
BANDWIDTH_OFFSETS_HZ = (2.5e6, 7.5e6, 12.5e6, 22.5e6, 42.5e6, 82.5e6)
S11_HZ = (2.400e9, 2.420e9, 2.445e9, 2.460e9, 2.480e9)
PORT_OHMS = 50.0
SETTLE_LIMIT_V = 1e-3


class MeasureError(Exception):
    pass


# record

def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    An ac record names each complex vector twice (real, then imaginary part).
    A dc sweep's scale is v-sweep.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] not in ("time", "frequency", "v-sweep"):
            raise MeasureError(f"{path}: no wrdata header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not increase")
    record = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            record[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            record[name] = data[:, index]
            index += 1
    return record


def column(record, name):
    if name not in record:
        raise MeasureError(f"record has no column {name}")
    return record[name]


def clip(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(
            f"record covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"shorter than the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


# tones

def tone(time, value, freq, window=WINDOW):
    """Complex amplitude of a tone, integrated over whole periods of the window."""
    start, stop = window
    periods = freq * (stop - start)
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{freq:g} Hz has {periods:.4f} periods in the window, not a whole number")
    t, v = clip(time, value, start, stop)
    integrand = v * np.exp(-2j * math.pi * freq * t)
    return 2.0 * np.trapezoid(integrand, t) / (stop - start)


def mean(time, value, start, stop):
    t, v = clip(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def check_settled(record, window, nodes):
    """Fails a window whose common mode or gate bias still drifts; returns the worst drift."""
    start, stop = window
    middle = 0.5 * (start + stop)
    time = column(record, "time")
    drifts = []
    for label, value in nodes:
        drift = mean(time, value, middle, stop) - mean(time, value, start, middle)
        if abs(drift) > SETTLE_LIMIT_V:
            raise MeasureError(
                f"window not settled: {label} moves {drift * 1e3:.3f} mV between its halves")
        drifts.append(drift)
    return max(drifts, key=abs)


def gate0(record):
    names = [name for name in record if name.endswith(".gate0)")]
    if len(names) != 1:
        raise MeasureError("record has no single gate0 column")
    return record[names[0]]


def settle_nodes(record):
    ip, in_ = column(record, "v(out_ip)"), column(record, "v(out_in)")
    qp, qn = column(record, "v(out_qp)"), column(record, "v(out_qn)")
    return [
        ("I output common mode", 0.5 * (ip + in_)),
        ("Q output common mode", 0.5 * (qp + qn)),
        ("gate0", gate0(record)),
    ]


def outputs(record):
    i = column(record, "v(out_ip)") - column(record, "v(out_in)")
    q = column(record, "v(out_qp)") - column(record, "v(out_qn)")
    return i, q


def db(ratio):
    if ratio <= 0:
        raise MeasureError("a ratio is zero, no tone was found")
    return 20.0 * math.log10(ratio)


def worst(values, pick):
    """The worse of the I and Q figures: pick is min or max."""
    if len(values) != 2:
        raise MeasureError("expected one I and one Q figure")
    return pick(values)


def phase_error_deg(i_phasor, q_phasor):
    """Distance of Q's phase against I from +90 degrees."""
    lead = math.degrees(np.angle(q_phasor / i_phasor))
    return abs((lead - 90.0 + 180.0) % 360.0 - 180.0)


def conversion(record, window=WINDOW, rf_hz=WANTED_HZ, lo_hz=LO_HZ):
    """Gain of I and Q from the RF pin to the differential outputs."""
    time = column(record, "time")
    drift = check_settled(record, window, settle_nodes(record))
    rf = abs(tone(time, column(record, "v(rf)"), rf_hz, window))
    if rf == 0:
        raise MeasureError("no RF tone at the pin")
    bb_hz = abs(rf_hz - 2 * lo_hz)
    i, q = outputs(record)
    i_phasor = tone(time, i, bb_hz, window)
    q_phasor = tone(time, q, bb_hz, window)
    return {
        "rf_v": rf,
        "i_phasor": i_phasor,
        "q_phasor": q_phasor,
        "gain_i_db": db(abs(i_phasor) / rf),
        "gain_q_db": db(abs(q_phasor) / rf),
        "drift": drift,
    }


def supply_power_mw(record, window=WINDOW):
    time = column(record, "time")
    power = -column(record, "v(vdd)") * column(record, "i(vdd)")
    return 1e3 * mean(time, power, *window)


# benches

PAIRS = {
    "ip": ("gate0", "gate4", "mix_ip", "cmfb_i"),
    "in": ("gate2", "gate6", "mix_in", "cmfb_i"),
    "qp": ("gate1", "gate5", "mix_qp", "cmfb_q"),
    "qn": ("gate3", "gate7", "mix_qn", "cmfb_q"),
}


def headroom(record, thresholds, window=WINDOW):
    """Worst margins over the window, each against the device's threshold at the lo-stopped point."""
    time = column(record, "time")

    def node(name):
        inner = f"v(xdut.{name})" if name.startswith("cmfb_") else f"v(xdut.xo.{name})"
        return clip(time, column(record, inner), *window)[1]

    for name in ("vth_load", "vth_mixer", "vth_amplifier", "vth_sink"):
        if name not in thresholds:
            raise MeasureError(f"no {name} in the operating-point figures")
    load, mixer, floor = [], [], []
    for gate_a, gate_b, drain, pgate in PAIRS.values():
        load.append(np.min(node(pgate) - node(drain)) + abs(thresholds["vth_load"]))
        for gate in (gate_a, gate_b):
            mixer.append(np.min(node(drain) - node(gate)) + thresholds["vth_mixer"])
        floor.append(np.min(node(pgate)) - np.max(node("vcm_ref")) + thresholds["vth_amplifier"])
    sink = [np.min(clip(time, column(record, f"v({out})"), *window)[1]) - np.max(node("vbn")) + thresholds["vth_sink"]
            for out in ("out_ip", "out_in", "out_qp", "out_qn")]
    window_time = clip(time, time, *window)[0]
    common = []
    for plus, minus in (("mix_ip", "mix_in"), ("mix_qp", "mix_qn")):
        error = 0.5 * (node(plus) + node(minus)) - node("vcm_ref")
        common.append(np.trapezoid(error, window_time) / (window[1] - window[0]))
    return {
        "load_margin_v": min(load),
        "mixer_margin_v": min(mixer),
        "cmfb_floor_margin_v": min(floor),
        "sink_margin_v": min(sink),
        "mix_cm_error_mv": 1e3 * max(common, key=abs),
    }


def figures_conversion(run_dir):
    record = read_wrdata(os.path.join(run_dir, "conversion.dat"))
    time = column(record, "time")
    result = conversion(record)
    i, q = outputs(record)
    ip, in_ = column(record, "v(out_ip)"), column(record, "v(out_in)")
    qp, qn = column(record, "v(out_qp)"), column(record, "v(out_qn)")
    offsets = [mean(time, i, *WINDOW), mean(time, q, *WINDOW)]
    return {
        "gain_db": worst([result["gain_i_db"], result["gain_q_db"]], min),
        "gain_i_db": result["gain_i_db"],
        "gain_q_db": result["gain_q_db"],
        "iq_phase_error_deg": phase_error_deg(result["i_phasor"], result["q_phasor"]),
        "power_mw": supply_power_mw(record),
        "out_cm_i_v": mean(time, 0.5 * (ip + in_), *WINDOW),
        "out_cm_q_v": mean(time, 0.5 * (qp + qn), *WINDOW),
        "offset_mv": 1e3 * max(offsets, key=abs),
        "settle_drift_mv": 1e3 * result["drift"],
    } | headroom(record, read_figures(os.path.join(run_dir, "conversion_op.txt")))


def figures_rejection(run_dir):
    wanted = read_wrdata(os.path.join(run_dir, "rejection_wanted.dat"))
    image = read_wrdata(os.path.join(run_dir, "rejection_image.dat"))
    drifts = [check_settled(wanted, WINDOW, settle_nodes(wanted)), check_settled(image, WINDOW, settle_nodes(image))]
    rejection = []
    for index in (0, 1):
        wanted_out = abs(tone(column(wanted, "time"), outputs(wanted)[index], BASEBAND_HZ))
        image_out = abs(tone(column(image, "time"), outputs(image)[index], BASEBAND_HZ))
        rejection.append(db(wanted_out / image_out))
    time = column(wanted, "time")
    offsets = [1e3 * mean(time, output, *WINDOW) for output in outputs(wanted)]
    return {
        "rejection_db": worst(rejection, min),
        "rejection_i_db": rejection[0],
        "rejection_q_db": rejection[1],
        "offset_mv": max(offsets, key=abs),
        "offset_i_mv": offsets[0],
        "offset_q_mv": offsets[1],
        "settle_drift_mv": 1e3 * max(drifts, key=abs),
    }


# one-sigma steps of the sensitivity deck, with how many such devices feed one output
SENSITIVITY_COUNTS = {"mixer": 4, "lo_device": 4, "lo_load": 4, "load": 2, "cmfb_input": 2}
BIAS_NODES = {"vbias_lo": "v(xdut.xo.vbias_lo)", "lo_input": "v(xdut.xo.xlo0.in)", "vrep": "v(xdut.xo.vrep)"}


def figures_rejection_sensitivity(run_dir):
    """Rejection with one device stepped by its one-sigma mismatch, and its share of the residue.

    A step's residue is the change of the 5 MHz image product from the run
    with no mismatch. Devices mismatch independently, so the share weighs
    each residue power by the number of such devices that feed one output.
    """
    steps = read_figures(os.path.join(run_dir, "sensitivity_steps.txt"))
    wanted = read_wrdata(os.path.join(run_dir, "sensitivity_wanted.dat"))
    nominal = read_wrdata(os.path.join(run_dir, "sensitivity_nominal.dat"))
    drifts = [check_settled(wanted, WINDOW, settle_nodes(wanted)), check_settled(nominal, WINDOW, settle_nodes(nominal))]

    def products(record):
        time = column(record, "time")
        return [tone(time, output, BASEBAND_HZ) for output in outputs(record)]

    wanted_out = [abs(value) for value in products(wanted)]
    base = products(nominal)
    figures = {"rejection_nominal_db": worst([db(w / abs(b)) for w, b in zip(wanted_out, base)], min)}
    residues = {}
    for name, count in SENSITIVITY_COUNTS.items():
        if name not in steps:
            raise MeasureError(f"no step for {name} in sensitivity_steps.txt")
        record = read_wrdata(os.path.join(run_dir, f"sensitivity_{name}.dat"))
        drifts.append(check_settled(record, WINDOW, settle_nodes(record)))
        image = products(record)
        figures[f"rejection_{name}_db"] = worst([db(w / abs(i)) for w, i in zip(wanted_out, image)], min)
        residue = sum(abs(i - b) ** 2 / w ** 2 for w, i, b in zip(wanted_out, image, base))
        if residue == 0:
            raise MeasureError(f"the {name} step did not move the image product")
        residues[name] = count * residue
    total = sum(residues.values())
    for name, residue in residues.items():
        figures[f"share_{name}_pct"] = 100 * residue / total
    time = column(wanted, "time")
    middle = 0.5 * (WINDOW[0] + WINDOW[1])
    for label, node in BIAS_NODES.items():
        value = column(wanted, node)
        figures[f"{label}_drift_mv"] = 1e3 * (mean(time, value, middle, WINDOW[1]) - mean(time, value, WINDOW[0], middle))
    figures["rejection_rms_db"] = -10 * math.log10(total)
    figures["settle_drift_mv"] = 1e3 * max(drifts, key=abs)
    return figures


def reflection(record, freq, window=WINDOW):
    """Gamma at the port, from pin voltage and the current through the 50 ohm source."""
    time = column(record, "time")
    pin = tone(time, column(record, "v(rf)"), freq, window)
    source = tone(time, column(record, "v(rf_src)"), freq, window)
    current = (source - pin) / PORT_OHMS
    if current == 0:
        raise MeasureError(f"no port current at {freq:g} Hz")
    impedance = pin / current
    return (impedance - PORT_OHMS) / (impedance + PORT_OHMS)


def figures_s11(run_dir):
    record = read_wrdata(os.path.join(run_dir, "s11.dat"))
    check_settled(record, WINDOW, settle_nodes(record))
    figures = {}
    for freq in S11_HZ:
        figures[f"s11_{freq / 1e6:.0f}_db"] = db(abs(reflection(record, freq)))
    figures["s11_db"] = max(figures.values())
    return figures


def figures_compression(run_dir):
    small = conversion(read_wrdata(os.path.join(run_dir, "compression_small.dat")))
    large = conversion(read_wrdata(os.path.join(run_dir, "compression_large.dat")))
    loss = [small["gain_i_db"] - large["gain_i_db"], small["gain_q_db"] - large["gain_q_db"]]
    return {
        "compression_db": worst(loss, max),
        "gain_small_db": worst([small["gain_i_db"], small["gain_q_db"]], min),
        "gain_large_db": worst([large["gain_i_db"], large["gain_q_db"]], min),
    }


def corner_frequency(freqs, gains):
    """-3 dB point against the zero-frequency gain.

    The zero-frequency gain comes from the two lowest tones with 1/G^2 taken
    as linear in f^2 (exact for one pole). The crossing is interpolated the
    same way between the tones that bracket it.
    """
    freqs = np.asarray(freqs, dtype=float)
    inverse = 1.0 / np.asarray(gains, dtype=float) ** 2
    slope = (inverse[1] - inverse[0]) / (freqs[1] ** 2 - freqs[0] ** 2)
    inverse_dc = inverse[0] - slope * freqs[0] ** 2
    if inverse_dc <= 0:
        raise MeasureError("the two lowest tones give no zero-frequency gain")
    target = 2.0 * inverse_dc
    points_f = np.concatenate(([0.0], freqs))
    points_inv = np.concatenate(([inverse_dc], inverse))
    above = np.nonzero(points_inv >= target)[0]
    if len(above) == 0:
        return float(freqs[-1]), False
    upper = above[0]
    lower = upper - 1
    f2 = points_f[lower] ** 2 + (target - points_inv[lower]) * (
        points_f[upper] ** 2 - points_f[lower] ** 2) / (points_inv[upper] - points_inv[lower])
    return math.sqrt(f2), True


def tone_label(offset_hz):
    """Figure-name form of a baseband tone in MHz: 2.5 MHz is 2p5."""
    return f"{offset_hz / 1e6:g}".replace(".", "p")


def baseband_response(record, window=BANDWIDTH_WINDOW):
    """Response at each bandwidth tone and the -3 dB point of I and Q, in MHz."""
    time = column(record, "time")
    rf = column(record, "v(rf)")
    figures = {}
    corners = []
    for index, label in ((0, "i"), (1, "q")):
        out = outputs(record)[index]
        gains = []
        for offset in BANDWIDTH_OFFSETS_HZ:
            pin = abs(tone(time, rf, PUMP_HZ + offset, window))
            gains.append(abs(tone(time, out, offset, window)) / pin)
            figures[f"response_{label}_{tone_label(offset)}_db"] = db(gains[-1])
        corner, crossed = corner_frequency(BANDWIDTH_OFFSETS_HZ, gains)
        corners.append(corner / 1e6)
        figures[f"bw_{label}_mhz"] = corner / 1e6
        if not crossed:
            print(f"note: {label} stays within 3 dB up to the highest tone; its figure is that tone")
    figures["bw_mhz"] = worst(corners, min)
    return figures


def figures_bandwidth(run_dir, window=BANDWIDTH_WINDOW):
    record = read_wrdata(os.path.join(run_dir, "bandwidth.dat"))
    check_settled(record, window, settle_nodes(record))
    return baseband_response(record, window)


# receiver: the lna ahead of lahm's blocks, in each gain mode

RX_MODES = ("high", "low")


def rx_mode(mode, small, large):
    """Figures of one gain mode from its small multitone run and its large single-tone run."""
    drift = max(check_settled(small, BANDWIDTH_WINDOW, settle_nodes(small)),
                check_settled(large, WINDOW, settle_nodes(large)), key=abs)
    linear = conversion(small, BANDWIDTH_WINDOW)
    loud = conversion(large)
    change = [abs(linear["gain_i_db"] - loud["gain_i_db"]), abs(linear["gain_q_db"] - loud["gain_q_db"])]
    s11 = [db(abs(reflection(small, freq, BANDWIDTH_WINDOW))) for freq in S11_HZ]
    return {
        f"gain_{mode}_db": worst([linear["gain_i_db"], linear["gain_q_db"]], min),
        f"gain_i_{mode}_db": linear["gain_i_db"],
        f"gain_q_{mode}_db": linear["gain_q_db"],
        f"compression_{mode}_db": worst(change, max),
        f"s11_{mode}_db": max(s11),
        f"bw_{mode}_mhz": baseband_response(small)["bw_mhz"],
        f"iq_phase_error_{mode}_deg": phase_error_deg(linear["i_phasor"], linear["q_phasor"]),
        f"settle_drift_{mode}_mv": 1e3 * drift,
    }


def figures_rx_response(run_dir):
    figures = {}
    for mode in RX_MODES:
        small = read_wrdata(os.path.join(run_dir, f"rx_small_{mode}.dat"))
        large = read_wrdata(os.path.join(run_dir, f"rx_large_{mode}.dat"))
        figures |= rx_mode(mode, small, large)
        if mode == "high":
            figures["power_mw"] = supply_power_mw(small, BANDWIDTH_WINDOW)
    figures["gain_step_db"] = min(figures["gain_i_high_db"] - figures["gain_i_low_db"],
                                  figures["gain_q_high_db"] - figures["gain_q_low_db"])
    return figures


def loop_gain(voltage_run, current_run, amp_out, pgate, probe):
    """Loop gain by Tian's method.

    The probe source runs from pgate (+) to amp_out (-), and the current is
    injected into amp_out. The first record has the voltage injection, the
    second the current injection.
    """
    frequency = column(voltage_run, "frequency")
    if not np.array_equal(frequency, column(current_run, "frequency")):
        raise MeasureError("the two tian runs have different frequencies")
    voltage_ratio = -column(voltage_run, f"v({amp_out})") / column(voltage_run, f"v({pgate})")
    forward = -column(current_run, f"i({probe})")
    current_ratio = (1.0 - forward) / forward
    loop = (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)
    return frequency, loop


def phase_margin(frequency, loop):
    """Worst margin over every unity-gain crossing, the phase unwrapped from the lowest frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain {20 * math.log10(magnitude[0]):.1f} dB at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through unity")
    margins = []
    for index in crossings:
        fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossing_hz = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        margins.append((180.0 + crossing_phase, crossing_hz))
    return min(margins)


def closed_loop_tau(frequency, loop):
    """Common-mode time constant of the closed loop, 1/(2 pi f) at the lowest f where |1 + T| falls to sqrt(2).

    A common-mode disturbance at the output is shaped by 1/(1 + T). For a loop
    with one dominant pole, |1 + T| reaches sqrt(2) at the closed-loop pole,
    fp (1 + T0), which sets the decay of that disturbance. With a second pole
    the figure is no shorter than the decay envelope's time constant down to
    about 56 degrees of margin, and about 1.4 times shorter at 45 degrees, so
    it is read beside the margin.
    """
    distance = np.abs(1.0 + loop)
    if distance[0] <= math.sqrt(2):
        raise MeasureError(f"|1 + T| is {distance[0]:.3f} at the lowest frequency, no closed-loop pole below it")
    crossings = np.nonzero((distance[:-1] > math.sqrt(2)) & (distance[1:] <= math.sqrt(2)))[0]
    if len(crossings) == 0:
        raise MeasureError("|1 + T| never falls to sqrt(2)")
    index = crossings[0]
    fraction = math.log(distance[index] / math.sqrt(2)) / math.log(distance[index] / distance[index + 1])
    pole_hz = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    return 1.0 / (2 * math.pi * pole_hz)


def period_average(time, value, period):
    """Mean over the period that ends at each sample."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    earlier = np.interp(time - period, time, integral)
    valid = time - period >= time[0]
    return time[valid], (integral[valid] - earlier[valid]) / period


def overshoot_pct(time, value, step_at, stop, period=1 / LO_HZ):
    """Overshoot of a step response, LO ripple averaged out."""
    before = mean(time, value, step_at - 50e-9, step_at)
    after = mean(time, value, stop - 30e-9, stop)
    if abs(after - before) < 1e-4:
        raise MeasureError(f"the step moved the output by only {abs(after - before) * 1e3:.3f} mV")
    smooth_time, smooth = period_average(time, value, period)
    inside = (smooth_time > step_at + period) & (smooth_time <= stop)
    direction = math.copysign(1.0, after - before)
    peak = np.max(direction * smooth[inside]) * direction
    return 100.0 * (peak - after) / (after - before)


def check_held_point(operating):
    """The gate level held with the lo stopped must draw the lo-averaged pair current."""
    for name in ("pairs_running_a", "pairs_held_a"):
        if name not in operating:
            raise MeasureError(f"no {name} in the operating-point figures")
    if abs(operating["pairs_held_a"] / operating["pairs_running_a"] - 1) > 0.01:
        raise MeasureError("the held gate level does not reproduce the running pair current")


def loop_operating_point(levels):
    """Output common-mode error against vcm_ref, worse channel, and the worst PMOS load margin.

    The margin is VSD - VSDsat with VSDsat taken as VSG - |VTP|, as in the
    conversion headroom.
    """
    names = ("vth_load", "vcm_ref_b", "mix_ip_b", "mix_in_b", "mix_qp_b", "mix_qn_b", "pgate_i_b", "pgate_q_b")
    for name in names:
        if name not in levels:
            raise MeasureError(f"no {name} in the operating-point levels")
    errors, margins = [], []
    for plus, minus, pgate in (("mix_ip_b", "mix_in_b", "pgate_i_b"), ("mix_qp_b", "mix_qn_b", "pgate_q_b")):
        errors.append(0.5 * (levels[plus] + levels[minus]) - levels["vcm_ref_b"])
        for drain in (plus, minus):
            margins.append(levels[pgate] - levels[drain] + abs(levels["vth_load"]))
    return 1e3 * max(errors, key=abs), min(margins)


def figures_cmfb_loop(run_dir):
    figures = {}
    margins = []
    taus = []
    for state in ("stopped", "running"):
        for channel in ("i", "q"):
            voltage_run = read_wrdata(os.path.join(run_dir, f"cmfb_{state}_{channel}_v.dat"))
            current_run = read_wrdata(os.path.join(run_dir, f"cmfb_{state}_{channel}_i.dat"))
            frequency, loop = loop_gain(voltage_run, current_run, f"cmfb_{channel}_b",
                                        f"pgate_{channel}_b", f"vprobe_{channel}")
            margin, crossing = phase_margin(frequency, loop)
            margins.append(margin)
            figures[f"pm_{state}_{channel}_deg"] = margin
            figures[f"crossover_{state}_{channel}_mhz"] = crossing / 1e6
            figures[f"loop_gain_{state}_{channel}_db"] = 20 * math.log10(abs(loop[0]))
            if state == "running":
                taus.append(closed_loop_tau(frequency, loop))
                figures[f"cm_tau_running_{channel}_ns"] = taus[-1] * 1e9
    figures["phase_margin_deg"] = min(margins)
    figures["cm_tau_running_ns"] = worst(taus, max) * 1e9
    tail_margins = []
    for state in ("stopped", "running"):
        voltage_run = read_wrdata(os.path.join(run_dir, f"cmfb_{state}_t_v.dat"))
        current_run = read_wrdata(os.path.join(run_dir, f"cmfb_{state}_t_i.dat"))
        frequency, loop = loop_gain(voltage_run, current_run, "tail_out_b", "tail_gate_b", "vprobe_t")
        margin, crossing = phase_margin(frequency, loop)
        tail_margins.append(margin)
        figures[f"tail_pm_{state}_deg"] = margin
        figures[f"tail_crossover_{state}_mhz"] = crossing / 1e6
        figures[f"tail_loop_gain_{state}_db"] = 20 * math.log10(abs(loop[0]))
    figures["tail_phase_margin_deg"] = min(tail_margins)
    for state in ("held", "stopped"):
        error, margin = loop_operating_point(read_figures(os.path.join(run_dir, f"cmfb_{state}.txt")))
        figures[f"mix_cm_error_{state}_mv"] = error
        figures[f"load_margin_{state}_v"] = margin
    operating = read_figures(os.path.join(run_dir, "cmfb_op.txt"))
    check_held_point(operating)
    if "gate_offset_v" not in operating:
        raise MeasureError("no gate_offset_v in the operating-point figures")
    figures["pair_running_ua"] = operating["pairs_running_a"] / 4 * 1e6
    figures["gate_offset_mv"] = operating["gate_offset_v"] * 1e3
    step = read_wrdata(os.path.join(run_dir, "cmfb_step.dat"))
    check_settled(step, (200e-9, 300e-9), settle_nodes(step))
    time = column(step, "time")
    common = 0.5 * (column(step, "v(out_ip)") + column(step, "v(out_in)"))
    figures["overshoot_pct"] = overshoot_pct(time, common, 300e-9, 400e-9)
    return figures


BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
RB_NOISE = r"onoise_r\.xfeed_n\.xrb\d\.(rbody|rhead)"
# every pmos of the core: the extraction renames the loads, so they can't be told from the cmfb devices
PMOS_NOISE = r"onoise\.m\.xcore_n\.(?:[^.]+\.)+msky130_fd_pr__pfet[^.]*"


def noise_shares(spectrum):
    """Total output noise density squared, and the Rb and core PMOS shares of it."""
    if "onoise_spectrum" not in spectrum:
        raise MeasureError("no output noise in the .noise record")
    total = spectrum["onoise_spectrum"] ** 2
    if total <= 0:
        raise MeasureError("the output noise is zero")
    rb = sum(value ** 2 for name, value in spectrum.items() if re.fullmatch(RB_NOISE, name))
    pmos = sum(value ** 2 for name, value in spectrum.items() if re.fullmatch(PMOS_NOISE, name))
    if rb == 0 or pmos == 0:
        raise MeasureError("no Rb or core PMOS noise in the .noise record")
    return total, rb / total, pmos / total


def figures_noise(run_dir):
    """DSB noise figure: output noise over the source's own, converted from both sidebands."""
    record = read_wrdata(os.path.join(run_dir, "noise_tran.dat"))
    check_settled(record, WINDOW, settle_nodes(record))
    time = column(record, "time")
    source = abs(tone(time, column(record, "v(rf_src)"), WANTED_HZ))
    gain = abs(tone(time, outputs(record)[0], BASEBAND_HZ)) / source
    operating = read_figures(os.path.join(run_dir, "noise_op.txt"))
    check_held_point(operating)
    source_noise = 2 * 4 * BOLTZMANN * NOISE_KELVIN * 50.0 * gain ** 2
    figures = {"gain_from_source_db": db(gain)}
    for state in ("running", "stopped"):
        total, rb, pmos = noise_shares(read_figures(os.path.join(run_dir, f"noise_{state}.txt")))
        label = "nf_dsb_db" if state == "running" else "nf_dsb_stopped_db"
        figures[label] = 10 * math.log10(1 + total / source_noise)
        figures[f"rb_share_{state}_pct"] = 100 * rb
        figures[f"pmos_share_{state}_pct"] = 100 * pmos
    return figures


# noise with the lo running, by periodic transfers

NOISE_WINDOW = (200e-9, 1200e-9)
NOISE_SPOT_HZ = 5e6
INJECTED_A_PER_V = 1e-6
SOURCE_OHMS = 50.0
MEGA = 1e6

# each class: its drive column, the output its k = 0 tone is read at, and for each k
# the baseband offsets in MHz with the tone amplitude in microamps. a k = 0 tone
# shares its offset with one of a class read at the other output, so it is read at
# its own output alone; two k = 0 offsets are interpolated to the spot frequency.
NOISE_TONES = {
    "source": ("v(tone_source)", "i", {
        2: ((3,), 10), -2: ((7,), 10), -4: ((14,), 10), -3: ((15,), 10), -1: ((16,), 10),
        0: ((17,), 10), 1: ((18,), 10), 3: ((19,), 10), 4: ((20,), 10)}),
    "rb": ("v(tone_rb)", "i", {
        0: ((5,), 0.1), -4: ((21,), 10), -3: ((22,), 10), -2: ((23,), 10), -1: ((24,), 10),
        1: ((25,), 10), 2: ((26,), 10), 3: ((27,), 10), 4: ((28,), 10)}),
    "lo_input": ("v(tone_lo_input)", "q", {
        0: ((4, 6), 0.02), -4: ((29,), 10), -3: ((30,), 10), -2: ((31,), 10), -1: ((32,), 10),
        1: ((33,), 10), 2: ((34,), 10), 3: ((35,), 10), 4: ((36,), 10)}),
    "lo_drain": ("v(tone_lo_drain)", "q", {
        0: ((5,), 2), -1: ((1,), 10), 1: ((2,), 10), 2: ((8,), 10), -2: ((9,), 10),
        3: ((10,), 10), -3: ((11,), 10), 4: ((12,), 10), -4: ((13,), 10)}),
    "drain": ("v(tone_drain)", "i", {
        0: ((4, 6), 0.5), -4: ((37,), 10), -3: ((38,), 10), -2: ((39,), 10), -1: ((40,), 10),
        1: ((41,), 10), 2: ((42,), 10), 3: ((43,), 10), 4: ((44,), 10)}),
}
TONE_TOLERANCE = 0.02

# devices of each class that feed the i output, per injection place, by the
# 45-degree symmetry of the eight phases
NOISE_COUNTS = {"rb": 4, "lo_input": 4, "lo_drain": 4, "mixer": 4, "load": 2}


def injection_hz(k, offset_mhz):
    return abs(k * LO_HZ + offset_mhz * MEGA)


def class_transfers(record, name, window=NOISE_WINDOW):
    """Transfers of one class from injected current to the i and q outputs, V/A, by k."""
    drive_column, direct, plan = NOISE_TONES[name]
    time = column(record, "time")
    drive = column(record, drive_column)
    i, q = outputs(record)
    transfers = {}
    for k, (offsets, amplitude_ua) in plan.items():
        entries = []
        for offset in offsets:
            injected = INJECTED_A_PER_V * tone(time, drive, injection_hz(k, offset), window)
            expected = amplitude_ua * 1e-6
            if abs(abs(injected) / expected - 1) > TONE_TOLERANCE:
                raise MeasureError(
                    f"{name} tone k = {k} at {offset} MHz: {abs(injected) * 1e6:.4g} uA injected, "
                    f"{amplitude_ua:g} uA planned")
            out_hz = offset * MEGA
            entries.append((out_hz, tone(time, i, out_hz, window) / injected,
                            tone(time, q, out_hz, window) / injected))
        transfers[k] = entries
    return direct, transfers


def spot_power(entries, direct, spot_hz=NOISE_SPOT_HZ):
    """|H|^2 of a k = 0 tone at its own output, interpolated in log-log to the spot frequency."""
    index = 1 if direct == "i" else 2
    if len(entries) == 1:
        if entries[0][0] != spot_hz:
            raise MeasureError(f"a single k = 0 tone must sit at {spot_hz / MEGA:g} MHz")
        return abs(entries[0][index]) ** 2
    (f1, *h1), (f2, *h2) = entries
    p1, p2 = abs(h1[index - 1]) ** 2, abs(h2[index - 1]) ** 2
    if p1 == 0 or p2 == 0:
        raise MeasureError("a k = 0 transfer is zero")
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    return p1 * (spot_hz / f1) ** slope


def transfer_sums(transfers, direct):
    """Sum over k of |H_k|^2 at the i output for one device of every symmetric position.

    k = 0 counts its own output only, since the other output's bin holds another
    class; every other k counts both outputs, the q part standing for the devices
    of the other channel.
    """
    baseband = spot_power(transfers[0], direct)
    converted = sum(abs(h_i) ** 2 + abs(h_q) ** 2
                    for k, entries in transfers.items() if k != 0 for _, h_i, h_q in entries)
    return baseband, converted


def device_density(path, device):
    """Thermal and flicker drain-current densities of one noise copy at the spot frequency."""
    spectrum = read_figures(path)
    if abs(spectrum.get("frequency", 0) - NOISE_SPOT_HZ) > 1:
        raise MeasureError(f"{path}: no noise at {NOISE_SPOT_HZ / MEGA:g} MHz")
    parts = {}
    for part in ("id", "1overf"):
        names = [name for name in spectrum
                 if re.fullmatch(rf"onoise\.m\.xnoise_{device}\.[^.]+\.{part}", name)]
        if len(names) != 1:
            raise MeasureError(f"{path}: no single {part} noise of the {device} copy")
        parts[part] = spectrum[names[0]] ** 2
    if parts["id"] <= 0:
        raise MeasureError(f"{path}: the {device} copy has no thermal noise")
    return parts["id"], parts["1overf"]


def lahm_noise(record, operating, densities, window=NOISE_WINDOW):
    """Output noise of each class of lahm's blocks and of the source, with the source's transfers.

    densities holds each noise copy's (thermal, flicker) drain-current density at
    its held point. Thermal noise is scaled to the lo-averaged gm of the running
    copy; flicker goes through the k = 0 transfer alone.
    """
    for name in ("rb_ohm", "rbias_ohm", "rlo_ohm", "kelvin", "mixer_held_gm", "buffer_held_gm",
                 "load_held_gm", "mixer_running_a", "mixer_held_a", "buffer_running_a", "buffer_held_a"):
        if name not in operating:
            raise MeasureError(f"no {name} in the operating-point figures")
    for device in ("mixer", "buffer"):
        if abs(operating[f"{device}_held_a"] / operating[f"{device}_running_a"] - 1) > 0.01:
            raise MeasureError(f"the held {device} copy does not draw its lo-averaged current")
    drift = check_settled(record, window, settle_nodes(record))
    time = column(record, "time")
    gm = {device: mean(time, column(record, f"gm_{device}"), *window) for device in ("mixer", "buffer", "load")}
    four_kt = 4 * BOLTZMANN * operating["kelvin"]

    transfers = {name: class_transfers(record, name, window) for name in NOISE_TONES}
    sums = {name: transfer_sums(found, direct) for name, (direct, found) in transfers.items() if name != "source"}
    source = transfers["source"][1]
    source_wanted = sum(abs(h_i) ** 2 for k in (2, -2) for _, h_i, _ in source[k])
    source_other = sum(abs(h_i) ** 2 for k, entries in source.items() if k not in (2, -2) for _, h_i, _ in entries)
    source_density = 4 * BOLTZMANN * NOISE_KELVIN / SOURCE_OHMS

    def white(device):
        thermal, _ = densities[device]
        return thermal * gm[device] / operating[f"{device}_held_gm"]

    def total(name, density):
        baseband, converted = sums[name]
        return density * (baseband + converted)

    noise = {
        "source": source_density * (source_wanted + source_other),
        "rb": NOISE_COUNTS["rb"] * total("rb", four_kt / operating["rb_ohm"]),
        "lo_input": NOISE_COUNTS["lo_input"] * total("lo_input", four_kt / operating["rbias_ohm"]),
        "lo_buffer": NOISE_COUNTS["lo_drain"] * total("lo_drain", four_kt / operating["rlo_ohm"] + white("buffer")),
        "lo_buffer_flicker": NOISE_COUNTS["lo_drain"] * densities["buffer"][1] * sums["lo_drain"][0],
        "mixer": NOISE_COUNTS["mixer"] * total("drain", white("mixer")),
        "mixer_flicker": NOISE_COUNTS["mixer"] * densities["mixer"][1] * sums["drain"][0],
        "load": NOISE_COUNTS["load"] * total("drain", white("load")),
        "load_flicker": NOISE_COUNTS["load"] * densities["load"][1] * sums["drain"][0],
    }
    return {
        "noise": noise,
        "reference": source_density * source_wanted,
        "source": source,
        "gm": gm,
        "drift": drift,
    }


def noise_figures(output, reference, noise, flicker_names):
    """Noise figure and shares from the output noise of every class."""
    if reference <= 0:
        raise MeasureError("the source has no transfer through k = +-2")
    flicker = sum(noise[name] for name in flicker_names)
    figures = {
        "nf_lo_running_db": 10 * math.log10(output / reference),
        "nf_lo_running_white_db": 10 * math.log10((output - flicker) / reference),
        "output_noise_nv": 1e9 * math.sqrt(output),
    }
    for name, value in noise.items():
        figures[f"share_{name}_pct"] = 100 * value / output
    return figures


def noise_lo(record, operating, densities, window=NOISE_WINDOW):
    """DSB noise figure with the lo running, and each class's share of the output noise."""
    found = lahm_noise(record, operating, densities, window)
    noise = found["noise"]
    source_wanted = found["reference"] / (4 * BOLTZMANN * NOISE_KELVIN / SOURCE_OHMS)
    figures = noise_figures(sum(noise.values()), found["reference"], noise,
                            [name for name in noise if name.endswith("_flicker")])
    figures["gain_from_source_db"] = 10 * math.log10(source_wanted / 2 / SOURCE_OHMS ** 2)
    figures["gm_mixer_running_ms"] = 1e3 * found["gm"]["mixer"]
    figures["gm_mixer_held_ms"] = 1e3 * operating["mixer_held_gm"]
    figures["settle_drift_mv"] = 1e3 * found["drift"]
    return figures


def noise_lo_files(run_dir, devices):
    """Record, operating point and noise-copy densities that a noise_lo deck writes."""
    record = read_wrdata(os.path.join(run_dir, "noise_lo.dat"))
    operating = read_figures(os.path.join(run_dir, "noise_lo_op.txt"))
    densities = {device: device_density(os.path.join(run_dir, f"noise_lo_{device}.txt"), device)
                 for device in devices}
    return record, operating, densities


def figures_noise_lo(run_dir):
    return noise_lo(*noise_lo_files(run_dir, ("mixer", "buffer", "load")))


# the receiver's lna classes: two tones each at k = +-2, offsets in MHz, amplitude in
# microamps. the lna is linear, so each class is read at rf_gate against the source
# there and goes on through the source's own conversion to the i output. source_far
# brackets them in frequency for the source's rf_gate transfer.
RX_NOISE_TONES = {
    "source_far": ("v(tone_source_far)", {2: 58, -2: 59}, 10),
    "lna_gate_coil": ("v(tone_lna_gate_coil)", {2: 45, -2: 46}, 10),
    "lna_rbias": ("v(tone_lna_rbias)", {2: 50, -2: 51}, 1),
    "lna_input": ("v(tone_lna_input)", {2: 52, -2: 53}, 10),
    "lna_load_coil": ("v(tone_lna_load_coil)", {2: 54, -2: 55}, 10),
    "lna_cascode": ("v(tone_lna_cascode)", {2: 56, -2: 57}, 10),
}
RF_GATE = "v(xdut.rf_gate)"


def rf_gate_transfers(record, drive_column, offsets, amplitude_ua, window=NOISE_WINDOW):
    """Transfer from injected current to rf_gate at each tone, V/A, by k: (rf_hz, H)."""
    time = column(record, "time")
    drive = column(record, drive_column)
    node = column(record, RF_GATE)
    found = {}
    for k, offset in offsets.items():
        rf_hz = injection_hz(k, offset)
        injected = INJECTED_A_PER_V * tone(time, drive, rf_hz, window)
        if abs(abs(injected) / (amplitude_ua * 1e-6) - 1) > TONE_TOLERANCE:
            raise MeasureError(f"{drive_column} tone k = {k} at {offset} MHz: {abs(injected) * 1e6:.4g} uA injected, "
                               f"{amplitude_ua:g} uA planned")
        found[k] = (rf_hz, tone(time, node, rf_hz, window) / injected)
    return found


def lna_noise(record, source, densities, window=NOISE_WINDOW):
    """Output noise at i of each lna class, each density given in A^2/Hz."""
    near_plan = {k: NOISE_TONES["source"][2][k][0][0] for k in (2, -2)}
    near = rf_gate_transfers(record, NOISE_TONES["source"][0], near_plan, NOISE_TONES["source"][2][2][1], window)
    drive, far_plan, far_amplitude = RX_NOISE_TONES["source_far"]
    far = rf_gate_transfers(record, drive, far_plan, far_amplitude, window)
    noise = {}
    for name, density in densities.items():
        drive, plan, amplitude = RX_NOISE_TONES[name]
        found = rf_gate_transfers(record, drive, plan, amplitude, window)
        total = 0.0
        for k, (rf_hz, transfer) in found.items():
            (near_hz, near_h), (far_hz, far_h) = near[k], far[k]
            if not min(near_hz, far_hz) <= rf_hz <= max(near_hz, far_hz):
                raise MeasureError(f"{name} tone k = {k} lies outside the source's two tones")
            share = (rf_hz - near_hz) / (far_hz - near_hz)
            reference = abs(near_h) ** 2 + share * (abs(far_h) ** 2 - abs(near_h) ** 2)
            if reference <= 0:
                raise MeasureError("the source has no transfer to rf_gate")
            converted = sum(abs(h_i) ** 2 for _, h_i, _ in source[k])
            total += abs(transfer) ** 2 / reference * converted
        noise[name] = density * total
    return noise


def check_lna_copies(operating):
    """Fails unless each lna noise copy draws its running devices' current within 3%."""
    for name in ("lna_gate_coil_ohm", "lna_load_coil_ohm", "lna_rbias_ohm", "lna_running_a", "lna_held_a",
                 "cascode_running_a", "cascode_held_a"):
        if name not in operating:
            raise MeasureError(f"no {name} in the operating-point figures")
    for device in ("lna", "cascode"):
        if abs(operating[f"{device}_held_a"] / operating[f"{device}_running_a"] - 1) > 0.03:
            raise MeasureError(f"the held {device} copy does not draw its running device's current")


def noise_rx(record, operating, densities, window=NOISE_WINDOW):
    """Receiver's DSB noise figure with the lo running: lahm's classes, the source and the lna's."""
    check_lna_copies(operating)
    found = lahm_noise(record, operating, densities, window)
    four_kt = 4 * BOLTZMANN * operating["kelvin"]
    lna = lna_noise(record, found["source"], {
        "lna_gate_coil": four_kt / operating["lna_gate_coil_ohm"],
        "lna_rbias": four_kt / operating["lna_rbias_ohm"],
        "lna_input": densities["lna"][0],
        "lna_load_coil": four_kt / operating["lna_load_coil_ohm"],
        "lna_cascode": densities["cascode"][0],
    }, window)
    noise = found["noise"] | lna
    figures = noise_figures(sum(noise.values()), found["reference"], noise,
                            [name for name in noise if name.endswith("_flicker")])
    source_wanted = found["reference"] / (4 * BOLTZMANN * NOISE_KELVIN / SOURCE_OHMS)
    figures["gain_from_source_db"] = 10 * math.log10(source_wanted / 2 / SOURCE_OHMS ** 2)
    figures["settle_drift_mv"] = 1e3 * found["drift"]
    return figures


def figures_rx_noise_lo(run_dir):
    record, operating, densities = noise_lo_files(run_dir, ("mixer", "buffer", "load", "lna", "cascode"))
    figures = noise_rx(record, operating, densities)
    time = column(record, "time")
    power = column(record, "v(vdd)") * column(record, "i(vdut)")
    figures["power_mw"] = 1e3 * mean(time, power, *NOISE_WINDOW)
    return figures


# characterisation

TWO_TONE_HZ = (2.4475e9, 2.4525e9)
TWO_TONE_WINDOW = (200e-9, 600e-9)
BAND_RF_HZ = (2.405e9, 2.425e9, 2.445e9, 2.465e9, 2.485e9)
BAND_LEVEL_DBM = -40.0
RX_BAND_LEVEL_DBM = -60.0
RX_LEAKAGE_WINDOW = (200e-9, 300e-9)
LEVEL_TOLERANCE_DB = 0.05
MILLIWATT = 1e-3
COMPRESSION_DB = 1.0
SUPPLY_PREFIX = "supply_"


def available_dbm(emf):
    """Available power of a 50 ohm source whose EMF is this tone."""
    power = abs(emf) ** 2 / (8 * PORT_OHMS)
    if power <= 0:
        raise MeasureError("no source tone")
    return 10 * math.log10(power / MILLIWATT)


def delivered_dbm(amplitude):
    """Power that a tone of this amplitude at the port delivers into the 50 ohm source."""
    power = abs(amplitude) ** 2 / (2 * PORT_OHMS)
    if power <= 0:
        raise MeasureError("no tone at the port")
    return 10 * math.log10(power / MILLIWATT)


def reflected_offset_mv(leak_dbm, gamma, gain_db):
    """Largest DC offset from leakage that the source reflects back into the port.

    The leaked wave returns with |gamma| and acts as a 50 ohm source of EMF
    2 |gamma| times the leaked amplitude; gain_db is from the source's EMF to
    the output at DC, and the worse channel sees the whole of it.
    """
    amplitude = math.sqrt(2 * PORT_OHMS * MILLIWATT * 10 ** (leak_dbm / 10))
    return 1e3 * 2 * abs(gamma) * amplitude * 10 ** (gain_db / 20)


def pole_response(points):
    """Gain at any baseband frequency through two measured ones, with 1/G^2 linear in f^2 (one pole)."""
    (f1, g1), (f2, g2) = points
    if g1 <= 0 or g2 <= 0:
        raise MeasureError("a fundamental is missing")
    slope = (g2 ** -2 - g1 ** -2) / (f2 ** 2 - f1 ** 2)
    base = g1 ** -2 - slope * f1 ** 2

    def response(freq):
        inverse = base + slope * freq ** 2
        if inverse <= 0:
            raise MeasureError(f"the one-pole fit has no gain at {freq / 1e6:g} MHz")
        return inverse ** -0.5

    return response


def signed_phase_deg(i_phasor, q_phasor):
    """Phase of Q against I less 90 degrees, within +-180."""
    lead = math.degrees(np.angle(q_phasor / i_phasor))
    return (lead - 90.0 + 180.0) % 360.0 - 180.0


def largest(values):
    return max(values, key=abs)


def two_tone(record, window=TWO_TONE_WINDOW, lo_hz=LO_HZ):
    """Intercepts and I/Q balance of one two-tone record.

    Each product is referred to the pin through the gain at its own baseband
    frequency, from a one-pole fit through the two fundamentals, and each
    intercept is given as available power of the 50 ohm source.
    """
    time = column(record, "time")
    drift = check_settled(record, window, settle_nodes(record))
    pins = [tone(time, column(record, "v(rf)"), freq, window) for freq in TWO_TONE_HZ]
    emfs = [tone(time, column(record, "v(rf_src)"), freq, window) for freq in TWO_TONE_HZ]
    levels = [available_dbm(emf) for emf in emfs]
    if min(abs(pin) for pin in pins) == 0:
        raise MeasureError("a tone is missing at the pin")
    first, second = (freq - 2 * lo_hz for freq in TWO_TONE_HZ)
    result = {"levels_dbm": levels, "drift": drift}
    for index, label in ((0, "i"), (1, "q")):
        out = outputs(record)[index]
        fundamentals = [tone(time, out, first, window), tone(time, out, second, window)]
        response = pole_response([(first, abs(fundamentals[0]) / abs(pins[0])),
                                  (second, abs(fundamentals[1]) / abs(pins[1]))])

        def referred(freq):
            return abs(tone(time, out, freq, window)) / response(freq)

        im3_low, im3_high = 2 * first - second, 2 * second - first
        result[label] = {
            "fundamentals": fundamentals,
            "im3_out": [abs(tone(time, out, freq, window)) for freq in (im3_low, im3_high)],
            "im2_out": abs(tone(time, out, second - first, window)),
            "iip3_low_dbm": levels[0] + 0.5 * db(abs(pins[0]) / referred(im3_low)),
            "iip3_high_dbm": levels[1] + 0.5 * db(abs(pins[1]) / referred(im3_high)),
            "iip2_dbm": 0.5 * (levels[0] + levels[1])
            + db(math.sqrt(abs(pins[0]) * abs(pins[1])) / referred(second - first)),
            "gain_dc_source_db": db(response(0.0) * abs(pins[0]) / abs(emfs[0])),
        }
        result[label]["iip3_dbm"] = min(result[label]["iip3_low_dbm"], result[label]["iip3_high_dbm"])
    result["gain_imbalance_db"] = [db(abs(i) / abs(q)) for i, q in
                                   zip(result["i"]["fundamentals"], result["q"]["fundamentals"])]
    result["phase_imbalance_deg"] = [signed_phase_deg(i, q) for i, q in
                                     zip(result["i"]["fundamentals"], result["q"]["fundamentals"])]
    return result


def two_tone_figures(result):
    return {
        "tone_dbm": 0.5 * sum(result["levels_dbm"]),
        "iip3_dbm": worst([result["i"]["iip3_dbm"], result["q"]["iip3_dbm"]], min),
        "iip3_i_dbm": result["i"]["iip3_dbm"],
        "iip3_q_dbm": result["q"]["iip3_dbm"],
        "iip2_dbm": worst([result["i"]["iip2_dbm"], result["q"]["iip2_dbm"]], min),
        "iip2_i_dbm": result["i"]["iip2_dbm"],
        "iip2_q_dbm": result["q"]["iip2_dbm"],
        "iq_gain_imbalance_db": largest(result["gain_imbalance_db"]),
        "iq_phase_imbalance_deg": largest(result["phase_imbalance_deg"]),
        "gain_dc_source_db": worst([result["i"]["gain_dc_source_db"], result["q"]["gain_dc_source_db"]], max),
        "settle_drift_mv": 1e3 * result["drift"],
    }


def slopes(low, high):
    """Rise of each product in dB per dB of tone level, I and Q, lower and upper side."""
    step = 0.5 * (sum(high["levels_dbm"]) - sum(low["levels_dbm"]))
    if step < 3:
        raise MeasureError(f"the two levels are {step:.2f} dB apart, too close for a slope")
    im3, im2 = [], []
    for label in ("i", "q"):
        for before, after in zip(low[label]["im3_out"], high[label]["im3_out"]):
            im3.append(db(after / before) / step)
        im2.append(db(high[label]["im2_out"] / low[label]["im2_out"]) / step)
    return im3, im2


def figures_two_tone(run_dir, low_name="two_tone_low.dat", high_name="two_tone_high.dat"):
    low = two_tone(read_wrdata(os.path.join(run_dir, low_name)))
    high = two_tone(read_wrdata(os.path.join(run_dir, high_name)))
    im3, im2 = slopes(low, high)
    figures = two_tone_figures(low)
    upper = two_tone_figures(high)
    figures |= {
        "tone_high_dbm": upper["tone_dbm"],
        "iip3_high_level_dbm": upper["iip3_dbm"],
        "iip2_high_level_dbm": upper["iip2_dbm"],
        "im3_slope_min": min(im3),
        "im3_slope_max": max(im3),
        "im2_slope_min": min(im2),
        "im2_slope_max": max(im2),
    }
    return figures


def figures_two_tone_mismatch(run_dir, name="two_tone_mismatch.dat"):
    return two_tone_figures(two_tone(read_wrdata(os.path.join(run_dir, name))))


def figures_lo_leakage(run_dir, name="lo_leakage.dat", window=WINDOW, lo_hz=LO_HZ):
    """LO power that the port delivers into the 50 ohm source, with no RF tone."""
    record = read_wrdata(os.path.join(run_dir, name))
    drift = check_settled(record, window, settle_nodes(record))
    time = column(record, "time")
    pin = column(record, "v(rf)")
    return {
        "leak_lo_dbm": delivered_dbm(tone(time, pin, lo_hz, window)),
        "leak_2lo_dbm": delivered_dbm(tone(time, pin, 2 * lo_hz, window)),
        "settle_drift_mv": 1e3 * drift,
    }


def compression_point(levels, gains, loss_db=COMPRESSION_DB):
    """Input level at which the gain has fallen loss_db below the gain at the lowest level.

    The crossing is interpolated linearly in dB between the two levels that
    bracket it.
    """
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    loss = np.asarray(gains, dtype=float)[order][0] - np.asarray(gains, dtype=float)[order]
    above = np.nonzero(loss >= loss_db)[0]
    if len(above) == 0:
        raise MeasureError(f"no level compresses the gain by {loss_db:g} dB; the highest gives {loss[-1]:.3f} dB")
    upper = above[0]
    lower = upper - 1
    return levels[lower] + (loss_db - loss[lower]) * (levels[upper] - levels[lower]) / (loss[upper] - loss[lower])


def figures_p1db(run_dir, name="p1db", rf_hz=WANTED_HZ):
    steps = read_figures(os.path.join(run_dir, f"{name}_steps.txt"))
    if "steps" not in steps or steps["steps"] < 3:
        raise MeasureError(f"{name}_steps.txt gives fewer than three levels")
    levels, gains_i, gains_q = [], [], []
    for index in range(1, int(steps["steps"]) + 1):
        record = read_wrdata(os.path.join(run_dir, f"{name}_{index}.dat"))
        result = conversion(record, rf_hz=rf_hz)
        levels.append(available_dbm(tone(column(record, "time"), column(record, "v(rf_src)"), rf_hz)))
        gains_i.append(result["gain_i_db"])
        gains_q.append(result["gain_q_db"])
    points = [compression_point(levels, gains_i), compression_point(levels, gains_q)]
    smallest = int(np.argmin(levels))
    figures = {
        "p1db_dbm": worst(points, min),
        "p1db_i_dbm": points[0],
        "p1db_q_dbm": points[1],
        "gain_small_db": min(gains_i[smallest], gains_q[smallest]),
        "level_small_dbm": levels[smallest],
    }
    for index, level in enumerate(levels, start=1):
        figures[f"level_{index}_dbm"] = level
        figures[f"compression_{index}_db"] = max(gains_i[smallest] - gains_i[index - 1],
                                                 gains_q[smallest] - gains_q[index - 1])
    return figures


def figures_gain_band(run_dir, name="band", level_dbm=BAND_LEVEL_DBM):
    """Gain with the channel tuned across the band, the RF 5 MHz above twice the LO."""
    gains = []
    figures = {}
    for index, rf_hz in enumerate(BAND_RF_HZ, start=1):
        record = read_wrdata(os.path.join(run_dir, f"{name}_{index}.dat"))
        level = available_dbm(tone(column(record, "time"), column(record, "v(rf_src)"), rf_hz))
        if abs(level - level_dbm) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{name}_{index}.dat has {level:.2f} dBm at {rf_hz / 1e6:g} MHz, "
                               f"not the {level_dbm:g} dBm tone")
        result = conversion(record, rf_hz=rf_hz, lo_hz=(rf_hz - BASEBAND_HZ) / 2)
        gains.append(worst([result["gain_i_db"], result["gain_q_db"]], min))
        figures[f"gain_{rf_hz / 1e6:.0f}_db"] = gains[-1]
        figures[f"iq_phase_error_{rf_hz / 1e6:.0f}_deg"] = phase_error_deg(result["i_phasor"], result["q_phasor"])
    figures["band_gain_min_db"] = min(gains)
    figures["band_gain_spread_db"] = max(gains) - min(gains)
    return figures


def supply_split(record, window=WINDOW):
    """Supply power of each block named in a supply_ column, the rest of the total as the core."""
    time = column(record, "time")
    supply = column(record, "v(vdd)")
    total = 1e3 * mean(time, -supply * column(record, "i(vdd)"), *window)
    blocks = {}
    for name in record:
        if name.startswith(SUPPLY_PREFIX):
            power = 1e3 * mean(time, supply * record[name], *window)
            if power <= 0:
                raise MeasureError(f"{name} draws no current from the supply")
            blocks[name[len(SUPPLY_PREFIX):]] = power
    if not blocks:
        raise MeasureError(f"record has no {SUPPLY_PREFIX} column")
    blocks["core"] = total - sum(blocks.values())
    if blocks["core"] <= 0:
        raise MeasureError("the listed blocks draw more than the whole supply")
    return total, blocks


def figures_power(run_dir, name="power.dat"):
    record = read_wrdata(os.path.join(run_dir, name))
    drift = check_settled(record, WINDOW, settle_nodes(record))
    total, blocks = supply_split(record)
    figures = {"power_mw": total}
    for block, power in blocks.items():
        figures[f"power_{block}_mw"] = power
    figures["settle_drift_mv"] = 1e3 * drift
    return figures


# receiver, one gain mode a run

def figures_rx_two_tone(run_dir):
    return figures_two_tone(run_dir, "rx_two_tone_lower.dat", "rx_two_tone_upper.dat")


def figures_rx_two_tone_mismatch(run_dir):
    return figures_two_tone_mismatch(run_dir, "rx_two_tone_mismatch.dat")


def figures_rx_lo_leakage(run_dir):
    return figures_lo_leakage(run_dir, "rx_lo_leakage.dat", RX_LEAKAGE_WINDOW)


def figures_rx_p1db(run_dir):
    return figures_p1db(run_dir, "rx_p1db")


def figures_rx_gain_band(run_dir):
    return figures_gain_band(run_dir, "rx_band", RX_BAND_LEVEL_DBM)


def figures_rx_power(run_dir):
    return figures_power(run_dir, "rx_power.dat")


RAMP_END = 10e-6
SLOW_RAMP_END = 1e-3
REFERENCE_DESIGN_A = 20e-6
REFERENCE_BAND = (0.5, 1.5)
STARTUP_BAND = 0.05


def read_figures(path):
    """Lines of "name = value" that a deck wrote."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
            if not equals:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
    return figures


def settle_time(time, value, final, band=STARTUP_BAND, after=RAMP_END):
    """Time after the ramp until value stays within band of final.

    A value still outside the band at the end of the record has settled in
    no less than the whole record after the ramp, which is returned with
    settled False.
    """
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        return time[-1] - after, False
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, last - after), True


def figures_startup(run_dir, name="startup", ramp_end=RAMP_END):
    operating = read_figures(os.path.join(run_dir, f"{name}_op.txt"))
    if "iref_op" not in operating:
        raise MeasureError("no operating-point reference current")
    final = operating["iref_op"]
    low, high = (REFERENCE_DESIGN_A * factor for factor in REFERENCE_BAND)
    if not low <= final <= high:
        raise MeasureError(
            f"operating-point reference {final * 1e6:.3f} uA is not near its designed "
            f"{REFERENCE_DESIGN_A * 1e6:.0f} uA")
    record = read_wrdata(os.path.join(run_dir, f"{name}.dat"))
    time = column(record, "time")
    if time[-1] < ramp_end + 10e-6:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.3f} us, before the settling window")
    settle, settled = settle_time(time, column(record, "iref"), final, after=ramp_end)
    if not settled:
        print(f"note: the reference ends at {column(record, 'iref')[-1] * 1e6:.3f} uA, not within "
              f"{STARTUP_BAND:.0%} of {final * 1e6:.3f} uA, so settle_us is only a lower bound")
    return {
        "settle_us": settle * 1e6,
        "iref_op_ua": final * 1e6,
        "iref_end_ua": column(record, "iref")[-1] * 1e6,
    }


def s_parameters(record):
    """S11, S21, S12, S22 of a two-port from its two ac runs, each port's source 1 V behind 50 ohm.

    The record holds, in this order, port 1 and port 2 with port 1 driven, then
    port 1 and port 2 with port 2 driven.
    """
    names = [name for name in record if name != "frequency"]
    if len(names) != 4:
        raise MeasureError(f"expected four port voltages, found {len(names)}")
    first_1, first_2, second_1, second_2 = (column(record, name) for name in names)
    return 2 * first_1 - 1, 2 * first_2, 2 * second_1, 2 * second_2 - 1


def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu of port 1: above 1 at every frequency is unconditional stability."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def at_frequency(frequency, value, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return np.interp(np.log(target), np.log(frequency), value)


def figures_rx_stability(run_dir):
    figures = read_figures(os.path.join(run_dir, "rx_stability_op.txt"))
    gains = {}
    for mode in RX_MODES:
        record = read_wrdata(os.path.join(run_dir, f"rx_stability_{mode}.dat"))
        frequency = column(record, "frequency")
        s11, s21, s12, s22 = s_parameters(record)
        mu = stability_mu(s11, s21, s12, s22)
        figures[f"mu_{mode}"] = float(np.min(mu))
        figures[f"mu_{mode}_at_ghz"] = float(frequency[np.argmin(mu)] / 1e9)
        gains[mode] = db(at_frequency(frequency, abs(s21), PUMP_HZ))
        figures[f"lna_s21_{mode}_db"] = gains[mode]
    figures["mu"] = min(figures["mu_high"], figures["mu_low"])
    figures["lna_step_db"] = gains["high"] - gains["low"]
    return figures


BENCHES = {
    "noise": figures_noise,
    "noise_lo": figures_noise_lo,
    "cmfb_loop": figures_cmfb_loop,
    "startup": figures_startup,
    "rx_startup": figures_startup,
    "startup_slow": lambda run_dir: figures_startup(run_dir, "startup_slow", SLOW_RAMP_END),
    "conversion": figures_conversion,
    "rejection": figures_rejection,
    "rejection_sensitivity": figures_rejection_sensitivity,
    "s11": figures_s11,
    "compression": figures_compression,
    "bandwidth": figures_bandwidth,
    "rx_response": figures_rx_response,
    "rx_noise_lo": figures_rx_noise_lo,
    "rx_stability": figures_rx_stability,
    "two_tone": figures_two_tone,
    "two_tone_mismatch": figures_two_tone_mismatch,
    "lo_leakage": figures_lo_leakage,
    "p1db": figures_p1db,
    "gain_band": figures_gain_band,
    "power": figures_power,
    "rx_two_tone": figures_rx_two_tone,
    "rx_two_tone_mismatch": figures_rx_two_tone_mismatch,
    "rx_lo_leakage": figures_rx_lo_leakage,
    "rx_p1db": figures_rx_p1db,
    "rx_gain_band": figures_rx_gain_band,
    "rx_power": figures_rx_power,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](run_dir)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
