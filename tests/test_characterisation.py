import csv
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "characterisation.py")
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import characterisation  # noqa: E402
import datasheet  # noqa: E402

COMMAND = "signoff sim benches/characterise.toml two_tone --out build/characterise"
RX_COMMAND = "signoff sim benches/characterise_rx.toml rx_two_tone --out build/characterise_rx"

# made-up printed figures of each bench
PRINTED = {
    "two_tone": {"iip3_dbm": -1.0, "iip3_high_level_dbm": -1.1, "im3_slope_min": 2.99, "im3_slope_max": 3.0,
                 "iip2_dbm": 60.0, "gain_dc_source_db": 9.0},
    "p1db": {"p1db_dbm": -11.0, "gain_small_db": 15.7},
    "two_tone_mismatch": {"iip2_dbm": 45.0, "iip3_dbm": -1.0, "iq_gain_imbalance_db": 0.05,
                          "iq_phase_imbalance_deg": -0.2},
    "lo_leakage": {"leak_lo_dbm": -70.0, "leak_2lo_dbm": -80.0},
    "gain_band": {"gain_2405_db": 16.1, "gain_2425_db": 16.0, "gain_2445_db": 15.8, "gain_2465_db": 15.6,
                  "gain_2485_db": 15.4, "band_gain_min_db": 15.4, "band_gain_spread_db": 0.7},
    "power": {"power_mw": 26.2, "power_lo_buffers_mw": 18.4, "power_core_mw": 3.7, "power_bb_buffers_mw": 3.6,
              "power_bias_mw": 0.5},
}
SAMPLED = ("two_tone_mismatch", "lo_leakage")


