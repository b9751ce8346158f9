# ------------------------------------------------------------------------------
# test_model.py            model equations and block fits on known cases
# ------------------------------------------------------------------------------
import cmath
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import bench                      # noqa: E402
import blocks                     # noqa: E402
import purecouple_model as model  # noqa: E402
import records                    # noqa: E402

KT = model.BOLTZMANN * 300.0


def ideal(**changes):
    """Round numbers: 1 mS into 100 kOhm, a pure integrator, no noise."""
    servo = model.Servo(unity=1000.0, zeros=(), poles=(), v_lin=0.1)
    p = model.Parameters(
        gm1=1e-3, r_half=100e3, r_out=math.inf, c_out=1e-12, k=1e-4, c_c=10e-12,
        normal=servo, test=replace(servo, unity=16000.0),
        servo_offset_p=0.0, servo_offset_n=0.0, injector_up=20e-6, injector_down=10e-6,
        pair_sid=0.0, pair_sfl=0.0, load_sid=0.0, load_sfl=0.0,
        injector_sid=0.0, injector_gm=1.0, temperature=300.0)
    return replace(p, **changes)


# ------------------------------------------------------------------------------
# Single pole of the output node
# ------------------------------------------------------------------------------

def test_output_pole_of_r_half_and_c_out():
    p = ideal()
    assert model.output_pole_hz(p) == pytest.approx(1 / (2 * math.pi * 100e3 * 1e-12))


def test_open_loop_gain_is_3_db_down_with_45_degrees_lag_at_the_pole():
    p = ideal()
    f = model.output_pole_hz(p)
    value = complex(model.open_loop_gain(f, p))
    assert abs(value) == pytest.approx(100 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-45.0, abs=1e-6)


def test_rout_in_parallel_with_r_half():
    p = ideal(r_out=100e3)
    assert model.load_resistance(p) == pytest.approx(50e3)
    assert abs(complex(model.open_loop_gain(1.0, p))) == pytest.approx(50, rel=1e-6)


# ------------------------------------------------------------------------------
# Integrator corner
# ------------------------------------------------------------------------------

def test_highpass_corner_of_a_pure_integrator():
    p = ideal()
    # gm_s k (R/2) / (2 pi Cc) with gm_s = unity Cc = 10 nS
    assert model.servo_gm(p) == pytest.approx(10e-9)
    assert model.highpass_corner_hz(p) == pytest.approx(10e-9 * 1e-4 * 100e3 / (2 * math.pi * 10e-12))
    assert model.highpass_corner_hz(p, "test") == pytest.approx(16 * model.highpass_corner_hz(p))


def test_gain_is_3_db_down_with_45_degrees_lead_at_the_corner():
    p = ideal(c_out=1e-18)
    f = model.highpass_corner_hz(p)
    value = complex(model.gain(f, p))
    assert abs(value) == pytest.approx(100 / math.sqrt(2), rel=1e-6)
    assert math.degrees(cmath.phase(value)) == pytest.approx(45.0, abs=1e-3)


def test_gain_rises_with_frequency_below_the_corner():
    p = ideal(c_out=1e-18)
    f = model.highpass_corner_hz(p) / 100
    assert abs(complex(model.gain(f, p))) == pytest.approx(1.0, rel=1e-3)


def test_inner_pole_adds_lag_and_zero_adds_lead():
    f = 10e3
    plain = complex(model.servo_response(f, ideal().normal))
    lagged = complex(model.servo_response(f, replace(ideal().normal, poles=(f,))))
    led = complex(model.servo_response(f, replace(ideal().normal, zeros=(f,))))
    assert math.degrees(cmath.phase(plain)) == pytest.approx(-90.0)
    assert math.degrees(cmath.phase(lagged)) == pytest.approx(-135.0)
    assert math.degrees(cmath.phase(led)) == pytest.approx(-45.0)


# ------------------------------------------------------------------------------
# Slew, then the loop's time constant
# ------------------------------------------------------------------------------
# gm1 R/2 = 100, so 20 mV puts 1 V on each output. The test-mode servo slews at
# v_lin unity = 1600 V/s, which k R/2 = 10 turns into 16000 V/s at the output.

def test_slew_then_exponential():
    p = ideal()
    assert model.slew_rate(p) == pytest.approx(1600.0)
    tau = model.time_constant(p)
    assert tau == pytest.approx(1 / 16000 / 10)
    t_slew = (1.0 - 0.1) / 16000
    assert model.output_error(20e-3, t_slew / 2, p) == pytest.approx(2 * (1.0 - 0.45))
    assert model.output_error(20e-3, t_slew, p) == pytest.approx(0.2)
    assert model.output_error(20e-3, t_slew + tau, p) == pytest.approx(0.2 / math.e)


