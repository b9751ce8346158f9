#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pc_core.py               drawn gain stage with its two servos
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import gdstk

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db  # noqa: E402
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "pc_core.gds"

# ---- pc_servo sizes (um), as in blocks/pc_servo.spice ---------------------------
SERVO = {
    "input":  dict(w=20,  l=5,   ng=2),    # XMA, XMB, each drawn as two single fingers
    "mirror": dict(w=20,  l=5,   ng=4),    # XMPA, XMPB
    "copy":   dict(w=5,   l=5,   ng=1),    # XMQA, XMQB
    "sink":   dict(w=5,   l=5,   ng=1),    # XMNY, XMNX
    "driver": dict(w=10,  l=1,   ng=2),    # XMP2
    "bias":   dict(w=4,   l=2,   ng=2),    # XMN2
    "cc":     dict(w=115, l=116),          # XCC, cap_cmim
    "rz":     dict(w=1,   l=154),          # XRZ, rppd
}

# ---- layers ----------------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
LABEL     = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ---- wiring sizes (um) -------------------------------------------------------------
GRID   = 0.005
TRACK  = 0.30    # Metal2 track and Metal3 riser width
PITCH  = 0.80    # track to track
VIA    = 0.19
PAD    = 0.29    # metal around a via, 0.05 on each side
ENDCAP = 0.18    # gate poly beyond the active, as the PCell draws it


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

