# ------------------------------------------------------------------------------
# test_tester_post.py      tester figures against synthetic records
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tester_post  # noqa: E402

TONE     = 20e3
SPUR     = 195.3125e3
STOP     = 240e-6
TONE_ON  = 15e-6
ARGS     = ["--precheck-at", "10e-6", "--window", "20e-6", "220e-6",
            "--tone", "20e3", "--spur", "195.3125e3"]
NAMES    = ["time", "v(outp)", "v(outn)", "v(xtop.vcm)", "v(inp)", "v(inn)", "v(vdd)"]
SUPPLY   = 10e3
SUPPLY_ARGS = ARGS + ["--supply", "10e3"]


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def time_base(shortest=10e-9, longest=60e-9, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(STOP / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= STOP]


def signals(gain_db=46.0, tone_in=1e-3, spur_out=0.0, offset_p=0.0, offset_n=0.0,
            time=None, ripple=0.0, ripple_out=0.0):
    time = time_base() if time is None else time
    on = time >= TONE_ON
    gain = 10 ** (gain_db / 20)
    vin = tone_in * np.sin(2 * np.pi * TONE * time + 0.3) * on
    vout = (gain * tone_in * np.sin(2 * np.pi * TONE * time + 0.3 - 0.4)
            + spur_out * np.sin(2 * np.pi * SPUR * time + 1.1)
            + ripple_out * np.sin(2 * np.pi * SUPPLY * time - 2.0)) * on

    # vcm moves, outputs follow it
    vcm = 0.6 + 1e-3 * np.sin(2 * np.pi * 50e3 * time)
    return {
        "time":        time,
        "v(outp)":     vcm + offset_p + vout / 2,
        "v(outn)":     vcm + offset_n - vout / 2,
        "v(xtop.vcm)": vcm,
        "v(inp)":      0.6 + vin / 2,
        "v(inn)":      0.6 - vin / 2,
        "v(vdd)":      3.3 + ripple * np.sin(2 * np.pi * SUPPLY * time) * on,
    }


def write(folder, columns, names=None):
    names = list(columns) if names is None else names
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    (folder / "tester.dat").write_text("\n".join(lines) + "\n")


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    def measure(columns, args=ARGS, names=None):
        write(tmp_path, columns, names)
        assert tester_post.main(args) == 0
        return figures(capsys.readouterr().out)
    return measure


@pytest.fixture
def refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    def measure(columns, args=ARGS, names=None):
        if columns is not None:
            write(tmp_path, columns, names)
        with pytest.raises(SystemExit) as failure:
            tester_post.main(args)
        return str(failure.value.code), figures(capsys.readouterr().out)
    return measure


# ------------------------------------------------------------------------------
# Gain and spur
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db", [46.0, 20.5])
def test_known_gain(run, gain_db):
    result = run(signals(gain_db=gain_db))
    assert result["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert result["precheck_mv"] < 1e-6
    assert result["spur_uv"] < 0.05


def test_known_spur(run):
    result = run(signals(spur_out=2e-3))
    assert result["spur_uv"] == pytest.approx(2e-3 / 10 ** (46 / 20) * 1e6, rel=0.02)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)


def test_drift_and_tone(run):
    columns = signals(spur_out=1e-3)
    time = columns["time"]
    drift = 20e-3 * (time / STOP) ** 2 + 5e-3 * np.exp(-time / 100e-6)
    columns["v(outp)"] = columns["v(outp)"] + drift
    columns["v(outn)"] = columns["v(outn)"] - 0.5 * drift
    columns["v(inp)"] = columns["v(inp)"] + 0.2e-3 * time / STOP
    result = run(columns)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)
    assert result["spur_uv"] == pytest.approx(1e-3 / 10 ** (46 / 20) * 1e6, rel=0.05)


def test_swapped_outputs_keep_gain(run):
    plain = run(signals(spur_out=1e-3))
    columns = signals(spur_out=1e-3)
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    swapped = run(columns)
    assert swapped["gain_db"] == pytest.approx(plain["gain_db"], abs=1e-9)
    assert swapped["spur_uv"] == pytest.approx(plain["spur_uv"], rel=1e-9)


