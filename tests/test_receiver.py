import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "receiver")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

STEP = 10e-12
CM = 1.1
GATE = 0.58
LOAD = 75.0
SOURCE_AMPLITUDE = 1e-3


def write(name, columns, folder):
    os.makedirs(folder, exist_ok=True)
    names, data = [], []
    for key, value in columns.items():
        if np.iscomplexobj(value):
            names += [key, key]
            data += [value.real, value.imag]
        else:
            names.append(key)
            data.append(value)
    with open(os.path.join(folder, name + ".dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.10e")


def receiver_record(gain_dc, pole_hz, stop=600e-9, load=LOAD, q_scale=1.0, single=False, i_scale=1.0,
                    q_pole_hz=None):
    """Ideal receiver: one-pole baseband, a real input load (one value, or one a tone), every tone of the
    small run or one tone."""
    t = np.arange(199e-9, stop + STEP / 2, STEP)
    offsets = [5e6] if single else sorted(set(measure.BANDWIDTH_OFFSETS_HZ) | {5e6})
    rf_tones = {measure.PUMP_HZ + offset for offset in offsets}
    if not single:
        rf_tones |= set(measure.S11_HZ)
    source = np.zeros_like(t)
    pin = np.zeros_like(t)
    i = np.zeros_like(t)
    q = np.zeros_like(t)
    amplitude = 10 * SOURCE_AMPLITUDE if single else SOURCE_AMPLITUDE

    def pin_amplitude(freq):
        impedance = load.get(freq, LOAD) if isinstance(load, dict) else load
        return 2 * amplitude * impedance / (impedance + 50)

    for freq in sorted(rf_tones):
        source += 2 * amplitude * np.cos(2 * math.pi * freq * t)
        pin += pin_amplitude(freq) * np.cos(2 * math.pi * freq * t)
    for offset in offsets:
        at_pin = pin_amplitude(measure.PUMP_HZ + offset)
        for scale, pole, lead, sums in ((i_scale, pole_hz, 0.0, i), (q_scale, q_pole_hz or pole_hz, math.pi / 2, q)):
            response = scale * gain_dc / (1 + 1j * offset / pole)
            sums += abs(response) * at_pin * np.cos(2 * math.pi * offset * t + np.angle(response) + 0.3 + lead)
    return {
        "time": t,
        "v(rf)": pin,
        "v(rf_src)": source,
        "v(out_ip)": CM + i / 2,
        "v(out_in)": CM - i / 2,
        "v(out_qp)": CM + q / 2,
        "v(out_qn)": CM - q / 2,
        "v(vdd)": np.full_like(t, 1.8),
        "i(vdd)": np.full_like(t, -17e-3),
        "v(xdut.gate0)": np.full_like(t, GATE),
    }


def receiver_case(name, high, low, large_high=None, large_low=None, pole_hz=15e6, truncate=None):
    """high, low: dc gains; large_*: gain of the large run at 5 MHz, default equal to the small run's."""
    folder = os.path.join(CASES, name)
    for mode, gain, large in (("high", high, large_high), ("low", low, large_low)):
        write(f"rx_small_{mode}", receiver_record(gain, pole_hz), folder)
        small_at_five = abs(gain / (1 + 1j * 5e6 / pole_hz))
        loud = small_at_five if large is None else large
        record = receiver_record(loud * math.sqrt(1 + (5e6 / pole_hz) ** 2), pole_hz, stop=400e-9, single=True)
        if truncate == mode:
            record = {key: value[: len(value) // 2] for key, value in record.items()}
        write(f"rx_large_{mode}", record, folder)
    return folder


def test_receiver_gains_step_and_reflection():
    folder = receiver_case("known", 100.0, 10.0)
    figures = measure.figures_rx_response(folder)
    at_five = 1 / math.sqrt(1 + (5 / 15) ** 2)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(100 * at_five), abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(10 * at_five), abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(20.0, abs=0.01)
    gamma = (LOAD - 50) / (LOAD + 50)
    assert figures["s11_high_db"] == pytest.approx(20 * math.log10(gamma), abs=0.05)
    assert figures["bw_high_mhz"] == pytest.approx(15.0, rel=0.005)
    assert figures["bw_low_mhz"] == pytest.approx(15.0, rel=0.005)
    assert figures["compression_high_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_phase_error_high_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.8 * 17, rel=1e-6)


@pytest.mark.parametrize("change_db", [-1.5, 1.5])
def test_gain_change_either_way_counts(change_db):
    at_five = 100 / math.sqrt(1 + (5 / 15) ** 2)
    folder = receiver_case(f"change_{change_db:+g}", 100.0, 10.0, large_high=at_five * 10 ** (change_db / 20))
    figures = measure.figures_rx_response(folder)
    assert figures["compression_high_db"] == pytest.approx(1.5, abs=0.02)
    assert figures["compression_low_db"] == pytest.approx(0.0, abs=0.01)


def test_step_of_a_low_mode_above_the_high_is_negative():
    figures = measure.figures_rx_response(receiver_case("inverted", 10.0, 100.0))
    assert figures["gain_step_db"] == pytest.approx(-20.0, abs=0.01)


def test_truncated_large_run_fails():
    folder = receiver_case("truncated", 100.0, 10.0, truncate="low")
    with pytest.raises(measure.MeasureError):
        measure.figures_rx_response(folder)


def test_missing_mode_fails(tmp_path):
    folder = receiver_case("missing", 100.0, 10.0)
    os.remove(os.path.join(folder, "rx_small_low.dat"))
    with pytest.raises(measure.MeasureError, match="no such record"):
        measure.figures_rx_response(folder)


# stability

def two_port_record(s11, s21, s12, s22, frequency):
    ones = np.ones_like(frequency, dtype=complex)
    return {
        "frequency": frequency,
        "v(ac1.rf)": (s11 + 1) / 2 * ones,
        "v(ac1.block)": s21 / 2 * ones,
        "v(ac2.rf)": s12 / 2 * ones,
        "v(ac2.block)": (s22 + 1) / 2 * ones,
    }


def test_s_parameters_read_back():
    frequency = np.logspace(8, 10, 5)
    record = two_port_record(0.2 - 0.1j, 4 + 1j, 0.05j, -0.3, frequency)
    s11, s21, s12, s22 = measure.s_parameters(record)
    assert s11[0] == pytest.approx(0.2 - 0.1j)
    assert s21[0] == pytest.approx(4 + 1j)
    assert s12[0] == pytest.approx(0.05j)
    assert s22[0] == pytest.approx(-0.3)


def test_mu_of_a_matched_attenuator_and_of_an_unstable_amplifier():
    assert measure.stability_mu(0j, 0.5 + 0j, 0.5 + 0j, 0j) == pytest.approx(4.0)
    # delta = 0.81 - 0.5 = 0.31
    assert measure.stability_mu(0.9 + 0j, 5 + 0j, 0.1 + 0j, 0.9 + 0j) == pytest.approx(0.19 / (0.9 - 0.279 + 0.5))


def test_stability_figures(tmp_path):
    frequency = np.logspace(8, 10, 41)
    write("rx_stability_high", two_port_record(0.1, 10 + 0j, 0.01, 0.2, frequency), str(tmp_path))
    write("rx_stability_low", two_port_record(0.1, 1 + 0j, 0.01, 0.2, frequency), str(tmp_path))
    with open(tmp_path / "rx_stability_op.txt", "w") as handle:
        handle.write("lna_high_ma = 2.4\n")
    figures = measure.figures_rx_stability(str(tmp_path))
    assert figures["lna_step_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["mu"] == pytest.approx(min(figures["mu_high"], figures["mu_low"]))
    assert figures["mu_low"] > figures["mu_high"]


def test_stability_record_with_a_missing_port_fails():
    frequency = np.logspace(8, 10, 5)
    record = two_port_record(0.1, 1 + 0j, 0.01, 0.2, frequency)
    del record["v(ac2.block)"]
    with pytest.raises(measure.MeasureError, match="four port voltages"):
        measure.s_parameters(record)


# lna noise, read at rf_gate against the source

NOISE_STEP = 10e-12
# |H| at rf_gate, V/A, for each tone's k, and the source's conversion to the i output
SOURCE_NEAR = {2: 1000.0, -2: 900.0}
SOURCE_FAR = {2: 1200.0, -2: 700.0}
CLASS_AT_RF_GATE = {"lna_gate_coil": 1000.0, "lna_input": 300.0, "lna_rbias": 50.0, "lna_load_coil": 200.0,
                    "lna_cascode": 20.0}
SOURCE_TO_I = {2: [(3e6, 120.0 + 0j, 120.0 + 0j)], -2: [(7e6, 110.0 + 0j, 110.0 + 0j)]}


def lna_noise_record(stop=1200e-9, skip=None):
    t = np.arange(199e-9, stop + NOISE_STEP / 2, NOISE_STEP)
    node = np.zeros_like(t)
    record = {"time": t}

    def add(drive, k, offset, amplitude_ua, transfer):
        nonlocal node
        rf_hz = measure.injection_hz(k, offset)
        record[drive] = record.get(drive, np.zeros_like(t)) + amplitude_ua * np.sin(2 * math.pi * rf_hz * t)
        node = node + transfer * amplitude_ua * 1e-6 * np.sin(2 * math.pi * rf_hz * t + 0.7)

    drive, _, plan = measure.NOISE_TONES["source"]
    for k in (2, -2):
        (offset,), amplitude = plan[k]
        add(drive, k, offset, amplitude, SOURCE_NEAR[k])
    drive, plan, amplitude = measure.RX_NOISE_TONES["source_far"]
    for k, offset in plan.items():
        add(drive, k, offset, amplitude, SOURCE_FAR[k])
    for name, transfer in CLASS_AT_RF_GATE.items():
        drive, plan, amplitude = measure.RX_NOISE_TONES[name]
        for k, offset in plan.items():
            if (name, k) != skip:
                add(drive, k, offset, amplitude, transfer)
            else:
                record.setdefault(drive, np.zeros_like(t))
    record[measure.RF_GATE] = node
    return record


def expected_lna_noise(name, density):
    total = 0.0
    for k in (2, -2):
        offset = measure.RX_NOISE_TONES[name][1][k]
        near_offset = measure.NOISE_TONES["source"][2][k][0][0]
        far_offset = measure.RX_NOISE_TONES["source_far"][1][k]
        share = (abs(offset) - near_offset) / (far_offset - near_offset)
        reference = SOURCE_NEAR[k] ** 2 + share * (SOURCE_FAR[k] ** 2 - SOURCE_NEAR[k] ** 2)
        total += CLASS_AT_RF_GATE[name] ** 2 / reference * SOURCE_TO_I[k][0][1].real ** 2
    return density * total


def test_lna_classes_against_the_source():
    densities = {name: 1e-20 for name in CLASS_AT_RF_GATE}
    densities["lna_input"] = 3e-22
    noise = measure.lna_noise(lna_noise_record(), SOURCE_TO_I, densities)
    for name, density in densities.items():
        assert noise[name] == pytest.approx(expected_lna_noise(name, density), rel=1e-3)
    # a class at the source's own transfer at rf_gate adds the source's conversion at each k
    near_ratio = CLASS_AT_RF_GATE["lna_gate_coil"] ** 2 / SOURCE_NEAR[2] ** 2
    assert noise["lna_gate_coil"] > 1e-20 * near_ratio * 120.0 ** 2 * 0.5


def test_lna_class_missing_tone_fails():
    with pytest.raises(measure.MeasureError, match="lna_input"):
        measure.lna_noise(lna_noise_record(skip=("lna_input", -2)), SOURCE_TO_I, {"lna_input": 1e-22})


def test_lna_noise_short_record_fails():
    with pytest.raises(measure.MeasureError, match="shorter than the window"):
        measure.lna_noise(lna_noise_record(stop=1000e-9), SOURCE_TO_I, {"lna_input": 1e-22})


LNA_OPERATING = {"lna_gate_coil_ohm": 26.7, "lna_load_coil_ohm": 8.0, "lna_rbias_ohm": 30e3,
                 "lna_running_a": 2.40e-3, "lna_held_a": 2.41e-3, "cascode_running_a": 0.27e-3,
                 "cascode_held_a": 0.275e-3}


def test_lna_copies_at_the_running_current_pass():
    measure.check_lna_copies(LNA_OPERATING)


@pytest.mark.parametrize("device, current", [("cascode", 2.4e-3), ("lna", 2.2e-3)])
def test_lna_copy_off_its_current_fails(device, current):
    operating = dict(LNA_OPERATING, **{f"{device}_held_a": current})
    with pytest.raises(measure.MeasureError, match=f"held {device} copy"):
        measure.check_lna_copies(operating)


def test_lna_copy_figures_missing_fail():
    operating = dict(LNA_OPERATING)
    del operating["cascode_held_a"]
    with pytest.raises(measure.MeasureError, match="no cascode_held_a"):
        measure.check_lna_copies(operating)


# worst picks, each with unequal values in both orders

def mode_pair(folder, mode, small, large=None):
    """One mode's small run from receiver_record's keywords, and its large run at the small run's gain."""
    write(f"rx_small_{mode}", receiver_record(**small), folder)
    loud = dict(small, **(large or {}))
    loud.pop("load", None)
    write(f"rx_large_{mode}", receiver_record(**loud, stop=400e-9, single=True), folder)


def figures_for(name, high, low, large_high=None, large_low=None):
    folder = os.path.join(CASES, name)
    mode_pair(folder, "high", high, large_high)
    mode_pair(folder, "low", low, large_low)
    return measure.figures_rx_response(folder)


BASE_HIGH = {"gain_dc": 100.0, "pole_hz": 15e6}
BASE_LOW = {"gain_dc": 10.0, "pole_hz": 15e6}


def test_s11_is_the_worst_frequency():
    edge = {freq: 55.0 for freq in measure.S11_HZ} | {measure.S11_HZ[-1]: 100.0}
    figures = figures_for("s11_edge", dict(BASE_HIGH, load=edge), dict(BASE_LOW, load=55.0))
    assert figures["s11_high_db"] == pytest.approx(20 * math.log10(50 / 150), abs=0.05)
    assert figures["s11_low_db"] == pytest.approx(20 * math.log10(5 / 105), abs=0.05)


@pytest.mark.parametrize("i_scale, q_scale", [(1.0, 0.5), (0.5, 1.0)])
def test_gain_and_bandwidth_take_the_weaker_channel(i_scale, q_scale):
    high = dict(BASE_HIGH, i_scale=i_scale, q_scale=q_scale)
    slow = {"q_pole_hz": 12e6} if q_scale < 1 else {}
    figures = figures_for(f"weak_{i_scale:g}_{q_scale:g}", dict(high, **slow), BASE_LOW)
    at_five = 100 / math.sqrt(1 + (5 / 15) ** 2)
    weaker = 0.5 * (100 / math.sqrt(1 + (5 / 12) ** 2) if slow else at_five)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(weaker), abs=0.01)
    assert figures["bw_high_mhz"] == pytest.approx(12.0 if slow else 15.0, rel=0.005)


@pytest.mark.parametrize("channel", ["i", "q"])
def test_step_is_the_smaller_of_i_and_q(channel):
    low = dict(BASE_LOW, **{f"{channel}_scale": 0.5})
    figures = figures_for(f"step_{channel}", BASE_HIGH, low)
    assert figures["gain_step_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("channel", ["i", "q"])
def test_compression_is_the_larger_of_i_and_q(channel):
    figures = figures_for(f"compressed_{channel}", BASE_HIGH, BASE_LOW,
                          large_high={f"{channel}_scale": 10 ** (-1.5 / 20)})
    assert figures["compression_high_db"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("mu_high, mu_low", [(1.5, 1.1), (1.1, 1.5)])
def test_mu_is_the_smaller_of_the_modes(tmp_path, mu_high, mu_low):
    frequency = np.logspace(8, 10, 11)

    def matched(mu):
        # a matched reciprocal attenuator: mu = 1 / |s21|^2
        return two_port_record(0j, math.sqrt(1 / mu) + 0j, math.sqrt(1 / mu) + 0j, 0j, frequency)

    write("rx_stability_high", matched(mu_high), str(tmp_path))
    write("rx_stability_low", matched(mu_low), str(tmp_path))
    (tmp_path / "rx_stability_op.txt").write_text("lna_high_ma = 2.4\n")
    figures = measure.figures_rx_stability(str(tmp_path))
    assert figures["mu"] == pytest.approx(1.1, rel=1e-6)
