# ------------------------------------------------------------------------------
# test_datasheet.py        datasheet curves against known tables
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_table_read():
    table = datasheet.read_table(CASES / "ac_response.dat")
    assert table["frequency"] == [10.0, 1000.0, 100000.0]
    assert table["vd"] == [0.0, 20.0, 30.0]


@pytest.mark.parametrize("target, expected", [(100.0, 10.0), (1e4, 25.0), (10.0, 0.0)])
def test_gain_on_log_axis(target, expected):
    table = datasheet.read_table(CASES / "ac_response.dat")
    assert datasheet.gain_at(table["frequency"], table["vd"], target) == pytest.approx(expected)


def test_gain_outside_sweep():
    table = datasheet.read_table(CASES / "ac_response.dat")
    with pytest.raises(SystemExit, match="outside the sweep"):
        datasheet.gain_at(table["frequency"], table["vd"], 1e6)


def test_missing_table(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        datasheet.read_table(tmp_path / "ac_response.dat")


def test_garbled_table(tmp_path):
    path = tmp_path / "ac_response.dat"
    path.write_text(" frequency vd\n 1.0e+01 4x2\n")
    with pytest.raises(SystemExit, match="unparsed value"):
        datasheet.read_table(path)


def test_short_row(tmp_path):
    path = tmp_path / "ac_response.dat"
    path.write_text(" frequency vd\n 1.0e+01\n")
    with pytest.raises(SystemExit, match="1 values under 2 names"):
        datasheet.read_table(path)


def runs(tmp_path, corners):
    for corner, fhp in corners.items():
        folder = tmp_path / "spec" / "ac" / f"{corner}_cload_2p"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "ac_response.dat", folder)
        (folder / "run.log").write_text(f"gain_db = 48\nfhp_hz              =  {fhp}\n")
    return tmp_path


def test_corner_figures_per_corner(tmp_path):
    base = runs(tmp_path, {"tt": 1680.0, "slow": 1650.0, "fast": 1630.0})
    values = datasheet.plot_corner(base, tmp_path / "corner.png")
    assert values == {"tt": 1680.0, "slow": 1650.0, "fast": 1630.0}
    assert (tmp_path / "corner.png").stat().st_size > 1000


def test_corner_missing(tmp_path):
    base = runs(tmp_path, {"tt": 1680.0, "slow": 1650.0})
    with pytest.raises(SystemExit, match="0 runs of ac at fast"):
        datasheet.plot_corner(base, tmp_path / "corner.png")


def test_samples_not_taken_for_nominal(tmp_path):
    base = runs(tmp_path, {"tt": 1680.0, "slow": 1650.0, "fast": 1630.0})
    (tmp_path / "spec" / "ac" / "tt_cload_2p_sample_1").mkdir()
    assert datasheet.run_folder(base, "ac", "tt").name == "tt_cload_2p"


def chain_run(tmp_path, text):
    folder = tmp_path / "spec" / "chain_ac" / "tt_cload_2p"
    folder.mkdir(parents=True)
    (folder / "chain_ac_response.dat").write_text(text)
    return tmp_path


def test_stage_gains_known_answer():
    table = {"frequency": [1e3, 2e4], "vd": [80.0, 85.5], "vd1": [45.0, 48.0]}
    stage1, stage2, chain = datasheet.stage_gains(table)
    assert stage1 == [45.0, 48.0]
    assert stage2 == pytest.approx([35.0, 37.5])
    assert chain == [80.0, 85.5]


def test_chain_gain_plot(tmp_path):
    base = chain_run(tmp_path, " frequency vd vd1\n 1e3 80 45\n 2e4 85.5 48\n")
    datasheet.plot_chain_gain(base, tmp_path / "chain.png")
    assert (tmp_path / "chain.png").stat().st_size > 1000


def test_chain_gain_without_stage_1(tmp_path):
    base = chain_run(tmp_path, " frequency vd\n 1e3 80\n 2e4 85.5\n")
    with pytest.raises(SystemExit, match="no column vd1"):
        datasheet.plot_chain_gain(base, tmp_path / "chain.png")
