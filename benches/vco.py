#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import numbers
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from lock import STEP, Bench  # noqa: E402
from model import codes as operating_codes  # noqa: E402
from model import fit, measure, noise  # noqa: E402

WINDOW = (0.4, 1.4)
LOCK_LOW, LOCK_HIGH = 15.6e9, 16.4e9
GAIN_STEP = 0.1
BANDS = tuple(range(16))
PORT_VC = 0.9
PUSH_STEP = 0.05                        # V of a supply between the two runs of the pushing
SUPPLY_MIDDLE = {"vdd": 1.80, "vddl": 1.20}
PUSH_VCS = (WINDOW[0], PORT_VC, WINDOW[1])
LOGIC_SOURCE = "vlogic vddl 0 {vddl}"
PUSHED = ("vdd", "vddl")

# PUSHING AT 1 MHZ
RIPPLE = 1e6                            # a power of ten, the last point of the AC run's decade sweep from 1 Hz
RIPPLE_NODES = {"vbase": "vbase", "tailgate": "xvco.xcore.tailgate", "vwell": "vwell", "vdd": "vdd",
                "vddl": "vddl"}
RIPPLE_SOURCES = {"vdd": "vsupply", "vddl": "vlogic"}
# vc 0.4 V is left out to keep the estimate near 3 core-minutes a corner. With it the 30 held runs come to
# about 4 core-minutes at fast on a loaded machine, an estimate from the ten runs at vc 1.4 V, and at fast
# the DC runs push least at vc 0.4 V.
RIPPLE_VCS = (PORT_VC, WINDOW[1])
# The sensitivities are centred differences of two runs a step each side of the held point. At fast, vc 1.4 V,
# one-sided tail steps of -10, -2, +2 and +10 % read -1780, -3740, -4830 and -6710 MHz/V on the tail gate.
NODE_STEP = 0.01                        # V each way on vbase, vwell, vdd and vddl
TAIL_STEP = 0.03                        # fraction of the held tail current each way
MOVED_ALONE = 0.05                      # largest move of another node, as a fraction of the stepped node's
PLAUSIBLE = (5e9, 40e9)                 # anything outside is a failed start or a broken measurement

# A 10 mA, 10 ps kick puts the tank near its final swing, so the period can be read from the
# sixth rising zero crossing on. At fast, band 11, this reads within 3 MHz of a 3 ns run (20th to
# 45th crossing). The 4th to the 11th crossing read 18 MHz low at typ and moved local K_v by 5 %.
KICK = "ikick 0 tp pulse(0 10m 0 5p 5p 10p 1) ; start-up kick, near the final swing"
RUN = (1.5e-9, 6, 18)                   # stop, first and last rising crossing, down to 13 GHz
BASE_SOURCE = 10                        # ohm, vbase held at the bias block's operating point

# BASE-BIAS CURVE
PN_OFFSET = 10e6                        # outside the loop's bandwidth, where the calibration's predictor is read
PN_RUN = fit.SWEEP_RUN
# Four coarse codes and the walk to the exact minimum take 5 to 9 points of 1.6 to 1.9 core-minutes, 7 on
# most curves; a step of 3 takes 7 to 9, 8 on most.
COARSE_STEP = 5
AMPLITUDE_CYCLES = 8                    # cycles before the first kick, where the estimate reads the amplitude


def grid(low, high, step):
    """Control voltages from low to high in equal steps, rounded to the millivolt."""
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high, abs_tol=1e-9):
        raise measure.MeasureError(f"{low}..{high} V is not a whole number of {step} V steps")
    return [round(low + index * step, 3) for index in range(count + 1)]


# DECKS

class VcoBench(Bench):
    slots = None
    logic_pin = None

    def deck(self, title, body, behavioural=False):
        text = super().deck(title, body, behavioural)
        if self.logic_pin is None:
            return text
        if text.count(LOGIC_SOURCE) != 1:
            raise measure.MeasureError(f"the deck holds no single {LOGIC_SOURCE!r} to move")
        return text.replace(LOGIC_SOURCE, f"vlogic vddl 0 {self.logic_pin:g}")

    def run_one(self, deck, name, stops=False):
        # One semaphore is shared by every bench of a run, so that the noise runs beside the tuning
        # runs keep the whole run to its workers.
        if self.slots is None:
            return super().run_one(deck, name, stops)
        with self.slots:
            return super().run_one(deck, name, stops)

    def at_supply(self, volts, name, supply="vdd"):
        """The same bench with vdd or vddl moved, for the pushing.

        vdd moves in a copy of the header. vddl moves at the IP's own pin only: the tie cells and
        buffers that stand for the logic stay on vddb at the corner's vddl.
        """
        if supply not in SUPPLY_MIDDLE:
            raise measure.MeasureError(f"no supply {supply!r} to move")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header, vdd, vddl = self.header, self.vdd, self.vddl
        if supply == "vdd":
            text = Path(self.header).read_text()
            lines = [line for line in text.splitlines()
                     if re.match(r"\.param\s+vdd\s*=", line.strip(), re.IGNORECASE)]
            if len(lines) != 1:
                raise measure.MeasureError(f"{self.header}: no single .param vdd line to move")
            header = folder / "header.spice"
            header.write_text(text.replace(lines[0], f".param vdd={volts:g}"))
            vdd = volts
        else:
            vddl = volts
        other = type(self)(folder, str(header), self.netlist, self.corner, vdd, vddl, self.workers)
        other.slots = self.slots
        other.logic_pin = volts if supply == "vddl" else self.logic_pin
        return other


def held_vco(bench, band, held):
    """loaded_vco with the bias block's outputs held at its operating point {"vbase": V, "itail": A, "vwell": V}.

    The bias block doubles the cost of each transient of the loaded VCO, which the benches'
    32 to 110 transients cannot afford.
    """
    return hold_outputs(bench.loaded_vco(band), held)


def hold_outputs(deck, held):
    """A loaded VCO's text with its bias instance replaced by sources at `held`, as held_vco gives it."""
    lines = deck.split("\n")
    bias = [index for index, line in enumerate(lines) if line.startswith("xbias ")]
    if len(bias) != 1:
        raise measure.MeasureError("loaded_vco holds no single bias instance to hold")
    lines[bias[0]] = (f"vbaseheld baseheld 0 {held['vbase']:.6f}\n"
                      f"rbaseheld baseheld vbase {BASE_SOURCE} ; the bias buffer's output\n"
                      f"iitailheld vdd itail {held['itail']:.6e} ; the tail DAC's pMOS output\n"
                      f"vwellheld wellheld 0 {held['vwell']:.6f}\n"
                      f"rwellheld wellheld vwell {BASE_SOURCE} ; the well reference's output")
    return "\n".join(lines)


