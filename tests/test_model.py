import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import run  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

LO_HZ = 1.22e9
PAIRS = ("ip", "in", "qp", "qn")
FIRST_DEVICE = {"ip": 0, "in": 2, "qp": 1, "qn": 3}
ABOVE_HZ = 2.445e9
BELOW_HZ = 2.430e9
RL = 8000.0
COUT = 1e-12
TAU = 1e-8
RO_I0 = 1.5
FOLLOWER = 0.85
MATCH = 1.8 * np.exp(-1.0j)
DIVIDER = 0.5 * np.exp(0.1j)
VO = 0.3


def folder(name):
    return os.path.join(CASES, "model_" + name)


def lo_phase(pair):
    """2 lo_hz phase of a pair: twice the 45 degree delay of its first device."""
    return 2 * FIRST_DEVICE[pair] * math.pi / 4


def fitted(gc_mag=None, gc_phase=None, idc=None, gate_dc=0.45, harmonics=((VO, 0.0), (0.0, 0.0), (0.06, math.pi)),
           law=None, cm=0.0, device_gds=0.0):
    """Fitted parameters: LO phase k of device k delayed by k 45 degrees, harmonic h by h times that.

    In law mode the load's conductance is its current over RO_I0 and each mixing device's is device_gds.
    """
    values = {"lo_hz": LO_HZ, "src_dc": 0.05, "load_g_s": 1 / RL, "load_c_f": COUT, "load_cm_f": cm,
              "load_tau_s": TAU, "rsense_ohm": 20e3, "load_rest_s": 0.0, "load_g0_s": 1e-3,
              "gds_vgs0": 0.0, "gds_step": 0.02, "follower_gain": FOLLOWER,
              "match_gain": abs(MATCH), "match_phase": np.angle(MATCH),
              "rf_divider": abs(DIVIDER), "rf_divider_phase": np.angle(DIVIDER), "lo_divider": 0.48}
    values |= path_points(((2.40e9, 1.0, 0.0), (2.60e9, 1.0, 0.0)))
    values |= law or {"law_is": 2.7e-5, "law_vt": 0.45, "law_n": 1.3, "law_theta": 0.5, "law_ut": 0.0258}
    for k in range(8):
        values[f"gate{k}_dc"] = gate_dc
        for h, (amp, phase) in enumerate(harmonics, start=1):
            values[f"gate{k}_h{h}_amp"] = amp
            values[f"gate{k}_h{h}_phase"] = phase - h * k * math.pi / 4
    values |= {f"gds{n}": device_gds for n in range(66)}
    for n, current in enumerate(np.geomspace(1e-6, 1e-2, 24)):
        values |= {f"load_i{n}": current, f"load_gds{n}": current / RO_I0}
    for k in range(8):
        values[f"gate{k}_sideband_mag"] = 0.0
        values[f"gate{k}_sideband_phase"] = 0.0
    for pair in PAIRS:
        values[f"pair_{pair}_g0"] = 1.0e-3
        values[f"pair_{pair}_gc_mag"] = (gc_mag or {}).get(pair, 0.7e-3)
        values[f"pair_{pair}_gc_phase"] = (gc_phase or {}).get(pair, lo_phase(pair))
        values[f"pair_{pair}_idc"] = (idc or {}).get(pair, 150e-6)
    return values


def path_points(points):
    """The rf path's table: frequency, magnitude relative to MATCH * DIVIDER, and added phase."""
    values = {"path_count": len(points)}
    for n, (hz, relative, phase) in enumerate(points):
        values |= {f"path{n}_hz": hz, f"path{n}_mag": relative * abs(MATCH * DIVIDER),
                   f"path{n}_phase": np.angle(MATCH * DIVIDER) + phase}
    return values


