import argparse
import math
import os
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS_GDS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
}
LABELS = {"met3": (70, 5), "met4": (71, 5)}

# pin access points on each kit cell, all reached from below on met2
CELL_PINS = {
    "and2_1": (2.30, {"A": (0.30, 1.20), "B": (1.165, 1.20), "X": (2.09, 1.20)}),
    "nor2_1": (1.38, {"A": (1.12, 1.20), "B": (0.26, 1.20), "Y": (0.69, 1.20)}),
    "nor3_1": (1.84, {"A": (1.62, 0.80), "B": (0.785, 1.16), "C": (0.26, 1.16),
                      "Y": (1.23, 1.30)}),
    "nor3_2": (3.68, {"A": (0.55, 1.18), "B": (1.66, 1.18), "C": (2.67, 1.18), "Y": (3.365, 1.18)}),
    "buf_1": (1.38, {"A": (0.275, 1.17), "X": (1.205, 1.16)}),
    "and2b_1": (2.76, {"A_N": (0.295, 1.19), "B": (1.83, 1.80), "X": (2.5675, 1.18)}),
    "inv_1": (1.38, {"A": (0.47, 1.20), "Y": (0.935, 1.20)}),
    "inv_2": (1.38, {"A": (0.27, 1.20), "Y": (0.73, 1.20)}),
    "nand2_1": (1.38, {"A": (1.15, 1.20), "B": (0.215, 1.20), "Y": (0.685, 1.20)}),
    "tapvpwrvgnd_1": (0.46, {}),
}
CELL_HEIGHT = 2.72

TRACK_PITCH = 0.7
RISER_PITCH = 0.8
PIN_PITCH = 0.44

# c2's share of the branch node's wire, run on past the replica drains; about 0.15 fF a micron,
# a length that sets the constant part of the 50% boundary on the extracted quad (see the notes
# on the boundary shift and on the comparator offset after calibration)
REPLICA = 34.0


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(y0, y1))),
            (snap(max(x0, x1)), snap(max(y0, y1))),
            layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0],
                                  texttype=LABELS[layer][1]))

    def pad(self, x, y):
        # mcon and via1 stacked on li, landing for a met2 stub
        self.box("mcon", x, y, 0.17, 0.17)
        self.box("met1", x, y, 0.28, 0.32)
        self.box("via1", x, y, 0.15, 0.15)
        self.box("met2", x, y, 0.28, 0.32)

    def via1_pad(self, x, y):
        self.box("met1", x, y, 0.28, 0.32)
        self.box("via1", x, y, 0.15, 0.15)
        self.box("met2", x, y, 0.28, 0.32)

    def via2_pad(self, x, y):
        self.box("met2", x, y, 0.28, 0.37)
        self.box("via2", x, y, 0.2, 0.2)
        self.box("met3", x, y, 0.34, 0.34)

    def via3_pad(self, x, y):
        self.box("met3", x, y, 0.38, 0.34)
        self.box("via3", x, y, 0.2, 0.2)
        self.box("met4", x, y, 0.4, 0.4)


class Pin:
    def __init__(self, net, x, y, layer="met2"):
        self.net, self.x, self.y, self.layer = net, snap(x), snap(y), layer


