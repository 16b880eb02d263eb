#!/usr/bin/env python3
"""Static phase error, pulse width and reference spur of the phase path at one corner.

Run by signoff as the command benches `pump` and `pumpmm` (mismatch samples, static phase error only).
"""
import argparse
import concurrent.futures
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from model import measure  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
VHOLDS = (0.4, 0.9, 1.4)
OFFSETS = (-25e-12, 25e-12)             # nominal ref lead over fb for the null fit
SWEEP = (0.0,)                          # extra point at zero error at vc 0.9 V, dead-zone check
FIRST_REF = 0.5e-9
CYCLES = 2                              # the trim loop starts settled, so the second cycle is measured
RIPPLE_CYCLES = 5
STEP = 4e-12

# 10 to 90 % rise of the buffered fb at the pfd, measured on the transistor divider (pfd fb edge note)
FB_EDGE = {"typ": 62e-12, "slow": 84e-12, "fast": 46e-12}


class PumpError(measure.MeasureError):
    """A measurement of the pump bench that cannot be made."""


# MEASUREMENTS

def null_offset(offsets, charges):
    """Offset at which the net charge per cycle is zero, from a straight-line fit.

    The charge must rise with the reference lead (up pulses), so a fit with a slope that is not
    positive means swapped edges or a dead pump, and is refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise PumpError("the null needs two or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("an offset or charge is not finite")
    if np.ptp(offsets) <= 0:
        raise PumpError("the offsets do not differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise PumpError(f"charge falls as the reference leads (slope {slope:.3g} C/s)")
    return -intercept / slope


def interpolate_at(offsets, values, target=0.0):
    """Value at `target` on the straight line through the points, which must bracket it."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 2:
        raise PumpError("interpolation needs two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise PumpError("a point is not finite")
    if not offsets.min() <= target <= offsets.max():
        raise PumpError(f"{target:.3g} lies outside the offsets {offsets.min():.3g} to {offsets.max():.3g}")
    slope, intercept = np.polyfit(offsets, values, 1)
    return slope * target + intercept


def worst_magnitude(values):
    """Key and value of the entry with the largest magnitude, sign kept."""
    if not values:
        raise PumpError("no values to pick the worst from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise PumpError(f"value at {key} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def pulse_width(time, value, level, after):
    """Width of the first high pulse that starts after `after`, between crossings of `level`."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises > after]
    if rises.size < 1:
        raise PumpError(f"no pulse starts after {after:.3e} s")
    falls = measure.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size < 1:
        raise PumpError(f"the pulse at {rises[0]:.3e} s does not end")
    return falls[0] - rises[0]


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the samples and both ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise PumpError(f"window {start:.3e} to {stop:.3e} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def fundamental(time, value, period, start, cycles):
    """Amplitude of the component at 1/period over whole cycles from start, linear drift removed."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles * period
    if cycles < 1 or not (time[0] <= start and stop <= time[-1]):
        raise PumpError("the window of whole cycles is not inside the run")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise PumpError("too few samples in the window for the fundamental")
    # Over whole cycles the periodic part returns to its start, so the ends give the drift alone.
    ends = np.interp([start, stop], time, value)
    samples = samples - (ends[1] - ends[0]) * (grid - start) / (stop - start)
    phase = 2 * np.pi * (grid - start) / period
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def null_at(vc, nulls):
    """Null offset at vc, interpolated between the held points, which must enclose it."""
    if len(nulls) < 2:
        raise PumpError("the null needs two or more held points to interpolate")
    points = sorted(nulls)
    if not points[0] <= vc <= points[-1]:
        raise PumpError(f"vc {vc:.3f} V lies outside the held points {points[0]} to {points[-1]} V")
    return float(np.interp(vc, points, [nulls[point] for point in points]))


def spur_dbc(kv, v1, f_ref=F_REF):
    """Reference spur of a VCO with gain kv (Hz/V) and a ripple fundamental of v1 (V) on its control."""
    if not (kv > 0 and v1 > 0 and f_ref > 0):
        raise PumpError(f"spur needs positive gain, ripple and reference ({kv}, {v1}, {f_ref})")
    return 20 * math.log10(kv * v1 / (2 * f_ref))


def cycle_edge(edges, cycle, first=None, period=T_REF):
    """The one rising edge of reference cycle `cycle` (1 is the first), from a quarter period early.

    Counting edges from the start is not enough, because the buffer can come out of its operating
    point high and let the first source edge pass unseen.
    """
    first = FIRST_REF if first is None else first
    start = first + (cycle - 1) * period - period / 4
    inside = [edge for edge in edges if start <= edge < start + period]
    if len(inside) != 1:
        raise PumpError(f"{len(inside)} reference edges in cycle {cycle}, one expected")
    return float(inside[0])


def edge_10_90(time, value, low, high, after):
    """10 to 90 % time of the first rising edge after `after`."""
    span = high - low
    start = measure.crossings(time, value, low + 0.1 * span, "rise")
    start = start[start > after]
    if start.size < 1:
        raise PumpError("no rising edge after the given time")
    stop = measure.crossings(time, value, low + 0.9 * span, "rise")
    stop = stop[stop > start[0]]
    if stop.size < 1:
        raise PumpError("the rising edge does not reach 90 %")
    return stop[0] - start[0]


# DECKS

class PumpBench:
    def __init__(self, folder, header, netlist, corner, vdd, vddl, workers):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.corner = corner
        self.vdd = vdd
        self.vddl = vddl
        self.workers = workers
        self.fb_edge = FB_EDGE.get(corner, FB_EDGE["typ"])
        self.ref_edge = None

    def deck(self, title, body):
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {deckrun.STDCELL}",
                 ".options method=trap"]
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    def reference(self):
        """Reference source, buffer and the buffer's loads, shared by every deck."""
        return f"""* REFERENCE
* The square steps from its mean, so the coupling capacitor starts settled.
vrefsq refs 0 pulse(0 0.8 {FIRST_REF:.4e} 30p 30p 970p {T_REF:.4e})
vrefmean refm refs pwl(0 0 {FIRST_REF:.4e} 0 {FIRST_REF + 30e-12:.4e} -0.4)
rrefsrc refm refin 50
xrefbuf vlref 0 refin ref refbuf
xlogicdiv vllogic 0 ref clk_logic tspc_div8
cwref ref 0 8f ; estimate, route as in pll
cref ref 0 5f ; estimate, counter input"""

    def phase_path(self, offset, stop):
        """refbuf, pfd, cp (code 2) and lf, both clocks from sources through real impedances."""
        ramp = self.fb_edge / 0.8
        fb_start = self.ref_edge - (CYCLES - 1) * T_REF + offset - ramp / 2
        return f"""* SUPPLIES
vddcp vddcp 0 {self.vdd}
vddlf vddlf 0 {self.vdd}
vlref vlref 0 {self.vddl}
vlpfd vlpfd 0 {self.vddl}
vlcp vlcp 0 {self.vddl}
vllf vllf 0 {self.vddl}
vcode vcode 0 {self.vddl} ; icp and en from the logic
vllogic vllogic 0 {self.vddl}
vbias vbias 0 {self.vdd}

{self.reference()}

* FEEDBACK CLOCK, EDGE OF THE BUFFERED DIVIDER
vfbsq fbs 0 pulse(0 {self.vddl} {fb_start:.5e} {ramp:.4e} {ramp:.4e} {T_REF / 2 - ramp:.4e} {T_REF:.4e})
rfbsrc fbs fb 200
cfb fb 0 6f ; estimate, counter input and route

* PHASE PATH
xpfd vlpfd 0 ref fb up upb dn dnb 0 outwin pfd
cwin outwin 0 5f ; estimate, lock detector input
iref vbias iref 20u
xcp vddcp vlcp 0 up upb dn dnb iref vcode 0 vcode vc vi cp
vpre vpre 0 0.9
xlf vddlf vllf 0 vc vi vpre 0 lf
.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}"""

    def reference_deck(self):
        stop = FIRST_REF + (CYCLES - 0.5) * T_REF + 0.6e-9
        body = f"""vlref vlref 0 {self.vddl}
vlpfd vlpfd 0 {self.vddl}
vllogic vllogic 0 {self.vddl}
{self.reference()}
xpfd vlpfd 0 ref 0 up upb dn dnb 0 outwin pfd
.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata ref.dat v(ref)
.endc"""
        return self.deck("reference buffer with its loads", body)

    def calibrate(self):
        """Time of the measured cycle's reference edge at the pfd.

        A mismatch sample moves the buffer's trip point, and its coupling capacitor then settles over
        about 90 ns, so the edge can lie 100 ps or more from the typical delay in the first cycles.
        """
        self.run_many({"reference": self.reference_deck()})
        wave = measure.read_wrdata(self.folder / "reference" / "ref.dat")
        edges = measure.crossings(wave["time"], wave["v(ref)"], self.vddl / 2)
        self.ref_edge = cycle_edge(edges, CYCLES)
        return self.ref_edge

    def hold_deck(self, vhold, offset):
        # the measured cycle ends half a period after the reference edge of cycle CYCLES
        stop = self.ref_edge + T_REF / 2 + 0.15e-9
        body = f"""{self.phase_path(offset, stop)}

* VC AND VI HELD, CURRENT READ IN THE SOURCES
vholdc holdc 0 {vhold}
rholdc holdc vc 1
vholdi holdi 0 {vhold}
rholdi holdi vi 1
.ic v(xcp.dump)={vhold} v(xpfd.qbu)={self.vddl} v(xpfd.qbd)={self.vddl} v(xpfd.xu)={self.vddl} v(xpfd.xd)={self.vddl}
.control
set wr_singlescale
set wr_vecnames
run
wrdata hold.dat v(ref) v(fb) v(up) v(dn) i(vholdc) i(vholdi)
.endc"""
        return self.deck(f"phase path with vc and vi held at {vhold} V", body)

    def ripple_deck(self, offset, vstart, rport, cport):
        stop = FIRST_REF + (RIPPLE_CYCLES + 0.5) * T_REF
        body = f"""{self.phase_path(offset, stop)}

* CONTROL PORT OF THE VCO, FITTED FROM ITS AC RUN
rport vc gate {rport:.6g}
cport gate 0 {cport:.6g}
.ic v(vc)={vstart:.5f} v(vi)={vstart:.5f} v(gate)={vstart:.5f} v(xcp.dump)={vstart:.5f}
+ v(xpfd.qbu)={self.vddl} v(xpfd.qbd)={self.vddl} v(xpfd.xu)={self.vddl} v(xpfd.xd)={self.vddl}
.control
set wr_singlescale
set wr_vecnames
run
wrdata ripple.dat v(ref) v(fb) v(vc) v(vi)
.endc"""
        return self.deck("phase path in lock, vc and vi free", body)

    def run_many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {name: pool.submit(self.run_one, deck, name) for name, deck in jobs.items()}
            return {name: future.result() for name, future in futures.items()}

    def run_one(self, deck, name):
        """Run a deck, and once more with 10 Gohm from every node to ground if its operating point fails.

        The ripple deck's operating point failed at slow and -40 C. The shunt leaks at most 0.2 nA a node.
        """
        try:
            return deckrun.run(deck, self.folder / name, name)
        except deckrun.SimulationError as error:
            if "operating point" not in str(error):
                raise
            print(f"# {name}: operating point failed, retried with rshunt 1e10", flush=True)
            return deckrun.run(deck.replace("\n.end\n", "\n.options rshunt=1e10\n.end\n"), self.folder / name, name)

    # READING RUNS

    def cycle(self, wave):
        """Measured fb lead of ref at the pfd and net charges of the last whole cycle."""
        middle = self.vddl / 2
        ref = measure.crossings(wave["time"], wave["v(ref)"], middle)
        fb = measure.crossings(wave["time"], wave["v(fb)"], middle)
        if fb.size < CYCLES:
            raise PumpError("too few fb edges at the pfd")
        edge = cycle_edge(ref, CYCLES)
        fb_edge = fb[np.argmin(np.abs(fb - edge))]
        start, stop = edge - T_REF / 2, edge + T_REF / 2
        # what the pump pushes into vc and vi flows on into the holding sources
        charge_vc = charge(wave["time"], wave["i(vholdc)"], start, stop)
        charge_vi = charge(wave["time"], wave["i(vholdi)"], start, stop)
        up = pulse_width(wave["time"], wave["v(up)"], middle, start)
        dn = pulse_width(wave["time"], wave["v(dn)"], middle, start)
        return dict(offset=fb_edge - edge, vc=charge_vc, vi=charge_vi, total=charge_vc + charge_vi,
                    up=up, dn=dn)

    def hold_runs(self, points):
        jobs = {}
        for vhold, offset in points:
            name = f"hold_v{vhold:.2f}_o{offset * 1e12:+.0f}".replace(".", "p").replace("+", "p").replace("-", "m")
            jobs[name] = (vhold, offset, self.hold_deck(vhold, offset))
        self.run_many({name: deck for name, (_, _, deck) in jobs.items()})
        results = {}
        for name, (vhold, offset, _) in jobs.items():
            wave = measure.read_wrdata(self.folder / name / "hold.dat")
            results[(vhold, offset)] = self.cycle(wave)
        return results


# VCO GAIN AT THE CORNER

def vco_gain(corner, folder, workers):
    """K_v at 16 GHz and the port fit, from transistor VCO decks at the band nearest 16 GHz."""
    from lock import Bench
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner,
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]), workers)
    bench.bias_nodeset()
    band, _ = bench.band_search()
    fit = bench.fit(band)
    kv = fit["kv"] + 2 * fit["kv2"] * (fit["v_lock"] - 0.9)
    rport, cport = bench.port_fit(band)
    return dict(band=band, kv=kv, v_lock=fit["v_lock"], rport=rport, cport=cport)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true",
                        help="static phase error only, for the mismatch samples")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_VDDL"):
        if not os.environ.get(name):
            sys.exit(f"pump: {name} is not set; run through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"]) / "pump"
    bench = PumpBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner,
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]), args.workers)
    clock = time.time()
    spur = corner == "slow" and not args.mismatch
    sweep = corner == "slow" and not args.mismatch

    # NULL OFFSET AT EACH HELD VC
    bench.calibrate()
    points = [(vhold, offset) for vhold in VHOLDS for offset in OFFSETS]
    if sweep:
        points += [(0.9, offset) for offset in SWEEP]
    results = bench.hold_runs(points)

    print(f"# held vc and vi, refbuf, pfd, cp and lf on transistors at {corner}; fb edge "
          f"{bench.fb_edge * 1e12:.0f} ps 10-90 at the pfd")
    nulls = {}
    for vhold in VHOLDS:
        cycles = [results[(vhold, offset)] for offset in OFFSETS]
        offsets = [cycle["offset"] for cycle in cycles]
        nulls[vhold] = null_offset(offsets, [cycle["total"] for cycle in cycles])
        print(f"null_offset_ps_v{vhold:.1f} = {nulls[vhold] * 1e12:.2f}".replace(".", "p", 1))
        for cycle in cycles:
            print(f"# vc {vhold} V, ref lead {cycle['offset'] * 1e12:+.1f} ps: {cycle['vc'] * 1e15:+.3f} fC into vc, "
                  f"{cycle['vi'] * 1e15:+.3f} fC into vi")
    worst_vc, worst = worst_magnitude(nulls)
    print(f"static_phase_error_ps = {abs(worst) * 1e12:.2f}")
    print(f"static_phase_worst_vc = {worst_vc}")

    if not args.mismatch:
        mid = [results[(0.9, offset)] for offset in OFFSETS]
        mid_offsets = [cycle["offset"] for cycle in mid]
        up = interpolate_at(mid_offsets, [cycle["up"] for cycle in mid])
        dn = interpolate_at(mid_offsets, [cycle["dn"] for cycle in mid])
        print("# pulse widths at zero phase error at the pfd, vc 0.9 V, up then dn")
        print(f"pulse_width_ps = {up * 1e12:.1f}")
        print(f"pulse_width_ps = {dn * 1e12:.1f}")

    if sweep:
        print("# net charge per cycle through zero error at vc 0.9 V (vc and vi)")
        cycles = sorted((results[(0.9, offset)] for offset in OFFSETS + SWEEP), key=lambda c: c["offset"])
        for cycle in cycles:
            print(f"# ref lead {cycle['offset'] * 1e12:+6.1f} ps: {cycle['total'] * 1e15:+8.3f} fC")
        gains = [(b["total"] - a["total"]) / (b["offset"] - a["offset"]) for a, b in zip(cycles, cycles[1:])]
        print("# charge per second of ref lead between neighbouring points, from the earliest; a dead zone "
              "would lower both next to zero error")
        for gain in gains:
            print(f"charge_gain_ua = {gain * 1e6:.1f}")

    if spur:
        gain = vco_gain(corner, folder / "vco", args.workers)
        lock_offset = null_at(gain["v_lock"], nulls)
        bench.run_many({"ripple": bench.ripple_deck(lock_offset, gain["v_lock"], gain["rport"], gain["cport"])})
        wave = measure.read_wrdata(folder / "ripple" / "ripple.dat")
        ref = measure.crossings(wave["time"], wave["v(ref)"], bench.vddl / 2)
        start = cycle_edge(ref, RIPPLE_CYCLES - 2) - T_REF / 2
        v1 = fundamental(wave["time"], wave["v(vc)"], T_REF, start, 2)
        print(f"# vco at {corner}: band {gain['band']}, K_v at 16 GHz from transistor VCO decks, port "
              f"{gain['cport'] * 1e12:.2f} pF behind {gain['rport']:.0f} ohm")
        print(f"vco_kv_mhz_per_v = {gain['kv'] / 1e6:.1f}")
        print(f"# ripple run in lock: vc and vi free from {gain['v_lock']:.3f} V, ref lead {lock_offset * 1e12:.1f} ps")
        print(f"vc_ripple_fundamental_uv = {v1 * 1e6:.2f}")
        print(f"spur_dbc = {spur_dbc(gain['kv'], v1):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_minutes = {(time.time() - clock) / 60:.2f}")
    print(f"bench_cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