def write_run(folder, changes=None):
    """A run at tt with three samples for the sampled benches; changes maps (bench, where) to figures."""
    spec = folder / "spec"
    for bench, figures in PRINTED.items():
        wheres = [f"tt_sample_{index}" for index in (1, 2, 3)] if bench in SAMPLED else ["tt"]
        for where in wheres:
            run = spec / bench / where
            run.mkdir(parents=True)
            found = figures | (changes or {}).get((bench, where), {})
            (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\niip3,tt,-1.0,dBm,schematic\n")
    return folder


def generate(folder, *extra, part="lahm", output=None):
    output = output or folder / "characterisation.csv"
    result = subprocess.run([sys.executable, SCRIPT, part, str(folder), "--command",
                             COMMAND if part == "lahm" else RX_COMMAND, "--output", str(output), *extra],
                            capture_output=True, text=True)
    return result, output


def every_row(output):
    lines = output.read_text().splitlines()
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def rows(output, part="lahm"):
    return {(row["figure"], row["corner"]): row for row in every_row(output) if row["part"] == part}


def test_record_names_its_run(tmp_path):
    result, output = generate(write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("# written by doc/characterisation.py, each part from its own run\n")
    assert f"# lahm command: {COMMAND}\n" in text
    assert "# lahm netlist: extracted lahm_core, other blocks schematic\n" in text
    assert "rx command" not in text
    found = rows(output)
    assert found[("two_tone.iip3_dbm", "tt")]["samples"] == "0"
    assert found[("two_tone.iip3_dbm", "tt")]["source"] == "extracted lahm_core, other blocks schematic"
    assert found[("lo_leakage.leak_2lo_dbm", "tt")]["samples"] == "3"
    assert found[("two_tone.iip3_dbm", "tt")]["run"].startswith("make characterise-lahm, ")


@pytest.mark.parametrize("values,worst,where", [
    ((44.0, 47.0, 45.0), "44", "tt sample 1"),
    ((47.0, 45.0, 44.0), "44", "tt sample 3"),
])
def test_lowest_intercept_over_the_samples(tmp_path, values, worst, where):
    changes = {("two_tone_mismatch", f"tt_sample_{index}"): {"iip2_dbm": value}
               for index, value in enumerate(values, start=1)}
    result, output = generate(write_run(tmp_path, changes))
    assert result.returncode == 0, result.stderr
    line = rows(output)[("two_tone_mismatch.iip2_dbm", "tt")]
    assert (line["worst"], line["where"], line["least"], line["greatest"]) == (worst, where, "44", "47")


@pytest.mark.parametrize("values,worst", [((-0.3, 0.2, 0.1), "-0.3"), ((0.1, 0.2, -0.3), "-0.3"),
                                          ((0.3, -0.2, 0.1), "0.3")])
def test_largest_imbalance_keeps_its_sign(tmp_path, values, worst):
    changes = {("two_tone_mismatch", f"tt_sample_{index}"): {"iq_phase_imbalance_deg": value}
               for index, value in enumerate(values, start=1)}
    result, output = generate(write_run(tmp_path, changes))
    assert result.returncode == 0, result.stderr
    assert rows(output)[("two_tone_mismatch.iq_phase_imbalance_deg", "tt")]["worst"] == worst


@pytest.mark.parametrize("values,worst", [((-81.0, -75.0, -78.0), -75.0), ((-75.0, -81.0, -78.0), -75.0)])
def test_offset_from_the_worst_leakage(tmp_path, values, worst):
    changes = {("lo_leakage", f"tt_sample_{index}"): {"leak_2lo_dbm": value}
               for index, value in enumerate(values, start=1)}
    result, output = generate(write_run(tmp_path, changes))
    assert result.returncode == 0, result.stderr
    found = rows(output)
    offset = float(found[("computed.reflected_offset_gamma_1_mv", "tt")]["worst"])
    assert offset == pytest.approx(characterisation.measure.reflected_offset_mv(worst, 1.0, 9.0), rel=1e-5)
    least = float(found[("computed.reflected_offset_gamma_1_mv", "tt")]["least"])
    assert least == pytest.approx(characterisation.measure.reflected_offset_mv(-81.0, 1.0, 9.0), rel=1e-5)
    assert found[("lo_leakage.leak_2lo_dbm", "tt")]["worst"] == "-75"


def test_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "spec" / "p1db" / "tt" / "post.log"
    path.write_text(path.read_text().replace("p1db_dbm = -11.0\n", ""))
    result, output = generate(folder)
    assert result.returncode == 1
    assert "p1db_dbm" in result.stderr
    assert not output.exists()


def test_missing_bench_fails(tmp_path):
    folder = write_run(tmp_path)
    for where in ("tt",):
        path = folder / "spec" / "power" / where / "post.log"
        path.unlink()
        path.parent.rmdir()
    (folder / "spec" / "power").rmdir()
    result, _ = generate(folder)
    assert result.returncode == 1
    assert "no such bench folder" in result.stderr


def test_garbled_post_log_fails(tmp_path):
    folder = write_run(tmp_path)
    with open(folder / "spec" / "lo_leakage" / "tt_sample_2" / "post.log", "a") as handle:
        handle.write("leak_lo_dbm -70\n")
    result, _ = generate(folder)
    assert result.returncode == 1
    assert "unparsed line" in result.stderr


def test_unfinished_run_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "spec" / "table.md").unlink()
    result, _ = generate(folder)
    assert result.returncode == 1
    assert "did not finish" in result.stderr


# datasheet table


@pytest.fixture
def datasheet_case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def fill(case, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "doc", "datasheet.py"), str(case / "run"),
                           "--records", str(case / "records"), "--datasheet", str(case / "datasheet.rst"), *extra],
                          capture_output=True, text=True)


def section(case):
    text = (case / "datasheet.rst").read_text()
    return " ".join(text.split(".. generated characterisation")[1].split())


def test_datasheet_table(datasheet_case):
    result = fill(datasheet_case)
    assert result.returncode == 0, result.stderr
    text = section(datasheet_case)
    assert "Input 1 dB compression point" not in text
    assert "- Parameter - Corner - LAHM - Receiver, high gain - Receiver, low gain - Unit" in text
    assert ("- Source - - extracted lahm_core, other blocks schematic - extracted lahm_core, other blocks schematic "
            "- extracted lahm_core, other blocks schematic -") in text
    assert ("- Run - - make characterise, 2026-01-15 - make characterise-rx, 2026-01-16 - "
            "make characterise-rx, 2026-01-16 -") in text
    # each part in its own column, an empty cell where a part did not run at that corner
    assert ("- Input IP3 at the lower tone level, worst of I, Q and both products - tt - -1 - -26.4 - -12.2 - dBm"
            in text)
    assert "worst of I, Q and both products - ss_hot - -2.5 - - - dBm" in text
    assert "worst of I, Q and both products - ss_hot_low - - -27.1 - - dBm" in text
    assert "worst of I, Q and both products - ff_cold - - - -13.8 - dBm" in text
    assert "- 44 (sample 2 of 3, 44 to 51) - 12 (sample 2 of 2, 12 to 15) - - dBm" in text
    assert "- -0.3 (sample 1 of 3, -0.3 to 0.2) - - - deg" in text
    assert ("DC offset from the 2 f_LO leakage fully reflected (computed) - tt - 0.057 (sample 3 of 3, 0.057 to "
            "0.057) - - 0.21 (sample 1 of 2, 0.15 to 0.21) - mV") in text
    assert "- Supply power, LNA - tt - - 4.5 - - mW" in text
    assert ("wrote from the runs ``make characterise`` of 2026-01-15 and ``make characterise-rx`` of 2026-01-16."
            in text)
    assert "# rx command: none, written by hand" in text