# single-finger devices, sources left, drains right, gate contacts on top
class MosRow:
    JOG = 0.25

    def __init__(self, kind, bulk):
        self.kind, self.bulk = kind, bulk
        self.devices = []

    def mos(self, drain, gates, source, w, lengths, lvt=False, flip=False):
        if isinstance(gates, str):
            gates, lengths = [gates], [lengths]
        if flip:
            drain, source, gates, lengths = source, drain, gates[::-1], lengths[::-1]
        self.devices.append((drain, gates, source, w, lengths, lvt))

    def draw(self, canvas, x0, y0):
        c = canvas
        wmax = max(d[3] for d in self.devices)
        gate_y = y0 + wmax + 0.33
        tap_y = y0 + wmax + 0.95
        pins = []
        lvt_spans = []
        cursor = x0 + 0.5
        xmin = xmax = None
        for drain, gates, source, w, lengths, lvt in self.devices:
            sx = cursor + self.JOG
            left = sx - 0.15
            x = left + 0.29
            gate_spans = []
            for length in lengths:
                gate_spans.append((x, x + length))
                x += length + 0.30
            right = gate_spans[-1][1] + 0.29
            dx = right - 0.15
            c.rect("diff", left, y0, right, y0 + w)
            for (gl, gr), net in zip(gate_spans, gates):
                gc = (gl + gr) / 2
                c.rect("poly", gl, y0 - 0.13, gr, gate_y)
                c.box("poly", gc, gate_y, max(0.33, gr - gl), 0.27)
                c.box("licon", gc, gate_y, 0.17, 0.17)
                c.box("li", gc, gate_y, 0.33, 0.17)
                c.pad(gc, gate_y)
                pins.append(Pin(net, gc, gate_y))
            count = int((w - 0.08 - 0.17) / 0.34 + 1e-6) + 1
            first = y0 + w / 2 - (count - 1) * 0.17
            for cx, net, side in ((sx, source, -1), (dx, drain, 1)):
                for i in range(count):
                    c.box("licon", cx, first + i * 0.34, 0.17, 0.17)
                c.rect("li", cx - 0.085, first - 0.175, cx + 0.085, first + (count - 1) * 0.34 + 0.175)
                c.box("mcon", cx, first, 0.17, 0.17)
                px = cx + side * self.JOG
                c.rect("met1", cx - side * 0.115, first - 0.16, px + side * 0.14, first + 0.16)
                c.box("via1", px, first, 0.15, 0.15)
                c.box("met2", px, first, 0.28, 0.32)
                pins.append(Pin(net, px, first))
            if lvt:
                span = (left - 0.18, right + 0.18, y0 + w + 0.18)
                if lvt_spans and lvt_spans[-1][1] > span[0] - 0.5:
                    prior = lvt_spans.pop()
                    span = (prior[0], span[1], max(prior[2], span[2]))
                lvt_spans.append(span)
            xmin = left if xmin is None else xmin
            xmax = right
            cursor = dx + self.JOG + 0.45
        self.centre = (xmin + xmax) / 2
        for a, b, top in lvt_spans:
            c.rect("lvtn", a, y0 - 0.18, b, top)
        c.rect("npc", xmin, gate_y - 0.185, xmax, gate_y + 0.185)
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        c.rect(implant, xmin - 0.125, y0 - 0.125, xmax + 0.125, y0 + wmax + 0.125)

        # tap strip with its rail and a pin at the left end
        ta, tb = xmin - 0.3, xmax + 0.3
        c.rect("tap", ta, tap_y - 0.205, tb, tap_y + 0.205)
        c.rect(tap_implant, ta - 0.125, tap_y - 0.33, tb + 0.125, tap_y + 0.33)
        n = int((tb - ta - 0.4) / 0.51)
        for i in range(n + 1):
            c.box("licon", ta + 0.235 + i * 0.51, tap_y, 0.17, 0.17)
            c.box("mcon", ta + 0.235 + i * 0.51, tap_y, 0.17, 0.17)
        c.rect("li", ta + 0.07, tap_y - 0.085, ta + 0.4 + n * 0.51, tap_y + 0.085)
        rail_x = x0 + 0.5 - 0.45
        c.rect("met1", rail_x - 0.14, tap_y - 0.16, tb, tap_y + 0.16)
        c.via1_pad(rail_x, tap_y)
        pins.append(Pin(self.bulk, rail_x, tap_y))
        top = tap_y + 0.205 + 0.18
        if self.kind == "p":
            c.rect("nwell", ta - 0.18, y0 - 0.18, tb + 0.18, top)
        return pins, xmax + 0.5, top


