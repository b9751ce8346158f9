#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain_bench.py           chain model from block runs, against transistors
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
from bench import environment     # noqa: E402

GAIN_HZ = 20e3
RECORD  = "chain_parameters.json"


def db(value):
    return 20 * math.log10(abs(value))


def figures(first, second, transistor_gain, transistor_corner_hz, stage_gains):
    """Chain figures from both stages' parameters and the transistors' chain response."""
    chain_db = float(model.chain_gain_db(GAIN_HZ, first, second))
    f_first, f_second = model.highpass_corner_hz(first), model.highpass_corner_hz(second)
    return {
        "chain_fhp_hz":               model.chain_highpass_corner_hz(first, second),
        "gain_error_db":              abs(chain_db - db(transistor_gain)),
        "chain_gain_db":              chain_db,
        "transistor_chain_gain_db":   db(transistor_gain),
        "transistor_chain_fhp_hz":    transistor_corner_hz,
        "first_order_fhp_hz":         model.cascade_corner_hz(f_first, f_second),
        "stage1_fhp_hz":              f_first,
        "stage2_fhp_hz":              f_second,
        "fhp_ratio":                  f_second / f_first,
        "stage1_gain_db":             float(model.gain_db(GAIN_HZ, first)),
        "stage2_gain_db":             float(model.gain_db(GAIN_HZ, second)),
        "stage1_transistor_gain_db":  db(stage_gains[0]),
        "stage2_transistor_gain_db":  db(stage_gains[1]),
        "stage1_pole_hz":             model.output_pole_hz(first),
        "stage2_pole_hz":             model.output_pole_hz(second),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="purecouple_chain model from block simulations")
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        raw = blocks.simulate_chain(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                    folder, float(environment("SIGNOFF_VDD")))
        first, second = blocks.chain_parameters(raw, float(environment("SIGNOFF_TEMP")))
        chain = raw["chain"]
        result = figures(first, second, blocks.chain_transistor_gain(raw, GAIN_HZ),
                         blocks.lower_corner_hz(chain["frequency"], chain["vout"]),
                         [blocks.transistor_gain(raw[stage], GAIN_HZ)
                          for stage in ("stage1", "stage2")])
    except (blocks.BlockError, ValueError) as error:
        print(f"chain_model: {error}", file=sys.stderr)
        return 1
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "seed": os.environ.get("SIGNOFF_SEED", ""),
              "stage1": first.to_dict(), "stage2": second.to_dict(), "figures": result}
    (folder / RECORD).write_text(json.dumps(record, indent=2) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
