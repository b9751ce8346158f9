# ------------------------------------------------------------------------------
# test_crossings.py        crossing report against known values
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES  = ROOT / "tests" / "cases" / "crossings"
LIMITS = {"gain": (44, None, "dB"), "bandwidth": (150e3, None, "Hz"),
          "divider_test": (-15, 15, "%")}


def test_values_read():
    values = crossings.read_values(CASES / "values.csv")
    assert values[0] == ("gain", "ss_hot", 47.5, "schematic")
    assert values[2] == ("bandwidth", "ss_hot", None, "schematic")
    assert len(values) == 6


@pytest.mark.parametrize("row, value, expected", [
    ("gain", 44.1, "met"), ("gain", 43.9, "missed"),
    ("divider_test", 14.9, "met"), ("divider_test", 15.1, "missed"),
    ("divider_test", -14.9, "met"), ("divider_test", -15.1, "missed"),
    ("gain", None, "no value"),
])
def test_status_both_bounds(row, value, expected):
    assert crossings.status(value, LIMITS[row]) == expected


def test_report_lists_each_miss():
    values = crossings.read_values(CASES / "values.csv")
    results = {bench: values for bench, _ in crossings.BENCHES}
    text, missed = crossings.report(results, LIMITS, "a test run")
    assert {(row, corner) for _, row, corner, _ in missed} == {
        ("gain", "ff_cold"), ("bandwidth", "ss_hot"),
        ("divider_test", "ff_low"), ("divider_test", "ss_high")}
    assert "a test run" in text and "at least 44 dB" in text and "-15 to 15 %" in text


def test_limits_from_files():
    limits = crossings.read_limits([ROOT / path for path in crossings.LIMITS])
    assert limits["gain"][0] == 44
    assert limits["divider_test"][:2] == (-15, 15)
    assert "test_offset_mc" not in limits


def test_missing_values(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        crossings.read_values(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,4x7,dB,schematic\n")
    with pytest.raises(SystemExit, match="unparsed value"):
        crossings.read_values(path)


def test_garbled_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;place;figure\ngain;tt;47\n")
    with pytest.raises(SystemExit, match="header lacks"):
        crossings.read_values(path)


def test_row_without_value_is_listed():
    limits = dict(LIMITS, stability=(45, None, "deg", "loop"))
    values = [("stability", "ss_hot", 89.6, "extracted")]
    others = crossings.read_values(CASES / "values.csv")
    results = {bench: values if bench == "loop" else others for bench, _ in crossings.BENCHES}
    text, missed = crossings.report(results, limits, "a test run")
    gaps = {corner for bench, row, corner, value in missed if row == "stability"}
    assert gaps == {corner for corner, _ in crossings.CORNERS} - {"ss_hot"}
    assert all(value is None for _, row, _, value in missed if row == "stability")


def test_rows_at_their_own_crossing_left_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "ripple"\nfigure = "divider.ripple_pct"\nmax = 5\n\n'
                    '[[spec]]\nname = "ripple_cold"\nfigure = "divider.ripple_pct"\nmax = 5\n'
                    'corners = ["fast"]\nat = { temp = 0 }\n')
    limits = crossings.read_limits([path])
    assert set(limits) == {"ripple"}
    assert limits["ripple"][3] == "divider"