def test_column_order_from_header(run):
    columns = signals(spur_out=2e-3)
    columns["v(vcm)"] = columns.pop("v(xtop.vcm)")
    names = ["time", "v(inn)", "v(vcm)", "v(outn)", "v(inp)", "v(outp)"]
    result = run(columns, names=names)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)
    assert result["spur_uv"] == pytest.approx(2e-3 / 10 ** (46 / 20) * 1e6, rel=0.02)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ripple, ripple_out, rejection_db", [
    (10e-3, 10e-3 * 10 ** ((46 - 70) / 20), 70.0),
    (10e-3, 2 * 10e-3 * 10 ** ((46 - 70) / 20), 70.0 - 20 * math.log10(2)),
    (5e-3, 10e-3 * 10 ** ((46 - 70) / 20), 70.0 - 20 * math.log10(2)),
])
def test_known_supply_rejection(run, ripple, ripple_out, rejection_db):
    result = run(signals(ripple=ripple, ripple_out=ripple_out, spur_out=1e-3),
                 args=SUPPLY_ARGS)
    assert result["supply_rejection_db"] == pytest.approx(rejection_db, abs=0.05)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)


def test_supply_rejection_not_asked(run):
    result = run(signals(ripple=10e-3, ripple_out=1e-3))
    assert "supply_rejection_db" not in result


def test_supply_without_column(refused):
    columns = signals(ripple=10e-3, ripple_out=1e-3)
    del columns["v(vdd)"]
    message, _ = refused(columns, args=SUPPLY_ARGS)
    assert "no column for vdd" in message


def test_supply_without_sine(refused):
    message, result = refused(signals(ripple_out=1e-3), args=SUPPLY_ARGS)
    assert "no sine on vdd" in message
    assert "supply_rejection_db" not in result


def test_supply_frequency_equal_to_tone(refused):
    message, _ = refused(signals(ripple=10e-3), args=ARGS + ["--supply", "20e3"])
    assert "must be positive and distinct" in message


# ------------------------------------------------------------------------------
# Pre-check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_p, offset_n, worst", [
    (3e-3, 1e-3, 3.0),
    (1e-3, 3.2e-3, 3.2),
    (-4e-3, 1e-3, 4.0),
    (0.0, -2e-3, 2.0),
])
def test_precheck_picks_worse_output(run, offset_p, offset_n, worst):
    result = run(signals(offset_p=offset_p, offset_n=offset_n))
    assert result["precheck_mv"] == pytest.approx(worst, abs=1e-6)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)


def test_precheck_interpolates(run):
    columns = signals()
    time = columns["time"]
    assert not np.any(time == 10e-6)
    columns["v(outn)"] = columns["v(outn)"] + 2e-3 * time / 10e-6
    assert run(columns)["precheck_mv"] == pytest.approx(2.0, abs=1e-6)


def test_precheck_limit_without_seed(refused):
    message, result = refused(signals(offset_n=-8e-3))
    assert result == {"precheck_mv": pytest.approx(8.0, abs=1e-6)}
    assert "outn is 8.000 mV" in message and "5 mV limit" in message


def test_precheck_limit_with_empty_seed(refused, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    message, result = refused(signals(offset_p=6e-3))
    assert "outp" in message and "5 mV limit" in message


def test_precheck_limit_with_seed(run, refused, monkeypatch):
    assert run(signals(offset_p=4.9e-3))["precheck_mv"] == pytest.approx(4.9, abs=1e-6)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert run(signals(offset_p=14e-3))["precheck_mv"] == pytest.approx(14.0, abs=1e-6)
    message, result = refused(signals(offset_p=16e-3))
    assert result["precheck_mv"] == pytest.approx(16.0, abs=1e-6)
    assert "outp" in message and "15 mV limit" in message


COMMON_ARGS = ARGS + ["--common-mode"]


@pytest.mark.parametrize("offset_p, offset_n, differential, common", [
    (-8.6e-3, -8.6e-3, 0.0, 8.6),
    (-8.0e-3, -11.0e-3, 3.0, 9.5),
    (-11.0e-3, -8.0e-3, 3.0, 9.5),
    (6.0e-3, 2.0e-3, 4.0, 4.0),
])
def test_common_mode_split(run, offset_p, offset_n, differential, common):
    result = run(signals(offset_p=offset_p, offset_n=offset_n), COMMON_ARGS)
    assert result["precheck_mv"] == pytest.approx(differential, abs=1e-6)
    assert result["common_mode_mv"] == pytest.approx(common, abs=1e-6)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)


def test_common_mode_judges_differential(refused):
    message, result = refused(signals(offset_p=4e-3, offset_n=-3e-3), COMMON_ARGS)
    assert result["precheck_mv"] == pytest.approx(7.0, abs=1e-6)
    assert result["common_mode_mv"] == pytest.approx(0.5, abs=1e-6)
    assert "outp - outn is 7.000 mV" in message and "5 mV limit" in message


