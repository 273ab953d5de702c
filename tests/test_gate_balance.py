import cmath
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gate_balance")
SCRIPT = os.path.join(ROOT, "benches", "gate_balance.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gate_balance  # noqa: E402

HEADER = (".subckt lahm_core gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 src mix_ip mix_in mix_qp"
          " mix_qn vcm_ref tail_out tail_gate cmfb_out_i pgate_i cmfb_out_q pgate_q vdd vss\n")


def write_netlist(name, body, header=HEADER):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".spice")
    with open(path, "w") as handle:
        handle.write("* lahm_core, extracted by Magic\n" + header + body + ".ends lahm_core\n")
    return path


def balanced_body(extra=None):
    """Every gate 3 fF to vss and 1 fF to src, plus the extra capacitors given."""
    lines = []
    for index in range(8):
        lines.append(f"Cg{index} gate{index} vss 3e-15\n")
        lines.append(f"Cs{index} src gate{index} 1e-15\n")
    for number, (first, second, value) in enumerate(extra or []):
        lines.append(f"Cx{number} {first} {second} {value}\n")
    return "".join(lines)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


# known answer

def test_known_answer():
    path = write_netlist("known", balanced_body([("gate4", "mix_ip", "0.5f"), ("gate0", "gate1", "2e-16"),
                                                 ("mix_ip", "vss", "9e-15")]))
    totals = gate_balance.gate_capacitance(gate_balance.capacitors(path))
    assert totals["gate0"] == pytest.approx(4.2e-15)
    assert totals["gate1"] == pytest.approx(4.2e-15)
    assert totals["gate4"] == pytest.approx(4.5e-15)
    assert totals["gate2"] == pytest.approx(4.0e-15)
    assert gate_balance.total_difference(totals) == pytest.approx(0.3e-15)


def test_printed_figures():
    path = write_netlist("printed", balanced_body([("gate6", "vss", "1.5e-15")]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gate2_ff"]) == pytest.approx(4.0)
    assert float(figures["gate6_ff"]) == pytest.approx(5.5)
    assert float(figures["balance_ff"]) == pytest.approx(1.5)
    assert float(figures["gate2_gate6_ff"]) == pytest.approx(1.5)
    assert float(figures["gate_term_ff"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["total_difference_ff"]) == pytest.approx(1.5)


def test_worst_pair_either_order():
    for name, (heavy, light) in (("first_heavy", ("gate3", "gate7")), ("second_heavy", ("gate7", "gate3"))):
        path = write_netlist(name, balanced_body([(heavy, "vss", "2e-15"), ("gate1", "vss", "1e-15")]))
        totals = gate_balance.gate_capacitance(gate_balance.capacitors(path))
        assert gate_balance.total_difference(totals) == pytest.approx(2e-15)


def test_other_subcircuit_ignored():
    other = ".subckt other gate0 vss\nC1 gate0 vss 1e-12\n.ends other\n"
    path = write_netlist("other_subcircuit", balanced_body())
    with open(path, "a") as handle:
        handle.write(other)
    totals = gate_balance.gate_capacitance(gate_balance.capacitors(path))
    assert totals["gate0"] == pytest.approx(4e-15)


# phase weighting

def quadrature_case(name, coupled, quiet):
    """2 fF from one gate of each of two pairs to a gate 90 degrees away, 2 fF to vss on their partners."""
    extra = [(coupled[0], coupled[1], "2e-15")] + [(gate, "vss", "2e-15") for gate in quiet]
    return write_netlist(name, balanced_body(extra))


def test_quadrature_coupling_caught_either_order():
    cases = (("quadrature_a", ("gate0", "gate2"), ("gate4", "gate6")),
             ("quadrature_b", ("gate4", "gate6"), ("gate0", "gate2")))
    for name, coupled, quiet in cases:
        result = run(quadrature_case(name, coupled, quiet))
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert float(figures["total_difference_ff"]) == pytest.approx(0.0, abs=1e-9)
        assert float(figures["gate0_gate4_ff"]) == pytest.approx(2.0)
        assert float(figures["gate2_gate6_ff"]) == pytest.approx(2.0)
        assert float(figures["gate1_gate5_ff"]) == pytest.approx(0.0, abs=1e-9)
        assert float(figures["gate_term_ff"]) == pytest.approx(2.0)
        assert float(figures["balance_ff"]) == pytest.approx(2.0)
        assert float(figures["balance_ff"]) > 1.0


def test_known_phase_weights():
    caps = gate_balance.capacitors(write_netlist("weights", balanced_body([
        ("gate0", "gate1", "1e-15"), ("gate4", "vss", "1e-15"), ("gate5", "vss", "1e-15")])))
    matrix = gate_balance.couplings(caps)
    assert gate_balance.gate_term(matrix, "gate0") == pytest.approx(cmath.exp(1j * math.pi / 4) * 1e-15)
    assert gate_balance.gate_term(matrix, "gate1") == pytest.approx(cmath.exp(-1j * math.pi / 4) * 1e-15)
    figures = gate_balance.pair_figures(caps)
    assert figures[("gate0", "gate4")][0] == pytest.approx(1e-15)
    assert figures[("gate0", "gate4")][2] == pytest.approx(0.0, abs=1e-24)


def test_antiphase_coupling_balanced():
    caps = gate_balance.capacitors(write_netlist("antiphase", balanced_body([("gate0", "gate4", "3e-15")])))
    figures = gate_balance.pair_figures(caps)
    assert figures[("gate0", "gate4")][0] == pytest.approx(0.0, abs=1e-24)
    assert gate_balance.weighted_load(gate_balance.couplings(caps), "gate0").real == pytest.approx(10e-15)


# damaged input

def test_missing_file():
    result = run(os.path.join(CASES, "absent.spice"))
    assert result.returncode != 0
    assert "no such netlist" in result.stderr


def test_garbled_value():
    path = write_netlist("garbled_value", balanced_body() + "C99 gate0 vss 3e-1x5\n")
    result = run(path)
    assert result.returncode != 0
    assert "unparsed capacitor value" in result.stderr


def test_short_line():
    path = write_netlist("short_line", balanced_body() + "C99 gate0 vss\n")
    result = run(path)
    assert result.returncode != 0
    assert "unparsed capacitor line" in result.stderr


def test_negative_value():
    path = write_netlist("negative", balanced_body() + "C99 gate0 vss -1e-15\n")
    with pytest.raises(gate_balance.NetlistError):
        gate_balance.capacitors(path)


def test_no_subcircuit():
    path = write_netlist("no_subcircuit", balanced_body(), header=".subckt mixer_pair gate_a gate_b\n")
    result = run(path)
    assert result.returncode != 0
    assert "no subcircuit lahm_core" in result.stderr


def test_gate_without_capacitance():
    body = "".join(line for line in balanced_body().splitlines(keepends=True) if "gate5" not in line)
    path = write_netlist("gate_missing", body)
    result = run(path)
    assert result.returncode != 0
    assert "gate5" in result.stderr


def test_no_netlist_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert gate_balance.main(["gate_balance.py"]) == 1
