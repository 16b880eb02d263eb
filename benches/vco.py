#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from lock import STEP, Bench  # noqa: E402
from model import measure  # noqa: E402

WINDOW = (0.4, 1.4)
LOCK_LOW, LOCK_HIGH = 15.6e9, 16.4e9
GAIN_STEP = 0.1
BANDS = tuple(range(16))
PORT_VC = 0.9
PUSH_STEP = 0.05                        # V of vdd between the two runs of the pushing
PLAUSIBLE = (5e9, 40e9)                 # anything outside is a failed start or a broken measurement

# A 10 mA, 10 ps kick puts the tank near its final swing, so the period can be read from the
# sixth rising zero crossing on. At fast, band 11, this reads within 3 MHz of a 3 ns run (20th to
# 45th crossing). The 4th to the 11th crossing read 18 MHz low at typ and moved local K_v by 5 %.
KICK = "ikick 0 tp pulse(0 10m 0 5p 5p 10p 1) ; start-up kick, near the final swing"
RUN = (1.5e-9, 6, 18)                   # stop, first and last rising crossing, down to 13 GHz
BASE_SOURCE = 10                        # ohm, vbase held at the bias block's operating point


def grid(low, high, step):
    """Control voltages from low to high in equal steps, rounded to the millivolt."""
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high, abs_tol=1e-9):
        raise measure.MeasureError(f"{low}..{high} V is not a whole number of {step} V steps")
    return [round(low + index * step, 3) for index in range(count + 1)]


# DECKS

class VcoBench(Bench):
    def at_supply(self, vdd, name):
        """The same bench with vdd moved, for the pushing: a copy of the header with its vdd replaced."""
        text = Path(self.header).read_text()
        lines = [line for line in text.splitlines() if re.match(r"\.param\s+vdd\s*=", line.strip(), re.IGNORECASE)]
        if len(lines) != 1:
            raise measure.MeasureError(f"{self.header}: no single .param vdd line to move")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(text.replace(lines[0], f".param vdd={vdd:g}"))
        return type(self)(folder, str(header), self.netlist, self.corner, vdd, self.vddl, self.workers)


def held_vco(bench, band, held):
    """loaded_vco with the bias block's outputs held at its operating point {"vbase": V, "itail": A, "vwell": V}.

    The bias block doubles the cost of each transient of the loaded VCO, which the benches'
    32 to 110 transients cannot afford.
    """
    lines = bench.loaded_vco(band).split("\n")
    bias = [index for index, line in enumerate(lines) if line.startswith("xbias ")]
    if len(bias) != 1:
        raise measure.MeasureError("loaded_vco holds no single bias instance to hold")
    lines[bias[0]] = (f"vbaseheld baseheld 0 {held['vbase']:.6f}\n"
                      f"rbaseheld baseheld vbase {BASE_SOURCE} ; the bias buffer's output\n"
                      f"iitailheld vdd itail {held['itail']:.6e} ; the tail DAC's pMOS output\n"
                      f"vwellheld wellheld 0 {held['vwell']:.6f}\n"
                      f"rwellheld wellheld vwell {BASE_SOURCE} ; the well reference's output")
    return "\n".join(lines)


def bias_deck(bench, band):
    """Operating point of the loaded VCO at vc 0.9 V, with the tail current read through a 0 V source."""
    text = bench.loaded_vco(band)
    marker = " vbase itail "
    vco_lines = [line for line in text.split("\n") if line.startswith("xvco ")]
    if len(vco_lines) != 1 or marker not in vco_lines[0]:
        raise measure.MeasureError("loaded_vco holds no single VCO instance fed from vbase and itail")
    text = text.replace(vco_lines[0], vco_lines[0].replace(marker, " vbase itailvco ") +
                        "\nvitail itail itailvco 0")
    body = f"""{text}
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
    try:
        vbase, itail, vwell = (float(field) for field in lines[0][1:])
    except ValueError:
        raise measure.MeasureError(f"unparsed bias line {' '.join(lines[0])!r}") from None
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
    """Frequency pushing in Hz/V from {vdd: hz} at exactly two supplies."""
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


def gain_sweep(bench, low=LOCK_LOW, high=LOCK_HIGH, held=None, start=(6, 7, 8)):
    """Local K_v in 0.1 V steps over the locking range of the bench's corner.

    The window's ends are run from the `start` bands outwards until the locking bands and their
    neighbours are known, then the points between that the locking range needs. Returns the tuning
    table, the locking bands and the steps as gain_steps gives them. With `held` (from hold_bias)
    the bias block's outputs are held at its operating point.
    """
    table = {}
    remaining = list(start)
    while remaining:
        ends, _ = tuning(bench, remaining, list(WINDOW), held)
        table.update({band: dict(points) for band, points in ends.items()})
        remaining = probe_order(table, table, low, high)
    bands = locking_bands(table, low, high)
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


def supply_pushing(bench, band, vcs=(WINDOW[0], PORT_VC, WINDOW[1])):
    """{vc: {vdd: hz}} of the loaded VCO with its bias block in place at the corner's vdd and a step away.

    The bias block is not held here, because its outputs are among the paths from vdd into the tank.
    """
    supplies = [bench.vdd, supply_step(bench.vdd)]
    benches = {supply: bench if supply == bench.vdd else bench.at_supply(supply, f"supply_{supply:g}")
               for supply in supplies}
    for other in benches.values():
        other.nodes = dict(bench.nodes)
    jobs = {f"push_{supply:g}": tuning_deck(other, band, list(vcs)) for supply, other in benches.items()}
    logs = bench.run_many(jobs)
    found = {vc: {} for vc in vcs}
    for supply in supplies:
        for vc, (hz, _) in read_tuning(logs[f"push_{supply:g}"], band, list(vcs)).items():
            found[vc][supply] = hz
    return found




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
    table, bands, steps = gain_sweep(bench, held=held)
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

    # PUSHING FROM VDD
    supplies = supply_pushing(bench, band)
    found, worst = worst_pushing(supplies, table, band)
    for vc in sorted(supplies):
        text = ", ".join(f"{hz / 1e9:.5f} GHz at {supply:g} V" for supply, hz in sorted(supplies[vc].items()))
        push, gain = found[vc]
        print(f"# band {band}, vc {vc} V, bias block in place: {text}; {push / 1e6:.1f} MHz/V against "
              f"K_v {gain / 1e6:.0f} MHz/V")
    push, gain = found[worst]
    print(f"# largest share at vc {worst} V")
    print(f"push_mhz_v = {push / 1e6:.1f}")
    print(f"push_kv_ratio = {abs(push) / gain:.3f}")
    print(deckrun.cost_lines(clock))


if __name__ == "__main__":
    main()
