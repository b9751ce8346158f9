# ------------------------------------------------------------------------------
# test_run_times.py        bench run times from synthetic run folders
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_times  # noqa: E402

BASE = 1.8e9


def make_run(root, bench, run, start, end, post=None):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.sp", start), ("run.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (BASE + stamp, BASE + stamp))
    if post is not None:
        (folder / "post.log").write_text("x\n")
        os.utime(folder / "post.log", (BASE + post, BASE + post))
    return folder


def rows(text):
    result = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        result[cells[0]] = cells[1:]
    return result


def test_known_times(tmp_path, capsys):
    make_run(tmp_path, "tester", "tt", 0, 600)
    make_run(tmp_path, "tester", "tt_sample_1", 10, 910, post=970)
    make_run(tmp_path, "ac", "tt", 0, 60)
    assert run_times.main([str(tmp_path)]) == 0
    table = rows(capsys.readouterr().out)
    assert table["tester"] == ["2", "26.0", "16.0", "96%"]
    assert table["ac"] == ["1", "1.0", "1.0", "4%"]
    assert table["all"] == ["3", "27.0", "16.0", "100%"]


@pytest.mark.parametrize("first, second", [(100, 900), (900, 100)])
def test_order_of_benches_by_total(tmp_path, capsys, first, second):
    make_run(tmp_path, "alpha", "tt", 0, first)
    make_run(tmp_path, "beta", "tt", 0, second)
    run_times.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    longer = "alpha" if first > second else "beta"
    assert lines[2].startswith(f"| {longer} |")


def test_folders_add_up(tmp_path, capsys):
    make_run(tmp_path / "a", "tester", "tt", 0, 120)
    make_run(tmp_path / "b", "tester", "tt", 0, 240)
    run_times.main([str(tmp_path / "a"), str(tmp_path / "b")])
    assert rows(capsys.readouterr().out)["tester"][:3] == ["2", "6.0", "4.0"]


def test_missing_folder(tmp_path):
    with pytest.raises(SystemExit, match="no such folder"):
        run_times.main([str(tmp_path / "absent")])


def test_folder_without_runs(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no run folder"):
        run_times.main([str(tmp_path)])


def test_file_older_than_start(tmp_path):
    make_run(tmp_path, "ac", "tt", 50, 10)
    with pytest.raises(SystemExit, match="older than"):
        run_times.main([str(tmp_path)])


def test_missing_log(tmp_path):
    folder = make_run(tmp_path, "ac", "tt", 0, 60)
    (folder / "run.log").unlink()
    with pytest.raises(SystemExit, match="no run.log"):
        run_times.main([str(tmp_path)])
