#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reduce_netlist.py        parallel MOS fingers of an extraction merged
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED     = ("w", "ad", "as", "pd", "ps")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


def fail(message):
    raise SystemExit(f"reduce_netlist: {message}")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        fail(f"{where}: unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line, where):
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            fail(f"{where}: parameter without a value: {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in SUMMED[:1] + ("l",):
        if key not in params:
            fail(f"{where}: MOS without {key}")
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "params": params}


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    fixed = tuple(sorted((key, text) for key, text in device["params"].items()
                         if key not in SUMMED[1:] and key != "ng"))
    return (device["model"].lower(), gate, bulk, frozenset((drain, source)), fixed)


def merged_line(devices, where):
    first = devices[0]
    drain = first["nodes"][0]
    totals = dict.fromkeys(SUMMED, 0.0)
    present = {key for key in SUMMED if key in first["params"]}
    fingers = 0
    for device in devices:
        if {key for key in SUMMED if key in device["params"]} != present:
            fail(f"{where}: junction parameters differ among parallel fingers of {first['name']}")
        flipped = device["nodes"][0] != drain
        for key in SUMMED:
            if key in device["params"]:
                target = SWAPPED.get(key, key) if flipped else key
                totals[target] += value(device["params"][key], where)
        fingers += int(value(device["params"].get("ng", "1"), where))
    params = []
    for key, text in first["params"].items():
        if key in SUMMED:
            params.append(f"{key}={totals[key]:.6g}")
        elif key == "ng":
            continue
        else:
            params.append(f"{key}={text}")
    params.append(f"ng={fingers}")
    return " ".join([first["name"], *first["nodes"], first["model"], *params])


def reduce(text, source="netlist"):
    lines = joined_lines(text)
    groups = {}
    order = []
    for number, line in enumerate(lines, start=1):
        device = parse_mos(line, f"{source}:{number}") if line[:1] in "xX" else None
        if device is None:
            order.append(("line", line))
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append(device)

    output = []
    for kind, item in order:
        if kind == "line":
            output.append(item)
        else:
            output.append(merged_line(groups[item], source))
    return "\n".join(output) + "\n", sum(len(devices) for devices in groups.values()), len(groups)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        fail(f"{path}: no such file")
    text, before, after = reduce(path.read_text(), str(path))
    if before == 0:
        fail(f"{path}: no MOS device found")
    Path(args.output).write_text(text)
    print(f"reduce_netlist: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
