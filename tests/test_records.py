import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import records  # noqa: E402


def test_pin_amplitude():
    # -40 dBm into 50 ohm is 0.1 uW, 3.16 mV peak
    assert records.pin_amplitude(-40) == pytest.approx(math.sqrt(2 * 50 * 1e-7), rel=1e-9)
    assert records.pin_amplitude(-34) / records.pin_amplitude(-40) == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_multitone_products_fall_apart():
    tones = np.array(records.MULTITONE_HZ)
    products = set()
    for a in tones:
        products |= {2 * a, 3 * a}
        for b in tones:
            if a != b:
                products |= {a + b, abs(a - b), 2 * a + b, abs(2 * a - b)}
    for a, b, c in ((a, b, c) for a in tones for b in tones for c in tones if len({a, b, c}) == 3):
        products |= {a + b + c, abs(a + b - c)}
    assert not products & set(tones)
    assert all(tone % records.BIN_HZ == 0 for tone in tones)


def synthetic_gates(phase_step):
    """Gates with a known DC, first and third harmonic."""
    time = np.arange(0, 400e-9 + 2.5e-12, 5e-12)
    columns = {"time": time}
    for k in range(8):
        theta = 2 * math.pi * 1.22e9 * time - k * phase_step
        columns[f"v(xdut.xo.gate{k})"] = 0.5 + 0.3 * np.cos(theta + 0.2) + 0.06 * np.cos(3 * theta)
    return columns


def test_gate_harmonics(monkeypatch):
    columns = synthetic_gates(math.pi / 4)
    monkeypatch.setattr(records.measure, "column", lambda record, name: record[name])
    values = records.gate_harmonics(columns)
    assert values["gate0_dc"] == pytest.approx(0.5, abs=1e-6)
    assert values["gate3_h1_amp"] == pytest.approx(0.3, rel=1e-4)
    assert values["gate3_h2_amp"] == pytest.approx(0.0, abs=1e-6)
    assert values["gate5_h3_amp"] == pytest.approx(0.06, rel=1e-4)
    assert math.remainder(values["gate2_h1_phase"] - (0.2 - math.pi / 2), 2 * math.pi) == pytest.approx(0, abs=1e-4)


def test_drive_runs_needs_three(tmp_path):
    for drive in ("0.3", "0.4"):
        os.makedirs(tmp_path / "spec" / "conversion" / f"tt_lo_amp_{drive}")
    with pytest.raises(records.RecordError):
        records.drive_runs(str(tmp_path))
    os.makedirs(tmp_path / "spec" / "conversion" / "tt_lo_amp_0.5")
    assert sorted(records.drive_runs(str(tmp_path))) == [0.3, 0.4, 0.5]


def test_printed_figure(tmp_path):
    (tmp_path / "post.log").write_text("gain_i_db = 16.8\ngain_db = 16.7\n")
    assert records.printed_figure(str(tmp_path), "gain_db") == 16.7
    with pytest.raises(records.RecordError):
        records.printed_figure(str(tmp_path), "power_mw")
    with pytest.raises(records.RecordError):
        records.printed_figure(str(tmp_path / "missing"), "gain_db")


def test_missing_model_run(tmp_path):
    with pytest.raises(records.RecordError):
        records.fitted_parameters(str(tmp_path))
