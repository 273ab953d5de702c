import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

STEP = 5e-12
RF_AMPLITUDE = 6.3e-3
CM = 1.1
GATE = 0.58


# synthetic records

def write_record(name, columns, folder=None):
    folder = folder or os.path.join(CASES, name)
    os.makedirs(folder, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    path = os.path.join(folder, name + ".dat")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return folder, path


def timebase(start=199e-9, stop=400e-9, step=STEP):
    return np.arange(start, stop + step / 2, step)


def downconverted(t, gain_i, gain_q, rf_hz=measure.WANTED_HZ, q_lead_deg=90.0,
                  rf_amplitude=RF_AMPLITUDE, swap_i_polarity=False):
    """Pin and outputs of an ideal downconverter with the given gains."""
    bb = 2 * math.pi * measure.BASEBAND_HZ * t
    i = gain_i * rf_amplitude * np.cos(bb + 0.3)
    q = gain_q * rf_amplitude * np.cos(bb + 0.3 + math.radians(q_lead_deg))
    if swap_i_polarity:
        i = -i
    return {
        "time": t,
        "v(rf)": rf_amplitude * np.cos(2 * math.pi * rf_hz * t),
        "v(rf_src)": 2 * rf_amplitude * np.cos(2 * math.pi * rf_hz * t),
        "v(out_ip)": CM + i / 2,
        "v(out_in)": CM - i / 2,
        "v(out_qp)": CM + q / 2,
        "v(out_qn)": CM - q / 2,
        "v(vdd)": np.full_like(t, 1.8),
        "i(vdd)": np.full_like(t, -10e-3),
    } | core_nodes(t)


def core_nodes(t):
    """Inner nodes of the headroom margins: gates at 0.58 V with 0.3 V of LO, drains at 1.1 V."""
    nodes = {}
    for phase in range(8):
        nodes[f"v(xdut.xo.gate{phase})"] = GATE + 0.3 * np.cos(2 * math.pi * measure.LO_HZ * t - phase * math.pi / 4)
    for drain in ("mix_ip", "mix_in", "mix_qp", "mix_qn"):
        nodes[f"v(xdut.xo.{drain})"] = np.full_like(t, 1.1)
    nodes["v(xdut.cmfb_i)"] = np.full_like(t, 0.7)
    nodes["v(xdut.cmfb_q)"] = np.full_like(t, 0.7)
    nodes["v(xdut.xo.vcm_ref)"] = np.full_like(t, 1.1)
    nodes["v(xdut.xo.vbn)"] = np.full_like(t, 0.75)
    return nodes


THRESHOLDS = {"vth_load": -0.5, "vth_mixer": 0.6, "vth_amplifier": 0.6, "vth_sink": 0.6}


def write_conversion(name, columns):
    folder, path = write_record("conversion", columns, os.path.join(CASES, name))
    with open(os.path.join(folder, "conversion_op.txt"), "w") as handle:
        for key, value in THRESHOLDS.items():
            handle.write(f"{key} = {value}\n")
    return folder, path


def run_post(bench, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench, folder],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


# conversion

def test_known_gain():
    gain = 10 ** (12 / 20)
    folder, _ = write_conversion("known_gain", downconverted(timebase(), gain, gain))
    figures = figures_of(run_post("conversion", folder))
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["iq_phase_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["mixer_margin_v"] == pytest.approx(1.1 - (GATE + 0.3) + 0.6, abs=1e-3)
    assert figures["load_margin_v"] == pytest.approx(0.7 - 1.1 + 0.5, abs=1e-6)
    assert figures["cmfb_floor_margin_v"] == pytest.approx(0.7 - 1.1 + 0.6, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)
    assert figures["out_cm_i_v"] == pytest.approx(CM, abs=1e-6)


def test_factor_of_two_is_seen():
    gain = 10 ** (12 / 20)
    folder, _ = write_conversion("double_gain", downconverted(timebase(), 2 * gain, 2 * gain))
    figures = figures_of(run_post("conversion", folder))
    assert figures["gain_db"] == pytest.approx(12.0 + 20 * math.log10(2), abs=0.02)


def test_swapped_i_and_q():
    gain = 10 ** (12 / 20)
    folder, _ = write_conversion("swapped_iq", downconverted(timebase(), gain, gain, q_lead_deg=-90.0))
    figures = figures_of(run_post("conversion", folder))
    assert figures["iq_phase_error_deg"] == pytest.approx(180.0, abs=0.1)


def test_swapped_polarity():
    gain = 10 ** (12 / 20)
    folder, _ = write_conversion("swapped_polarity",
                                 downconverted(timebase(), gain, gain, swap_i_polarity=True))
    figures = figures_of(run_post("conversion", folder))
    assert figures["iq_phase_error_deg"] == pytest.approx(180.0, abs=0.1)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.02)


@pytest.mark.parametrize("gains", [(10.0, 14.0), (14.0, 10.0)])
def test_worst_of_i_and_q(gains):
    gain_i, gain_q = (10 ** (g / 20) for g in gains)
    label = "worst_i" if gains[0] < gains[1] else "worst_q"
    folder, _ = write_conversion(label, downconverted(timebase(), gain_i, gain_q))
    figures = figures_of(run_post("conversion", folder))
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.02)
    assert figures["gain_i_db"] == pytest.approx(gains[0], abs=0.02)
    assert figures["gain_q_db"] == pytest.approx(gains[1], abs=0.02)


