#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py             typical curves of the datasheet
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def fail(message):
    raise SystemExit(f"datasheet: {message}")


# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------

def read_table(path):
    """A file that ngspice's wrdata wrote with one scale: columns by name."""
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        fail(f"{path}: empty")
    names, rows = lines[0], lines[1:]
    if not rows:
        fail(f"{path}: no data under the names")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            fail(f"{path}:{number}: {len(row)} values under {len(names)} names")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                fail(f"{path}:{number}: unparsed value {text!r}")
            if not math.isfinite(value):
                fail(f"{path}:{number}: value is not finite")
            columns[name].append(value)
    return columns


def run_folder(base, bench, corner):
    """The one run folder of a bench at a corner in a signoff sim output."""
    folders = sorted((base / "spec" / bench).glob(f"{corner}_*")) + \
        sorted((base / "spec" / bench).glob(corner))
    folders = [folder for folder in folders if "sample" not in folder.name]
    if len(folders) != 1:
        fail(f"{base}: {len(folders)} runs of {bench} at {corner}, not one")
    return folders[0]


def gain_at(frequency, gain_db, target):
    """Gain at target, interpolated on a log frequency axis."""
    for (f0, g0), (f1, g1) in zip(zip(frequency, gain_db), zip(frequency[1:], gain_db[1:])):
        if f0 <= target <= f1:
            share = math.log(target / f0) / math.log(f1 / f0)
            return g0 + share * (g1 - g0)
    fail(f"{target:g} Hz lies outside the sweep")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    plot, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    print(f"datasheet: wrote {path}")


def plot_gain(ac_runs, path):
    plot, axes = figure()
    for corner in CORNERS:
        table = read_table(run_folder(ac_runs, "ac", corner) / "ac_response.dat")
        axes.semilogx(table["frequency"], table["vd"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(20, 55)
    axes.legend(loc="lower center")
    save(plot, path)


def plot_settling(tester_run, path, step_at=160e-6, read_at=660e-6, bench="tester"):
    table = read_table(run_folder(tester_run, bench, "tt") / "tester.dat")
    time = table["time"]
    output = [(p - n) * 1e3 for p, n in zip(table["v(outp)"], table["v(outn)"])]
    window = [(t * 1e6, v) for t, v in zip(time, output) if step_at - 10e-6 <= t <= read_at]
    if len(window) < 2:
        fail(f"{tester_run}: no samples between the step and the read")
    plot, axes = figure()
    axes.plot([t for t, _ in window], [v for _, v in window], color=COLOURS["tt"])
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("outp - outn (mV)")
    save(plot, path)


def plot_corner(ac_runs, path):
    """fhp_hz as the ac bench printed it at each corner."""
    values = {}
    for corner in CORNERS:
        log = (run_folder(ac_runs, "ac", corner) / "run.log").read_text()
        found = [line.split("=")[1].split()[0] for line in log.splitlines()
                 if line.strip().startswith("fhp_hz")]
        if len(found) != 1:
            fail(f"{ac_runs}: {len(found)} lines of fhp_hz at {corner}, not one")
        values[corner] = float(found[0])
    plot, axes = figure()
    axes.bar(CORNERS, [values[corner] / 1e3 for corner in CORNERS],
             color=[COLOURS[corner] for corner in CORNERS])
    axes.axhspan(0.4, 2.5, color="tab:gray", alpha=0.15)
    axes.set_ylabel("High-pass corner (kHz)")
    axes.set_ylim(0, 3)
    save(plot, path)
    return values


def stage_gains(table):
    """Stage 1, stage 2 and the chain in dB from the chain ac bench's vd1 and vd."""
    for name in ("vd", "vd1"):
        if name not in table:
            fail(f"no column {name} in the chain's ac record")
    stage1 = table["vd1"]
    chain = table["vd"]
    stage2 = [whole - first for whole, first in zip(chain, stage1)]
    return stage1, stage2, chain


def plot_chain_gain(chain_ac_runs, path):
    table = read_table(run_folder(chain_ac_runs, "chain_ac", "tt") / "chain_ac_response.dat")
    stage1, stage2, chain = stage_gains(table)
    plot, axes = figure()
    axes.semilogx(table["frequency"], stage1, color="tab:orange", label="stage 1")
    axes.semilogx(table["frequency"], stage2, color="tab:purple", label="stage 2")
    axes.semilogx(table["frequency"], chain, color=COLOURS["tt"], label="chain")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(0, 95)
    axes.legend(loc="lower center")
    save(plot, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="typical curves of the datasheet")
    parser.add_argument("--ac", type=Path, required=True, help="signoff sim output of ac")
    parser.add_argument("--tester", type=Path, required=True,
                        help="signoff sim output of the tester at tt")
    parser.add_argument("--chain-ac", type=Path, required=True,
                        help="signoff sim output of chain_ac")
    parser.add_argument("--chain-tester", type=Path, required=True,
                        help="signoff sim output of the chain tester at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    plot_gain(args.ac, args.out / "datasheet_gain.png")
    plot_corner(args.ac, args.out / "datasheet_corner.png")
    plot_settling(args.tester, args.out / "datasheet_settling.png")
    plot_chain_gain(args.chain_ac, args.out / "datasheet_chain_gain.png")
    plot_settling(args.chain_tester, args.out / "datasheet_chain_settling.png",
                  step_at=260e-6, read_at=760e-6, bench="chain_tester")


if __name__ == "__main__":
    sys.exit(main())
