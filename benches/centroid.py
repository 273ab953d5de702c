#!/usr/bin/env python3
"""Centroid offsets of the matched groups in the drawn lahm_core.

KLayout extracts the devices of the GDS finger by finger, with each finger at the centre
of its gate, plate or resistor body, and writes them as a device list. Its device counts
must equal those of Magic's extraction in $SIGNOFF_NETLIST, so that both read one layout. A member's centroid
is the mean of its fingers, and a group's figure is the largest distance between the
centroids of its members.
"""

import itertools
import math
import os
import sys

CELL = "lahm_core"
GATES = [f"gate{index}" for index in range(8)]
PAIRS = {"ip": ("gate0", "gate4"), "in": ("gate2", "gate6"), "qp": ("gate1", "gate5"), "qn": ("gate3", "gate7")}
DRAINS = ("mix_ip", "mix_in", "mix_qp", "mix_qn")
CHANNELS = {"i": ("mix_ip", "mix_in", "cmfb_out_i"), "q": ("mix_qp", "mix_qn", "cmfb_out_q")}
KINDS = {"nmos": 3, "pmos": 3, "cap": 2, "res": 2}

# fingers and their total width, so a missing or split device is caught
EXPECTED = {"mixing": (8, 24.0), "replica": (1, 3.0), "load": (16, 80.0), "filter": (2, None),
            "input": (6, 24.0), "diode": (12, 60.0)}


class DeviceError(Exception):
    pass


class Device:
    def __init__(self, kind, x, y, w, l, nets):
        self.kind, self.x, self.y, self.w, self.l, self.nets = kind, x, y, w, l, nets

    @property
    def sd(self):
        return set(self.nets[1:]) if self.kind in ("nmos", "pmos") else set(self.nets)


def read_devices(path):
    """Device list lines: KIND X Y W L NET..., gate first for a transistor."""
    if not os.path.isfile(path):
        raise DeviceError(f"{path}: no such device list")
    devices = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            kind = fields[0]
            if kind not in KINDS or len(fields) != 5 + KINDS[kind]:
                raise DeviceError(f"{path}:{number}: unparsed device line")
            try:
                x, y, w, l = (float(value) for value in fields[1:5])
            except ValueError:
                raise DeviceError(f"{path}:{number}: unparsed number") from None
            if not all(math.isfinite(value) for value in (x, y, w, l)) or w <= 0:
                raise DeviceError(f"{path}:{number}: position or size is not a finite number")
            devices.append(Device(kind, x, y, w, l, fields[5:]))
    if not devices:
        raise DeviceError(f"{path}: no devices")
    return devices


def centroid(fingers):
    return (sum(f.x for f in fingers) / len(fingers), sum(f.y for f in fingers) / len(fingers))


def member(name, fingers, kind):
    count, width = EXPECTED[kind]
    if len(fingers) != count or (width is not None and abs(sum(f.w for f in fingers) - width) > 1e-3):
        total = sum(f.w for f in fingers)
        raise DeviceError(f"{name}: {len(fingers)} fingers of {total:g} um in all, expected {count}"
                          + (f" of {width:g} um" if width else ""))
    return centroid(fingers)


def spread(points):
    return max(math.dist(a, b) for a, b in itertools.combinations(points, 2))


