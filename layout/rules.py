#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py                 latch-up reach and wide-metal spacing
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)

LU_B_REACH = 20.0    # um, N+ outside a well to a substrate tie
CIRCLE     = 64      # vertices of the polygon inscribed in the reach

# Rows of (figure, layers, wider than um, run above um, space um).
WIDE_RULES = [
    ("metal1_wide_space",    [(8, 0)],                              0.30,  1.0, 0.22),
    ("metal1_wide_space",    [(8, 0)],                              10.0, 10.0, 0.60),
    ("metal2_5_wide_space",  [(10, 0), (30, 0), (50, 0), (67, 0)],  0.39,  1.0, 0.24),
    ("metal2_5_wide_space",  [(10, 0), (30, 0), (50, 0), (67, 0)],  10.0, 10.0, 0.60),
    ("topmetal2_wide_space", [(134, 0)],                            5.0,  50.0, 5.00),
]


def fail(message):
    raise SystemExit(f"rules: {message}")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_top(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: unreadable: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return round(value / layout.dbu)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_violations(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT)

    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)

    # The inscribed polygon falls short of the circle by 24 nm at most, so the
    # reach is never overstated.
    radius = LU_B_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE)))
                         for k in range(CIRCLE)])
    reach = ties.minkowski_sum(circle)

    beyond = n_plus - reach
    return n_plus.interacting(beyond).count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space_violations(layout, top, layers, wider, run, space):
    count = 0
    limit = microns(layout, run)
    for layer in layers:
        metal = region(layout, top, layer)
        half = microns(layout, wider / 2)
        wide_edges = (metal.sized(-half).sized(half) & metal).edges()
        pairs = metal.space_check(microns(layout, space), False, db.Region.Euclidian,
                                  None, limit + 1, None)

        # A pair counts where one side runs along a wide line for the whole run.
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                along = db.Edges([edge]) & wide_edges
                if along.length() > limit:
                    count += 1
                    break
    return count


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check_netlist(path, name):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return
    fail(f"{path}: no .subckt {name}, so the layout is not this circuit's")


def measure(path, netlist=None):
    layout, top = read_top(Path(path))
    if netlist is not None:
        check_netlist(netlist, top.name)
    figures = {"lu_b_violations": latchup_violations(layout, top)}
    for name, layers, wider, run, space in WIDE_RULES:
        figures.setdefault(name, 0)
        figures[name] += wide_space_violations(layout, top, layers, wider, run, space)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up reach and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="extracted netlist whose circuit the layout must be")
    args = parser.parse_args(argv)
    for name, value in measure(args.gds, args.netlist).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
