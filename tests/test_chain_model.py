# ------------------------------------------------------------------------------
# test_chain_model.py      chain model, its fits and records on known cases
# ------------------------------------------------------------------------------
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks                     # noqa: E402
import chain_bench                # noqa: E402
import purecouple_model as model  # noqa: E402
import records                    # noqa: E402



def stage(corner_hz, gain=100.0):
    """A first-order high-pass: gm1 R/2 = gain, a pure integrator, no output pole.

    The loop gain is k (R/2) unity / s, so unity sets the corner.
    """
    r_half = gain / 1e-3
    servo = model.Servo(unity=2 * math.pi * corner_hz / (1e-4 * r_half), zeros=(), poles=(),
                        v_lin=0.1)
    return model.Parameters(
        gm1=1e-3, r_half=r_half, r_out=math.inf, c_out=1e-21, k=1e-4, c_c=10e-12,
        normal=servo, test=replace(servo, unity=16 * servo.unity),
        servo_offset_p=0.0, servo_offset_n=0.0, injector_up=20e-6, injector_down=10e-6,
        pair_sid=0.0, pair_sfl=0.0, load_sid=0.0, load_sfl=0.0,
        injector_sid=0.0, injector_gm=1.0, temperature=300.0)


# ------------------------------------------------------------------------------
# Two high-passes in cascade
# ------------------------------------------------------------------------------

def test_stage_of_the_cases_has_its_corner():
    assert model.highpass_corner_hz(stage(1e3)) == pytest.approx(1e3, rel=1e-12)
    assert model.highpass_corner_hz(stage(1e3, gain=50.0)) == pytest.approx(1e3, rel=1e-12)


def test_equal_corners_give_sqrt_of_one_plus_sqrt2():
    # |H|^2 = (f^4 / (f^2 + fc^2)^2) = 1/2 gives f^2 = fc^2 (1 + sqrt 2)
    expected = 1e3 * math.sqrt(1 + math.sqrt(2))
    assert expected == pytest.approx(1553.774, rel=1e-6)
    assert model.chain_highpass_corner_hz(stage(1e3), stage(1e3)) == pytest.approx(expected, rel=1e-6)
    assert model.cascade_corner_hz(1e3, 1e3) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [(1e3, 280.0), (280.0, 1e3)])
def test_unequal_corners_in_either_order(order):
    # f2 = 0.28 f1: f^4 - 1.0784 f1^2 f^2 - 0.0784 f1^4 = 0
    expected = 1e3 * math.sqrt((1.0784 + math.sqrt(1.0784 ** 2 + 4 * 0.0784)) / 2)
    assert expected == pytest.approx(1070.87, rel=1e-5)
    first, second = (stage(f) for f in order)
    assert model.chain_highpass_corner_hz(first, second) == pytest.approx(expected, rel=1e-6)
    assert model.cascade_corner_hz(*order) == pytest.approx(expected, rel=1e-12)


def test_corner_ratio_catches_a_factor_of_two():
    # f2 = f1 / 2: f^2 = f1^2 (1.25 + sqrt(2.5625)) / 2
    chain = model.chain_highpass_corner_hz(stage(1e3), stage(500.0))
    assert chain / 1e3 == pytest.approx(1.19390, rel=1e-5)
    assert model.chain_highpass_corner_hz(stage(2e3), stage(500.0)) / chain == pytest.approx(
        2 * model.cascade_corner_hz(1.0, 0.25) / model.cascade_corner_hz(1.0, 0.5), rel=1e-6)


def test_a_far_lower_second_corner_leaves_the_first():
    assert model.chain_highpass_corner_hz(stage(1e3), stage(1.0)) == pytest.approx(1e3, rel=1e-5)


def test_chain_gain_is_the_product_of_the_stages():
    first, second = stage(1e3, gain=100.0), stage(300.0, gain=50.0)
    f = 20e3
    value = complex(model.chain_gain(f, first, second))
    expected = (100 / (1 - 1j * 1e3 / f)) * (50 / (1 - 1j * 300.0 / f))
    assert value == pytest.approx(expected, rel=1e-9)
    assert float(model.chain_gain_db(f, first, second)) == pytest.approx(
        20 * math.log10(abs(expected)), abs=1e-9)


def test_corner_under_the_grid_fails():
    with pytest.raises(ValueError):
        model.chain_highpass_corner_hz(stage(0.1), stage(0.1))


# ------------------------------------------------------------------------------
# Corner read from a sampled response
# ------------------------------------------------------------------------------

def sampled_highpass(corner_hz, points_per_decade=20):
    f = np.geomspace(2, 20e6, 6 * points_per_decade + 1)
    s = 1j * f / corner_hz
    return f, 1000 * s / (1 + s) / (1 + 1j * f / 1e6)


@pytest.mark.parametrize("corner_hz", [900.0, 1800.0])
def test_lower_corner_of_a_sampled_highpass(corner_hz):
    f, response = sampled_highpass(corner_hz)
    assert blocks.lower_corner_hz(f, response) == pytest.approx(corner_hz, rel=5e-3)


def test_lower_corner_of_a_flat_response_fails():
    f = np.geomspace(2, 20e6, 121)
    with pytest.raises(blocks.BlockError):
        blocks.lower_corner_hz(f, np.full(f.size, 100.0 + 0j))


