#!/usr/bin/env python3
"""Static drop from the src and vdd pins to each mixing device's and load's source taps.

The straps are taken from the constants of layout/lahm_core.py and the sheet resistances
from each extraction variant of the kit's Magic technology file (nominal, high, low). Stubs, vias and straps inside a device are the same
for every half and are left out, so the figures compare devices against each other.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import lahm_core as core  # noqa: E402

MIXER_CURRENT = 143e-6
LOAD_CURRENT = 2 * MIXER_CURRENT
LAYERS = {"m2": "allm2", "m3": "allm3", "m4": "allm4"}


def sheet_resistance():
    """Ohms a square of metal2 to metal4 in each of the kit's extraction variants, nominal first."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.tech")
    if not os.path.isfile(path):
        sys.exit(f"ir_drop.py: {path}: no such technology file")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*resist\s+\((\w+)\)/\w+\s+(\d+)", line)
            if match:
                values.setdefault(match.group(1), []).append(int(match.group(2)) / 1000.0)
    counts = {len(values.get(name, [])) for name in LAYERS.values()}
    if len(counts) != 1 or 0 in counts:
        sys.exit(f"ir_drop.py: {path}: no sheet resistance of each metal in each variant")
    return [{layer: values[name][index] for layer, name in LAYERS.items()} for index in range(counts.pop())]


def along(taps, ohms_per_um):
    """Drop at each tap of a strap fed at x = 0, taps given as (x, amps) on one side."""
    drops, flowing, voltage, last = {}, sum(current for x, current in taps), 0.0, 0.0
    for x, current in sorted(taps):
        voltage += flowing * (x - last) * ohms_per_um
        drops[x] = voltage
        flowing -= current
        last = x
    return drops


def mixer_drops(sheet):
    """Each half's source tap on one bus side, then the axis strap from the pin to that bus."""
    bus = 1.0 / (core.SRC_H / sheet["m2"] + core.SRC_H / sheet["m4"])
    slots = core.mixer_slots()[:len(core.PAIRS)]
    taps = [(x + 0.55, MIXER_CURRENT / 2) for x in slots]
    drops = along(taps, bus)
    axis = sheet["m4"] * core.SRC_Y / core.SRC_AXIS_W * sum(current for x, current in taps) * 2
    return {core.PAIRS[slot]: axis + drops[x + 0.55] for slot, x in enumerate(slots)}


def load_drops(sheet):
    strap = 1.0 / (core.VDD_H / sheet["m3"] + core.VDD_H / sheet["m4"])
    diffusion = core.LOAD_NF // 2 * 0.8 + 0.3
    taps = []
    for slot in range(len(core.LOAD_SLOTS)):
        x = core.LOAD_X0 + core.LOAD_PITCH * slot
        taps += [(x + 2.2, LOAD_CURRENT / 4), (x + diffusion - 1.0, LOAD_CURRENT / 4)]
    drops = along(taps, strap)
    result = {}
    for slot, net in enumerate(core.LOAD_SLOTS):
        x = core.LOAD_X0 + core.LOAD_PITCH * slot
        result[net] = (drops[x + 2.2] + drops[x + diffusion - 1.0]) / 2
    return result


def report(sheet):
    print("sheet resistance (ohm/sq): " + ", ".join(f"{layer} {value:.3f}" for layer, value in sheet.items()))
    mixers = mixer_drops(sheet)
    for (gate_a, gate_b, drain), drop in mixers.items():
        print(f"src drop to {gate_a} and {gate_b} ({drain}): {drop * 1e6:.1f} uV")
    spread = max(mixers.values()) - min(mixers.values())
    print(f"src spread between mixing devices: {spread * 1e6:.1f} uV")
    loads = load_drops(sheet)
    for net, drop in loads.items():
        print(f"vdd drop to the {net} load: {drop * 1e6:.1f} uV")
    load_spread = max(loads.values()) - min(loads.values())
    print(f"vdd spread between loads: {load_spread * 1e6:.1f} uV")
    return max(spread, load_spread)


def main():
    worst = max(report(sheet) for sheet in sheet_resistance())
    return 0 if worst <= 100e-6 else 1


if __name__ == "__main__":
    sys.exit(main())
