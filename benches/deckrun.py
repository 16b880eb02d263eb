"""Writing and running ngspice decks for the project's benches."""
import os
import resource
import subprocess
import time
import tomllib
from pathlib import Path

import cores

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def corner_table():
    with open(ROOT / "signoff/goulitclock.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, temp=None, vdd=None):
    """Model header of a corner, as signoff writes it, for runs outside signoff."""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


# The drawn blocks, whose merged extraction (make extract) stands in for the schematic in every run, as
# the configurations' `extracted` key makes signoff do.
DRAWN = {"vco_core": ROOT / "build/extracted/vco_core_merged.spice"}


def leaf(name):
    """The netlist that a run outside signoff takes for a leaf block: its extraction once drawn."""
    path = DRAWN.get(name, ROOT / "spice" / f"{name}.sp")
    if not path.is_file():
        raise SimulationError(f"{path} is missing: run make extract first")
    return path


def cells():
    """Every block and the kit's standard cells, for runs outside signoff."""
    parts = [f".include {STDCELL}"]
    parts += [f".include {leaf(path.stem) if path.stem in DRAWN else path}"
              for path in sorted((ROOT / "spice").glob("*.sp"))]
    return "\n".join(parts) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


POLL = 0.5                              # seconds between looks at a running deck
COST = "cost.txt"                       # core and wall seconds of a run, in its folder


def reap(process):
    """Core seconds of a child that has ended (its exit status set on `process`), or None while it runs."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def core_minutes():
    """Core-minutes of this process and every child that has ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def cost_lines(clock):
    """The bench's wall minutes since `clock` and its core-minutes, itself and every child, as printed figures."""
    return f"bench_minutes = {(time.time() - clock) / 60:.2f}\nbench_cpu_minutes = {core_minutes():.2f}"


def run_costs(folder):
    """{run folder: (core seconds, wall seconds)} of every run under `folder`."""
    costs = {}
    for path in sorted(Path(folder).rglob(COST)):
        fields = path.read_text().split()
        if len(fields) != 2:
            raise SimulationError(f"{path}: garbled cost record {fields}")
        costs[str(path.parent.relative_to(folder))] = (float(fields[0]), float(fields[1]))
    return costs


# INNER NODES
# ngspice takes a node such as xcore.well1p that names no net of the instance for a new node of its own, so
# a net renamed inside vco_core would leave the estimate on it floating. Such a deck is refused before it runs.

CORE = "vco_core"


def statements(text):
    """Element and dot lines of a netlist with continuations joined, comments and control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        word = line.lower().split()[0] if line else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def included_statements(deck, folder):
    """Statements of a deck, less its title, and of every file that it reaches by .include, each file once."""
    found = statements(deck.split("\n", 1)[1] if "\n" in deck else "")
    pending = [(line, Path(folder)) for line in found]
    seen = set()
    while pending:
        line, base = pending.pop()
        words = line.split()
        if words[0].lower() not in (".include", ".inc") or len(words) < 2:
            continue
        name = Path(words[1].strip("'\""))
        candidates = [name] if name.is_absolute() else [Path(folder) / name, base / name]
        path = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise SimulationError(f"{name}, included by the deck, is missing")
        if path in seen:
            continue
        seen.add(path)
        more = statements(path.read_text(errors="replace"))
        found += more
        pending += [(statement, path.parent) for statement in more]
    return found


def scopes(lines):
    """{subcircuit name: its statements} of a netlist, the top level under None, in lower case.

    A second definition of a subcircuit is read into its own scope and left out, except for vco_core.
    """
    found = {None: []}
    inside = []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            if words[1] == CORE and CORE in found:
                raise SimulationError(f"the deck defines {CORE} more than once")
            name = words[1] if words[1] not in found else (words[1], index)
            inside.append(name)
            found[name] = [line.lower()]
        elif words[0] == ".ends" and inside:
            inside.pop()
        else:
            found[inside[-1] if inside else None].append(line.lower())
    return found


def instances(statements):
    """(instance name, subcircuit name) of every subcircuit instance among `statements`."""
    pairs = []
    for line in statements:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and len(words) > 1:
            pairs.append((words[0], words[-1]))
    return pairs


def core_nodes(statements):
    """Ports and nets of a vco_core definition."""
    nodes = set(statements[0].split()[2:])
    for line in statements[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].startswith("."):
            nodes.update(words[1:3] if words[0][0] in "rcldvi" else words[1:5] if words[0][0] == "m"
                         else words[1:-1])
    return nodes


def check_inner_nodes(deck, folder):
    """Refuse a deck that names a node inside a vco_core instance (xcore.well1p) which its vco_core lacks.

    Only the levels that the deck instantiates are read, so a deck that includes vco.sp without the VCO
    passes without a core.
    """
    levels = scopes(included_statements(deck, folder))
    reached = [None]
    for scope in reached:
        for _, subcircuit in instances(levels[scope]):
            if subcircuit in levels and subcircuit not in reached:
                reached.append(subcircuit)
    named = set()
    for scope in reached:
        cores = {name for name, subcircuit in instances(levels[scope]) if subcircuit == CORE}
        for line in levels[scope]:
            if not line.startswith("."):
                for word in line.split()[1:]:
                    prefix, dot, rest = word.partition(".")
                    if dot and prefix in cores and "=" not in word:
                        named.add(rest)
    if not named:
        return
    if CORE not in levels:
        raise SimulationError(f"the deck names nodes inside {CORE} but holds no {CORE}")
    missing = sorted(named - core_nodes(levels[CORE]))
    if missing:
        raise SimulationError(f"{CORE} has no node {', '.join(missing)}, which the deck names by its path")


def run(deck, folder, name="deck", stops=False):
    """Run a deck in its own folder, on a core that cores.core hands out; return the log text, or raise
    on any failure.

    ngspice falls back to a transient operating point when Newton, gmin and source stepping fail,
    and that fallback drops the deck's .ic and .nodeset values. Such a run is stopped and counted
    as a failed operating point. With stops, a transient that pauses at a `stop when` condition of
    its own control block is not a failure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    check_inner_nodes(deck, folder)
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = folder / f"{name}.log"
    fallback = SimulationError(f"{folder / name}.sp: the operating point could not be simulated "
                               "without the transient fallback")
    with cores.core(), open(log_path, "w") as log, open(log_path, errors="replace") as tail:
        started = time.time()
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        seen = ""
        while True:
            used = reap(process)
            if used is not None:
                break
            time.sleep(POLL)
            # only the text written since the last look, with a line's overlap for a split match
            seen = seen[-80:] + tail.read()
            if "transient op started" in seen.lower():
                process.kill()
                process.wait()
                raise fallback from None
        (folder / COST).write_text(f"{used:.2f} {time.time() - started:.2f}\n")
    text = log_path.read_text(errors="replace")
    if "transient op started" in text.lower():
        raise fallback
    lower = text.lower()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    # every pause at a stop condition prints one interruption, at times behind a stale solver message
    paused = lower.count("condition met: stop") if stops else 0
    if lower.count("simulation interrupted") > paused:
        bad.append("simulation interrupted")
    if process.returncode != 0 or bad:
        raise SimulationError(f"{folder / name}.sp failed (exit {process.returncode}): {bad[:3]}")
    return text


LEAVES = ["coil", "choke", "vco_core", "bias", "divq", "lanebuf", "div2", "cml2cmos", "tspc_div8",
          "refbuf", "pfd", "cp", "lf", "pkdet", "counter"]


def signoff_environment(corner_name, folder):
    """Header, leaf netlist and SIGNOFF_* variables of a corner, as signoff sets them for a command bench."""
    corner = corner_table()[corner_name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(
        "".join(f".include {leaf(name)}\n" for name in LEAVES))
    params = corner.get("params", {})
    return dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=corner_name, SIGNOFF_VDD=str(corner["vdd"]),
                SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_VDDL=str(params["vddl"]))


def corner_options(parser):
    """Options of a bench that can also run by hand at a corner of the locked table."""
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked table")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddl", type=float)
