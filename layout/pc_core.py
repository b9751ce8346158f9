#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pc_core.py               drawn gain stage with its two servos
# ------------------------------------------------------------------------------
import functools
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
    "input":  dict(w=20,  l=5,   ng=2),    # XMA, XMB, each drawn as single fingers
    "mirror": dict(w=7.5, l=5,   ng=2),    # XMPA
    "divide": dict(w=12,  l=5,   ng=4),    # XMPB
    "copy":   dict(w=7.5, l=5,   ng=2),    # XMQA
    "part":   dict(w=3,   l=5,   ng=1),    # XMQB
    "sink":   dict(w=16,  l=5,   ng=4),    # XMNY
    "quart":  dict(w=4,   l=5,   ng=1),    # XMNX
    "driver": dict(w=10,  l=1,   ng=2),    # XMP2
    "bias":   dict(w=4,   l=2,   ng=2),    # XMN2
    "preset": dict(w=1,   l=1,   ng=1),    # XMS
    "cc":     dict(w=115, l=116),          # XCC, cap_cmim
    "rz":     dict(w=1,   l=1000),         # XRZ, rppd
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
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ---- wiring sizes (um) -------------------------------------------------------------
GRID   = 0.005
TRACK  = 0.30    # Metal2 track and Metal3 riser width
PITCH  = 0.80    # track to track
GAP    = 1.0     # device to device, device to first track
VIA    = 0.19
PAD    = 0.29    # metal around a via, 0.05 on each side
ENDCAP = 0.18    # gate poly beyond the active, as the PCell draws it


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

