import cmath
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "fit")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
import fit  # noqa: E402

UT = 0.025865


# law

@pytest.mark.parametrize("law", [
    {"law_is": 9.0e-4, "law_vt": 0.76, "law_n": 1.49, "law_theta": 43.0},
    {"law_is": 5.0e-5, "law_vt": 0.50, "law_n": 1.30, "law_theta": 0.5},
])
def test_law_fit_recovers_its_own_sweep(law):
    vgs = np.arange(0.28, 0.905, 1e-3)
    current = fit.law_current(vgs, law_ut=UT, **law)
    found, error = fit.fit_law(vgs, current, UT)
    for name, value in law.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert found["law_ut"] == UT
    assert error < 1e-3


def test_law_fit_reports_its_worst_error():
    vgs = np.arange(0.28, 0.905, 1e-3)
    current = fit.law_current(vgs, 5e-5, 0.5, 1.3, 0.5, UT)
    current[len(vgs) // 2] *= 1.2
    _, error = fit.fit_law(vgs, current, UT)
    assert 0.1 < error < 0.25


def test_law_fit_fails_on_a_current_that_is_not_positive():
    vgs = np.arange(0.28, 0.905, 1e-3)
    current = fit.law_current(vgs, 5e-5, 0.5, 1.3, 0.5, UT)
    current[3] = -1e-12
    with pytest.raises(fit.FitError):
        fit.fit_law(vgs, current, UT)


def test_thermal_voltage_follows_the_corner():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert fit.thermal_voltage(-40) == pytest.approx(0.020091, rel=1e-4)


# per-channel solve

LO = fit.LO_HZ
GC = {"ip": 6.0e-4 * cmath.exp(-1.5j), "in": 5.5e-4 * cmath.exp(1.7j),
      "qp": 5.8e-4 * cmath.exp(0.1j), "qn": 6.2e-4 * cmath.exp(-3.0j)}
G0 = {"ip": 1.05e-3, "in": 1.10e-3, "qp": 1.02e-3, "qn": 1.07e-3}


def probed_voltages(leak=0.25):
    """Each pair's own probes at 1.5 mV, and every other pair's leaked at a quarter and its own phase."""
    freqs = sorted(f for pair in fit.PROBES.values() for f in pair)
    voltages = {p: {} for p in fit.PAIRS}
    for index, (p, (f2, f0)) in enumerate(fit.PROBES.items()):
        for q in fit.PAIRS:
            scale = 1.5e-3 if q == p else 1.5e-3 * leak
            phase = -1.05 if q == p else 0.07 * (index + 1)
            voltages[q][2 * LO + f2] = scale * cmath.exp(1j * phase)
            voltages[q][f0] = 0.6 * scale * cmath.exp(1j * (phase - 0.2))
            voltages[q][f2] = 1e-5 * cmath.exp(0.3j)
            voltages[q][2 * LO + f0] = 2e-7 * cmath.exp(-0.4j)
    return voltages, freqs


def channel_currents(voltages, freqs, plus, minus):
    return {f: GC[plus] * voltages[plus][2 * LO + f] + 2 * G0[plus] * voltages[plus][f]
            - GC[minus] * voltages[minus][2 * LO + f] - 2 * G0[minus] * voltages[minus][f] for f in freqs}


@pytest.mark.parametrize("plus,minus", [("ip", "in"), ("qp", "qn"), ("in", "ip")])
def test_channel_solve_recovers_unequal_gc_with_leakage(plus, minus):
    voltages, freqs = probed_voltages()
    difference = channel_currents(voltages, freqs, plus, minus)
    matrix, currents = fit.channel_system(voltages, difference, plus, minus, freqs)
    solution, residual = fit.solve_channel(matrix, currents)
    assert solution[0] == pytest.approx(GC[plus], rel=1e-9)
    assert solution[1] == pytest.approx(GC[minus], rel=1e-9)
    assert solution[2].real == pytest.approx(G0[plus], rel=1e-9)
    assert solution[3].real == pytest.approx(G0[minus], rel=1e-9)
    assert residual < 1e-9


def test_leakage_would_bias_a_solve_of_own_probes_alone():
    voltages, freqs = probed_voltages()
    difference = channel_currents(voltages, freqs, "ip", "in")
    own = fit.PROBES["ip"][0]
    naive = difference[own] / voltages["ip"][2 * LO + own]
    assert abs(naive / GC["ip"] - 1) > 0.1


def test_channel_solve_fails_on_a_singular_system():
    voltages, freqs = probed_voltages(leak=1.0)
    for f in voltages["in"]:
        voltages["in"][f] = voltages["ip"][f]
    difference = channel_currents(voltages, freqs, "ip", "in")
    matrix, currents = fit.channel_system(voltages, difference, "ip", "in", freqs)
    with pytest.raises(fit.FitError, match="singular"):
        fit.solve_channel(matrix, currents)


def test_channel_solve_fails_on_an_unprobed_pair():
    voltages, freqs = probed_voltages()
    for f in voltages["in"]:
        voltages["in"][f] = 0.0
    difference = channel_currents(voltages, freqs, "ip", "in")
    matrix, currents = fit.channel_system(voltages, difference, "ip", "in", freqs)
    with pytest.raises(fit.FitError, match="singular"):
        fit.solve_channel(matrix, currents)


# drain load

def test_load_fit_recovers_rl_and_cout_from_two_phasors():
    rl, cout = 5900.0, 1.35e-12
    freqs = [25e6, 50e6]
    currents = [1e-6 * cmath.exp(0.4j), 0.8e-6 * cmath.exp(-1.1j)]
    voltages = [i * fit.load_impedance(f, rl, cout) for f, i in zip(freqs, currents)]
    found_rl, found_cout, residual = fit.fit_load(freqs, voltages, currents)
    assert found_rl == pytest.approx(rl, rel=1e-9)
    assert found_cout == pytest.approx(cout, rel=1e-9)
    assert residual < 1e-9


def test_load_fit_with_the_gate_feedback_gives_the_load_at_baseband():
    terms = {"g": 1.64e-4, "c": 0.96e-12, "cm": 0.45e-12, "tau": 13e-9}
    freqs = [15e6, 25e6, 50e6]
    currents = [1e-6] * 3
    voltages = [i * fit.feedback_impedance(f, terms) for f, i in zip(freqs, currents)]
    rl, cout, found, residual = fit.fit_load_feedback(freqs, voltages, currents, 5e6)
    expected = 1 / fit.feedback_impedance(5e6, terms)
    assert 1 / rl == pytest.approx(expected.real, rel=5e-3)
    assert 2 * math.pi * 5e6 * cout == pytest.approx(expected.imag, rel=5e-3)
    assert found["tau"] == pytest.approx(terms["tau"], rel=0.01)
    assert residual < 1e-3


def test_load_fit_fails_with_one_frequency():
    with pytest.raises(fit.FitError):
        fit.fit_load([25e6, 25e6], [1.0, 1.0], [1e-4, 1e-4])
    with pytest.raises(fit.FitError):
        fit.fit_load_feedback([25e6, 25e6, 50e6], [1.0, 1.0, 1.0], [1e-4, 1e-4, 1e-4], 5e6)


# worst law error, in both orders

def test_law_errors_pick_the_worst_pair_in_either_order():
    fitted = {f"pair_{p}_gc_mag": 1e-3 for p in fit.PAIRS} | {f"pair_{p}_g0": 1e-3 for p in fit.PAIRS}
    law = dict(fitted)
    law["pair_ip_gc_mag"], law["pair_qn_gc_mag"] = 0.5e-3, 1.1e-3
    law["pair_in_g0"], law["pair_qp_g0"] = 1.2e-3, 0.95e-3
    gc, g0 = bench.law_errors(fitted, law)
    assert gc == pytest.approx(20 * math.log10(0.5))
    assert g0 == pytest.approx(20.0)
    law["pair_ip_gc_mag"], law["pair_qn_gc_mag"] = 1.1e-3, 0.5e-3
    law["pair_in_g0"], law["pair_qp_g0"] = 0.95e-3, 0.7e-3
    gc, g0 = bench.law_errors(fitted, law)
    assert gc == pytest.approx(20 * math.log10(0.5))
    assert g0 == pytest.approx(-30.0)



# law level

LEVEL_LAW = {"law_is": 9.0e-4, "law_vt": 0.76, "law_n": 1.49, "law_theta": 43.0, "law_ut": UT}


def steady_gates(vgs):
    fitted = {"src_dc": 0.1}
    for k in range(fit.DEVICES):
        fitted[f"gate{k}_dc"] = vgs + 0.1
        for h in range(1, fit.HARMONICS + 1):
            fitted[f"gate{k}_h{h}_amp"], fitted[f"gate{k}_h{h}_phase"] = 0.0, 0.0
    return fitted


def test_law_level_meets_the_measured_g0():
    fitted = steady_gates(0.9)
    slope = fit.law_slope(0.9, LEVEL_LAW)
    fitted |= {f"pair_{p}_g0": 0.5 * slope for p in fit.PAIRS}
    assert fit.law_level(fitted, LEVEL_LAW) == pytest.approx(0.5, rel=1e-6)
    fitted["pair_ip_g0"] = 1.5 * slope
    assert fit.law_level(fitted, LEVEL_LAW) == pytest.approx(0.75, rel=1e-6)


def test_law_level_along_a_waveform():
    fitted = steady_gates(0.6)
    fitted["gate3_h1_amp"] = 0.3
    slope = fit.lo_average(fitted, lambda vgs: fit.law_slope(vgs, LEVEL_LAW))
    assert slope[3] > 1.5 * slope[0]
    fitted |= {f"pair_{p}_g0": 2.0 * 0.5 * (slope[a] + slope[b]) for p, (a, b, _) in fit.PAIRS.items()}
    assert fit.law_level(fitted, LEVEL_LAW) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("garble", ["missing", "negative", "nan"])
def test_law_level_fails_on_a_bad_g0(garble):
    fitted = steady_gates(0.9)
    fitted |= {f"pair_{p}_g0": 1e-3 for p in fit.PAIRS}
    if garble == "missing":
        del fitted["pair_qn_g0"]
    else:
        fitted |= {f"pair_{p}_g0": -1e-3 if garble == "negative" else math.nan for p in fit.PAIRS}
    with pytest.raises(fit.FitError):
        fit.law_level(fitted, LEVEL_LAW)


# readers

def write_columns(name, columns, rows):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def transient(name, columns, stop=400e-9):
    time = np.arange(199e-9, stop + 1e-13, 50e-12)
    rows = [[t] + [0.5 + 1e-3 * math.cos(2 * math.pi * 5e6 * t)] * len(columns) for t in time]
    return write_columns(name, ["time"] + columns, rows)


def truncate(path):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[: len(text) // 2 + 7])


def garble(path):
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = "1.2e-3.4x"
    lines[len(lines) // 2] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


READERS = [
    ("probe", fit.read_probe_run, lambda name: transient(name, fit.PROBE_COLUMNS)),
    ("free", fit.read_free_run, lambda name: transient(name, fit.FREE_COLUMNS)),
    ("tones", fit.read_tones_run, lambda name: transient(name, fit.TONES_COLUMNS, stop=600e-9)),
    ("sweep", fit.read_sweep, lambda name: write_columns(
        name, ["v-sweep", "i(vdrain)", "i(vdrain_high)"],
        [[v, -1e-6 * v, -1.01e-6 * v] for v in np.linspace(0, 1.3, 1301)])),
    ("load", fit.read_load_sweep, lambda name: write_columns(
        name, ["v-sweep", "i(vdrain)", "i(vdrain_low)"],
        [[v, 1e-4 * (1.8 - v), 1.01e-4 * (1.8 - v)] for v in np.linspace(0.2, 1.6, 1401)])),
]


@pytest.mark.parametrize("label,reader,make", READERS)
def test_reader_takes_a_whole_record(label, reader, make):
    reader(make(f"{label}_whole.dat"))


@pytest.mark.parametrize("label,reader,make", READERS)
def test_reader_fails_on_a_missing_record(label, reader, make):
    with pytest.raises(fit.FitError, match="no such"):
        reader(os.path.join(CASES, f"{label}_missing.dat"))


@pytest.mark.parametrize("label,reader,make", READERS)
def test_reader_fails_on_a_truncated_record(label, reader, make):
    path = make(f"{label}_truncated.dat")
    truncate(path)
    with pytest.raises(fit.FitError):
        reader(path)


@pytest.mark.parametrize("label,reader,make", READERS)
def test_reader_fails_on_a_garbled_record(label, reader, make):
    path = make(f"{label}_garbled.dat")
    garble(path)
    with pytest.raises(fit.FitError, match="unparsed"):
        reader(path)


def test_transient_reader_fails_on_a_record_short_of_the_window():
    path = transient("probe_short.dat", fit.PROBE_COLUMNS, stop=300e-9)
    with pytest.raises(fit.FitError, match="shorter than the window"):
        fit.read_probe_run(path)


def test_transient_reader_fails_on_a_missing_column():
    path = transient("free_column.dat", fit.FREE_COLUMNS[:-1])
    with pytest.raises(fit.FitError, match="no column"):
        fit.read_free_run(path)


@pytest.mark.parametrize("text,match", [
    (None, "no such"),
    ("rsense_ohm = \n", "unparsed"),
    ("rsense_ohm = 1.99e4 ohm\n", "unparsed"),
    ("resistance = 19992\n", "no rsense_ohm"),
    ("rsense_ohm = -5\n", "not positive"),
])
def test_rsense_reader_fails_on_a_bad_file(text, match):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "rsense_bad.txt")
    if os.path.exists(path):
        os.remove(path)
    if text is not None:
        with open(path, "w") as handle:
            handle.write(text)
    with pytest.raises(fit.FitError, match=match):
        fit.read_rsense(path)


def test_rsense_reader_takes_a_whole_file():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "rsense_whole.txt")
    with open(path, "w") as handle:
        handle.write("rsense_ohm = 19992.2\n")
    assert fit.read_rsense(path) == 19992.2


# bench decks

def test_deck_devices_match_their_cells():
    bench.check_same_device("model/device_sweep.sp", "xdevice", "spice/mixer_pair.spice", "xa")
    bench.check_same_device("model/rsense.sp", "xsense", "spice/cmfb.spice", "xsense_p")


def test_a_deck_device_that_differs_from_its_cell_fails():
    with pytest.raises(bench.BenchError, match="is not"):
        bench.check_same_device("model/device_sweep.sp", "xdevice", "spice/cmfb.spice", "xin_sense")


def test_deck_text_includes_the_corner_and_absolute_paths():
    text = bench.deck_text("model/core_probe.sp", "/h/header.spice", "/n/cells.spice").splitlines()
    assert text[0].startswith("lahm")
    assert text[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert f".include {os.path.join(ROOT, 'spice', 'lahm.spice')}" in text
    assert f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}" in text


def test_deck_text_sets_the_lo_drive():
    text = bench.deck_text("model/core_free.sp", "/h/header.spice", "/n/cells.spice", {"lo_amp": 0.3})
    assert ".param lo_amp = 0.3" in text.splitlines()
    assert ".param lo_amp = 0.4" not in text
    default = bench.deck_text("model/core_free.sp", "/h/header.spice", "/n/cells.spice")
    assert ".param lo_amp = 0.4" in default.splitlines()


# output conductance and the load

def test_output_conductance_from_two_drain_levels():
    gds = fit.output_conductance([1e-4, 2e-4], [1.05e-4, 2.2e-4])
    assert gds == pytest.approx([5e-4, 2e-3])


def test_load_figures_at_the_pair_current():
    # square-law load, 1 mA/V2, vt 0.4 V below the 1.8 V supply; 1 % per 10 mV of drain
    gate = np.linspace(0.2, 1.6, 1401)
    current = 1e-3 * np.clip(1.4 - gate, 0, None) ** 2
    load, table = fit.load_figures(gate, current, 1.01 * current, 0.25e-3)
    assert load["gate_v"] == pytest.approx(0.9, abs=1e-3)
    assert load["gm"] == pytest.approx(1e-3, rel=1e-2)
    assert load["gds"] == pytest.approx(0.25e-3 * 0.01 / 0.01, rel=1e-2)
    assert table["load_i0"] == pytest.approx(0.025e-3, rel=1e-6)
    assert table["load_gds0"] == pytest.approx(0.025e-3, rel=1e-2)


def test_load_figures_fail_beyond_the_sweep():
    gate = np.linspace(0.2, 1.6, 1401)
    current = 1e-3 * np.clip(1.4 - gate, 0, None) ** 2
    with pytest.raises(fit.FitError, match="load sweep carries"):
        fit.load_figures(gate, current, 1.01 * current, 5e-3)


def test_gds_table_follows_the_sweep():
    gate = np.linspace(0, 1.3, 1301)
    current = 1e-3 * gate
    table = fit.gds_table(gate, current, current + 1e-5 * gate, 0.002)
    assert table["gds_vgs0"] == pytest.approx(-0.002)
    assert table["gds_step"] == pytest.approx(0.02)
    assert table["gds10"] == pytest.approx(1e-3 * 0.2, rel=1e-6)


def test_swept_span_scales_about_the_gate_dc():
    op = {"gate_dc": 0.6, "src_dc": 0.0, "vgs_low": 0.3, "vgs_high": 0.9}
    assert fit.swept_span(op, (0.5, 1.5)) == pytest.approx((0.15, 1.05))


# offset

def test_threshold_sigma_of_known_shifts():
    rng = np.random.default_rng(3)
    shifts = rng.normal(0, 2e-3, 400)
    gm = 1e-3
    current = 1e-4 - gm * shifts
    found = fit.threshold_sigma(current, current + gm * 1e-3, 1e-3)
    assert found == pytest.approx(np.std(shifts, ddof=1), rel=1e-9)
    assert found == pytest.approx(2e-3, rel=0.1)


def test_threshold_sigma_takes_a_pmos_gm_of_either_sign():
    current = 1e-4 + 1e-6 * np.arange(10)
    assert fit.threshold_sigma(current, current - 1e-6, 1e-3) == fit.threshold_sigma(current, current + 1e-6, 1e-3)


@pytest.mark.parametrize("current,upper,match", [
    (np.ones(5), np.ones(5) * 2, "too few"),
    (np.ones(10), np.ones(10), "gm is zero"),
    (np.ones(10), np.r_[np.ones(5) * 2, np.zeros(5)], "other sign"),
])
def test_threshold_sigma_fails_on_bad_samples(current, upper, match):
    with pytest.raises(fit.FitError, match=match):
        fit.threshold_sigma(current, upper, 1e-3)


def test_relative_sigma():
    current = np.array([1.0, 1.02, 0.98, 1.01, 0.99, 1.0, 1.03, 0.97])
    assert fit.relative_sigma(current) == pytest.approx(np.std(current, ddof=1) / current.mean())
    with pytest.raises(fit.FitError, match="no current"):
        fit.relative_sigma(np.r_[current, 0.0])


def budget(load=10.0, mixer=5.0):
    counts = fit.OFFSET_COUNTS
    sigma = {name: 1e-3 for name in counts}
    sensitivity = {name: [0.0] * count for name, count in counts.items()}
    sensitivity["load"] = [load] * counts["load"]
    sensitivity["mixer"] = [mixer] * counts["mixer"]
    return sigma, sensitivity


def test_offset_sigma_adds_in_power():
    sigma, sensitivity = budget()
    total, shares = fit.offset_sigma(sigma, sensitivity)
    # 2 (10 mV)^2 + 4 (5 mV)^2 = 300 mV^2
    assert total == pytest.approx(math.sqrt(300) * 1e-3)
    assert shares["load"] == pytest.approx(2 / 3)
    assert shares["mixer"] == pytest.approx(1 / 3)


@pytest.mark.parametrize("load,mixer", [(10.0, 5.0), (5.0, 10.0)])
def test_offset_sigma_shares_follow_the_larger(load, mixer):
    _, shares = fit.offset_sigma(*budget(load, mixer))
    assert (shares["load"] > shares["mixer"]) == (2 * load ** 2 > 4 * mixer ** 2)


def test_offset_sigma_fails_on_a_missing_class_or_count():
    sigma, sensitivity = budget()
    del sigma["follower"]
    with pytest.raises(fit.FitError, match="no sigma for the follower"):
        fit.offset_sigma(sigma, sensitivity)
    sigma, sensitivity = budget()
    sensitivity["load"] = [1.0]
    with pytest.raises(fit.FitError, match="1 load devices"):
        fit.offset_sigma(sigma, sensitivity)
    sigma, sensitivity = budget(0.0, 0.0)
    with pytest.raises(fit.FitError, match="no class"):
        fit.offset_sigma(sigma, sensitivity)


# offset decks

def test_follower_sensitivities(tmp_path):
    path = tmp_path / "follower.txt"
    path.write_text("out_v = 0.48\nstep_v = 0.01\nfollower_out_v = 0.4715\nsink_out_v = 0.4872\n")
    found = bench.read_follower(str(path))
    assert found["follower"] == pytest.approx(-0.85)
    assert found["sink"] == pytest.approx(0.72)
    path.write_text("out_v = 0.48\nstep_v = 0.01\nfollower_out_v = 0.4715\n")
    with pytest.raises(bench.BenchError, match="no sink_out_v"):
        bench.read_follower(str(path))


def test_mismatch_deck_switches_the_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    text, parts = bench.mismatch_deck(str(header), samples=10)
    assert "MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert parts == 2
    assert text.count("sky130_fd_pr__pfet_01v8_lvt w=80.0 l=0.5 nf=16.0") == 10
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(bench.BenchError, match="MC_MM_SWITCH=0"):
        bench.mismatch_deck(str(header))


# rf path at each tone

def path_known(freq):
    """A falling magnitude and a phase that passes -pi inside the band."""
    offset = (freq - 2.44e9) / 1e6
    return 0.9 / (1 + (offset / 60) ** 2) * cmath.exp(1j * (2.9 - 0.06 * offset))


def tones_record(transfer):
    time = np.arange(199e-9, 600e-9 + 1e-13, 5e-12)
    rf = np.zeros_like(time)
    gate = 0.58 + 0.05 * np.cos(2 * math.pi * 2.44e9 * time) + 0.3 * np.cos(2 * math.pi * 1.22e9 * time)
    src = np.full_like(time, 0.05)
    for n, freq in enumerate(fit.PATH_HZ):
        pin = 1e-3 * cmath.exp(0.7j * n)
        across = transfer(freq) * pin
        rf += abs(pin) * np.cos(2 * math.pi * freq * time + cmath.phase(pin))
        src += 0.2 * abs(across) * np.cos(2 * math.pi * freq * time + cmath.phase(across) + 0.4)
        gate += abs(across) * np.cos(2 * math.pi * freq * time + cmath.phase(across))
    src_part = src - 0.05
    record = {"time": time, "v(rf)": rf, fit.node("rf_gate"): rf, fit.node("src"): src}
    record |= {name: np.full_like(time, 0.9) for name in fit.OUTPUTS}
    record |= {name: gate + src_part for name in fit.GATES}
    return record


def test_path_table_recovers_the_transfer():
    wanted = 0.5 * cmath.exp(-2.0j)
    table = fit.path_table(tones_record(path_known), wanted)
    count = round(table["path_count"])
    assert count == len(fit.PATH_HZ) + 1
    hz = [table[f"path{n}_hz"] for n in range(count)]
    assert hz == sorted(hz)
    for n in range(count):
        expected = wanted if hz[n] == fit.WANTED_HZ else path_known(hz[n])
        assert table[f"path{n}_mag"] == pytest.approx(abs(expected), rel=1e-3)
        assert cmath.exp(1j * table[f"path{n}_phase"]) == pytest.approx(expected / abs(expected), abs=1e-3)


def test_path_table_unwraps_the_phase():
    table = fit.path_table(tones_record(path_known), path_known(fit.WANTED_HZ))
    phase = np.array([table[f"path{n}_phase"] for n in range(round(table["path_count"]))])
    hz = np.array([table[f"path{n}_hz"] for n in range(round(table["path_count"]))])
    assert phase[0] - phase[-1] > 5.5
    assert np.diff(phase) == pytest.approx(-0.06 * np.diff(hz) / 1e6, abs=1e-3)


def test_path_table_fails_without_the_port():
    record = tones_record(path_known)
    record["v(rf)"] = np.zeros_like(record["time"])
    with pytest.raises(fit.FitError, match="no port voltage"):
        fit.path_table(record, 0.5)


def test_path_table_fails_on_a_missing_gate():
    record = tones_record(path_known)
    del record[fit.GATES[3]]
    with pytest.raises(fit.FitError, match="gate3"):
        fit.path_table(record, 0.5)
