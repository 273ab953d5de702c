#!/usr/bin/env python3
"""Gate balance of the mixing pairs in the extracted lahm_core, with each coupling weighted by LO phase.

A capacitance C_aj from gate a to net j draws C_aj (v_a - v_j), so with every gate at one
LO amplitude it loads gate a as C_aj (1 - m_j e^{j(phi_j - phi_a)}), m_j being 1 for a gate
and 0 for a net with no LO. The two gates of a pair keep their LO phasors alike only if these
sums agree, and a difference moves one phasor against the other in amplitude and in phase.

Magic writes the substrate (vss) as an ordinary net, and device gate capacitance is in the
transistor models, the same for both devices of a pair by construction.
"""

import cmath
import math
import os
import sys

CELL = "lahm_core"
PAIRS = (("gate0", "gate4"), ("gate2", "gate6"), ("gate1", "gate5"), ("gate3", "gate7"))
PHASE = {f"gate{index}": cmath.exp(1j * math.radians(45.0 * index)) for index in range(8)}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3}


class NetlistError(Exception):
    pass


def spice_number(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def capacitors(path):
    """Capacitors of the cell's subcircuit as (net, net, farads)."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such netlist")
    found, inside, result = False, False, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == CELL:
                found = inside = True
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c"):
                if len(fields) < 4:
                    raise NetlistError(f"{path}:{number}: unparsed capacitor line")
                try:
                    value = spice_number(fields[3])
                except ValueError:
                    raise NetlistError(f"{path}:{number}: unparsed capacitor value {fields[3]!r}") from None
                if not value >= 0:
                    raise NetlistError(f"{path}:{number}: capacitor value {fields[3]} is not a positive number")
                result.append((fields[1], fields[2], value))
    if not found:
        raise NetlistError(f"{path}: no subcircuit {CELL}")
    return result


def gate_capacitance(caps):
    totals = {gate: 0.0 for pair in PAIRS for gate in pair}
    for first, second, value in caps:
        for net in {first, second}:
            if net in totals:
                totals[net] += value
    missing = sorted(gate for gate, total in totals.items() if total == 0.0)
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}: not an extracted {CELL}")
    return totals


def total_difference(totals):
    return max(abs(totals[a] - totals[b]) for a, b in PAIRS)


def couplings(caps):
    """Capacitance from every gate to every other net."""
    matrix = {gate: {} for gate in PHASE}
    for first, second, value in caps:
        if first == second:
            continue
        for gate, other in ((first, second), (second, first)):
            if gate in matrix:
                matrix[gate][other] = matrix[gate].get(other, 0.0) + value
    return matrix


def gate_term(matrix, gate):
    return sum(value * PHASE[other] / PHASE[gate] for other, value in matrix[gate].items() if other in PHASE)


def weighted_load(matrix, gate):
    return sum(matrix[gate].values()) - gate_term(matrix, gate)


def pair_figures(caps):
    """Per pair: the phase-weighted difference, its gate-only part, and the total difference."""
    matrix = couplings(caps)
    figures = {}
    for a, b in PAIRS:
        figures[(a, b)] = (abs(weighted_load(matrix, a) - weighted_load(matrix, b)),
                           abs(gate_term(matrix, a) - gate_term(matrix, b)),
                           abs(sum(matrix[a].values()) - sum(matrix[b].values())))
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("gate_balance.py: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        caps = capacitors(path)
        totals = gate_capacitance(caps)
    except NetlistError as error:
        print(f"gate_balance.py: {error}", file=sys.stderr)
        return 1
    figures = pair_figures(caps)
    for gate in sorted(totals):
        print(f"{gate}_ff = {totals[gate] * 1e15:.4f}")
    for (a, b), (weighted, gates, total) in figures.items():
        print(f"{a}_{b}_ff = {weighted * 1e15:.4f}")
        print(f"{a}_{b}_gates_ff = {gates * 1e15:.4f}")
    print(f"balance_ff = {max(f[0] for f in figures.values()) * 1e15:.4f}")
    print(f"gate_term_ff = {max(f[1] for f in figures.values()) * 1e15:.4f}")
    print(f"total_difference_ff = {total_difference(totals) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
