#!/usr/bin/env python3
import argparse
import concurrent.futures
import copy
import heapq
import itertools
import math
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cores  # noqa: E402
import deckrun  # noqa: E402
import lock  # noqa: E402
from lock import KICK, STEP, T_REF, V_START, F_VCO, Bench, bits  # noqa: E402
from loop_decks import TAIL_INPUT  # noqa: E402
from model import codes as operating_codes  # noqa: E402
from model import measure, noise, ratings  # noqa: E402

IP_CELLS = set(deckrun.LEAVES) | {"vco", "pll"}
SWEEP_BAND = 0                          # every bank switch off: the largest swing and the most stressed switches
STRONGEST = 15
# The sweep runs the corners of the base-bias and tail code space and a coarse grid between, on which
# every rated peak must be monotonic in each code, so the corners bound the codes the logic can reach.
GRID = (0, 5, 10, 15)
MONOTONIC_SLACK = 5e-3                  # V a peak may turn back between grid codes, over its 2 mV settling
# The swing's base current pulls vbase down at first, and the buffer, which slews against 30 pF at
# enable, takes it back over some tens of nanoseconds, so the runs with the larger tail currents settle
# later. At fast and 125 C the peaks rose less than 2 mV in 2 ns from 4.3 to 9.8 ns at tail codes 0 and
# 5, and from 30.2 and 30.8 ns at tail code 15 (base codes 15 and 10). Each run lasts VCO_MARGIN times
# the settling time of its tail code; the rail runs are at tail code 15.
VCO_SETTLED = {0: 12.0e-9, 5: 12.0e-9, 10: 31.0e-9, 15: 31.0e-9}
VCO_MARGIN = 1.2
LOOP_CYCLES = 7                         # the chain's peaks rose under 2 mV in 2 ns from 12.1 ns
PUMP_CYCLES = 5
ENABLE_AT = 20e-9
ENABLE_STOP = 3e-6
RAMP = 1e-6
DC_SPAN = 100e-9                        # settling span of the enable and ramp runs, 50 of their steps
MEAN_CYCLES = 4                         # whole cycles of the tank, the 8 GHz outputs and the 4 GHz div2 alike
BASE_METER = "vbasemeter"
BASE_MARGIN = 2                         # the DC load run draws twice the largest base current of the VCO runs
FAR = 0.75                              # share of the reference period that up or dn stays on, clear of the reset


