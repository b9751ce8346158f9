#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py             run time of each bench from a sign-off folder
# ------------------------------------------------------------------------------
import argparse
import sys
from collections import defaultdict
from pathlib import Path

START = "run.log.cmd"
LOG   = "run.log"


def fail(message):
    raise SystemExit(f"run_times: {message}")


def run_seconds(folder):
    # A run starts when its command is written and ends with its last file,
    # the post script's log where there is one.
    start = (folder / START).stat().st_mtime
    log = folder / LOG
    if not log.is_file():
        fail(f"{folder}: no {LOG}")
    if log.stat().st_mtime < start:
        fail(f"{folder}: {LOG} is older than {START}")
    return max(path.lstat().st_mtime for path in folder.iterdir() if path.is_file()) - start


def bench_times(root):
    runs = sorted(path.parent for path in root.glob(f"**/{START}"))
    if not runs:
        fail(f"{root}: no run folder with {START}")
    times = defaultdict(list)
    for run in runs:
        bench = run.parent.name
        times[bench].append(run_seconds(run))
    return times


def table(times):
    rows = sorted(times.items(), key=lambda item: -sum(item[1]))
    total = sum(sum(seconds) for seconds in times.values())
    if total <= 0:
        fail("the runs took no time")
    lines = ["| Bench | Runs | Run time, min | Longest run, min | Share |",
             "|---|---|---|---|---|"]
    for bench, seconds in rows:
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | "
                     f"{max(seconds) / 60:.1f} | {100 * sum(seconds) / total:.0f}% |")
    lines.append(f"| all | {sum(len(s) for s in times.values())} | {total / 60:.1f} | "
                 f"{max(max(s) for s in times.values()) / 60:.1f} | 100% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run time of each bench from a sign-off folder")
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER")
    args = parser.parse_args(argv)
    times = defaultdict(list)
    for folder in args.folders:
        if not folder.is_dir():
            fail(f"{folder}: no such folder")
        for bench, seconds in bench_times(folder).items():
            times[bench] += seconds
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
