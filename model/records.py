#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py               model tables from the model bench's runs
# ------------------------------------------------------------------------------
import argparse
import json
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import purecouple_model as model  # noqa: E402

FREQUENCIES = [10, 100, 400, 1e3, 1.6e3, 2.5e3, 10e3, 20e3, 100e3, 150e3, 300e3]
OFFSETS     = [-25e-3, -20e-3, -10e-3, -5e-3, 5e-3, 10e-3, 20e-3, 25e-3]
TEST_WAIT   = 500e-6
LIMIT       = 25e-3
CORNERS     = ("tt", "slow", "fast")
CHAIN_RECORD  = "chain_parameters.json"
CHAIN_FIGURES = ("transistor_chain_fhp_hz", "transistor_chain_gain_db",
                 "stage1_transistor_gain_db", "stage2_transistor_gain_db")
GAIN_HZ     = 20e3


def fail(message):
    raise SystemExit(f"records: {message}")


def load(folder):
    """{run folder name: (corner, seed, Parameters)} of every model run below folder."""
    runs = {}
    for path in sorted(Path(folder).glob("**/parameters.json")):
        try:
            record = json.loads(path.read_text())
            p = model.Parameters.from_dict(record["parameters"])
        except (ValueError, KeyError, TypeError) as error:
            fail(f"{path}: {error}")
        runs[path.parent.name] = (record["corner"], record["seed"], p)
    if not runs:
        fail(f"no parameters.json below {folder}")
    return runs


def load_chain(folder):
    """{run folder name: (corner, seed, stage 1, stage 2, figures)} of every chain model run."""
    runs = {}
    for path in sorted(Path(folder).glob(f"**/{CHAIN_RECORD}")):
        try:
            record = json.loads(path.read_text())
            first = model.Parameters.from_dict(record["stage1"])
            second = model.Parameters.from_dict(record["stage2"])
            figures = {name: float(record["figures"][name]) for name in CHAIN_FIGURES}
            corner, seed = str(record["corner"]), str(record["seed"])
        except (ValueError, KeyError, TypeError) as error:
            fail(f"{path}: {error}")
        garbled = [name for name, value in figures.items() if not math.isfinite(value)]
        if garbled:
            fail(f"{path}: {', '.join(garbled)} not a number")
        runs[path.parent.name] = (corner, seed, first, second, figures)
    if not runs:
        fail(f"no {CHAIN_RECORD} below {folder}")
    return runs


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def by_corner(runs, corners=CORNERS):
    chosen = {}
    for corner, seed, p in runs.values():
        if not seed:
            chosen.setdefault(corner, p)
    missing = [c for c in corners if c not in chosen]
    if missing:
        fail(f"no run at {', '.join(missing)}")
    return chosen


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def gain_record(runs):
    chosen = by_corner(runs)
    rows = [[f"{f:g}"] + [f"{float(model.gain_db(f, chosen[c])):.2f}" for c in CORNERS]
            for f in FREQUENCIES]
    rows.append(["f_hp, Hz"] + [f"{model.highpass_corner_hz(chosen[c]):.0f}" for c in CORNERS])
    rows.append(["pole, kHz"] + [f"{model.output_pole_hz(chosen[c]) / 1e3:.1f}" for c in CORNERS])
    return table(["Frequency, Hz", *(f"{c}, dB" for c in CORNERS)], rows)


def spread_record(runs):
    samples = sorted(((int(seed) if seed.isdigit() else seed), model.highpass_corner_hz(p),
                      1e3 * model.offset_range(p))
                     for _, seed, p in runs.values() if seed)
    if len(samples) < 2:
        fail(f"{len(samples)} mismatch samples; the spread needs at least two")
    corners = [f for _, f, _ in samples]
    ranges = [r for _, _, r in samples]
    rows = [[seed, f"{f:.0f}", f"{r:.2f}"] for seed, f, r in samples]
    rows.append(["mean", f"{statistics.mean(corners):.0f}", f"{statistics.mean(ranges):.2f}"])
    rows.append(["sigma", f"{statistics.stdev(corners):.0f}", f"{statistics.stdev(ranges):.2f}"])
    rows.append(["mean less three sigma", "",
                 f"{statistics.mean(ranges) - 3 * statistics.stdev(ranges):.2f}"])
    rows.append(["min to max", f"{min(corners):.0f} to {max(corners):.0f}",
                 f"{min(ranges):.2f} to {max(ranges):.2f}"])
    return table(["Seed", "f_hp, Hz", "Offset range, mV"], rows)


def settling_record(runs, corner):
    chosen = by_corner(runs, [corner])[corner]
    rows = []
    for vos in OFFSETS:
        offset = model.output_offset(vos, TEST_WAIT, chosen)
        rows.append([f"{1e3 * vos:+.0f}", f"{1e6 * model.settling_time(vos, LIMIT, chosen):.0f}",
                     f"{1e3 * offset:+.4f}"])
    return table(["Input offset, mV", "Time to 25 mV, us", "Offset at 500 us, mV"], rows)


def chain_lines(first, second, figures):
    """(label, value, decimals) of one corner's chain record."""
    f_first, f_second = model.highpass_corner_hz(first), model.highpass_corner_hz(second)
    chain_db = float(model.chain_gain_db(GAIN_HZ, first, second))
    return [
        ("stage 1 f_hp, Hz",              f_first, 0),
        ("stage 2 f_hp, Hz",              f_second, 0),
        ("f_hp2 / f_hp1",                 f_second / f_first, 3),
        ("chain f_hp, model, Hz",         model.chain_highpass_corner_hz(first, second), 0),
        ("chain f_hp, first order, Hz",   model.cascade_corner_hz(f_first, f_second), 0),
        ("chain f_hp, transistors, Hz",   figures["transistor_chain_fhp_hz"], 0),
        ("stage 1 gain, model, dB",       float(model.gain_db(GAIN_HZ, first)), 2),
        ("stage 1 gain, transistors, dB", figures["stage1_transistor_gain_db"], 2),
        ("stage 2 gain, model, dB",       float(model.gain_db(GAIN_HZ, second)), 2),
        ("stage 2 gain, transistors, dB", figures["stage2_transistor_gain_db"], 2),
        ("chain gain, model, dB",         chain_db, 2),
        ("chain gain, transistors, dB",   figures["transistor_chain_gain_db"], 2),
        ("gain error, dB",                abs(chain_db - figures["transistor_chain_gain_db"]), 3),
        ("stage 1 pole, kHz",             model.output_pole_hz(first) / 1e3, 1),
        ("stage 2 pole, kHz",             model.output_pole_hz(second) / 1e3, 1),
    ]


def chain_record(runs):
    chosen = {}
    for corner, seed, first, second, figures in runs.values():
        if not seed:
            chosen.setdefault(corner, chain_lines(first, second, figures))
    missing = [c for c in CORNERS if c not in chosen]
    if missing:
        fail(f"no chain run at {', '.join(missing)}")
    rows = []
    for number, (label, _, decimals) in enumerate(chosen[CORNERS[0]]):
        rows.append([label] + [f"{chosen[c][number][1]:.{decimals}f}" for c in CORNERS])
    return table(["Figure, at 20 kHz for gains", *CORNERS], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records from parameters.json files")
    parser.add_argument("record", choices=["gain", "spread", "settling", "chain"])
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    args = parser.parse_args(argv)
    if args.record == "chain":
        print(chain_record(load_chain(args.folder)))
        return 0
    runs = load(args.folder)
    if args.record == "gain":
        print(gain_record(runs))
    elif args.record == "spread":
        print(spread_record(runs))
    else:
        print(settling_record(runs, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
