#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib.util
import json
import logging
import math
import os
import re
import resource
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
DRC_PARTS = {"sg13g2_maximal": DRC_DECK.parent / "rule_decks" / "sg13g2_maximal.drc",
             "main": DRC_DECK.parent / "ihp-sg13g2.drc"}
THREADS = 2                             # NUM_CORES of the stock flow
STEPS = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock tree", "4_"),
         ("global route", "5_1_"), ("detailed route", "5_2_"), ("fill", "5_3_"), ("finish", "6_"))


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


def elapsed(log_text):
    """(wall, cpu) seconds of one step of the stock flow, from the time line that ends its log."""
    found = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", log_text, re.M)
    if len(found) != 1:
        raise FlowError(f"a step's log holds {len(found)} time lines instead of one")
    hours, minutes, seconds, user, system = found[0]
    return 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds), float(user) + float(system)


def step_times(logs):
    """{step: (wall, cpu) seconds} over the stock flow's logs, given as {file name: text}."""
    times = {name: [0.0, 0.0] for name, _ in STEPS}
    seen = set()
    for file_name, text in logs.items():
        step = next((name for name, prefix in STEPS if file_name.startswith(prefix)), None)
        if step is None:
            raise FlowError(f"the flow's log {file_name} belongs to no known step")
        wall, cpu = elapsed(text)
        times[step][0] += wall
        times[step][1] += cpu
        seen.add(step)
    missing = [name for name, _ in STEPS if name not in seen]
    if missing:
        raise FlowError(f"the flow left no log of {', '.join(missing)}")
    return {name: tuple(value) for name, value in times.items()}


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# STEPS

def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    return result.returncode


def place_and_route(work):
    log = work / "orfs.log"
    code = run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={THREADS}"], log)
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


def load_deck_runner():
    specification = importlib.util.spec_from_file_location("run_drc", DRC_DECK)
    runner = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(runner)
    return runner


def design_rules(gds, work):
    # The global density rules are left out: the kit's filler fills only inside a seal ring, so they hold
    # for a whole chip, not for a block. The runner's single-process mode runs the deck's two parts, its rule
    # tables and its maximal rule set, one after the other; here they run side by side, flat and on one
    # thread each. The maximal part crashed with signal 11 on eight threads in a loaded CI run (KLayout's
    # thread "iHP DRC causes segfaults randomly"), and the runner's own parallel mode starts a KLayout for
    # each of its 37 tables. Flat, the maximal part took 199 s against 326 s deep on the routed block.
    run_dir = work / "drc"
    run_dir.mkdir(exist_ok=True)
    log = work / "drc.log"
    runner = load_deck_runner()

    # The runner reports through the root logger, which would otherwise print to the bench's output.
    handler = logging.FileHandler(log, mode="w")
    root = logging.getLogger()
    root.addHandler(handler)
    root.setLevel(logging.INFO)
    try:
        code, parts = checked_parts(runner, gds, run_dir)
    finally:
        root.removeHandler(handler)
        handler.close()

    databases = sorted(run_dir.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"the kit's DRC deck left no merged database, see {log}")
    return drc_verdict(code, log.read_text(), drc_errors(databases[0].read_text())), parts


def checked_parts(runner, gds, run_dir):
    arguments = sys.argv
    sys.argv = [str(DRC_DECK), f"--path={gds}", "--topcell=ctrl_top", f"--run_dir={run_dir}", "--no_density",
                "--density_thr=1", "--run_mode=flat"]
    try:
        options = runner.parse_args()
    finally:
        sys.argv = arguments
    layout = str(Path(gds).resolve())
    switches = runner.generate_klayout_switches(options, layout)

    def check(name):
        prefix = run_dir / f"{Path(layout).stem}_{switches['topcell']}_{name}"
        report = prefix.with_suffix(".lyrdb")
        command = (f"klayout -b -r '{DRC_PARTS[name]}' "
                   + runner.build_switches_string({**switches, "report": report, "log": prefix.with_suffix(".log")})
                   + f' -rd tables="{name}"')
        began = time.time()
        code = run(["sh", "-c", command], prefix.with_suffix(".out"))
        if code or not report.is_file():
            raise FlowError(f"the kit's DRC deck did not run whole ({name} ended with exit {code}, see "
                            f"{prefix.with_suffix('.out')})")
        return report, time.time() - began

    with concurrent.futures.ThreadPoolExecutor(len(DRC_PARTS)) as pool:
        futures = {name: pool.submit(check, name) for name in DRC_PARTS}
        parts = {name: future.result() for name, future in futures.items()}
    code = runner.check_drc_results([report for report, _ in parts.values()], run_dir, layout, switches)
    return code, {name: seconds for name, (_, seconds) in parts.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    began = time.time()

    # A run left in the folder would look up to date to the flow's make, so every run starts empty.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # PLACE AND ROUTE
    place_and_route(work)
    logs = work / "logs" / "ihp-sg13g2" / "goulitclock" / "base"
    results = work / "results" / "ihp-sg13g2" / "goulitclock" / "base"
    steps = step_times({path.name: path.read_text() for path in sorted(logs.glob("*.log"))})
    print(f"# place and route {time.time() - began:.0f} s on {THREADS} threads in {work}")
    for name, (wall, cpu) in steps.items():
        print(f"# {name:15s} {wall:6.0f} s, {cpu:6.0f} cpu s")

    # TIMING AND POWER
    timed = time.time()
    figures = {"route_violations": route_violations((logs / "5_2_route.json").read_text()),
               "derate_pct": derate_pct((results / "6_final.sdc").read_text())}
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(timing(results, corner))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["power_mw"] = total_power_mw(timing(results, "typ", power=True))
    print(f"# static timing and power {time.time() - timed:.0f} s")

    # DESIGN RULES
    # No core is taken from the benches' pool (benches/cores.py). It counts each tool process of a bench that
    # holds none, both KLayout parts included, while a second core asked of it would wait behind the lock,
    # model and stress benches until the first part ended.
    checked = time.time()
    figures["drc_errors"], parts = design_rules(results / "6_final.gds", work)
    print(f"# kit's DRC deck without its density rules {time.time() - checked:.0f} s, "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in parts.items()))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_minutes = {(time.time() - began) / 60:.1f}")
    print(f"bench_cpu_minutes = {cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