def test_negative_offset_settles_with_its_sign():
    p = ideal()
    t = 1e-4
    assert model.output_error(-20e-3, t, p) == pytest.approx(-model.output_error(20e-3, t, p))
    assert model.output_error(-20e-3, t, p) < 0


def test_small_offset_settles_without_slewing():
    p = ideal()
    tau = model.time_constant(p)
    # 1 mV puts 50 mV on each output, inside v_lin
    assert model.output_error(1e-3, tau, p) == pytest.approx(0.1 / math.e)


def test_settling_time_meets_the_error():
    p = ideal()
    for vos in (20e-3, -20e-3, 1e-3):
        t = model.settling_time(vos, 25e-3, p)
        assert abs(model.output_error(vos, t, p)) == pytest.approx(25e-3, rel=1e-9)


def test_offset_beyond_the_injector_range_is_held():
    p = ideal()
    assert model.offset_range(p) == pytest.approx(2 * 10e-6 / 1e-3)
    assert model.offset_range(ideal(injector_up=5e-6)) == pytest.approx(10e-3)
    late = 1.0
    assert model.output_offset(25e-3, late, p) == pytest.approx(100 * 5e-3)
    assert model.output_offset(-25e-3, late, p) == pytest.approx(-100 * 5e-3)
    assert model.output_offset(15e-3, late, p) == pytest.approx(0.0, abs=1e-12)


