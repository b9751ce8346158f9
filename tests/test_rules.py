# ------------------------------------------------------------------------------
# test_rules.py            rule measurement on small known layouts
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV  = (1, 0)
CONT   = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
TM2    = (134, 0)


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

def write(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(layer, width, gap, run, wide_first=True, narrow=None):
    narrow = width if narrow is None else narrow
    first, second = (width, narrow) if wide_first else (narrow, width)
    return [(layer, (0, 0, first, run)), (layer, (first + gap, 0, first + gap + second, run))]


def figures(tmp_path, shapes):
    return rules.measure(write(tmp_path, shapes))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# The tie spans x 0 to 1; each case's N+ starts at the given distance from its
# right edge.

@pytest.mark.parametrize("distance, expected", [(5.0, 0), (18.9, 0), (21.0, 1), (40.0, 1)])
def test_latchup_reach(tmp_path, distance, expected):
    shapes = tie(0, 0) + n_plus(1 + distance, 0, 2 + distance, 1)
    assert figures(tmp_path, shapes)["lu_b_violations"] == expected


def test_latchup_any_part(tmp_path):
    # a strip that starts near the tie and ends past the reach
    shapes = tie(0, 0) + n_plus(5, 0, 30, 1)
    assert figures(tmp_path, shapes)["lu_b_violations"] == 1


def test_latchup_either_side(tmp_path):
    shapes = tie(50, 0) + n_plus(30.5, 0, 31.5, 1) + n_plus(73, 0, 74, 1)
    assert figures(tmp_path, shapes)["lu_b_violations"] == 1


def test_latchup_diagonal(tmp_path):
    # far corners 13 um (18.4 um away) and 14.5 um (20.5 um away) in x and y
    # from the tie's corner
    inside = tie(0, 0) + n_plus(13, 13, 14, 14)
    outside = tie(0, 0) + n_plus(14.5, 14.5, 15.5, 15.5)
    assert figures(tmp_path, inside)["lu_b_violations"] == 0
    assert figures(tmp_path, outside)["lu_b_violations"] == 1


def test_latchup_well_and_tie_kinds(tmp_path):
    in_well = tie(0, 0) + n_plus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    assert figures(tmp_path, in_well)["lu_b_violations"] == 0

    # a P+ area with no contact is no tie
    open_tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))] + n_plus(5, 0, 6, 1)
    assert figures(tmp_path, open_tie)["lu_b_violations"] == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, gap, run, name, expected", [
    (METAL1, 0.50, 0.22, 5.0,  "metal1_wide_space",    0),
    (METAL1, 0.50, 0.21, 5.0,  "metal1_wide_space",    1),
    (METAL1, 0.30, 0.19, 5.0,  "metal1_wide_space",    0),
    (METAL1, 0.50, 0.20, 1.0,  "metal1_wide_space",    0),
    (METAL1, 0.50, 0.20, 1.1,  "metal1_wide_space",    1),
    (METAL1, 11.0, 0.60, 11.0, "metal1_wide_space",    0),
    (METAL1, 11.0, 0.50, 11.0, "metal1_wide_space",    1),
    (METAL2, 0.40, 0.24, 5.0,  "metal2_5_wide_space",  0),
    (METAL2, 0.40, 0.23, 5.0,  "metal2_5_wide_space",  1),
    (METAL2, 0.39, 0.22, 5.0,  "metal2_5_wide_space",  0),
    (METAL2, 11.0, 0.50, 11.0, "metal2_5_wide_space",  1),
    (TM2,    6.0,  5.0,  60.0, "topmetal2_wide_space", 0),
    (TM2,    6.0,  4.9,  60.0, "topmetal2_wide_space", 1),
    (TM2,    6.0,  4.0,  50.0, "topmetal2_wide_space", 0),
    (TM2,    5.0,  4.0,  60.0, "topmetal2_wide_space", 0),
])
def test_wide_space(tmp_path, layer, width, gap, run, name, expected):
    result = figures(tmp_path, lines(layer, width, gap, run))
    assert result[name] == expected
    assert sum(result.values()) == expected


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_beside_narrow_either_order(tmp_path, wide_first):
    clean = lines(METAL2, 0.5, 0.24, 5.0, wide_first, narrow=0.2)
    close = lines(METAL2, 0.5, 0.22, 5.0, wide_first, narrow=0.2)
    assert figures(tmp_path, clean)["metal2_5_wide_space"] == 0
    assert figures(tmp_path, close)["metal2_5_wide_space"] == 1


def test_wide_space_on_upper_metals(tmp_path):
    shapes = lines((30, 0), 0.5, 0.22, 5.0) + lines((67, 0), 0.5, 0.22, 5.0)
    assert figures(tmp_path, shapes)["metal2_5_wide_space"] == 2


def test_one_polygon_is_no_violation(tmp_path):
    # a wide pad with a narrow arm of the same metal
    shapes = [(METAL1, (0, 0, 5, 5)), (METAL1, (5, 2, 9, 2.2))]
    assert figures(tmp_path, shapes)["metal1_wide_space"] == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(SystemExit, match="unreadable"):
        rules.measure(path)


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(SystemExit, match="2 top cells"):
        rules.measure(path)


def test_netlist_names_the_top_cell(tmp_path):
    path = write(tmp_path, tie(0, 0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt top a b\nR1 a b 1k\n.ends top\n")
    assert rules.measure(path, netlist)["lu_b_violations"] == 0
    netlist.write_text("* cells\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SystemExit, match="no .subckt top"):
        rules.measure(path, netlist)
    with pytest.raises(SystemExit, match="no such file"):
        rules.measure(path, tmp_path / "absent.spice")


def test_command_line(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + n_plus(30, 0, 31, 1))
    assert rules.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"lu_b_violations": "1", "metal1_wide_space": "0",
                       "metal2_5_wide_space": "0", "topmetal2_wide_space": "0"}