def metered_tail(text):
    """A loaded VCO's text whose VCO takes its tail current through a 0 V source, vitail."""
    marker = " vbase itail "
    vco_lines = [line for line in text.split("\n") if line.startswith("xvco ")]
    if len(vco_lines) != 1 or marker not in vco_lines[0]:
        raise measure.MeasureError("loaded_vco holds no single VCO instance fed from vbase and itail")
    return text.replace(vco_lines[0], vco_lines[0].replace(marker, " vbase itailvco ") +
                        "\nvitail itail itailvco 0")


def bias_deck(bench, band):
    """Operating point of the loaded VCO at vc 0.9 V, with the tail current read through a 0 V source."""
    body = f"""{metered_tail(bench.loaded_vco(band))}
vcontrol vc 0 {PORT_VC}
{bench.nodeset()}
.control
op
let vbase = v(vbase)
let itail = i(vitail)
let vwell = v(vwell)
echo "held $&vbase $&itail $&vwell"
.endc"""
    return bench.deck(f"bias operating point at band {band}", body)


def read_held(log):
    lines = [line.split() for line in log.splitlines() if line.startswith("held ")]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise measure.MeasureError("the bias operating point printed no single vbase, itail and vwell")
    return held_point(lines[0][1:])


def held_point(fields):
    """{"vbase": V, "itail": A, "vwell": V} from three printed numbers, refused outside a plausible bias point."""
    try:
        vbase, itail, vwell = (float(field) for field in fields)
    except ValueError:
        raise measure.MeasureError(f"unparsed bias point {' '.join(fields)!r}") from None
    if not (0.5 < vbase < 2.0 and 10e-6 < itail < 1e-3 and 1.0 < vwell < 2.0):
        raise measure.MeasureError(f"implausible bias point: vbase {vbase} V, itail {itail} A, vwell {vwell} V")
    return {"vbase": vbase, "itail": itail, "vwell": vwell}


def tuning_deck(bench, band, vcs, held=None, run=RUN):
    """The loaded VCO at one band, one transient for each forced vc."""
    stop, first, last = run
    control = []
    for vc in vcs:
        control += [
            f"alter vcontrol dc = {vc}",
            f"tran {STEP:.4e} {stop:.4e}",
            "let vd = v(tp) - v(tn)",
            "let t1 = 0",
            "let t2 = 0",
            f"meas tran t1 when vd=0 rise={first}",
            f"meas tran t2 when vd=0 rise={last}",
            "let hz = 0",
            "if t2 > t1",
            f"  let hz = {last - first}/(t2 - t1)",
            "end",
            "meas tran swing pp vd from=$&t1 to=$&t2",
            f'echo "tune {band} {vc} $&hz $&swing"',
            "destroy all",
        ]
    vco = bench.loaded_vco(band) if held is None else held_vco(bench, band, held)
    body = f"""{vco}
vcontrol vcsrc 0 {vcs[0]}
rcontrol vcsrc vc 100
{KICK}
{bench.nodeset() if held is None else ""}
.options method=trap
.control
save v(tp) v(tn)
{chr(10).join(control)}
rusage all
.endc"""
    return bench.deck(f"vco tuning at band {band}", body)


def port_deck(bench, band, vcs):
    """AC run of the control port at each vc, as Bench.port_deck, swept to find the gate pole."""
    control = []
    for vc in vcs:
        control += [
            f"alter vcontrol dc = {vc}",
            "op",
            "ac dec 40 100k 20g",
            "let yport = -i(vcontrol)",
            "let cport = imag(yport) / (2 * pi * frequency)",
            "let rport = real(1 / yport)",
            "let c1m = 0",
            "let r10m = 0",
            "let fpole = 0",
            "meas ac c1m find cport at=1e6",
            "meas ac r10m find rport at=10e6",
            "let chalf = c1m / 2",
            "meas ac fpole when cport=chalf",
            f'echo "port {vc} $&c1m $&r10m $&fpole"',
            "destroy all",
        ]
    body = f"""{bench.loaded_vco(band)}
vcontrol vc 0 dc {vcs[0]} ac 1
{bench.nodeset()}
.control
{chr(10).join(control)}
.endc"""
    return bench.deck(f"control port at band {band}", body)


# READING THE LOGS

def read_tuning(log, band, vcs):
    """Frequency and tank swing of every vc of a tuning deck's log: {vc: (hz, volts)}."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "tune":
            continue
        if len(fields) != 5:
            raise measure.MeasureError(f"band {band}: unparsed tuning line {line!r}")
        try:
            code, vc, hz, swing = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        except ValueError:
            raise measure.MeasureError(f"band {band}: unparsed tuning line {line!r}") from None
        if code != band:
            raise measure.MeasureError(f"band {band}: a line of band {code} in its log")
        if vc in found:
            raise measure.MeasureError(f"band {band}: vc {vc} printed twice")
        if not (math.isfinite(hz) and PLAUSIBLE[0] < hz < PLAUSIBLE[1]) or not swing > 0:
            raise measure.MeasureError(f"band {band}, vc {vc}: no oscillation read ({hz:g} Hz, {swing:g} V)")
        found[vc] = (hz, swing)
    missing = [vc for vc in vcs if vc not in found]
    if missing or len(found) != len(vcs):
        raise measure.MeasureError(f"band {band}: no frequency for vc {missing}")
    return found


def read_port(log, vcs):
    """Capacitance at 1 MHz, series R at 10 MHz and gate pole of every vc of a port deck: {vc: (c, r, pole)}."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "port":
            continue
        try:
            vc, farad, ohm, pole = (float(field) for field in fields[1:])
        except ValueError:
            raise measure.MeasureError(f"unparsed port line {line!r}") from None
        if not (farad > 0 and ohm > 0 and pole > 0):
            raise measure.MeasureError(f"vc {vc}: the port run read C {farad}, R {ohm}, pole {pole}")
        found[vc] = (farad, ohm, pole)
    if sorted(found) != sorted(vcs):
        raise measure.MeasureError(f"port run printed vc {sorted(found)}, expected {sorted(vcs)}")
    return found


# FIGURES OF THE TUNING TABLE
# A table is {band: {vc: hz}}.

def band_ends(table, band):
    points = table[band]
    if len(points) < 2:
        raise measure.MeasureError(f"band {band} has fewer than two points")
    return min(points.values()), max(points.values())


