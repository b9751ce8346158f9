#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py                 model fitted from block runs, against transistors
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks                     # noqa: E402
import purecouple_model as model  # noqa: E402

GAIN_HZ       = 20e3
TEST_VOS      = 20e-3     # tester's input offset step, V
TEST_WAIT     = 500e-6    # tester's wait before reading the offset, s
OFFSET_LIMIT  = 25e-3     # test-mode output offset row, V
SOURCE_OHM    = 1e3       # sensor resistance in each input, as in the benches
NOISE_BAND    = (1e3, 100e3)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set; run the bench through signoff")
    return value


def figures(p, transistor_gain):
    model_gain_db = float(model.gain_db(GAIN_HZ, p))
    transistor_db = 20 * math.log10(abs(transistor_gain))
    return {
        "fhp_hz":              model.highpass_corner_hz(p),
        "gain_error_db":       abs(model_gain_db - transistor_db),
        "gain_db":             model_gain_db,
        "transistor_gain_db":  transistor_db,
        "output_pole_hz":      model.output_pole_hz(p),
        "fhp_test_hz":         model.highpass_corner_hz(p, "test"),
        "servo_gm_ns":         1e9 * model.servo_gm(p),
        "k_us":                1e6 * p.k,
        "test_offset_mv":      1e3 * abs(model.output_offset(TEST_VOS, TEST_WAIT, p)),
        "test_settle_us":      1e6 * model.settling_time(TEST_VOS, OFFSET_LIMIT, p),
        "offset_range_mv":     1e3 * model.offset_range(p),
        "servo_offset_mv":     1e3 * model.servo_offset(p),
        "noise_uv":            1e6 * model.input_noise_rms(p, *NOISE_BAND, SOURCE_OHM),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="purecouple model from block simulations")
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        raw = blocks.simulate(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                              folder, float(environment("SIGNOFF_VDD")))
        p = blocks.parameters(raw, float(environment("SIGNOFF_TEMP")))
        result = figures(p, blocks.transistor_gain(raw, GAIN_HZ))
    except (blocks.BlockError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "seed": os.environ.get("SIGNOFF_SEED", ""),
              "parameters": p.to_dict(), "figures": result}
    (folder / "parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
