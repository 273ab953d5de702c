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
offset_sigma_i_mv = 24.08
offset_sigma_q_mv = 24.07
model_bw_mhz = 20.36
sigma_load_mv = 1.347
offset_load_mv = 14.28
share_load_pct = 70.4
sigma_mixer_mv = 1.137
offset_mixer_mv = 6.25
share_mixer_pct = 27.0
sigma_lo_device_mv = 2.2
offset_lo_device_mv = 1.22
share_lo_device_pct = 1.0
sigma_lo_load_pct = 0.254
offset_lo_load_mv = 0.87
share_lo_load_pct = 0.5
sigma_cmfb_input_mv = 1.06
offset_cmfb_input_mv = 0
share_cmfb_input_pct = 0
sigma_follower_mv = 2.07
offset_follower_mv = 1.75
share_follower_pct = 1.1
sigma_sink_mv = 0.45
offset_sink_mv = 0.32
share_sink_pct = 0.0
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




def test_offset_rows(tmp_path):
    (tmp_path / "command.log").write_text(BENCH_LOG)
    rows = records.offset_rows(records.printed_figures(str(tmp_path)))
    assert [row[0] for row in rows] == list(records.OFFSET_CLASSES)
    assert rows[0] == ("load", 2, 1.347, "mV", 14.28, 70.4)
    assert rows[3][2:4] == (0.254, "%")


def test_offset_rows_fail_on_a_missing_class(tmp_path):
    (tmp_path / "command.log").write_text(BENCH_LOG.replace("share_sink_pct", "other_pct"))
    with pytest.raises(records.RecordError, match="share_sink_pct"):
        records.offset_rows(records.printed_figures(str(tmp_path)))