def coverage(table):
    """Lowest and highest frequency reached over every band and vc."""
    if not table:
        raise measure.MeasureError("empty tuning table")
    ends = [band_ends(table, band) for band in table]
    return min(low for low, _ in ends), max(high for _, high in ends)


def overlaps(table):
    """Overlap in Hz of each band with the next code, negative for a gap: {band: hz}."""
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise measure.MeasureError(f"bands {codes} are not two or more adjacent codes")
    result = {}
    for band in codes[:-1]:
        low, high = band_ends(table, band)
        next_low, next_high = band_ends(table, band + 1)
        result[band] = min(high, next_high) - max(low, next_low)
    return result


def locking_bands(table, low=LOCK_LOW, high=LOCK_HIGH):
    """Bands whose range over the window meets low..high."""
    bands = [band for band in sorted(table) if band_ends(table, band)[1] >= low
             and band_ends(table, band)[0] <= high]
    if not bands:
        raise measure.MeasureError(f"no band reaches {low / 1e9:g} to {high / 1e9:g} GHz")
    return bands


def meets(f1, f2, low=LOCK_LOW, high=LOCK_HIGH):
    return max(f1, f2) >= low and min(f1, f2) <= high


def gain_steps(table, bands, step=GAIN_STEP, low=LOCK_LOW, high=LOCK_HIGH):
    """Local K_v of every step of the window whose frequencies meet low..high.

    Returns [(band, v1, v2, f1, f2, kv)]. A step counts when any part of it lies in the range,
    because the loop can lock anywhere inside it. Points further apart than one step are a gap,
    which must lie wholly outside the range, or the table is incomplete.
    """
    steps = []
    for band in bands:
        points = table[band]
        vcs = sorted(points)
        for v1, v2 in zip(vcs, vcs[1:]):
            f1, f2 = points[v1], points[v2]
            if math.isclose(v2 - v1, step, abs_tol=1e-6):
                if meets(f1, f2, low, high):
                    steps.append((band, v1, v2, f1, f2, (f2 - f1) / (v2 - v1)))
            elif v2 - v1 < step:
                raise measure.MeasureError(f"band {band}: points {v1} and {v2} V are closer than {step} V")
            elif meets(f1, f2, low, high):
                raise measure.MeasureError(f"band {band}: no point between {v1} and {v2} V in the locking range")
    if not steps:
        raise measure.MeasureError("no step of the window lies in the locking range")
    return steps


def needed_points(table, bands, vcs, low=LOCK_LOW, high=LOCK_HIGH, margin=0.0):
    """Grid points still to run so that every step meeting low..high has both its ends.

    Inside each gap between measured points whose frequencies meet the range widened by `margin`,
    the frequency is interpolated linearly, and a point is needed when a step next to it may meet
    the range. Returns {band: [vc]} for the bands that need any.
    """
    needed = {}
    for band in bands:
        points = table[band]
        known = sorted(points)
        if len(known) < 2:
            raise measure.MeasureError(f"band {band} needs two measured points to interpolate")
        wanted = set()
        for v1, v2 in zip(known, known[1:]):
            inside = [vc for vc in vcs if v1 < vc < v2]
            if not inside or not meets(points[v1], points[v2], low - margin, high + margin):
                continue
            chain = [v1] + inside + [v2]
            guess = {vc: points[v1] + (points[v2] - points[v1]) * (vc - v1) / (v2 - v1) for vc in chain}
            for a, b in zip(chain, chain[1:]):
                if meets(guess[a], guess[b], low - margin, high + margin):
                    wanted.update(vc for vc in (a, b) if vc not in points)
        if wanted:
            needed[band] = sorted(wanted)
    return needed


def probe_order(bands_done, table, low=LOCK_LOW, high=LOCK_HIGH, codes=BANDS):
    """Bands still to run at the window's ends so that the locking bands and both of their
    neighbours are known, given that frequency falls as the code rises."""
    done = sorted(bands_done)
    if not done:
        raise measure.MeasureError("no band measured to start from")
    ends = {band: band_ends(table, band) for band in done}
    for first, second in zip(done, done[1:]):
        if not (ends[second][0] < ends[first][0] and ends[second][1] < ends[first][1]):
            raise measure.MeasureError(f"band {second} does not lie below band {first}")
    more = set()
    lowest, highest = done[0], done[-1]
    if ends[lowest][0] <= high and lowest > codes[0]:
        more.add(lowest - 1)
    if ends[highest][1] >= low and highest < codes[-1]:
        more.add(highest + 1)
    locking = [band for band in done if meets(*ends[band], low, high)]
    for band in locking:
        for other in (band - 1, band + 1):
            if codes[0] <= other <= codes[-1] and other not in ends:
                more.add(other)
    return sorted(more)


def gain_span(steps):
    """Smallest and largest local K_v and their ratio; a K_v of zero or of the wrong sign fails."""
    gains = [step[-1] for step in steps]
    if not gains:
        raise measure.MeasureError("no K_v to judge")
    least, most = min(gains), max(gains)
    if least <= 0:
        raise measure.MeasureError(f"K_v of {least / 1e6:.0f} MHz/V in the locking range")
    return least, most, most / least


def reach(table, bands):
    """Smallest tuning range over the window of the given bands, in steps to the adjacent bands."""
    codes = set(table)
    worst = None
    for band in bands:
        low, high = band_ends(table, band)
        gaps = []
        for other in (band - 1, band + 1):
            if other in codes:
                other_low, other_high = band_ends(table, other)
                gaps.append(abs((other_low + other_high) - (low + high)) / 2)
        if not gaps:
            raise measure.MeasureError(f"band {band} has no adjacent band in the table")
        step = sum(gaps) / len(gaps)
        if step <= 0:
            raise measure.MeasureError(f"band {band} sits on its neighbour")
        value = (high - low) / step
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise measure.MeasureError("no band to judge the reach of")
    return worst