# kit cells abutted on shared rails
class CellRow:
    def __init__(self, kit):
        self.kit = kit
        self.cells = []

    def place(self, name, mirror=False, **nets):
        self.cells.append((name, mirror, nets))

    def draw(self, canvas, x0, y0):
        c = canvas
        pins = [Pin("vdd", x0 + 0.3, y0 + CELL_HEIGHT), Pin("vss", x0 + 0.8, y0)]
        for pin in pins:
            c.via1_pad(pin.x, pin.y)
        x = x0 + 1.38
        c.rect("met1", x0, y0 - 0.24, x, y0 + 0.24)
        c.rect("met1", x0, y0 + CELL_HEIGHT - 0.24, x, y0 + CELL_HEIGHT + 0.24)
        for name, mirror, nets in self.cells:
            width, access = CELL_PINS[name]
            if mirror:
                c.cell.add(gdstk.Reference(self.kit[name], (snap(x + width), snap(y0)),
                                           rotation=math.pi, x_reflection=True))
            else:
                c.cell.add(gdstk.Reference(self.kit[name], (snap(x), snap(y0))))
            for pin, net in nets.items():
                px, py = access[pin]
                px = width - px if mirror else px
                c.pad(x + px, y0 + py)
                pins.append(Pin(net, x + px, y0 + py))
            x += width
        self.centre = (x0 + 1.38 + x) / 2
        return pins, x, y0 + CELL_HEIGHT + 0.24


# mim units on one bottom plate, top plates strapped down on met4
class CapRow:
    SIDE = 15.4
    GAP = 2.5
    STRAP = 0.6

    def __init__(self, plate, units, up=()):
        self.plate, self.units, self.up = plate, units, up

    def draw(self, canvas, x0, y0):
        c = canvas
        pins = []
        left = x0 + 2.5
        pitch = self.SIDE + self.GAP
        right = left + len(self.units) * pitch - self.GAP
        top = y0 + self.SIDE
        c.rect("met3", x0, y0 - 0.2, right + 0.2, top + 0.2)

        # bottom plate contact beside the first unit
        for i in range(2):
            for j in range(2):
                c.box("via3", x0 + 0.5 + i * 0.4, y0 + 0.5 + j * 0.4, 0.2, 0.2)
        c.rect("met4", x0 + 0.2, y0 + 0.2, x0 + 1.2, y0 + 1.2)
        pins.append(Pin(self.plate, x0 + 0.7, y0 + 0.2, "met4"))
        for k, net in enumerate(self.units):
            a = left + k * pitch
            c.rect("capm", a, y0, a + self.SIDE, top)
            c.rect("met4", a + 0.195, y0 + 0.195, a + self.SIDE - 0.195, top - 0.195)
            count = int((self.SIDE - 0.39 - 0.18 - 0.2) / 1.0) + 1
            start = a + self.SIDE / 2 - (count - 1) * 0.5
            for i in range(count):
                for j in range(count):
                    c.box("via3", start + i, y0 + self.SIDE / 2 - (count - 1) * 0.5 + j, 0.2, 0.2)
            cx = a + self.SIDE / 2
            c.rect("met4", cx - self.STRAP / 2, y0 + 0.195, cx + self.STRAP / 2, y0 - 0.5)
            pins.append(Pin(net, cx, y0 - 0.3, "met4"))
            if net in self.up:
                c.rect("met4", cx - self.STRAP / 2, top - 0.195, cx + self.STRAP / 2, top + 0.5)
                pin = Pin(net, cx, top + 0.3, "met4")
                pin.up = True
                pins.append(pin)
        return pins, right + 0.2, top + 0.2


# rows side by side above one channel of met3 tracks, one per net
class Band:
    def __init__(self, rows, x=0.0, order=(), defer=False, extend=None, centre=None, anchor=0):
        self.rows, self.x, self.order, self.defer = rows, x, list(order), defer
        self.extend = extend or {}
        self.centre, self.anchor = centre, anchor