def stimulus(mode=0, tones=(), t_stop=400e-9, sample_every=10, dvt=None):
    values = {"mode": mode, "tone_count": len(tones), "t_stop": t_stop, "dt": 5e-12,
              "sample_every": sample_every}
    for n, (hz, amp, phase) in enumerate(tones):
        values |= {f"tone{n}_hz": hz, f"tone{n}_amp": amp, f"tone{n}_phase": phase}
    if mode == 1:
        values["lo_scale"] = 1.0
        values |= {f"dvt{k}": (dvt or {}).get(k, 0.0) for k in range(8)}
    return values


def expected_gain(gc, baseband_hz, rl=RL, cm=0.0):
    w = 2 * math.pi * baseband_hz
    z = 1 / (1 / rl + 1j * w * COUT + 1j * w * cm / (1 + 1j * w * TAU))
    return 2 * gc * abs(z) * FOLLOWER * abs(MATCH * DIVIDER)


def db(ratio):
    return 20 * math.log10(ratio)


def test_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "model.vvp"), run.SOURCE],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout + result.stderr == ""


# measured mode

TONES = ((ABOVE_HZ, 6.3e-3, 0.4), (BELOW_HZ, 4.0e-3, -1.1))


@pytest.fixture(scope="module")
def circuit_order():
    """I pairs weaker than Q, pair in drawing 2 uA more than ip."""
    gc_mag = {"ip": 0.7e-3, "in": 0.7e-3, "qp": 0.9e-3, "qn": 0.9e-3}
    return run.simulate(fitted(gc_mag, idc={"in": 152e-6}), stimulus(tones=TONES), folder("circuit_order"))


@pytest.fixture(scope="module")
def channels_swapped():
    """Gc phases of ip and qp swapped, and of in and qn; Q pairs weaker than I."""
    gc_mag = {"ip": 0.9e-3, "in": 0.9e-3, "qp": 0.7e-3, "qn": 0.7e-3}
    gc_phase = {"ip": lo_phase("qp"), "qp": lo_phase("ip"), "in": lo_phase("qn"), "qn": lo_phase("in")}
    return run.simulate(fitted(gc_mag, gc_phase), stimulus(tones=TONES), folder("channels_swapped"))


def test_gain_in_circuit_order(circuit_order):
    gain = run.conversion_gain(circuit_order, ABOVE_HZ, 6.3e-3, LO_HZ)
    assert gain.gain_i_db == pytest.approx(db(expected_gain(0.7e-3, 5e6)), abs=0.05)
    assert gain.gain_q_db == pytest.approx(db(expected_gain(0.9e-3, 5e6)), abs=0.05)
    assert gain.gain_db == gain.gain_i_db


def test_q_leads_i_above_twice_the_lo(circuit_order):
    assert run.conversion_gain(circuit_order, ABOVE_HZ, 6.3e-3, LO_HZ).iq_phase_deg == pytest.approx(90.0, abs=0.5)


def test_q_lags_i_below_twice_the_lo(circuit_order):
    gain = run.conversion_gain(circuit_order, BELOW_HZ, 4.0e-3, LO_HZ)
    assert gain.iq_phase_deg == pytest.approx(-90.0, abs=0.5)
    assert gain.gain_i_db == pytest.approx(db(expected_gain(0.7e-3, 10e6)), abs=0.05)


def test_channel_swap_flips_the_phase(channels_swapped):
    gain = run.conversion_gain(channels_swapped, ABOVE_HZ, 6.3e-3, LO_HZ)
    assert gain.iq_phase_deg == pytest.approx(-90.0, abs=0.5)
    assert gain.gain_i_db == pytest.approx(db(expected_gain(0.9e-3, 5e6)), abs=0.05)
    assert gain.gain_q_db == pytest.approx(db(expected_gain(0.7e-3, 5e6)), abs=0.05)
    assert gain.gain_db == gain.gain_q_db