def supply_step(vdd, step=PUSH_STEP, middle=1.80):
    """The second supply of the pushing: step volts toward the middle of the range, up at the middle."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"supply {vdd} V")
    return round(vdd - step if vdd > middle + 1e-9 else vdd + step, 4)


def pushing(points):
    """Frequency pushing in Hz/V from {supply volts: hz} at exactly two supplies."""
    if len(points) != 2:
        raise measure.MeasureError(f"pushing needs two supplies, got {sorted(points)}")
    (v1, f1), (v2, f2) = sorted(points.items())
    if not all(math.isfinite(value) for value in (v1, v2, f1, f2)) or not v2 - v1 > 1e-3:
        raise measure.MeasureError(f"no pushing from {points}")
    if not all(PLAUSIBLE[0] < hz < PLAUSIBLE[1] for hz in (f1, f2)):
        raise measure.MeasureError(f"no oscillation at one supply: {points}")
    return (f2 - f1) / (v2 - v1)


def local_gain(table, band, vc):
    """Mean K_v of the band's 0.1 V steps that end at vc, one at an end of the window and two inside it."""
    points = table.get(band, {})
    ends = [volts for volts in (round(vc - GAIN_STEP, 3), round(vc + GAIN_STEP, 3))
            if WINDOW[0] - 1e-9 <= volts <= WINDOW[1] + 1e-9]
    if vc not in points or not ends or not all(volts in points for volts in ends):
        raise measure.MeasureError(f"band {band} has no points at {vc} V and {ends} V")
    low, high = min(ends + [vc]), max(ends + [vc])
    gain = (points[high] - points[low]) / (high - low)
    if not gain > 0:
        raise measure.MeasureError(f"band {band}: K_v of {gain / 1e6:.0f} MHz/V at {vc} V")
    return gain


def worst_pushing(supplies, table, band):
    """Pushing and local K_v at every vc of {vc: {vdd: hz}}, and the vc of the largest ratio of the two.

    Returns ({vc: (hz_per_volt, kv)}, vc)."""
    if not supplies:
        raise measure.MeasureError("no control voltage with a pushing run")
    found = {vc: (pushing(points), local_gain(table, band, vc)) for vc, points in supplies.items()}
    worst = max(found, key=lambda vc: (abs(found[vc][0]) / found[vc][1], vc))
    return found, worst


def worst_share(shares):
    """Key of the largest |pushing| over K_v in {key: (hz_per_volt, kv)}; of equal shares the larger key."""
    if not shares:
        raise measure.MeasureError("no pushing to judge")
    for key, (push, gain) in shares.items():
        if not (math.isfinite(push) and math.isfinite(gain) and gain > 0):
            raise measure.MeasureError(f"{key}: pushing {push} against K_v {gain}")
    return max(shares, key=lambda key: (abs(shares[key][0]) / shares[key][1], key))


def worst_over_supplies(pushings, table, band, supplies=PUSHED, vcs=PUSH_VCS):
    """worst_pushing of each supply of {supply: {vc: {volts: hz}}}, every supply at every vc.

    Returns ({supply: {vc: (hz_per_volt, kv)}}, {supply: its worst vc}, (supply, vc) of the largest share
    of K_v over them all)."""
    if sorted(pushings) != sorted(supplies):
        raise measure.MeasureError(f"pushing from {sorted(pushings)}, expected {sorted(supplies)}")
    found, worst = {}, {}
    for supply in supplies:
        missing = [vc for vc in vcs if vc not in pushings[supply]]
        if missing or len(pushings[supply]) != len(vcs):
            raise measure.MeasureError(f"pushing from {supply} at vc {sorted(pushings[supply])}, expected {list(vcs)}")
        found[supply], worst[supply] = worst_pushing(pushings[supply], table, band)
    overall = worst_share({(supply, vc): found[supply][vc] for supply in supplies for vc in vcs})
    return found, worst, overall


def core_minutes(bench, prefix):
    """Core-minutes of the bench's runs whose folder names start with `prefix`."""
    costs = deckrun.run_costs(bench.folder)
    return sum(core for name, (core, _) in costs.items() if name.startswith(prefix)) / 60


def nearest_band(table, bands, target=16e9):
    """The band whose range over the window is centred nearest the target."""
    if not bands:
        raise measure.MeasureError("no band to choose from")
    return min(bands, key=lambda band: abs(sum(band_ends(table, band)) / 2 - target))


# RUNS

def tuning(bench, bands, vcs, held=None, run=RUN):
    """{band: {vc: hz}} and {band: {vc: swing}} of the loaded VCO, one deck a band."""
    jobs = {f"tune_b{band}_{len(vcs)}": tuning_deck(bench, band, vcs, held, run) for band in bands}
    logs = bench.run_many(jobs)
    table, swings = {}, {}
    for band in bands:
        points = read_tuning(logs[f"tune_b{band}_{len(vcs)}"], band, vcs)
        table[band] = {vc: hz for vc, (hz, _) in points.items()}
        swings[band] = {vc: swing for vc, (_, swing) in points.items()}
    return table, swings


def short_run(points, run=RUN):
    """The run cut to two cycles past its last crossing at the band's lowest measured frequency,
    less 3 %. The crossings read are the same, so points of one band stay comparable."""
    stop, first, last = run
    lowest = min(points.values())
    return min(stop, (last + 2) / (0.97 * lowest)), first, last


def gain_sweep(bench, low=LOCK_LOW, high=LOCK_HIGH, held=None, start=(6, 7, 8), on_bands=None):
    """Local K_v in 0.1 V steps over the locking range of the bench's corner.

    The window's ends are run from the `start` bands outwards until the locking bands and their
    neighbours are known, then the points between that the locking range needs. Returns the tuning
    table, the locking bands and the steps as gain_steps gives them. With `held` (from hold_bias)
    the bias block's outputs are held at its operating point. `on_bands` is called with a copy of
    the window's ends and the locking bands once they are known, so that other runs can start
    beside the points between.
    """
    table = {}
    remaining = list(start)
    while remaining:
        ends, _ = tuning(bench, remaining, list(WINDOW), held)
        table.update({band: dict(points) for band, points in ends.items()})
        remaining = probe_order(table, table, low, high)
    bands = locking_bands(table, low, high)
    if on_bands is not None:
        on_bands({band: dict(points) for band, points in table.items()}, bands)
    vcs = grid(*WINDOW, GAIN_STEP)
    needed = needed_points(table, bands, vcs, low, high)
    rounds = 0
    while needed:
        rounds += 1
        if rounds > 3:
            raise measure.MeasureError(f"points still missing after three rounds: {needed}")
        jobs = {f"tune_b{band}_{'_'.join(f'{vc:g}' for vc in points)}": (band, points)
                for band, points in needed.items()}
        logs = bench.run_many({name: tuning_deck(bench, band, points, held, short_run(table[band]))
                               for name, (band, points) in jobs.items()})
        for name, (band, points) in jobs.items():
            for vc, (hz, _) in read_tuning(logs[name], band, points).items():
                table[band][vc] = hz
        needed = needed_points(table, bands, vcs, low, high)
    return table, bands, gain_steps(table, bands, GAIN_STEP, low, high)


