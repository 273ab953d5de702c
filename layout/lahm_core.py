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
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16
METALS = ["m1", "m2", "m3", "m4"]
CUTS = {"m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}
PAD = {"m1": 0.32, "m2": 0.4, "m3": 0.5, "m4": 0.5}

# the PCell guard ring: its outer edge beyond the diffusion, and its width
RING_INSET, RING_WIDTH = 0.615, 0.17

# npc beyond a poly contact (licon.15); the PCells' own reaches 0.09 um on a pad's long sides
NPC_ENCLOSURE = 0.1

# mixing array: two rows about the gate channel at y = 0, each device split in halves
# placed as a cross-quad, so device a of a pair sits top left and bottom right
# i pairs at the two end slots and q pairs in the middle two, so that the two pairs of a
# channel see alike neighbours and their gates take the same phase-weighted load
PAIRS = [("gate0", "gate4", "mix_ip"), ("gate1", "gate5", "mix_qp"),
         ("gate3", "gate7", "mix_qn"), ("gate2", "gate6", "mix_in")]
HALF_NF = MIXER_NF // 2
MIX_GAP, MIX_PITCH, AXIS_DUMMY_STEP = 0.5, 8.0, 5.83
ROW_Y = 7.0
RING_Y = ROW_Y + 4.4
TRACK_PITCH = 1.3
ARRAY_EDGE = 43.7
PIN_X = 45.4

# buses above the top row, a vss shield beside each drain; the bottom row's are their mirror image
BUS_H = 0.6
SRC_Y, SRC_H, SRC_AXIS_W = 13.0, 2.0, 2.0
DRAIN_Y = {"mix_ip": 15.2, "mix_qp": 16.7, "mix_in": 18.2, "mix_qn": 19.7}
SHIELD_Y = [14.45, 15.95, 17.45, 18.95, 20.45]
REPLICA_Y = 21.2
JOIN_X = {"mix_ip": -1.5, "mix_in": 1.5, "mix_qp": -2.5, "mix_qn": 2.5}
BIAS_VSS_X = 0.8

# loads, split like the mixing devices but on one row: each load's halves at +-x
LOAD_SLOTS = ["mix_ip", "mix_qp", "mix_in", "mix_qn"]
LOAD_GATE = {"mix_ip": "pgate_i", "mix_in": "pgate_i", "mix_qp": "pgate_q", "mix_qn": "pgate_q"}
LOAD_Y, LOAD_X0, LOAD_PITCH = 23.9, 2.0, 10.0
PGATE_Y = {"pgate_i": 7.8, "pgate_q": 9.0}
VDD_Y, VDD_H = 12.0, 4.0
CMFB_VDD_Y = 15.5
VCM_Y, TAIL_GATE_Y = 17.0, 18.2
BIAS_Y = 21.0

# output filter: each mim split in two, one row below the bottom buses
FILTER_TOP = -22.7
FILTER_SLOTS = ["mix_ip", "mix_qp", "mix_in", "mix_qn"]

# cmfb blocks beside the loads, i left and q right
CMFB_X = 57.0
CMFB_Y = DRAIN_Y["mix_ip"] - 5.5
PFET_Y = 13.5
CMFB_VCM_Y, CMFB_TAIL_GATE_Y = -8.2, -9.4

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
        self.cover_gate_contacts(device)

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

    def cover_gate_contacts(self, device):
        """NPC over each gate contact pad, NPC_ENCLOSURE beyond its contacts on every side.

        Each box holds the PCell's own NPC of that pad and grows only along the pad, so in
        the drawn core NPC shapes stay at least 0.43 um apart (npc.2: 0.27) and 0.18 um
        from any channel (npc.4: 0.09).
        """
        d = self.drawing
        db = d.db

        def region(name):
            return db.Region(device.begin_shapes_rec(d.index[name]))

        contacts = region("licon") & region("poly")
        margin = round(NPC_ENCLOSURE / d.layout.dbu)
        pads = list(region("npc").each())
        if not pads:
            fail("the PCell drew no NPC over its gate contacts")
        for pad in pads:
            inside = contacts.interacting(db.Region(pad))
            if inside.is_empty():
                fail("a PCell NPC pad holds no gate contact")
            box = (pad.bbox() + inside.bbox().enlarged(margin, margin)).to_dtype(d.layout.dbu)
            d.box(self.cell, "npc", box.left + self.x, box.bottom + self.y, box.right + self.x, box.top + self.y)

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


def mixer_slots():
    """Diffusion x of each half-device in the right half, pairs from the axis out, then the end dummy."""
    return [MIX_GAP + RING_INSET + AXIS_DUMMY_STEP + MIX_PITCH * slot for slot in range(len(PAIRS) + 1)]


def track_y(slot):
    """Gate track height of pair slot's device a; device b's is its mirror image."""
    return TRACK_PITCH * (len(PAIRS) - 1 - slot) + TRACK_PITCH / 2


def draw_mixer_row(drawing, live_replicas):
    """Right half of one mixing row, drawn as the top row: gates down, straps up to the buses.

    Each slot holds one half-device with a replica finger on its outer side. The replicas
    are live in the top row only; the bottom row keeps them as dummies so that both rows
    are drawn alike.
    """
    d = drawing
    half = d.layout.create_cell("mixer_top" if live_replicas else "mixer_bottom")
    replica_step = HALF_NF * 0.8 + 0.3 + 2 * RING_INSET - RING_WIDTH
    Fet(d, half, NFET, MIXER_W / 2, MIXER_L, HALF_NF, MIX_GAP + RING_INSET, 0.0).tie_off()
    slots = []
    for slot, x in enumerate(mixer_slots()):
        fet = Fet(d, half, NFET, MIXER_W / 2, MIXER_L, HALF_NF, x, 0.0)
        if slot == len(PAIRS):
            fet.tie_off()
            slots.append((x, fet, None))
            continue
        drain = PAIRS[slot][2]
        source_x, drain_x = x + 0.55, x + 2.95
        stub(d, half, source_x, fet.source_y, SRC_Y - ROW_Y)
        d.via(half, source_x, SRC_Y - ROW_Y, "m2", "m3")
        stub(d, half, drain_x, fet.drain_y, DRAIN_Y[drain] - ROW_Y)
        d.via(half, drain_x, DRAIN_Y[drain] - ROW_Y, "m2", "m3")

        replica = Fet(d, half, NFET, REPLICA_W, MIXER_L, 1, x + replica_step, 0.0, straps=False)
        if live_replicas:
            drain_strip, source_strip = replica.strips
            d.box(half, "m1", fet.gate[2] - 0.1, replica.gate[1], replica.gate[2], replica.gate[3])
            d.vwire(half, "m1", source_strip, REPLICA_W / 2, replica.tie_y, 0.23)
            replica.strap([drain_strip], replica.drain_y)
            stub(d, half, drain_strip, replica.drain_y, REPLICA_Y - ROW_Y)
            d.via(half, drain_strip, REPLICA_Y - ROW_Y, "m2", "m3")
        else:
            replica.tie_off()
        slots.append((x, fet, replica))
    return half, slots


def draw_mixer(drawing, top):
    d = drawing
    row_top, slots = draw_mixer_row(d, True)
    row_bottom, _ = draw_mixer_row(d, False)
    db = d.db
    for cell, y, flip in ((row_top, ROW_Y, 1), (row_bottom, -ROW_Y, -1)):
        for mirror_x in (False, True):
            if flip == 1:
                code = db.DTrans.M90 if mirror_x else db.DTrans.R0
            else:
                code = db.DTrans.R180 if mirror_x else db.DTrans.M0
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, db.DVector(0.0, y))))

    # gate channel: every track spans the array, vss shields between tracks
    fet = slots[0][1]
    plate_y = ROW_Y + (fet.gate[1] + fet.gate[3]) / 2
    ring_x = ARRAY_EDGE + 0.25
    for index in range(len(PAIRS) + 1):
        y = TRACK_PITCH * index
        for sign in ((1,) if index == 0 else (1, -1)):
            d.hwire(top, "m2", -PIN_X - 0.6, PIN_X + 0.6, sign * y, 0.3)
            for x in (-ring_x, ring_x):
                d.via(top, x, sign * y, "m1", "m2")
    for slot, (gate_a, gate_b, drain) in enumerate(PAIRS):
        x = slots[slot][0]
        h = track_y(slot)
        for net, y in ((gate_a, h), (gate_b, -h)):
            d.hwire(top, "m2", -PIN_X, PIN_X, y, 0.4)
            for pin_x in (-PIN_X, PIN_X):
                d.via(top, pin_x, y, "m2", "m3")
                d.label(top, "m3", net, pin_x, y)

        # left: a down from the top row, b up from the bottom row, on one line
        # right: b down and a up across the whole channel, side by side
        left_x = -(x + 1.75)
        drops = ((left_x, plate_y, h), (left_x, -plate_y, -h),
                 (x + 1.0, plate_y, -h), (x + 2.5, -plate_y, h))
        for drop_x, start, end in drops:
            d.via(top, drop_x, start, "m1", "m3")
            d.vwire(top, "m3", drop_x, start, end, 0.4)
            d.via(top, drop_x, end, "m2", "m3")

        # grounded lines beside every drop, between the two long ones, so that no pair
        # couples more to its partner or to vss than another pair does, whatever the depth
        # of its tracks
        tie_y = h + 1.5 * TRACK_PITCH if h + 1.5 * TRACK_PITCH < len(PAIRS) * TRACK_PITCH else h - 1.5 * TRACK_PITCH
        for shield_x in (x + 1.75, -(x + 2.5)):
            d.vwire(top, "m3", shield_x, -ROW_Y + 1.2, ROW_Y - 1.2, 0.3)
            d.via(top, shield_x, tie_y, "m2", "m3")

    # vss: row ties, the array's ring, shields
    tie_y = ROW_Y + fet.tie_y
    for y in (tie_y, -tie_y):
        d.hwire(top, "m1", -ring_x, ring_x, y, 0.29)
    guard_ring(d, top, (-ARRAY_EDGE, -RING_Y, ARRAY_EDGE, RING_Y), "psdm")
    d.label(top, "m1", "vss", 0.0, tie_y, size=0.29)
    return slots
