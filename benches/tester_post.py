#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tester_post.py           tester figures from the transient record
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

RECORD       = "tester.dat"
SIGNALS      = ("outp", "outn", "vcm", "inp", "inn")
SUPPLY       = "vdd"
GRID_STEP    = 20e-9    # s
MIN_PERIODS  = 2        # tone periods in the window
STEP_PERIODS = 4        # samples per period of the highest fitted frequency
MIN_TONE     = 1e-6     # V, input tone amplitude
MIN_RIPPLE   = 1e-4     # V, supply sine amplitude
LIMIT_MV     = 5.0
LIMIT_MC_MV  = 15.0


def fail(message):
    raise SystemExit(f"tester_post: {message}")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def bare(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def matches(signal, name):
    if signal == "vcm":
        return bare(name) == "vcm" or bare(name).endswith(".vcm")
    return bare(name) == signal


def column_index(names, signals):
    index = {}
    for signal in signals:
        hits = [i for i, name in enumerate(names) if i > 0 and matches(signal, name)]
        if not hits:
            fail(f"no column for {signal} in header: {' '.join(names)}")
        if len(hits) > 1:
            fail(f"ambiguous columns for {signal}: {' '.join(names[i] for i in hits)}")
        index[signal] = hits[0]
    return index


def read_record(path, signals=SIGNALS):
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # header
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        fail(f"{path}: empty file")
    names = numbered[0][1].split()
    if names[0].lower() != "time":
        fail(f"{path}: header must start with time, found {names[0]}")
    index = column_index(names, signals)

    # rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            fail(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: unparsed line: {line.strip()[:80]}")
    if len(rows) < 2:
        fail(f"{path}: fewer than two rows")
    data = np.array(rows)

    # checks
    record = {"time": data[:, 0]}
    record.update({signal: data[:, index[signal]] for signal in signals})
    for signal, values in record.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            fail(f"{path}: {signal} is not finite in data row {bad[0] + 1}")
    backward = np.flatnonzero(np.diff(record["time"]) < 0)
    if backward.size:
        fail(f"{path}: time runs backward after data row {backward[0] + 1}")
    return record


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def check_timing(time, args):
    start, stop = time[0], time[-1]
    t0, t1 = args.window
    if not start <= args.precheck_at <= stop:
        fail(f"precheck time {args.precheck_at:g} s outside the data, {start:g} to {stop:g} s")
    if not t0 < t1:
        fail(f"window {t0:g} to {t1:g} s is empty")
    if t0 < start or t1 > stop:
        fail(f"window {t0:g} to {t1:g} s outside the data, {start:g} to {stop:g} s")
    frequencies = fitted(args)
    if min(frequencies) <= 0 or len(set(frequencies)) < len(frequencies):
        fail("tone, spur and supply frequencies must be positive and distinct: "
             + ", ".join(f"{frequency:g} Hz" for frequency in frequencies))
    lowest = min(frequencies)
    # Rounding of the window's ends in binary must not refuse an exact count.
    if (t1 - t0) * lowest < MIN_PERIODS * (1 - 1e-9):
        fail(f"window {t1 - t0:g} s holds fewer than {MIN_PERIODS} periods of {lowest:g} Hz")

    # raw step across the window
    first = np.searchsorted(time, t0, side="right") - 1
    last = np.searchsorted(time, t1, side="left")
    largest = np.diff(time[first:last + 1]).max()
    coarsest = 1 / (STEP_PERIODS * max(frequencies))
    if largest > coarsest:
        fail(f"too few points: time step {largest:g} s in the window, at most {coarsest:g} s")


# ------------------------------------------------------------------------------
# Pre-check
# ------------------------------------------------------------------------------

def precheck_limit_mv():
    # Mismatch runs allow 15 mV because each servo's own input offset, 3 mV
    # sigma, appears unchanged at its output.
    seeded = os.environ.get("SIGNOFF_SEED", "").strip() != ""
    return LIMIT_MC_MV if seeded else LIMIT_MV


def precheck_mv(record, at):
    vcm = np.interp(at, record["time"], record["vcm"])
    return {name: 1e3 * abs(np.interp(at, record["time"], record[name]) - vcm)
            for name in ("outp", "outn")}


def split_mv(record, at):
    outp, outn, vcm = (np.interp(at, record["time"], record[name])
                       for name in ("outp", "outn", "vcm"))
    return 1e3 * abs(outp - outn), 1e3 * abs((outp + outn) / 2 - vcm)


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

def tone_amplitudes(time, values, t0, t1, frequencies):
    points = math.ceil((t1 - t0) / GRID_STEP) + 1
    grid = np.linspace(t0, t1, points)
    sampled = np.interp(grid, time, values)

    # DC, drift, sin and cos per frequency
    u = (grid - (t0 + t1) / 2) / ((t1 - t0) / 2)
    columns = [np.ones_like(u), u, u**2]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * grid), np.cos(2 * np.pi * frequency * grid)]
    basis = np.column_stack(columns)

    coefficients, _, rank, _ = np.linalg.lstsq(basis, sampled, rcond=None)
    if rank < basis.shape[1]:
        fail(f"fit is singular in window {t0:g} to {t1:g} s")
    return [math.hypot(coefficients[3 + 2 * k], coefficients[4 + 2 * k])
            for k in range(len(frequencies))]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def fitted(args):
    frequencies = [args.tone, args.spur]
    if args.supply is not None:
        frequencies.append(args.supply)
    return frequencies


