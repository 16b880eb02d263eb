#!/usr/bin/env python3
"""Static phase error, pulse width and reference spur of the phase path at one corner.

Run by signoff as the command benches `pump` and `pumpmm` (mismatch samples, static phase error only).
"""
import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from loop_decks import ICP_CODE, bits  # noqa: E402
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

FEEDBACK_STOP = 6e-9
FEEDBACK_SETTLE = 3e-9                  # the divider's first outputs after the operating point are left out

# START-UP CASES
# The trim loop slews the dump node for up to 150 ns after a supply ramp at slow, and the replica
# amplifier's input capacitance couples about 0.2 uA into vc meanwhile, so the pfd is kept idle until
# RUN_AT. A stuck switch shows in the quiet window before it, in the zero-error cycles and in the
# window after the last pulse. The switch nodes recover from each pulse with a subthreshold tail of a
# few uA that falls off as 1/t, so that window starts QUIET_GAP after the last pulse.
EVENT_AT = 2e-9
RAMP = 50e-9
RELEASE_AT = 50e-9
RUN_AT = 250e-9
QUIET = 10e-9
QUIET_GAP = 20e-9
RUN_CYCLES = 3                          # at zero error, then as many with ref leading by LEAD
ZERO_CHARGE = 30e-15                    # a cycle at zero error, 20 times the static phase row's charge at slow
LEAD = 300e-12
HELD_FROM = 10e-9
STARTUP_HOLD = 0.9


def icp_pins(high="vcode", code=ICP_CODE):
    """icp1 and icp0 at the logic's reset code, high on `high` and low on ground."""
    return " ".join(high if bit else "0" for bit in bits(code, 2))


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


def edge_time(time, value, low, high, after, direction):
    """10 to 90 % time of the first `direction` ("rise" or "fall") edge after `after`."""
    span = high - low
    first, last = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    start = measure.crossings(time, value, low + first * span, direction)
    start = start[start > after]
    if start.size < 1:
        raise PumpError(f"no {direction} edge after the given time")
    stop = measure.crossings(time, value, low + last * span, direction)
    stop = stop[stop > start[0]]
    if stop.size < 1:
        raise PumpError(f"the {direction} edge does not reach {last:.0%}")
    return stop[0] - start[0]


def edge_10_90(time, value, low, high, after):
    return edge_time(time, value, low, high, after, "rise")


def edge_90_10(time, value, low, high, after):
    return edge_time(time, value, low, high, after, "fall")


def mean_current(time, current, start, stop):
    """Mean of current over start to stop, from its charge."""
    return charge(time, current, start, stop) / (stop - start)


