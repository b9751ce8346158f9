# ------------------------------------------------------------------------------
# test_flow_report.py      slack and violation figures of known reports
# ------------------------------------------------------------------------------
# The cases are cut by tools/flow_cases.py from one run of flow/run.sh, whose
# final report gives 14.90 ns of setup slack at the slow corner and 0.11 ns of
# hold slack at the fast one, and whose router ends clean. The first-iteration
# pair is detailed_route stopped after iteration 0 on the same global route,
# with 46 violations in its log and its report.
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
FINAL = (CASES / "finish.rpt").read_text()

HOLD_SLACK  = "0.11   slack (MET)"
SETUP_WORST = "worst slack max 14.90"


def timing(text):
    return flow_report.timing(text, "case")


def route(name):
    log = (CASES / f"{name}.txt").read_text()
    drc = (CASES / f"{name}_drc.rpt").read_text()
    return log, drc


def section_span(text, name):
    title = f"finish {name}\n"
    start = text.index(title) + len(title)
    start = text.index("\n", start) + 1
    end = text.index("=" * 20, start)
    return start, end


def with_hold_paths(text, slacks):
    """The final report with its one hold path repeated, once for each slack."""
    start, end = section_span(text, "report_checks -path_delay min")
    path = text[start:end]
    assert path.count(HOLD_SLACK) == 1
    paths = []
    for slack in slacks:
        state = "VIOLATED" if slack < 0 else "MET"
        paths.append(path.replace(HOLD_SLACK, f"{slack:.2f}   slack ({state})"))
    return text[:start] + "".join(paths) + text[end:]


def with_count(text, kind, count):
    old = f"{kind} violation count 0"
    assert old in text
    return text.replace(old, f"{kind} violation count {count}")


# ---- known answers -----------------------------------------------------------

def test_final_report_known_answer():
    setup, hold = timing(FINAL)
    assert setup == pytest.approx(14.90, abs=1e-9)
    assert hold == pytest.approx(0.11, abs=1e-9)


def test_route_clean_after_second_iteration():
    assert flow_report.route_violations(*route("route_final")) == 0


def test_route_first_iteration_counted():
    assert flow_report.route_violations(*route("route_first_iteration")) == 46


# ---- worst of several paths --------------------------------------------------

@pytest.mark.parametrize("slacks", [(0.31, 0.07), (0.07, 0.31)])
def test_hold_worst_path_either_order(slacks):
    assert timing(with_hold_paths(FINAL, slacks))[1] == pytest.approx(0.07)


def test_setup_worst_path_either_order():
    start, end = section_span(FINAL, "report_checks -path_delay max")
    body = FINAL[start:end]
    split = body.index("Startpoint:", 1)
    swapped = FINAL[:start] + body[split:] + body[:split] + FINAL[end:]
    assert body[:split] in swapped[start:]
    assert timing(swapped)[0] == pytest.approx(14.90)
    assert timing(FINAL.replace("19.16   slack (MET)", "12.40   slack (MET)"))[0] == pytest.approx(12.40)


# ---- negative slack ----------------------------------------------------------

def test_negative_hold_kept_negative():
    text = with_count(with_hold_paths(FINAL, (0.20, -0.07)), "hold", 1)
    assert timing(text)[1] == pytest.approx(-0.07)


def test_negative_setup_kept_negative():
    text = FINAL.replace(SETUP_WORST, "worst slack max -1.25")
    text = text.replace("14.90   slack (MET)", "-1.25   slack (VIOLATED)")
    text = with_count(text, "setup", 2)
    assert timing(text)[0] == pytest.approx(-1.25)


def test_violation_rounded_to_zero_refused():
    text = with_count(with_hold_paths(FINAL, (-0.001,)), "hold", 1)
    with pytest.raises(flow_report.ReportError, match="violations counted"):
        timing(text)


# ---- missing and garbled reports ---------------------------------------------

def test_truncated_report_refused():
    with pytest.raises(flow_report.ReportError):
        timing(FINAL[: FINAL.index("finish report_checks -path_delay min")])


@pytest.mark.parametrize("old, new", [
    (SETUP_WORST, "worst slack max nan"),
    (SETUP_WORST, ""),
    (HOLD_SLACK, "0.1l   slack (MET)"),
    (HOLD_SLACK, "-0.11   slack (MET)"),
    (HOLD_SLACK, "No paths found."),
    ("hold violation count 0", "hold violation count"),
    ("finish report_tns", "cts final report_tns"),
])
def test_garbled_report_refused(old, new):
    assert old in FINAL
    with pytest.raises(flow_report.ReportError):
        timing(FINAL.replace(old, new))


def test_route_log_without_count_refused():
    log, drc = route("route_final")
    with pytest.raises(flow_report.ReportError, match="no violation count"):
        flow_report.route_violations(log.replace("Number of violations", "Violations"), drc)


def test_route_log_cut_short_refused():
    log, drc = route("route_final")
    with pytest.raises(flow_report.ReportError, match="ends before"):
        flow_report.route_violations(log[: log.index("Complete detail routing")], drc)


def test_route_log_and_report_disagree():
    log, _ = route("route_final")
    _, drc = route("route_first_iteration")
    with pytest.raises(flow_report.ReportError, match="counts 0"):
        flow_report.route_violations(log, drc)


def test_route_report_garbled_refused():
    log, _ = route("route_final")
    with pytest.raises(flow_report.ReportError, match="nothing that it can read"):
        flow_report.route_violations(log, "type Metal Spacing\n")


# ---- command line ------------------------------------------------------------

def arguments(final=CASES / "finish.rpt", log=CASES / "route_final.txt",
              drc=CASES / "route_final_drc.rpt"):
    return ["--final", str(final), "--route-log", str(log), "--route-drc", str(drc)]


def test_command_prints_figures(capsys):
    assert flow_report.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 14.9",
        "hold_slack_ns = 0.11",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("missing", ["final", "log", "drc"])
def test_missing_file_fails_without_figures(tmp_path, capsys, missing):
    absent = tmp_path / "absent.rpt"
    assert flow_report.main(arguments(**{missing: absent})) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