def hold_bias(bench, band=7):
    log = bench.run_many({"bias_point": bias_deck(bench, band)})["bias_point"]
    return read_held(log)


def port(bench, band, vcs):
    log = bench.run_many({"port": port_deck(bench, band, vcs)})["port"]
    return read_port(log, vcs)


def supply_pushing(bench, band, vcs=PUSH_VCS):
    """{supply: {vc: {volts: hz}}} of the loaded VCO with its bias block in place, from one run at the
    corner's supplies and one for each of vdd and vddl moved a step with the other left where it is.

    The bias block is not held here, because its outputs are among the paths from either supply into the tank.
    """
    base = f"push_{bench.vdd:g}"
    jobs = {base: tuning_deck(bench, band, list(vcs))}
    moved = {}
    for supply in PUSHED:
        nominal = getattr(bench, supply)
        volts = supply_step(nominal, middle=SUPPLY_MIDDLE[supply])
        name, folder = (f"push_{volts:g}", f"supply_{volts:g}") if supply == "vdd" else \
            (f"push_vddl_{volts:g}", f"logic_{volts:g}")
        other = bench.at_supply(volts, folder, supply)
        other.nodes = dict(bench.nodes)
        jobs[name] = tuning_deck(other, band, list(vcs))
        moved[supply] = (nominal, volts, name)
    logs = bench.run_many(jobs)
    at_corner = read_tuning(logs[base], band, list(vcs))
    found = {}
    for supply, (nominal, volts, name) in moved.items():
        points = read_tuning(logs[name], band, list(vcs))
        found[supply] = {vc: {nominal: at_corner[vc][0], volts: points[vc][0]} for vc in vcs}
    return found


# PUSHING AT 1 MHZ
# An estimate from the AC transfer and DC sensitivities: the AC transfer at 1 MHz from each supply to
# every node that reaches the VCO, with the bias block and VCO at their DC point and the tank not
# oscillating, times the frequency's sensitivity to that node, taken from held runs that step one node
# each way. A transient of a 1 MHz ripple on a 16 GHz tank would take microseconds at 50 steps a cycle.

def ripple_deck(bench, band, vcs):
    """Operating point and AC transfer from vdd and from vddl to each of RIPPLE_NODES at 1 Hz and RIPPLE,
    at each vc, of the loaded VCO with its bias block in place."""
    last = round(math.log10(RIPPLE))
    if not math.isclose(10 ** last, RIPPLE):
        raise measure.MeasureError(f"ripple frequency {RIPPLE:g} Hz is not a power of ten")
    control = []
    for vc in vcs:
        control += [
            f"alter vcontrol dc = {vc}",
            "op",
            "let vbase = v(vbase)",
            "let itail = i(vitail)",
            "let vwell = v(vwell)",
            f'echo "point {vc} $&vbase $&itail $&vwell"',
            "destroy all",
        ]
        for supply, source in RIPPLE_SOURCES.items():
            control += [f"alter {other} acmag = 0" for name, other in RIPPLE_SOURCES.items() if name != supply]
            control += [
                f"alter {source} acmag = 1",
                f"ac dec 1 1 {RIPPLE:g}",
                "let f0 = frequency[0]",
                f"let f1 = frequency[{last}]",
            ]
            for label, node in RIPPLE_NODES.items():
                control += [
                    f"let hr = real(v({node}))",
                    f"let hi = imag(v({node}))",
                    "let r0 = hr[0]",
                    "let i0 = hi[0]",
                    f"let r1 = hr[{last}]",
                    f"let i1 = hi[{last}]",
                    f'echo "ripple {vc} {supply} {label} $&f0 $&f1 $&r0 $&i0 $&r1 $&i1"',
                ]
            control.append("destroy all")
    body = f"""{metered_tail(bench.loaded_vco(band))}
vcontrol vc 0 {vcs[0]}
{bench.nodeset()}
.control
{chr(10).join(control)}
.endc"""
    return bench.deck(f"supply transfer at band {band}", body)


def read_ripple(log, vcs, supplies=tuple(RIPPLE_SOURCES), nodes=tuple(RIPPLE_NODES)):
    """Bias point and transfers of a ripple deck's log: ({vc: held point}, {vc: {supply: {node: (at 1 Hz,
    at RIPPLE)}}}), the transfers complex."""
    points, transfers = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 5:
                raise measure.MeasureError(f"unparsed bias point line {line!r}")
            vc = float(fields[1])
            if vc in points:
                raise measure.MeasureError(f"vc {vc}: bias point printed twice")
            points[vc] = held_point(fields[2:])
        elif fields[:1] == ["ripple"]:
            if len(fields) != 10:
                raise measure.MeasureError(f"unparsed transfer line {line!r}")
            try:
                vc, low, high, r0, i0, r1, i1 = (float(fields[index]) for index in (1, 4, 5, 6, 7, 8, 9))
            except ValueError:
                raise measure.MeasureError(f"unparsed transfer line {line!r}") from None
            supply, node = fields[2], fields[3]
            if supply not in supplies or node not in nodes:
                raise measure.MeasureError(f"transfer from {supply} to {node} in the log")
            if not (math.isclose(low, 1.0) and math.isclose(high, RIPPLE)):
                raise measure.MeasureError(f"transfer read at {low:g} and {high:g} Hz, not 1 and {RIPPLE:g} Hz")
            if not all(math.isfinite(value) for value in (r0, i0, r1, i1)):
                raise measure.MeasureError(f"vc {vc}: transfer from {supply} to {node} is not finite")
            found = transfers.setdefault(vc, {}).setdefault(supply, {})
            if node in found:
                raise measure.MeasureError(f"vc {vc}: transfer from {supply} to {node} printed twice")
            found[node] = (complex(r0, i0), complex(r1, i1))
    for vc in vcs:
        if vc not in points:
            raise measure.MeasureError(f"vc {vc}: no bias point in the transfer run")
        for supply in supplies:
            missing = [node for node in nodes if node not in transfers.get(vc, {}).get(supply, {})]
            if missing:
                raise measure.MeasureError(f"vc {vc}: no transfer from {supply} to {missing}")
    if sorted(points) != sorted(vcs) or sorted(transfers) != sorted(vcs):
        raise measure.MeasureError(f"transfer run printed vc {sorted(points)}, expected {sorted(vcs)}")
    return points, transfers


