import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

FINGERS = """* core, extracted by Magic
.subckt core gate drain src vss
X0 drain gate src vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.6 ps=4.4 w=3 l=0.5
X1 src gate drain vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.4 as=0.45 ps=3.3 w=3 l=0.5
X2 drain gate src vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.6 ps=4.4 w=3 l=0.5
X3 drain src vss vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.5
X4 drain vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 gate vss 2.5e-15
.ends core
"""


def write(name, text):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


def devices(path):
    with open(path) as handle:
        return [line.split() for line in handle if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    source = write("fingers", FINGERS)
    target = os.path.join(CASES, "fingers_merged.spice")
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    rows = devices(target)
    merged = [row for row in rows if row[2] == "gate"]
    assert len(merged) == 1
    fields = dict(item.split("=") for item in merged[0][6:])
    assert float(fields["w"]) == 9
    assert float(fields["nf"]) == 3
    # the finger with drain and source swapped adds its areas to the right sides
    assert float(fields["ad"]) == pytest.approx(3 * 0.45)
    assert float(fields["as"]) == pytest.approx(3 * 0.6)
    # a finger on another gate stays apart, the capacitors pass through
    assert any(row[2] == "src" for row in rows)
    assert any(row[0] == "X4" for row in rows)
    with open(target) as handle:
        assert "Cw0 gate vss 2.5e-15" in handle.read()


def test_garbled_parameter_fails():
    source = write("garbled", FINGERS.replace("w=3 l=0.5\nX1", "w3 l=0.5\nX1"))
    result = run(source, os.path.join(CASES, "garbled_merged.spice"))
    assert result.returncode != 0
    assert "unparsed parameter" in result.stderr


def test_missing_netlist_fails():
    result = run(os.path.join(CASES, "absent.spice"), os.path.join(CASES, "absent_merged.spice"))
    assert result.returncode != 0


def test_netlist_without_transistors_fails():
    source = write("empty", ".subckt core a b\nCw0 a b 1e-15\n.ends core\n")
    result = run(source, os.path.join(CASES, "empty_merged.spice"))
    assert result.returncode != 0
    assert "no transistor" in result.stderr


def test_scaled_values():
    lines = ["X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=204 ps=1.4416k w=5 l=0.5",
             "X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.6 as=4 ps=1.4416 w=5 l=0.5"]
    merged, devices = merge_fingers.merge(lines)
    assert devices == 1
    assert "ps=1443.04" in merged[0]
    assert "as=208" in merged[0]


def test_garbled_scaled_value():
    with pytest.raises(ValueError, match="unparsed value"):
        merge_fingers.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2x w=3 l=0.5"])