def build_slice(kit):
    branch = MosRow("p", "vdd")
    for _ in range(6):
        branch.mos("ib", ["vbp", "vbpc"], "vdd", 1.5, [2.0, 0.5])
    for _ in range(3):
        branch.mos("c2", "vdd", "vdd", 1.5, 0.5)

    # c2 also reaches up to the replica drains in the branch row
    caps = CapRow("vss", ["vss", "c1", "c2", "c1", "vss"], up=("c2",))

    switches = MosRow("n", "vss")
    for d, g, s, w in (
            ("ib", "s0", "vss", 0.42), ("ib", "s1", "c1", 0.84), ("ib", "s2", "c2", 0.42),
            ("c1", "clear", "vss", 0.84),
            ("c1", "connect", "c1out", 0.42), ("c1", "connect", "c1out", 0.42),
            ("c1out", "park", "vpark", 0.42), ("c1out", "park", "vpark", 0.42),
            ("c2out", "park", "vpark", 0.42), ("c1out", "cal", "c2out", 0.42),
            ("c2", "connect2", "c2out", 0.42),
            ("c2", "clear", "vss", 0.42), ("c2", "vss", "vss", 0.84)):
        switches.mos(d, g, s, w, 0.15)

    window = CellRow(kit)
    window.place("tapvpwrvgnd_1")
    window.place("and2_1", A="er", B="p", X="erp")
    window.place("and2_1", A="er", B="s", X="ers")
    window.place("nor3_2", A="ers", B="r", C="s1b", Y="s1")
    window.place("nor2_1", A="erp", B="s1", Y="s1b")
    window.place("and2_1", A="ers", B="s1b", X="set2")
    window.place("tapvpwrvgnd_1")
    window.place("nor3_2", A="ef", B="r", C="s2b", Y="s2")
    window.place("nor2_1", A="set2", B="s2", Y="s2b")
    window.place("nor3_1", A="s1", B="s2", C="ers", Y="s0")
    window.place("and2_1", A="r", B="park", X="clear")
    window.place("buf_1", A="c", X="connect")
    window.place("and2b_1", A_N="cal", B="connect", X="connect2")
    window.place("nor3_1", A="c", B="connect", C="connect2", Y="park")
    window.place("tapvpwrvgnd_1")

    # comparator rows mirrored about one axis, the c2out side to the left
    tail_left = MosRow("p", "vdd")
    tail_left.mos("cs", "vbpt", "vdd", 2.0, 1.0)
    tail_right = MosRow("p", "vdd")
    tail_right.mos("cs", "vbpt", "vdd", 2.0, 1.0, flip=True)

    # input pair in its own well on cs, between dummies
    pair = MosRow("p", "cs")
    pair.mos("cs", "cs", "cs", 2.0, 0.7, lvt=True)
    for flip in (False, True):
        pair.mos("outn", "c2out", "cs", 2.0, 0.7, lvt=True, flip=flip)
        pair.mos("outp", "c1out", "cs", 2.0, 0.7, lvt=True, flip=flip)
    pair.mos("cs", "cs", "cs", 2.0, 0.7, lvt=True, flip=True)

    # load gates on the diode node outn, so only the drains mirror, and the end device's gate on
    # outp as its capacitor
    load = MosRow("n", "vss")
    load.mos("outn", "vdd", "trimp", 0.42, 0.15)
    load.mos("vss", "vss", "vss", 2.0, 2.0)
    for flip in (False, True):
        load.mos("outn", "outn", "vss", 2.0, 2.0, flip=flip)
        load.mos("outp", "outn", "vss", 2.0, 2.0, flip=flip)
    load.mos("vss", "outp", "vss", 2.0, 2.0, flip=True)
    load.mos("outp", "vdd", "trimn", 0.42, 0.15, flip=True)

    # strongarm with the cross-coupled pairs at the axis and the tail halves outside
    latch_p = MosRow("p", "vdd")
    latch_p.mos("tail", "clkb", "vdd", 2.0, 0.15)
    latch_p.mos("dp", "outn", "tail", 1.0, 0.35, lvt=True)
    latch_p.mos("op", "on", "dp", 1.0, 0.15)
    latch_p.mos("on", "op", "dn", 1.0, 0.15, flip=True)
    latch_p.mos("dn", "outp", "tail", 1.0, 0.35, lvt=True, flip=True)
    latch_p.mos("tail", "clkb", "vdd", 2.0, 0.15, flip=True)

    latch_n = MosRow("n", "vss")
    latch_n.mos("dp", "clkb", "vss", 0.42, 0.15)
    latch_n.mos("op", "clkb", "vss", 0.42, 0.15)
    latch_n.mos("op", "on", "vss", 0.5, 0.15)
    latch_n.mos("on", "op", "vss", 0.5, 0.15, flip=True)
    latch_n.mos("on", "clkb", "vss", 0.42, 0.15, flip=True)
    latch_n.mos("dn", "clkb", "vss", 0.42, 0.15, flip=True)

    hold = CellRow(kit)
    hold.place("tapvpwrvgnd_1")
    hold.place("inv_1", A="op", Y="opb")
    hold.place("nand2_1", A="opb", B="cmpb", Y="cmp")
    hold.place("nand2_1", mirror=True, A="onb", B="cmp", Y="cmpb")
    hold.place("inv_1", mirror=True, A="on", Y="onb")
    hold.place("tapvpwrvgnd_1")

    clock = CellRow(kit)
    clock.place("tapvpwrvgnd_1")
    clock.place("and2_1", A="c", B="d", X="clk")
    clock.place("inv_2", A="clk", Y="clkb")
    clock.place("tapvpwrvgnd_1")

    # each pair between quiet tracks of equal span, mirrored risers
    return [
        Band([branch], order=["vbp", "vbpc", "vdd", "ib", "vdd~1", "c2"],
             extend={"c2": REPLICA}),
        Band([caps], defer=True),
        Band([switches], x=30.0,
             order=["vss", "c2", "vss~1", "c1", "vss~2", "ib", "vss~3"]),
        Band([window]),
        Band([tail_left, pair, tail_right], centre=AXIS, anchor=1,
             order=["vdd", "vbpt", "cs", "vss~1", "c2out", "c1out", "vss~2",
                    "outn", "outp", "vss~3"]),
        Band([load], centre=AXIS,
             order=["vss", "vdd", "trimp", "trimn", "vss~1", "outn", "outp", "vss~2"]),
        Band([latch_p], centre=AXIS,
             order=["vss~1", "op", "on", "vss~2", "dp", "dn", "vdd", "outn", "outp", "vss~3",
                    "tail", "clkb"]),
        Band([latch_n], centre=AXIS,
             order=["vss~1", "op", "on", "vss", "dp", "dn", "vss~2", "clkb"]),
        Band([hold], centre=AXIS,
             order=["vss~1", "op", "on", "vss~2", "opb", "onb", "vss~3", "cmpb", "cmp", "vss",
                    "vdd"]),
        Band([clock], centre=AXIS),
    ]


