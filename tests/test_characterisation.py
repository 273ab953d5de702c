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


def generate(folder, *extra):
    output = folder / "characterisation.csv"
    result = subprocess.run([sys.executable, SCRIPT, str(folder), "--command", COMMAND, "--output", str(output),
                             *extra], capture_output=True, text=True)
    return result, output


def rows(output):
    lines = output.read_text().splitlines()
    return {(row["figure"], row["corner"]): row
            for row in csv.DictReader(line for line in lines if not line.startswith("#"))}


def test_record_names_its_run(tmp_path):
    result, output = generate(write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("# written by doc/characterisation.py from the run of ")
    assert f"# command: {COMMAND}\n" in text
    assert "# netlist: extracted lahm_core, other blocks schematic\n" in text
    found = rows(output)
    assert found[("two_tone.iip3_dbm", "tt")]["samples"] == "0"
    assert found[("two_tone.iip3_dbm", "tt")]["source"] == "extracted lahm_core, other blocks schematic"
    assert found[("lo_leakage.leak_2lo_dbm", "tt")]["samples"] == "3"
    assert found[("two_tone.iip3_dbm", "tt")]["run"].startswith("make characterise, ")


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
    assert "- Input IP3, two tones at -30 dBm each, worst of I, Q and both products - tt - 0 - -1 - - dBm" in text
    assert "- 44 (sample 2) - 44 to 51 - dBm" in text
    assert "- -0.3 (sample 1) - -0.3 to 0.2 - deg" in text
    assert "DC offset from the 2 f_LO leakage fully reflected (computed) - tt - 3 - 0.057 (sample 3)" in text
    assert "wrote from the run ``make characterise`` of 2026-01-15." in text
    assert "# command: none, written by hand" in text


def test_datasheet_without_the_record(datasheet_case):
    os.remove(datasheet_case / "records" / "characterisation.csv")
    result = fill(datasheet_case)
    assert result.returncode == 0, result.stderr
    assert "The characterisation record (doc/records/characterisation.csv) has not been made." in section(
        datasheet_case)
    assert fill(datasheet_case, "--require-records").returncode == 1


@pytest.mark.parametrize("old,new,match", [
    ("two_tone.iip3_dbm,ss_hot", "two_tone.oip3_dbm,ss_hot", "unknown figure"),
    ("-2.5,ss_hot,-2.5", "-2.5,ss_hot,minus", "unparsed value"),
    (',"make characterise, 2026-01-15"\npower', "\npower", "fields, expected"),
    ("# command: none, written by hand\n", "", "naming the command"),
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
    assert {f"{bench}.{figure}" for bench, figure, _, _ in characterisation.FIGURES} | {
        f"computed.reflected_offset_gamma_{label}_mv" for label, _ in characterisation.REFLECTIONS} == set(
        datasheet.CHARACTERISATION_FIGURES)