class Device:
    """One kit PCell copied into a gdstk cell, with the columns and gates it drew."""

    layout = klayout.db.Layout()
    layout.technology_name = "sg13g2"

    def __init__(self, name, params):
        source = Device.layout.create_cell(name, "SG13_dev", dict(params))
        key = "_".join([name] + [f"{k}{v}" for k, v in params]).replace(".", "p")
        self.cell = gdstk.Cell(key)
        dbu = Device.layout.dbu
        boxes = {}
        for index in Device.layout.layer_indexes():
            info = Device.layout.get_info(index)
            for polygon in klayout.db.Region(source.begin_shapes_rec(index)).each():
                points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                self.cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                box = polygon.bbox()
                boxes.setdefault((info.layer, info.datatype), []).append(
                    (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        self.columns = sorted(boxes.get(METAL1, []))
        self.gates = sorted(boxes.get(POLY, []))
        active = max(boxes.get(ACTIV, [(0, 0, 0, 0)]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width, self.height = active[2], active[3]


@functools.cache
def pcell(name, **params):
    """Each PCell is made once, one at a time, and shared by every placement."""
    return Device(name, tuple(params.items()))


def mos(kind, w, l, ng):
    return pcell(kind + "mosHV", w=f"{w:g}u", l=f"{l:g}u", ng=f"{ng}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.top = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *layer))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, mirror=False, rotate=False):
        """A mirrored cell is flipped about x, a rotated one turned 90 degrees."""
        if mirror:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi,
                                         x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y)),
                                         rotation=math.pi / 2 if rotate else 0.0))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0],
                                 texttype=TEXT[layer][1]))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(path)

    # ---- straps and vias ------------------------------------------------------------

    def hstrap(self, layer, y, x0, x1, width=TRACK):
        middle, length = (x0 + x1) / 2, max(abs(x1 - x0), 0.6)
        self.rect(layer, middle - length / 2, y - width / 2, middle + length / 2, y + width / 2)

    def vstrap(self, layer, x, y0, y1, width=TRACK):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, PAD)
        self.square(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, PAD)
        self.square(METAL3, x, y, PAD)

    def stack(self, x, y):
        """Metal1 to Metal3, with Metal2 enough for its minimum area."""
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, 0.4)

    def climb(self, x, y):
        """Metal2 to Metal5."""
        self.square(METAL2, x, y, 0.4)
        for cut, metal in ((VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
            self.square(cut, x, y, VIA)
            self.square(metal, x, y, 0.4)

    def riser(self, x, *stops):
        """Metal3 at x with a Via2 on each stop: a height, or a (tracks, net) it reaches."""
        heights = [stop if isinstance(stop, float) else stop[0].at(stop[1], x) for stop in stops]
        self.vstrap(METAL3, x, min(heights) - PAD / 2, max(heights) + PAD / 2)
        for y in heights:
            self.via2(x, y)

    # ---- devices --------------------------------------------------------------------

    def mos(self, device, x, y, gate, even, odd, mirror=False):
        """Place a MOS PCell, strap its gates below it and bring its columns up.

        gate, even and odd are the heights of Metal2 tracks, or None to leave
        that terminal in Metal1. A mirrored device keeps its extent from x to
        x + width with its first column on the right. Returns the x of the vias
        on each track.
        """
        self.place(device.cell, x + device.width if mirror else x, y, mirror=mirror)
        where = (lambda u: x + device.width - u) if mirror else (lambda u: x + u)
        left, right = sorted((where(device.gates[0][0]), where(device.gates[-1][2])))
        strap = y - ENDCAP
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
                self.vstrap(METAL1, centre, y + device.height, track, 0.16)
                self.via1(centre, track)
                taps[1 + i % 2].append(centre)
        return taps

    def strip(self, x0, x1, y):
        """Horizontal substrate tie centred on y, its Metal1 0.5 um high."""
        tap = pcell("ptap1", w="0.78u", l=f"{snap(x1 - x0):g}u")
        self.place(tap.cell, x1, y - 0.39, rotate=True)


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

    def label(self, net, name=None):
        self.drawing.label(METAL2, name or net, self.span[net][0], self.level[net])

    def draw(self):
        for net, (low, high) in self.span.items():
            self.drawing.hstrap(METAL2, self.level[net], low - PAD / 2, high + PAD / 2)


class Row(Tracks):
    """Devices of one finger width, gate tracks below them and column tracks above.

    below and above list the tracks from the devices outwards, each a tuple of
    nets that share one height side by side. A net that is both a gate and a
    drain has its gate track named NET/g.
    """

    def __init__(self, drawing, floor, height, below, above):
        self.y = floor + PITCH * (len(below) - 1) + GAP
        self.height = height
        level = {}
        for k, nets in enumerate(below):
            level.update((net, self.y - GAP - PITCH * k) for net in nets)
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
        """Devices outwards from start um off the axis, a well tie after each.

        Parts on the left are mirrored. Returns the outer edge's distance from the axis.
        """
        edge = start

        def put(width):
            nonlocal edge
            left = edge if side > 0 else -edge - width
            edge += width + GAP
            return left

        if inner:
            self.ntap(put(1.0), tie)
        for device, gate, even, odd in parts:
            self.mos(device, put(device.width), gate, even, odd, mirror=side < 0)
            self.ntap(put(1.0), tie)
        return edge - GAP

    def ntap(self, x, net):
        """Well tie 1 um wide (NBL.a), 0.5 um short of the row at both ends."""
        tap = pcell("ntap1", w="1u", l=f"{self.height - 1.0:g}u")
        self.drawing.place(tap.cell, x, self.y + 0.5)
        self.drawing.vstrap(METAL1, x + 0.5, self.y + self.height - 1.0, self.level[net], 0.5)
        self.drawing.via1(x + 0.5, self.at(net, x + 0.5))

    def well(self, x0, x1):
        self.drawing.rect(NWELL, x0 - 0.62, self.y - 0.62, x1 + 0.62, self.y + self.height + 0.62)

    def oxide(self, x0, x1):
        self.drawing.rect(THICKOX, x0 - 0.27, self.y - 0.52, x1 + 0.27, self.y + self.height + 0.52)


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------
# The column's axis is x = 0, with the outp half on the left. Risers of the
# right half stand at these x and the left half mirrors them.

COLUMN = {"tail": 0.0, "out": 4.0, "drain": 8.0, "low": 20.0, "gate": 26.0,
          "vtail": 40.0, "source": 46.0, "vss": 56.0, "vdd": 62.0}
TIES   = 57.0                                        # half length of the tail's ties
BUS    = ("vdd", "vss", "vbn", "vcm", "outp", "outn", None, "holdb")  # Metal2 across the whole core


def gain_stage(d):
    tail     = mos("n", 90,  2, 45)     # XMT in two halves
    unit     = mos("n", 50,  1, 10)     # one unit of the cross-quad
    dummy    = mos("n", 10,  1, 2)
    ncascode = mos("n", 100, 1, 10)     # XMCP, XMCN
    pcascode = mos("p", 100, 1, 10)     # XMKP, XMKN in halves
    load     = [mos("p", 140, 2, 14),   # XMLP, XMLN in two parts
                mos("p", 130, 2, 13)]
    injector = mos("p", 100, 2, 10)     # XMIP, XMIN in halves

    # ---- tail
    ties = [0.0]
    tails = [Row(d, 1.0, tail.height, [("vtail",)], [("vss",), ("tail",)])]
    tails.append(Row(d, tails[0].top + PITCH, tail.height, [("vtail",)], [("vss",), ("tail",)]))
    for row in tails:
        row.mos(tail, -tail.width / 2, "vtail", "vss", "tail")
        row.oxide(-tail.width / 2, tail.width / 2)
    ties.append(tails[1].top + 1.0)
    for y in ties:
        d.strip(-TIES, TIES, y)

    # ---- input pair, cross-quad
    # A Metal1 slab over each end's two dummies, from the tie below the pair to
    # the tie above it, holds all their terminals at vss.
    left = -(2 * dummy.width + 4 * unit.width + 5 * GAP) / 2
    lower = Row(d, ties[1] + 1.0, unit.height, [("inp",), ("inn",)],
                [("tail",), ("dp",), ("dn",)])
    upper = Row(d, lower.top + PITCH, unit.height, [("inn",), ("inp",)],
                [("tail",), ("dn",), ("dp",)])
    for row, order in ((lower, "BAAB"), (upper, "ABBA")):
        row.mos(dummy, left)
        for k, side in enumerate(order):
            gate, drain = ("inp", "dp") if side == "A" else ("inn", "dn")
            row.mos(unit, left + dummy.width + GAP + k * (unit.width + GAP), gate, "tail", drain)
        row.mos(dummy, -left - dummy.width)
        row.oxide(left, -left)
    ties.append(upper.top + 1.0)
    d.strip(left - 2.24, -left + 2.24, ties[2])
    for x in (left, -left - dummy.width):
        d.rect(METAL1, x + 0.07, ties[1], x + dummy.width - 0.07, ties[2])

    # ---- nmos cascodes
    ncascodes = Row(d, ties[2] + 1.0, ncascode.height, [("vcasn",)],
                    [("dn", "dp"), ("outp", "outn")])
    ncascodes.mos(ncascode, -GAP - ncascode.width, "vcasn", "dn", "outp", mirror=True)
    ncascodes.mos(ncascode, GAP, "vcasn", "dp", "outn")
    ncascodes.oxide(-GAP - ncascode.width, GAP + ncascode.width)

    # ---- pmos rows
    # Each device is split so that a well tie stands within 20 um of all its
    # P+ area (LU.a). Cascodes and injectors have their own wells, kept 2 um
    # apart across the axis so that the ties' buried layer clears the other
    # well (NBL.d).
    pcascodes = Row(d, ncascodes.top + PITCH, pcascode.height, [("vcasp",)],
                    [("lp", "ln"), ("outp", "outn")])
    loads = Row(d, pcascodes.top + PITCH, load[0].height, [("vbp",)], [("vdd",), ("lp", "ln")])
    injectors = Row(d, loads.top + PITCH, injector.height, [("ctlp", "ctln")],
                    [("sp", "sn"), ("outp", "outn")])
    loads.ntap(-0.5, "vdd")
    for side, out, low, control, source in ((-1, "outp", "lp", "ctlp", "sp"),
                                            (1, "outn", "ln", "ctln", "sn")):
        edge = pcascodes.group(side, 1.7, low, [(pcascode, "vcasp", low, out)] * 2)
        pcascodes.well(*sorted((1.7 * side, edge * side)))
        edge = loads.group(side, 1.5, "vdd", [(part, "vbp", "vdd", low) for part in load],
                           inner=False)
        loads.well(*sorted((0.0, edge * side)))
        edge = injectors.group(side, 1.7, source, [(injector, control, source, out)] * 2)
        injectors.well(*sorted((1.7 * side, edge * side)))

    # ---- Rdeg, shunt and bus
    base = injectors.top + 1.5
    ends = {"sp": rdeg(d, -1, base), "sn": rdeg(d, 1, base)}
    taps, shunt_top = shunt(d, TIES + 19.0, 3.0)
    floor = max(base + 8.0, shunt_top) + 1.0
    # holdb keeps a free track between it and outn
    bus = Tracks(d, {net: floor + PITCH * n for n, net in enumerate(BUS) if net})

    # ---- risers
    d.riser(COLUMN["tail"], *[(row, "tail") for row in tails + [lower, upper]])
    d.riser(-COLUMN["vtail"], *[(row, "vtail") for row in tails])
    for side, out, drain, gate, low, source in ((-1, "outp", "dn", "inp", "lp", "sp"),
                                                (1, "outn", "dp", "inn", "ln", "sn")):
        x = {name: side * value for name, value in COLUMN.items()}
        d.riser(x["out"], (ncascodes, out), (pcascodes, out), (injectors, out), (bus, out))
        d.riser(x["drain"], (lower, drain), (upper, drain), (ncascodes, drain))
        d.riser(x["low"], (pcascodes, low), (loads, low))
        d.riser(x["gate"], (lower, gate), (upper, gate))
        d.riser(x["vdd"], (loads, "vdd"), (bus, "vdd"))

        # Rdeg: far end to the injectors' source, near end to the vdd bus
        far, near = ends[source]
        d.hstrap(METAL2, far[1], far[0], x["source"])
        d.riser(x["source"], (injectors, source), far[1])
        d.vstrap(METAL2, near[0], near[1], bus.at("vdd", near[0]))

        # vss: substrate ties, tail sources and the bus
        for y in ties[:2]:
            d.stack(x["vss"], y)
        d.riser(x["vss"], *ties[:2], (tails[0], "vss"), (tails[1], "vss"), (bus, "vss"))
    for net, x, y in taps:
        d.riser(x, y, (bus, net))

    # ---- ports on the gate tracks
    for row, nets in ((tails[0], ["vtail"]), (lower, ["inp", "inn"]), (ncascodes, ["vcasn"]),
                      (pcascodes, ["vcasp"]), (loads, ["vbp"]), (injectors, ["ctlp", "ctln"])):
        for net in nets:
            row.label(net)
    for row in tails + [lower, upper, ncascodes, pcascodes, loads, injectors]:
        row.draw()
    return bus


def rdeg(d, side, base):
    """XRDP or XRDN, 134 um of rppd 2 um wide in three segments on its side.

    Returns the Via1 at the far end from the axis and at the near end.
    """
    length = snap(134 / 3)
    segment = pcell("rppd", w="2u", l=f"{length:g}u", b="0")
    near, far = 3.0 * side, (3.0 + length) * side
    heads = []
    for n in range(3):
        y = base + 3.0 * n
        d.place(segment.cell, max(near, far), y, rotate=True)
        heads.append(y + 1.0)
    inner, outer = near - 0.28 * side, far + 0.28 * side   # head Metal1 centres
    d.vstrap(METAL1, inner, heads[0] - 0.98, heads[1] + 0.98)
    d.vstrap(METAL1, outer, heads[1] - 0.98, heads[2] + 0.98)
    d.via1(outer, heads[0])
    d.via1(inner, heads[2])
    return (outer, heads[0]), (inner, heads[2])


def shunt(d, x0, y0):
    """XRSP and XRSN, 1155 um of rppd 1 um wide each, in 12 segments interleaved A B A B.

    Each half runs from its output at the array's edge to vcm at the centre:
    through its segments in the left half towards the centre, one long join,
    then through its segments in the right half towards the centre. Returns
    the ends as (net, x, y) and the top of the array.
    """
    count = 12
    length = snap(1155 / count)
    segment = pcell("rppd", w="1u", l=f"{length:g}u", b="0")
    half = count // 2
    chains = {"outp": list(range(0, 2 * half, 2)) + list(range(4 * half - 1, 2 * half, -2)),
              "outn": list(range(4 * half - 2, 2 * half - 1, -2)) + list(range(1, 2 * half, 2))}
    for column in range(2 * count):
        d.place(segment.cell, x0 + 2.0 * column, y0)

    # ---- joins, alternately at the bottom and top, the ends at the top
    spans = {"top": [], "bottom": []}
    for net, chain in chains.items():
        spans["top"].append((chain[0], chain[0], net))
        for n in range(count - 1):
            a, b = sorted(chain[n:n + 2])
            spans["bottom" if n % 2 == 0 else "top"].append((a, b, None))
    ends = sorted(chain[-1] for chain in chains.values())
    spans["top"].append((ends[0], ends[1], "vcm"))

    # ---- tracks, each join on the nearest height it fits
    taps = []
    for side, sign, head in (("top", 1, y0 + length + 0.28), ("bottom", -1, y0 - 0.28)):
        last = []
        for a, b, net in sorted(spans[side]):
            level = next((n for n, end in enumerate(last) if end < a), len(last))
            last[level:level + 1] = [b]
            y = head + sign * (GAP + PITCH * level)
            for column in (a, b):
                x = x0 + 2.0 * column + 0.5
                d.vstrap(METAL1, x, head, y, 0.16)
                d.via1(x, y)
            d.hstrap(METAL2, y, x0 + 2.0 * a + 0.5 - PAD / 2, x0 + 2.0 * b + 0.5 + PAD / 2)
            if net:
                taps.append((net, x0 + 2.0 * a + 0.5, y))
        if side == "top":
            top = head + GAP + PITCH * (len(last) - 1) + PAD / 2
    return taps, top


# ------------------------------------------------------------------------------
# Servo
# ------------------------------------------------------------------------------
# Drawn once as its own cell, from x = 0 beside the gain stage outwards; the
# outp copy is mirrored. The riser columns fall inside the devices they serve,
# so a change of MOS sizes needs a look at them; Rz and Cc follow SERVO.

RISERS = {"in": 2.0, "y": 5.5, "da": 7.5, "ref": 9.5, "vbn": 13.0, "db": 17.0,
          "holdb": 20.5, "x": 22.0, "out": 24.0, "vdd": 27.0, "vss": 28.5}
PRESET = 18.0     # x of the preset switch, right of the first mirror's well tie
BLOCK  = 31.0     # width of the device rows
MIM    = 5625     # largest MIM the kit allows, um2 (MIM.g)


def servo():
    """Returns the drawing, its ports and its bus entries as (net, x, y)."""
    d = Drawing("servo")
    split = SERVO["input"]
    piece  = mos("n", split["w"] / split["ng"], split["l"], 1)
    sink, quart = mos("n", **SERVO["sink"]), mos("n", **SERVO["quart"])
    bias   = mos("n", **SERVO["bias"])
    mirror, divide = mos("p", **SERVO["mirror"]), mos("p", **SERVO["divide"])
    copy, part = mos("p", **SERVO["copy"]), mos("p", **SERVO["part"])
    driver = mos("p", **SERVO["driver"])
    preset = mos("p", **SERVO["preset"])

    # ---- nmos rows
    ties = [0.0]
    output = Row(d, 1.0, bias.height, [("vbn",)], [("vss",), ("out",)])
    output.mos(bias, GAP, "vbn", "vss", "out")
    output.oxide(GAP, GAP + bias.width)
    sinks = Row(d, output.top + PITCH, sink.height, [("y/g",)], [("vss",), ("y", "x", "z")])
    sinks.mos(sink, GAP, "y/g", "vss", "y")
    sinks.mos(quart, 2 * GAP + sink.width, "y/g", "vss", "x")
    sinks.oxide(GAP, 2 * GAP + sink.width + quart.width)
    ties.append(sinks.top + 1.0)
    pair = Row(d, ties[-1] + 1.0, piece.height, [("in",), ("ref",)],
               [("itail",), ("da",), ("db",)])
    order = "ABBA" * (split["ng"] // 2)
    for k, side in enumerate(order):
        gate, drain = ("in", "da") if side == "A" else ("ref", "db")
        pair.mos(piece, GAP + k * (piece.width + GAP), gate, "itail", drain)
    pair.oxide(GAP, len(order) * (piece.width + GAP))
    ties.append(pair.top + 1.0)
    for y in ties:
        d.strip(0.0, BLOCK, y)

    # ---- pmos rows, one well at vdd
    mirrors = [Row(d, ties[-1] + 1.0, mirror.height, [("da/g", "holdb")],
                   [("vdd",), ("da", "x"), ("out",)])]
    mirrors.append(Row(d, mirrors[0].top + PITCH, divide.height, [("db/g",)],
                       [("vdd",), ("db",)]))
    copies = Row(d, mirrors[1].top + PITCH, max(copy.height, driver.height),
                 [("da/g", "db/g", "x/g")], [("vdd",), ("y", "x", "out")])
    for row, device, net in zip(mirrors, (mirror, divide), ("da", "db")):
        row.ntap(GAP, "vdd")
        row.mos(device, 3.0, net + "/g", "vdd", net)
        row.ntap(4.0 + device.width, "vdd")
    mirrors[0].mos(preset, PRESET, "holdb", "out", "x")
    copies.ntap(GAP, "vdd")
    x = 3.0
    for device, gate, drain in ((copy, "da/g", "y"), (part, "db/g", "x"), (driver, "x/g", "out")):
        copies.mos(device, x, gate, "vdd", drain)
        x += device.width + GAP
    copies.ntap(x, "vdd")
    d.rect(NWELL, 0.38, mirrors[0].y - 0.62, 5.62 + divide.width, copies.y + copies.height + 0.62)

    # ---- Rz, straight segments in series, both ends at the bottom
    count = 2 * math.ceil(SERVO["rz"]["l"] / 160)
    length = snap(SERVO["rz"]["l"] / count)
    segment = pcell("rppd", w=f"{SERVO['rz']['w']}u", l=f"{length:g}u", b="0")
    base = sinks.level["x"] + 1.5
    heads = [BLOCK + 2.5 + 2.0 * n for n in range(count)]
    for x in heads:
        d.place(segment.cell, x - 0.5, base)
    for n in range(count - 1):
        y = base + length + 0.28 if n % 2 == 0 else base - 0.28
        d.hstrap(METAL1, y, heads[n], heads[n + 1])
    for x, net in ((heads[0], "x"), (heads[-1], "z")):
        d.vstrap(METAL1, x, base - 0.28, sinks.level[net], 0.16)
        d.via1(x, sinks.at(net, x))

    # ---- Cc
    # A grid of equal MIMs in parallel, their bottom plates abutting and one
    # TopMetal1 over all, keeps each under the kit's largest.
    left = heads[-1] + 5.5
    grid = math.ceil(math.sqrt(SERVO["cc"]["w"] * SERVO["cc"]["l"] / MIM))
    w, l = (snap(SERVO["cc"][side] / grid) for side in ("w", "l"))
    part = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    for column in range(grid):
        for row in range(grid):
            d.place(part.cell, left + column * (w + 1.2), 1.0 + row * (l + 1.2))
    right, high = left + grid * w + (grid - 1) * 1.2, 1.0 + grid * l + (grid - 1) * 1.2
    d.rect(METAL5, left - 0.6, 0.4, right + 0.6, high + 0.6)
    d.rect(TOPMETAL1, left - 0.04, 1.33, right + 0.04, high - 0.33)

    # ---- Cc plates: bottom to z, top to out through its own Metal5 landing
    x, y = left - 2.0, sinks.at("z", left - 2.0)
    d.climb(x, y)
    d.rect(METAL5, x - 0.5, y - 0.5, left, y + 0.5)
    x, y = left - 2.6, copies.at("out", left - 2.6)
    d.climb(x, y)
    d.square(METAL5, x, y, 1.0)
    d.square(TOPVIA1, x, y, 0.42)
    d.rect(TOPMETAL1, x - 0.8, y - 0.82, left + 1.0, y + 0.82)

    # ---- risers
    d.riser(RISERS["y"], (sinks, "y/g"), (sinks, "y"), (copies, "y"))
    d.riser(RISERS["da"], (pair, "da"), (mirrors[0], "da/g"), (mirrors[0], "da"), (copies, "da/g"))
    d.riser(RISERS["db"], (pair, "db"), (mirrors[1], "db/g"), (mirrors[1], "db"), (copies, "db/g"))
    d.riser(RISERS["x"], (sinks, "x"), (mirrors[0], "x"), (copies, "x/g"), (copies, "x"))
    d.riser(RISERS["out"], (output, "out"), (mirrors[0], "out"), (copies, "out"))
    d.riser(RISERS["vdd"], *[(row, "vdd") for row in mirrors + [copies]])
    for y in ties:
        d.stack(RISERS["vss"], y)
    d.riser(RISERS["vss"], *ties, (output, "vss"), (sinks, "vss"))

    entries = [("in", RISERS["in"], pair.at("in", RISERS["in"])),
               ("ref", RISERS["ref"], pair.at("ref", RISERS["ref"])),
               ("vbn", RISERS["vbn"], output.at("vbn", RISERS["vbn"])),
               ("holdb", RISERS["holdb"], mirrors[0].at("holdb", RISERS["holdb"])),
               ("vdd", RISERS["vdd"], copies.level["vdd"]),
               ("vss", RISERS["vss"], ties[-1])]
    ports = {"out": (RISERS["out"], copies.level["out"]), "itail": (1.5, pair.level["itail"])}
    for row in [output, sinks, pair] + mirrors + [copies]:
        row.draw()
    return d, ports, entries


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def main():
    d = Drawing("pc_core")
    bus = gain_stage(d)

    # ---- servos, the outp one mirrored on the left
    cell, ports, entries = servo()
    for origin, side, out, itail, signal in ((-TIES - 17.0, -1, "servop", "itail1", "outp"),
                                             (TIES + 68.0, 1, "servon", "itail2", "outn")):
        d.place(cell.top, origin, 0.0, mirror=side < 0)
        for name, x, y in entries:
            net = {"in": signal, "ref": "vcm"}.get(name, name)
            d.riser(origin + side * x, y, (bus, net))
        for port, name in (("out", out), ("itail", itail)):
            x, y = ports[port]
            d.label(METAL2, name, origin + side * x, y)

    # ---- bus
    for net in filter(None, BUS):
        bus.label(net)
    bus.draw()

    d.write(OUTPUT)
    (x0, y0), (x1, y1) = d.top.bounding_box()
    print(f"pc_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