class Slots:
    """At most `count` simulations at a time. A waiting run of lower priority number starts first."""

    def __init__(self, count):
        self.count = count
        self.busy = 0
        self.waiting = []
        self.order = itertools.count()
        self.changed = threading.Condition()

    def take(self, priority):
        with self.changed:
            ticket = (priority, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while self.busy >= self.count or self.waiting[0] != ticket:
                self.changed.wait()
            heapq.heappop(self.waiting)
            self.busy += 1

    def give(self):
        with self.changed:
            self.busy -= 1
            self.changed.notify_all()


class StressBench(Bench):
    vb = STRONGEST
    it = STRONGEST
    icp = lock.ICP_CODE
    priority = 1
    slots = None

    def run_one(self, deck, name):
        """A run in its turn. A time step that collapses under trap is retried once with gear, and logged.

        The pump decks stopped at 1e-23 s steps in the bandgap diode under trap at fast and 125 C, while
        the same decks under gear ran through, so they use gear from the start.
        """
        self.slots.take(self.priority)
        try:
            try:
                return super().run_one(deck, name)
            except deckrun.SimulationError as error:
                if "timestep too small" not in str(error).lower() or ".options method=trap" not in deck:
                    raise
                print(f"# {name}: time step too small with trap, retrying with gear", flush=True)
                return super().run_one(deck.replace(".options method=trap", ".options method=gear"), name)
        finally:
            self.slots.give()

    def run_many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {name: pool.submit(self.run_one, deck, name) for name, deck in jobs.items()}
            return {name: future.result() for name, future in futures.items()}

    def with_codes(self, vb=None, it=None, icp=None):
        other = copy.copy(self)
        other.vb = self.vb if vb is None else vb
        other.it = self.it if it is None else it
        other.icp = self.icp if icp is None else icp
        return other

    def codes(self, band):
        body, pins = super().codes(band)
        for name, value, width in (("vb", self.vb, 4), ("it", self.it, 4), ("icp", self.icp, 2)):
            for index, bit in zip(reversed(range(width)), bits(value, width)):
                pins[f"{name}{index}"] = "high" if bit else "low"
        return body, pins

    # DECKS

    def bias_instance(self, pins):
        """The bias block with vbase through a 0 V source, whose current the VCO runs save."""
        line = super().bias_instance(pins)
        if line.count(" vbase ") != 1:
            raise measure.MeasureError(f"no single vbase pin in {line}")
        return line.replace(" vbase ", " vbase_pin ") + f"\n{BASE_METER} vbase_pin vbase 0 ; base current"

    def base_load_run(self, current):
        """vbase of the bias block alone with no load and with `current` (A) drawn from it, at this code."""
        codes, pins = self.codes(SWEEP_BAND)
        body = f"""{codes}
{self.bias_lines(pins)}
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input
iload vbase 0 dc 0
.control
op
let base_unloaded = v(vbase)
print base_unloaded
alter iload dc = {current:.6e}
op
let base_loaded = v(vbase)
print base_loaded
.endc"""
        log = self.run_one(self.deck(f"stress: vbase at vb {self.vb}, it {self.it} under {current:.3e} A", body),
                           f"base_load_vb{self.vb}")
        return tuple(float(noise.expect_values(log, key, 1)[0]) for key in ("base_unloaded", "base_loaded"))

    def bias_line(self, pins, enable="high", quiet="high"):
        """The bias block; quiet low (filters bypassed) in the enable and ramp runs, as after a reset."""
        return (f"xbias vdd 0 vddl {enable} {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} "
                f"{' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} {quiet} vbase itail iref vpre vwell bias")

    def saved(self, title, body, pll=None):
        """A deck that saves the terminals of every rated device of the IP and writes them to stress.raw."""
        control = """
.control
set filetype=binary
run
write stress.raw
.endc"""
        deck = self.deck(title, body + control)
        if pll is not None:
            whole = f".include {deckrun.ROOT / 'spice' / 'pll.sp'}\n"
            if whole not in deck:
                raise measure.MeasureError("the deck does not include pll.sp")
            deck = deck.replace(whole, f".include {pll}\n")
        devices = ip_devices(deck)
        saves = [f".save v({node})" for node in ratings.nodes_of(devices)]
        saves += [".save v(tp) v(tn)"]
        if f"\n{BASE_METER} " in deck:
            saves += [f".save v(vbase) i({BASE_METER})"]
        deck = deck.replace("\n.control\nset filetype=binary", "\n" + "\n".join(saves)
                            + "\n.control\nset filetype=binary", 1)
        return dict(deck=deck, devices=devices)

    def vco_run(self, band, vc, stop):
        body = f"""{self.loaded_vco(band)}
vcontrol vcsrc 0 {vc}
rcontrol vcsrc vc 100
{KICK}
{self.nodeset()}
.options method=trap
.tran {STEP:.4e} {stop:.4e}"""
        return self.saved(f"stress: vco at band {band}, vb {self.vb}, it {self.it}, vc {vc}", body)

    def enable_run(self, band, ramp):
        """Bias enable with the supplies up, or both supplies ramping with en high.

        divq is left out and its input stands as a capacitor: undriven it free-runs near 13 GHz, which
        would hold the step at picoseconds for microseconds. The tank gets no kick, so it stays at its
        DC point while the bias comes up. The oscillating states are the code sweep's.
        """
        codes, pins = self.codes(band)
        enable = "high" if ramp else "en"
        body = f"""{codes}
{self.bias_line(pins, enable, quiet='low')}
xvco vdd 0 vddl tp tn cp cn vc vbase itail vwell {' '.join(pins[f'band{i}'] for i in (3, 2, 1, 0))} low vco
xpkdet vdd 0 vddl tp tn {' '.join(pins[f'thr{i}'] for i in (4, 3, 2, 1, 0))} low cmp pkdet
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input
xdivp cp 0 cap_cmim w=8u l=8u ; estimate of the divq clock input
xdivn cn 0 cap_cmim w=8u l=8u ; estimate of the divq clock input
vcontrol vcsrc 0 {V_START}
rcontrol vcsrc vc 100
{'' if ramp else f'venable enraw 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 50e-12:.3e} {self.vddl})'}
{'' if ramp else 'xenable en enraw vddb 0 sg13g2_buf_1 ; the logic drives en'}
.options method=trap
.tran 1n {ENABLE_STOP:.3e} 0 2n"""
        run = self.saved("stress: supplies ramping" if ramp else "stress: bias enable", body)
        if ramp:
            deck = run["deck"]
            for source in ("vsupply vdd 0 {vdd}", "vlogic vddl 0 {vddl}", "vdrive vddb 0 {vddl}"):
                if source not in deck:
                    raise measure.MeasureError(f"the deck has no line {source!r} to ramp")
                name, node, ground, level = source.split()
                deck = deck.replace(source, f"{name} {node} {ground} pwl(0 0 {RAMP:.3e} {level})")
            run["deck"] = deck
        return run

    def loop_run(self, band, chain=False):
        """The whole deck started near lock, or with chain set, the same deck without pfd, cp and counter.

        At fast models above -40 C the whole deck's operating point fails once fb from the divider chain
        drives the pfd or the counter, while the deck without them converges. The chain run covers every
        other block on transistors, and the pump runs cover pfd, cp and counter.
        """
        ref_delay = 1e-9
        stop = ref_delay + (LOOP_CYCLES + 0.5) * T_REF
        deck = self.pll_deck(band, V_START, V_START, ref_delay, stop)
        body = deck.split("\n", 1)[1]
        body = body[body.index("xtiehi"):body.index("\n.control")]
        if not chain:
            return self.saved(f"stress: whole loop at band {band}, vc {V_START}", body)
        self.folder.mkdir(parents=True, exist_ok=True)
        subset = self.folder / "pll_chain.sp"
        left_out = ("xpfd", "xcp", "xcounter")
        lines = (deckrun.ROOT / "spice/pll.sp").read_text().splitlines()
        kept = [line for line in lines if line.split()[:1] not in [[name] for name in left_out]]
        if len(lines) - len(kept) != len(left_out):
            raise measure.MeasureError(f"pll.sp does not hold exactly one each of {left_out}")
        subset.write_text("\n".join(kept) + "\n")
        return self.saved(f"stress: divider chain and lanes at band {band}, vc {V_START}", body, subset)

    def square(self, first, stop, early=False):
        """PWL of a vddl square at the reference period with 30 ps edges, low until `first`.

        With early set, one pulse at 50 ps meets the reference's early pulse, so the PFD leaves its
        operating point idle whichever of its flops came out set.
        """
        edge = 30e-12
        points = [(0.0, 0.0)]
        if early:
            points += [(0.05e-9, 0.0), (0.05e-9 + edge, self.vddl), (0.3e-9, self.vddl), (0.3e-9 + edge, 0.0)]
        start = first
        while start < stop:
            points += [(start, 0.0), (start + edge, self.vddl), (start + T_REF / 2, self.vddl),
                       (start + T_REF / 2 + edge, 0.0)]
            start += T_REF
        return " ".join(f"{time:.6e} {level:g}" for time, level in points)

    def counter_run(self):
        """The counter with its window running, ref through refbuf and fb 100 ps behind it."""
        codes, _ = self.codes(0)
        ref_delay = 1e-9
        stop = ref_delay + PUMP_CYCLES * T_REF
        body = f"""{codes}
{self.reference(ref_delay, stop)}
xrefbuf vddl 0 refin ref refbuf
xlogicdiv vddl 0 ref clk_logic tspc_div8
vfbsrc fbsrc 0 pwl({self.square(ref_delay + 0.3e-9, stop)})
rfbsrc fbsrc fb 50
xcounter vddl 0 fb ref high low q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter
cwref ref 0 8f ; estimate, as in pll
cwfb fb 0 6f ; estimate of the pfd input and route
.options method=trap
.tran 2p {stop:.4e} 0 10p"""
        return self.saved("stress: counter with its window running", body)

    def pump_run(self, band, ahead, force, port):
        """PFD, pumps and filter from a phase error of FAR of a period, vc and vi free or held at a rail.

        The VCO is its control port, `port` = (R, C) from the AC run at this corner, and its tail mirror's
        input: its own ratings with vc at a rail are the vco_vc0 and vco_vcvdd runs, and its tank would
        hold the step near 1 ps for the whole run.
        """
        codes, pins = self.codes(band)
        # The leading input gets one period to itself before the other starts. A pending pulse from the
        # operating point is then cleared or joined, and the PFD settles to the wanted side.
        buffer_delay = 0.2e-9
        if ahead:
            ref_delay = 0.5e-9
            fb_first = ref_delay + buffer_delay + (1 + FAR) * T_REF
        else:
            fb_first = 1.0e-9
            ref_delay = fb_first + (1 + FAR) * T_REF - buffer_delay
        stop = max(ref_delay, fb_first) + PUMP_CYCLES * T_REF
        fb_pwl = self.square(fb_first, stop, early=True)
        if force is None:
            hold = f".ic v(vc)={V_START} v(vi)={V_START}"
        else:
            level = "0" if force == 0 else "{vdd}"
            hold = f"""vholdc holdc 0 {level}
rholdc holdc vc 10
vholdi holdi 0 {level}
rholdi holdi vi 10"""
        body = f"""{codes}
{self.reference(ref_delay, stop)}
{self.bias_line(pins)}
{TAIL_INPUT}
* bench aid: the VCO's control port, as the lock bench's settling runs present it
rport vc portgate {port[0]:.6g}
cport portgate 0 {port[1]:.6g}
xrefbuf vddl 0 refin ref refbuf
vfbsrc fbsrc 0 pwl({fb_pwl})
rfbsrc fbsrc fb 50
* clock buffers as in pll
xrefpfd refp ref vddl 0 sg13g2_buf_2
xfbpfd fbp fb vddl 0 sg13g2_buf_2
xrefaux refx ref vddl 0 sg13g2_buf_2
xfbaux fbx fb vddl 0 sg13g2_buf_2
xlogicdiv vddl 0 refx clk_logic tspc_div8
cwref ref 0 6f ; estimate, as in pll
cwfb fb 0 6f ; estimate, as in pll
cwrefp refp 0 4f ; estimate
cwfbp fbp 0 4f ; estimate
cfbload fbx 0 11f ; estimate of the counter input and route
xpfd vddl 0 refp fbp up upb dn dnb low outwin pfd
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
xlf vdd vddl 0 vc vi vpre low lf
{hold}
{self.nodeset()}
* Gear, because trap let the step collapse in the bandgap diode in every pump deck at fast and 125 C.
.options method=gear
.tran 2p {stop:.4e} 0 10p"""
        where = "free from vpre" if force is None else f"held at {'0 V' if force == 0 else 'vdd'}"
        return self.saved(f"stress: pump with ref {'ahead of' if ahead else 'behind'} fb, vc and vi {where}",
                          body)


def ip_devices(deck):
    """Rated devices inside the IP's own blocks, not the tie cells and buffers that stand for the logic."""
    devices = [device for device in ratings.flatten(ratings.expand_includes(deck))
               if device.top in IP_CELLS]
    if not devices:
        raise measure.MeasureError("the deck holds no device of the IP")
    return devices


def vco_stop(settled):
    """Run length from a settling time, rounded up to whole nanoseconds."""
    return 1e-9 * math.ceil(round(VCO_MARGIN * settled * 1e9, 6))


def monotonic_misses(grid, slack=MONOTONIC_SLACK):
    """Every line of the code grid along which a rated peak turns back by more than `slack` (V).

    grid maps (vb, it) to {figure: volts} at every pair of GRID; the answer lists
    (figure, "vb" or "it", the other code held, the peaks along the line).
    """
    misses = []
    figures = sorted({figure for values in grid.values() for figure in values})
    for figure in figures:
        for moving in ("vb", "it"):
            for held in GRID:
                pairs = [(code, held) if moving == "vb" else (held, code) for code in GRID]
                if any(pair not in grid or figure not in grid[pair] for pair in pairs):
                    raise measure.MeasureError(f"the code grid has no {figure} at every {moving} with the other at {held}")
                line = [grid[pair][figure] for pair in pairs]
                steps = np.diff(line)
                if not (np.all(steps >= -slack) or np.all(steps <= slack)):
                    misses.append((figure, moving, held, line))
    return misses


def tank_window(wave):
    """MEAN_CYCLES periods of the tank where it oscillates, else of the nominal 16 GHz."""
    if "tp" in wave and "tn" in wave:
        edges = measure.crossings(wave["time"], wave["tp"] - wave["tn"], 0.0)
        edges = edges[edges > wave["time"][-1] / 2]
        if edges.size >= 10:
            return MEAN_CYCLES * float(np.mean(np.diff(edges)))
    return MEAN_CYCLES / F_VCO


def settle_rule(name):
    """Span and peak that a run's settling is judged on: (span, running).

    The enable and ramp runs end at their DC point with 2 ns steps, so a 2 ns span holds one or two
    points and they are judged over DC_SPAN. The counter's peaks are single edges that differ from cycle
    to cycle with its count, so its drift is what the last reference period added to the run's peak.
    """
    if name in ("enable", "ramp"):
        return DC_SPAN, False
    if name == "counter":
        return ratings.SETTLE_SPAN, True
    if name.startswith(("vco_", "pump_")) or name in ("chain", "loop"):
        return ratings.SETTLE_SPAN, False
    raise measure.MeasureError(f"no settling rule for run {name}")


def measure_run(bench, name, run):
    """Worst device of each figure over the whole run, and the drift of each figure's peak."""
    wave = ratings.read_raw(bench.folder / name / "stress.raw")
    window = tank_window(wave)
    if name.startswith("pump"):
        time_points = wave["time"]
        late = time_points[:-1] > time_points[-1] - (PUMP_CYCLES - 1) * T_REF
        wanted = "up" if "ahead" in name else "dn"
        for pulse in ("up", "dn"):
            high = (wave[pulse][:-1] > bench.vddl / 2) & late
            share = float(np.sum(np.diff(time_points)[high]) / ((PUMP_CYCLES - 1) * T_REF))
            print(f"# {name}: {pulse} on for {100 * share:.0f} % of the last {PUMP_CYCLES - 1} cycles")
            if pulse == wanted and share < FAR - 0.15:
                raise measure.MeasureError(f"{name}: {pulse} was on for {100 * share:.0f} % of the cycle, "
                                           f"not about {100 * FAR:.0f} %")
    span, running = settle_rule(name)
    settling = ratings.settling(run["devices"], wave, window, span, running=running)
    return ratings.worst(run["devices"], wave, window, name), settling


def late_mean(wave, key, window):
    """Time average of one saved vector over the last `window` (s) of the run."""
    if key not in wave:
        raise measure.MeasureError(f"the run saved no {key}")
    time_points, values = wave["time"], wave[key]
    late = time_points >= time_points[-1] - window
    if np.count_nonzero(late) < 3 or window <= 0:
        raise measure.MeasureError(f"too few points of {key} in the last {window:.3e} s")
    return float(np.trapezoid(values[late], time_points[late]) / (time_points[late][-1] - time_points[late][0]))


def base_sag(wave, window):
    """vbase at the run's operating point less its time average over the last `window` (s)."""
    late = late_mean(wave, "vbase", window)
    return float(wave["vbase"][0]) - late


def base_current(wave, window):
    """Time average of the current out of vbase over the last `window` (s), in A."""
    return late_mean(wave, f"i({BASE_METER})", window)


def settle_line(name, settling):
    volts, _, figure = ratings.worst_drift({name: settling})
    span, running = settle_rule(name)
    times = [start for _, start in settling.values()]
    peak = "running peak" if running else "peak"
    line = f"# {name}: {peak} rose {1e3 * volts:+.2f} mV ({figure}) over the last {span * 1e9:g} ns"
    if None in times:
        return line + ", still rising"
    return line + f", under {1e3 * ratings.SETTLE_LIMIT:g} mV from {max(times) * 1e9:.1f} ns"


def chosen(runs, keys):
    if not keys:
        return runs
    return {name: run for name, run in runs.items() if any(name.startswith(key) for key in keys)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--only", nargs="*", help="run names or prefixes, while designing")
    parser.add_argument("--band", type=int, help="skip the band search, while designing")
    parser.add_argument("--loop", action="store_true",
                        help="run the whole loop in place of the chain, once its operating point converges")
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"stress: {name} is not set; run through signoff")
    # one of the long benches, which take spare cores first
    cores.PRIORITY = 0
    corner = os.environ["SIGNOFF_CORNER"]
    bench = StressBench(Path(os.environ["SIGNOFF_DIR"]) / "stress", os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], corner, float(os.environ["SIGNOFF_VDD"]),
                        float(os.environ["SIGNOFF_VDDL"]), args.workers)
    bench.slots = Slots(args.workers)
    clock = time.time()

    # CODE SWEEP, ALONGSIDE THE BAND SEARCH
    bench.bias_nodeset()
    runs = {}
    stops, grid_codes = {}, {}
    for vb in GRID:
        for it in GRID:
            name = f"vco_vb{vb}_it{it}"
            grid_codes[name] = (vb, it)
            stops[name] = vco_stop(VCO_SETTLED[it])
            runs[name] = bench.with_codes(vb, it).vco_run(SWEEP_BAND, V_START, stops[name])
    for rail, vc in (("0", 0.0), ("vdd", bench.vdd)):
        stops[f"vco_vc{rail}"] = vco_stop(VCO_SETTLED[STRONGEST])
        runs[f"vco_vc{rail}"] = bench.vco_run(SWEEP_BAND, vc, stops[f"vco_vc{rail}"])
    runs = chosen(runs, args.only)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=64)
    # longest first, so that the last runs to start are short ones
    jobs = {name: pool.submit(bench.run_one, runs[name]["deck"], name)
            for name in sorted(runs, key=lambda name: -stops[name])}

    # The band search runs one deck at a time and goes ahead of every waiting run.
    base_vb, base_it = operating_codes.at(corner)
    searching = bench.with_codes(base_vb, base_it)
    searching.priority = 0
    if args.band is None:
        band, measured = searching.band_search()
        print(f"# band search at vb {base_vb}, it {base_it}, vc {V_START} V: "
              + ", ".join(f"band {code} {hertz / 1e9:.3f} GHz" for code, hertz in sorted(measured.items())))
    else:
        band = args.band
        print(f"# band {band} given, no band search")
    print(f"band = {band}")

    # ENABLE, LOOP AND PUMP
    locking = bench.with_codes(base_vb, base_it)
    if args.loop:
        later = {"loop": locking.loop_run(band)}
    else:
        later = {"chain": locking.loop_run(band, chain=True)}
        print("# chain: the whole loop without pfd, cp and counter, whose operating point fails at fast above -40 C")
    later["counter"] = locking.counter_run()
    later["enable"] = locking.enable_run(band, ramp=False)
    later["ramp"] = locking.enable_run(band, ramp=True)
    pumping = locking.with_codes(icp=3)
    # The port's short AC run goes ahead of the waiting VCO runs, so that the later runs are queued early.
    fitting = locking.with_codes()
    fitting.priority = 0
    port = fitting.port_fit(band)
    print(f"# control port at band {band}, vc {V_START} V, 10 MHz: {port[1] * 1e12:.3f} pF behind "
          f"{port[0]:.0f} ohm, the VCO's stand-in in the pump runs")
    for ahead in (True, False):
        for force in (None, 0, 1):
            tag = "free" if force is None else ("vc0" if force == 0 else "vcvdd")
            later[f"pump_{'ahead' if ahead else 'behind'}_{tag}"] = pumping.pump_run(band, ahead, force, port)
    later = chosen(later, args.only)
    jobs.update({name: pool.submit(bench.run_one, run["deck"], name) for name, run in later.items()})
    runs.update(later)
    for job in jobs.values():
        job.result()
    pool.shutdown()
    measured = {name: measure_run(bench, name, run) for name, run in runs.items()}
    sags, drawn = {}, {}
    for name in runs:
        if name in grid_codes:
            wave = ratings.read_raw(bench.folder / name / "stress.raw")
            sags[name] = base_sag(wave, tank_window(wave))
            drawn[name] = base_current(wave, tank_window(wave))
    results = {name: found for name, (found, _) in measured.items()}
    settled = {name: settling for name, (_, settling) in measured.items()}

    # FIGURES
    total = ratings.merge(results.values())
    print(f"# ratings over {len(runs)} runs at {corner}")
    print(f"runs = {len(runs)}")
    for name in ratings.FIGURES:
        if name not in total:
            raise measure.MeasureError(f"no run measured {name}")
        volts, path, pair, run = total[name]
        print(f"# {name}: {path} ({pair}) in run {run}")
        print(f"{name} = {volts:.4f}")
    for name, result in results.items():
        print(f"# {name}: " + ", ".join(f"{figure} {result[figure][0]:.3f}" for figure in ratings.FIGURES
                                         if figure in result))

    # MONOTONIC OVER THE CODE GRID
    grid = {grid_codes[name]: {figure: results[name][figure][0] for figure in ratings.FIGURES
                               if figure in results[name]} for name in grid_codes if name in results}
    if len(grid) == len(GRID) ** 2:
        misses = monotonic_misses(grid)
        for figure, moving, held, line in misses:
            other = "it" if moving == "vb" else "vb"
            print(f"# {figure} turns back along {moving} {'/'.join(map(str, GRID))} at {other} {held}: "
                  + ", ".join(f"{volts:.3f}" for volts in line))
        print(f"# every rated peak monotonic in each code over the grid {GRID}: {'yes' if not misses else 'no'}")
        print(f"monotonic = {0 if misses else 1}")

    # BASE BIAS UNDER THE SWING
    # A run ends once its peaks settle, while the buffer is still taking vbase back from the swing's
    # first base current, so the sag is judged on the buffer alone at DC with twice the largest current.
    if sags:
        for name in sags:
            print(f"# {name}: base current {1e6 * drawn[name]:.1f} uA, vbase {1e3 * sags[name]:+.2f} mV "
                  f"below its operating point over the last cycles")
        worst = max(drawn, key=lambda name: drawn[name])
        if drawn[worst] <= 0:
            raise measure.MeasureError(f"vbase sank {1e6 * drawn[worst]:.1f} uA in {worst}, not the pair's base current")
        load = BASE_MARGIN * drawn[worst]
        unloaded, loaded = bench.with_codes(*grid_codes[worst]).base_load_run(load)
        print(f"# largest base current of the code grid: {1e6 * drawn[worst]:.1f} uA in run {worst}; "
              f"vbase {unloaded:.4f} V unloaded, {loaded:.4f} V with {1e6 * load:.1f} uA drawn at DC")
        print(f"base_current_ua = {1e6 * drawn[worst]:.1f}")
        print(f"vbase_sag_mv = {1e3 * (unloaded - loaded):.2f}")

    # SETTLING
    for name, settling in settled.items():
        print(settle_line(name, settling))
    volts, run, figure = ratings.worst_drift(settled)
    print(f"# largest rise of a peak over its run's last span: {1e3 * volts:+.2f} mV of {figure} in run {run}")
    print(f"drift_mv = {1e3 * volts:.2f}")
    drifting = [name for name, settling in settled.items()
                if ratings.worst_drift({name: settling})[0] >= ratings.SETTLE_LIMIT]

    print(deckrun.cost_lines(clock))
    if drifting:
        sys.exit(f"stress: peaks still rising by {1e3 * ratings.SETTLE_LIMIT:g} mV or more in "
                 + ", ".join(drifting))


if __name__ == "__main__":
    main()
