# ------------------------------------------------------------------------------
# test_logic.py            pc_pulse bench wrapper on known logs and designs
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL      = ROOT / "logic" / "pc_pulse.sv"
COSIM    = ROOT / "logic" / "pc_pulse_cosim.sv"
STRETCH  = dict(logic.STRETCHES)
PATTERNS = {top: pattern for top, _, pattern in logic.BENCHES}
BENCH    = PATTERNS["pc_pulse_bench"]
RESET    = PATTERNS["pc_pulse_reset"]


def wrapper(tmp_path, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"),
                           "--work", str(tmp_path), *args],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def counts(stdout, top, name):
    """The figure of one bench at each stretch, from the wrapper's own lines."""
    found = re.findall(rf"^{top} at stretch (\d+) \(\w+\): (\d+) {name}, \d+ checked$", stdout, re.M)
    return {int(stretch): int(value) for stretch, value in found}


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------

def test_summary_known_counts():
    log = ("FAIL 20.0 ns, edge 0: pulse 0 in reset\n"
           "bench done: 457107 edges checked, 3 failures\n"
           "pc_pulse_bench.sv:177: $finish called at 9142402000 (1ps)\n")
    assert logic.summary(log, BENCH, "pc_pulse_bench") == (457107, 3)
    assert logic.summary("reset done: 18682 samples, 110 unknown outputs\n",
                         RESET, "pc_pulse_reset") == (18682, 110)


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

def test_stretches():
    assert STRETCH == {"purecouple": 7500, "purecouple_chain": 12500}


def test_design_passes(tmp_path):
    result = wrapper(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}
    for top, name in (("pc_pulse_bench", "failures"), ("pc_pulse_reset", "unknown_outputs")):
        assert counts(result.stdout, top, name) == {7500: 0, 12500: 0}

    # every release in the bench ends its stretch at edge STRETCH+1
    for stretch in STRETCH.values():
        log = (tmp_path / f"pc_pulse_bench_{stretch}.log").read_text()
        ends = re.findall(rf"^stretch {stretch}: pulse fell at edge (\d+), ", log, re.M)
        assert len(ends) == 7
        assert set(ends) == {str(stretch + 1)}


def edited(tmp_path, old, new):
    """A copy of the RTL with one edit, written for this test only."""
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "pc_pulse_edited.sv"
    path.write_text(text.replace(old, new))
    return path


UNRESET = ("""    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pulse <= 1'b1;
        else        pulse <= wrap | !running;""", """    always_ff @(posedge clk)
        pulse <= wrap | !running;""")

UNRESET_STRETCH = ("""    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) stretch <= '0;
        else        stretch <= stretch + !running;""", """    always_ff @(posedge clk)
        stretch <= stretch + !running;""")

RUNNING = "assign running = &(stretch | ~WIDTH'(STRETCH));"


def test_unreset_pulse_register(tmp_path):
    # Unknown from 0.1 ns until the first rising edge at 110 ns, one sample a nanosecond
    result = wrapper(tmp_path, "--rtl", str(edited(tmp_path, *UNRESET)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert counts(result.stdout, "pc_pulse_reset", "unknown_outputs") == {7500: 110, 12500: 110}
    assert found["unknown_outputs"] == "220"
    assert int(found["failures"]) > 0


def bench(tmp_path, top, rtl, stretch):
    """Figure of one bench at one stretch, without the wrapper's other runs."""
    pattern = PATTERNS[top]
    _, figure, _ = logic.bench(top, pattern, rtl, tmp_path, stretch)
    return figure


def test_unreset_stretch_counter(tmp_path):
    # The count never leaves unknown, so the pulse is unknown whenever wrap is low
    rtl = edited(tmp_path, *UNRESET_STRETCH)
    for stretch in (7500, 12500):
        assert bench(tmp_path, "pc_pulse_reset", rtl, stretch) > stretch * 20


@pytest.mark.parametrize("running, stretch", [
    ("assign running = &(stretch | ~WIDTH'(STRETCH - 1));", 7500),
    ("assign running = stretch == WIDTH'(STRETCH) + 1'b1;", 12500),
    ("assign running = stretch >= WIDTH'(STRETCH / 2);", 12500),
])
def test_stretch_off_length(tmp_path, running, stretch):
    # One clock short, one clock long and half the count
    rtl = edited(tmp_path, RUNNING, running)
    assert bench(tmp_path, "pc_pulse_bench", rtl, stretch) > 0


def test_stretch_fixed_at_purecouple(tmp_path):
    # A design that ignores the parameter fails only at the chain's count
    rtl = edited(tmp_path, RUNNING, RUNNING.replace("WIDTH'(STRETCH)", "WIDTH'(7500)"))
    assert bench(tmp_path, "pc_pulse_bench", rtl, 7500) == 0
    assert bench(tmp_path, "pc_pulse_bench", rtl, 12500) > 0


def test_period_count_during_stretch(tmp_path):
    # A period counter that runs through the stretch moves the first pulse
    rtl = edited(tmp_path, "count <= count + running;", "count <= count + 1'b1;")
    assert bench(tmp_path, "pc_pulse_bench", rtl, 7500) > 0


def test_stretch_not_restarted_by_glitch(tmp_path):
    # A stretch counter cleared only on a clock edge misses the 3 ns reset
    old, _ = UNRESET_STRETCH
    new = """    always_ff @(posedge clk)
        if (!rst_n) stretch <= '0;
        else        stretch <= stretch + !running;"""
    assert bench(tmp_path, "pc_pulse_bench", edited(tmp_path, old, new), 12500) > 0


def test_truncated_design_prints_no_figure(tmp_path):
    text = RTL.read_text()
    path = tmp_path / "pc_pulse_truncated.sv"
    path.write_text(text[:text.index("else        count <= count + running;")])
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


# ------------------------------------------------------------------------------
# Images for d_cosim
# ------------------------------------------------------------------------------

def stretches_in(image):
    """Every STRETCH parameter that Icarus wrote into a compiled image."""
    found = re.findall(r'\.param/l "STRETCH" .*\+C4<([01]+)>;$', image.read_text(), re.M)
    assert found, f"{image}: no STRETCH parameter"
    return {int(bits, 2) for bits in found}


def test_cosim_images(tmp_path):
    result = subprocess.run(["make", "-C", str(ROOT), "logic",
                             f"VVP={tmp_path / 'pc_pulse.vvp'}",
                             f"CHAIN_VVP={tmp_path / 'pc_pulse_chain.vvp'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert stretches_in(tmp_path / "pc_pulse.vvp") == {STRETCH["purecouple"]}
    assert stretches_in(tmp_path / "pc_pulse_chain.vvp") == {STRETCH["purecouple_chain"]}


def test_default_stretch(tmp_path):
    # The flow synthesises pc_pulse with its default
    image = tmp_path / "pc_pulse.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "pc_pulse", str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert stretches_in(image) == {STRETCH["purecouple"]}


def test_image_without_stretch(tmp_path):
    image = tmp_path / "pc_pulse.vvp"
    image.write_text(':ivl_version "13.0 (stable)";\n')
    with pytest.raises(AssertionError):
        stretches_in(image)
