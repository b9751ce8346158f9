#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py                 pc_pulse testbenches in Icarus
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "logic" / "pc_pulse.sv"

# Reset stretch in clocks of each configuration; every bench runs at each.
STRETCHES = [
    ("purecouple",        7500),
    ("purecouple_chain", 12500),
]

# Rows of (top module, printed figure, summary line with its count and figure).
BENCHES = [
    ("pc_pulse_bench", "failures",
     re.compile(r"^bench done: (\d+) edges checked, (\d+) failures$", re.M)),
    ("pc_pulse_reset", "unknown_outputs",
     re.compile(r"^reset done: (\d+) samples, (\d+) unknown outputs$", re.M)),
]


class BenchError(Exception):
    pass


def summary(text, pattern, top):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{top}: {len(found)} summary lines in the log, expected one")
    count, figure = (int(value) for value in found[0])
    if count == 0:
        raise BenchError(f"{top}: nothing was checked")
    return count, figure


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, log in {log}")
    return result.stdout


def bench(top, pattern, rtl, work, stretch):
    source = ROOT / "benches" / f"{top}.sv"
    image = work / f"{top}_{stretch}.vvp"
    for path in (rtl, source):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    run(["iverilog", "-g2012", "-o", str(image), "-s", top, f"-P{top}.STRETCH={stretch}",
         str(rtl), str(source)],
        work / f"{top}_{stretch}.compile.log")
    text = run(["vvp", "-n", str(image)], work / f"{top}_{stretch}.log")
    reports = [line for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    count, figure = summary(text, pattern, f"{top} at stretch {stretch}")
    return count, figure, reports


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")))
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)

    # figures are printed only once every bench has run at every stretch
    lines = []
    figures = {name: 0 for _, name, _ in BENCHES}
    try:
        for top, name, pattern in BENCHES:
            for config, stretch in STRETCHES:
                count, value, reports = bench(top, pattern, args.rtl.resolve(), args.work.resolve(), stretch)
                lines += [f"{line} (stretch {stretch})" for line in reports]
                lines.append(f"{top} at stretch {stretch} ({config}): {value} {name}, {count} checked")
                figures[name] += value
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