def mean(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def groups(devices):
    """The matched groups, each a dict of member name to centroid."""
    nmos = [d for d in devices if d.kind == "nmos"]
    pmos = [d for d in devices if d.kind == "pmos"]
    result = {}

    mixing, replicas = {}, {}
    for gate in GATES:
        on_gate = [d for d in nmos if d.nets[0] == gate]
        mixing[gate] = member(gate, [d for d in on_gate if "src" in d.sd], "mixing")
        replicas[gate] = member(f"{gate} replica", [d for d in on_gate if "src" not in d.sd], "replica")
    result["mixing"] = mixing
    for name, (a, b) in PAIRS.items():
        result[f"pair_{name}"] = {a: mixing[a], b: mixing[b]}
    for channel in ("i", "q"):
        names = [n for n in PAIRS if n.startswith(channel)]
        result[f"pairs_{channel}"] = {n: mean([mixing[g] for g in PAIRS[n]]) for n in names}

    # a replica finger carries one gate only, so the pairs of replicas share the centre
    result["replica"] = {n: mean([replicas[g] for g in PAIRS[n]]) for n in PAIRS}

    result["load"] = {drain: member(f"load {drain}", [d for d in pmos if drain in d.sd and "vdd" in d.sd
                                                      and d.nets[0].startswith("pgate")], "load")
                      for drain in DRAINS}
    caps = [d for d in devices if d.kind == "cap"]
    result["filter"] = {drain: member(f"filter {drain}", [d for d in caps if set(d.nets) == {drain, "vss"}], "filter")
                        for drain in DRAINS}

    resistors = [d for d in devices if d.kind == "res" and d.nets[0] != d.nets[1]]
    for channel, (positive, negative, out) in CHANNELS.items():
        ref = [d for d in nmos if d.nets[0] == "vcm_ref" and out in d.sd]
        tails = {net for d in ref for net in d.sd} - {out}
        if len(tails) != 1:
            raise DeviceError(f"cmfb {channel}: the reference input has no single tail net")
        tail = tails.pop()
        sense = [d for d in nmos if tail in d.sd and d.nets[0] not in ("vcm_ref", "tail_gate")]
        result[f"cmfb_{channel}_input"] = {"ref": member(f"cmfb {channel} reference input", ref, "input"),
                                           "sense": member(f"cmfb {channel} sense input", sense, "input")}
        mirrors = {net for d in sense for net in d.sd} - {tail}
        if len(mirrors) != 1:
            raise DeviceError(f"cmfb {channel}: the sense input has no single drain net")
        mirror = mirrors.pop()
        diodes = {"ref": [d for d in pmos if d.nets[0] == out and out in d.sd and "vdd" in d.sd],
                  "sense": [d for d in pmos if d.nets[0] == mirror and mirror in d.sd and "vdd" in d.sd]}
        result[f"cmfb_{channel}_diode"] = {n: member(f"cmfb {channel} {n} diode", f, "diode")
                                           for n, f in diodes.items()}
        sense_net = sense[0].nets[0]
        chains = {}
        for start in (positive, negative):
            chain, net, used = [], start, set()
            while net != sense_net:
                step = [d for d in resistors if net in d.nets and id(d) not in used]
                if len(step) != 1:
                    raise DeviceError(f"cmfb {channel}: the sense resistor from {start} breaks at {net}")
                used.add(id(step[0]))
                chain.append(step[0])
                net = step[0].nets[1] if step[0].nets[0] == net else step[0].nets[0]
            chains[start] = centroid(chain)
        result[f"cmfb_{channel}_sense"] = chains
    return result


def netlist_counts(path):
    """Transistors, mims and resistors of the cell in Magic's extracted netlist."""
    if not os.path.isfile(path):
        raise DeviceError(f"{path}: no such netlist")
    counts, inside, found = {"mos": 0, "cap": 0, "res": 0}, False, False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == CELL:
                inside = found = True
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("x"):
                model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
                if "fet" in model:
                    counts["mos"] += 1
                elif "cap_mim" in model:
                    counts["cap"] += 1
                elif "res_" in model:
                    counts["res"] += 1
    if not found:
        raise DeviceError(f"{path}: no subcircuit {CELL}")
    return counts


def check_counts(devices, netlist):
    """The device list must hold the devices of the extracted netlist, so both come from one layout."""
    drawn = {"mos": sum(d.kind in ("nmos", "pmos") for d in devices),
             "cap": sum(d.kind == "cap" for d in devices), "res": sum(d.kind == "res" for d in devices)}
    extracted = netlist_counts(netlist)
    if drawn != extracted:
        raise DeviceError(f"the layout holds {drawn} devices and the extracted netlist {extracted}")


def figures(devices):
    return {name: spread(list(members.values())) for name, members in groups(devices).items()}


def extract(gds, output):
    """KLayout device extraction of the flattened GDS, written as a device list."""
    try:
        import klayout.db as db
    except ImportError:
        raise DeviceError("the klayout Python module is missing") from None
    if not os.path.isfile(gds):
        raise DeviceError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(CELL)
    if top is None:
        raise DeviceError(f"{gds}: no cell {CELL}")
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, purpose):
        return l2n.make_layer(layout.layer(number, purpose), f"l{number}_{purpose}")

    diff, poly, licon, li, mcon = layer(65, 20), layer(66, 20), layer(66, 44), layer(67, 20), layer(67, 44)
    tap = layer(65, 44)
    metals = [layer(68, 20), layer(69, 20), layer(70, 20), layer(71, 20)]
    cuts = [layer(68, 44), layer(69, 44), layer(70, 44)]
    nwell, capm, body = layer(64, 20), layer(89, 44), layer(66, 13)
    conductor = poly - body
    gate = conductor & diff
    nsd, psd = (diff - poly) - nwell, (diff - poly) & nwell
    l2n.register(nsd, "nsd")
    l2n.register(psd, "psd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": gate - nwell, "P": conductor})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": gate & nwell, "P": conductor})
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": poly & body, "C": conductor})
    plate = metals[2] & capm
    l2n.extract_devices(db.DeviceExtractorCapacitor("CAP", 1.0), {"P1": capm, "P2": plate})

    for item in (nsd, psd, tap, conductor, licon, li, mcon, capm, plate, nwell) + tuple(metals) + tuple(cuts):
        l2n.connect(item)
    for lower, upper in ((nsd, licon), (psd, licon), (tap, licon), (conductor, licon), (licon, li), (li, mcon),
                         (mcon, metals[0]), (capm, cuts[2]), (plate, metals[2]), (tap, nwell)):
        l2n.connect(lower, upper)
    # a via3 over the mim lands on its top plate, not on the metal3 bottom plate below
    landing = cuts[2] - capm
    l2n.register(landing, "via3_landing")
    l2n.connect(landing)
    l2n.connect(landing, cuts[2])
    for index, cut in enumerate(cuts):
        l2n.connect(metals[index], landing if index == 2 else cut)
        l2n.connect(cut, metals[index + 1])
    for index, metal in enumerate(metals):
        text = l2n.make_text_layer(layout.layer(68 + index, 5), f"t{index}")
        l2n.connect(metal, text)
    l2n.connect_global(tap - nwell, "vss")
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(CELL) or next(l2n.netlist().each_circuit_top_down())
    lines = []
    for device in circuit.each_device():
        klass = device.device_class().name
        disp = device.trans.disp
        x, y = disp.x, disp.y

        def net(name):
            item = device.net_for_terminal(name)
            return item.expanded_name() if item else "none"

        if klass in ("NMOS", "PMOS"):
            lines.append(f"{klass.lower()} {x:.4f} {y:.4f} {device.parameter('W'):.4f} {device.parameter('L'):.4f} "
                         f"{net('G')} {net('S')} {net('D')}")
        elif klass == "CAP":
            lines.append(f"cap {x:.4f} {y:.4f} {device.parameter('A'):.4f} 0 {net('A')} {net('B')}")
        elif klass == "RES":
            lines.append(f"res {x:.4f} {y:.4f} {device.parameter('W'):.4f} {device.parameter('L'):.4f} "
                         f"{net('A')} {net('B')}")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return output


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--devices":
            path = argv[2]
        elif len(argv) == 2:
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise DeviceError("SIGNOFF_NETLIST is not set")
            folder = os.environ.get("SIGNOFF_DIR", ".")
            path = extract(argv[1], os.path.join(folder, "devices.txt"))
        else:
            print("usage: centroid.py LAYOUT.gds | --devices LIST", file=sys.stderr)
            return 2
        devices = read_devices(path)
        if len(argv) == 2:
            check_counts(devices, netlist)
        results = figures(devices)
    except DeviceError as error:
        print(f"centroid.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name}_um = {value:.4f}")
    print(f"worst_um = {max(results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