def quiet_current(time, current, pulses, start, stop, level):
    """Mean current over start to stop, a window in which every pfd output given must stay low."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    for name, value in pulses.items():
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise PumpError(f"{name} does not match the time points")
        if np.any(value[inside] > level):
            raise PumpError(f"{name} is high in the quiet window {start:.3e} to {stop:.3e} s")
    return mean_current(time, current, start, stop)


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
        self.fb_rise = None
        self.fb_fall = None
        self.ref_edge = None

    def deck(self, title, body):
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {deckrun.STDCELL}",
                 ".options method=trap"]
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    @staticmethod
    def clock_buffers(supply):
        """The pfd's equal ref and fb buffers and the counter's and logic divider's own, as in pll."""
        return f"""* CLOCK BUFFERS
xrefpfd refp ref {supply} 0 sg13g2_buf_2
xfbpfd fbp fb {supply} 0 sg13g2_buf_2
xrefaux refx ref {supply} 0 sg13g2_buf_2
xfbaux fbx fb {supply} 0 sg13g2_buf_2
xlogicdiv {supply} 0 refx clk_logic tspc_div8
cwref ref 0 6f ; estimate, route as in pll
cwfb fb 0 6f ; estimate, route as in pll
cwrefp refp 0 4f ; estimate
cwfbp fbp 0 4f ; estimate
cwrefx refx 0 8f ; estimate
cwfbx fbx 0 6f ; estimate
crefcnt refx 0 5f ; estimate, counter ref input
cfbcnt fbx 0 5f ; estimate, counter fb input"""

    def reference(self):
        """Reference source and buffer, shared by every deck that compares edges."""
        return f"""* REFERENCE
* The square steps from its mean, so the coupling capacitor starts settled.
vrefsq refs 0 pulse(0 0.8 {FIRST_REF:.4e} 30p 30p 970p {T_REF:.4e})
vrefmean refm refs pwl(0 0 {FIRST_REF:.4e} 0 {FIRST_REF + 30e-12:.4e} -0.4)
rrefsrc refm refin 50
xrefbuf vlref 0 refin ref refbuf"""

    def feedback_source(self, first):
        """fb from a source with the rise and fall that the divider run measured at this corner."""
        rise, fall = self.fb_rise / 0.8, self.fb_fall / 0.8
        return (f"vfbsq fbs 0 pulse(0 {self.vddl} {first - rise / 2:.5e} {rise:.4e} {fall:.4e} "
                f"{T_REF / 2 - rise:.4e} {T_REF:.4e})\nrfbsrc fbs fb 200")

    def phase_path(self, offset, stop):
        """refbuf, clock buffers, pfd, cp (code 2) and lf, both clocks from sources through real impedances."""
        fb_start = self.ref_edge - (CYCLES - 1) * T_REF + offset
        return f"""* SUPPLIES
vddcp vddcp 0 {self.vdd}
vddlf vddlf 0 {self.vdd}
vlref vlref 0 {self.vddl}
vlpfd vlpfd 0 {self.vddl}
vlcp vlcp 0 {self.vddl}
vllf vllf 0 {self.vddl}
vcode vcode 0 {self.vddl} ; en from the logic
vbias vbias 0 {self.vdd}

{self.reference()}

* FEEDBACK CLOCK, EDGES OF THE DIVIDER RUN
{self.feedback_source(fb_start)}

{self.clock_buffers("vlpfd")}

* PHASE PATH
xpfd vlpfd 0 refp fbp up upb dn dnb 0 outwin pfd
cwin outwin 0 5f ; estimate, lock detector input
iref vbias iref 20u
xcp vddcp vlcp 0 up upb dn dnb iref {icp_pins()} vcode vc vi cp
vpre vpre 0 0.9
xlf vddlf vllf 0 vc vi vpre 0 lf
.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}"""

    def feedback_deck(self):
        """div2, cml2cmos, tspc_div8 and the fb buffer from an 8 GHz quadrature output, loaded as in pll."""
        step = 2.5e-12
        body = f"""vdd vdd 0 {self.vdd}
vddl vddl 0 {self.vddl}

* QUADRATURE DIVIDER OUTPUT, THEVENIN SOURCE OF 0.35 V A SIDE
vclkp clkp 0 sin(1.6 0.175 {F_REF * 16:.4e} 0 0 0)
vclkn clkn 0 sin(1.6 0.175 {F_REF * 16:.4e} 0 0 180)
rclkp clkp ip 300
rclkn clkn in 300
cwip ip 0 10f ; estimate, as in pll
cwin in 0 10f ; estimate, as in pll

* FEEDBACK DIVIDER
xdiv2 vdd 0 ip in d2p d2n div2
xcml vdd vddl 0 d2p d2n fbck cml2cmos
xfbdiv vddl 0 fbck fbdiv tspc_div8
xfbbuf fb fbdiv vddl 0 sg13g2_buf_4
xfbpfd fbp fb vddl 0 sg13g2_buf_2
xfbaux fbx fb vddl 0 sg13g2_buf_2
xpfdload vddl 0 refp fbp up upb dn dnb 0 outwin pfd
vrefp refp 0 0
cwfb fb 0 6f ; estimate, as in pll
cwfbp fbp 0 4f ; estimate
cwfbx fbx 0 6f ; estimate
cfbcnt fbx 0 5f ; estimate, counter fb input
.tran {step:.3e} {FEEDBACK_STOP:.4e} 0 {step:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata feedback.dat v(fb) v(fbp)
.endc"""
        return self.deck("feedback divider and buffers at 8 GHz", body)

    def reference_deck(self):
        stop = FIRST_REF + (CYCLES - 0.5) * T_REF + 0.6e-9
        body = f"""vlref vlref 0 {self.vddl}
vlpfd vlpfd 0 {self.vddl}
{self.reference()}
{self.clock_buffers("vlpfd")}
xpfd vlpfd 0 refp 0 up upb dn dnb 0 outwin pfd
.tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata ref.dat v(ref) v(refp)
.endc"""
        return self.deck("reference buffer with its loads", body)

    def calibrate(self):
        """Edges of ref and fb at the corner, and the time of the measured cycle's reference edge.

        A mismatch sample moves the buffer's trip point, and its coupling capacitor then settles over
        about 90 ns, so the edge can lie 100 ps or more from the typical delay in the first cycles.
        """
        self.run_many({"reference": self.reference_deck(), "feedback": self.feedback_deck()})
        wave = measure.read_wrdata(self.folder / "feedback" / "feedback.dat")
        self.fb_rise = edge_10_90(wave["time"], wave["v(fb)"], 0, self.vddl, FEEDBACK_SETTLE)
        self.fb_fall = edge_90_10(wave["time"], wave["v(fb)"], 0, self.vddl, FEEDBACK_SETTLE)
        fbp_rise = edge_10_90(wave["time"], wave["v(fbp)"], 0, self.vddl, FEEDBACK_SETTLE)
        wave = measure.read_wrdata(self.folder / "reference" / "ref.dat")
        edges = measure.crossings(wave["time"], wave["v(ref)"], self.vddl / 2)
        self.ref_edge = cycle_edge(edges, CYCLES)
        ref_rise = edge_10_90(wave["time"], wave["v(ref)"], 0, self.vddl, self.ref_edge - T_REF / 4)
        refp_rise = edge_10_90(wave["time"], wave["v(refp)"], 0, self.vddl, self.ref_edge - T_REF / 4)
        return dict(fb=self.fb_rise, fb_fall=self.fb_fall, fbp=fbp_rise, ref=ref_rise, refp=refp_rise)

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
wrdata hold.dat v(refp) v(fbp) v(up) v(dn) i(vholdc) i(vholdi)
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
wrdata ripple.dat v(refp) v(fb) v(vc) v(vi)
.endc"""
        return self.deck("phase path in lock, vc and vi free", body)

    def startup_deck(self, case):
        """Enable edge, supply ramp or up held from the operating point, then pulses and quiet windows.

        ref and fb come from sources through the pfd's buffers and stay low until RUN_AT, except the
        single fb edge that releases a held up. No start state is given to the pump.
        """
        stop = RUN_AT + 2 * RUN_CYCLES * T_REF + QUIET_GAP + QUIET
        rise = self.fb_rise / 0.8
        ref_first = RUN_AT + T_REF / 4
        ref = (f"vrefsq ref0 0 pulse(0 {self.vddl} {ref_first - rise / 2:.5e} {rise:.4e} {rise:.4e} "
               f"{T_REF / 2 - rise:.4e} {T_REF:.4e} {2 * RUN_CYCLES})\nrrefsrc ref0 ref 200")
        # the fb edges sit on the ref edges, then LEAD behind them
        fb_edges = [ref_first + cycle * T_REF + (LEAD if cycle >= RUN_CYCLES else 0.0)
                    for cycle in range(2 * RUN_CYCLES)]
        points = [(0.0, 0.0)]
        if case == "held":
            points += [(RELEASE_AT - rise / 2, 0.0), (RELEASE_AT + rise / 2, self.vddl),
                       (RELEASE_AT + T_REF / 2, self.vddl), (RELEASE_AT + T_REF / 2 + rise, 0.0)]
        for edge in fb_edges:
            points += [(edge - rise / 2, 0.0), (edge + rise / 2, self.vddl), (edge + T_REF / 2, self.vddl),
                       (edge + T_REF / 2 + rise, 0.0)]
        fb = "vfbsq fb0 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")\nrfbsrc fb0 fb 200"
        if case == "ramp":
            supplies = f"""vddcp vddcp 0 pwl(0 0 {EVENT_AT:.4e} 0 {EVENT_AT + RAMP:.4e} {self.vdd})
