# ------------------------------------------------------------------------------
# test_reduce_netlist.py   merging parallel fingers of a known netlist
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import reduce_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reduce" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[words[0]] = (words[1:5], params)
    return found


def test_fingers_merged():
    text, before, after = reduce_netlist.reduce(CASE.read_text())
    assert (before, after) == (5, 3)
    merged = devices(text)
    nodes, params = merged["X0"]
    assert nodes == ["a", "b", "c", "vss"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"

    # X1 runs from c to a, so its source side adds to X0's drain side
    assert float(params["ad"]) == pytest.approx((0.95 + 1.7 + 0.95) * 1e-12)
    assert float(params["as"]) == pytest.approx((0.5 + 0.4 + 0.95) * 1e-12)
    assert float(params["pd"]) == pytest.approx((5.38 + 10.68 + 5.38) * 1e-6)
    assert float(params["ps"]) == pytest.approx((3 + 2 + 5.38) * 1e-6)
    assert "X1" not in merged and "X2" not in merged


def test_other_lengths_and_kinds_kept():
    text, _, _ = reduce_netlist.reduce(CASE.read_text())
    merged = devices(text)
    assert merged["X3"][1]["l"] == "2u" and merged["X3"][1]["ng"] == "1"
    assert merged["X4"][0] == ["vdd", "a", "b", "vdd"]
    assert "X5 a c vss rppd l=96.25u w=1u" in text
    assert "X6 b vss cap_cmim l=58u w=57.5u" in text
    assert "C0 a vss 1.5e-15" in text
    assert text.index("X0") < text.index("X3") < text.index("X5")


def test_different_gate_not_merged():
    text = ("X0 a b c vss sg13_hv_nmos w=5u l=1u\n"
            "X1 a d c vss sg13_hv_nmos w=5u l=1u\n")
    assert reduce_netlist.reduce(text)[1:] == (2, 2)


def test_unequal_junction_parameters_refused():
    text = ("X0 a b c vss sg13_hv_nmos ad=1p w=5u l=1u\n"
            "X1 a b c vss sg13_hv_nmos w=5u l=1u\n")
    with pytest.raises(SystemExit, match="differ"):
        reduce_netlist.reduce(text)


def test_garbled_value():
    text = "X0 a b c vss sg13_hv_nmos ad=1q w=5u l=1u\n"
    with pytest.raises(SystemExit, match="unparsed value"):
        reduce_netlist.reduce(text)


def test_missing_width():
    with pytest.raises(SystemExit, match="without w"):
        reduce_netlist.reduce("X0 a b c vss sg13_hv_nmos l=1u\n")


def test_command_line(tmp_path, capsys):
    output = tmp_path / "reduced.spice"
    assert reduce_netlist.main([str(CASE), str(output)]) == 0
    assert "5 MOS fingers merged into 3 devices" in capsys.readouterr().out
    assert devices(output.read_text())["X0"][1]["ng"] == "3"
    with pytest.raises(SystemExit, match="no such file"):
        reduce_netlist.main([str(tmp_path / "absent.spice"), str(output)])
