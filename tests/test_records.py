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


def test_drive_runs_needs_three(tmp_path):
    for drive in ("0.3", "0.4"):
        os.makedirs(tmp_path / "spec" / "model" / f"tt_lo_amp_{drive}")
    with pytest.raises(records.RecordError):
        records.drive_runs(str(tmp_path))
    os.makedirs(tmp_path / "spec" / "model" / "tt_lo_amp_0.5")
    assert sorted(records.drive_runs(str(tmp_path))) == [0.3, 0.4, 0.5]


BENCH_LOG = """model_gain_db = 16.74
transistor_gain_db = 16.836
law_gain_db = 15.566
gate0_h1_v = 0.35262
ro_i0_v = 2.413
"""


def test_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text("note: a line that is no figure\n" + BENCH_LOG)
    figures = records.printed_figures(str(tmp_path))
    assert figures["transistor_gain_db"] == 16.836
    assert figures["law_gain_db"] == 15.566


def test_printed_figures_missing_or_garbled(tmp_path):
    with pytest.raises(records.RecordError):
        records.printed_figures(str(tmp_path))
    (tmp_path / "command.log").write_text(BENCH_LOG.replace("15.566", "nothing"))
    with pytest.raises(records.RecordError):
        records.printed_figures(str(tmp_path))
    (tmp_path / "command.log").write_text(BENCH_LOG.replace("law_gain_db", "other_db"))
    with pytest.raises(records.RecordError):
        records.printed_figures(str(tmp_path))


