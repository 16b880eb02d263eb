"""Writing and running ngspice decks for the project's benches."""
import os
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


def run_costs(folder):
    """{run folder: (core seconds, wall seconds)} of every run under `folder`."""
    costs = {}
    for path in sorted(Path(folder).rglob(COST)):
        fields = path.read_text().split()
        if len(fields) != 2:
            raise SimulationError(f"{path}: garbled cost record {fields}")
        costs[str(path.parent.relative_to(folder))] = (float(fields[0]), float(fields[1]))
    return costs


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
