# ------------------------------------------------------------------------------
# test_logic.py            pc_pulse bench wrapper on known logs and designs
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL      = ROOT / "logic" / "pc_pulse.sv"
PATTERNS = {top: pattern for top, _, pattern in logic.BENCHES}
BENCH    = PATTERNS["pc_pulse_bench"]
RESET    = PATTERNS["pc_pulse_reset"]


def wrapper(tmp_path, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"),
                           "--work", str(tmp_path), *args],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

def test_summary_known_counts():
    log = ("FAIL 20.0 ns, edge 0: pulse 0 in reset\n"
           "bench done: 457107 edges checked, 3 failures\n"
           "pc_pulse_bench.sv:177: $finish called at 9142402000 (1ps)\n")
    assert logic.summary(log, BENCH, "pc_pulse_bench") == 3
    assert logic.summary("reset done: 18682 samples, 110 unknown outputs\n",
                         RESET, "pc_pulse_reset") == 110


@pytest.mark.parametrize("log", [
    "",
    "FAIL 20.0 ns, edge 0: pulse 0 in reset\n",
    "bench done: 457107 edges checked, three failures\n",
    "bench done: 457107 edges checked, 3 failures (partial)\n",
    "reset done: 18682 samples, 0 unknown outputs\n",
    "bench done: 10 edges checked, 0 failures\nbench done: 10 edges checked, 0 failures\n",
    "bench done: 0 edges checked, 0 failures\n",
])
def test_summary_missing_or_garbled(log):
    with pytest.raises(logic.BenchError):
        logic.summary(log, BENCH, "pc_pulse_bench")


# ------------------------------------------------------------------------------
# Whole wrapper in Icarus
# ------------------------------------------------------------------------------

def test_design_passes(tmp_path):
    result = wrapper(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}


def edited(tmp_path, old, new):
    """A copy of the RTL with one edit, written for this test only."""
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "pc_pulse_edited.sv"
    path.write_text(text.replace(old, new))
    return path


UNRESET = ("""    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pulse <= 1'b1;
        else        pulse <= wrap;""", """    always_ff @(posedge clk)
        pulse <= wrap;""")


def test_unreset_pulse_register(tmp_path):
    # Unknown from 0.1 ns until the first rising edge at 110 ns, one sample a nanosecond
    result = wrapper(tmp_path, "--rtl", str(edited(tmp_path, *UNRESET)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == "110"
    assert int(found["failures"]) > 0


def test_truncated_design_prints_no_figure(tmp_path):
    text = RTL.read_text()
    path = tmp_path / "pc_pulse_truncated.sv"
    path.write_text(text[:text.index("else        count <= count + 8'd1;")])
    result = wrapper(tmp_path, "--rtl", str(path))
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_absent_design_prints_no_figure(tmp_path):
    result = wrapper(tmp_path, "--rtl", str(tmp_path / "pc_pulse_absent.sv"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_simulator(tmp_path):
    result = wrapper(tmp_path, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert figures(result.stdout) == {}