TOP_PORTS = ["vdd", "vss", "vbp", "vbpc", "vbpt", "vpark", "p", "s", "c", "r", "cal", "d", "er", "ef"]
BOTTOM_PORTS = ["trimp", "trimn", "cmp"]
PLATE_NETS = ["c1", "c2"]
# the preamp tail bias rides between the supplies, since d rises just before every compare and
# a riser beside it coupled about 28 fF into vbpt, which cut the tails and moved the preamp inputs
RIGHT_RISERS = ["vdd", "vbpt", "vss", "ib"]

# comparator risers mirrored about the axis, beside their pins
# c1out and c2out are placed instead for the charge their tracks take from connect and park
# under the switch row, which C1 and C2 share at the compare and which moves the 50% boundary
AXIS = 48.0
LOCAL_RISERS = {"clkb": 0.0, "c2out": -2.0, "c1out": -4.0, "outn": -3.2, "outp": 3.2,
                "dp": -2.4, "dn": 2.4, "op": -1.6, "on": 1.6, "cmp": 3.0}


def draw_slice(lib, kit, spine_slots=19):
    cell = lib.new_cell("slice_core")
    c = Canvas(cell)
    bands = build_slice(kit)
    x_rows = spine_slots * RISER_PITCH + 1.0
    y = -1.0
    channels = []
    carried = []
    width = x_rows
    for band in bands:
        # draw each band at a trial origin, then move it under the previous channel
        trial = lib.new_cell("trial")
        tc = Canvas(trial)
        x = x_rows + band.x
        band_pins = []
        top = -math.inf
        for row in band.rows:
            pins, x, row_top = row.draw(tc, x, 0.0)
            band_pins += pins
            top = max(top, row_top)
            x += 1.5
        # mirrored rows are moved sideways onto their axis
        across = 0.0
        if band.centre is not None:
            across = snap(x_rows + band.centre - band.rows[band.anchor].centre)
        width = max(width, x + across)
        bottom = min(p.bounding_box()[0][1] for p in trial.polygons)
        shift = y - top
        for polygon in trial.polygons:
            polygon.translate(across, shift)
            cell.add(polygon)
        for reference in trial.references:
            reference.origin = (snap(reference.origin[0] + across), snap(reference.origin[1] + shift))
            cell.add(reference)
        lib.remove(trial)
        for pin in band_pins:
            pin.x = snap(pin.x + across)
            pin.y = snap(pin.y + shift)
        for pin in band_pins:
            if getattr(pin, "up", False):
                channels[-1][0].append(pin)
        band_pins = [p for p in band_pins if not getattr(p, "up", False)]
        if band.defer:
            carried += band_pins
            y = bottom + shift - 2.0
            continue
        band_pins = carried + band_pins
        carried = []
        keys = list(band.order)
        for pin in sorted(band_pins, key=lambda p: p.x):
            if pin.net not in keys:
                keys.append(pin.net)
        first = snap(bottom + shift - 0.8)
        tracks = {key: snap(first - i * TRACK_PITCH) for i, key in enumerate(keys)}
        channels.append((band_pins, tracks, band.order, band.extend))
        y = first - (len(keys) - 1) * TRACK_PITCH - (2.0 if band is bands[0] else 0.8)
    bottom_edge = snap(y - 0.5)

    # risers for ports and for nets in more than one channel
    spans = {}
    for _, tracks, _, _ in channels:
        for key, ty in tracks.items():
            net = key.split("~")[0]
            lo, hi = spans.get(net, (ty, ty))
            spans[net] = (min(lo, ty), max(hi, ty))

    # risers that do not overlap in height share a slot
    risers = {}
    reach = []
    for net, (lo, hi) in spans.items():
        top_end = 0.0 if net in TOP_PORTS else hi
        bottom_end = bottom_edge if net in BOTTOM_PORTS else lo
        if top_end == bottom_end or net in PLATE_NETS:
            continue
        if net in LOCAL_RISERS:
            rx = snap(x_rows + AXIS + LOCAL_RISERS[net])
            risers[net] = rx
            c.rect("met4", rx - 0.2, bottom_end, rx + 0.2, top_end)
            continue
        if net in RIGHT_RISERS:
            index = spine_slots - len(RIGHT_RISERS) + RIGHT_RISERS.index(net)
        else:
            free = [i for i, last in enumerate(reach) if last > top_end + 1.0]
            index = free[0] if free else len(reach)
            if not free:
                reach.append(0.0)
            reach[index] = bottom_end
        assert len(reach) <= spine_slots - len(RIGHT_RISERS), "spine too narrow"
        rx = snap(0.5 + index * RISER_PITCH)
        risers[net] = rx
        c.rect("met4", rx - 0.2, bottom_end, rx + 0.2, top_end)

    # stubs, tracks and the grounded tracks between c1, c2 and ib
    plates = {}
    for pins, tracks, order, extend in channels:
        extent = {}
        for pin in pins:
            ty = tracks[pin.net]
            if pin.layer == "met2":
                c.rect("met2", pin.x - 0.08, ty, pin.x + 0.08, pin.y)
                c.via2_pad(pin.x, ty)
            else:
                half = CapRow.STRAP / 2
                end = ty - 0.2 if ty < pin.y else ty + 0.2
                c.rect("met4", pin.x - half, end, pin.x + half, pin.y)
                c.via3_pad(pin.x, ty)
            lo, hi = extent.get(pin.net, (pin.x, pin.x))
            extent[pin.net] = (min(lo, pin.x), max(hi, pin.x))
        for net, length in extend.items():
            extent[net] = (extent[net][0], extent[net][1] + length)
        guarded = [extent[k] for k in order if k in extent]
        for key, ty in tracks.items():
            net = key.split("~")[0]
            if key in extent:
                lo, hi = extent[key]
            else:
                lo, hi = min(g[0] for g in guarded), max(g[1] for g in guarded)
            if net in risers:
                c.via3_pad(risers[net], ty)
                lo, hi = min(lo, risers[net]), max(hi, risers[net])
            c.rect("met3", lo - 0.19, ty - 0.17, hi + 0.19, ty + 0.17)
            if net in PLATE_NETS and net not in plates:
                plates[net] = (snap((lo + hi) / 2), ty)
        check_pins(pins)
    width = max(width, cell.bounding_box()[1][0] + 0.5)
    return cell, risers, plates, snap(width), bottom_edge


