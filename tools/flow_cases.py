#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_cases.py            report excerpts of a flow run for tests
# ------------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RUN     = ROOT / "build" / "flow"
STAGE   = "ihp-sg13g2/pc_pulse/base"
CASES   = ROOT / "tests" / "cases" / "flow"
RULE    = re.compile(r"^={20,}$")
KEPT    = ("report_tns", "report_wns", "report_worst_slack", "report_checks -path_delay min",
           "report_checks -path_delay max", "setup_violation_count", "hold_violation_count")

# Detailed routing stopped after its first iteration, on the run's global route.
FIRST_ITERATION = """\
read_db {database}
detailed_route -output_drc {report} -droute_end_iter 0 -verbose 1
"""


def fail(message):
    raise SystemExit(f"flow_cases: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path}: no such file; run flow/run.sh first")
    return path.read_text()


# ------------------------------------------------------------------------------
# Excerpts
# ------------------------------------------------------------------------------

def final_excerpt(text):
    blocks = []
    for line in text.splitlines():
        if RULE.match(line):
            blocks.append([line])
        elif blocks:
            blocks[-1].append(line)
    kept = [block for block in blocks if len(block) > 1 and block[1].partition(" ")[2] in KEPT]
    if len(kept) != len(KEPT):
        fail("the final report lacks some of the sections that the tests read")
    return "\n" + "\n\n".join("\n".join(block).rstrip("\n") for block in kept) + "\n"


def routing_excerpt(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if "[INFO DRT-0194]" in line]
    ends = [i for i, line in enumerate(lines) if "[INFO DRT-0198]" in line]
    if not starts or not ends:
        fail("the router's log has no complete detail routing")
    return "\n".join(lines[starts[0]:ends[-1] + 1]) + "\n"


def first_iteration(work):
    work.mkdir(parents=True, exist_ok=True)
    script = work / "first_iteration.tcl"
    report = work / "first_iteration_drc.rpt"
    script.write_text(FIRST_ITERATION.format(
        database=RUN / "results" / STAGE / "5_1_grt.odb", report=report))
    result = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(script)],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        fail(f"detailed_route stopped with exit code {result.returncode}")
    return result.stdout, read(report)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="report excerpts of a flow run for tests")
    parser.parse_args(argv)

    final = read(RUN / "reports" / STAGE / "6_finish.rpt")
    route_log = read(RUN / "logs" / STAGE / "5_2_route.log")
    route_drc = read(RUN / "reports" / STAGE / "5_route_drc.rpt")
    first_log, first_drc = first_iteration(RUN / "cases")

    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / "finish.rpt").write_text(final_excerpt(final))
    (CASES / "route_final.txt").write_text(routing_excerpt(route_log))
    (CASES / "route_final_drc.rpt").write_text(route_drc)
    (CASES / "route_first_iteration.txt").write_text(routing_excerpt(first_log))
    (CASES / "route_first_iteration_drc.rpt").write_text(first_drc)
    print(f"flow_cases: five files written to {CASES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
