# ------------------------------------------------------------------------------
# blocks.py                block simulations behind the model
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE      = Path(__file__).resolve().parent
TOP       = "pc_core"
INSTANCE  = "xcore"
TOP2      = "pc_core2"
INSTANCE2 = "xcore2"
CORE2     = HERE.parent / "blocks" / "pc_core2.spice"
NMOS      = "sg13_hv_nmos"
PMOS      = "sg13_hv_pmos"
CAPACITOR = "cap_cmim"
FIELD     = re.compile(r"@([A-Z0-9_]+)@")
VALUE     = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR     = re.compile(r"^\s*(error|fatal)\b.*$", re.I | re.M)

# Device groups, each read on both sides: (name, model, gate of side p, gate of side n).
GROUPS = [
    ("pair",     NMOS, "inp",  "inn"),
    ("load",     PMOS, "vbp",  "vbp"),
    ("injector", PMOS, "ctlp", "ctln"),
    ("servo",    NMOS, "outp", "outn"),
]
OPERATING = ("gm", "ids", "sid", "sfl")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Element:
    path:   str
    model:  str
    nodes:  list
    params: dict = field(default_factory=dict)

    def probe(self, name):
        return f"@n.{self.path}.n{self.model}[{name}]"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def elements(circuits, top=TOP, path=INSTANCE, nets=None):
    """Every kit device below top, with nets named as the top cell's ports."""
    if top not in circuits:
        raise BlockError(f"netlist has no .subckt {top}")
    ports, body = circuits[top]
    nets = nets if nets is not None else {port: port for port in ports}
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        plain  = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, nodes = plain[-1], plain[:-1]
        resolved = [nets.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
        name = f"{path}.{words[0]}"
        if model in circuits:
            found += elements(circuits, model, name, dict(zip(circuits[model][0], resolved)))
        else:
            found.append(Element(name, model, resolved, params))
    return found


def device_groups(devices, top=TOP):
    """{(group, side): [Element]} for the gain stage and servo devices."""
    groups = {}
    for name, model, gate_p, gate_n in GROUPS:
        for side, gate in (("p", gate_p), ("n", gate_n)):
            chosen = [d for d in devices if d.model == model and d.nodes[1] == gate]
            if name == "load":
                chosen = [d for d in chosen if "vdd" in (d.nodes[0], d.nodes[2])]
                half = len(chosen) // 2
                chosen = chosen[:half] if side == "p" else chosen[half:]
            if not chosen:
                raise BlockError(f"no {model} with its gate on {gate} ({name}) in {top}")
            groups[(name, side)] = chosen
    for name, *_ in GROUPS:
        if len(groups[(name, "p")]) != len(groups[(name, "n")]):
            raise BlockError(f"the two sides of the {name} have different device counts")
    return groups


def compensation_copy(devices, output="servop", node="cc", name="XCC"):
    """Lines that copy the one servo's cap_cmim between node and ground."""
    caps = [d for d in devices if d.model == CAPACITOR and output in d.nodes]
    if not caps:
        raise BlockError(f"no {CAPACITOR} on {output}")
    lines = []
    for number, cap in enumerate(caps):
        params = " ".join(f"{key}={value}" for key, value in cap.params.items())
        lines.append(f"{name}{number}  {node}  0  {CAPACITOR}  {params}")
    return "\n".join(lines)


def probe_lines(groups, mode, prefix=""):
    lines = []
    for (name, side), chosen in groups.items():
        for quantity in OPERATING:
            terms = " + ".join(d.probe(quantity) for d in chosen)
            label = f"{prefix}{mode}_{name}_{side}_{quantity}"
            lines.append(f"let {label} = abs({terms})")
            lines.append(f"print {label}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fill(template, fields):
    text = (HERE / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(FIELD.findall(text)))
    if left:
        raise BlockError(f"{template}: fields left unfilled: {', '.join(left)}")
    return text


def run_deck(template, fields, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(fill(template, fields))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = ERROR.findall(log)
    if run.returncode or errors:
        first = ERROR.search(log)
        reason = first.group(0).strip() if first else f"exit status {run.returncode}"
        raise BlockError(f"{name}: ngspice failed ({reason}), see {folder / (name + '.log')}")
    return log


def values(log, names, source):
    found = {key: text for key, text in VALUE.findall(log)}
    result = {}
    for key in names:
        if key not in found:
            raise BlockError(f"{source}: no value for {key}")
        try:
            number = float(found[key])
        except ValueError:
            raise BlockError(f"{source}: unparsed value for {key}: {found[key]!r}") from None
        if not math.isfinite(number):
            raise BlockError(f"{source}: {key} is {found[key]}")
        result[key] = number
    return result


def read_table(path, names):
    """Columns of a wrdata file as arrays; complex vectors come as real and imaginary pairs."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: unparsed number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise BlockError(f"{path}: {data.shape} does not match its {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: not a number in the data")
    columns = {"frequency": data[:, 0]}
    complex_pairs = len(header) == 1 + 2 * len(names)
    for number, name in enumerate(names):
        if complex_pairs:
            columns[name] = data[:, 1 + 2 * number] + 1j * data[:, 2 + 2 * number]
        elif len(header) == 1 + len(names):
            columns[name] = data[:, 1 + number]
        else:
            raise BlockError(f"{path}: {len(header)} columns for {len(names)} vectors")
    return columns


# ------------------------------------------------------------------------------
# Block simulations at one corner
# ------------------------------------------------------------------------------

def simulate(header, netlist, folder, vdd):
    """Run the three block decks; return every raw result that the fit needs."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"{netlist}: no such file")
    devices = elements(subcircuits(netlist.read_text()))
    groups = device_groups(devices)
    common = {"HEADER": Path(header).resolve(), "NETLIST": netlist.resolve()}

    log = run_deck("divider_tail.sp", common, folder, "divider_tail")
    tails = values(log, ["tail1_test", "tail2_test", "tail1_normal", "tail2_normal"], "divider_tail")
    for key, current in tails.items():
        if current <= 0:
            raise BlockError(f"divider_tail: {key} is {current} A")

    fields = dict(common,
                  TAIL1=f"{tails['tail1_normal']:.6e}", TAIL2=f"{tails['tail2_normal']:.6e}",
                  TEST1=f"{tails['tail1_test']:.6e}", TEST2=f"{tails['tail2_test']:.6e}",
                  CAPACITOR=compensation_copy(devices),
                  PROBES_NORMAL=probe_lines(groups, "normal"),
                  PROBES_TEST=probe_lines(groups, "test"))
    log = run_deck("core.sp", fields, folder, "core")
    probes = [f"{mode}_{name}_{side}_{q}" for mode in ("normal", "test")
              for name, *_ in GROUPS for side in "pn" for q in OPERATING]
    core = values(log, ["outp_v", "outn_v", "vcm_v", "gatep_v", "gaten_v"] + probes, "core")
    folder = Path(folder)
    sweeps = {
        "normal_input":   read_table(folder / "normal_input.txt", ["vod", "vgd"]),
        "normal_gate":    read_table(folder / "normal_gate.txt", ["vod", "vgd"]),
        "normal_current": read_table(folder / "normal_current.txt",
                                     ["vod", "vgd", "vcmo", "ishunt", "icc"]),
        "test_input":     read_table(folder / "test_input.txt", ["vod", "vgd"]),
    }

    swing = 0.1
    fields = dict(common, TAIL1=f"{tails['tail1_normal']:.6e}", TAIL2=f"{tails['tail2_normal']:.6e}",
                  VDD=vdd, OUTP=core["outp_v"], OUTN=core["outn_v"], GATE=core["gatep_v"],
                  OUTP_HIGH=core["outp_v"] + swing, OUTP_LOW=core["outp_v"] - swing,
                  OUTN_HIGH=core["outn_v"] + swing, OUTN_LOW=core["outn_v"] - swing)
    log = run_deck("injector.sp", fields, folder, "injector")
    servo_swing = values(log, ["servop_high", "servon_low", "servop_low", "servon_high"], "injector")
    injector = read_table(folder / "injector_sweep.txt", ["holdp", "holdn"])

    return {"tails": tails, "core": core, "sweeps": sweeps,
            "swing": servo_swing, "injector": injector}


# ------------------------------------------------------------------------------
# Chain simulations at one corner
# ------------------------------------------------------------------------------
# Both stages share one deck, so stage 1 carries its load in the chain and the
# chain's gain comes from the same operating point. Each stage's results take
# the shape that simulate() returns, so parameters() fits either stage.

REST_LIMIT   = 50e-3    # outputs from vcm at the chain's operating point, V
STAGE_VALUES = ["outp_v", "outn_v", "vcm_v", "gatep_v", "gaten_v"]
SWEEP_NAMES  = {
    "normal_input":   ["vod", "vgd"],
    "normal_gate":    ["vod", "vgd"],
    "normal_current": ["vod", "vgd", "vcmo", "ishunt", "icc"],
    "test_input":     ["vod", "vgd"],
}


def stage_probes(prefix=""):
    return [f"{prefix}{mode}_{name}_{side}_{q}" for mode in ("normal", "test")
            for name, *_ in GROUPS for side in "pn" for q in OPERATING]


def injector_fields(common, core, tails, vdd, swing=0.1):
    """Fields of an injector deck; tails maps each tail's field to its current."""
    fields = dict(common, VDD=vdd, OUTP=core["outp_v"], OUTN=core["outn_v"], GATE=core["gatep_v"],
                  OUTP_HIGH=core["outp_v"] + swing, OUTP_LOW=core["outp_v"] - swing,
                  OUTN_HIGH=core["outn_v"] + swing, OUTN_LOW=core["outn_v"] - swing)
    fields.update({name: f"{current:.6e}" for name, current in tails.items()})
    return fields


def nodesets(path):
    """.nodeset lines from the last row of a transient table of every vector.

    Branch currents and the devices' inner nodes carry a '#' and are left out,
    as is the time, which the table holds as a vector too.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(header) < 2 or header[0] != "time" or not rows or len(rows[-1]) != len(header):
        raise BlockError(f"{path}: no table of node voltages")
    nodes = []
    for name, text in zip(header[1:], rows[-1][1:]):
        if "#" in name or name == "time":
            continue
        try:
            voltage = float(text)
        except ValueError:
            raise BlockError(f"{path}: unparsed voltage for {name}: {text!r}") from None
        if not math.isfinite(voltage):
            raise BlockError(f"{path}: {name} is {text}")
        nodes.append(f".nodeset v({name})={text}")
    if not nodes:
        raise BlockError(f"{path}: no node voltages")
    return "\n".join(nodes) + "\n"


def simulate_chain(header, netlist, folder, vdd):
    """Run the chain's block decks; return each stage's raw results and the chain's."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"{netlist}: no such file")
    if not CORE2.is_file():
        raise BlockError(f"{CORE2}: no such file")
    circuits = subcircuits(netlist.read_text() + "\n" + CORE2.read_text())
    devices1 = elements(circuits)
    devices2 = elements(circuits, TOP2, INSTANCE2)
    groups1, groups2 = device_groups(devices1), device_groups(devices2, TOP2)
    common = {"HEADER": Path(header).resolve(), "NETLIST": netlist.resolve(), "CORE2": CORE2}
    folder = Path(folder)

    names = [f"tail{n}_{mode}" for mode in ("test", "normal") for n in range(1, 5)]
    tails = values(run_deck("chain_tail.sp", common, folder, "chain_tail"), names, "chain_tail")
    for key, current in tails.items():
        if current <= 0:
            raise BlockError(f"chain_tail: {key} is {current} A")

    fields = dict(common, CAPACITOR1=compensation_copy(devices1, node="cc1", name="XCCA"),
                  CAPACITOR2=compensation_copy(devices2, node="cc2", name="XCCB"),
                  PROBES_NORMAL=probe_lines(groups1, "normal") + "\n"
                  + probe_lines(groups2, "normal", "stage2_"),
                  PROBES_TEST=probe_lines(groups1, "test") + "\n"
                  + probe_lines(groups2, "test", "stage2_"))
    for n in range(1, 5):
        fields[f"TAIL{n}"] = f"{tails[f'tail{n}_normal']:.6e}"
        fields[f"TEST{n}"] = f"{tails[f'tail{n}_test']:.6e}"
    (folder / "chain_circuit.inc").write_text(fill("chain_circuit.inc", fields))
    run_deck("chain_settle.sp", fields, folder, "chain_settle")
    (folder / "chain_nodeset.inc").write_text(nodesets(folder / "chain_nodes.txt"))
    log = run_deck("chain.sp", fields, folder, "chain")
    stage2_values = ["stage2_" + name for name in STAGE_VALUES]
    found = values(log, STAGE_VALUES + stage2_values + stage_probes() + stage_probes("stage2_"),
                   "chain")
    core1 = {key: found[key] for key in STAGE_VALUES + stage_probes()}
    core2 = {key[len("stage2_"):]: found[key] for key in stage2_values + stage_probes("stage2_")}
    for stage, core in (("stage 1", core1), ("stage 2", core2)):
        away = max(abs(core["outp_v"] - core["vcm_v"]), abs(core["outn_v"] - core["vcm_v"]))
        if away > REST_LIMIT:
            raise BlockError(f"chain: {stage}'s outputs lie {1e3 * away:.1f} mV from vcm "
                             "at the operating point, so its servos do not hold them")
    sweeps1 = {name: read_table(folder / f"{name}.txt", columns)
               for name, columns in SWEEP_NAMES.items()}
    sweeps2 = {name: read_table(folder / f"stage2_{name}.txt", columns)
               for name, columns in SWEEP_NAMES.items()}
    chain = read_table(folder / "chain_input.txt", ["vout"])

    swing = ["servop_high", "servon_low", "servop_low", "servon_high"]
    fields = injector_fields(common, core1, {"TAIL1": tails["tail1_normal"],
                                             "TAIL2": tails["tail2_normal"]}, vdd)
    swing1 = values(run_deck("injector.sp", fields, folder, "injector"), swing, "injector")
    injector1 = read_table(folder / "injector_sweep.txt", ["holdp", "holdn"])

    # Stage 2's input sits at stage 1's closed-loop outputs.
    fields = injector_fields(common, core2, {"TAIL3": tails["tail3_normal"],
                                             "TAIL4": tails["tail4_normal"]}, vdd)
    fields.update(INP=core1["outp_v"], INN=core1["outn_v"])
    swing2 = values(run_deck("injector2.sp", fields, folder, "injector2"), swing, "injector2")
    injector2 = read_table(folder / "stage2_injector_sweep.txt", ["holdp", "holdn"])

    stage1 = {"tails": {key: tails[key] for key in names if key[:5] in ("tail1", "tail2")},
              "core": core1, "sweeps": sweeps1, "swing": swing1, "injector": injector1}
    stage2 = {"tails": {key: tails[key] for key in names if key[:5] in ("tail3", "tail4")},
              "core": core2, "sweeps": sweeps2, "swing": swing2, "injector": injector2}
    return {"stage1": stage1, "stage2": stage2, "chain": chain}


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

SERVO_FIT_HZ = 50e3     # the loop gain is under 0.05 above it in normal mode
GRID_POINTS  = 41
GRID_ROUNDS  = 4


def at_frequency(sweep, name, frequency):
    found = np.flatnonzero(np.isclose(sweep["frequency"], frequency, rtol=1e-6))
    if found.size != 1:
        raise BlockError(f"the sweep has no point at {frequency:g} Hz")
    return sweep[name][found[0]]


def inner_response(f, zero, pole):
    s = 2j * math.pi * np.asarray(f, float)
    return (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


def fit_servo(f, response, f_max=SERVO_FIT_HZ, low=1e3, high=1e8):
    """Integrator gain, inner zero and inner pole that best fit a servo response.

    The search is a log grid over the zero and the pole, narrowed a fixed number
    of times; for each pair the gain follows from the mean log magnitude.
    """
    f = np.asarray(f, float)
    window = (f > 0) & (f <= f_max)
    if window.sum() < 10:
        raise BlockError(f"servo response has {window.sum()} points below {f_max:g} Hz")
    times_s = 2j * math.pi * f[window] * np.asarray(response)[window]
    if not np.all(np.isfinite(times_s)) or np.any(times_s == 0):
        raise BlockError("servo response is not finite and nonzero")
    best = None
    for _ in range(GRID_ROUNDS):
        grid = np.geomspace(low, high, GRID_POINTS)
        for zero in grid:
            for pole in grid:
                ratio = times_s / inner_response(f[window], zero, pole)
                log_gain = np.mean(np.log(np.abs(ratio)))
                cost = np.sum((np.log(np.abs(ratio)) - log_gain) ** 2 + np.angle(ratio) ** 2)
                if best is None or cost < best[0]:
                    best = (cost, math.exp(log_gain), zero, pole)
        step = (high / low) ** (1 / (GRID_POINTS - 1))
        _, _, zero, pole = best
        low, high = min(zero, pole) / step ** 2, max(zero, pole) * step ** 2
    _, unity, zero, pole = best
    return unity, zero, pole


def servo_input_range(raw, mode):
    """2 ID/gm of the servo input devices: the input that steers the whole tail."""
    core = raw["core"]
    ratios = [core[f"{mode}_servo_{side}_ids"] / core[f"{mode}_servo_{side}_gm"] for side in "pn"]
    return sum(ratios)


def injector_range(raw):
    """(most added, most shed) by the weaker injector from its closed-loop current."""
    sweep, swing, core = raw["injector"], raw["swing"], raw["core"]
    gate = sweep["frequency"]
    added, shed = [], []
    for side in "pn":
        current = sweep[f"hold{side}"]
        if np.any(np.diff(current) > 1e-6 * np.ptp(current)):
            raise BlockError(f"injector {side}: current does not fall as its gate rises")
        at = lambda v: float(np.interp(v, gate, current))
        closed = at(core[f"gate{side}_v"])
        added.append(at(swing[f"servo{side}_low"]) - closed)
        shed.append(closed - at(swing[f"servo{side}_high"]))
    return min(added), min(shed)


def parameters(raw, temperature_c):
    from purecouple_model import Parameters, Servo

    sweeps, core = raw["sweeps"], raw["core"]
    drive, gate, current = sweeps["normal_input"], sweeps["normal_gate"], sweeps["normal_current"]
    f = drive["frequency"]
    w = 2 * math.pi * f

    # ---- gain stage from the superposed drives
    gate_gain = gate["vod"] / gate["vgd"]
    impedance = current["vod"] - gate_gain * current["vgd"]
    r_half = current["vcmo"] / (current["ishunt"] / 2)
    k = -gate_gain / impedance
    low = (f >= 20) & (f <= 2e3)
    z0 = float(np.median(impedance[low].real))
    r_half_value = float(np.median(r_half[low].real))
    k_value = float(np.median(k[low].real))
    if not (0 < z0 < r_half_value) or k_value <= 0:
        raise BlockError(f"gain stage: Z0 {z0:g}, R/2 {r_half_value:g}, k {k_value:g} out of order")
    r_out = 1 / (1 / z0 - 1 / r_half_value)

    band = (f >= 10e3) & (f <= 300e3)
    admittance = 1 / impedance[band]
    c_out = float(np.sum(w[band] * admittance.imag) / np.sum(w[band] ** 2))
    c_c = float(np.median(np.abs(current["icc"][low].imag) / w[low]))

    # ---- servos, loops closed, response of each servo alone
    servos = {}
    for mode in ("normal", "test"):
        sweep = sweeps[f"{mode}_input"]
        unity, zero, pole = fit_servo(sweep["frequency"], sweep["vgd"] / sweep["vod"])
        servos[mode] = Servo(unity, (zero,), (pole,), servo_input_range(raw, mode))

    added, shed = injector_range(raw)
    def total(group, quantity):
        return core[f"normal_{group}_p_{quantity}"] + core[f"normal_{group}_n_{quantity}"]

    return Parameters(
        gm1=total("pair", "gm") / 2, r_half=r_half_value, r_out=r_out, c_out=c_out, k=k_value,
        c_c=c_c, normal=servos["normal"], test=servos["test"],
        servo_offset_p=core["outp_v"] - core["vcm_v"], servo_offset_n=core["outn_v"] - core["vcm_v"],
        injector_up=added, injector_down=shed,
        pair_sid=total("pair", "sid"), pair_sfl=total("pair", "sfl"),
        load_sid=total("load", "sid"), load_sfl=total("load", "sfl"),
        injector_sid=total("injector", "sid"), injector_gm=total("injector", "gm") / 2,
        temperature=temperature_c + 273.15)


def transistor_gain(raw, frequency):
    drive = raw["sweeps"]["normal_input"]
    return complex(at_frequency(drive, "vod", frequency))


# ------------------------------------------------------------------------------
# Chain fits
# ------------------------------------------------------------------------------

def chain_parameters(raw, temperature_c):
    """Stage 1 and stage 2 parameters, each fitted as the single stage is."""
    return (parameters(raw["stage1"], temperature_c), parameters(raw["stage2"], temperature_c))


def chain_transistor_gain(raw, frequency):
    return complex(at_frequency(raw["chain"], "vout", frequency))


def lower_corner_hz(f, response):
    """Frequency below the peak at which a sampled gain falls 3 dB under it.

    Between the two samples that bracket the crossing, the gain in dB is taken
    as straight against log frequency.
    """
    f = np.asarray(f, float)
    db = 20 * np.log10(np.abs(np.asarray(response)))
    if f.size < 2 or not np.all(np.isfinite(db)):
        raise BlockError("gain response is empty or not finite")
    top = int(np.argmax(db))
    below = np.flatnonzero(db[:top] < db[top] - 3)
    if not below.size:
        raise BlockError(f"gain is within 3 dB of its peak down to {f[0]:g} Hz")
    low, high = below[-1], below[-1] + 1
    share = (db[top] - 3 - db[low]) / (db[high] - db[low])
    return float(np.exp(np.log(f[low]) + share * (np.log(f[high]) - np.log(f[low]))))