@pytest.mark.parametrize("values,pick,expected", [
    ((1.0, 2.0), min, 1.0), ((2.0, 1.0), min, 1.0), ((1.0, 2.0), max, 2.0), ((2.0, 1.0), max, 2.0)])
def test_worst_pick(values, pick, expected):
    assert measure.worst(list(values), pick) == expected


# records that must fail

def damaged_record(name, damage):
    gain = 10 ** (12 / 20)
    folder, path = write_conversion(name, downconverted(timebase(), gain, gain))
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(damage(text))
    return run_post("conversion", folder)


def test_truncated_record_fails():
    result = damaged_record("truncated", lambda text: "".join(text.splitlines(True)[: len(text.splitlines()) * 3 // 4]))
    assert result.returncode != 0
    assert "shorter than the window" in result.stderr
    assert "gain_db" not in result.stdout


def test_line_cut_mid_write_fails():
    assert damaged_record("cut_line", lambda text: text[: len(text) - 40]).returncode != 0


def test_garbled_record_fails():
    def garble(text):
        lines = text.splitlines(True)
        lines[len(lines) // 2] = "1.2e-07 0.1 garbage 0.3\n"
        return "".join(lines)
    result = damaged_record("garbled", garble)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_missing_record_fails():
    folder = os.path.join(CASES, "missing")
    os.makedirs(folder, exist_ok=True)
    assert run_post("conversion", folder).returncode != 0


def test_drifting_gate_fails():
    gain = 10 ** (12 / 20)
    columns = downconverted(timebase(), gain, gain)
    t = columns["time"]
    columns["v(xdut.xo.gate0)"] = columns["v(xdut.xo.gate0)"] + 0.3 * np.exp(-t / 50e-9)
    folder, _ = write_conversion("drifting_gate", columns)
    result = run_post("conversion", folder)
    assert result.returncode != 0
    assert "not settled" in result.stderr


# rejection, s11, compression

def test_rejection():
    gain = 10 ** (12 / 20)
    folder = os.path.join(CASES, "rejection")
    write_record("rejection_wanted", downconverted(timebase(), gain, gain), folder)
    write_record("rejection_image",
                 downconverted(timebase(), gain / 10 ** (35 / 20), gain / 10 ** (32 / 20), rf_hz=measure.IMAGE_HZ),
                 folder)
    figures = figures_of(run_post("rejection", folder))
    assert figures["rejection_db"] == pytest.approx(32.0, abs=0.05)
    assert figures["rejection_i_db"] == pytest.approx(35.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset_i, offset_q, expected", [(3e-3, -7e-3, -7.0), (-7e-3, 3e-3, -7.0)])
def test_rejection_output_offset(offset_i, offset_q, expected):
    gain = 10 ** (12 / 20)
    folder = os.path.join(CASES, f"rejection_offset_{expected}_{offset_i}")
    wanted = downconverted(timebase(), gain, gain)
    for node, offset in (("v(out_ip)", offset_i), ("v(out_qp)", offset_q)):
        wanted[node] = wanted[node] + offset
    write_record("rejection_wanted", wanted, folder)
    write_record("rejection_image",
                 downconverted(timebase(), gain / 100, gain / 100, rf_hz=measure.IMAGE_HZ), folder)
    figures = figures_of(run_post("rejection", folder))
    # the worst by magnitude keeps its sign, in either order of I and Q
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["offset_i_mv"] == pytest.approx(1e3 * offset_i, abs=1e-3)


def test_reflection_of_a_known_load():
    t = timebase()
    load = 30.0 - 20.0j
    gamma = (load - 50) / (load + 50)
    columns = downconverted(t, 1.0, 1.0)
    source = np.zeros_like(t)
    pin = np.zeros_like(t)
    for freq in measure.S11_HZ:
        phase = 2 * math.pi * freq * t
        source += 2 * RF_AMPLITUDE * np.cos(phase)
        pin_phasor = 2 * RF_AMPLITUDE * load / (load + 50)
        pin += abs(pin_phasor) * np.cos(phase + np.angle(pin_phasor))
    columns["v(rf_src)"] = source
    columns["v(rf)"] = pin
    folder, _ = write_record("s11", columns, os.path.join(CASES, "s11_known_load"))
    figures = figures_of(run_post("s11", folder))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(gamma)), abs=0.01)


def test_compression():
    folder = os.path.join(CASES, "compression")
    gain = 10 ** (12 / 20)
    write_record("compression_small", downconverted(timebase(), gain, gain), folder)
    write_record("compression_large",
                 downconverted(timebase(), gain * 10 ** (-0.4 / 20), gain * 10 ** (-1.5 / 20),
                               rf_amplitude=10 * RF_AMPLITUDE), folder)
    figures = figures_of(run_post("compression", folder))
    assert figures["compression_db"] == pytest.approx(1.5, abs=0.02)


# bandwidth

def one_pole_record(pole_hz, start=199e-9, envelope_ns=None, q_scale=1.0):
    t = timebase(start=start, stop=600e-9, step=10e-12)
    gain_dc = 4.0
    rf = np.zeros_like(t)
    i = np.zeros_like(t)
    for offset in measure.BANDWIDTH_OFFSETS_HZ:
        response = gain_dc / (1 + 1j * offset / pole_hz)
        rf += RF_AMPLITUDE * np.cos(2 * math.pi * (measure.PUMP_HZ + offset) * t)
        i += abs(response) * RF_AMPLITUDE * np.cos(2 * math.pi * offset * t + np.angle(response))
    q = q_scale * i
    cm = np.full_like(t, CM)
    gate = np.full_like(t, GATE)
    if envelope_ns is not None:
        rise = 1 - np.exp(-t / (envelope_ns * 1e-9))
        i = i * rise
        cm = cm - 0.05 * np.exp(-t / (envelope_ns * 1e-9))
        gate = gate - 0.3 * np.exp(-t / (envelope_ns * 1e-9))
    return {
        "time": t,
        "v(rf)": rf,
        "v(out_ip)": cm + i / 2,
        "v(out_in)": cm - i / 2,
        "v(out_qp)": cm + q / 2,
        "v(out_qn)": cm - q / 2,
        "v(xdut.gate0)": gate,
    }


@pytest.mark.parametrize("pole_mhz", [9.5, 10.5, 20.0])
def test_one_pole_corner(pole_mhz):
    folder, _ = write_record("bandwidth", one_pole_record(pole_mhz * 1e6),
                             os.path.join(CASES, f"one_pole_{pole_mhz:g}"))
    figures = figures_of(run_post("bandwidth", folder))
    assert figures["bw_mhz"] == pytest.approx(pole_mhz, rel=0.003)


def test_response_of_each_tone():
    # q at half the gain of i, so a swap of the two or a factor of 2 shows
    folder, _ = write_record("bandwidth", one_pole_record(15e6, q_scale=0.5), os.path.join(CASES, "one_pole_response"))
    figures = figures_of(run_post("bandwidth", folder))
    names = {2.5e6: "2p5", 7.5e6: "7p5", 12.5e6: "12p5", 22.5e6: "22p5", 42.5e6: "42p5", 82.5e6: "82p5"}
    assert set(names) == set(measure.BANDWIDTH_OFFSETS_HZ)
    for offset, label in names.items():
        expected = 20 * math.log10(4.0 / math.sqrt(1 + (offset / 15e6) ** 2))
        assert figures[f"response_i_{label}_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"response_q_{label}_db"] == pytest.approx(expected - 20 * math.log10(2), abs=0.01)
    assert figures["bw_i_mhz"] == pytest.approx(15.0, rel=0.003)
    assert figures["bw_q_mhz"] == pytest.approx(15.0, rel=0.003)


def test_nine_and_a_half_megahertz_misses_ten():
    folder, _ = write_record("bandwidth", one_pole_record(9.5e6), os.path.join(CASES, "one_pole_miss"))
    assert figures_of(run_post("bandwidth", folder))["bw_mhz"] < 10.0


def test_start_up_envelope():
    record_columns = one_pole_record(12e6, start=0.0, envelope_ns=40)
    folder, path = write_record("bandwidth", record_columns, os.path.join(CASES, "one_pole_envelope"))
    record = measure.read_wrdata(path)
    assert measure.figures_bandwidth(folder)["bw_mhz"] == pytest.approx(12.0, rel=0.003)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.figures_bandwidth(folder, window=(0.0, 400e-9))
    assert record["time"][0] == 0.0


def test_corner_against_zero_frequency_gain():
    # 9.5 MHz pole: against the 2.5 MHz tone the interpolation would read about 10.1 MHz
    freqs = np.array(measure.BANDWIDTH_OFFSETS_HZ)
    gains = 4.0 / np.sqrt(1 + (freqs / 9.5e6) ** 2)
    corner, crossed = measure.corner_frequency(freqs, gains)
    assert crossed
    assert corner == pytest.approx(9.5e6, rel=1e-9)


# start-up

def startup_case(name, current, reference):
    folder = os.path.join(CASES, name)
    t = np.linspace(0.0, 30e-6, 3001)
    write_record("startup", {"time": t, "v(vdd)": 1.8 * np.clip(t / 10e-6, 0, 1), "iref": current(t)}, folder)
    with open(os.path.join(folder, "startup_op.txt"), "w") as handle:
        handle.write(f"iref_op = {reference:.6e}\n")
    return folder


def test_start_up_time():
    # reaches 20 uA with a 1 us time constant starting 1 us after the ramp
    def current(t):
        return 20e-6 * (1 - np.exp(-np.clip(t - 11e-6, 0, None) / 1e-6))
    figures = figures_of(run_post("startup", startup_case("startup_known", current, 20e-6)))
    assert figures["settle_us"] == pytest.approx(1.0 + math.log(20), abs=0.02)


def test_reference_stuck_at_zero_fails():
    # leakage only: constant after the ramp, so it would settle to itself at once
    folder = startup_case("startup_stuck", lambda t: np.full_like(t, 1e-12), 20e-6)
    result = run_post("startup", folder)
    figures = figures_of(result)
    assert figures["settle_us"] == pytest.approx(20.0)
    assert figures["settle_us"] > 5
    assert "lower bound" in result.stdout


def test_slow_ramp_start_up_time():
    # 1 ms ramp: the same 1 us time constant, counted from the end of the slow ramp
    folder = os.path.join(CASES, "startup_slow_known")
    t = np.linspace(0.0, 1.03e-3, 103001)
    current = 20e-6 * (1 - np.exp(-np.clip(t - 1.001e-3, 0, None) / 1e-6))
    write_record("startup_slow", {"time": t, "v(vdd)": 1.8 * np.clip(t / 1e-3, 0, 1), "iref": current}, folder)
    with open(os.path.join(folder, "startup_slow_op.txt"), "w") as handle:
        handle.write("iref_op = 2.0e-05\n")
    figures = figures_of(run_post("startup_slow", folder))
    assert figures["settle_us"] == pytest.approx(1.0 + math.log(20), abs=0.02)


def test_slow_ramp_bench_rejects_a_short_record():
    folder = startup_case("startup_slow_short", lambda t: np.full_like(t, 20e-6), 20e-6)
    os.replace(os.path.join(folder, "startup.dat"), os.path.join(folder, "startup_slow.dat"))
    os.replace(os.path.join(folder, "startup_op.txt"), os.path.join(folder, "startup_slow_op.txt"))
    result = run_post("startup_slow", folder)
    assert result.returncode != 0
    assert "before the settling window" in result.stderr


def test_reference_solved_at_zero_fails():
    folder = startup_case("startup_zero_state", lambda t: np.full_like(t, 1e-12), 1e-12)
    result = run_post("startup", folder)
    assert result.returncode != 0
    assert "not near its designed" in result.stderr


# common-mode loop

def two_pole_loop(gain, first_hz, second_hz):
    frequency = np.logspace(3, 10, 141)
    loop = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return frequency, loop


def test_phase_margin_of_a_two_pole_loop():
    frequency, loop = two_pole_loop(100.0, 1e6, 200e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    dense = np.logspace(6, 9, 200001)
    magnitude = np.abs(100.0 / ((1 + 1j * dense / 1e6) * (1 + 1j * dense / 200e6)))
    exact_hz = dense[np.argmin(np.abs(magnitude - 1))]
    exact = 180 - math.degrees(math.atan(exact_hz / 1e6) + math.atan(exact_hz / 200e6))
    assert crossing == pytest.approx(exact_hz, rel=0.02)
    assert margin == pytest.approx(exact, abs=0.5)


def test_loop_below_unity_fails():
    frequency, loop = two_pole_loop(0.5, 1e6, 200e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def one_pole_loop(gain, pole_hz, lowest_hz=1e3):
    frequency = np.logspace(math.log10(lowest_hz), 10, 281)
    return frequency, gain / (1 + 1j * frequency / pole_hz)


def test_closed_loop_tau_of_a_one_pole_loop():
    # closed-loop pole where |1 + T| = sqrt(2): f = fp sqrt((1 + T0)^2 - 2)
    frequency, loop = one_pole_loop(100.0, 1e6)
    expected = 1 / (2 * math.pi * 1e6 * math.sqrt(101.0 ** 2 - 2))
    assert measure.closed_loop_tau(frequency, loop) == pytest.approx(expected, rel=0.01)


def test_closed_loop_tau_follows_the_loop_gain():
    frequency, loop = one_pole_loop(100.0, 1e6)
    faster = measure.closed_loop_tau(*one_pole_loop(201.0, 1e6))
    assert measure.closed_loop_tau(frequency, loop) / faster == pytest.approx(2.0, rel=0.02)


def test_closed_loop_tau_of_a_weak_loop_fails():
    frequency, loop = one_pole_loop(0.3, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop_tau(frequency, loop)


def test_closed_loop_tau_without_a_crossing_fails():
    frequency, loop = one_pole_loop(100.0, 1e6)
    inside = frequency < 10e6
    with pytest.raises(measure.MeasureError):
        measure.closed_loop_tau(frequency[inside], loop[inside])


LEVELS = {"vth_load": -0.45, "vcm_ref_b": 1.10, "mix_ip_b": 1.12, "mix_in_b": 1.14,
          "mix_qp_b": 1.05, "mix_qn_b": 1.07, "pgate_i_b": 0.90, "pgate_q_b": 0.95}


def test_loop_operating_point():
    error_mv, margin = measure.loop_operating_point(LEVELS)
    assert error_mv == pytest.approx(-40.0, abs=1e-6)
    assert margin == pytest.approx(0.90 - 1.14 + 0.45, abs=1e-9)


def test_loop_operating_point_worst_in_both_orders():
    swapped = LEVELS | {"mix_ip_b": 1.05, "mix_in_b": 1.07, "mix_qp_b": 1.12, "mix_qn_b": 1.14,
                        "pgate_i_b": 0.95, "pgate_q_b": 0.90}
    error_mv, margin = measure.loop_operating_point(swapped)
    assert error_mv == pytest.approx(-40.0, abs=1e-6)
    assert margin == pytest.approx(0.90 - 1.14 + 0.45, abs=1e-9)


def test_loop_operating_point_missing_level_fails():
    levels = dict(LEVELS)
    del levels["pgate_q_b"]
    with pytest.raises(measure.MeasureError):
        measure.loop_operating_point(levels)


def test_loop_operating_point_garbled_file_fails():
    folder = os.path.join(CASES, "cmfb_garbled")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cmfb_stopped.txt")
    with open(path, "w") as handle:
        handle.write("vth_load = -0.45\nmix_ip_b = 1.1#3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path)


def test_overshoot_of_a_second_order_step():
    # damping 0.4 overshoots by exp(-pi z / sqrt(1 - z^2)) = 25.4 %
    zeta, natural = 0.4, 2 * math.pi * 100e6
    t = np.arange(200e-9, 400e-9 + 2.5e-12, 5e-12)
    after = np.clip(t - 300e-9, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2)
                                                  * np.sin(damped * after))
    value = 0.5 - 5e-3 * step + 1e-4 * np.cos(2 * math.pi * measure.LO_HZ * 2 * t)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(t, value, 300e-9, 400e-9) == pytest.approx(expected, abs=1.5)


# noise

def test_noise_shares():
    spectrum = {
        "onoise_spectrum": 1e-6,
        "onoise_r.xfeed_n.xrb0.rbody": 0.5e-6,
        "onoise_r.xfeed_n.xrb0.rbody_thermal": 0.5e-6,
        "onoise_r.xfeed_n.xrb2.rhead": 0.1e-6,
        "onoise.m.xcore_n.xload_ip.msky130_fd_pr__pfet_01v8_lvt": 0.3e-6,
        "onoise.m.xcore_n.xload_ip.msky130_fd_pr__pfet_01v8_lvt.id": 0.3e-6,
        "onoise.m.xcore_n.xcmfb_i.xdiode_ref.msky130_fd_pr__pfet_01v8_lvt": 0.1e-6,
        "onoise.m.xcore_n.x12.msky130_fd_pr__pfet_01v8_lvt": 0.2e-6,
        "onoise.m.xcore_n.x0.msky130_fd_pr__nfet_01v8": 0.4e-6,
    }
    total, rb, pmos = measure.noise_shares(spectrum)
    assert total == pytest.approx(1e-12)
    assert rb == pytest.approx(0.26)
    assert pmos == pytest.approx(0.14)


def test_noise_without_core_pmos_fails():
    spectrum = {"onoise_spectrum": 1e-6, "onoise_r.xfeed_n.xrb0.rbody": 0.5e-6,
                "onoise.m.xcore_n.x0.msky130_fd_pr__nfet_01v8": 0.4e-6}
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(spectrum)


# rejection sensitivity

def sensitivity_case(name, image_db, skip=None):
    """Records of the sensitivity deck: a wanted gain of 12 dB and an image product per step, in I or Q."""
    gain = 10 ** (12 / 20)
    folder = os.path.join(CASES, name)
    t = timebase()
    bias = {"v(xdut.xo.vbias_lo)": np.full_like(t, 0.7), "v(xdut.xo.vrep)": np.full_like(t, 0.55),
            "v(xdut.xo.xlo0.in)": 0.7 + 0.3 * np.cos(2 * math.pi * measure.LO_HZ * t) + 2e-3 * (t > 300e-9)}
    write_record("sensitivity_wanted", downconverted(t, gain, gain) | bias, folder)
    write_record("sensitivity_nominal", downconverted(t, gain / 1e4, gain / 1e4, rf_hz=measure.IMAGE_HZ), folder)
    with open(os.path.join(folder, "sensitivity_steps.txt"), "w") as handle:
        for step in measure.SENSITIVITY_COUNTS:
            handle.write(f"{step} = 1e-3\n")
    for step, (i_db, q_db) in image_db.items():
        if step != skip:
            write_record(f"sensitivity_{step}",
                         downconverted(t, gain / 10 ** (i_db / 20), gain / 10 ** (q_db / 20), rf_hz=measure.IMAGE_HZ),
                         folder)
    return folder


SENSITIVITY_DB = {"mixer": (40.0, 80.0), "lo_device": (80.0, 34.0), "lo_load": (50.0, 80.0),
                  "load": (60.0, 80.0), "cmfb_input": (80.0, 70.0)}


def test_sensitivity_rejection_and_share():
    figures = figures_of(run_post("rejection_sensitivity", sensitivity_case("sensitivity", SENSITIVITY_DB)))
    assert figures["rejection_nominal_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["rejection_mixer_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["rejection_lo_device_db"] == pytest.approx(34.0, abs=0.05)
    # each residue is measured from the 80 dB product with no mismatch, in the same phase
    powers = {step: measure.SENSITIVITY_COUNTS[step] * sum((10 ** (-x / 20) - 1e-4) ** 2 for x in pair)
              for step, pair in SENSITIVITY_DB.items()}
    total = sum(powers.values())
    assert figures["share_lo_device_pct"] == pytest.approx(100 * powers["lo_device"] / total, rel=0.02)
    assert figures["share_mixer_pct"] == pytest.approx(100 * powers["mixer"] / total, rel=0.02)
    assert figures["rejection_rms_db"] == pytest.approx(-10 * math.log10(total), abs=0.05)
    assert figures["lo_input_drift_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["vbias_lo_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_sensitivity_missing_step_fails():
    result = run_post("rejection_sensitivity", sensitivity_case("sensitivity_missing", SENSITIVITY_DB, skip="load"))
    assert result.returncode != 0
    assert "sensitivity_load.dat" in result.stderr


def test_sensitivity_step_that_moves_nothing_fails():
    same = dict(SENSITIVITY_DB, cmfb_input=(80.0, 80.0))
    result = run_post("rejection_sensitivity", sensitivity_case("sensitivity_still", same))
    assert result.returncode != 0
    assert "did not move" in result.stderr


# noise with the lo running

NOISE_STEP = 10e-12
# |H| in V/A at the i and q outputs for each class and k; k = 0 of a class read at q sits at q
KNOWN_TRANSFERS = {
    "source": {2: (120.0, 120.0), -2: (110.0, 110.0), 0: (1.0, 1.0)},
    "rb": {0: (9000.0, 0.0), 2: (60.0, 30.0)},
    "lo_input": {0: (0.0, 2000.0), 1: (40.0, 10.0)},
    "lo_drain": {0: (0.0, 700.0), -1: (50.0, 200.0)},
    "drain": {0: (6000.0, 0.0)},
}
KNOWN_OPERATING = {
    "rb_ohm": 30e3, "rbias_ohm": 50e3, "rlo_ohm": 650.0, "kelvin": 300.0,
    "mixer_held_gm": 1.7e-3, "buffer_held_gm": 15e-3, "load_held_gm": 3e-3,
    "mixer_running_a": 140e-6, "mixer_held_a": 140.5e-6, "buffer_running_a": 1.2e-3, "buffer_held_a": 1.2e-3,
}
KNOWN_GM = {"mixer": 1.2e-3, "buffer": 12e-3, "load": 3e-3}
KNOWN_DENSITIES = {"mixer": (2e-23, 1e-23), "buffer": (3e-22, 5e-23), "load": (1e-23, 2e-24)}


def known_transfer(name, k, out_hz):
    """|H| of the synthetic circuit; the k = 0 tones of the two-offset classes rise as f."""
    h_i, h_q = KNOWN_TRANSFERS[name].get(k, (0.0, 0.0))
    if k == 0 and name in ("lo_input", "drain"):
        scale = out_hz / measure.NOISE_SPOT_HZ
        return h_i * scale, h_q * scale
    return h_i, h_q


def noise_lo_record(stop=1200e-9, skip=None):
    t = np.arange(199e-9, stop + NOISE_STEP / 2, NOISE_STEP)
    i = np.zeros_like(t)
    q = np.zeros_like(t)
    record = {"time": t}
    for name, (drive, _, plan) in measure.NOISE_TONES.items():
        column_value = np.zeros_like(t)
        for k, (offsets, amplitude_ua) in plan.items():
            for offset in offsets:
                if (name, k) == skip:
                    continue
                column_value += amplitude_ua * np.sin(2 * math.pi * measure.injection_hz(k, offset) * t)
                out_hz = offset * measure.MEGA
                h_i, h_q = known_transfer(name, k, out_hz)
                i += h_i * amplitude_ua * 1e-6 * np.sin(2 * math.pi * out_hz * t + 0.4)
                q += h_q * amplitude_ua * 1e-6 * np.sin(2 * math.pi * out_hz * t - 1.1)
        record[drive] = column_value
    record["v(out_ip)"] = CM + i / 2
    record["v(out_in)"] = CM - i / 2
    record["v(out_qp)"] = CM + q / 2
    record["v(out_qn)"] = CM - q / 2
    record["v(xdut.xo.gate0)"] = np.full_like(t, GATE)
    for device, gm in KNOWN_GM.items():
        record[f"gm_{device}"] = np.full_like(t, gm)
    return record


def known_noise_figure():
    """The figure worked out by hand from the transfers above."""
    four_kt = 4 * measure.BOLTZMANN * 300.0
    source_density = 4 * measure.BOLTZMANN * 290.0 / 50.0
    wanted = source_density * (120.0 ** 2 + 110.0 ** 2)
    source = wanted + source_density * 1.0
    rb = 4 * four_kt / 30e3 * (9000.0 ** 2 + 60.0 ** 2 + 30.0 ** 2)
    lo_input = 4 * four_kt / 50e3 * (2000.0 ** 2 + 40.0 ** 2 + 10.0 ** 2)
    drain_white = 3e-22 * 12e-3 / 15e-3 + four_kt / 650.0
    lo_drain = 4 * (drain_white * (700.0 ** 2 + 50.0 ** 2 + 200.0 ** 2) + 5e-23 * 700.0 ** 2)
    mixer = 4 * (2e-23 * 1.2e-3 / 1.7e-3 + 1e-23) * 6000.0 ** 2
    load = 2 * (1e-23 + 2e-24) * 6000.0 ** 2
    total = source + rb + lo_input + lo_drain + mixer + load
    return 10 * math.log10(total / wanted), rb / total


def test_noise_lo_figure_of_known_transfers():
    figures = measure.noise_lo(noise_lo_record(), KNOWN_OPERATING, KNOWN_DENSITIES)
    figure, rb_share = known_noise_figure()
    assert figures["nf_lo_running_db"] == pytest.approx(figure, abs=0.01)
    assert figures["share_rb_pct"] == pytest.approx(100 * rb_share, rel=1e-3)
    shares = [value for name, value in figures.items() if name.startswith("share_")]
    assert sum(shares) == pytest.approx(100.0, rel=1e-9)
    assert figures["gm_mixer_running_ms"] == pytest.approx(1.2, rel=1e-6)


def test_noise_lo_spot_interpolation():
    entries = [(4e6, 4.0 + 0j, 0j), (6e6, 6.0 + 0j, 0j)]
    assert measure.spot_power(entries, "i") == pytest.approx(25.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.spot_power([(4e6, 1.0, 0.0)], "i")


def test_noise_lo_missing_tone_fails():
    with pytest.raises(measure.MeasureError, match="rb tone k = 2"):
        measure.noise_lo(noise_lo_record(skip=("rb", 2)), KNOWN_OPERATING, KNOWN_DENSITIES)


def test_noise_lo_short_record_fails():
    with pytest.raises(measure.MeasureError, match="shorter than the window"):
        measure.noise_lo(noise_lo_record(stop=1100e-9), KNOWN_OPERATING, KNOWN_DENSITIES)


def test_noise_lo_held_point_off_its_current_fails():
    operating = dict(KNOWN_OPERATING, mixer_held_a=150e-6)
    with pytest.raises(measure.MeasureError, match="held mixer"):
        measure.noise_lo(noise_lo_record(), operating, KNOWN_DENSITIES)


def test_noise_lo_missing_density_file_fails(tmp_path):
    with open(tmp_path / "noise_lo_mixer.txt", "w") as handle:
        handle.write("frequency = 5e6\nonoise.m.xnoise_mixer.msky130_fd_pr__nfet_01v8.id = 1e-12\n")
    with pytest.raises(measure.MeasureError, match="1overf"):
        measure.device_density(str(tmp_path / "noise_lo_mixer.txt"), "mixer")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.device_density(str(tmp_path / "noise_lo_buffer.txt"), "buffer")