def stepped_deck(bench, band, vc, held, run=RUN):
    """A held tuning run at one vc that first prints the operating point of every node of RIPPLE_NODES.

    The frequency is printed again to 12 digits, because echo keeps 6, 100 kHz at 16 GHz, about what
    a 10 mV step of vddl moves it.
    """
    deck = tuning_deck(bench, band, [vc], held, run)
    names = list(RIPPLE_NODES.values())
    lines = ["set numdgt=12", "op"] + [f"let node{index} = v({node})" for index, node in enumerate(names)]
    lines += [f'echo "nodes {vc} ' + " ".join(f"$&node{index}" for index in range(len(names))) + '"',
              "destroy all"]
    tune = [line for line in deck.split("\n") if line.startswith('echo "tune ')]
    if deck.count("\n.control\n") != 1 or len(tune) != 1:
        raise measure.MeasureError("the tuning deck holds no single control block and frequency line")
    deck = deck.replace(tune[0], f"{tune[0]}\nlet stepped_hz = hz\nprint stepped_hz")
    return deck.replace("\n.control\n", "\n.control\n" + "\n".join(lines) + "\n")


def read_stepped(log, band, vc):
    """Frequency of a stepped deck's log to the printed 12 digits, checked against its tuning line."""
    coarse = read_tuning(log, band, [vc])[vc][0]
    hz = float(noise.expect_values(log, "stepped_hz", 1)[0])
    if not math.isclose(hz, coarse, rel_tol=1e-5):
        raise measure.MeasureError(f"vc {vc}: stepped run printed {hz:g} Hz and {coarse:g} Hz")
    return hz


def read_nodes(log, vc, nodes=tuple(RIPPLE_NODES)):
    """{node: volts} that a stepped deck printed at its operating point."""
    lines = [line.split() for line in log.splitlines() if line.startswith("nodes ")]
    if len(lines) != 1 or len(lines[0]) != len(nodes) + 2:
        raise measure.MeasureError(f"vc {vc}: the stepped run printed no single line of {len(nodes)} nodes")
    try:
        printed, values = float(lines[0][1]), [float(field) for field in lines[0][2:]]
    except ValueError:
        raise measure.MeasureError(f"vc {vc}: unparsed node line {' '.join(lines[0])!r}") from None
    if printed != vc or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"vc {vc}: node line {' '.join(lines[0])!r}")
    return dict(zip(nodes, values))


def node_sensitivities(runs, nodes=tuple(RIPPLE_NODES), alone=MOVED_ALONE):
    """Hz/V of the frequency against each node, from {node: (run, run)} of runs (hz, {node: volts}) a step
    each side of the held point, in either order; the other nodes must move less than `alone` of the node's move."""
    missing = [node for node in nodes if node not in runs]
    if missing or len(runs) != len(nodes):
        raise measure.MeasureError(f"stepped runs of {sorted(runs)}, expected {sorted(nodes)}")
    found = {}
    for node in nodes:
        if len(runs[node]) != 2:
            raise measure.MeasureError(f"{node}: {len(runs[node])} stepped runs, not two")
        (low_hz, low), (high_hz, high) = runs[node]
        if sorted(low) != sorted(nodes) or sorted(high) != sorted(nodes):
            raise measure.MeasureError(f"{node}: runs printed {sorted(low)} and {sorted(high)}")
        moves = {name: high[name] - low[name] for name in nodes}
        if not abs(moves[node]) > 1e-4:
            raise measure.MeasureError(f"the runs of {node} moved it by {moves[node] * 1e3:.3f} mV")
        others = [name for name, move in moves.items() if name != node and abs(move) > alone * abs(moves[node])]
        if others:
            raise measure.MeasureError(f"the runs of {node} also moved {others}")
        if not all(math.isfinite(value) and PLAUSIBLE[0] < value < PLAUSIBLE[1] for value in (low_hz, high_hz)):
            raise measure.MeasureError(f"{node}: no frequency ({low_hz:g} and {high_hz:g} Hz)")
        found[node] = (high_hz - low_hz) / moves[node]
    return found


def ripple_pushing(sensitivities, transfers):
    """Complex Hz/V of the frequency against a supply: the sum over nodes of the node's sensitivity times the
    supply's transfer to it."""
    if not transfers or sorted(sensitivities) != sorted(transfers):
        raise measure.MeasureError(f"sensitivities of {sorted(sensitivities)}, transfers to {sorted(transfers)}")
    total = 0j
    for node, transfer in transfers.items():
        value = sensitivities[node] * complex(transfer)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise measure.MeasureError(f"{node}: sensitivity {sensitivities[node]} times transfer {transfer}")
        total += value
    return total


def ripple_runs(bench, band, vcs=RIPPLE_VCS, run=RUN):
    """Transfers, sensitivities and pushing at 1 Hz and RIPPLE from each supply at each vc:
    ({vc: {supply: {node: (h_dc, h_ripple)}}}, {vc: {node: hz_per_volt}}, {vc: {supply: (dc, ripple)}})."""
    log = bench.run_many({"ripple_ac": ripple_deck(bench, band, list(vcs))})["ripple_ac"]
    points, transfers = read_ripple(log, list(vcs))
    sides = {"down": -1, "up": 1}
    moved = {(supply, side): bench.at_supply(round(getattr(bench, supply) + sign * NODE_STEP, 4),
                                             f"ripple_{supply}_{side}", supply)
             for supply in PUSHED for side, sign in sides.items()}
    jobs = {}
    for vc in vcs:
        held = points[vc]
        for side, sign in sides.items():
            steps = {"vbase": (bench, dict(held, vbase=held["vbase"] + sign * NODE_STEP)),
                     "tailgate": (bench, dict(held, itail=held["itail"] * (1 + sign * TAIL_STEP))),
                     "vwell": (bench, dict(held, vwell=held["vwell"] + sign * NODE_STEP))}
            steps.update({supply: (moved[(supply, side)], held) for supply in PUSHED})
            for node, (other, point) in steps.items():
                jobs[(vc, node, side)] = (f"ripple_{node}_{side}_{vc:g}", stepped_deck(other, band, vc, point, run))
    logs = bench.run_many({name: deck for name, deck in jobs.values()})
    sensitivities, pushings = {}, {}
    for vc in vcs:
        runs = {node: tuple((read_stepped(logs[jobs[(vc, node, side)][0]], band, vc),
                             read_nodes(logs[jobs[(vc, node, side)][0]], vc)) for side in sides)
                for node in RIPPLE_NODES}
        sensitivities[vc] = node_sensitivities(runs)
        pushings[vc] = {}
        for supply in RIPPLE_SOURCES:
            paths = transfers[vc][supply]
            pushings[vc][supply] = tuple(
                ripple_pushing(sensitivities[vc], {node: pair[index] for node, pair in paths.items()})
                for index in (0, 1))
    return transfers, sensitivities, pushings


