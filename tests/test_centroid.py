import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "centroid")
SCRIPT = os.path.join(ROOT, "benches", "centroid.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import centroid  # noqa: E402

GATE_PAIRS = (("gate0", "gate4", "mix_ip"), ("gate1", "gate5", "mix_qp"),
              ("gate2", "gate6", "mix_in"), ("gate3", "gate7", "mix_qn"))


def halves(kind, count, width, length, x, y, nets, shift=(0.0, 0.0, 0.0, 0.0)):
    """count fingers split in two halves at (-x, y) and (x, -y), the second half moved by shift."""
    lines = []
    for index in range(count):
        second = index >= count // 2
        sign = 1 if second else -1
        dx = shift[0] if second else shift[2]
        dy = shift[1] if second else shift[3]
        lines.append(f"{kind} {sign * x + dx + 0.8 * (index % (count // 2)):.4f} {sign * y + dy:.4f} "
                     f"{width} {length} {' '.join(nets)}")
    return lines


def core(moves=None):
    """A device list with every group on the centre, then the members named in moves shifted."""
    moves = moves or {}
    lines = []
    for slot, (a, b, drain) in enumerate(GATE_PAIRS):
        c = 6.0 + 8.0 * slot
        lines += halves("nmos", 8, 3, 0.5, c, 8.5, (a, "src", drain), moves.get(a, (0, 0, 0, 0)))
        lines += halves("nmos", 8, 3, 0.5, c, -8.5, (b, drain, "src"), moves.get(b, (0, 0, 0, 0)))
        lines.append(f"nmos {-c - 4:.4f} 8.5 3 0.5 {a} rep vss")
        lines.append(f"nmos {c + 4:.4f} 8.5 3 0.5 {b} vss rep")
        gate = "pgate_i" if drain in ("mix_ip", "mix_in") else "pgate_q"
        lines += halves("pmos", 16, 5, 0.5, 5.0 + 10 * slot, 0.0, (gate, "vdd", drain), moves.get(f"load {drain}", (0, 0, 0, 0)))
        lines += halves("cap", 2, 102.2, 0, 5.0 + 10 * slot, 0.0, (drain, "vss"), moves.get(f"filter {drain}", (0, 0, 0, 0)))
    for channel, positive, negative, out in (("i", "mix_ip", "mix_in", "cmfb_out_i"), ("q", "mix_qp", "mix_qn", "cmfb_out_q")):
        x = -100.0 if channel == "i" else 100.0
        tail, mirror, sense = f"tail_{channel}", f"mirror_{channel}", f"sense_{channel}"
        lines += [f"nmos {x + dx:.4f} 10 4 0.5 vcm_ref {out} {tail}" for dx in (-3, -3, -3, 3, 3, 3)]
        lines += [f"nmos {x + dx:.4f} 10 4 0.5 {sense} {tail} {mirror}" for dx in (-1, -1, -1, 1, 1, 1)]
        lines += [f"nmos {x:.4f} 0 4 0.5 tail_gate {tail} vss"] * 24
        lines += [f"pmos {x + dx:.4f} 20 5 0.5 {out} vdd {out}" for dx in [-4] * 6 + [4] * 6]
        lines += [f"pmos {x + dx:.4f} 20 5 0.5 {mirror} {mirror} vdd" for dx in [-2] * 6 + [2] * 6]
        for start, offsets in ((positive, (-3.5, -0.5, 0.5, 3.5)), (negative, (-2.5, -1.5, 1.5, 2.5))):
            nets = [start] + [f"{start}_{index}" for index in range(3)] + [sense]
            for index, offset in enumerate(offsets):
                lines.append(f"res {x + offset:.4f} 30 1.41 21.52 {nets[index]} {nets[index + 1]}")
        lines.append(f"res {x - 4.5:.4f} 30 1.41 21.52 dummy_{channel} dummy_{channel}")
    return lines


def write_list(name, lines):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# known positions

def test_centred_core_reads_zero():
    figures = printed(run("--devices", write_list("centred", core())))
    assert len(figures) == 17
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in figures.values())


def test_known_member_positions():
    devices = centroid.read_devices(write_list("positions", core()))
    groups = centroid.groups(devices)
    assert groups["mixing"]["gate0"] == pytest.approx((1.2, 0.0))
    assert groups["load"]["mix_qp"] == pytest.approx((2.8, 0.0))
    assert groups["replica"]["ip"] == pytest.approx((0.0, 8.5))
    assert groups["cmfb_q_sense"]["mix_qn"] == pytest.approx((100.0, 30.0))