def check_pins(pins):
    stubs = [p for p in pins if p.layer == "met2"]
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            dx, dy = abs(a.x - b.x), abs(a.y - b.y)
            if dx < PIN_PITCH - 0.011 and not (dx >= 0.36 and dy >= 0.46):
                raise SystemExit(f"pins too close: {a.net} {b.net} at {a.x},{a.y} {b.x},{b.y}")


def load_kit(lib):
    raw = gdstk.read_rawcells(str(CELLS_GDS))
    kit = {}
    for name in CELL_PINS:
        full = "sky130_fd_sc_hd__" + name
        kit[name] = raw[full]
        for dependency in raw[full].dependencies(True):
            if dependency not in lib.cells:
                lib.add(dependency)
        if raw[full] not in lib.cells:
            lib.add(raw[full])
    return kit


def write_slice(out):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = load_kit(lib)
    core, risers, plates, width, bottom = draw_slice(lib, kit)
    top = lib.new_cell("slice")
    top.add(gdstk.Reference(core))
    c = Canvas(top)
    for net in TOP_PORTS:
        c.box("met4", risers[net], -0.2, 0.4, 0.4)
        c.label("met4", net, risers[net], -0.2)
    for net in BOTTOM_PORTS:
        c.box("met4", risers[net], bottom + 0.2, 0.4, 0.4)
        c.label("met4", net, risers[net], bottom + 0.2)
    lib.write_gds(str(out))


