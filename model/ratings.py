import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.measure import MeasureError

# KIT DEVICES
# Transistors are rated by their terminal voltages. Passive cells of the kit carry no rating here.
KINDS = {
    "sg13_lv_nmos": "lv_mos",
    "sg13_lv_pmos": "lv_mos",
    "sg13_hv_nmos": "hv_mos",
    "sg13_hv_pmos": "hv_mos",
    "npn13g2": "hbt",
}
TERMINALS = {"lv_mos": ("d", "g", "s", "b"), "hv_mos": ("d", "g", "s", "b"), "hbt": ("c", "b", "e", "s")}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
GROUND = {"0", "gnd"}
FIGURES = ("lv_mos_max_v", "hv_mos_max_v", "hbt_vcb_max_v", "hbt_veb_rev_max_v", "hbt_vce_mean_max_v")


@dataclass(frozen=True)
class Device:
    path: str              # instance path as ngspice names it, such as xpll.xbias.xmn
    model: str
    kind: str
    nodes: dict            # terminal name to flattened node name
    top: str               # subcircuit of the top-level instance it sits in


@dataclass
class Subckt:
    ports: list
    lines: list
    local: dict            # subcircuits defined inside this one, seen only from here
    outer: object = None


# NETLIST READING

def logical_lines(text):
    """Lines of a SPICE text with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def read_deck(path):
    """Text of a deck file with every .include followed; .lib sections (the kit's models) are left out."""
    path = Path(path).resolve()
    if not path.is_file():
        raise MeasureError(f"deck {path} does not exist")
    return expand_includes(path.read_text(errors="replace"), path.parent, {path})


def expand_includes(text, folder=".", seen=None):
    """A deck's text with every .include replaced by the file's text, each file once."""
    seen = set() if seen is None else seen
    parts = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".include":
            parts.append(line)
            continue
        if len(fields) < 2:
            raise MeasureError(f".include without a file in {folder}")
        target = Path(fields[1].strip("'\""))
        target = (target if target.is_absolute() else Path(folder) / target).resolve()
        if target in seen:
            continue
        if not target.is_file():
            raise MeasureError(f"included file {target} does not exist")
        seen.add(target)
        body = expand_includes(target.read_text(errors="replace"), target.parent, seen)
        parts.append(body)
    return "\n".join(parts)


def parse(text):
    """Top level of a deck, whose first line is its title, as a Subckt holding every definition."""
    top = Subckt([], [], {})
    current = top
    control = False
    for line in logical_lines(text.split("\n", 1)[1] if "\n" in text else ""):
        fields = line.split()
        if fields[0] in (".control", ".endc"):
            control = fields[0] == ".control"
        elif control:
            continue
        elif fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            inner = Subckt(ports, [], {}, current)
            current.local[fields[1]] = inner
            current = inner
        elif fields[0] == ".ends":
            if current is top:
                raise MeasureError(".ends without .subckt")
            current = current.outer
        elif not fields[0].startswith("."):
            current.lines.append(fields)
    if current is not top:
        raise MeasureError("a .subckt is not closed")
    return top


def lookup(scope, name):
    while scope is not None:
        if name in scope.local:
            return scope.local[name]
        scope = scope.outer
    return None


def instance(fields):
    """Name, nodes and subcircuit of an x line."""
    words = [field for field in fields if "=" not in field and not field.startswith("{")]
    if len(words) < 3:
        raise MeasureError(f"instance with no nodes: {' '.join(fields)}")
    return words[0], words[1:-1], words[-1]


def flatten(text):
    """Every rated kit transistor of a deck, with its flattened terminal nodes."""
    devices = []

    def expand(scope, prefix, mapping, top_cell):
        for fields in scope.lines:
            letter = fields[0][0]
            if letter in "mq":
                raise MeasureError(f"primitive transistor {fields[0]} outside a kit cell is not rated")
            if letter != "x":
                continue
            name, nodes, cell = instance(fields)
            path = prefix + name
            local = [node if node in GROUND else mapping.get(node, f"{prefix}{node}") for node in nodes]
            here = top_cell or cell
            inner = lookup(scope, cell)
            if cell in KINDS:
                kind = KINDS[cell]
                if len(local) != len(TERMINALS[kind]):
                    raise MeasureError(f"{path}: {cell} needs {len(TERMINALS[kind])} nodes, got {len(local)}")
                devices.append(Device(path, cell, kind, dict(zip(TERMINALS[kind], local)), here))
            elif inner is not None:
                if len(inner.ports) != len(local):
                    raise MeasureError(f"{path}: {cell} has {len(inner.ports)} ports, got {len(local)} nodes")
                expand(inner, path + ".", dict(zip(inner.ports, local)), here)
            elif cell not in PASSIVES:
                raise MeasureError(f"{path}: no subcircuit or rated kit device named {cell}")

    expand(parse(text), "", {}, None)
    return devices


def nodes_of(devices):
    return sorted({node for device in devices for node in device.nodes.values() if node not in GROUND})


# WAVEFORMS

def read_raw(path):
    """Real vectors of an ngspice binary raw file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    wave = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        wave[match.group(1) if match else name] = data[:, index]
    if np.any(np.diff(wave.get("time", np.zeros(1))) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    return wave


def node_voltage(wave, node):
    if node in GROUND:
        return np.zeros_like(wave["time"])
    if node not in wave:
        raise MeasureError(f"node {node} is not in the waveform")
    return wave[node]


def sliding_mean(time, value, window):
    """Mean of value over every window of the given length that fits in the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if window <= 0 or time[-1] - time[0] < window:
        raise MeasureError(f"a {window:.3e} s window does not fit in the run")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    ends = time[time >= time[0] + window]
    return (np.interp(ends, time, area) - np.interp(ends - window, time, area)) / window


# STRESS

def device_traces(device, wave, window):
    """Each figure of one device along the run: name to (time, volts)."""
    volts = {terminal: node_voltage(wave, node) for terminal, node in device.nodes.items()}
    time = wave["time"]
    if device.kind in ("lv_mos", "hv_mos"):
        pairs = (volts["g"] - volts["s"], volts["g"] - volts["d"], volts["d"] - volts["s"])
        return {f"{device.kind}_max_v": (time, np.max(np.abs(pairs), axis=0))}
    return {
        "hbt_vcb_max_v": (time, volts["c"] - volts["b"]),
        "hbt_veb_rev_max_v": (time, volts["e"] - volts["b"]),
        "hbt_vce_mean_max_v": (time[time >= time[0] + window],
                               sliding_mean(time, volts["c"] - volts["e"], window)),
    }


def device_stress(device, wave, window):
    """Figures of one device: name to (volts, what set it)."""
    volts = {terminal: node_voltage(wave, node) for terminal, node in device.nodes.items()}
    if device.kind in ("lv_mos", "hv_mos"):
        pairs = {"vgs": volts["g"] - volts["s"], "vgd": volts["g"] - volts["d"], "vds": volts["d"] - volts["s"]}
        label, worst = max(((label, float(np.max(np.abs(diff)))) for label, diff in pairs.items()),
                           key=lambda item: item[1])
        return {f"{device.kind}_max_v": (worst, label)}
    vce = sliding_mean(wave["time"], volts["c"] - volts["e"], window)
    return {
        "hbt_vcb_max_v": (float(np.max(volts["c"] - volts["b"])), "vcb"),
        "hbt_veb_rev_max_v": (float(np.max(volts["e"] - volts["b"])), "veb"),
        "hbt_vce_mean_max_v": (float(np.max(vce)), "vce mean"),
    }


def _check_inputs(devices, wave):
    if not devices:
        raise MeasureError("no rated device to measure")
    if "time" not in wave:
        raise MeasureError("the waveform has no time vector")


def worst(devices, wave, window, run=""):
    """Largest figure of each kind over the devices: name to (volts, device path, pair, run)."""
    _check_inputs(devices, wave)
    found = {}
    for device in devices:
        for name, (volts, label) in device_stress(device, wave, window).items():
            if name not in found or volts > found[name][0]:
                found[name] = (volts, device.path, label, run)
    return found


def merge(results):
    """Worst of several runs' results."""
    total = {}
    for result in results:
        for name, entry in result.items():
            if name not in total or entry[0] > total[name][0]:
                total[name] = entry
    return total


# SETTLING
# A run's rated peak is the worst device's value of a figure over a span of the run. The run has settled
# when the peak over its last span rises less than SETTLE_LIMIT above the peak over the span before. A
# falling peak has settled, because each figure is the peak of the whole run and so stands above it.
# With running set, the peak is taken from the run's start instead, so that the drift is what the last
# span added to it.

SETTLE_SPAN = 2e-9                      # one reference period, 32 tank cycles
SETTLE_LIMIT = 2e-3


def envelopes(devices, wave, window):
    """Worst device's value of each figure at every time point: name to (time, volts)."""
    _check_inputs(devices, wave)
    found = {}
    for device in devices:
        for name, (time, volts) in device_traces(device, wave, window).items():
            if name in found:
                found[name] = (time, np.maximum(found[name][1], volts))
            else:
                found[name] = (time, volts)
    return found


def drift(time, volts, span=SETTLE_SPAN, end=None, running=False):
    """Peak over the span ending at `end` (the run's end) less the peak over the span before it."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("a trace needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))) or np.any(np.diff(time) <= 0):
        raise MeasureError("a trace holds a value that is not finite or a time that does not rise")
    end = time[-1] if end is None else end
    if span <= 0 or end - 2 * span < time[0] or end > time[-1]:
        raise MeasureError(f"two {span:.3e} s spans before {end:.3e} s do not fit in the trace")
    start = time[0] - 1.0 if running else end - 2 * span
    late = (time > (start if running else end - span)) & (time <= end)
    early = (time > start) & (time <= end - span)
    if not late.any() or not early.any():
        raise MeasureError(f"a {span:.3e} s span before {end:.3e} s holds no time point")
    return float(np.max(volts[late]) - np.max(volts[early]))


def settled_from(time, volts, span=SETTLE_SPAN, limit=SETTLE_LIMIT, running=False, step=None):
    """Earliest end time, on a grid of `step`, from which the drift stays under `limit`; None if it
    is not under it at the run's end."""
    time = np.asarray(time, dtype=float)
    step = span / 20 if step is None else step
    if drift(time, volts, span, running=running) >= limit:
        return None
    ends = np.arange(time[-1], time[0] + 2 * span, -step)
    # the grid's last point can fall a rounding error short of two spans
    ends = ends[ends - 2 * span >= time[0]]
    found = ends[0]
    for end in ends:
        if drift(time, volts, span, end, running) >= limit:
            break
        found = end
    return float(found)


def settling(devices, wave, window, span=SETTLE_SPAN, limit=SETTLE_LIMIT, running=False):
    """Drift of each figure's peak over the run's last span: name to (volts, settled from)."""
    return {name: (drift(time, volts, span, running=running),
                   settled_from(time, volts, span, limit, running))
            for name, (time, volts) in envelopes(devices, wave, window).items()}


def worst_drift(runs):
    """Largest rise of any figure's peak: (volts, run, figure) from run to settling()."""
    found = None
    for run, figures in runs.items():
        for name, (volts, _) in figures.items():
            if found is None or volts > found[0]:
                found = (volts, run, name)
    if found is None:
        raise MeasureError("no run reported its drift")
    return found