def test_datasheet_with_lahm_alone(datasheet_case):
    path = datasheet_case / "records" / "characterisation.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(("rx_", "# rx "))))
    result = fill(datasheet_case)
    assert result.returncode == 0, result.stderr
    text = section(datasheet_case)
    assert "- Parameter - Corner - LAHM - Unit" in text
    assert "Receiver" not in text


def test_datasheet_without_the_record(datasheet_case):
    os.remove(datasheet_case / "records" / "characterisation.csv")
    result = fill(datasheet_case)
    assert result.returncode == 0, result.stderr
    assert "The characterisation record (doc/records/characterisation.csv) has not been made." in section(
        datasheet_case)
    assert fill(datasheet_case, "--require-records").returncode == 1


@pytest.mark.parametrize("old,new,match", [
    ("lahm,two_tone.iip3_dbm,ss_hot", "lahm,two_tone.oip3_dbm,ss_hot", "unknown figure"),
    ("-2.5,ss_hot,-2.5", "-2.5,ss_hot,minus", "unparsed value"),
    (',"make characterise, 2026-01-15"\nlahm,power', "\nlahm,power", "fields, expected"),
    ("# lahm command: none, written by hand\n", "", "command of the lahm run"),
    ("# rx command: none, written by hand\n", "", "command of the rx run"),
    ("rx_low,rx_two_tone.iip3_dbm,tt", "rx_middle,rx_two_tone.iip3_dbm,tt", "unknown part"),
    ("rx_high,rx_power.power_lna_mw", "rx_high,power.power_lna_mw", "does not belong to part"),
    ("lahm,two_tone.iip3_dbm,tt", "lahm,rx_two_tone.iip3_dbm,tt", "does not belong to part"),
    ("rx_low,rx_two_tone.iip3_dbm,ff_cold", "rx_low,rx_two_tone.iip3_dbm,ff_hot", "unknown corner"),
    ("rx_low,rx_two_tone.iip3_dbm,ff_cold", "rx_low,rx_two_tone.iip3_dbm,tt", "appears twice"),
])
def test_garbled_record_fails(datasheet_case, old, new, match):
    path = datasheet_case / "records" / "characterisation.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    before = (datasheet_case / "datasheet.rst").read_text()
    result = fill(datasheet_case)
    assert result.returncode == 1
    assert match in result.stderr
    assert (datasheet_case / "datasheet.rst").read_text() == before


def test_collector_and_datasheet_share_columns():
    assert characterisation.COLUMNS == datasheet.CHARACTERISATION_COLUMNS
    lahm = {f"{bench}.{figure}" for bench, figure, _, _ in characterisation.FIGURES}
    receiver = {datasheet.characterisation_key("rx_high", f"{bench}.{figure}")
                for bench, figure, _, _ in characterisation.RX_FIGURES}
    computed = {f"computed.reflected_offset_gamma_{label}_mv" for label, _ in characterisation.REFLECTIONS}
    assert lahm | receiver | computed == set(datasheet.CHARACTERISATION_FIGURES)
    assert lahm < receiver


# the receiver, each gain mode a run of its own

# made-up intercepts of each mode, far enough apart that a swap shows
RX_MODES = {"high": ("0", -26.0, -36.0, 40.5), "low": ("1", -12.0, -22.0, 22.4)}