def test_command_line(tmp_path):
    write(tmp_path, signals(offset_p=8e-3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_SEED="",
                       SIGNOFF_CORNER="tt")
    command = [sys.executable, str(ROOT / "benches" / "tester_post.py")] + ARGS
    voided = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert voided.returncode != 0
    assert figures(voided.stdout) == {"precheck_mv": pytest.approx(8.0, abs=1e-6)}
    assert "outp" in voided.stderr and "5 mV limit" in voided.stderr

    environment["SIGNOFF_SEED"] = "3"
    passed = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert set(figures(passed.stdout)) == {"precheck_mv", "gain_db", "spur_uv"}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_file(refused):
    message, _ = refused(None)
    assert "tester.dat: no such file" in message


def test_missing_signoff_dir(refused, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    message, _ = refused(None)
    assert "SIGNOFF_DIR" in message


def test_missing_column(refused):
    columns = signals()
    del columns["v(inn)"]
    message, _ = refused(columns)
    assert "no column for inn" in message


def test_ambiguous_column(refused):
    columns = signals()
    columns["v(vcm)"] = columns["v(xtop.vcm)"]
    message, _ = refused(columns)
    assert "ambiguous columns for vcm" in message


def test_header_without_time(refused):
    columns = signals()
    columns["t"] = columns.pop("time")
    message, _ = refused(columns, names=["t"] + NAMES[1:])
    assert "header must start with time" in message


def test_garbled_line(refused, tmp_path):
    write(tmp_path, signals())
    lines = (tmp_path / "tester.dat").read_text().splitlines()
    fields = lines[100].split()
    fields[2] = "1.2.3e-1"
    lines[100] = " ".join(fields)
    (tmp_path / "tester.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as failure:
        tester_post.main(ARGS)
    assert "tester.dat:101: unparsed line" in str(failure.value.code)


def test_short_line(refused, tmp_path):
    write(tmp_path, signals())
    lines = (tmp_path / "tester.dat").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    (tmp_path / "tester.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as failure:
        tester_post.main(ARGS)
    assert "tester.dat:51: 6 fields, header has 7" in str(failure.value.code)


def test_not_finite(refused):
    columns = signals()
    columns["v(outp)"][300] = math.nan
    message, _ = refused(columns)
    assert "outp is not finite" in message


def test_time_backward(refused):
    columns = signals()
    columns["time"][200], columns["time"][201] = columns["time"][201], columns["time"][200]
    message, _ = refused(columns)
    assert "time runs backward" in message


@pytest.mark.parametrize("window, words", [
    (("20e-6", "300e-6"), "outside the data"),
    (("220e-6", "20e-6"), "is empty"),
    (("20e-6", "60e-6"), "fewer than 2 periods"),
])
def test_window_outside_data(refused, window, words):
    args = ARGS[:2] + ["--window", *window] + ARGS[5:]
    message, result = refused(signals(), args=args)
    assert words in message
    assert result == {}


def test_window_before_data(refused):
    columns = signals()
    kept = columns["time"] > 25e-6
    columns = {name: values[kept] for name, values in columns.items()}
    args = ["--precheck-at", "30e-6"] + ARGS[2:]
    message, result = refused(columns, args=args)
    assert "window 2e-05 to 0.00022 s outside the data" in message
    assert result == {}


def test_precheck_outside_data(refused):
    args = ["--precheck-at", "250e-6"] + ARGS[2:]
    message, _ = refused(signals(), args=args)
    assert "precheck time" in message and "outside the data" in message


def test_too_few_points(refused):
    message, _ = refused(signals(time=time_base(0.5e-6, 2e-6)))
    assert "too few points" in message


def test_no_tone(refused):
    message, result = refused(signals(tone_in=0.0))
    assert "no tone at the input" in message
    assert result == {"precheck_mv": pytest.approx(0.0, abs=1e-6)}


def test_window_of_exactly_two_supply_periods(run):
    # 910e-6 - 710e-6 is a hair under 200e-6 in binary
    time = np.linspace(0.0, 910e-6, 91001)
    columns = signals(time=time, ripple=10e-3, ripple_out=1e-3)
    args = ["--precheck-at", "10e-6", "--window", "710e-6", "910e-6",
            "--tone", "20e3", "--spur", "195.3125e3", "--supply", "10e3"]
    result = run(columns, args)
    assert result["gain_db"] == pytest.approx(46.0, abs=0.05)


def test_window_under_two_supply_periods(refused):
    time = np.linspace(0.0, 910e-6, 91001)
    args = ["--precheck-at", "10e-6", "--window", "711e-6", "910e-6",
            "--tone", "20e3", "--spur", "195.3125e3", "--supply", "10e3"]
    message, _ = refused(signals(time=time, ripple=10e-3), args)
    assert "fewer than 2 periods of 10000 Hz" in message
