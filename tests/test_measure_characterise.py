import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "characterise")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

STEP = 5e-12
CM = 1.1
GATE = 0.58
LO = measure.LO_HZ


def timebase(stop, start=199e-9, step=STEP):
    return np.arange(start, stop + step / 2, step)


def emf_of(dbm):
    """EMF amplitude of a 50 ohm source of this available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def one_pole(freq, pole_hz):
    return 1 / math.sqrt(1 + (freq / pole_hz) ** 2) if pole_hz else 1.0


def settled_nodes(t, i, q, lo_hz=LO):
    return {
        "v(out_ip)": CM + i / 2,
        "v(out_in)": CM - i / 2,
        "v(out_qp)": CM + q / 2,
        "v(out_qn)": CM - q / 2,
        "v(xdut.xo.gate0)": GATE + 0.3 * np.cos(2 * math.pi * lo_hz * t),
    }


def two_tone_columns(level_dbm=-30.0, iip3_dbm=(0.0, 0.0), iip2_dbm=(50.0, 50.0), gain=6.0, pole_hz=15e6,
                     q_gain=1.0, q_phase_deg=0.0, stop=600e-9):
    """Two equal tones through an ideal downconverter whose products follow the given intercepts, (I, Q)."""
    t = timebase(stop)
    emf = emf_of(level_dbm)
    pin = 0.45 * emf
    f1, f2 = measure.TWO_TONE_HZ
    b1, b2 = f1 - 2 * LO, f2 - 2 * LO
    rf = pin * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    source = emf * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    channels = []
    for index, lead in ((0, 0.0), (1, 90.0 + q_phase_deg)):
        scale = gain * (q_gain if index else 1.0)
        im3 = pin * 10 ** (-(iip3_dbm[index] - level_dbm) / 10)
        im2 = pin * 10 ** (-(iip2_dbm[index] - level_dbm) / 20)
        out = np.zeros_like(t)
        for freq, amplitude in ((b1, pin), (b2, pin), (2 * b1 - b2, im3), (2 * b2 - b1, im3), (b2 - b1, im2)):
            out += scale * one_pole(freq, pole_hz) * amplitude * np.cos(2 * math.pi * freq * t + 0.4
                                                                        + math.radians(lead))
        channels.append(out)
    return {"time": t, "v(rf)": rf, "v(rf_src)": source} | settled_nodes(t, *channels)


def write_record(folder, name, columns):
    os.makedirs(folder, exist_ok=True)
    names = list(columns)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[key] for key in names]), fmt="%.12e")
    return path


def case(name):
    folder = os.path.join(CASES, name)
    os.makedirs(folder, exist_ok=True)
    for entry in os.listdir(folder):
        os.remove(os.path.join(folder, entry))
    return folder


def run_post(bench, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench, folder],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# two tones

def test_known_intercepts():
    folder = case("known_intercepts")
    write_record(folder, "two_tone_mismatch.dat", two_tone_columns(iip3_dbm=(-1.0, -1.0), iip2_dbm=(45.0, 45.0)))
    figures = figures_of(run_post("two_tone_mismatch", folder))
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-1.0, abs=0.05)
    assert figures["iip2_dbm"] == pytest.approx(45.0, abs=0.05)
    assert figures["iq_gain_imbalance_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_phase_imbalance_deg"] == pytest.approx(0.0, abs=0.05)


def test_products_referred_through_their_own_gain():
    # with a 10 MHz pole the 17.5 MHz product reads 3 dB low at the output; the fit puts it back
    result = measure.two_tone(measure.read_wrdata(write_record(
        case("pole_referred"), "two_tone.dat", two_tone_columns(iip3_dbm=(2.0, 2.0), pole_hz=10e6))))
    assert result["i"]["iip3_low_dbm"] == pytest.approx(2.0, abs=0.05)
    assert result["i"]["iip3_high_dbm"] == pytest.approx(2.0, abs=0.05)
    assert result["i"]["iip2_dbm"] == pytest.approx(50.0, abs=0.05)


def test_slopes_at_two_levels():
    folder = case("two_levels")
    write_record(folder, "two_tone_low.dat", two_tone_columns(level_dbm=-30.0))
    write_record(folder, "two_tone_high.dat", two_tone_columns(level_dbm=-24.0))
    figures = figures_of(run_post("two_tone", folder))
    assert figures["im3_slope_min"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_max"] == pytest.approx(3.0, abs=0.01)
    assert figures["im2_slope_min"] == pytest.approx(2.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.05)
    assert figures["iip3_high_level_dbm"] == pytest.approx(0.0, abs=0.05)
    assert figures["tone_high_dbm"] == pytest.approx(-24.0, abs=1e-3)


def test_products_that_grow_two_to_one_read_two():
    low = measure.two_tone(measure.read_wrdata(write_record(
        case("slope_two"), "low.dat", two_tone_columns(level_dbm=-30.0, iip3_dbm=(0.0, 0.0)))))
    # 6 dB up with the intercept 3 dB higher: the product rises 12 dB, not 18
    high = measure.two_tone(measure.read_wrdata(write_record(
        case("slope_two"), "high.dat", two_tone_columns(level_dbm=-24.0, iip3_dbm=(3.0, 3.0)))))
    im3, _ = measure.slopes(low, high)
    assert max(im3) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("iip3,iip2,expected", [
    ((0.0, 3.0), (40.0, 46.0), (0.0, 40.0)),
    ((3.0, 0.0), (46.0, 40.0), (0.0, 40.0)),
])
def test_worse_channel_in_both_orders(iip3, iip2, expected):
    folder = case("worse_channel")
    write_record(folder, "two_tone_mismatch.dat", two_tone_columns(iip3_dbm=iip3, iip2_dbm=iip2))
    figures = figures_of(run_post("two_tone_mismatch", folder))
    assert figures["iip3_dbm"] == pytest.approx(expected[0], abs=0.05)
    assert figures["iip2_dbm"] == pytest.approx(expected[1], abs=0.05)


@pytest.mark.parametrize("q_gain,q_phase", [(10 ** (-0.5 / 20), 2.0), (10 ** (0.5 / 20), -2.0)])
def test_iq_imbalance_keeps_its_sign(q_gain, q_phase):
    result = measure.two_tone(measure.read_wrdata(write_record(
        case("imbalance"), "two_tone.dat", two_tone_columns(q_gain=q_gain, q_phase_deg=q_phase))))
    figures = measure.two_tone_figures(result)
    assert figures["iq_gain_imbalance_db"] == pytest.approx(-20 * math.log10(q_gain), abs=0.01)
    assert figures["iq_phase_imbalance_deg"] == pytest.approx(q_phase, abs=0.05)


def test_truncated_two_tone_record_fails():
    folder = case("truncated_two_tone")
    write_record(folder, "two_tone_mismatch.dat", two_tone_columns(stop=500e-9))
    result = run_post("two_tone_mismatch", folder)
    assert result.returncode == 1
    assert "shorter than the window" in result.stderr


def test_two_tone_record_without_its_source_fails():
    folder = case("no_source")
    columns = two_tone_columns()
    del columns["v(rf_src)"]
    write_record(folder, "two_tone_mismatch.dat", columns)
    result = run_post("two_tone_mismatch", folder)
    assert result.returncode == 1
    assert "no column v(rf_src)" in result.stderr


def test_levels_too_close_for_a_slope_fail():
    folder = case("close_levels")
    write_record(folder, "two_tone_low.dat", two_tone_columns(level_dbm=-30.0))
    write_record(folder, "two_tone_high.dat", two_tone_columns(level_dbm=-29.0))
    result = run_post("two_tone", folder)
    assert result.returncode == 1
    assert "too close" in result.stderr


# lo leakage

def leakage_columns(lo_dbm, double_dbm, stop=400e-9):
    t = timebase(stop)
    amplitude = [math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10)) for dbm in (lo_dbm, double_dbm)]
    rf = amplitude[0] * np.cos(2 * math.pi * LO * t + 0.2) + amplitude[1] * np.cos(4 * math.pi * LO * t - 1.0)
    return {"time": t, "v(rf)": rf} | settled_nodes(t, np.zeros_like(t), np.zeros_like(t))


def test_leakage_of_known_power():
    folder = case("leakage")
    write_record(folder, "lo_leakage.dat", leakage_columns(-62.0, -75.0))
    figures = figures_of(run_post("lo_leakage", folder))
    assert figures["leak_lo_dbm"] == pytest.approx(-62.0, abs=0.01)
    assert figures["leak_2lo_dbm"] == pytest.approx(-75.0, abs=0.01)


def test_truncated_leakage_record_fails():
    folder = case("leakage_truncated")
    write_record(folder, "lo_leakage.dat", leakage_columns(-62.0, -75.0, stop=300e-9))
    assert run_post("lo_leakage", folder).returncode == 1


def test_reflected_offset():
    # -60 dBm is 0.316 mV into 50 ohm; full reflection makes a 0.632 mV EMF
    assert measure.reflected_offset_mv(-60.0, 1.0, 0.0) == pytest.approx(0.6325, abs=1e-4)
    assert measure.reflected_offset_mv(-60.0, 0.5, 20.0) == pytest.approx(3.162, abs=1e-3)
    assert measure.reflected_offset_mv(-60.0, -0.5, 20.0) == pytest.approx(3.162, abs=1e-3)


# compression point

def test_compression_point_interpolated():
    levels = [-40.0, -20.0, -10.0, -5.0, 0.0]
    gains = [16.0, 15.9, 15.5, 14.8, 13.0]
    assert measure.compression_point(levels, gains) == pytest.approx(-10 + 0.5 / 0.7 * 5, abs=1e-9)
    assert measure.compression_point(levels[::-1], gains[::-1]) == pytest.approx(-10 + 0.5 / 0.7 * 5, abs=1e-9)


def test_compression_point_after_expansion():
    assert measure.compression_point([-40, -20, -10, 0], [16.0, 16.2, 15.6, 14.0]) == pytest.approx(
        -10 + 0.6 / 1.6 * 10, abs=1e-9)


def test_no_compression_fails():
    with pytest.raises(measure.MeasureError, match="no level compresses"):
        measure.compression_point([-40, -20, -10], [16.0, 15.9, 15.6])


def conversion_columns(rf_hz, level_dbm, gain_i, gain_q, lo_hz=LO, stop=400e-9):
    t = timebase(stop)
    emf = emf_of(level_dbm)
    pin = 0.45 * emf
    bb = 2 * math.pi * (rf_hz - 2 * lo_hz) * t
    i = gain_i * pin * np.cos(bb)
    q = gain_q * pin * np.cos(bb + math.pi / 2)
    return {"time": t, "v(rf)": pin * np.cos(2 * math.pi * rf_hz * t),
            "v(rf_src)": emf * np.cos(2 * math.pi * rf_hz * t)} | settled_nodes(t, i, q, lo_hz)


@pytest.mark.parametrize("compressing", ["i", "q"])
def test_p1db_bench_takes_the_worse_channel(compressing):
    folder = case("p1db")
    levels = (-40.0, -20.0, -10.0, 0.0)
    losses = {"i": (0.0, 0.1, 0.6, 2.6), "q": (0.0, 0.1, 0.4, 1.4)}
    if compressing == "q":
        losses = {"i": losses["q"], "q": losses["i"]}
    for index, level in enumerate(levels, start=1):
        gains = [6.0 * 10 ** (-losses[channel][index - 1] / 20) for channel in ("i", "q")]
        write_record(folder, f"p1db_{index}.dat", conversion_columns(measure.WANTED_HZ, level, *gains))
    with open(os.path.join(folder, "p1db_steps.txt"), "w") as handle:
        handle.write(f"steps = {len(levels)}\n")
    figures = figures_of(run_post("p1db", folder))
    assert figures["p1db_dbm"] == pytest.approx(-10 + 0.4 / 2.0 * 10, abs=0.01)
    assert figures[f"p1db_{compressing}_dbm"] == pytest.approx(-8.0, abs=0.01)
    assert figures["level_small_dbm"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["compression_4_db"] == pytest.approx(2.6, abs=0.01)


def test_p1db_bench_with_a_step_missing_fails():
    folder = case("p1db_missing")
    for index, level in enumerate((-40.0, -20.0), start=1):
        write_record(folder, f"p1db_{index}.dat", conversion_columns(measure.WANTED_HZ, level, 6.0, 6.0))
    with open(os.path.join(folder, "p1db_steps.txt"), "w") as handle:
        handle.write("steps = 3\n")
    result = run_post("p1db", folder)
    assert result.returncode == 1
    assert "p1db_3.dat: no such record" in result.stderr


# gain across the band

def write_band(folder, gains, frequencies=measure.BAND_RF_HZ):
    for index, (rf_hz, gain) in enumerate(zip(frequencies, gains), start=1):
        lo_hz = (rf_hz - measure.BASEBAND_HZ) / 2
        write_record(folder, f"band_{index}.dat", conversion_columns(rf_hz, -40.0, gain, gain * 1.01, lo_hz))


def test_gain_across_the_band():
    folder = case("band")
    gains_db = (14.0, 15.0, 15.5, 15.2, 13.5)
    write_band(folder, [10 ** (gain / 20) for gain in gains_db])
    figures = figures_of(run_post("gain_band", folder))
    assert figures["gain_2405_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["gain_2485_db"] == pytest.approx(13.5, abs=0.01)
    assert figures["band_gain_min_db"] == pytest.approx(13.5, abs=0.01)
    assert figures["band_gain_spread_db"] == pytest.approx(2.0, abs=0.01)


def test_band_record_at_another_frequency_fails():
    folder = case("band_shifted")
    write_band(folder, [5.0] * 5, frequencies=(2.405e9, 2.425e9, 2.440e9, 2.465e9, 2.485e9))
    result = run_post("gain_band", folder)
    assert result.returncode == 1
    assert "not the -40 dBm tone" in result.stderr


# supply split

def supply_columns(**blocks):
    t = timebase(400e-9)
    zero = np.zeros_like(t)
    columns = {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -10e-3)}
    columns |= {f"supply_{name}": np.full_like(t, current) for name, current in blocks.items()}
    return columns | settled_nodes(t, zero, zero) | {"v(rf)": zero, "v(rf_src)": zero}


def test_supply_split():
    folder = case("power")
    write_record(folder, "power.dat", supply_columns(lo_buffers=4e-3, bias=1e-3))
    figures = figures_of(run_post("power", folder))
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)
    assert figures["power_lo_buffers_mw"] == pytest.approx(7.2, rel=1e-6)
    assert figures["power_bias_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["power_core_mw"] == pytest.approx(9.0, rel=1e-6)


def test_supply_split_without_blocks_fails():
    folder = case("power_no_blocks")
    write_record(folder, "power.dat", supply_columns())
    result = run_post("power", folder)
    assert result.returncode == 1
    assert "no supply_ column" in result.stderr


def test_supply_split_with_a_reversed_branch_fails():
    folder = case("power_reversed")
    write_record(folder, "power.dat", supply_columns(lo_buffers=4e-3, bias=-1e-3))
    result = run_post("power", folder)
    assert result.returncode == 1
    assert "supply_bias draws no current" in result.stderr


# the receiver's records, one gain mode each

def test_receiver_two_tone_reads_its_own_records():
    folder = case("rx_two_tone")
    write_record(folder, "rx_two_tone_lower.dat", two_tone_columns(level_dbm=-55.0, iip3_dbm=(-26.0, -25.0),
                                                                   gain=100.0))
    write_record(folder, "rx_two_tone_upper.dat", two_tone_columns(level_dbm=-49.0, iip3_dbm=(-26.0, -25.0),
                                                                   gain=100.0))
    figures = figures_of(run_post("rx_two_tone", folder))
    assert figures["tone_dbm"] == pytest.approx(-55.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-26.0, abs=0.05)
    assert figures["im3_slope_min"] == pytest.approx(3.0, abs=0.01)
    assert run_post("two_tone", folder).returncode == 1


def test_receiver_leakage_in_its_shorter_window():
    folder = case("rx_leakage")
    write_record(folder, "rx_lo_leakage.dat", leakage_columns(-90.0, -70.0, stop=300e-9))
    figures = figures_of(run_post("rx_lo_leakage", folder))
    assert figures["leak_lo_dbm"] == pytest.approx(-90.0, abs=0.01)
    assert figures["leak_2lo_dbm"] == pytest.approx(-70.0, abs=0.01)
    write_record(folder, "rx_lo_leakage.dat", leakage_columns(-90.0, -70.0, stop=250e-9))
    assert run_post("rx_lo_leakage", folder).returncode == 1


def test_receiver_band_at_its_own_level():
    folder = case("rx_band")
    for index, rf_hz in enumerate(measure.BAND_RF_HZ, start=1):
        lo_hz = (rf_hz - measure.BASEBAND_HZ) / 2
        write_record(folder, f"rx_band_{index}.dat", conversion_columns(rf_hz, -60.0, 100.0 - index, 100.0, lo_hz))
    figures = figures_of(run_post("rx_gain_band", folder))
    assert figures["band_gain_min_db"] == pytest.approx(20 * math.log10(95.0), abs=0.01)
    write_record(folder, "rx_band_3.dat", conversion_columns(measure.BAND_RF_HZ[2], -40.0, 97.0, 100.0,
                                                             (measure.BAND_RF_HZ[2] - measure.BASEBAND_HZ) / 2))
    result = run_post("rx_gain_band", folder)
    assert result.returncode == 1
    assert "not the -60 dBm tone" in result.stderr


def test_receiver_p1db_reads_its_own_records():
    folder = case("rx_p1db")
    levels = (-60.0, -40.0, -37.0, -34.0)
    losses = (0.0, 0.4, 0.8, 1.6)
    for index, (level, loss) in enumerate(zip(levels, losses), start=1):
        gain = 100.0 * 10 ** (-loss / 20)
        write_record(folder, f"rx_p1db_{index}.dat", conversion_columns(measure.WANTED_HZ, level, gain, gain))
    with open(os.path.join(folder, "rx_p1db_steps.txt"), "w") as handle:
        handle.write(f"steps = {len(levels)}\n")
    figures = figures_of(run_post("rx_p1db", folder))
    assert figures["p1db_dbm"] == pytest.approx(-37 + 0.2 / 0.8 * 3, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(40.0, abs=0.01)


def test_receiver_supply_split_with_the_lna():
    folder = case("rx_power")
    write_record(folder, "rx_power.dat", supply_columns(lna=2.5e-3, lo_buffers=4e-3, bias=1e-3))
    figures = figures_of(run_post("rx_power", folder))
    assert figures["power_lna_mw"] == pytest.approx(4.5, rel=1e-6)
    assert figures["power_core_mw"] == pytest.approx(4.5, rel=1e-6)
