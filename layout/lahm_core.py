"""Layout of lahm_core, drawn with the sky130 KLayout PCells from the venv of make layout-venv."""

import os
import sys
import warnings

# mixing devices, replicas, loads, output filter
MIXER_W, MIXER_L, MIXER_NF = 24.0, 0.5, 8
REPLICA_W = 3.0
LOAD_W, LOAD_L, LOAD_NF = 80.0, 0.5, 16
FILTER_CAP = 14.3

# tail bias copy
COPY_W, COPY_L, COPY_NF = 160.0, 2.0, 32
STACK_W, STACK_NF = 16.0, 4
TAIL_DIODE_W, TAIL_DIODE_NF = 32.0, 8

# cmfb
CMFB_PAIR_W, CMFB_PAIR_NF = 24.0, 6
CMFB_TAIL_W, CMFB_TAIL_NF = 96.0, 24
CMFB_DIODE_W, CMFB_DIODE_NF = 60.0, 12
CMFB_L = 0.5
SENSE_RES_W, SENSE_RES_L, SENSE_RES_SEGMENTS = 1.41, 85.6, 4
BYPASS_CAP = 7.0

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

LAYERS = {
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16
METALS = ["m1", "m2", "m3", "m4"]
CUTS = {"m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}
PAD = {"m1": 0.32, "m2": 0.4, "m3": 0.5, "m4": 0.5}

# the PCell guard ring: its outer edge beyond the diffusion, and its width
RING_INSET, RING_WIDTH = 0.615, 0.17

# floorplan
SLOT_PITCH = 11.2
LOAD_PITCH = 16.5
PFET_Y = 13.5
DRAIN_BUS_Y = {"mix_ip": 5.5, "mix_qp": 6.7, "mix_in": 7.9, "mix_qn": 9.1}
BUS_H = 0.6
SRC_Y, REPLICA_Y = -3.0, -4.2
GATE_PIN_Y = -6.0
VCM_Y, TAIL_GATE_Y, TAIL_OUT_Y, VDD_LOW_Y = -8.2, -9.4, -10.6, -11.8
PGATE_Y = {"pgate_i": 21.5, "pgate_q": 22.7}
FILTER_Y = 25.5
CMFB_X = 65.0
COPY_Y, COPY_ROW_PITCH = -20.4, 8.5
BIAS_Y, STACK_X, TAIL_DIODE_X = -19.0, -46.5, -55.5
VSS_DROP_X, VDD_DROP_X = -58.5, -61.0

# left half, from the array's end to its centre; the right half is its mirror image
MIXER_SLOTS = [None, ("gate0", "mix_ip"), ("gate1", "mix_qp"), ("gate2", "mix_in"), ("gate3", "mix_qn")]
MIRROR_GATE = {"gate0": "gate4", "gate1": "gate5", "gate2": "gate6", "gate3": "gate7"}
LOAD_SLOTS = [("pgate_i", "mix_ip"), ("pgate_q", "mix_qp")]
LOAD_MIRROR = {"mix_ip": "mix_in", "mix_qp": "mix_qn"}
FILTER_SLOTS = ["mix_ip", "mix_qp"]


def fail(message):
    print(f"lahm_core.py: {message}", file=sys.stderr)
    sys.exit(1)


def load_pcells():
    warnings.filterwarnings("ignore")
    try:
        import gdsfactory
        from loguru import logger
    except ImportError as error:
        fail(f"{error.name} is missing; run the script with build/venv/bin/python (make layout-venv)")
    logger.remove()

    # the guard rings ask for a boolean that gdsfactory 8.0 names "-"
    gdsfactory.component.boolean_operations["A-B"] = gdsfactory.component.boolean_operations["-"]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    sys.path.insert(0, os.path.join(pdk_root, "sky130A/libs.tech/klayout/pymacros"))
    from cells import sky130
    sky130()


class Drawing:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(
            self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, cell, layer, x1, x2, y, width):
        self.box(cell, layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, cell, layer, x, y1, y2, width):
        self.box(cell, layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, cell, x, y, bottom, top):
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            half = PAD[metal] / 2
            self.box(cell, metal, x - half, y - half, x + half, y + half)
        for metal in METALS[first:last]:
            cut, size = CUTS[metal]
            self.box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, metal, text, x, y, size=0.6):
        number = LAYERS[metal][0]
        half = size / 2
        self.box(cell, metal, x - half, y - half, x + half, y + half)
        for purpose in (LABEL_PURPOSE, PIN_PURPOSE):
            layer = self.layout.layer(number, purpose)
            if purpose == PIN_PURPOSE:
                cell.shapes(layer).insert(self.db.DBox(x - half, y - half, x + half, y + half))
            cell.shapes(layer).insert(self.db.DText(text, self.db.DTrans(self.db.DVector(x, y))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "skywater130", params)
        if cell is None or cell.dbbox().empty():
            fail(f"the PCell {name} {params} came back empty")
        return cell

    def place(self, parent, child, x, y, mirror=False, rotate=False):
        if rotate:
            trans = self.db.DTrans(self.db.DTrans.R90, self.db.DVector(x, y))
        else:
            trans = self.db.DTrans(mirror and self.db.DTrans.M90 or self.db.DTrans.R0, self.db.DVector(x, y))
        parent.insert(self.db.DCellInstArray(child.cell_index(), trans))
        return trans


class Fet:
    """One PCell transistor with its gate row joined, its ring tied and its straps drawn.

    Sources and drains alternate along the finger strips, starting with a source at
    the lower x of the PCell. The source and drain straps are metal2 bands across
    the strips, one near the lower and one near the upper end of the fingers.
    """

    def __init__(self, drawing, cell, kind, w, l, nf, x, y, gate_top=False, source_upper=False, straps=True):
        self.drawing = drawing
        self.cell = cell
        finger = w / nf
        device = drawing.pcell("pfet" if kind == PFET else "nfet", {
            "type": kind, "w": finger, "l": l, "nf": nf, "sd_con_col": 1, "bulk": "guard ring",
            "grw": 0.17, "gate_con_pos": "top" if gate_top else "bottom"})
        drawing.place(cell, device, x, y)
        self.x, self.y, self.w = x, y, finger

        m1 = drawing.index["m1"]
        strips, pads = [], []
        for shape in device.shapes(m1).each():
            box = shape.dbbox()
            (strips if box.height() > finger / 2 else pads).append(box)
        if not strips or not pads:
            fail(f"unexpected {kind} PCell geometry")
        self.strips = sorted(x + box.center().x for box in strips)
        self.gate = (x + min(b.left for b in pads), y + min(b.bottom for b in pads),
                     x + max(b.right for b in pads), y + max(b.top for b in pads))
        ring = max((s.dbbox() for s in device.shapes(drawing.index["li"]).each()), key=lambda b: b.area())
        self.ring = (x + ring.left, y + ring.bottom, x + ring.right, y + ring.top)

        # join the staggered gate contacts into one plate
        left, bottom, right, top = self.gate
        if gate_top:
            top = max(top, bottom + 0.4)
        else:
            bottom = min(bottom, top - 0.4)
        self.gate = (left, bottom, right, top)
        drawing.box(cell, "m1", *self.gate)

        # ring tie on the side away from the gate for nfets, on the gate side for pfets
        tie_top = (kind == PFET) == gate_top
        ring_y = self.ring[3] - 0.085 if tie_top else self.ring[1] + 0.085
        self.tie_y = ring_y
        drawing.hwire(cell, "m1", self.ring[0] + 0.1, self.ring[2] - 0.1, ring_y, 0.29)
        count = int((self.ring[2] - self.ring[0] - 0.6) / 0.36)
        for index in range(count):
            cx = self.ring[0] + 0.3 + 0.085 + index * 0.36
            drawing.box(cell, "mcon", cx - 0.085, ring_y - 0.085, cx + 0.085, ring_y + 0.085)

        lower, upper = y + 0.8, y + finger - 0.8
        source_y, drain_y = (upper, lower) if source_upper else (lower, upper)
        self.source_y, self.drain_y = source_y, drain_y
        if straps:
            self.strap(self.strips[0::2], source_y)
            self.strap(self.strips[1::2], drain_y)

    def tie_to_m2(self):
        """Ring tie onto a metal2 rail above it."""
        d = self.drawing
        left, right = self.ring[0] + 0.3, self.ring[2] - 0.3
        d.hwire(self.cell, "m2", left, right, self.tie_y, 0.6)
        for index in range(int((right - left) / 1.0) + 1):
            x = left + 0.2 + index * 1.0
            if x + 0.2 > right:
                break
            d.box(self.cell, "via1", x - 0.075, self.tie_y - 0.075, x + 0.075, self.tie_y + 0.075)

    def strap(self, xs, y):
        d = self.drawing
        for x in xs:
            d.box(self.cell, "m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            d.box(self.cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        d.hwire(self.cell, "m2", self.strips[0] - 0.2, self.strips[-1] + 0.2, y, 0.4)

    def extend_strap(self, y, x):
        d = self.drawing
        d.hwire(self.cell, "m2", min(x - 0.25, self.strips[0]), max(x + 0.25, self.strips[-1]), y, 0.4)

    def gate_via(self, x, top="m3"):
        left, bottom, right, top_y = self.gate
        y = (bottom + top_y) / 2
        self.drawing.via(self.cell, x, y, "m1", top)
        return y

    def tie_off(self):
        """Dummy: gate, sources and drains all on the ring."""
        d = self.drawing
        left, bottom, right, top = self.gate
        d.box(self.cell, "m1", self.strips[0] - 0.115, bottom, self.strips[-1] + 0.115, top)
        for x in self.strips:
            d.vwire(self.cell, "m1", x, top, self.y + self.w / 2, 0.23)
            d.vwire(self.cell, "m1", x, self.y + self.w / 2, self.tie_y, 0.23)


def stub(drawing, cell, x, y1, y2, bottom_metal="m2", width=0.5):
    drawing.vwire(cell, "m3", x, y1, y2, width)
    drawing.via(cell, x, y1, bottom_metal, "m3")


def draw_mixer_half(drawing):
    """Left half of the mixing array: a dummy and one device of each pair, each with its replica."""
    half = drawing.layout.create_cell("mixer_half")
    taps = []
    diffusion = MIXER_NF * 0.8 + 0.3
    replica_diffusion = 1.1

    # the replica's ring shares its inner strip with the mixing device's ring
    replica_step = replica_diffusion + 2 * RING_INSET - RING_WIDTH
    span = replica_step + diffusion + 2 * RING_INSET
    for slot, nets in enumerate(MIXER_SLOTS):
        x = -SLOT_PITCH * (len(MIXER_SLOTS) - slot) + (SLOT_PITCH - span) / 2 + RING_INSET + replica_step
        fet = Fet(drawing, half, NFET, MIXER_W, MIXER_L, MIXER_NF, x, 0.0)
        if nets is None:
            fet.tie_off()
            continue
        centre = x + diffusion / 2

        # drain up through every bus row, source down to the src bus, gate down to its pin
        stub(drawing, half, centre, fet.drain_y, DRAIN_BUS_Y["mix_qn"] + BUS_H / 2)
        stub(drawing, half, x + 5.5, fet.source_y, SRC_Y - BUS_H / 2)
        gate_x = x + 1.2
        gate_y = fet.gate_via(gate_x)
        drawing.vwire(half, "m3", gate_x, gate_y, GATE_PIN_Y, 0.5)

        # replica: gate row joined to the device's, source on the ring tie, drain down to its bus
        replica = Fet(drawing, half, NFET, REPLICA_W, MIXER_L, 1, x - replica_step, 0.0, straps=False)
        source_x, drain_x = replica.strips
        drawing.box(half, "m1", replica.gate[0], replica.gate[1], fet.gate[0] + 0.1, replica.gate[3])
        drawing.vwire(half, "m1", source_x, REPLICA_W / 2, replica.tie_y, 0.23)
        replica.strap([drain_x], replica.drain_y)
        stub(drawing, half, drain_x, replica.drain_y, REPLICA_Y - BUS_H / 2)
        taps.append((centre, x + 5.5, gate_x, drain_x, nets, fet))
    return half, taps


def draw_load_half(drawing):
    half = drawing.layout.create_cell("load_half")
    diffusion = LOAD_NF * 0.8 + 0.3
    taps = []
    for slot, nets in enumerate(LOAD_SLOTS):
        x = -LOAD_PITCH * (len(LOAD_SLOTS) - slot) + (LOAD_PITCH - diffusion) / 2
        fet = Fet(drawing, half, PFET, LOAD_W, LOAD_L, LOAD_NF, x, PFET_Y, gate_top=True, source_upper=True)
        drain_x, gate_x = x + diffusion / 2 + 5.0, x + 1.0
        stub(drawing, half, drain_x, fet.drain_y, DRAIN_BUS_Y["mix_ip"] - BUS_H / 2)
        gate_y = fet.gate_via(gate_x)
        drawing.vwire(half, "m3", gate_x, gate_y, PGATE_Y["pgate_q"] + BUS_H / 2, 0.5)
        fet.tie_to_m2()
        for source_x in (x + 3.0, x + diffusion - 3.0):
            stub(drawing, half, source_x, fet.source_y, fet.tie_y)
            drawing.via(half, source_x, fet.tie_y, "m2", "m3")
        taps.append((drain_x, gate_x, nets, fet))
    return half, taps


def draw_filter_half(drawing):
    half = drawing.layout.create_cell("filter_half")
    pitch = FILTER_CAP + 3.0
    taps = []
    for slot, net in enumerate(FILTER_SLOTS):
        cap = drawing.pcell("mim_cap", {"type": "sky130_fd_pr__model__cap_mim", "w": FILTER_CAP, "l": FILTER_CAP})
        x = -pitch * (len(FILTER_SLOTS) - slot) + 1.0
        drawing.place(half, cap, x, FILTER_Y)
        # bottom plate strip runs up to the vss rail
        strip_x = x + FILTER_CAP + 1.4
        drawing.vwire(half, "m4", strip_x, FILTER_Y + FILTER_CAP, FILTER_Y + FILTER_CAP + 2.0, 0.48)
        taps.append((x + FILTER_CAP / 2, net))
    return half, taps


def draw_cmfb(drawing):
    """One CMFB block, drawn to the left of x = 0 (the side facing the core).

    Channel tracks between the nfet and pfet rows carry the block's own nets.
    """
    cell = drawing.layout.create_cell("cmfb")
    d = drawing
    track = {"out_p": 5.5, "tail": 6.7, "out_n": 7.9, "sense": 9.1, "mirror": 10.3, "amp_out": 11.5}
    # input pair, ABBA, half of each device in every quarter
    pair_nets = [("mirror", "sense"), ("amp_out", "vcm_ref"), ("amp_out", "vcm_ref"), ("mirror", "sense")]
    quarter_nf = CMFB_PAIR_NF // 2
    quarter_diffusion = quarter_nf * 0.8 + 0.3
    pair_pitch = quarter_diffusion + 2.3
    for index, (drain, gate) in enumerate(pair_nets):
        x = -4.0 - pair_pitch * (len(pair_nets) - index)
        fet = Fet(d, cell, NFET, CMFB_PAIR_W / 2, CMFB_L, quarter_nf, x, 0.0)
        source_x, drain_x, gate_x = x - 0.7, x + quarter_diffusion + 0.7, x + quarter_diffusion / 2
        fet.extend_strap(fet.source_y, source_x)
        fet.extend_strap(fet.drain_y, drain_x)
        stub(d, cell, source_x, fet.source_y, track["tail"])
        d.via(cell, source_x, track["tail"], "m2", "m3")
        stub(d, cell, drain_x, fet.drain_y, track[drain])
        d.via(cell, drain_x, track[drain], "m2", "m3")
        gate_y = fet.gate_via(gate_x)
        if gate == "sense":
            d.vwire(cell, "m3", gate_x, gate_y, track["sense"], 0.4)
            d.via(cell, gate_x, track["sense"], "m2", "m3")
        else:
            d.vwire(cell, "m3", gate_x, gate_y, VCM_Y, 0.4)
            d.via(cell, gate_x, VCM_Y, "m2", "m3")
    pair_left = -4.0 - pair_pitch * len(pair_nets) - 0.7
    vss_y = fet.tie_y

    # tail
    tail_diffusion = CMFB_TAIL_NF * 0.8 + 0.3
    tail_x = pair_left - 3.0 - tail_diffusion
    tail = Fet(d, cell, NFET, CMFB_TAIL_W, CMFB_L, CMFB_TAIL_NF, tail_x, 0.0)
    stub(d, cell, tail_x + tail_diffusion / 2, tail.drain_y, track["tail"])
    d.via(cell, tail_x + tail_diffusion / 2, track["tail"], "m2", "m3")
    for source_x in (tail_x + 2.0, tail_x + tail_diffusion - 2.0):
        stub(d, cell, source_x, tail.source_y, tail.tie_y)
        d.via(cell, source_x, tail.tie_y, "m1", "m3")
    bias_x = tail_x + 5.0
    gate_y = tail.gate_via(bias_x)
    d.vwire(cell, "m3", bias_x, gate_y, TAIL_GATE_Y, 0.5)
    d.via(cell, bias_x, TAIL_GATE_Y, "m2", "m3")
    block_left = tail_x - 2.0
    d.hwire(cell, "m1", block_left, 0.5, vss_y, 0.29)

    # diode loads, gate joined to drain on the channel track
    diode_diffusion = CMFB_DIODE_NF * 0.8 + 0.3
    for index, net in enumerate(["mirror", "amp_out"]):
        x = -5.0 - diode_diffusion - (diode_diffusion + 4.0) * index
        fet = Fet(d, cell, PFET, CMFB_DIODE_W, CMFB_L, CMFB_DIODE_NF, x, PFET_Y, gate_top=True, source_upper=True)
        drain_x, gate_x = x + diode_diffusion - 0.6, x + 0.8
        stub(d, cell, drain_x, fet.drain_y, track[net])
        d.via(cell, drain_x, track[net], "m2", "m3")
        gate_y = fet.gate_via(gate_x)
        d.vwire(cell, "m3", gate_x, gate_y, track[net], 0.4)
        d.via(cell, gate_x, track[net], "m2", "m3")
        fet.tie_to_m2()
        for source_x in (x + 1.9, x + diode_diffusion - 1.0):
            stub(d, cell, source_x, fet.source_y, fet.tie_y)
            d.via(cell, source_x, fet.tie_y, "m2", "m3")

    # sense resistors, each a chain of segments in series
    segment = SENSE_RES_L / SENSE_RES_SEGMENTS
    res_pitch = 3.5
    res_x0 = block_left - 2.0
    res_y = (track["out_p"] + track["amp_out"]) / 2
    heads = []
    for index in range(2 * SENSE_RES_SEGMENTS):
        resistor = d.pcell("res_poly", {"type": "sky130_fd_pr__res_high_po_1p41", "len": segment,
                                        "w": SENSE_RES_W, "gr": 0})
        x = res_x0 - res_pitch * index
        d.place(cell, resistor, x, res_y)
        box = resistor.dbbox()
        heads.append((x, res_y + box.top - 1.2, res_y + box.bottom + 1.2))
    for index in range(2 * SENSE_RES_SEGMENTS - 1):
        x, top, bottom = heads[index]
        x_next = heads[index + 1][0]
        # each chain alternates ends, and the two meet at the top (sense)
        at_top = index == SENSE_RES_SEGMENTS - 1 or (index % SENSE_RES_SEGMENTS) % 2 == 1
        y = top if at_top else bottom
        d.hwire(cell, "m1", x_next - 0.5, x + 0.5, y, 1.0)
    ends = {"out_p": heads[0], "sense": heads[SENSE_RES_SEGMENTS - 1], "out_n": heads[-1]}
    for net, (x, top, bottom) in ends.items():
        d.via(cell, x, top, "m1", "m3")
        d.vwire(cell, "m3", x, top, track[net], 0.5)
        d.via(cell, x, track[net], "m2", "m3")
    res_left = heads[-1][0] - 3.0

    # bypass caps, top plate to each output, bottom plate to sense
    cap_x = res_left - BYPASS_CAP - 3.0
    placements = {"out_n": track["amp_out"] + 4.0, "out_p": track["out_p"] - 4.0 - BYPASS_CAP}
    for net, y in placements.items():
        cap = d.pcell("mim_cap", {"type": "sky130_fd_pr__model__cap_mim", "w": BYPASS_CAP, "l": BYPASS_CAP})
        d.place(cell, cap, cap_x, y)
        top_x = cap_x + BYPASS_CAP / 2
        plate_y = y + BYPASS_CAP / 2
        d.vwire(cell, "m4", top_x, plate_y, track[net], 0.6)
        d.via(cell, top_x, track[net], "m2", "m4")
        strip_x = cap_x + BYPASS_CAP + 1.4
        d.vwire(cell, "m4", strip_x, plate_y, track["sense"], 0.48)
        d.via(cell, strip_x, track["sense"], "m2", "m4")
    left = cap_x - 2.0

    # channel tracks
    for net, y in track.items():
        start = left if net in ("out_p", "out_n", "sense") else block_left
        d.hwire(cell, "m2", start, 0.0 if net in ("out_p", "out_n") else -5.0, y, BUS_H)
    track["vss"] = vss_y
    track["bias_x"] = bias_x
    return cell, track


def guard_ring(drawing, cell, box, implant):
    left, bottom, right, top = box
    ring = drawing.pcell("guard_ring_gen", {"in_w": right - left, "in_l": top - bottom, "grw": 0.5,
                                            "con_lev": "metal1", "implant_type": implant})
    drawing.place(cell, ring, left, bottom)
    if implant == "nsdm":
        well = 0.5 + 0.4
        cell.shapes(drawing.layout.layer(64, 20)).insert(
            drawing.db.DBox(left - well, bottom - well, right + well, top + well))


def draw_tail_bias(drawing, top):
    """The replica PMOS pair, the tail stack and the tail diode, below the bottom buses.

    The pair is two rows, each one PCell with as many fingers as one device, its gates all
    on replica and its drain strips alternating between replica (xrep_diode) and tail_out
    (xrep_copy), the order swapped in the second row for a common centroid.
    """
    d = drawing
    finger = COPY_W / COPY_NF
    diffusion = COPY_NF * (COPY_L + 0.3) + 0.3
    left = -diffusion / 2
    straps = {"vdd": 0.8, "replica": finger / 2, "tail_out": finger - 0.8}
    rows = []
    for row in range(2):
        y = COPY_Y - COPY_ROW_PITCH * row
        fet = Fet(d, top, PFET, COPY_W, COPY_L, COPY_NF, left, y, gate_top=True, straps=False)
        drains = fet.strips[1::2]
        diode, copy = (drains[0::2], drains[1::2]) if row == 0 else (drains[1::2], drains[0::2])
        fet.strap(fet.strips[0::2], y + straps["vdd"])
        fet.strap(diode, y + straps["replica"])
        fet.strap(copy, y + straps["tail_out"])
        fet.tie_to_m2()
        rows.append(fet)
    ring = (left - 1.5, rows[1].ring[1] - 0.9, -left + 1.5, rows[0].ring[3] + 0.9)
    guard_ring(d, top, ring, "nsdm")

    # replica down the centre line, tail_out and vdd on source strips to the left
    replica_x, tail_out_x, vdd_x = 0.0, rows[0].strips[4], rows[0].strips[2]
    d.vwire(top, "m3", replica_x, REPLICA_Y, rows[1].y + straps["replica"], 0.5)
    d.vwire(top, "m3", tail_out_x, TAIL_OUT_Y, rows[1].y + straps["tail_out"], 0.5)
    d.vwire(top, "m3", vdd_x, VDD_LOW_Y, rows[1].y + straps["vdd"], 0.5)
    d.via(top, replica_x, REPLICA_Y, "m2", "m3")
    d.via(top, tail_out_x, TAIL_OUT_Y, "m2", "m3")
    d.via(top, vdd_x, VDD_LOW_Y, "m2", "m3")
    d.via(top, vdd_x, ring[3] + 0.25, "m1", "m3")
    for fet in rows:
        fet.gate_via(replica_x)
        d.via(top, replica_x, fet.y + straps["replica"], "m2", "m3")
        d.via(top, tail_out_x, fet.y + straps["tail_out"], "m2", "m3")
        d.via(top, vdd_x, fet.y + straps["vdd"], "m2", "m3")
        d.via(top, vdd_x, fet.tie_y, "m2", "m3")

    # tail stack beside the pair, tail diode beyond it, tail_level on one strap across both
    stack = Fet(d, top, NFET, STACK_W, CMFB_L, STACK_NF, STACK_X, BIAS_Y, gate_top=True)
    diode = Fet(d, top, NFET, TAIL_DIODE_W, CMFB_L, TAIL_DIODE_NF, TAIL_DIODE_X, BIAS_Y,
                gate_top=True, source_upper=True)
    d.hwire(top, "m2", diode.strips[0], stack.strips[-1], stack.source_y, 0.4)
    stack_drain_x = stack.strips[-1] + 0.6
    stack.extend_strap(stack.drain_y, stack_drain_x)
    stub(d, top, stack_drain_x, stack.drain_y, TAIL_OUT_Y + BUS_H / 2)
    d.via(top, stack_drain_x, TAIL_OUT_Y, "m2", "m3")
    d.hwire(top, "m2", stack_drain_x, tail_out_x, TAIL_OUT_Y, BUS_H)
    for fet, net_y in ((stack, VCM_Y), (diode, TAIL_GATE_Y)):
        gate_x = (fet.strips[0] + fet.strips[-1]) / 2
        gate_y = fet.gate_via(gate_x)
        d.vwire(top, "m3", gate_x, gate_y, net_y, 0.5)
        d.via(top, gate_x, net_y, "m2", "m3")
    source_x = diode.strips[0]
    stub(d, top, source_x, diode.source_y, diode.tie_y)
    d.via(top, source_x, diode.tie_y, "m1", "m3")
    if abs(diode.tie_y - stack.tie_y) > 1e-6:
        fail("the tail stack and the tail diode need the same finger width to share a vss rail")
    d.hwire(top, "m1", VSS_DROP_X - 0.25, stack.ring[2] - 0.1, diode.tie_y, 0.29)
    d.label(top, "m2", "tail_out", (stack_drain_x + tail_out_x) / 2, TAIL_OUT_Y)
    return diode.tie_y, vdd_x


def build(db):
    drawing = Drawing(db)
    top = drawing.layout.create_cell("lahm_core")
    d = drawing

    mixer, mixer_taps = draw_mixer_half(d)
    loads, load_taps = draw_load_half(d)
    filters, filter_taps = draw_filter_half(d)
    for half in (mixer, loads, filters):
        d.place(top, half, 0.0, 0.0)
        d.place(top, half, 0.0, 0.0, mirror=True)

    # a guard ring round each array, the pmos one in its own well and tied to vdd
    array_edge = SLOT_PITCH * len(MIXER_SLOTS)
    guard_ring(d, top, (-array_edge - 0.2, -2.4, array_edge + 0.2, 4.35), "psdm")
    load_ring = (-32.8, 12.0, 32.8, 21.1)
    guard_ring(d, top, load_ring, "nsdm")

    # mixing array buses and pins
    for drain_x, source_x, gate_x, replica_x, (gate, drain), fet in mixer_taps:
        for x, gate_net in ((gate_x, gate), (-gate_x, MIRROR_GATE[gate])):
            d.label(top, "m3", gate_net, x, GATE_PIN_Y + 0.3)
        for x in (drain_x, -drain_x):
            d.via(top, x, DRAIN_BUS_Y[drain], "m2", "m3")
        for x in (source_x, -source_x):
            d.via(top, x, SRC_Y, "m2", "m3")
        for x in (replica_x, -replica_x):
            d.via(top, x, REPLICA_Y, "m2", "m3")
    d.hwire(top, "m2", -array_edge, array_edge, SRC_Y, BUS_H)
    d.hwire(top, "m2", -array_edge, array_edge, REPLICA_Y, BUS_H)
    d.label(top, "m2", "src", 0.0, SRC_Y)

    # vss rail on the ring ties of the mixing array
    vss_y = mixer_taps[0][5].tie_y
    d.hwire(top, "m1", -CMFB_X + 2.0, CMFB_X - 2.0, vss_y, 0.29)
    d.label(top, "m1", "vss", 0.0, vss_y, size=0.29)

    # loads
    for drain_x, gate_x, (gate, drain), fet in load_taps:
        for x, net in ((drain_x, drain), (-drain_x, LOAD_MIRROR[drain])):
            d.via(top, x, DRAIN_BUS_Y[net], "m2", "m3")
        for x in (gate_x, -gate_x):
            d.via(top, x, PGATE_Y[gate], "m2", "m3")
    vdd_y = load_taps[0][3].tie_y
    for net, y in PGATE_Y.items():
        span = max(abs(t[1]) for t in load_taps if t[2][0] == net)
        d.hwire(top, "m2", -span - 0.5, span + 0.5, y, BUS_H)
        d.label(top, "m2", net, 0.0, y)

    # drain buses, the i pair runs out to the left cmfb and the q pair to the right
    far = -min(tap[0] for tap in mixer_taps) + 0.5
    for net, y in DRAIN_BUS_Y.items():
        if net in ("mix_ip", "mix_in"):
            d.hwire(top, "m2", -CMFB_X, far, y, BUS_H)
        else:
            d.hwire(top, "m2", -far, CMFB_X - 4.0 + 1.5 * (net == "mix_qn"), y, BUS_H)
        d.label(top, "m2", net, -34.0 if net in ("mix_ip", "mix_in") else 34.0, y)
    for source, target, x in (("mix_qp", "mix_ip", CMFB_X - 4.0), ("mix_qn", "mix_in", CMFB_X - 2.5)):
        d.vwire(top, "m3", x, DRAIN_BUS_Y[source], DRAIN_BUS_Y[target], 0.5)
        d.via(top, x, DRAIN_BUS_Y[source], "m2", "m3")
        d.via(top, x, DRAIN_BUS_Y[target], "m2", "m3")
        d.hwire(top, "m2", x, CMFB_X, DRAIN_BUS_Y[target], BUS_H)

    # output filter caps
    for cap_x, net in filter_taps:
        for x, target in ((cap_x, net), (-cap_x, LOAD_MIRROR[net])):
            line_x = x + (1.0 if x < 0 else -1.0) * 3.0
            d.vwire(top, "m4", line_x, DRAIN_BUS_Y[target], FILTER_Y + FILTER_CAP / 2, 0.6)
            d.via(top, line_x, DRAIN_BUS_Y[target], "m2", "m4")
    filter_rail = FILTER_Y + FILTER_CAP + 2.0
    rail_edge = CMFB_X - 1.0
    d.hwire(top, "m4", -rail_edge, rail_edge, filter_rail, 1.0)
    for x in (-rail_edge, rail_edge):
        d.vwire(top, "m4", x, vss_y, filter_rail, 1.0)
        d.via(top, x, vss_y, "m1", "m4")

    # cmfb blocks, q mirrored
    cmfb, track = draw_cmfb(d)
    d.hwire(top, "m1", -CMFB_X, CMFB_X, vss_y, 0.5)
    for x in (-CMFB_X + 0.25, CMFB_X - 0.25):
        d.vwire(top, "m1", x, vss_y, track["vss"], 0.5)
    d.place(top, cmfb, -CMFB_X, 0.0)
    d.place(top, cmfb, CMFB_X, 0.0, mirror=True)
    d.label(top, "m2", "cmfb_out_i", -CMFB_X - 6.0, track["amp_out"])
    d.label(top, "m2", "cmfb_out_q", CMFB_X + 6.0, track["amp_out"])

    # bottom buses shared by both blocks
    outer = CMFB_X - track["bias_x"] + 1.0
    for net, y in (("vcm_ref", VCM_Y), ("tail_gate", TAIL_GATE_Y)):
        d.hwire(top, "m2", -outer, outer, y, BUS_H)
        d.label(top, "m2", net, 0.0, y)

    # vdd bus over the pfet ring ties
    vdd_edge = CMFB_X + 32.0
    d.hwire(top, "m2", -vdd_edge, vdd_edge, vdd_y, 0.6)
    for x in (load_ring[0] - 0.25, load_ring[2] + 0.25):
        d.box(top, "via1", x - 0.075, vdd_y - 0.075, x + 0.075, vdd_y + 0.075)
    d.label(top, "m2", "vdd", 0.0, vdd_y)

    # tail bias copy, with vdd and vss brought down beside the mixing array
    bias_vss_y, bias_vdd_x = draw_tail_bias(d, top)
    d.vwire(top, "m3", VSS_DROP_X, vss_y, bias_vss_y, 0.5)
    d.via(top, VSS_DROP_X, vss_y, "m1", "m3")
    d.via(top, VSS_DROP_X, bias_vss_y, "m1", "m3")
    d.vwire(top, "m3", VDD_DROP_X, vdd_y, VDD_LOW_Y, 0.5)
    d.via(top, VDD_DROP_X, vdd_y, "m2", "m3")
    d.via(top, VDD_DROP_X, VDD_LOW_Y, "m2", "m3")
    d.hwire(top, "m2", VDD_DROP_X, bias_vdd_x, VDD_LOW_Y, BUS_H)
    return drawing, top


def main(argv):
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        fail("usage: lahm_core.py OUTPUT.gds")
    output = argv[1]
    try:
        import klayout.db as db
    except ImportError:
        fail("the klayout Python module is missing")
    load_pcells()
    drawing, top = build(db)
    folder = os.path.dirname(output)
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
        drawing.layout.write(output)
    except (OSError, RuntimeError) as error:
        fail(f"cannot write {output}: {error}")
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
