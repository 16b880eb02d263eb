#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
DRC_DECK = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


class FlowError(Exception):
    pass


# REPORT READERS

def worst_slacks(text):
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack '{value}'") from None
        # OpenSTA reports INF where no path is timed, which a missing clock would give
        if not math.isfinite(found[kind]):
            raise FlowError(f"no path timed for the worst {kind} slack ('{value}')")
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError("the route metrics hold no final violation count")
    return value


def derate_pct(sdc_text):
    factors = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", sdc_text, re.M):
        try:
            factors[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} derate '{value}'") from None
    if set(factors) != {"early", "late"}:
        raise FlowError("the constraints lack an early or a late derate")
    return 100.0 * min(1.0 - factors["early"], factors["late"] - 1.0)


def drc_errors(lyrdb_text):
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None or not list(categories):
        raise FlowError("the DRC database lists no rule, so no deck ran")
    return len(items.findall("item"))


def drc_verdict(code, log_text, errors):
    # The deck's runner logs a part that crashed and merges the others, so its verdict is checked too.
    if "generated an exception" in log_text or code not in (0, 1):
        raise FlowError(f"the kit's DRC deck did not run whole (exit {code})")
    if (code == 1) != (errors > 0):
        raise FlowError(f"the kit's DRC deck ended with exit {code} but its database holds {errors} errors")
    return errors


def total_power_mw(report_text):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report_text, re.M)
    if not match:
        raise FlowError("the power report has no total")
    try:
        return 1e3 * float(match.group(1))
    except ValueError:
        raise FlowError(f"unreadable total power '{match.group(1)}'") from None


# STEPS

def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    return result.returncode


def place_and_route(work, workers):
    log = work / "orfs.log"
    code = run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={workers}"], log)
    if code:
        raise FlowError(f"the stock flow stopped with exit {code}, see {log}")


def timing(results, corner, power=False):
    log = results.parent / f"sta_{corner}.log"
    environment = {"STA_LIBERTY": str(LIBERTY / CORNERS[corner]), "STA_ODB": str(results / "6_final.odb"),
                   "STA_SDC": str(results / "6_final.sdc"), "STA_SPEF": str(results / "6_final.spef")}
    if power:
        environment["STA_POWER"] = "1"
    code = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "sta.tcl")],
               log, environment)
    text = log.read_text()
    if code or re.search(r"^Error", text, re.M):
        raise FlowError(f"static timing at {corner} failed, see {log}")
    return text


def design_rules(gds, work, workers):
    # The global density rules are left out: the kit's filler fills only inside a seal ring, so they hold
    # for a whole chip, not for a block. Each part of the deck runs on one thread (the runner's
    # --density_thr sets the threads of every part, default all cores): the maximal part crashed with
    # signal 11 on eight threads in a loaded CI run, a race that KLayout's thread "iHP DRC causes
    # segfaults randomly" reports, and alone it took 323 s on one thread against 306 s on eight.
    run_dir = work / "drc"
    run_dir.mkdir(exist_ok=True)
    log = work / "drc.log"
    code = run([sys.executable, str(DRC_DECK), f"--path={gds}", "--topcell=ctrl_top", f"--run_dir={run_dir}",
                f"--mp={workers}", "--no_density", "--density_thr=1"], log)
    databases = sorted(run_dir.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"the kit's DRC deck left no merged database, see {log}")
    return drc_verdict(code, log.read_text(), drc_errors(databases[0].read_text()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    # A run left in the folder would look up to date to the flow's make, so every run starts empty.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    began = time.time()

    place_and_route(work, arguments.workers)
    results = work / "results" / "ihp-sg13g2" / "goulitclock" / "base"
    route_log = work / "logs" / "ihp-sg13g2" / "goulitclock" / "base" / "5_2_route.json"
    print(f"# place and route {time.time() - began:.0f} s in {work}")

    figures = {"route_violations": route_violations(route_log.read_text()),
               "derate_pct": derate_pct((results / "6_final.sdc").read_text())}
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(timing(results, corner))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["power_mw"] = total_power_mw(timing(results, "typ", power=True))

    drc_began = time.time()
    figures["drc_errors"] = design_rules(results / "6_final.gds", work, arguments.workers)
    print(f"# kit's DRC deck without its density rules, {time.time() - drc_began:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