def write_rx_run(folder, modes=("high", "low"), changes=None):
    """Each mode at tt, and with three samples for the sampled benches; changes maps (bench, folder) to figures."""
    spec = folder / "spec"
    for bench, figures in PRINTED.items():
        printed = dict(figures)
        if bench == "two_tone_mismatch":
            printed["gain_dc_source_db"] = 34.0
        if bench == "power":
            printed["power_lna_mw"] = 4.5
        for mode in modes:
            gain, iip3, p1db, small = RX_MODES[mode]
            mode_figures = printed | {"iip3_dbm": iip3, "p1db_dbm": p1db, "gain_small_db": small}
            mode_figures = {name: value for name, value in mode_figures.items() if name in printed}
            base = f"tt_gain_lo_v_{gain}"
            wheres = [f"{base}_sample_{index}" for index in (1, 2, 3)] if bench in SAMPLED else [base]
            for where in wheres:
                run = spec / f"rx_{bench}" / where
                run.mkdir(parents=True)
                found = mode_figures | (changes or {}).get((f"rx_{bench}", where), {})
                (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nrx_iip3_high,tt gain_lo_v=0,-26.0,dBm,schematic\n")
    return folder


def test_receiver_figures_in_their_mode(tmp_path):
    result, output = generate(write_rx_run(tmp_path), part="rx")
    assert result.returncode == 0, result.stderr
    high, low = rows(output, "rx_high"), rows(output, "rx_low")
    assert (high[("rx_two_tone.iip3_dbm", "tt")]["worst"], low[("rx_two_tone.iip3_dbm", "tt")]["worst"]) == (
        "-26", "-12")
    assert (high[("rx_p1db.p1db_dbm", "tt")]["worst"], low[("rx_p1db.p1db_dbm", "tt")]["worst"]) == ("-36", "-22")
    assert high[("rx_two_tone_mismatch.iip2_dbm", "tt")]["samples"] == "3"
    assert high[("rx_power.power_lna_mw", "tt")]["worst"] == "4.5"
    assert high[("rx_lo_leakage.leak_2lo_dbm", "tt")]["where"] == "tt sample 1"
    assert high[("rx_two_tone.iip3_dbm", "tt")]["run"].startswith("make characterise-rx, ")
    assert not rows(output, "lahm")
    assert f"# rx command: {RX_COMMAND}\n" in output.read_text()


@pytest.mark.parametrize("gains,worst", [((34.0, 36.0, 35.0), 36.0), ((36.0, 34.0, 35.0), 36.0)])
def test_receiver_offset_with_the_highest_gain_of_its_mode(tmp_path, gains, worst):
    changes = {("rx_two_tone_mismatch", f"tt_gain_lo_v_1_sample_{index}"): {"gain_dc_source_db": gain}
               for index, gain in enumerate(gains, start=1)}
    result, output = generate(write_rx_run(tmp_path, changes=changes), part="rx")
    assert result.returncode == 0, result.stderr
    low = float(rows(output, "rx_low")[("computed.reflected_offset_gamma_1_mv", "tt")]["worst"])
    high = float(rows(output, "rx_high")[("computed.reflected_offset_gamma_1_mv", "tt")]["worst"])
    assert low == pytest.approx(characterisation.measure.reflected_offset_mv(-80.0, 1.0, worst), rel=1e-5)
    assert high == pytest.approx(characterisation.measure.reflected_offset_mv(-80.0, 1.0, 34.0), rel=1e-5)


def test_receiver_run_missing_a_mode_fails(tmp_path):
    result, output = generate(write_rx_run(tmp_path, modes=("high",)), part="rx")
    assert result.returncode == 1
    assert "no run in low gain" in result.stderr
    assert not output.exists()


def test_receiver_run_without_its_mode_fails(tmp_path):
    folder = write_rx_run(tmp_path)
    (folder / "spec" / "rx_power" / "tt_gain_lo_v_0").rename(folder / "spec" / "rx_power" / "tt")
    result, _ = generate(folder, part="rx")
    assert result.returncode == 1
    assert "without a gain mode" in result.stderr


def test_each_part_keeps_the_other(tmp_path):
    output = tmp_path / "characterisation.csv"
    lahm = write_run(tmp_path / "lahm")
    receiver = write_rx_run(tmp_path / "rx")
    assert generate(lahm, output=output)[0].returncode == 0
    assert generate(receiver, part="rx", output=output)[0].returncode == 0
    first = every_row(output)
    changes = {("rx_two_tone", "tt_gain_lo_v_0"): {"iip3_dbm": -27.0}}
    again = write_rx_run(tmp_path / "rx_again", changes=changes)
    result, _ = generate(again, part="rx", output=output)
    assert result.returncode == 0, result.stderr
    second = every_row(output)
    assert [row for row in second if row["part"] == "lahm"] == [row for row in first if row["part"] == "lahm"]
    assert len(second) == len(first)
    assert rows(output, "rx_high")[("rx_two_tone.iip3_dbm", "tt")]["worst"] == "-27"
    text = output.read_text()
    assert f"# lahm command: {COMMAND}\n" in text and f"# rx command: {RX_COMMAND}\n" in text
    assert text.index("# lahm command") < text.index("# rx command")