def test_swapping_ip_and_qp_alone():
    """I and Q then each get pairs 90 degrees apart: both at 45 degrees, 3 dB down."""
    gc_phase = {"ip": lo_phase("qp"), "qp": lo_phase("ip")}
    record = run.simulate(fitted(gc_phase=gc_phase), stimulus(tones=TONES[:1]), folder("ip_qp_swapped"))
    gain = run.conversion_gain(record, ABOVE_HZ, 6.3e-3, LO_HZ)
    assert gain.iq_phase_deg == pytest.approx(0.0, abs=0.5)
    assert gain.gain_i_db == pytest.approx(db(expected_gain(0.7e-3, 5e6) / math.sqrt(2)), abs=0.05)


def test_measured_offset(circuit_order):
    offset = run.output_offset(circuit_order)
    assert offset.i_v == pytest.approx(FOLLOWER * RL * 2e-6, rel=1e-3)
    assert offset.q_v == pytest.approx(0.0, abs=1e-6)


def test_drain_nodes_start_at_dc(circuit_order):
    assert circuit_order.v_ip[0] == pytest.approx(RL * 1e-6, rel=1e-9)
    assert circuit_order.v_in[0] == pytest.approx(-RL * 1e-6, rel=1e-9)
    assert circuit_order.printed["rl_ohm"] == pytest.approx(RL, rel=1e-12)


# law mode

SQUARE_K = 6e-3
SQUARE_LAW = {"law_is": SQUARE_K * 4 * 1e-6, "law_vt": 0.45, "law_n": 1.0, "law_theta": 0.0, "law_ut": 1e-3}


def square_law_case(angle_deg, tones=(), t_stop=2e-9):
    """Pure cosine drive biased so that each device conducts for +-angle_deg."""
    gate_dc = 0.05 + SQUARE_LAW["law_vt"] - VO * math.cos(math.radians(angle_deg))
    values = fitted(gate_dc=gate_dc, harmonics=((VO, 0.0), (0.0, 0.0), (0.0, 0.0)), law=SQUARE_LAW)
    record = run.simulate(values, stimulus(1, tones, t_stop), folder(f"square_law_{angle_deg:g}"))
    return values, record


@pytest.mark.parametrize("angle_deg", [60.0, 80.0, 100.0])
def test_square_law_gc(angle_deg):
    _, record = square_law_case(angle_deg)
    phi = math.radians(angle_deg)
    a2 = 4 * SQUARE_K * VO / (3 * math.pi) * math.sin(phi) ** 3
    device_idc = SQUARE_K * VO ** 2 / (2 * math.pi) * (phi * (1 + 2 * math.cos(phi) ** 2)
                                                        - 3 * math.sin(phi) * math.cos(phi))
    for pair in PAIRS:
        assert record.printed[f"pair_{pair}_gc_mag"] == pytest.approx(a2, rel=0.02)
        assert record.printed[f"pair_{pair}_idc"] == pytest.approx(2 * device_idc, rel=0.02)
        phase_error = record.printed[f"pair_{pair}_gc_phase"] - lo_phase(pair)
        assert math.remainder(phase_error, 2 * math.pi) == pytest.approx(0.0, abs=1e-3)
    for k in range(8):
        assert record.printed[f"device{k}_conduction_deg"] == pytest.approx(angle_deg, abs=1.0)


def test_law_mode_gain():
    """Gain in the time loop against the law's own Gc and its current-following load."""
    _, record = square_law_case(80.0, tones=TONES[:1], t_stop=400e-9)
    printed = record.printed
    mean_idc = sum(printed[f"pair_{pair}_idc"] for pair in PAIRS) / 4
    rl = 1 / (mean_idc / RO_I0 + 1 / 20e3)
    assert printed["rl_ohm"] == pytest.approx(rl, rel=1e-6)
    gain = run.conversion_gain(record, ABOVE_HZ, 6.3e-3, LO_HZ)
    assert gain.gain_i_db == pytest.approx(db(expected_gain(printed["pair_ip_gc_mag"], 5e6, rl)), abs=0.05)
    assert gain.gain_q_db == pytest.approx(db(expected_gain(printed["pair_qp_gc_mag"], 5e6, rl)), abs=0.05)
    assert gain.iq_phase_deg == pytest.approx(90.0, abs=0.5)