def arguments(argv):
    parser = argparse.ArgumentParser(description="tester figures from the transient record")
    parser.add_argument("--precheck-at", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    parser.add_argument("--tone", type=float, required=True, metavar="HZ")
    parser.add_argument("--spur", type=float, required=True, metavar="HZ")
    parser.add_argument("--supply", type=float, metavar="HZ",
                        help="frequency of a sine on vdd, fitted for supply rejection")
    parser.add_argument("--common-mode", action="store_true",
                        help="pre-check the differential output and print the common mode")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    signals = SIGNALS if args.supply is None else SIGNALS + (SUPPLY,)
    record = read_record(Path(folder) / RECORD, signals)
    time = record["time"]
    check_timing(time, args)

    # pre-check
    # With --common-mode the servos' shared offset is printed as its own figure,
    # and only the differential output must be at rest.
    limit = precheck_limit_mv()
    if args.common_mode:
        differential, common = split_mv(record, args.precheck_at)
        print(f"precheck_mv = {differential:.6g}")
        print(f"common_mode_mv = {common:.6g}")
        if differential > limit:
            fail(f"outp - outn is {differential:.3f} mV at {args.precheck_at:g} s, "
                 f"above the {limit:g} mV limit; the output was not at rest before the tone")
    else:
        offsets = precheck_mv(record, args.precheck_at)
        worst = max(offsets, key=offsets.get)
        print(f"precheck_mv = {offsets[worst]:.6g}")
        if offsets[worst] > limit:
            fail(f"{worst} is {offsets[worst]:.3f} mV from vcm at {args.precheck_at:g} s, "
                 f"above the {limit:g} mV limit; the outputs were not at vcm before the offset step")

    # gain
    t0, t1 = args.window
    frequencies = fitted(args)
    vout = record["outp"] - record["outn"]
    vin = record["inp"] - record["inn"]
    out_tone, out_spur, *out_supply = tone_amplitudes(time, vout, t0, t1, frequencies)
    in_tone, *_ = tone_amplitudes(time, vin, t0, t1, frequencies)
    if in_tone < MIN_TONE:
        fail(f"no tone at the input: {in_tone:.3g} V at {args.tone:g} Hz")
    if out_tone == 0:
        fail(f"no tone at the output at {args.tone:g} Hz")
    gain = out_tone / in_tone
    print(f"gain_db = {20 * math.log10(gain):.6g}")

    # spur
    # Refers through the tone gain, which is above the gain at the pulse rate,
    # so the figure can read low by up to the roll-off there, about 3 dB.
    print(f"spur_uv = {1e6 * out_spur / gain:.6g}")

    # supply rejection
    # Refers through the tone gain, as the passband is flat to within a few
    # tenths of a dB between 10 and 20 kHz.
    if args.supply is not None:
        ripple = tone_amplitudes(time, record[SUPPLY], t0, t1, frequencies)[2]
        if ripple < MIN_RIPPLE:
            fail(f"no sine on {SUPPLY}: {ripple:.3g} V at {args.supply:g} Hz")
        if out_supply[0] == 0:
            fail(f"no supply sine at the output at {args.supply:g} Hz")
        print(f"supply_rejection_db = {20 * math.log10(gain * ripple / out_supply[0]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