def test_moved_half_caught():
    # the second half of gate0 one 8 um slot out: its centroid moves 4 um
    figures = printed(run("--devices", write_list("half_moved", core({"gate0": (8.0, 0, 0, 0)}))))
    assert figures["pair_ip_um"] == pytest.approx(4.0)
    assert figures["mixing_um"] == pytest.approx(4.0)
    assert figures["pairs_i_um"] == pytest.approx(2.0)
    assert figures["pair_qp_um"] == pytest.approx(0.0, abs=1e-9)
    assert figures["worst_um"] == pytest.approx(4.0)
    assert figures["worst_um"] > 0.5


def test_worst_group_either_order():
    cases = (("load_worse", {"load mix_ip": (2.0, 0, 0, 0), "filter mix_qn": (0, 1.2, 0, 0)}, "load_um"),
             ("filter_worse", {"load mix_ip": (1.2, 0, 0, 0), "filter mix_qn": (0, 2.0, 0, 0)}, "filter_um"))
    for name, moves, worst in cases:
        figures = printed(run("--devices", write_list(name, core(moves))))
        assert figures[worst] == pytest.approx(1.0)
        other = ({"load_um", "filter_um"} - {worst}).pop()
        assert figures[other] == pytest.approx(0.6)
        assert figures["worst_um"] == pytest.approx(1.0)


def test_offset_in_either_direction():
    for name, shift in (("left", (-0.8, 0, 0, 0)), ("right", (0, 0, 0.8, 0))):
        figures = printed(run("--devices", write_list(name, core({"gate5": shift}))))
        assert figures["pair_qp_um"] == pytest.approx(0.4)


# damaged input

def test_missing_list():
    result = run("--devices", os.path.join(CASES, "absent.txt"))
    assert result.returncode == 1
    assert "no such device list" in result.stderr


def test_missing_layout(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.gds")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path),
                                                                  "SIGNOFF_NETLIST": str(tmp_path / "core.spice")})
    assert result.returncode == 1
    assert "no such layout" in result.stderr


def test_garbled_number():
    lines = core()
    lines[3] = lines[3].replace("8.5000", "8.5x00")
    result = run("--devices", write_list("garbled_number", lines))
    assert result.returncode == 1
    assert "unparsed number" in result.stderr


def test_short_line():
    result = run("--devices", write_list("short_line", core() + ["nmos 1.0 2.0 3 0.5 gate0 src"]))
    assert result.returncode == 1
    assert "unparsed device line" in result.stderr


def test_missing_finger():
    lines = core()
    del lines[next(index for index, line in enumerate(lines) if " gate3 src " in line)]
    result = run("--devices", write_list("missing_finger", lines))
    assert result.returncode == 1
    assert "gate3: 7 fingers" in result.stderr


def test_broken_sense_chain():
    lines = [line for line in core() if "mix_in_1 mix_in_2" not in line]
    result = run("--devices", write_list("broken_chain", lines))
    assert result.returncode == 1
    assert "breaks at" in result.stderr


def test_empty_list():
    result = run("--devices", write_list("empty", ["# nothing"]))
    assert result.returncode == 1
    assert "no devices" in result.stderr


def test_usage():
    assert run().returncode == 2


def test_counts_against_netlist():
    devices = centroid.read_devices(write_list("counted", core()))
    mos = sum(d.kind in ("nmos", "pmos") for d in devices)
    body = "".join(f"X{index} a b c vss sky130_fd_pr__nfet_01v8 w=3 l=0.5\n" for index in range(mos))
    body += "".join(f"C{index} mix_ip vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=7.15\n".replace("C", "X", 1) for index in range(8))
    body += "".join(f"X{index}r a b vss sky130_fd_pr__res_high_po_1p41 l=21.5\n" for index in range(18))
    path = os.path.join(CASES, "counted.spice")
    with open(path, "w") as handle:
        handle.write(".subckt lahm_core a b\n" + body + ".ends lahm_core\n")
    centroid.check_counts(devices, path)
    with pytest.raises(centroid.DeviceError, match="extracted netlist"):
        centroid.check_counts(devices[1:], path)
    with pytest.raises(centroid.DeviceError, match="no such netlist"):
        centroid.check_counts(devices, os.path.join(CASES, "absent.spice"))


def test_layout_without_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert centroid.main(["centroid.py", "build/layout/lahm_core.gds"]) == 1