class Device:
    """One kit PCell copied into gdstk, with the columns and gates it drew."""

    layout = klayout.db.Layout()
    layout.technology_name = "sg13g2"
    made = {}

    def __init__(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in params.items())
        key = key.replace(".", "p")
        if key in Device.made:
            self.__dict__ = Device.made[key].__dict__
            return
        source = Device.layout.create_cell(name, "SG13_dev", params)
        self.cell = gdstk.Cell(key)
        dbu = Device.layout.dbu
        boxes = {}
        for index in Device.layout.layer_indexes():
            info = Device.layout.get_info(index)
            region = klayout.db.Region(source.begin_shapes_rec(index))
            for polygon in region.each():
                points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                self.cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                box = polygon.bbox()
                boxes.setdefault((info.layer, info.datatype), []).append(
                    (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        self.columns = sorted(b for b in boxes.get(METAL1, []))
        self.gates = sorted(b for b in boxes.get(POLY, []))
        self.active = max(boxes.get(ACTIV, [(0, 0, 0, 0)]),
                          key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.bbox = (x0, y0, x1, y1)
        Device.made[key] = self


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *layer))

    def place(self, device, x, y, mirror=False, width=0.0, rotate=False):
        """A mirrored device keeps its extent from x to x + width."""
        if mirror:
            reference = gdstk.Reference(device.cell, (snap(x + width), snap(y)),
                                        rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(device.cell, (snap(x), snap(y)),
                                        rotation=math.pi / 2 if rotate else 0.0)
        self.top.add(reference)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                                 texttype=LABEL[layer][1]))

    # ---- vias and straps ----------------------------------------------------------

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, PAD)
        self.square(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, PAD)
        self.square(METAL3, x, y, PAD)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hstrap(self, layer, y, x0, x1, width=TRACK):
        middle, length = (x0 + x1) / 2, max(abs(x1 - x0), 0.6)
        self.rect(layer, middle - length / 2, y - width / 2, middle + length / 2, y + width / 2)

    def vstrap(self, layer, x, y0, y1, width=TRACK):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def riser(self, x, stops):
        """Metal3 up through the Metal2 tracks at heights stops, with a Via2 on each."""
        self.vstrap(METAL3, x, min(stops) - PAD / 2, max(stops) + PAD / 2)
        for y in stops:
            self.via2(x, y)

    # ---- devices ---------------------------------------------------------------------

    def mos(self, device, x, y, gate, even, odd, mirror=False):
        """Place a MOS PCell, strap its gates below it and bring its columns up.

        gate, even and odd are the heights of Metal2 tracks, or None to leave that
        terminal in Metal1. A mirrored device has its first column on the right.
        Returns the x of the vias on each track.
        """
        width = device.active[2]
        self.place(device, x, y, mirror=mirror, width=width)
        where = (lambda u: x + width - u) if mirror else (lambda u: x + u)
        left, right = sorted((where(device.gates[0][0]), where(device.gates[-1][2])))
        strap = y + device.active[1] - ENDCAP
        top = y + device.active[3]
        taps = ([], [], [])

        # ---- gate strap
        self.rect(POLY, left, strap - 0.30, right, strap)
        self.rect(METAL1, left, strap - 0.28, right, strap - 0.02)
        for g0, _, g1, _ in device.gates:
            centre = where((g0 + g1) / 2)
            self.square(CONT, centre, strap - 0.15, 0.16)
            if gate is not None:
                self.vstrap(METAL1, centre, gate, strap - 0.02, 0.16)
                self.via1(centre, gate)
                taps[0].append(centre)

        # ---- columns
        for i, (c0, _, c1, _) in enumerate(device.columns):
            track = even if i % 2 == 0 else odd
            if track is not None:
                centre = where((c0 + c1) / 2)
                self.vstrap(METAL1, centre, top, track, 0.16)
                self.via1(centre, track)
                taps[1 + i % 2].append(centre)
        return taps

    def strip(self, x0, x1, y):
        """Horizontal substrate tie centred on y, its Metal1 0.5 um high."""
        tap = Device("ptap1", w="0.78u", l=f"{snap(x1 - x0):g}u")
        self.place(tap, x1, y - 0.39, rotate=True)

    def stack(self, x, y):
        """Metal1 to Metal3, with Metal2 enough for its minimum area."""
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, 0.4)

    def climb(self, x, y, layers):
        """Stacked vias from Metal2 up to the last layer named, 0.4 um pads between."""
        for cut, metal in layers:
            self.square(cut, x, y, VIA)
            self.square(metal, x, y, 0.4)
        self.square(METAL2, x, y, 0.4)

    def instance(self, drawing, x, mirror=False):
        if mirror:
            self.top.add(gdstk.Reference(drawing.top, (snap(x), 0.0), rotation=math.pi,
                                         x_reflection=True))
        else:
            self.top.add(gdstk.Reference(drawing.top, (snap(x), 0.0)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.add(self.top, *self.top.dependencies(True))
        self.library.write_gds(path)


# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------

class Tracks:
    """Metal2 tracks, one height a net, each drawn over the span its taps reach."""

    def __init__(self, drawing, level):
        self.drawing = drawing
        self.level = level
        self.span = {}

    def at(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))
        return self.level[net]

    def label(self, net):
        self.drawing.label(METAL2, net, self.span[net][0], self.level[net])

    def draw(self):
        for net, (low, high) in self.span.items():
            self.drawing.hstrap(METAL2, self.level[net], low - PAD / 2, high + PAD / 2)


class Row(Tracks):
    """Devices of one finger width, gate tracks below them and column tracks above.

    below and above list the track heights from the devices outwards, each a
    tuple of nets that share one height on either side of the axis.
    """

    def __init__(self, drawing, floor, height, below, above):
        self.y = floor + PITCH * (len(below) - 1) + 1.0
        self.height = height
        level = {}
        for k, nets in enumerate(below):
            level.update((net, self.y - 1.0 - PITCH * k) for net in nets)
        for k, nets in enumerate(above):
            level.update((net, self.y + height + PITCH * (k + 1)) for net in nets)
        super().__init__(drawing, level)
        self.top = self.y + height + PITCH * len(above)

    def mos(self, device, x, gate=None, even=None, odd=None, mirror=False):
        nets = (gate, even, odd)
        heights = [self.level.get(net) for net in nets]
        for net, taps in zip(nets, self.drawing.mos(device, x, self.y, *heights, mirror)):
            for tap in taps:
                self.at(net, tap)

    def group(self, side, start, tie, parts, inner=True):
        """Well ties and devices outwards from start um off the axis, a tie after each.

        Parts on the left are mirrored. Returns the outer edge's distance from the axis.
        """
        edge = start

        def put(width):
            nonlocal edge
            left = edge if side > 0 else -edge - width
            edge += width + 1.0
            return left

        if inner:
            self.ntap(put(1.0), tie)
        for device, gate, even, odd in parts:
            self.mos(device, put(device.active[2]), gate, even, odd, mirror=side < 0)
            self.ntap(put(1.0), tie)
        return edge - 1.0

    def ntap(self, x, net):
        """Well tie 1 um wide, 0.5 um inside the row at both ends."""
        tap = Device("ntap1", w="1u", l=f"{self.height - 1.0:g}u")
        self.drawing.place(tap, x, self.y + 0.5)
        self.drawing.vstrap(METAL1, x + 0.5, self.y + self.height - 1.0, self.level[net], 0.5)
        self.drawing.via1(x + 0.5, self.at(net, x + 0.5))

    def well(self, x0, x1):
        self.drawing.rect(NWELL, x0 - 0.62, self.y - 0.62, x1 + 0.62, self.y + self.height + 0.62)

    def oxide(self, x0, x1):
        self.drawing.rect(THICKOX, x0 - 0.27, self.y - 0.52, x1 + 0.27, self.y + self.height + 0.52)


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------
# The axis of the column is x = 0; the outp half lies left of it.

BUS = ("vdd", "vss", "vbn", "vcm", "outp", "outn")   # Metal2 over the whole core


def gain_stage(d):
    tail  = Device("nmosHV", w="90u",  l="2u", ng="45")    # XMT in two halves
    unit  = Device("nmosHV", w="50u",  l="1u", ng="10")
    dummy = Device("nmosHV", w="10u",  l="1u", ng="2")
    casn  = Device("nmosHV", w="100u", l="1u", ng="10")
    casp  = Device("pmosHV", w="100u", l="1u", ng="10")    # XMKP, XMKN in halves
    load  = [Device("pmosHV", w="140u", l="2u", ng="14"),  # XMLP, XMLN
             Device("pmosHV", w="130u", l="2u", ng="13")]
    inj   = Device("pmosHV", w="100u", l="2u", ng="10")    # XMIP, XMIN in halves

    # ---- tail
    ties = [0.0]
    t1 = Row(d, 1.0, 2.0, [("vtail",)], [("vss",), ("tail",)])
    t2 = Row(d, t1.top + PITCH, 2.0, [("vtail",)], [("vss",), ("tail",)])
    for row in (t1, t2):
        row.mos(tail, -53.7, "vtail", "vss", "tail")
        row.oxide(-53.7, 53.7)
    ties.append(t2.top + 1.0)
    for y in ties:
        d.strip(-57.0, 57.0, y)

    # ---- input pair, cross-quad
    # Dummies are shorted by one Metal1 slab between the substrate ties above
    # and below the pair, which also holds their gates at vss.
    p1 = Row(d, ties[1] + 1.0, 5.0, [("inp",), ("inn",)], [("tail",), ("dp",), ("dn",)])
    p2 = Row(d, p1.top + PITCH, 5.0, [("inn",), ("inp",)], [("tail",), ("dn",), ("dp",)])
    for row, order in ((p1, "BAAB"), (p2, "ABBA")):
        row.mos(dummy, -33.76)
        for k, side in enumerate(order):
            gate, drain = ("inp", "dp") if side == "A" else ("inn", "dn")
            row.mos(unit, -29.7 + 15.1 * k, gate, "tail", drain)
        row.mos(dummy, 30.7)
        row.oxide(-33.76, 33.76)
    ties.append(p2.top + 1.0)
    d.strip(-36.0, 36.0, ties[2])
    for x in (-33.76, 30.7):
        d.rect(METAL1, x + 0.07, ties[1], x + 2.99, ties[2])

    # ---- nmos cascodes
    c = Row(d, ties[2] + 1.0, 10.0, [("vcasn",)], [("dn", "dp"), ("outp", "outn")])
    c.mos(casn, -15.1, "vcasn", "dn", "outp", mirror=True)
    c.mos(casn, 1.0, "vcasn", "dp", "outn")
    c.oxide(-15.1, 15.1)

    # ---- pmos rows
    # Every device is split so that a well tie stands within 20 um of all its
    # P+ area (LU.a), the split halves in parallel.
    k = Row(d, c.top + PITCH, 10.0, [("vcasp",)], [("lp", "ln"), ("outp", "outn")])
    l = Row(d, k.top + PITCH, 10.0, [("vbp",)], [("vdd",), ("lp", "ln")])
    i = Row(d, l.top + PITCH, 10.0, [("ctlp", "ctln")], [("sp", "sn"), ("outp", "outn")])
    l.ntap(-0.5, "vdd")
    for side, out, low, control, source in ((-1, "outp", "lp", "ctlp", "sp"),
                                            (1, "outn", "ln", "ctln", "sn")):
        edge = k.group(side, 1.7, low, [(casp, "vcasp", low, out)] * 2)
        k.well(*sorted((1.7 * side, edge * side)))
        edge = l.group(side, 1.5, "vdd", [(load[0], "vbp", "vdd", low),
                                          (load[1], "vbp", "vdd", low)], inner=False)
        l.well(*sorted((0.0, edge * side)))
        edge = i.group(side, 1.7, source, [(inj, control, source, out)] * 2)
        i.well(*sorted((1.7 * side, edge * side)))

    rows = [t1, t2, p1, p2, c, k, l, i]

    # ---- Rdeg, three straight segments a side
    base = i.top + 1.5
    ends = {}
    for side, net in ((-1, "sp"), (1, "sn")):
        ends[net] = rdeg(d, side, base)
    

    # ---- shunt and bus
    taps, shunt_top = shunt(d, 76.0, 3.0)
    bus = Tracks(d, {net: max(base + 8.0, shunt_top) + 1.0 + PITCH * n
                     for n, net in enumerate(BUS)})

    # ---- risers
    d.riser(0.0, [row.at("tail", 0.0) for row in (t1, t2, p1, p2)])
    d.riser(-40.0, [t1.at("vtail", -40.0), t2.at("vtail", -40.0)])
    for side, out, drain, gate, low, source in ((-1, "outp", "dn", "inp", "lp", "sp"),
                                                (1, "outn", "dp", "inn", "ln", "sn")):
        d.riser(4.0 * side, [row.at(out, 4.0 * side) for row in (c, k, i, bus)])
        d.riser(8.0 * side, [row.at(drain, 8.0 * side) for row in (p1, p2, c)])
        d.riser(20.0 * side, [row.at(low, 20.0 * side) for row in (k, l)])
        d.riser(26.0 * side, [row.at(gate, 26.0 * side) for row in (p1, p2)])
        d.riser(62.0 * side, [l.at("vdd", 62.0 * side), bus.at("vdd", 62.0 * side)])

        # Rdeg: the far end reaches the injector's source, the near end the vdd bus
        far, near = ends[source]
        d.hstrap(METAL2, far[1], far[0], 46.0 * side)
        d.riser(46.0 * side, [i.at(source, 46.0 * side), far[1]])
        d.vstrap(METAL2, near[0], near[1], bus.at("vdd", near[0]))

        # vss: substrate ties, tail sources and the bus
        x = 56.0 * side
        for y in ties[:2]:
            d.stack(x, y)
        d.riser(x, ties[:2] + [t1.at("vss", x), t2.at("vss", x), bus.at("vss", x)])

    # ---- shunt ends
    for net, x, y in taps:
        d.riser(x, [y, bus.at(net, x)])

    # ---- ports on the gate tracks
    for row, nets in ((t1, ["vtail"]), (p1, ["inp", "inn"]), (c, ["vcasn"]), (k, ["vcasp"]),
                      (l, ["vbp"]), (i, ["ctlp", "ctln"])):
        for net in nets:
            row.label(net)
    for row in rows:
        row.draw()
    return bus


def rdeg(d, side, base):
    """XRDP or XRDN: 3 x 44.67 um of rppd 2 um wide, in series, on their side.

    Returns the Via1 at the far end (left for side -1) and at the near end.
    """
    segment = Device("rppd", w="2u", l="44.67u", b="0")
    near, far = 3.0 * side, (3.0 + 44.67) * side
    heads = []
    for n in range(3):
        y = base + 3.0 * n
        if side < 0:
            d.place(segment, near, y, rotate=True)
        else:
            d.place(segment, far, y, rotate=True)
        heads.append(y + 1.0)
    inner = near - 0.28 * side            # head Metal1 centres
    outer = far + 0.28 * side
    d.vstrap(METAL1, inner, heads[0] - 0.98, heads[1] + 0.98)
    d.vstrap(METAL1, outer, heads[1] - 0.98, heads[2] + 0.98)
    d.via1(outer, heads[0])
    d.via1(inner, heads[2])
    return (outer, heads[0]), (inner, heads[2])


def shunt(d, x0, y0):
    """XRSP and XRSN, 12 x 96.25 um of rppd each, interleaved A B A B.

    Each half runs from its output at the array's edge to vcm at the centre,
    its left-half segments joined towards the centre and its right-half
    segments likewise, with one long join between the halves. Returns the
    ends as (net, x, y) and the top of the array.
    """
    count = 12
    length = 96.25
    segment = Device("rppd", w="1u", l=f"{length}u", b="0")
    half = count // 2
    chains = {"outp": list(range(0, 2 * half, 2)) + list(range(4 * half - 1, 2 * half, -2)),
              "outn": list(range(4 * half - 2, 2 * half - 1, -2)) + list(range(1, 2 * half, 2))}
    for column in range(2 * count):
        d.place(segment, x0 + 2.0 * column, y0)

    # ---- joins, alternately at the bottom and top, the ends at the top
    spans = {"top": [], "bottom": []}
    for net, chain in chains.items():
        spans["top"].append((chain[0], chain[0], net))
        for n in range(count - 1):
            side = "bottom" if n % 2 == 0 else "top"
            a, b = sorted(chain[n:n + 2])
            spans[side].append((a, b, None))
    ends = sorted(chain[-1] for chain in chains.values())
    spans["top"].append((ends[0], ends[1], "vcm"))

    taps = []
    for side, sign, head in (("top", 1, y0 + length + 0.28), ("bottom", -1, y0 - 0.28)):
        last = []
        for a, b, net in sorted(spans[side]):
            level = next((n for n, end in enumerate(last) if end < a), len(last))
            last[level:level + 1] = [b]
            y = head + sign * (1.0 + PITCH * level)
            for column in (a, b):
                x = x0 + 2.0 * column + 0.5
                d.vstrap(METAL1, x, head, y, 0.16)
                d.via1(x, y)
            d.hstrap(METAL2, y, x0 + 2.0 * a + 0.5 - PAD / 2, x0 + 2.0 * b + 0.5 + PAD / 2)
            if net:
                taps.append((net, x0 + 2.0 * a + 0.5, y))
        if side == "top":
            top = head + 1.0 + PITCH * (len(last) - 1)
    return taps, top + PAD / 2


# ------------------------------------------------------------------------------
# Servo
# ------------------------------------------------------------------------------
# Drawn once as its own cell, from x = 0 beside the gain stage outwards; the
# outp copy is mirrored. Riser columns are fixed here and fall inside the
# devices they serve, so they need a look after any change to the MOS sizes.

RISERS = {"in": 2.0, "y": 5.5, "da": 7.5, "ref": 9.5, "db": 11.0,
          "vbn": 13.0, "x": 15.0, "out": 20.0, "vdd": 24.0, "vss": 25.5}
BLOCK  = 28.0   # width of the device rows


def kit_mos(kind, w, l, ng):
    return Device("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=f"{ng}")


def servo():
    """Returns the drawing, its ports and its bus entries as (name, x, y)."""
    d = Drawing("servo")
    split = SERVO["input"]
    piece  = kit_mos("n", split["w"] / split["ng"], split["l"], 1)
    sink   = kit_mos("n", **SERVO["sink"])
    bias   = kit_mos("n", **SERVO["bias"])
    mirror = kit_mos("p", **SERVO["mirror"])
    copy   = kit_mos("p", **SERVO["copy"])
    driver = kit_mos("p", **SERVO["driver"])
    width = {part: part.active[2] for part in (piece, sink, bias, mirror, copy, driver)}

    # ---- nmos rows
    ties = [0.0]
    n3 = Row(d, 1.0, bias.active[3], [("vbn",)], [("vss",), ("out",)])
    n3.mos(bias, 1.0, "vbn", "vss", "out")
    n2 = Row(d, n3.top + PITCH, sink.active[3], [("y/g",)], [("vss",), ("y", "x", "z")])
    n2.mos(sink, 1.0, "y/g", "vss", "y")
    n2.mos(sink, 2.0 + width[sink], "y/g", "vss", "x")
    ties.append(n2.top + 1.0)
    n1 = Row(d, ties[-1] + 1.0, piece.active[3], [("in",), ("ref",)],
             [("itail",), ("da",), ("db",)])
    for k, side in enumerate("ABBA" * (split["ng"] // 2)):
        gate, drain = ("in", "da") if side == "A" else ("ref", "db")
        n1.mos(piece, 1.0 + k * (width[piece] + 1.0), gate, "itail", drain)
    ties.append(n1.top + 1.0)
    for y in ties:
        d.strip(0.0, BLOCK, y)
    for row, right in ((n3, 1.0 + width[bias]), (n2, 2.0 + 2 * width[sink]),
                       (n1, k * (width[piece] + 1.0) + 1.0 + width[piece])):
        row.oxide(1.0, right)

    # ---- pmos rows, one well at vdd
    pa = Row(d, ties[-1] + 1.0, mirror.active[3], [("da/g",)], [("vdd",), ("da",)])
    pb = Row(d, pa.top + PITCH, mirror.active[3], [("db/g",)], [("vdd",), ("db",)])
    pc = Row(d, pb.top + PITCH, copy.active[3], [("da/g", "db/g", "x/g")],
             [("vdd",), ("y", "x", "out")])
    for row, net in ((pa, "a"), (pb, "b")):
        row.ntap(1.0, "vdd")
        row.mos(mirror, 3.0, f"d{net}/g", "vdd", f"d{net}")
        row.ntap(4.0 + width[mirror], "vdd")
    pc.ntap(1.0, "vdd")
    x = 3.0
    for part, gate, drain in ((copy, "da/g", "y"), (copy, "db/g", "x"), (driver, "x/g", "out")):
        pc.mos(part, x, gate, "vdd", drain)
        x += width[part] + 1.0
    pc.ntap(x, "vdd")
    d.rect(NWELL, 0.38, pa.y - 0.62, 4.62 + width[mirror] + 1.0, pc.y + pc.height + 0.62)

    # ---- Rz, straight segments in series, both ends at the bottom
    count = 2 * math.ceil(SERVO["rz"]["l"] / 160)
    length = snap(SERVO["rz"]["l"] / count)
    segment = Device("rppd", w=f"{SERVO['rz']['w']}u", l=f"{length:g}u", b="0")
    base = n2.level["x"] + 1.5
    heads = []
    for n in range(count):
        d.place(segment, BLOCK + 2.0 + 2.0 * n, base)
        heads.append(BLOCK + 2.5 + 2.0 * n)
    for n in range(count - 1):
        y = base + length + 0.28 if n % 2 == 0 else base - 0.28
        d.hstrap(METAL1, y, heads[n], heads[n + 1])
    for x, net in ((heads[0], "x"), (heads[-1], "z")):
        d.vstrap(METAL1, x, base - 0.28, n2.level[net], 0.16)
        d.via1(x, n2.at(net, x))

    # ---- Cc: bottom plate to z, top plate to out
    # The kit allows 5625 um2 a MIM (MIM.g), so Cc is a grid of equal parts in
    # parallel, their bottom plates abutting and one TopMetal1 over all.
    left = heads[-1] + 5.5
    grid = math.ceil(math.sqrt(SERVO["cc"]["w"] * SERVO["cc"]["l"] / 5625))
    w, l = (snap(SERVO["cc"][side] / grid) for side in ("w", "l"))
    part = Device("cmim", w=f"{w:g}u", l=f"{l:g}u")
    for column in range(grid):
        for row in range(grid):
            d.place(part, left + column * (w + 1.2), 1.0 + row * (l + 1.2))
    right, high = left + grid * w + (grid - 1) * 1.2, 1.0 + grid * l + (grid - 1) * 1.2
    d.rect(METAL5, left - 0.6, 0.4, right + 0.6, high + 0.6)
    d.rect(TOPMETAL1, left - 0.04, 1.33, right + 0.04, high - 0.33)
    metals = [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
    z = (left - 2.0, n2.at("z", left - 2.0))
    d.climb(*z, metals)
    d.rect(METAL5, z[0] - 0.5, z[1] - 0.5, left, z[1] + 0.5)
    top = (left - 2.6, pc.at("out", left - 2.6))
    d.climb(*top, metals)
    d.square(METAL5, *top, 1.0)
    d.square(TOPVIA1, *top, 0.42)
    d.rect(TOPMETAL1, top[0] - 0.8, top[1] - 0.82, left + 1.0, top[1] + 0.82)

    # ---- risers
    d.riser(RISERS["y"], [n2.at("y/g", RISERS["y"]), n2.at("y", RISERS["y"]),
                          pc.at("y", RISERS["y"])])
    d.riser(RISERS["da"], [n1.at("da", RISERS["da"]), pa.at("da/g", RISERS["da"]),
                           pa.at("da", RISERS["da"]), pc.at("da/g", RISERS["da"])])
    d.riser(RISERS["db"], [n1.at("db", RISERS["db"]), pb.at("db/g", RISERS["db"]),
                           pb.at("db", RISERS["db"]), pc.at("db/g", RISERS["db"])])
    d.riser(RISERS["x"], [n2.at("x", RISERS["x"]), pc.at("x/g", RISERS["x"]),
                          pc.at("x", RISERS["x"])])
    d.riser(RISERS["out"], [n3.at("out", RISERS["out"]), pc.at("out", RISERS["out"])])
    d.riser(RISERS["vdd"], [row.at("vdd", RISERS["vdd"]) for row in (pa, pb, pc)])
    for y in ties:
        d.stack(RISERS["vss"], y)
    d.riser(RISERS["vss"], ties + [row.at("vss", RISERS["vss"]) for row in (n3, n2)])

    entries = [("in", RISERS["in"], n1.at("in", RISERS["in"])),
               ("ref", RISERS["ref"], n1.at("ref", RISERS["ref"])),
               ("vbn", RISERS["vbn"], n3.at("vbn", RISERS["vbn"])),
               ("vdd", RISERS["vdd"], pc.level["vdd"]),
               ("vss", RISERS["vss"], ties[-1])]
    ports = {"out": (RISERS["out"], pc.level["out"]), "itail": (1.5, n1.level["itail"])}
    for row in (n3, n2, n1, pa, pb, pc):
        row.draw()
    return d, ports, entries


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def main():
    d = Drawing("pc_core")
    bus = gain_stage(d)

    # ---- servos: outp on the left, mirrored, outn on the right
    cell, ports, entries = servo()
    for origin, side, out, itail, signal in ((-74.0, -1, "servop", "itail1", "outp"),
                                             (125.0, 1, "servon", "itail2", "outn")):
        d.instance(cell, origin, mirror=side < 0)
        for name, x, y in entries:
            net = {"in": signal, "ref": "vcm"}.get(name, name)
            d.riser(origin + side * x, [y, bus.at(net, origin + side * x)])
        for port, name in (("out", out), ("itail", itail)):
            x, y = ports[port]
            d.label(METAL2, name, origin + side * x, y)

    for net in BUS:
        bus.label(net)
    bus.draw()
    d.write(OUTPUT)
    (x0, y0), (x1, y1) = d.top.bounding_box()
    print(f"pc_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