def third_order_product(amp):
    """Level at 5 MHz of the product 2 f1 - f2 of tones landing at 10 and 15 MHz."""
    tones = ((2 * LO_HZ + 10e6, amp, 0.0), (2 * LO_HZ + 15e6, amp, 0.0))
    record = run.simulate(fitted(), stimulus(1, tones), folder(f"third_order_{amp * 1e3:g}mv"))
    time = record.time
    return abs(run.measure.tone(time, record.out_i, 5e6)), abs(run.measure.tone(time, record.out_i, 10e6))


def test_third_order_product_grows_as_the_cube():
    product, wanted = third_order_product(5e-3)
    product_doubled, wanted_doubled = third_order_product(10e-3)
    assert db(wanted_doubled / wanted) == pytest.approx(6.02, abs=0.1)
    assert db(product_doubled / product) == pytest.approx(18.06, abs=0.5)
    assert product < 0.1 * wanted


def sideband_output(ratio):
    """I output phasor at 5 MHz with a lower-sideband ratio on pair ip's gates, antiphase as its lo."""
    values = fitted()
    for k, sign in ((0, 1), (4, -1)):
        values[f"gate{k}_sideband_mag"] = abs(ratio)
        values[f"gate{k}_sideband_phase"] = float(np.angle(sign * ratio))
    name = f"sideband_{abs(ratio):g}_{np.angle(ratio):.3f}".replace("-", "m")
    record = run.simulate(values, stimulus(1, TONES[:1]), folder(name))
    return run.measure.tone(record.time, record.out_i, 5e6)


def test_sideband_adds_in_proportion():
    base = sideband_output(0.0)
    once = sideband_output(0.05 * np.exp(0.7j)) - base
    twice = sideband_output(0.10 * np.exp(0.7j)) - base
    mirrored = sideband_output(0.05 * np.exp(0.7j + 1j * math.pi)) - base
    assert abs(once) > 0.01 * abs(base)
    assert abs(twice - 2 * once) < 0.01 * abs(once)
    assert abs(mirrored + once) < 0.01 * abs(once)


def law(vgs, values):
    u = 2 * values["law_n"] * values["law_ut"]
    x = (vgs - values["law_vt"]) / u
    q = np.logaddexp(0.0, x)
    d = 1 + values["law_theta"] * u * q
    current = values["law_is"] * q ** 2 / d
    slope = values["law_is"] * q * (2 + values["law_theta"] * u * q) / d ** 2 * 0.5 * (1 + np.tanh(x / 2)) / u
    return current, slope


@pytest.mark.parametrize("device, dvt", [(0, 3e-3), (4, -3e-3)])
def test_offset_from_a_threshold_shift(device, dvt):
    values = fitted()
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    gate = values["gate0_dc"] + VO * np.cos(theta) + 0.06 * np.cos(3 * theta + math.pi)
    current, slope = law(gate - values["src_dc"], values)
    rl = 1 / (2 * current.mean() / RO_I0 + 1 / values["rsense_ohm"])
    expected = FOLLOWER * rl * slope.mean() * dvt

    record = run.simulate(values, stimulus(1, t_stop=250e-9, dvt={device: dvt}), folder(f"offset_{device}"))
    offset = run.output_offset(record, window=(150e-9, 250e-9))
    assert offset.i_v == pytest.approx(expected, rel=0.05)
    assert abs(offset.q_v) < 1e-3 * abs(expected)


def admittance_gain(cm):
    values = fitted(cm=cm)
    record = run.simulate(values, stimulus(0, TONES[:1]), folder(f"admittance_{cm * 1e15:g}ff"))
    return run.conversion_gain(record, ABOVE_HZ, 6.3e-3, LO_HZ).gain_i_db


