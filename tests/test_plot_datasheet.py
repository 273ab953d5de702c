import os
import shutil
import struct
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
GENERATOR = os.path.join(ROOT, "doc", "datasheet.py")
SCRIPT = os.path.join(ROOT, "doc", "plot_datasheet.py")
PLOTS = ("datasheet_response.png", "datasheet_s11.png", "datasheet_lo_sweep.png", "datasheet_multitone.png")


@pytest.fixture
def case(tmp_path):
    """The made-up records with the curves record that the generator writes from the made-up run."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    result = subprocess.run([sys.executable, GENERATOR, str(folder / "run"), "--records", str(folder / "records"),
                             "--datasheet", str(folder / "datasheet.rst")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    (folder / "plots").mkdir()
    return folder


def plot(case, *extra):
    return subprocess.run([sys.executable, SCRIPT, "--records", str(case / "records"), "--out", str(case / "plots"),
                           *extra], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_every_plot_is_small(case):
    result = plot(case)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = case / "plots" / name
        assert os.path.getsize(path) < 100_000
        width, height = png_size(path)
        assert width <= 7 * 150 and height <= 4 * 150


def test_missing_record_is_not_drawn(case):
    os.remove(case / "records" / "multitone.csv")
    result = plot(case)
    assert result.returncode != 0
    assert "datasheet_multitone.png not drawn" in result.stderr
    assert not (case / "plots" / "datasheet_multitone.png").exists()
    assert (case / "plots" / "datasheet_s11.png").exists()


def test_available_only(case):
    os.remove(case / "records" / "model_vs_transistors.csv")
    result = plot(case, "--available-only")
    assert result.returncode == 0, result.stderr
    assert "datasheet_lo_sweep.png not drawn" in result.stderr
    assert not (case / "plots" / "datasheet_lo_sweep.png").exists()


def test_curves_without_response(case):
    path = case / "records" / "transistor_curves.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if ",response_" not in line))
    result = plot(case)
    assert result.returncode != 0
    assert "no per-tone response" in result.stderr
    assert (case / "plots" / "datasheet_s11.png").exists()


def test_garbled_record_fails(case):
    path = case / "records" / "multitone.csv"
    path.write_text(path.read_text() + "20e6,-100\n")
    result = plot(case, "--available-only")
    assert result.returncode != 0
    assert "fields" in result.stderr
