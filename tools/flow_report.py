#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py           slack and routing figures of the flow
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

STAGE       = "finish"
RULE        = re.compile(r"^={20,}$")
DASHES      = re.compile(r"^-{20,}$")
NUMBER      = r"[-+]?\d+(?:\.\d+)?"
WORST       = re.compile(rf"^worst slack max ({NUMBER})$")
SLACK       = re.compile(rf"^({NUMBER})\s+slack \((MET|VIOLATED)\)$")
COUNT       = re.compile(r"^(setup|hold) violation count (\d+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE  = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.$")
MARKER      = re.compile(r"^violation type: ")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Final timing report
# ------------------------------------------------------------------------------

def sections(text, where):
    """Bodies of the report's sections by title, the stage word removed."""
    lines = text.splitlines()
    found = {}
    i = 0
    while i < len(lines):
        if not RULE.match(lines[i].strip()):
            i += 1
            continue
        if i + 2 >= len(lines) or not DASHES.match(lines[i + 2].strip()):
            raise ReportError(f"{where}: section title at line {i + 2} is not followed by its rule")
        title = lines[i + 1].strip()
        stage, _, name = title.partition(" ")
        if stage != STAGE or not name:
            raise ReportError(f"{where}: section '{title}' is not of the {STAGE} stage")
        body = []
        i += 3
        while i < len(lines) and not RULE.match(lines[i].strip()):
            body.append(lines[i].strip())
            i += 1
        found[name] = [line for line in body if line]
    return found


def section(found, name, where):
    if name not in found:
        raise ReportError(f"{where}: no section '{STAGE} {name}'")
    return found[name]


def path_slacks(lines, name, where):
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            if (match.group(2) == "VIOLATED") != (value < 0 or match.group(1).startswith("-")):
                raise ReportError(f"{where}: '{line}' in '{name}' has a slack of the wrong sign")
            slacks.append(value)
        elif "slack" in line:
            raise ReportError(f"{where}: unparsed slack line '{line}' in '{name}'")
    if not slacks:
        raise ReportError(f"{where}: no path slack in '{STAGE} {name}'")
    return slacks


def violation_count(found, kind, where):
    name = f"{kind}_violation_count"
    counts = [COUNT.match(line) for line in section(found, name, where)]
    counts = [match for match in counts if match and match.group(1) == kind]
    if len(counts) != 1:
        raise ReportError(f"{where}: no single '{kind} violation count' line")
    return int(counts[0].group(2))


def timing(text, where="final report"):
    """Worst setup and hold slack in ns over every corner of the final report."""
    found = sections(text, where)

    worst_lines = [WORST.match(line) for line in section(found, "report_worst_slack", where)]
    worst_lines = [match for match in worst_lines if match]
    if len(worst_lines) != 1:
        raise ReportError(f"{where}: no single 'worst slack max' line")

    setup = min([float(worst_lines[0].group(1))]
                + path_slacks(section(found, "report_checks -path_delay max", where),
                              "report_checks -path_delay max", where))
    hold = min(path_slacks(section(found, "report_checks -path_delay min", where),
                           "report_checks -path_delay min", where))

    # A slack that rounds to -0.00 still counts as a violation here.
    for kind, slack in (("setup", setup), ("hold", hold)):
        if violation_count(found, kind, where) > 0 and slack >= 0:
            raise ReportError(f"{where}: {kind} violations counted but the worst slack is {slack:g}")
    return setup, hold


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log_text, drc_text, where="route"):
    """Violations after the router's last iteration, checked against its report."""
    counts = []
    finished = False
    for line in log_text.splitlines():
        match = ROUTE_COUNT.search(line.strip())
        if match:
            counts.append(int(match.group(1)))
            finished = False
        elif ROUTE_DONE.search(line.strip()):
            finished = True
    if not counts:
        raise ReportError(f"{where}: the router's log holds no violation count")
    if not finished:
        raise ReportError(f"{where}: the router's log ends before its last iteration is complete")

    listed = sum(1 for line in drc_text.splitlines() if MARKER.match(line))
    if drc_text.strip() and listed == 0:
        raise ReportError(f"{where}: the violation report lists nothing that it can read")
    if listed != counts[-1]:
        raise ReportError(f"{where}: the log counts {counts[-1]} violations and the report lists {listed}")
    return counts[-1]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and routing figures of the flow")
    parser.add_argument("--final", required=True, help="6_finish.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--route-drc", required=True, help="5_route_drc.rpt")
    args = parser.parse_args(argv)

    try:
        setup, hold = timing(read(args.final), args.final)
        violations = route_violations(read(args.route_log), read(args.route_drc), args.route_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