@pytest.mark.parametrize("cm", [0.5e-12, 2e-12])
def test_load_admittance_with_the_gate_feedback(cm):
    expected = db(expected_gain(0.7e-3, 5e6, cm=cm))
    assert admittance_gain(cm) == pytest.approx(expected, abs=0.02)
    assert abs(expected - db(expected_gain(0.7e-3, 5e6))) > 0.3


def test_law_mode_conductance_adds_the_devices():
    values = fitted(gate_dc=0.05 + 0.45 - VO * math.cos(math.radians(80.0)),
                    harmonics=((VO, 0.0), (0.0, 0.0), (0.0, 0.0)), law=SQUARE_LAW, device_gds=20e-6)
    record = run.simulate(values, stimulus(1, (), 2e-9), folder("law_conductance"))
    mean_idc = sum(record.printed[f"pair_{pair}_idc"] for pair in PAIRS) / 4
    assert record.printed["rl_ohm"] == pytest.approx(1 / (1 / 20e3 + 2 * 20e-6 + mean_idc / RO_I0), rel=1e-6)


def test_load_table_must_rise():
    values = fitted() | {"load_i3": 1.0}
    with pytest.raises(run.ModelError, match="load_i4 does not rise"):
        run.simulate(values, stimulus(1, (), 1e-9), folder("load_table"))


# rf path at each tone

ROLLOFF = ((2.43e9, 1.0, 0.0), (2.46e9, 0.5, -0.6))


PATH_TONES = (2.445e9, 2.455e9)


def path_phasors(points, name):
    """Each tone's I output phasor, the tones 1 mV at the pin."""
    tones = tuple((hz, 1e-3, 0.0) for hz in PATH_TONES)
    record = run.simulate(fitted() | path_points(points), stimulus(tones=tones), folder("path_" + name))
    return np.array([measure.tone(record.time, record.out_i, hz - 2 * LO_HZ, run.WINDOW) for hz in PATH_TONES])


@pytest.fixture(scope="module")
def path_ratio():
    flat = path_phasors(((2.40e9, 1.0, 0.0), (2.60e9, 1.0, 0.0)), "flat")
    return path_phasors(ROLLOFF, "rolloff") / flat


def test_path_gain_between_its_points(path_ratio):
    assert np.abs(path_ratio) == pytest.approx([0.75, 7 / 12], rel=2e-3)


def test_path_phase_between_its_points(path_ratio):
    assert np.angle(path_ratio) == pytest.approx([-0.3, -0.5], abs=2e-3)


def test_tone_outside_the_path_fails():
    values = fitted() | path_points(ROLLOFF)
    with pytest.raises(run.ModelError, match="outside the rf path's points"):
        run.simulate(values, stimulus(tones=((2.47e9, 1e-3, 0.0),), t_stop=1e-9), folder("path_outside"))


def test_path_points_must_rise():
    values = fitted() | path_points(((2.46e9, 1.0, 0.0), (2.43e9, 1.0, 0.0)))
    with pytest.raises(run.ModelError, match="path1_hz does not rise"):
        run.simulate(values, stimulus(t_stop=1e-9), folder("path_order"))


# failures

def test_missing_parameter():
    values = fitted()
    del values["load_c_f"]
    with pytest.raises(run.ModelError, match="load_c_f is missing"):
        run.simulate(values, stimulus(t_stop=1e-9), folder("missing"))


def test_law_mode_needs_every_threshold_shift():
    values = stimulus(1, t_stop=1e-9)
    del values["dvt5"]
    with pytest.raises(run.ModelError, match="dvt5 is missing"):
        run.simulate(fitted(), values, folder("missing_dvt"))


def test_unknown_parameter():
    with pytest.raises(run.ModelError, match="unknown parameter gate8_dc"):
        run.simulate(fitted() | {"gate8_dc": 0.5}, stimulus(t_stop=1e-9), folder("unknown"))


def test_tone_beyond_the_count():
    values = stimulus(tones=TONES, t_stop=1e-9) | {"tone_count": 1}
    with pytest.raises(run.ModelError, match="unknown parameter tone1_hz"):
        run.simulate(fitted(), values, folder("tone_beyond"))


