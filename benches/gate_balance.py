#!/usr/bin/env python3
"""Gate capacitance balance of the mixing pairs in the extracted lahm_core.

A net's capacitance is the sum of every capacitor in the extracted netlist that has
the net on either terminal. Magic writes the substrate (vss) as an ordinary net, so
capacitance to ground is the capacitors to vss, and a coupling capacitor to another
net counts in full on each of its two nets. Device gate capacitance is in the
transistor models, not in these capacitors, and is the same for both devices of a
pair by construction.
"""

import os
import sys

CELL = "lahm_core"
PAIRS = (("gate0", "gate4"), ("gate2", "gate6"), ("gate1", "gate5"), ("gate3", "gate7"))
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


def balance(totals):
    return max(abs(totals[a] - totals[b]) for a, b in PAIRS)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("gate_balance.py: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        totals = gate_capacitance(capacitors(path))
    except NetlistError as error:
        print(f"gate_balance.py: {error}", file=sys.stderr)
        return 1
    for gate in sorted(totals):
        print(f"{gate}_ff = {totals[gate] * 1e15:.4f}")
    print(f"balance_ff = {balance(totals) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