vlcp vlcp 0 pwl(0 0 {EVENT_AT:.4e} 0 {EVENT_AT + RAMP:.4e} {self.vddl})
iref vddcp iref pwl(0 0 {EVENT_AT:.4e} 0 {EVENT_AT + RAMP:.4e} 20u)
ven en 0 pwl(0 0 {EVENT_AT:.4e} 0 {EVENT_AT + RAMP:.4e} {self.vddl})"""
        else:
            enable = (f"pwl(0 0 {EVENT_AT:.4e} 0 {EVENT_AT + 30e-12:.4e} {self.vddl})" if case == "enable"
                      else f"{self.vddl}")
            supplies = f"""vddcp vddcp 0 {self.vdd}
vlcp vlcp 0 {self.vddl}
iref vddcp iref 20u
ven en 0 {enable}"""
        # the pfd starts idle, or with up set for the held case
        up_flop = 0 if case == "held" else self.vddl
        start = f".ic v(xpfd.qbu)={up_flop} v(xpfd.xu)={self.vddl} v(xpfd.qbd)={self.vddl} v(xpfd.xd)={self.vddl}"
        body = f"""* SUPPLIES AND ENABLE
{supplies}
vddlf vddlf 0 {self.vdd}
vllf vllf 0 {self.vddl}
vlpfd vlpfd 0 {self.vddl}