def test_lower_corner_of_a_garbled_response_fails():
    f, response = sampled_highpass(1e3)
    response[10] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.lower_corner_hz(f, response)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_bench_figures_against_a_known_transistor_gain():
    first, second = stage(1e3, gain=100.0), stage(300.0, gain=50.0)
    model_db = float(model.chain_gain_db(20e3, first, second))
    low = 10 ** ((model_db - 0.3) / 20)
    for transistor in (low, -low):
        result = chain_bench.figures(first, second, transistor, 1100.0, [100.0, 50.0])
        assert result["gain_error_db"] == pytest.approx(0.3, abs=1e-9)
        assert result["transistor_chain_gain_db"] == pytest.approx(model_db - 0.3, abs=1e-9)
    assert result["fhp_ratio"] == pytest.approx(0.3)
    assert result["stage2_transistor_gain_db"] == pytest.approx(20 * math.log10(50))
    high = chain_bench.figures(first, second, 10 ** ((model_db + 0.3) / 20), 1100.0, [100.0, 50.0])
    assert high["gain_error_db"] == pytest.approx(0.3, abs=1e-9)


def test_chain_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert chain_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Stage 2 netlist and the decks' helpers
# ------------------------------------------------------------------------------

def test_stage2_groups_from_its_blocks():
    text = "\n".join((ROOT / "blocks" / name).read_text()
                     for name in ("pc_gain2.spice", "pc_servo.spice", "pc_core2.spice"))
    devices = blocks.elements(blocks.subcircuits(text), blocks.TOP2, blocks.INSTANCE2)
    groups = blocks.device_groups(devices, blocks.TOP2)
    assert len(groups[("pair", "p")]) == 4 and len(groups[("pair", "n")]) == 4
    assert [d.path for d in groups[("injector", "n")]] == ["xcore2.xgain.xmin"]
    assert [d.path for d in groups[("load", "p")]] == ["xcore2.xgain.xmlp"]
    copy = blocks.compensation_copy(devices, node="cc2", name="XCCB")
    assert copy.split("\n") == ["XCCB0  cc2  0  cap_cmim  w=115u l=116u"]
    lines = blocks.probe_lines(groups, "test", "stage2_")
    assert "let stage2_test_pair_p_gm = abs(@n.xcore2.xgain.xma1.nsg13_hv_nmos[gm]" in lines


def test_nodesets_from_the_last_row(tmp_path):
    table = tmp_path / "nodes.txt"
    table.write_text(" time a xcore.b vdd#branch time\n 0.0 1.0 2.0 3.0 0.0\n"
                     " 1.0 1.5 2.5 -1e-3 1.0\n")
    assert blocks.nodesets(table) == ".nodeset v(a)=1.5\n.nodeset v(xcore.b)=2.5\n"


@pytest.mark.parametrize("text", ["", " time a\n", " time a\n 0.0 nan\n", " time a\n 0.0 1.0x\n",
                                  " time a b\n 0.0 1.0\n", " a b\n 1.0 2.0\n"])
def test_garbled_nodesets_fail(tmp_path, text):
    table = tmp_path / "nodes.txt"
    table.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.nodesets(table)


def test_missing_nodesets_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.nodesets(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Chain records
# ------------------------------------------------------------------------------

FIGURES = {"transistor_chain_fhp_hz": 1100.0, "transistor_chain_gain_db": 73.0,
           "stage1_transistor_gain_db": 40.0, "stage2_transistor_gain_db": 33.0}


def write_chain_run(folder, name, corner, seed, first, second, figures=FIGURES):
    """A record as the bench writes it; a record holds finite values only."""
    run = folder / name
    run.mkdir(parents=True)
    record = {"corner": corner, "seed": seed, "stage1": replace(first, r_out=1e15).to_dict(),
              "stage2": replace(second, r_out=1e15).to_dict(), "figures": figures}
    (run / records.CHAIN_RECORD).write_text(json.dumps(record))
    return run / records.CHAIN_RECORD


def test_chain_record_at_three_corners(tmp_path):
    for number, corner in enumerate(records.CORNERS):
        write_chain_run(tmp_path, corner, corner, "", stage(1e3 * (number + 1)), stage(280.0))
    text = records.chain_record(records.load_chain(tmp_path))
    line = next(row for row in text.split("\n") if row.startswith("stage 1 f_hp"))
    assert line.split()[-3:] == ["1000", "2000", "3000"]
    line = next(row for row in text.split("\n") if row.startswith("chain f_hp, model"))
    assert line.split()[-3] == f"{model.cascade_corner_hz(1e3, 280.0):.0f}"


def test_chain_record_needs_every_corner(tmp_path):
    write_chain_run(tmp_path, "tt", "tt", "", stage(1e3), stage(280.0))
    with pytest.raises(SystemExit):
        records.chain_record(records.load_chain(tmp_path))


def test_chain_records_without_runs_fail(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    record = {"corner": "tt", "seed": "", "parameters": replace(stage(1e3), r_out=1e15).to_dict(),
              "figures": {}}
    (run / "parameters.json").write_text(json.dumps(record))
    with pytest.raises(SystemExit):
        records.load_chain(tmp_path)


@pytest.mark.parametrize("garble", ["no stage2", "stage2 k text", "stage1 gm1 nan", "no figures",
                                    "figure nan", "figure text", "not json"])
def test_missing_or_garbled_chain_record_fails(tmp_path, garble):
    path = write_chain_run(tmp_path, "tt", "tt", "", stage(1e3), stage(280.0))
    record = json.loads(path.read_text())
    if garble == "no stage2":
        del record["stage2"]
    elif garble == "stage2 k text":
        record["stage2"]["k"] = "2.4e-5 S"
    elif garble == "stage1 gm1 nan":
        record["stage1"]["gm1"] = float("nan")
    elif garble == "no figures":
        del record["figures"]
    elif garble == "figure nan":
        record["figures"]["transistor_chain_gain_db"] = float("nan")
    elif garble == "figure text":
        record["figures"]["transistor_chain_fhp_hz"] = "1.1 kHz"
    path.write_text("{" if garble == "not json" else json.dumps(record))
    with pytest.raises(SystemExit):
        records.load_chain(tmp_path)