def draw_buses(drawing, top, slots):
    """Source and drain buses above and below the array, joined on the axis.

    src is a metal2 bus under a metal4 strap on each side, fed from the pin at the
    centre of the array by a metal4 strap along the axis.
    """
    d = drawing
    span = ARRAY_EDGE - 0.6
    ring_x = ARRAY_EDGE + 0.25
    for sign in (1, -1):
        y = sign * SRC_Y
        d.hwire(top, "m2", -span, span, y, SRC_H)
        d.hwire(top, "m4", -span, span, y, SRC_H)
        feeds = [0.0] + [x - 0.8 for x, fet, replica in slots[1:]]
        for x in feeds:
            for feed_x in {x, -x}:
                for offset in (-0.5, 0.5):
                    d.via(top, feed_x, y + offset, "m2", "m4")
        for net, bus_y in DRAIN_Y.items():
            d.hwire(top, "m2", -span, span, sign * bus_y, BUS_H)
            join_x = JOIN_X[net]
            d.via(top, join_x, sign * bus_y, "m2", "m3")
            if sign > 0:
                d.label(top, "m2", net, -30.0, bus_y)
        for shield_y in SHIELD_Y:
            d.hwire(top, "m2", -ring_x, ring_x, sign * shield_y, 0.3)
            for x in (-ring_x, ring_x):
                d.via(top, x, sign * shield_y, "m1", "m2")
        for x in (-ring_x, ring_x):
            d.vwire(top, "m1", x, sign * RING_Y, sign * (SHIELD_Y[-1] + 0.3), 0.4)
    d.vwire(top, "m4", 0.0, -SRC_Y, SRC_Y, SRC_AXIS_W)
    d.label(top, "m4", "src", 0.0, 0.0)
    for net, x in JOIN_X.items():
        d.vwire(top, "m3", x, -DRAIN_Y[net], DRAIN_Y[net], 0.4)

    # a quiet line below the bottom buses stands for the replica bus above them
    d.hwire(top, "m2", -span, span, REPLICA_Y, BUS_H)
    d.hwire(top, "m2", -ring_x, ring_x, -REPLICA_Y, BUS_H)
    for x in (-ring_x, ring_x):
        d.vwire(top, "m1", x, -REPLICA_Y, -(SHIELD_Y[-1] + 0.3), 0.4)
        d.via(top, x, -REPLICA_Y, "m1", "m2")