* CLOCKS
{ref}
{fb}

{self.clock_buffers("vlpfd")}

* PHASE PATH, VC AND VI HELD
xpfd vlpfd 0 refp fbp up upb dn dnb 0 outwin pfd
cwin outwin 0 5f ; estimate, lock detector input
xcp vddcp vlcp 0 up upb dn dnb iref {icp_pins('vlcp')} en vc vi cp
vpre vpre 0 0.9
xlf vddlf vllf 0 vc vi vpre 0 lf
vholdc holdc 0 {STARTUP_HOLD}
rholdc holdc vc 1
vholdi holdi 0 {STARTUP_HOLD}
rholdi holdi vi 1
{start}
.tran {STEP:.3e} {stop:.4e} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(up) v(dn) v(refp) i(vholdc) i(vholdi)
.endc"""
        return self.deck(f"pump start-up case {case}, vc and vi held at {STARTUP_HOLD} V", body)

    def startup_runs(self):
        """Largest mean current into vc and vi in the quiet windows of every start-up case."""
        cases = ("enable", "ramp", "held")
        self.run_many({f"startup_{case}": self.startup_deck(case) for case in cases})
        last = RUN_AT + T_REF / 4 + (2 * RUN_CYCLES - 1) * T_REF + LEAD + T_REF / 2
        windows = {"before": (RUN_AT - QUIET, RUN_AT), "after": (last + QUIET_GAP, last + QUIET_GAP + QUIET)}
        results = {}
        for case in cases:
            wave = measure.read_wrdata(self.folder / f"startup_{case}" / "startup.dat")
            time = wave["time"]
            # what the pump pushes into vc and vi flows on into the holding sources
            into_vc, into_vi = wave["i(vholdc)"], wave["i(vholdi)"]
            pulses = {"up": wave["v(up)"], "dn": wave["v(dn)"]}
            for window, (start, stop) in windows.items():
                for node, current in (("vc", into_vc), ("vi", into_vi)):
                    results[(case, window, node)] = quiet_current(time, current, pulses, start, stop,
                                                                  self.vddl / 2)
            # the pump must have worked: charge per leading cycle, and the held up current
            ref = measure.crossings(time, wave["v(refp)"], self.vddl / 2, "rise")
            ref = ref[ref > RUN_AT]
            if ref.size != 2 * RUN_CYCLES:
                raise PumpError(f"startup_{case}: {ref.size} ref edges at the pfd, {2 * RUN_CYCLES} expected")
            lead = charge(time, into_vc, ref[-1] - T_REF / 4, ref[-1] + 3 * T_REF / 4)
            results[(case, "lead", "charge")] = lead
            zero = [charge(time, into_vc, edge - T_REF / 4, edge + 3 * T_REF / 4) for edge in ref[:RUN_CYCLES]]
            results[(case, "zero", "charge")] = max(zero, key=abs)
            if case == "held":
                results[(case, "held", "vc")] = mean_current(time, into_vc, HELD_FROM, RELEASE_AT - 1e-9)
        return results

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
        ref = measure.crossings(wave["time"], wave["v(refp)"], middle)
        fb = measure.crossings(wave["time"], wave["v(fbp)"], middle)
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


# START-UP FIGURES

def quiet_figures(results):
    """Print the start-up cases and the largest quiet current; refuse a pump that did not work."""
    print(f"# start-up cases with vc and vi held at {STARTUP_HOLD} V: enable edge with the pfd idle, "
          f"supply ramp over {RAMP * 1e9:.0f} ns, up held from the operating point to {RELEASE_AT * 1e9:.0f} ns")
    for (case, window, node), value in sorted(results.items()):
        if window == "zero":
            print(f"# {case}: {value * 1e15:+.2f} fC into vc in the worst cycle at zero error at the sources")
            if abs(value) > ZERO_CHARGE:
                raise PumpError(f"{case}: {value * 1e15:.2f} fC in a cycle at zero error")
        elif node == "charge":
            print(f"# {case}: {value * 1e15:+.2f} fC into vc in the last cycle with ref leading by "
                  f"{LEAD * 1e12:.0f} ps")
            if value < LEAD * 100e-6:
                raise PumpError(f"{case}: the pump gave {value * 1e15:.2f} fC for a {LEAD * 1e12:.0f} ps lead")
        elif window == "held":
            print(f"# {case}: {value * 1e6:+.2f} uA into vc while up is held")
            if value < 100e-6:
                raise PumpError(f"{case}: {value * 1e6:.2f} uA into vc while up is held")
        else:
            print(f"# {case}, quiet window {window} the pulses: {value * 1e9:+.3f} nA into {node}")
    quiet = {key: value for key, value in results.items() if key[1] in ("before", "after")}
    key, worst = worst_magnitude(quiet)
    print(f"# largest in {key[0]}, window {key[1]} the pulses, into {key[2]}")
    print(f"quiet_current_na = {abs(worst) * 1e9:.3f}")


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

    # EDGES AT THE CORNER
    edges = bench.calibrate()
    print("# 10 to 90 % edges: ref from refbuf, fb from the divider run; refp and fbp at the pfd inputs")
    print(f"ref_rise_ps = {edges['ref'] * 1e12:.1f}")
    print(f"fb_rise_ps = {edges['fb'] * 1e12:.1f}")
    print(f"# fb fall {edges['fb_fall'] * 1e12:.1f} ps")
    print(f"refp_rise_ps = {edges['refp'] * 1e12:.1f}")
    print(f"fbp_rise_ps = {edges['fbp'] * 1e12:.1f}")

    # NULL OFFSET AT EACH HELD VC
    points = [(vhold, offset) for vhold in VHOLDS for offset in OFFSETS]
    if sweep:
        points += [(0.9, offset) for offset in SWEEP]
    results = bench.hold_runs(points)

    print(f"# held vc and vi, refbuf, clock buffers, pfd, cp and lf on transistors at {corner}; "
          "ref lead measured at the pfd inputs")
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
        ref = measure.crossings(wave["time"], wave["v(refp)"], bench.vddl / 2)
        start = cycle_edge(ref, RIPPLE_CYCLES - 2) - T_REF / 2
        v1 = fundamental(wave["time"], wave["v(vc)"], T_REF, start, 2)
        print(f"# vco at {corner}: band {gain['band']}, K_v at 16 GHz from transistor VCO decks, port "
              f"{gain['cport'] * 1e12:.2f} pF behind {gain['rport']:.0f} ohm")
        print(f"vco_kv_mhz_per_v = {gain['kv'] / 1e6:.1f}")
        print(f"# ripple run in lock: vc and vi free from {gain['v_lock']:.3f} V, ref lead {lock_offset * 1e12:.1f} ps")
        print(f"vc_ripple_fundamental_uv = {v1 * 1e6:.2f}")
        print(f"spur_dbc = {spur_dbc(gain['kv'], v1):.2f}")
    if not args.mismatch:
        # A pump or PFD whose pulses never end has no quiet window to read. The row is then left
        # unprinted, so that it fails on its own while the figures above still stand.
        try:
            quiet_figures(bench.startup_runs())
        except PumpError as error:
            print(f"# quiet current: not measured, {error}")
    print(deckrun.cost_lines(clock))


if __name__ == "__main__":
    main()