# PHASE NOISE AGAINST BASE BIAS

def coarse_codes(top=operating_codes.CODE_TOP, step=COARSE_STEP):
    """Base-bias codes from 0 in equal steps, with the top code always among them."""
    codes = list(range(0, top + 1, step))
    return codes if codes[-1] == top else codes + [top]


def best_code(curve, coarse, top=operating_codes.CODE_TOP):
    """Lowest code of a {code: dBc/Hz} curve, and its neighbours inside 0..top that the curve lacks.

    Returns (best, wanted); best is exact once wanted is empty. Of equal values the lower code wins,
    the one further from forward collector-base bias.
    """
    if not curve:
        raise measure.MeasureError("no phase noise against base-bias code")
    missing = [code for code in coarse if code not in curve]
    if missing:
        raise measure.MeasureError(f"no phase noise at base-bias codes {missing}")
    for code, value in curve.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
            raise measure.MeasureError(f"base-bias code {code!r} lies outside 0 to {top}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise measure.MeasureError(f"base-bias code {code}: phase noise {value!r}")
    best = min(curve, key=lambda code: (curve[code], code))
    wanted = [code for code in (best - 1, best + 1) if 0 <= code <= top and code not in curve]
    return best, wanted


def search_codes(run, coarse, top=operating_codes.CODE_TOP):
    """Best code from `run(codes)` -> {code: dBc/Hz}: the coarse codes, then the neighbours of the lowest
    until both are known. Returns (best, curve)."""
    curve = {}
    wanted = list(coarse)
    while wanted:
        found = run(wanted)
        if sorted(found) != sorted(wanted):
            raise measure.MeasureError(f"asked for base-bias codes {wanted}, the runs gave {sorted(found)}")
        curve.update(found)
        best, wanted = best_code(curve, coarse, top)
    return best, curve


def collector_base_peak(wave, start, stop):
    """Largest forward collector-base voltage of the pair over a window: base tp over collector cp, tn over cn."""
    for name in ("time", "v(tp)", "v(tn)", "v(cp)", "v(cn)"):
        if name not in wave:
            raise measure.MeasureError(f"the run wrote no {name}")
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 50:
        raise measure.MeasureError("too few samples to read the collector-base peak")
    return float(max(np.max(wave["v(tp)"][inside] - wave["v(cp)"][inside]),
                     np.max(wave["v(tn)"][inside] - wave["v(cn)"][inside])))


def noise_point(bench, band, code, it, run=PN_RUN):
    """Phase noise at PN_OFFSET, frequency, amplitude and collector-base peak of the loaded VCO at one
    base-bias code, from the ISF and frozen-point .noise estimate with the bias block's outputs held at
    their operating point at that code."""
    coded = noise.vco_bench(bench.folder / f"pn_vb{code}", bench.header, bench.netlist, bench.corner, bench.vdd,
                            bench.vddl, code, it, workers=2)
    coded.slots = bench.slots
    coded.nodes = dict(bench.nodes)
    held = hold_bias(coded, band)
    plain = coded.loaded_vco
    coded.loaded_vco = lambda number: hold_outputs(plain(number), held)
    result = noise.vco_noise(coded, band, PORT_VC, "vco", vb_code=code, it_code=it, **run)
    period = 1 / result.frequency
    warm_end = noise.node_plans(period, run["kicks"], run["spacing"])["tp"][0].time - noise.KICK_WIDTH
    wave = measure.read_wrdata(coded.folder / "vco_isf_tp" / "isf.dat")
    return dict(dbc=result.dbc_hz(PN_OFFSET), hz=result.frequency, amplitude=result.amplitude, vbase=held["vbase"],
                collector_base=collector_base_peak(wave, warm_end - AMPLITUDE_CYCLES * period, warm_end))


def noise_curve(bench, band):
    """Phase noise against base-bias code at the operating table's tail code, searched to the exact best code."""
    vb, it = operating_codes.at(bench.corner)
    points = {}

    def run(codes):
        with concurrent.futures.ThreadPoolExecutor(max_workers=bench.workers) as pool:
            jobs = {code: pool.submit(noise_point, bench, band, code, it) for code in codes}
            points.update({code: job.result() for code, job in jobs.items()})
        return {code: points[code]["dbc"] for code in codes}

    best, _ = search_codes(run, coarse_codes())
    costs = deckrun.run_costs(bench.folder)
    seconds = sum(core for name, (core, _) in costs.items() if name.startswith("pn_vb"))
    return dict(band=band, vb=vb, it=it, best=best, points=points, minutes=seconds / 60)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain", action="store_true",
                        help="local K_v over the locking range, reach and control port (vcogain)")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_VDDL", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            sys.exit(f"vco: {name} is not set; run through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    temp = os.environ["SIGNOFF_TEMP"]
    name = "vcogain" if args.gain else "vco"
    bench = VcoBench(Path(os.environ["SIGNOFF_DIR"]) / name, os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], corner, float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_VDDL"]), args.workers)
    bench.slots = threading.BoundedSemaphore(args.workers)
    clock = time.time()
    bench.bias_nodeset()
    held = hold_bias(bench)
    stop, first, last = RUN
    print(f"# transistor VCO with divq and pkdet loads at {corner}, {temp} C, vc forced; up to "
          f"{stop * 1e9:g} ns from a kick, rising crossings {first} to {last}, trap at 50 steps a cycle")
    print(f"# bias block held at its operating point: vbase {held['vbase']:.4f} V through {BASE_SOURCE} ohm, "
          f"itail {held['itail'] * 1e6:.1f} uA")

    # BAND ENDS
    if not args.gain:
        table, swings = tuning(bench, BANDS, list(WINDOW), held)
        for band in BANDS:
            low, high = table[band][WINDOW[0]], table[band][WINDOW[1]]
            print(f"# band {band:2d}: {low / 1e9:.4f} GHz at {WINDOW[0]} V, {high / 1e9:.4f} GHz at {WINDOW[1]} V, "
                  f"tank {swings[band][WINDOW[0]]:.3f} to {swings[band][WINDOW[1]]:.3f} V peak to peak")
        least, most = coverage(table)
        gaps = overlaps(table)
        worst = min(gaps, key=gaps.get)
        print(f"f_low_ghz = {least / 1e9:.4f}")
        print(f"f_high_ghz = {most / 1e9:.4f}")
        print(f"# smallest overlap between bands {worst} and {worst + 1}")
        print(f"overlap_min_mhz = {gaps[worst] / 1e6:.1f}")
        print(deckrun.cost_lines(clock))
        return

    # LOCAL GAIN OVER THE LOCKING RANGE
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    curve_job = {}

    def start_curve(ends, bands):
        curve_job["band"] = nearest_band(ends, bands)
        curve_job["future"] = pool.submit(noise_curve, bench, curve_job["band"])

    try:
        gain_rows(bench, held, start_curve, curve_job)
    finally:
        pool.shutdown(wait=False, cancel_futures=True)
    print(deckrun.cost_lines(clock))