def test_servo_offsets_add_as_a_difference():
    p = ideal(servo_offset_p=3e-3, servo_offset_n=-1e-3)
    assert model.output_offset(0.0, 1.0, p) == pytest.approx(4e-3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_source_resistance_noise():
    p = ideal()
    shunt = 2 * 4 * KT / 100e3 / 1e-6
    assert model.input_noise_rms(p, 1.0, 2.0, 1e3) ** 2 == pytest.approx(8 * KT * 1e3 + shunt)


def test_pair_noise_refers_through_gm1_squared():
    p = ideal(r_half=math.inf, pair_sid=1e-24)
    assert model.input_noise_density(1e3, p, 0.0) == pytest.approx(1e-24 / 1e-6)


def test_flicker_falls_as_one_over_f():
    p = ideal(r_half=math.inf, pair_sfl=1e-18)
    assert model.input_noise_density(10.0, p, 0.0) == pytest.approx(1e-19 / 1e-6)
    assert model.input_noise_rms(p, 1e3, 100e3, 0.0) ** 2 == pytest.approx(1e-12 * math.log(100))


def test_degenerated_injector_noise():
    # gm = 1 mS with 9 kOhm: k = 0.1 mS, so the resistor passes (gm R/(1 + gm R))^2 = 0.81
    p = ideal(r_half=math.inf, k=1e-4, injector_gm=1e-3, injector_sid=2e-24)
    expected = 2 * 4 * KT / 9e3 * 0.81 + 2e-24 * 0.01
    assert model.injector_noise(p) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Servo fit
# ------------------------------------------------------------------------------

def test_fit_recovers_integrator_zero_and_pole():
    f = np.geomspace(2, 50e3, 80)
    s = 2j * np.pi * f
    response = 800 / s * (1 + s / (2 * np.pi * 40e3)) / (1 + s / (2 * np.pi * 90e3))
    unity, zero, pole = blocks.fit_servo(f, response)
    assert unity == pytest.approx(800, rel=1e-3)
    assert zero == pytest.approx(40e3, rel=0.02)
    assert pole == pytest.approx(90e3, rel=0.02)


def test_fit_refuses_a_flat_response():
    f = np.geomspace(2, 50e3, 80)
    with pytest.raises(blocks.BlockError):
        blocks.fit_servo(f, np.zeros(80))


# ------------------------------------------------------------------------------
# Injector range
# ------------------------------------------------------------------------------

def injector_case(scale_p, scale_n):
    gate = np.linspace(0.0, 3.0, 31)
    hold = lambda scale: scale * 10e-6 * (1.5 - gate).clip(-1.0, None)
    return {"injector": {"frequency": gate, "holdp": hold(scale_p), "holdn": hold(scale_n)},
            "swing": {"servop_low": 0.0, "servop_high": 3.0, "servon_low": 0.0, "servon_high": 3.0},
            "core": {"gatep_v": 1.5, "gaten_v": 1.5}}


@pytest.mark.parametrize("scales", [(1.0, 2.0), (2.0, 1.0)])
def test_injector_range_takes_the_weaker_side(scales):
    added, shed = blocks.injector_range(injector_case(*scales))
    assert added == pytest.approx(15e-6)
    assert shed == pytest.approx(10e-6)


def test_injector_that_rises_with_its_gate_fails():
    case = injector_case(1.0, 1.0)
    case["injector"]["holdn"] = -case["injector"]["holdn"]
    with pytest.raises(blocks.BlockError):
        blocks.injector_range(case)


# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

def test_groups_found_through_the_hierarchy():
    devices = blocks.elements(blocks.subcircuits((CASES / "core_hierarchy.spice").read_text()))
    groups = blocks.device_groups(devices)
    assert [d.path for d in groups[("pair", "p")]] == ["xcore.xhp.xm1", "xcore.xhp.xm2"]
    assert [d.path for d in groups[("injector", "p")]] == ["xcore.xhn.xi"]
    assert [d.path for d in groups[("servo", "n")]] == ["xcore.xsn.xa"]
    assert groups[("pair", "n")][0].probe("gm") == "@n.xcore.xhn.xm1.nsg13_hv_nmos[gm]"
    assert blocks.compensation_copy(devices).count("cap_cmim") == 2


def test_missing_group_fails():
    text = (CASES / "core_hierarchy.spice").read_text().replace("ctl   s     s", "vss   s     s")
    with pytest.raises(blocks.BlockError):
        blocks.device_groups(blocks.elements(blocks.subcircuits(text)))


def test_missing_core_fails():
    with pytest.raises(blocks.BlockError):
        blocks.elements(blocks.subcircuits(".subckt other a b\n.ends other\n"))


# ------------------------------------------------------------------------------
# Missing or garbled block results
# ------------------------------------------------------------------------------

def test_values_read_from_a_log():
    assert blocks.values("tail1_test = 6.25e-08\n", ["tail1_test"], "log") == {"tail1_test": 6.25e-8}


@pytest.mark.parametrize("log", ["", "tail1_test = nan\n", "tail1_test = 6.25e-08x\n",
                                 "tail2_test = 6.25e-08\n"])
def test_missing_or_garbled_value_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.values(log, ["tail1_test"], "log")


def test_table_of_complex_vectors(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" frequency vod vod\n 1.0 2.0 3.0\n 10.0 4.0 -5.0\n")
    columns = blocks.read_table(table, ["vod"])
    assert list(columns["vod"]) == [2 + 3j, 4 - 5j]


@pytest.mark.parametrize("text", [" frequency vod vod\n 1.0 2.0\n 10.0 4.0\n",
                                  " frequency vod vod\n 1.0 2.0 x\n 10.0 4.0 1.0\n",
                                  " frequency vod vod\n 1.0 2.0 nan\n 10.0 4.0 1.0\n",
                                  " frequency vod vod\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "sweep.txt"
    table.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(table, ["vod"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "absent.txt", ["vod"])


def test_unfilled_field_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.fill("core.sp", {"HEADER": "header.spice"})


def test_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(CASES / "bad_deck.sp", {}, tmp_path, "bad")


def test_parameters_round_trip_and_refuse_a_gap():
    p = ideal(r_out=1e9)
    data = json.loads(json.dumps(p.to_dict()))
    assert model.Parameters.from_dict(data) == p
    del data["k"]
    with pytest.raises(ValueError):
        model.Parameters.from_dict(data)
    data = p.to_dict()
    data["gm1"] = float("nan")
    with pytest.raises(ValueError):
        model.Parameters.from_dict(data)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_run(folder, name, corner, seed, p):
    run = folder / name
    run.mkdir(parents=True)
    record = {"corner": corner, "seed": seed, "parameters": p.to_dict(), "figures": {}}
    (run / "parameters.json").write_text(json.dumps(record))


@pytest.mark.parametrize("order", [((1000.0, 10e-6), (4000.0, 20e-6)),
                                   ((4000.0, 20e-6), (1000.0, 10e-6))])
def test_spread_of_two_samples(tmp_path, order):
    for number, (unity, shed) in enumerate(order, 1):
        p = ideal(r_out=1e9, normal=replace(ideal().normal, unity=unity), injector_down=shed)
        write_run(tmp_path, f"tt_sample{number}", "tt", str(number), p)
    text = records.spread_record(records.load(tmp_path))
    low, high = (model.highpass_corner_hz(ideal(r_out=1e9, normal=replace(ideal().normal, unity=u)))
                 for u in (1000.0, 4000.0))
    assert f"{low:.0f} to {high:.0f}" in text
    # 2 x 10 uA and 2 x 20 uA over 1 mS: 20 and 40 mV, mean 30, sigma 14.14
    assert "20.00 to 40.00" in text
    assert "30.00" in text and "14.14" in text
    assert "-12.43" in text


def test_records_without_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        records.load(tmp_path)


def test_gain_record_needs_every_corner(tmp_path):
    write_run(tmp_path, "tt", "tt", "", ideal(r_out=1e9))
    with pytest.raises(SystemExit):
        records.gain_record(records.load(tmp_path))
    assert "+20" in records.settling_record(records.load(tmp_path), "tt")