def clear_x(start, stop, taken, clearance=1.0):
    x = start
    while x <= stop:
        if all(abs(x - other) >= clearance for other in taken):
            return x
        x += 0.05
    fail(f"no free track between {start:.2f} and {stop:.2f}")


def draw_loads(drawing, top, mixer_stubs):
    """PMOS loads on one row, each load's halves mirror images about the axis."""
    d = drawing
    half = d.layout.create_cell("load_half")
    diffusion = LOAD_NF // 2 * 0.8 + 0.3
    taken = mixer_stubs
    gates = []
    for slot in range(len(LOAD_SLOTS) + 1):
        x = LOAD_X0 + LOAD_PITCH * slot
        fet = Fet(d, half, PFET, LOAD_W / 2, LOAD_L, LOAD_NF // 2, x, 0.0, gate_top=True, source_upper=True)
        fet.tie_to_m2()
        if slot == len(LOAD_SLOTS):
            fet.tie_off()
            stub(d, half, x + 2.0, fet.tie_y, VDD_Y)
            d.via(half, x + 2.0, VDD_Y, "m3", "m4")
            edge = x + diffusion + 1.5
            continue
        net = LOAD_SLOTS[slot]
        drain_x = clear_x(x + 2.6, x + diffusion - 0.3, taken)
        stub(d, half, drain_x, fet.drain_y, DRAIN_Y[net] - LOAD_Y)
        d.via(half, drain_x, DRAIN_Y[net] - LOAD_Y, "m2", "m3")
        gate_x = x + 1.0
        gate_y = fet.gate_via(gate_x)
        pgate = LOAD_GATE[net]
        d.vwire(half, "m3", gate_x, gate_y, PGATE_Y[pgate], 0.5)
        d.via(half, gate_x, PGATE_Y[pgate], "m2", "m3")
        for source_x in (x + 2.2, x + diffusion - 1.0):
            stub(d, half, source_x, fet.source_y, VDD_Y)
            d.via(half, source_x, fet.tie_y, "m2", "m3")
            d.via(half, source_x, VDD_Y, "m3", "m4")
        gates.append(gate_x)
    tie_y = fet.tie_y

    d.place(top, half, 0.0, LOAD_Y)
    d.place(top, half, 0.0, LOAD_Y, mirror=True)
    ring = (-edge, LOAD_Y - 1.6, edge, LOAD_Y + tie_y + 1.0)
    guard_ring(d, top, ring, "nsdm")

    for net, y in PGATE_Y.items():
        d.hwire(top, "m2", -gates[-1] - 0.5, gates[-1] + 0.5, LOAD_Y + y, BUS_H)
        d.label(top, "m2", net, 0.0, LOAD_Y + y)
    d.hwire(top, "m2", -edge - 0.25, edge + 0.25, LOAD_Y + tie_y, 0.6)
    for x in (-edge - 0.25, edge + 0.25):
        d.via(top, x, LOAD_Y + tie_y, "m1", "m2")
    d.hwire(top, "m4", -edge, edge, LOAD_Y + VDD_Y, VDD_H)
    for sign in (-1, 1):
        d.hwire(top, "m3", sign * 1.5, sign * edge, LOAD_Y + VDD_Y, VDD_H)
    d.label(top, "m4", "vdd", 0.0, LOAD_Y + VDD_Y)
    return edge


def draw_filters(drawing, top, taken):
    """Output filter mims, each split in two halves mirrored about the axis, end dummies shorted."""
    d = drawing
    width, length = FILTER_CAP / 2, FILTER_CAP
    pitch = width + 3.2
    bottom = FILTER_TOP - length
    rail_y = bottom - 1.5
    for slot in range(len(FILTER_SLOTS) + 1):
        cap = d.pcell("mim_cap", {"type": "sky130_fd_pr__model__cap_mim", "w": width, "l": length})
        x = 1.5 + pitch * slot
        for sign in (1, -1):
            d.place(top, cap, sign * x, bottom, mirror=sign < 0)
            strip_x = sign * (x + width + 1.4)
            d.vwire(top, "m4", strip_x, rail_y, bottom + 0.5, 0.48)
            plate_x = sign * (x + width / 2)
            if slot == len(FILTER_SLOTS):
                d.hwire(top, "m4", min(plate_x, strip_x), max(plate_x, strip_x), bottom + length / 2, 0.6)
                continue
            net = FILTER_SLOTS[slot]
            line_x = sign * clear_x(abs(plate_x) - 2.0, abs(plate_x) + 2.0, taken)
            d.vwire(top, "m4", line_x, bottom + length / 2, -DRAIN_Y[net], 0.6)
            d.via(top, line_x, -DRAIN_Y[net], "m2", "m4")
    edge = 1.5 + pitch * len(FILTER_SLOTS) + width + 2.0
    d.hwire(top, "m4", -edge, edge, rail_y, 1.0)
    return edge, rail_y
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
    vcm_gates = []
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
            d.vwire(cell, "m3", gate_x, gate_y, CMFB_VCM_Y, 0.4)
            d.via(cell, gate_x, CMFB_VCM_Y, "m2", "m3")
            vcm_gates.append(gate_x)
    pair_drains = [-4.0 - pair_pitch * index + quarter_diffusion + 0.7 for index in range(1, len(pair_nets) + 1)]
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
    d.vwire(cell, "m3", bias_x, gate_y, CMFB_TAIL_GATE_Y, 0.5)
    d.via(cell, bias_x, CMFB_TAIL_GATE_Y, "m2", "m3")
    block_left = tail_x - 2.0
    d.hwire(cell, "m1", block_left, 0.5, vss_y, 0.29)

    # diode loads, abba quarters with a dummy at each end, gate joined to drain on the track
    quarter_nf = CMFB_DIODE_NF // 2
    diode_left = 0.0
    x = -5.0
    for net in (None, "mirror", "amp_out", "amp_out", "mirror", None):
        nf = quarter_nf if net else 2
        diffusion = nf * 0.8 + 0.3
        x -= diffusion + (0.0 if x == -5.0 else 3.5)
        fet = Fet(d, cell, PFET, CMFB_DIODE_W / CMFB_DIODE_NF * nf, CMFB_L, nf, x, PFET_Y,
                  gate_top=True, source_upper=True)
        fet.tie_to_m2()
        diode_left = min(diode_left, fet.ring[0])
        if net is None:
            fet.tie_off()
        else:
            gate_x = clear_x(x + 0.6, x + diffusion - 0.6, pair_drains)
            drain_x = clear_x(x + 0.6, x + diffusion - 0.6, pair_drains + [gate_x])
            stub(d, cell, drain_x, fet.drain_y, track[net])
            d.via(cell, drain_x, track[net], "m2", "m3")
            gate_y = fet.gate_via(gate_x)
            d.vwire(cell, "m3", gate_x, gate_y, track[net], 0.4)
            d.via(cell, gate_x, track[net], "m2", "m3")
            for source_x in (x + 1.9, x + diffusion - 1.0):
                stub(d, cell, source_x, fet.source_y, fet.tie_y)
                d.via(cell, source_x, fet.tie_y, "m2", "m3")
            pfet_tie = fet.tie_y

    # sense resistors, segments interleaved abbaabba with a shorted dummy at each end;
    # out_p runs 0-3-4-7 and out_n 1-2-5-6, and both chains end at sense below 6 and 7
    if SENSE_RES_SEGMENTS != 4:
        fail("the sense resistor interleave is drawn for four segments a resistor")
    segment = SENSE_RES_L / SENSE_RES_SEGMENTS
    res_pitch = 3.5
    res_x0 = block_left - 3.0
    res_y = (track["out_p"] + track["amp_out"]) / 2
    heads = []
    for index in range(2 * SENSE_RES_SEGMENTS + 2):
        resistor = d.pcell("res_poly", {"type": "sky130_fd_pr__res_high_po_1p41", "len": segment,
                                        "w": SENSE_RES_W, "gr": 0})
        x = res_x0 - res_pitch * index
        d.place(cell, resistor, x, res_y)
        box = resistor.dbbox()
        heads.append((x, res_y + box.top - 1.2, res_y + box.bottom + 1.2))
    # dummies tied to the ring, since a floating pair of nets leaves the operating point singular
    for (x, top, bottom), ring_x in ((heads[0], heads[0][0] + 1.75), (heads[-1], heads[-1][0] - 1.75)):
        d.vwire(cell, "m1", x, bottom, top, 0.5)
        d.hwire(cell, "m1", min(x, ring_x), max(x, ring_x), (top + bottom) / 2, 0.5)
    live = heads[1:-1]
    joins = [(0, 3, 1, "m2"), (1, 2, 1, "m1"), (4, 7, 1, "m2"), (5, 6, 1, "m1"),
             (3, 4, 2, "m1"), (2, 5, 2, "m2"), (6, 7, 2, "m1")]
    for first, second, end, metal in joins:
        right, left = live[first], live[second]
        y = right[end]
        if metal == "m1":
            d.hwire(cell, "m1", left[0] - 0.5, right[0] + 0.5, y, 1.0)
        else:
            d.via(cell, right[0], y, "m1", "m2")
            d.via(cell, left[0], y, "m1", "m2")
            d.hwire(cell, "m2", left[0], right[0], y, 0.6)
    ends = {"out_p": live[0], "out_n": live[1], "sense": live[7]}
    for net, (x, top, bottom) in ends.items():
        d.via(cell, x, bottom, "m1", "m3")
        d.vwire(cell, "m3", x, bottom, track[net], 0.5)
        d.via(cell, x, track[net], "m2", "m3")
    ring_right = heads[0][0] + 1.5
    guard_ring(d, cell, (heads[-1][0] - 1.5, res_y + box.bottom - 0.7, ring_right, res_y + box.top + 0.7), "psdm")
    d.hwire(cell, "m1", ring_right + 0.25, block_left, vss_y, 0.29)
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
    track["pair_x"] = min(vcm_gates) - 0.3
    track["pfet_tie"] = pfet_tie
    track["diode_x"] = diode_left + 0.3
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


def draw_bias(drawing, top):
    """Replica PMOS pair, tail stack and tail diode, centred on the axis above the loads.

    The pair is two rows, each one PCell with as many fingers as one device, its gates all
    on replica and its drain strips alternating between replica (xrep_diode) and tail_out
    (xrep_copy), the order swapped in the second row. The tail stack is split in halves on
    both sides of the tail diode.
    """
    d = drawing
    base = LOAD_Y + BIAS_Y

    # tail stack halves and tail diode, tail_level on one lower strap across all three
    finger = STACK_W / STACK_NF
    diode_diffusion = TAIL_DIODE_NF * 0.8 + 0.3
    stack_nf = STACK_NF // 2
    stack_diffusion = stack_nf * 0.8 + 0.3
    step = 2 * RING_INSET - RING_WIDTH
    diode = Fet(d, top, NFET, TAIL_DIODE_W, CMFB_L, TAIL_DIODE_NF, -diode_diffusion / 2, base,
                gate_top=True, source_upper=True)
    stacks = []
    for sign in (-1, 1):
        x = diode_diffusion / 2 + step if sign > 0 else -diode_diffusion / 2 - step - stack_diffusion
        stacks.append(Fet(d, top, NFET, STACK_W / 2, CMFB_L, stack_nf, x, base, gate_top=True))
    d.hwire(top, "m2", stacks[0].strips[0] - 0.2, stacks[1].strips[-1] + 0.2, diode.drain_y, 0.4)
    d.hwire(top, "m1", stacks[0].ring[0] + 0.1, stacks[1].ring[2] - 0.1, diode.tie_y, 0.29)
    for sign in (-1, 1):
        gate_x = sign * 2.0
        gate_y = diode.gate_via(gate_x)
        d.vwire(top, "m3", gate_x, gate_y, LOAD_Y + TAIL_GATE_Y, 0.4)
        d.via(top, gate_x, LOAD_Y + TAIL_GATE_Y, "m2", "m3")
        x = sign * BIAS_VSS_X
        d.vwire(top, "m3", x, SHIELD_Y[-1], diode.source_y, 0.4)
        d.via(top, x, SHIELD_Y[-1], "m2", "m3")
        d.via(top, x, diode.tie_y, "m1", "m3")
        d.via(top, x, diode.source_y, "m2", "m3")
    stack_gates = []
    for stack in stacks:
        gate_x = (stack.strips[0] + stack.strips[-1]) / 2
        gate_y = stack.gate_via(gate_x)
        d.vwire(top, "m3", gate_x, gate_y, LOAD_Y + VCM_Y, 0.4)
        d.via(top, gate_x, LOAD_Y + VCM_Y, "m2", "m3")
        stack_gates.append(gate_x)
    ring = (stacks[0].ring[0] - 1.0, base - 2.4, stacks[1].ring[2] + 1.0, stacks[0].ring[3] + 1.0)
    guard_ring(d, top, ring, "psdm")

    # replica pair
    finger = COPY_W / COPY_NF
    diffusion = COPY_NF * (COPY_L + 0.3) + 0.3
    left = -diffusion / 2
    straps = {"vdd": 0.8, "replica": finger / 2, "tail_out": finger - 0.8}
    first_y = ring[3] + 4.5
    rows = []
    for row in range(2):
        y = first_y + (finger + 3.5) * row
        fet = Fet(d, top, PFET, COPY_W, COPY_L, COPY_NF, left, y, gate_top=True, straps=False)
        drains = fet.strips[1::2]
        diode_strips, copy_strips = (drains[0::2], drains[1::2]) if row == 0 else (drains[1::2], drains[0::2])
        fet.strap(fet.strips[0::2], y + straps["vdd"])
        fet.strap(diode_strips, y + straps["replica"])
        fet.strap(copy_strips, y + straps["tail_out"])
        fet.tie_to_m2()
        rows.append(fet)
    pair_ring = (left - 1.5, first_y - 1.6, -left + 1.5, rows[1].ring[3] + 0.9)
    guard_ring(d, top, pair_ring, "nsdm")
    top_y = pair_ring[3] + 0.5

    # replica up the axis from its bus, tail_out down to the stack, vdd on metal4 along the axis
    d.vwire(top, "m3", 0.0, REPLICA_Y, (rows[1].gate[1] + rows[1].gate[3]) / 2, 0.4)
    d.via(top, 0.0, REPLICA_Y, "m2", "m3")
    d.vwire(top, "m4", 0.0, LOAD_Y + VDD_Y, top_y, 2.0)
    for fet in rows:
        fet.gate_via(0.0)
        d.via(top, 0.0, fet.y + straps["replica"], "m2", "m3")
        for sign in (-1, 1):
            tail_x = sign * 6.2
            d.via(top, tail_x, fet.y + straps["tail_out"], "m2", "m3")
            for y in (fet.y + straps["vdd"], fet.tie_y):
                d.via(top, sign * 0.9, y, "m2", "m4")
    for sign, stack in zip((-1, 1), stacks):
        tail_x = sign * 6.2
        d.vwire(top, "m3", tail_x, stack.drain_y, rows[1].y + straps["tail_out"], 0.4)
        d.via(top, tail_x, stack.drain_y, "m2", "m3")
    d.via(top, -0.9, pair_ring[3] + 0.25, "m1", "m4")
    d.via(top, 0.9, pair_ring[3] + 0.25, "m1", "m4")
    d.label(top, "m2", "tail_out", 0.0, rows[0].y + straps["tail_out"])
    return stack_gates
def build(db):
    drawing = Drawing(db)
    top = drawing.layout.create_cell("lahm_core")
    d = drawing

    slots = draw_mixer(d, top)
    draw_buses(d, top, slots)
    mixer_stubs = [x + 2.95 for x, fet, replica in slots[:-1]] + [x + 4.71 for x, fet, replica in slots[:-1]]
    mixer_stubs += [abs(x) for x in JOIN_X.values()] + [BIAS_VSS_X, 0.0]
    load_edge = draw_loads(d, top, mixer_stubs)
    filter_edge, rail_y = draw_filters(d, top, mixer_stubs)
    d.vwire(top, "m4", 0.0, rail_y, -REPLICA_Y, 0.6)
    d.via(top, 0.0, -REPLICA_Y, "m2", "m4")
    draw_bias(d, top)

    # vdd: the loads' strap, the cmfb line and the bias copy meet on the axis only
    cmfb_vdd_y = LOAD_Y + CMFB_VDD_Y
    span = CMFB_X + 5.0
    d.hwire(top, "m4", -span, span, cmfb_vdd_y, 1.5)

    # bias lines to both cmfb blocks
    for net, y in (("vcm_ref", VCM_Y), ("tail_gate", TAIL_GATE_Y)):
        d.hwire(top, "m2", -(CMFB_X + 3.5), CMFB_X + 3.5, LOAD_Y + y, BUS_H)
        d.label(top, "m2", net, 0.0, LOAD_Y + y)

    # cmfb blocks, q mirrored
    cmfb, track = draw_cmfb(d)
    d.place(top, cmfb, -CMFB_X, CMFB_Y)
    d.place(top, cmfb, CMFB_X, CMFB_Y, mirror=True)
    for sign in (-1, 1):
        edge = sign * CMFB_X
        inner = sign * (CMFB_X - 0.5)
        d.hwire(top, "m1", inner, sign * (ARRAY_EDGE + 0.25), CMFB_Y + track["vss"], 0.29)
        for net, y, local_y, offset in (("vcm_ref", VCM_Y, CMFB_VCM_Y, 2.0),
                                        ("tail_gate", TAIL_GATE_Y, CMFB_TAIL_GATE_Y, 3.0)):
            x = edge + sign * offset
            far = edge - sign * (track["bias_x"] if net == "tail_gate" else track["pair_x"])
            d.hwire(top, "m2", min(x, far), max(x, far), CMFB_Y + local_y, BUS_H)
            d.vwire(top, "m3", x, CMFB_Y + local_y, LOAD_Y + y, 0.4)
            d.via(top, x, CMFB_Y + local_y, "m2", "m3")
            d.via(top, x, LOAD_Y + y, "m2", "m3")
        x = edge + sign * 4.0
        tie_y = CMFB_Y + track["pfet_tie"]
        d.hwire(top, "m2", x, edge - sign * track["diode_x"], tie_y, 0.6)
        d.vwire(top, "m3", x, tie_y, cmfb_vdd_y, 0.4)
        d.via(top, x, tie_y, "m2", "m3")
        d.via(top, x, cmfb_vdd_y, "m3", "m4")
    d.label(top, "m2", "cmfb_out_i", -CMFB_X - 6.0, CMFB_Y + track["amp_out"])
    d.label(top, "m2", "cmfb_out_q", CMFB_X + 6.0, CMFB_Y + track["amp_out"])

    # drain buses out to the cmfb blocks
    span = ARRAY_EDGE - 0.6
    out_p, out_n = CMFB_Y + track["out_p"], CMFB_Y + track["out_n"]
    for sign, positive, negative in ((-1, "mix_ip", "mix_in"), (1, "mix_qp", "mix_qn")):
        for net, target, jog in ((positive, out_p, 47.5), (negative, out_n, 49.0)):
            y = DRAIN_Y[net]
            if abs(y - target) < 1e-6:
                d.hwire(top, "m2", sign * span, sign * CMFB_X, y, BUS_H)
                continue
            d.hwire(top, "m2", sign * span, sign * (jog + 0.3), y, BUS_H)
            d.vwire(top, "m2", sign * jog, y, target, BUS_H)
            d.hwire(top, "m2", sign * (jog - 0.3), sign * CMFB_X, target, BUS_H)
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