def write_quad(out):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = load_kit(lib)
    core, risers, plates, width, bottom = draw_slice(lib, kit)
    top = lib.new_cell("quad")
    c = Canvas(top)
    pitch = width + 2.0
    columns = []
    for k in range(4):
        if k % 2:
            origin = (snap(k * pitch + width), 0)
            top.add(gdstk.Reference(core, origin, rotation=math.pi, x_reflection=True))
            columns.append(lambda x, o=origin[0]: snap(o - x))
        else:
            top.add(gdstk.Reference(core, (snap(k * pitch), 0)))
            columns.append(lambda x, o=k * pitch: snap(o + x))

    # lines across the columns, one per port net, the supplies wide at the top
    lines = []
    for net in TOP_PORTS[2:] + TOP_PORTS[:2]:
        if net in ("p", "s", "c", "r"):
            lines += [(f"{net}{k}", net, [k]) for k in range(4)]
        else:
            lines.append((net, net, range(4)))
    edge = 0.63
    for name, net, slices in lines:
        half = 1.0 if net in ("vdd", "vss") else 0.17
        ly = snap(edge + 0.36 + half)
        edge = ly + half
        vias = [ly] if half < 0.5 else [ly - 0.6, ly - 0.2, ly + 0.2, ly + 0.6]
        xs = []
        for k in slices:
            rx = columns[k](risers[net])
            c.rect("met4", rx - 0.2, 0.0, rx + 0.2, max(vias) + 0.2)
            for vy in vias:
                c.via3_pad(rx, vy)
            xs.append(rx)
        c.rect("met3", -1.0, ly - half, max(xs) + 0.19, ly + half)
        c.label("met3", name, -0.8, ly)
    for k in range(4):
        for net in BOTTOM_PORTS:
            rx = columns[k](risers[net])
            c.box("met4", rx, bottom + 0.2, 0.4, 0.4)
            c.label("met4", f"{net}{k}", rx, bottom + 0.2)
        # the plates named as the flat extraction names them, so that a bench can probe them
        # even where a drawing fault leaves the layout unmatched to the schematic
        for net, (px, py) in plates.items():
            c.label("met3", f"xslice{k}_{net}", columns[k](px), py)
    lib.write_gds(str(out))
    (xa, ya), (xb, yb) = top.bounding_box()
    print(f"quad {xb - xa:.1f} x {yb - ya:.1f} um, {(xb - xa) * (yb - ya):.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_slice(out / "slice.gds")
    write_quad(out / "quad.gds")


if __name__ == "__main__":
    main()