def gain_rows(bench, held, start_curve, curve_job):
    table, bands, steps = gain_sweep(bench, held=held, on_bands=start_curve)
    print(f"# locking range: bands {bands} between {LOCK_LOW / 1e9:g} and {LOCK_HIGH / 1e9:g} GHz")
    for band, v1, v2, f1, f2, kv in steps:
        print(f"# band {band:2d} {v1:.1f}-{v2:.1f} V: {f1 / 1e9:.4f} to {f2 / 1e9:.4f} GHz, {kv / 1e6:.0f} MHz/V")
    least, most, span = gain_span(steps)
    print(f"kv_min_mhz_v = {least / 1e6:.1f}")
    print(f"kv_max_mhz_v = {most / 1e6:.1f}")
    print(f"kv_span = {span:.3f}")
    print(f"reach_steps = {reach(table, bands):.2f}")

    # CONTROL PORT
    band = nearest_band(table, bands)
    ports = port(bench, band, [WINDOW[0], PORT_VC, WINDOW[1]])
    for vc, (farad, ohm, pole) in sorted(ports.items()):
        print(f"# port at band {band}, vc {vc} V: {farad * 1e12:.3f} pF at 1 MHz, {ohm:.0f} ohm at 10 MHz, "
              f"C halves at {pole / 1e6:.0f} MHz")
    farad, ohm, _ = ports[PORT_VC]
    print(f"port_c_pf = {farad * 1e12:.3f}")
    print(f"port_r_ohm = {ohm:.0f}")
    print(f"port_pole_mhz = {min(pole for _, _, pole in ports.values()) / 1e6:.1f}")

    # PUSHING FROM VDD AND VDDL
    pushings = supply_pushing(bench, band)
    found, worst, (supply, vc) = worst_over_supplies(pushings, table, band)
    for name in PUSHED:
        for point in sorted(pushings[name]):
            text = ", ".join(f"{hz / 1e9:.5f} GHz at {volts:g} V" for volts, hz in sorted(pushings[name][point].items()))
            push, gain = found[name][point]
            print(f"# band {band}, vc {point} V, {name} moved, bias block in place: {text}; {push / 1e6:.1f} MHz/V "
                  f"against K_v {gain / 1e6:.0f} MHz/V")
    for name in PUSHED:
        push, gain = found[name][worst[name]]
        print(f"# largest share from {name} at vc {worst[name]} V")
        print(f"push_{name}_mhz_v = {push / 1e6:.1f}")
        print(f"push_{name}_kv_ratio = {abs(push) / gain:.3f}")
    push, gain = found[supply][vc]
    print(f"# largest share of both supplies from {supply} at vc {vc} V; the vddl run took "
          f"{core_minutes(bench, 'push_vddl_'):.2f} core-minutes")
    print(f"push_mhz_v = {push / 1e6:.1f}")
    print(f"push_kv_ratio = {abs(push) / gain:.3f}")

    # PUSHING AT 1 MHZ
    transfers, sensitivities, ripples = ripple_runs(bench, band, run=short_run(table[band]))
    shares = {}
    for point in RIPPLE_VCS:
        gain = local_gain(table, band, point)
        text = ", ".join(f"{node} {value / 1e6:.1f}" for node, value in sensitivities[point].items())
        print(f"# band {band}, vc {point} V, bias outputs held, one node stepped each way: {text} MHz/V")
        for name in RIPPLE_SOURCES:
            at_dc, at_ripple = ripples[point][name]
            text = ", ".join(f"{node} {abs(pair[1]):.3f} at {math.degrees(np.angle(pair[1])):+.0f} deg"
                             for node, pair in transfers[point][name].items())
            print(f"# band {band}, vc {point} V, {name} at {RIPPLE / 1e6:g} MHz: {text}; {abs(at_ripple) / 1e6:.1f} "
                  f"MHz/V against K_v {gain / 1e6:.0f} MHz/V; the same sum at 1 Hz {at_dc.real / 1e6:.1f} MHz/V, "
                  f"the DC runs' 50 mV step {found[name][point][0] / 1e6:.1f} MHz/V")
            shares[(name, point)] = (abs(at_ripple), gain)
    supply, vc = worst_share(shares)
    print(f"# an estimate from the AC transfer and the DC sensitivities, without the loop's suppression; largest "
          f"share at {RIPPLE / 1e6:g} MHz from {supply} at vc {vc} V; {core_minutes(bench, 'ripple_'):.2f} core-minutes")
    print(f"push_1mhz_mhz_v = {shares[(supply, vc)][0] / 1e6:.1f}")
    print(f"push_1mhz_kv_ratio = {shares[(supply, vc)][0] / shares[(supply, vc)][1]:.3f}")

    # PHASE NOISE AGAINST BASE BIAS
    if band != curve_job["band"]:
        raise measure.MeasureError(f"the noise runs took band {curve_job['band']} from the window's ends, "
                                   f"and the whole table puts band {band} nearest 16 GHz")
    curve = curve_job["future"].result()
    print(f"# phase noise at {PN_OFFSET / 1e6:g} MHz of the VCO's own devices (ISF and frozen-point .noise) at "
          f"band {band}, vc {PORT_VC} V, tail code {curve['it']}, bias block held at each code's operating point; "
          f"the table keeps vb {curve['vb']}")
    for code, point in sorted(curve["points"].items()):
        print(f"# vb {code:2d}: {point['dbc']:.2f} dBc/Hz, vbase {point['vbase']:.4f} V, {point['hz'] / 1e9:.4f} GHz, "
              f"{point['amplitude']:.3f} V differential peak, collector-base peak {point['collector_base']:+.3f} V")
    print(f"# {len(curve['points'])} codes in {curve['minutes']:.2f} core-minutes")
    print(f"pn_best_code = {curve['best']}")
    print(f"pn_best_offset = {curve['best'] - curve['vb']}")
    print(f"pn_best_dbc = {curve['points'][curve['best']]['dbc']:.2f}")


if __name__ == "__main__":
    main()