def test_threshold_shift_in_measured_mode():
    values = stimulus(t_stop=1e-9) | {"dvt1": 2e-3}
    with pytest.raises(run.ModelError, match="dvt1 = 0.002 acts only in law mode"):
        run.simulate(fitted(), values, folder("measured_dvt"))


def test_measured_mode_without_the_law():
    values = fitted()
    for name in ("law_is", "law_n", "law_theta", "law_ut", "rsense_ohm", "load_rest_s", "load_g0_s", "gds3", "load_i5"):
        del values[name]
    record = run.simulate(values, stimulus(t_stop=1e-9), folder("measured_alone"))
    theta = np.linspace(0, 2 * math.pi, 100000, endpoint=False)
    gate = values["gate0_dc"] + VO * np.cos(theta) + 0.06 * np.cos(3 * theta + math.pi)
    conducting = 180 * np.mean(gate - values["src_dc"] > values["law_vt"])
    assert record.printed["device0_conduction_deg"] == pytest.approx(conducting, abs=0.1)


def test_value_that_is_not_a_number():
    with pytest.raises(run.ModelError, match="load_g_s"):
        run.simulate(fitted() | {"load_g_s": "8k"}, stimulus(t_stop=1e-9), folder("not_a_number"))


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("lo_hz 1.22e9\nrl_ohm\n")
    with pytest.raises(run.ModelError, match="expected a name and a value"):
        run.read_parameters(str(path))


@pytest.fixture
def short_run():
    where = folder("short")
    run.simulate(fitted(), stimulus(t_stop=2e-9, sample_every=1), where)
    return os.path.join(where, run.SAMPLES), where


def rewrite(path, change):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(change(text))


def test_short_run_reads_back(short_run):
    _, where = short_run
    record = run.read_record(where)
    assert len(record.time) == 401
    assert record.time[-1] == pytest.approx(2e-9)


def test_truncated_sample_file(short_run):
    path, where = short_run
    rewrite(path, lambda text: "".join(text.splitlines(True)[:300]))
    with pytest.raises(run.ModelError, match="299 samples in the file, the model wrote 401"):
        run.read_record(where)


def test_sample_file_cut_mid_line(short_run):
    path, where = short_run
    rewrite(path, lambda text: text[:-40])
    with pytest.raises(run.ModelError, match="fields, expected 7"):
        run.read_record(where)


def test_garbled_sample_file(short_run):
    path, where = short_run
    def garble(text):
        lines = text.splitlines(True)
        lines[100] = lines[100].replace("e", "x", 1)
        return "".join(lines)
    rewrite(path, garble)
    with pytest.raises(run.ModelError, match="unparsed line"):
        run.read_record(where)


def test_record_shorter_than_the_window(short_run):
    _, where = short_run
    with pytest.raises(run.ModelError, match="shorter than the window"):
        run.conversion_gain(run.read_record(where), ABOVE_HZ, 6.3e-3, LO_HZ)


def test_command_line(tmp_path):
    fitted_path, stimulus_path = tmp_path / "fitted.txt", tmp_path / "stimulus.txt"
    fitted_path.write_text("".join(f"{name} {float(value)!r}\n" for name, value in fitted().items()))
    stimulus_path.write_text("".join(f"{name} {float(value)!r}\n"
                                     for name, value in stimulus(tones=TONES[:1], t_stop=250e-9).items()))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), str(fitted_path),
                             str(stimulus_path), folder("command_line"), "--window", "50e-9", "250e-9"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["tone0_gain_db"]) == pytest.approx(db(expected_gain(0.7e-3, 5e6)), abs=0.05)
    assert float(figures["offset_i_mv"]) == pytest.approx(0.0, abs=0.05)


def test_command_line_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), str(tmp_path / "none.txt"),
                             str(tmp_path / "none.txt"), folder("command_line_missing")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such parameter file" in result.stderr
