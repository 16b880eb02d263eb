import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import codes as operating_codes
from model import measure

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
LABEL = "estimate from the impulse sensitivity function and .noise (ngspice has no periodic noise analysis)"

# ISF RUN
JITTER_STEPS = 200                      # trap steps a cycle in every run that feeds the jitter
FREQUENCY_STEPS = 50                    # and in every run that reads a frequency
STEPS_PER_CYCLE = JITTER_STEPS
WARM_CYCLES = 20                        # tank and bias settle before the first kick
SETTLE_CYCLES = 5                       # amplitude and AM-to-PM transient after a kick
KICK_CHARGE = 10e-15                    # about 0.03 rad, inside the linear range and well above the solver's phase noise
KICK_WIDTH = 4e-12                      # triangle at the base, a fifteenth of a cycle
BIAS_POINTS = 32                        # frozen points of the cycle for .noise, the crossings among them
ISF_ORDER = 3                           # harmonics kept in the fitted ISF
GAIN_SCALE = 1e12                       # rad/C carried as volts, so the weighted node stays near 1 V

# JITTER BAND
F_LOW = 1e4
F_HIGH = 1e8
OFFSET = 1e6                            # offset of the table's phase noise


class NoiseError(measure.MeasureError):
    """An ngspice noise or ISF run whose output cannot be read."""


# ISF EXTRACTION

@dataclass
class Kick:
    time: float                         # centre of the charge pulse, s
    charge: float                       # C into the node
    node: str


@dataclass
class KickResult:
    node: str
    phase: float                        # cycles after the rising zero crossing of tp - tn
    sensitivity: float                  # phase advance per charge, rad/C


def isf_from_crossings(crossings, kicks, width=KICK_WIDTH, settle=SETTLE_CYCLES, degree=6):
    """Phase step of every kick, from one least-squares fit to all the rising crossings.

    The crossing times are a smooth trend in the cycle index, which absorbs the slow drift of the
    oscillator as its bias settles, plus one step for every kick before them. The first `settle`
    crossings after each kick still hold its amplitude transient and are left out.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = sorted(kicks, key=lambda kick: kick.time)
    if crossings.ndim != 1 or crossings.size < degree + 2 * len(kicks) + 4:
        raise NoiseError("too few zero crossings for an ISF")
    periods = np.diff(crossings)
    typical = float(np.median(periods))
    if typical <= 0 or np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise NoiseError("irregular zero crossings: the oscillator stopped or a crossing was missed")
    if not kicks or kicks[0].time < crossings[0] or kicks[-1].time > crossings[-1]:
        raise NoiseError("every kick must lie between the first and last crossing")
    if any(kick.charge == 0 for kick in kicks):
        raise NoiseError("a kick of zero charge has no sensitivity")

    index = np.arange(crossings.size)
    first_after = [int(np.searchsorted(crossings, kick.time + width / 2)) for kick in kicks]
    used = np.ones(crossings.size, dtype=bool)
    for kick, after in zip(kicks, first_after):
        used[(crossings > kick.time - width / 2) & (index < after + settle)
             & (crossings < kick.time + (settle + 1) * typical)] = False
    steps = np.column_stack([(index >= after).astype(float) for after in first_after])
    for column, after in enumerate(first_after):
        seen = used & (index >= after)
        if column + 1 < len(first_after):
            seen &= index < first_after[column + 1]
        if np.count_nonzero(seen) < 2:
            raise NoiseError(f"kick at {kicks[column].time:.4e} s: too few clean crossings after it")
    scaled = (index - index.mean()) / max(np.ptp(index), 1)
    trend = np.column_stack([scaled ** power for power in range(degree + 1)])
    design = np.column_stack([trend, steps])[used]
    solution = np.linalg.lstsq(design, crossings[used] - crossings[0], rcond=None)[0]
    shifts = solution[degree + 1:]

    # Phase and period come from the fitted crossings, because the crossing nearest a kick may be
    # moved by the pulse itself.
    slope = np.polynomial.polynomial.polyder(solution[:degree + 1]) / max(np.ptp(index), 1)
    results = []
    for number, (kick, shift) in enumerate(zip(kicks, shifts)):
        last = int(np.searchsorted(crossings, kick.time)) - 1
        if last < 0:
            raise NoiseError("a kick before the first crossing")
        position = scaled[last]
        fitted = crossings[0] + np.polynomial.polynomial.polyval(position, solution[:degree + 1]) \
            + float(np.sum(shifts[:number]))
        period = float(np.polynomial.polynomial.polyval(position, slope))
        phase = (kick.time - fitted) / period
        results.append(KickResult(kick.node, float(phase % 1.0),
                                  float(-2 * math.pi * shift / period / kick.charge)))
    return results


def fit_isf(phases, values, order=ISF_ORDER):
    """Fourier series of the ISF by least squares: [c0, a1, b1, ..., a_order, b_order]."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * order + 3:
        raise NoiseError(f"{phases.size} kicks cannot fit {order} harmonics")
    return np.linalg.lstsq(_fourier_basis(phases, order), values, rcond=None)[0]


def _fourier_basis(phases, order):
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(2 * math.pi * harmonic * phases), np.sin(2 * math.pi * harmonic * phases)]
    return np.column_stack(columns)


def isf_value(series, phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    order = (len(series) - 1) // 2
    return _fourier_basis(phases, order) @ np.asarray(series)


# SPECTRA AND INTEGRATION

def integrate_power_law(freqs, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high, read as a power law between grid points."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or freqs.size < 2:
        raise NoiseError("frequency and density must be equal arrays of two points or more")
    if np.any(np.diff(freqs) <= 0) or freqs[0] > low or freqs[-1] < high:
        raise NoiseError(f"the grid {freqs[0]:.3g}..{freqs[-1]:.3g} Hz must rise and cover {low:g}..{high:g} Hz")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("a density is not finite and positive")
    inside = (freqs > low) & (freqs < high)
    grid = np.concatenate([[low], freqs[inside], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(freqs, ssb_dbc, carrier, low=F_LOW, high=F_HIGH):
    """Rms jitter from single-sideband phase noise L(f) in dBc/Hz of a carrier in Hz."""
    if carrier <= 0:
        raise NoiseError("the carrier must be positive")
    density = 2 * 10 ** (np.asarray(ssb_dbc, dtype=float) / 10)
    return math.sqrt(integrate_power_law(freqs, density, low, high)) / (2 * math.pi * carrier)


def dbc(phase_density):
    """L(f) in dBc/Hz from the one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# NGSPICE OUTPUT

def printed_values(log, name):
    """Every `name = value` line that ngspice printed, in order."""
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    for line in log.splitlines():
        hit = pattern.match(line)
        if hit:
            try:
                values.append(float(hit.group(1)))
            except ValueError:
                raise NoiseError(f"unparsed value in {line.strip()!r}") from None
    return values


def run_seconds(log):
    """Analysis time of a single-threaded ngspice run, as `rusage time` prints it."""
    return float(expect_values(log, "Total analysis time (seconds)", 1)[0])


def expect_values(log, name, count):
    values = printed_values(log, name)
    if len(values) != count:
        raise NoiseError(f"ngspice printed {len(values)} values of {name}, {count} expected")
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"a value of {name} is not finite")
    return np.array(values)


# VCO DECKS

def _bench_module():
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import lock
    return lock


def _codes(corner, vb_code, it_code):
    """The base-bias and tail codes given, or the corner's operating codes where none is given."""
    vb, it = operating_codes.at(corner)
    return (vb if vb_code is None else vb_code, it if it_code is None else it_code)


def vco_bench(folder, header, netlist, corner, vdd, vddl, vb_code=None, it_code=None, workers=1):
    """The lock bench's loaded VCO at other base-bias and tail codes (by default the corner's operating codes)."""
    lock = _bench_module()
    vb_code, it_code = _codes(corner, vb_code, it_code)
    import vco

    class CodedBench(vco.VcoBench):
        def codes(self, band):
            text, pins = super().codes(band)
            for name, value in (("vb", vb_code), ("it", it_code)):
                for index, bit in zip(reversed(range(4)), lock.bits(value, 4)):
                    pins[f"{name}{index}"] = "high" if bit else "low"
            return text, pins

    return CodedBench(folder, header, netlist, corner, vdd, vddl, workers)


def node_plans(period, count, spacing):
    """Kicks for one run a node, `spacing` cycles apart: tp at phases k / (count / 2) of the cycle, cp half a
    slot later, so the two nodes' phases interleave over the cycle."""
    per_node = count // 2
    plans = {}
    for offset, node in ((0.0, "tp"), (0.5, "cp")):
        plans[node] = [Kick((WARM_CYCLES + slot * spacing + (slot + offset) / per_node) * period, KICK_CHARGE, node)
                       for slot in range(per_node)]
    return plans


def _pulse_source(name, node, kicks):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points.append(f"{kick.time - KICK_WIDTH / 2:.6e} 0 {kick.time:.6e} {peak:.6g} "
                      f"{kick.time + KICK_WIDTH / 2:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})"


def period_deck(bench, band, vc, period, steps=FREQUENCY_STEPS):
    """40 cycles of the loaded VCO; the period is read over cycles 20 to 36.

    The pushing is the difference of two such runs, so their common error from the coarse step cancels.
    """
    lock = _bench_module()
    stop = 40 * period
    body = f"""{bench.loaded_vco(band)}
vcontrol vc 0 {vc}
{lock.KICK}
.options method=trap
.tran {period / steps:.4e} {stop:.4e} 0 {period / steps:.4e}
.control
run
meas tran t1 when v(tp)=v(tn) rise=20
meas tran t2 when v(tp)=v(tn) rise=36
let period = (t2 - t1) / 16
print period
rusage time
.endc"""
    return bench.deck(f"vco period at band {band}, vc {vc}", body)


WELL_STEP = 0.02                        # V added to the VCO's vwell pin for the pushing from the well reference


def with_well_step(deck, volts=WELL_STEP):
    """A deck whose VCO takes vwell through a series source of `volts` from the bias block's output."""
    lines = deck.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xvco"]]
    if len(found) != 1:
        raise NoiseError("the deck holds no single VCO instance")
    fields = lines[found[0]].split(" ; ")[0].split()
    if len(fields) != 18 or fields[11] != "vwell":
        raise NoiseError(f"unexpected VCO instance {lines[found[0]]!r}")
    fields[11] = "vwellvco"
    lines[found[0]] = " ".join(fields) + f"\nvwellstep vwellvco vwell dc {volts:g}"
    return "\n".join(lines)


def well_pushing(bench, band, vc, frequency, name, volts=WELL_STEP):
    """Hz/V of the VCO's frequency against its vwell pin, from a period run with the pin moved."""
    log = bench.run_one(with_well_step(period_deck(bench, band, vc, 1 / frequency), volts), name)
    moved = 1 / expect_values(log, "period", 1)[0]
    return (moved - frequency) / volts, run_seconds(log)


def isf_deck(bench, band, vc, kicks, stop, period, steps=STEPS_PER_CYCLE):
    lock = _bench_module()
    step = period / steps
    sources = [_pulse_source(f"ikick{node}", node, [kick for kick in kicks if kick.node == node])
               for node in ("tp", "cp")]
    body = f"""{bench.loaded_vco(band)}
vcontrol vc 0 {vc}
{lock.KICK}
{chr(10).join(sources)}
.options method=trap
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.dat v(tp) v(tn) v(cp) v(cn) v(vbase) v(xvco.xcore.tail)
rusage time
.endc"""
    return bench.deck(f"vco isf kicks at band {band}, vc {vc}", body)


def frozen_deck(bench, band, vc, points, frequency):
    """.noise of the VCO held at each frozen point of the cycle, weighted by the ISF of every node.

    tp, tn, cp, cn and vbase are held by sources. The coil and choke are a few ohms at DC, so any
    node left free would carry amperes between a held node and the bias. The output is
    the sum of the currents into the held tank nodes times their ISF, in units of GAIN_SCALE rad/s.
    """
    lines = [bench.loaded_vco(band), f"vcontrol vc 0 dc {vc} ac 1"]
    first = points[0]
    for node in ("tp", "tn", "cp", "cn", "vbase"):
        lines.append(f"vhold{node} {node}h 0 dc {first['v'][node]:.6f}")
        lines.append(f"vsense{node} {node} {node}h 0")
    for node in ("tp", "tn", "cp", "cn"):
        lines.append(f"vgain{node} gain{node} 0 dc {first['h'][node] / GAIN_SCALE:.6e}")
    lines.append("bweighted weighted 0 v = " + " + ".join(
        f"v(gain{node}) * i(vsense{node})" for node in ("tp", "tn", "cp", "cn")))
    control = [".control"]
    for number, point in enumerate(points):
        for node in ("tp", "tn", "cp", "cn", "vbase"):
            control.append(f"alter vhold{node} dc = {point['v'][node]:.6f}")
        for node in ("tp", "tn", "cp", "cn"):
            control.append(f"alter vgain{node} dc = {point['h'][node] / GAIN_SCALE:.6e}")
        control.append(f"noise v(weighted) vcontrol lin 1 {frequency:.6e} {frequency:.6e}")
        control.append("print onoise_spectrum")
    control += ["rusage time", ".endc"]
    body = "\n".join(lines) + "\n" + "\n".join(control)
    return bench.deck(f"vco frozen-point noise at band {band}, vc {vc}", body)


# VCO PHASE NOISE

@dataclass
class VcoNoise:
    band: int
    vc: float
    vb_code: int
    it_code: int
    frequency: float                    # Hz
    amplitude: float                    # differential peak of tp - tn, V
    kicks: list = field(default_factory=list)
    series: dict = field(default_factory=dict)
    weighted_density: float = 0.0       # cycle mean of the ISF-weighted noise, (rad/s)^2/Hz
    seconds: float = 0.0
    tail_volts: float = 0.3             # mean of the pair's common emitter node

    def phase_density(self, offset):
        """One-sided phase density of the free-running VCO in rad^2/Hz, white sources only."""
        return self.weighted_density / (2 * math.pi * np.asarray(offset, dtype=float)) ** 2

    def dbc_hz(self, offset=OFFSET):
        return float(dbc(self.phase_density(offset)))


def cycle_points(wave, before, count=BIAS_POINTS):
    """Node voltages at `count` evenly spaced phases of the last full cycle ending before `before`.

    The phases start at the rising zero crossing of tp - tn, so an even count holds both crossings,
    where the pair is balanced and the ISF is largest.
    """
    if count < 2 or count % 2:
        raise NoiseError(f"{count} frozen points do not hold both zero crossings")
    rising = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
    rising = rising[rising < before]
    if rising.size < 2:
        raise NoiseError("no full cycle before the first kick")
    start, stop = rising[-2], rising[-1]
    points = []
    for number in range(count):
        phase = number / count
        moment = start + phase * (stop - start)
        volts = {node: float(np.interp(moment, wave["time"], wave[f"v({node})"]))
                 for node in ("tp", "tn", "cp", "cn", "vbase")}
        points.append(dict(phase=phase, v=volts))
    return points


def differential_amplitude(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 50:
        raise NoiseError("too few samples to read the tank amplitude")
    swing = wave["v(tp)"][inside] - wave["v(tn)"][inside]
    return float((np.max(swing) - np.min(swing)) / 2)


def vco_noise(bench, band, vc, name, kicks=24, spacing=10, steps=STEPS_PER_CYCLE, bias_points=BIAS_POINTS,
              vb_code=None, it_code=None, period_guess=1 / 16e9):
    """ISF and frozen-point .noise of the loaded VCO at one band, control voltage and code set."""
    vb_code, it_code = _codes(bench.corner, vb_code, it_code)
    log = bench.run_one(period_deck(bench, band, vc, period_guess), f"{name}_period")
    seconds = run_seconds(log)
    period = expect_values(log, "period", 1)[0]
    if not 0.5 * period_guess < period < 2 * period_guess:
        raise NoiseError(f"{name}: period {period:.4e} s is not an oscillation near {1 / period_guess:.3g} Hz")

    # The kicks into tp and into cp run as two decks side by side, which halves the longest run of the
    # estimate; both decks are the same up to their first kick, so their phases agree.
    plans = node_plans(period, kicks, spacing)
    decks = {f"{name}_isf_{node}": isf_deck(bench, band, vc, plan, plan[-1].time + (spacing + 1) * period, period,
                                            steps) for node, plan in plans.items()}
    logs = bench.run_many(decks)
    seconds += sum(run_seconds(log) for log in logs.values())
    results = []
    for node, plan in plans.items():
        wave = measure.read_wrdata(bench.folder / f"{name}_isf_{node}/isf.dat")
        rising = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
        rising = rising[rising > (WARM_CYCLES - 8) * period]
        results += isf_from_crossings(rising, plan)
    wave = measure.read_wrdata(bench.folder / f"{name}_isf_tp/isf.dat")
    plan = plans["tp"]
    series = {}
    for node in ("tp", "cp"):
        mine = [result for result in results if result.node == node]
        order = min(ISF_ORDER, (len(mine) - 3) // 2)
        series[node] = fit_isf([r.phase for r in mine], [r.sensitivity for r in mine], order)

    warm_end = plan[0].time - KICK_WIDTH
    points = cycle_points(wave, warm_end, bias_points)
    for point in points:
        phase = point["phase"]
        point["h"] = {"tp": float(isf_value(series["tp"], phase)[0]),
                      "tn": float(isf_value(series["tp"], phase + 0.5)[0]),
                      "cp": float(isf_value(series["cp"], phase)[0]),
                      "cn": float(isf_value(series["cp"], phase + 0.5)[0])}
    frequency = 1 / period
    log = bench.run_one(frozen_deck(bench, band, vc, points, frequency), f"{name}_noise")
    seconds += run_seconds(log)
    density = expect_values(log, "onoise_spectrum", len(points)) ** 2 * GAIN_SCALE ** 2

    result = VcoNoise(band, vc, vb_code, it_code, frequency,
                      differential_amplitude(wave, warm_end - 8 * period, warm_end),
                      results, series, float(np.mean(density)))
    inside = (wave["time"] >= warm_end - 8 * period) & (wave["time"] <= warm_end)
    result.tail_volts = float(np.mean(wave["v(xvco.xcore.tail)"][inside]))
    result.seconds = seconds
    return result


# BLOCK NOISE DECKS
# Each block is held at the point of its cycle where its output crosses: the balanced or self-biased
# operating point of the input stage. A short transient with the same loads gives the slope or
# amplitude there. The sources that stand for the previous stage carry no noise of their own.

NOISE_SWEEP = "dec 10 1e3 1e11"


def _noise_control(output, source, name, extra=""):
    return f""".control
set wr_singlescale
set wr_vecnames
op
{extra}
noise {output} {source} {NOISE_SWEEP}
setplot previous
wrdata {name}.dat onoise_spectrum
rusage time
.endc"""


def refbuf_decks(bench, f_ref, swing):
    """Reference buffer with the PFD and logic divider as loads, driven by a sine from 50 ohm."""
    loads = """xrefbuf vddl 0 refin ref refbuf
xpfd vddl 0 ref 0 up upb dn dnb 0 outwin pfd
xlogicdiv vddl 0 ref clk_logic tspc_div8
cwref ref 0 8f ; estimate, as in pll"""
    period = 1 / f_ref
    transient = f"""vrefsrc refsrc 0 dc 0 sin(0 {swing / 2} {f_ref})
rrefsrc refsrc refin 50 noisy=0
{loads}
.options method=trap
.tran {period / JITTER_STEPS:.4e} {6 * period:.4e} 0 {period / JITTER_STEPS:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata refbuf_tran.dat v(xrefbuf.mid)
rusage time
.endc"""
    noise_body = f"""vrefsrc refsrc 0 dc 0 ac 1
rrefsrc refsrc refin 50 noisy=0
{loads}
{_noise_control("v(xrefbuf.mid)", "vrefsrc", "refbuf_noise")}"""
    return (bench.deck("reference buffer slope", transient),
            bench.deck("reference buffer noise at its trip point", noise_body))


def cml2cmos_decks(bench, frequency, swing, common):
    """Feedback converter driven like the divide-by-2's output, with the TSPC divider as its load."""
    loads = """rsrcp drvp inp 440 noisy=0 ; the divider's load resistor
rsrcn drvn inn 440 noisy=0 ; the divider's load resistor
xcml vdd vddl 0 inp inn fbck cml2cmos
xfbdiv vddl 0 fbck fb tspc_div8"""
    period = 1 / frequency
    transient = f"""vdrvp drvp 0 dc {common} sin({common} {swing / 2} {frequency})
vdrvn drvn 0 dc {common} sin({common} {-swing / 2} {frequency})
{loads}
.options method=trap
.tran {period / 200:.4e} {12 * period:.4e} 0 {period / 200:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata cml_tran.dat v(xcml.xp)
rusage time
.endc"""
    noise_body = f"""vdrvp drvp 0 dc {common} ac 0.5
vdrvn drvn 0 dc {common} ac 0.5 180
{loads}
{_noise_control("v(xcml.xp)", "vdrvp", "cml_noise")}"""
    return (bench.deck("feedback converter slope", transient),
            bench.deck("feedback converter noise at its trip point", noise_body))


def lanebuf_decks(bench, frequency, swing, common):
    """Lane buffer with its lane loads, driven like the quadrature divider's output."""
    lanes = bench.lane_loads()
    loads = f"""rsrcp drvp inp 200 noisy=0 ; the quadrature divider's load, estimate
rsrcn drvn inn 200 noisy=0
xlane vdd 0 inp inn lip lin lanebuf
{lanes}"""
    period = 1 / frequency
    transient = f"""vdrvp drvp 0 dc {common} sin({common} {swing / 2} {frequency})
vdrvn drvn 0 dc {common} sin({common} {-swing / 2} {frequency})
{loads}
.options method=trap
.tran {period / 200:.4e} {12 * period:.4e} 0 {period / 200:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane_tran.dat v(lip) v(lin)
rusage time
.endc"""
    noise_body = f"""vdrvp drvp 0 dc {common} ac 0.5
vdrvn drvn 0 dc {common} ac 0.5 180
{loads}
{_noise_control("v(lip,lin)", "vdrvp", "lane_noise")}"""
    return (bench.deck("lane buffer amplitude", transient),
            bench.deck("lane buffer noise at its crossing", noise_body))


def pump_deck(bench, volts):
    """Both pumps on, as at zero phase error, with vc and vi held; noise current into each."""
    codes, pins = bench.codes(0)
    bias_pins = " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0)) + " " + " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
    body = f"""{codes}
xbias vdd 0 vddl high {bias_pins} high vbase itail iref vpre vwell bias
xitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u ; stands for the VCO's tail mirror input
rvbase vbase 0 64k noisy=0 ; estimate of the VCO's base load
vup up 0 {{vddl}}
vupb upb 0 0
vdn dn 0 {{vddl}}
vdnb dnb 0 0
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vcs vis cp
vsensevc vcs vch 0
vholdvc vch 0 dc {volts} ac 1
vsensevi vis vih 0
vholdvi vih 0 dc {volts}
bpvc pvc 0 v = i(vsensevc)
bpvi pvi 0 v = i(vsensevi)
{bench.nodeset()}
.control
set wr_singlescale
set wr_vecnames
op
noise v(pvc) vholdvc {NOISE_SWEEP}
setplot previous
wrdata pump_vc_noise.dat onoise_spectrum
noise v(pvi) vholdvc {NOISE_SWEEP}
setplot previous
wrdata pump_vi_noise.dat onoise_spectrum
rusage time
.endc"""
    return bench.deck("pump noise with up and dn on", body)


def bias_deck(bench, tail_volts, spectra=True):
    """Bias block with the VCO's tail mirror: vbase voltage noise and tail current noise."""
    codes, pins = bench.codes(0)
    bias_pins = " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0)) + " " + " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
    spectra_lines = f"""noise v(vbase) vholdtail {NOISE_SWEEP}
setplot previous
wrdata bias_vbase_noise.dat onoise_spectrum
noise v(ptail) vholdtail {NOISE_SWEEP}
setplot previous
wrdata bias_tail_noise.dat onoise_spectrum
noise v(vwell) vholdtail {NOISE_SWEEP}
setplot previous
wrdata bias_vwell_noise.dat onoise_spectrum""" if spectra else ""
    body = f"""{codes}
xbias vdd 0 vddl high {bias_pins} high vbase itail iref vpre vwell bias
xmd itail itail 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; as in vco_core
xrtf1 itail filter1 0 rhigh w=0.5u l=36u ; as in vco_core
xrtf2 filter1 filter2 0 rhigh w=0.5u l=36u ; as in vco_core
xrtf3 filter2 filter3 0 rhigh w=0.5u l=36u ; as in vco_core
xrtf4 filter3 filter4 0 rhigh w=0.5u l=36u ; as in vco_core
xrtf5 filter4 tailgate 0 rhigh w=0.5u l=36u ; as in vco_core
xctf tailgate 0 cap_cmim w=90u l=90u ; as in vco_core
xmb itail 0 tailgate 0 sg13_lv_nmos w=10u l=0.13u ng=2 ; vco_core's bypass, open while quiet is high
xmt tail tailgate 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=48 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; as in vco_core
xladder vwell 0 0 rppd w=0.5u l=78.2u ; the VCO's varactor ladder
xladderc vwell 0 cap_cmim w=45u l=45u ; its five decoupling caps
vsensetail tailh tail 0
vholdtail tailh 0 dc {tail_volts:.4f} ac 1
btail ptail 0 v = i(vsensetail)
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input
rvbase vbase 0 64k noisy=0 ; estimate of the VCO's base load
{bench.nodeset()}
.control
set wr_singlescale
set wr_vecnames
op
let vbase_volts = v(vbase)
let tail_amps = i(vsensetail)
print vbase_volts tail_amps
{spectra_lines}
rusage time
.endc"""
    return bench.deck("bias noise at vbase and the VCO tail", body)


def read_spectrum(path, column="onoise_spectrum"):
    wave = measure.read_wrdata(path)
    if "frequency" not in wave or column not in wave:
        raise NoiseError(f"{path}: no {column} against frequency")
    freqs, density = wave["frequency"], wave[column] ** 2
    if freqs.size < 20 or np.any(density <= 0):
        raise NoiseError(f"{path}: too few points or a density that is not positive")
    return freqs, density


def edge_slope(wave, node, level=None):
    """Mean magnitude of the slope where a node crosses its mean (or `level`), V/s, both edges."""
    time, value = wave["time"], wave[node]
    settled = time > time[-1] / 3
    level = float(np.mean(value[settled])) if level is None else level
    slopes = []
    for edge in ("rise", "fall"):
        for moment in measure.crossings(time[settled], value[settled], level, edge):
            index = np.searchsorted(time, moment)
            slopes.append(abs((value[index] - value[index - 1]) / (time[index] - time[index - 1])))
    if len(slopes) < 4:
        raise NoiseError(f"{node} crossed its mean fewer than four times")
    return float(np.mean(slopes))


def sampled_jitter_density(freqs, volts_density, slope, rate, grid):
    """One-sided PSD (s^2/Hz) of edge times sampled once a period of 1/rate, on `grid` below rate/2.

    The voltage noise of the node, divided by the slope, is the edge's timing noise. What lies above
    rate/2 aliases into the band, white to a good approximation.
    """
    timing = volts_density / slope ** 2
    above = integrate_power_law(freqs, timing, rate / 2, freqs[-1])
    inband = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(timing)))
    return inband + 2 * above / rate


# EDGE PATHS OF THE CMOS BLOCKS
# Each channel-connected group on the edge's path is frozen where its output crosses, with its inputs
# held at their values in the run and its output held at mid-supply. Its noise current i_n over the delay
# tau from its cause moves the crossing by i_n tau / I, where I is the held current. TSPC nodes that fall
# with nothing pulling them up have no trip point, so a sweep to one, as for the reference buffer, cannot
# be used.

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUPPLIES = ("0", "vdd", "vddl", "vss", "vddb")
EDGE_WINDOW = 300e-12                   # an input that crossed longer ago did not cause the edge
LEAST_EDGE_CURRENT = 1e-6               # a group at its crossing that drives less is not making the edge
LEAST_CAPACITANCE = 0.5e-15             # frozen current over the run's slope, outside which the two disagree
MOST_CAPACITANCE = 1e-12


@dataclass
class Stage:
    node: str
    time: float
    edge: str
    cause: str
    delay: float                        # from the cause's crossing to the node's, s
    held: dict                          # every input of the group at the node's crossing, V
    slope: float                        # V/s at the crossing
    outputs: dict = field(default_factory=dict)     # a differential output's legs at the crossing, V


def _subckt_lines(subckt, library=None):
    if library is None and subckt.startswith("sg13g2_"):
        _bench_module()
        import deckrun
        library = deckrun.STDCELL
    path = Path(library) if library else ROOT / "spice" / f"{subckt}.sp"
    if not path.is_file():
        raise NoiseError(f"no file {path} for {subckt}")
    lines, names = [], None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        fields = line.lower().split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == subckt:
            names = fields[2:]
            continue
        if names is not None and fields[0].startswith(".ends"):
            return names, lines
        if names is not None:
            lines.append(fields)
    raise NoiseError(f"no subcircuit {subckt} in {path}")


def transistors(subckt, instance, ports, library=None):
    """Every transistor of a subcircuit and the kit cells in it, named as in a deck holding it as `instance`.

    `ports` maps the subcircuit's port names to the deck's nodes. Each transistor is
    (name, drain, gate, source). The subcircuit is read from `library`, or else from its own file in
    spice/ or the kit's cell library.
    """
    names, lines = _subckt_lines(subckt, library)
    ports = {key.lower(): value.lower() for key, value in ports.items()}
    if set(ports) != set(names):
        raise NoiseError(f"{subckt} has ports {names}, the deck gives {sorted(ports)}")

    def node(local):
        return ports[local] if local in ports else f"{instance}.{local}"

    devices = []
    for fields in lines:
        words = [word for word in fields[1:] if "=" not in word]
        model, pins = words[-1], [node(pin) for pin in words[:-1]]
        name = f"{instance}.{fields[0]}"
        if model in MOS_MODELS:
            if len(pins) != 4:
                raise NoiseError(f"{name}: a transistor needs four nodes")
            devices.append((name, pins[0], pins[1], pins[2]))
        elif model.startswith("sg13g2_"):
            cell_names, _ = _subckt_lines(model)
            if len(pins) != len(cell_names):
                raise NoiseError(f"{name}: {len(pins)} nodes for the {len(cell_names)} pins of {model}")
            devices += transistors(model, name, dict(zip(cell_names, pins)))
        else:
            raise NoiseError(f"{name}: no edge model for {model}")
    return devices


def cell(name, model, pins):
    """A kit cell placed in the deck itself, with its pins in the kit's order."""
    cell_names, _ = _subckt_lines(model)
    return transistors(model, name, dict(zip(cell_names, pins)))


def channel_group(devices, node):
    """Transistors joined to `node` through their channels, the group's nodes and its inputs."""
    if node in SUPPLIES:
        raise NoiseError("a supply has no driving group")
    nodes, members = {node}, []
    growing = True
    while growing:
        growing = False
        for device in devices:
            if device not in members and nodes & {device[1], device[3]}:
                members.append(device)
                nodes |= {pin for pin in (device[1], device[3]) if pin not in SUPPLIES}
                growing = True
    if not members:
        raise NoiseError(f"nothing drives {node}")
    inputs = sorted({device[2] for device in members} - nodes - set(SUPPLIES))
    return members, nodes, inputs


def node_slope(wave, node, moment):
    time, value = wave["time"], wave[f"v({node})"]
    index = int(np.searchsorted(time, moment))
    if not 0 < index < time.size:
        raise NoiseError(f"{node}: its edge lies outside the run")
    return abs(float((value[index] - value[index - 1]) / (time[index] - time[index - 1])))


def edge_path(wave, devices, node, moment, stops, level, window=EDGE_WINDOW):
    """Groups on the way of the edge of `node` at `moment`, back to the first node in `stops`.

    Each group's cause is the input that crossed `level` last before the group's own crossing.
    """
    stages = []
    while True:
        if len(stages) > 40:
            raise NoiseError(f"the edge path from {stages[0].node} never reached {sorted(stops)}")
        _, _, inputs = channel_group(devices, node)
        latest = None
        for pin in inputs:
            if f"v({pin})" not in wave:
                raise NoiseError(f"the run did not write {pin}")
            for edge in ("rise", "fall"):
                for when in measure.crossings(wave["time"], wave[f"v({pin})"], level, edge):
                    if moment - window < when < moment and (latest is None or when > latest[1]):
                        latest = (pin, float(when))
        if latest is None:
            raise NoiseError(f"no input of {node} crossed within {window * 1e12:.0f} ps before its edge")
        value = wave[f"v({node})"]
        index = int(np.searchsorted(wave["time"], moment))
        edge = "rise" if value[min(index, value.size - 1)] > value[max(index - 1, 0)] else "fall"
        held = {pin: float(np.interp(moment, wave["time"], wave[f"v({pin})"])) for pin in inputs}
        stages.append(Stage(node, moment, edge, latest[0], moment - latest[1], held,
                            node_slope(wave, node, moment)))
        if latest[0] in stops:
            return stages
        node, moment = latest
        if node in (stage.node for stage in stages):
            raise NoiseError(f"the edge path returns to {node}")


def last_edge(wave, node, level, edge="rise"):
    """Last crossing of a node, which must lie in the last two thirds of the run."""
    times = measure.crossings(wave["time"], wave[f"v({node})"], level, edge)
    times = times[times > wave["time"][-1] / 3]
    if times.size == 0:
        raise NoiseError(f"{node} has no settled {edge} edge")
    return float(times[-1])


def stage_name(node):
    return "edge_" + re.sub(r"[^a-z0-9]+", "_", node.lower()).strip("_")


def held_edge_deck(bench, title, circuit, held, outputs, name):
    """.noise of the current into an edge's output, held at its crossing with the stage's inputs frozen.

    `outputs` maps one node, or the two legs of a differential output (positive first), to the voltage
    held there. The current is that into the first minus that into the second.
    """
    lines = [circuit]
    for number, (pin, volts) in enumerate(sorted(held.items())):
        lines.append(f"vheld{number} {pin} 0 dc {volts:.5f}" + (" ac 1" if number == 0 else ""))
    terms = []
    for number, (node, volts) in enumerate(outputs.items()):
        lines += [f"vsense{number} {node} outheld{number} 0", f"vhold{number} outheld{number} 0 dc {volts:.5f}"]
        terms.append(f"{'-' if number else ''}i(vsense{number})")
    if not held or not 1 <= len(terms) <= 2:
        raise NoiseError(f"{name}: an edge needs held inputs and one or two outputs")
    lines.append(f"bcurrent pcurrent 0 v = {' '.join(terms)}")
    body = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
op
let edge_amps = {' '.join(terms)}
print edge_amps
noise v(pcurrent) vheld0 {NOISE_SWEEP}
setplot previous
wrdata {name}.dat onoise_spectrum
rusage time
.endc"""
    return bench.deck(f"{title}: {' '.join(outputs)} frozen at the crossing", body)


def held_edge(bench, title, circuit, held, outputs, name):
    """Current into a frozen edge's output and the density of its noise, A^2/Hz, and the run's seconds."""
    log = bench.run_one(held_edge_deck(bench, title, circuit, held, outputs, name), name)
    freqs, density = read_spectrum(bench.folder / name / f"{name}.dat")
    return (freqs, density, float(expect_values(log, "edge_amps", 1)[0])), run_seconds(log)


def stage_timing(freqs, current_density, amps, delay):
    """Timing density of one group's crossing, s^2/Hz, from its noise current, current and delay."""
    if abs(amps) < LEAST_EDGE_CURRENT:
        raise NoiseError(f"the group drives {abs(amps) * 1e6:.3f} uA at its crossing, too little for an edge")
    if not delay > 0:
        raise NoiseError("an edge that comes before its cause")
    freqs = np.asarray(freqs, dtype=float)
    window = 1 / (1 + (math.pi * freqs * delay) ** 2)
    return np.asarray(current_density, dtype=float) * (delay / amps) ** 2 * window


def path_timing(stages, spectra):
    """Summed timing density of a path's groups, s^2/Hz; `spectra` maps a node to (freqs, A^2/Hz, amps)."""
    if not stages:
        raise NoiseError("an edge path without a group")
    freqs, total = None, None
    for stage in stages:
        grid, density, amps = spectra[stage.node]
        if freqs is not None and (grid.shape != freqs.shape or np.any(grid != freqs)):
            raise NoiseError("the groups' spectra are on different frequencies")
        # the frozen current is the node's capacitance times the transient's slope
        capacitance = abs(amps) / stage.slope if stage.slope > 0 else 0.0
        if not LEAST_CAPACITANCE < capacitance < MOST_CAPACITANCE:
            raise NoiseError(f"{stage.node}: {abs(amps) * 1e6:.1f} uA frozen against {stage.slope * 1e-9:.1f} V/ns "
                             f"in the run is {capacitance * 1e15:.2f} fF, so the frozen point is not its edge")
        part = stage_timing(grid, density, amps, stage.delay)
        freqs, total = grid, part if total is None else total + part
    return freqs, total


def written_nodes(devices):
    return sorted({pin for device in devices for pin in device[1:]} - set(SUPPLIES))


def fbdiv_decks(bench, frequency, swing, common):
    """TSPC feedback divider behind the feedback converter, with the fb buffers and the PFD as loads."""
    circuit = """xfbdiv vddl 0 fbck fbdiv tspc_div8
xfbbuf fb fbdiv vddl 0 sg13g2_buf_4
xfbpfd fbp fb vddl 0 sg13g2_buf_2
xfbaux fbx fb vddl 0 sg13g2_buf_2
xpfd vddl 0 0 fbp up upb dn dnb 0 outwin pfd
cwfb fb 0 6f ; estimate, as in pll
cwfbp fbp 0 4f ; estimate
cwfbx fbx 0 6f ; estimate"""
    devices = transistors("tspc_div8", "xfbdiv", {"vddl": "vddl", "vss": "0", "ck": "fbck", "out": "fbdiv"})
    devices += cell("xfbbuf", "sg13g2_buf_4", ["fb", "fbdiv", "vddl", "0"])
    devices += cell("xfbpfd", "sg13g2_buf_2", ["fbp", "fb", "vddl", "0"])
    devices += cell("xfbaux", "sg13g2_buf_2", ["fbx", "fb", "vddl", "0"])
    period = 1 / frequency
    transient = f"""vdrvp drvp 0 dc {common} sin({common} {swing / 2} {frequency})
vdrvn drvn 0 dc {common} sin({common} {-swing / 2} {frequency})
rsrcp drvp inp 440 noisy=0 ; the divider's load resistor
rsrcn drvn inn 440 noisy=0 ; the divider's load resistor
xcml vdd vddl 0 inp inn fbck cml2cmos
{circuit}
.options method=trap
.tran {period / 200:.4e} {20 * period:.4e} 0 {period / 200:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata fbdiv_tran.dat {' '.join(f'v({node})' for node in written_nodes(devices))}
rusage time
.endc"""
    return bench.deck("feedback divider edges", transient), circuit, devices


def pfd_decks(bench, f_ref, swing, volts):
    """PFD with the pumps as loads, ref from the reference buffer and fb through the kit's fb buffers.

    fb rises with the reference's sine, so both pulses are short, as in lock. The pump runs with vc
    and vi held.
    """
    _bench_module()
    import loop_decks
    codes, pins = bench.codes(0)
    period = 1 / f_ref
    fb_points = loop_decks.square_pwl([index * period for index in range(1, 4)], bench.vddl, period / 2)
    circuit = f"""{codes}
{bench.bias_lines(pins)}
xrefbuf vddl 0 refin ref refbuf
xrefpfd refp ref vddl 0 sg13g2_buf_2
xrefaux refx ref vddl 0 sg13g2_buf_2
xlogicdiv vddl 0 refx clk_logic tspc_div8
xfbbuf fb fbsrc vddl 0 sg13g2_buf_4
xfbpfd fbp fb vddl 0 sg13g2_buf_2
xfbaux fbx fb vddl 0 sg13g2_buf_2
xpfd vddl 0 refp fbp up upb dn dnb 0 outwin pfd
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
vholdvc vc 0 dc {volts}
vholdvi vi 0 dc {volts}
cwref ref 0 6f ; estimate, as in pll
cwrefp refp 0 4f ; estimate
cwrefx refx 0 8f ; estimate
cwfb fb 0 6f ; estimate
cwfbp fbp 0 4f ; estimate
cwfbx fbx 0 6f ; estimate
{bench.nodeset()}"""
    ports = {"vddl": "vddl", "vss": "0", "ref": "refp", "fb": "fbp", "up": "up", "upb": "upb", "dn": "dn",
             "dnb": "dnb", "clr": "0", "outwin": "outwin"}
    devices = transistors("pfd", "xpfd", ports)
    devices += cell("xrefpfd", "sg13g2_buf_2", ["refp", "ref", "vddl", "0"])
    devices += cell("xrefaux", "sg13g2_buf_2", ["refx", "ref", "vddl", "0"])
    transient = f"""vrefsrc refsrc 0 dc 0 sin(0 {swing / 2} {f_ref})
rrefsrc refsrc refin 50 noisy=0
vfbsrc fbsrc 0 pwl({fb_points})
{circuit}
.ic {bench.start_state(volts)}
.options method=trap
.tran 2p {3.5 * period:.4e} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd_tran.dat {' '.join(f'v({node})' for node in written_nodes(devices))}
rusage time
.endc"""
    noise_circuit = f"""vrefsrc refsrc 0 dc 0
rrefsrc refsrc refin 50 noisy=0
vfbsrc fbsrc 0 dc 0
{circuit}"""
    return bench.deck("PFD edges with the pumps", transient), noise_circuit, devices


def run_path(bench, title, circuit, stages, level, prefix):
    """Noise current and current of every group of a path, frozen at its crossing."""
    spectra, seconds = {}, 0.0
    for stage in stages:
        name = f"{prefix}_{stage_name(stage.node)}"
        spectra[stage.node], spent = held_edge(bench, title, circuit, stage.held, {stage.node: level}, name)
        seconds += spent
    return spectra, seconds


# CML LATCHES
# A CML output is frozen in the same way, with both legs held where they cross and the current taken as
# that into the first leg less that into the second. Every other latch on the same nodes is held too,
# because a latch left free at DC sits in its balanced state and its regeneration rings in the noise run.
# Each run holds only the blocks on the output's own nodes: divq with the lane buffers, both div2 and the
# TSPC divider, all held in this way, failed its operating point at every solver setting, and converged
# at the same current once any one of them was left out.

CML_PARTS = {
    "divq": "xdivq vdd 0 cp cn ip in qp qn divq",
    "lanei": "xlanei vdd 0 ip in lip lin lanebuf",
    "laneq": "xlaneq vdd 0 qp qn lqp lqn lanebuf",
    "div2": "xdiv2 vdd 0 ip in d2p d2n div2",
    "dummy": "xdiv2dummy vdd 0 qp qn d2qp d2qn div2",
    "cml": "xcml vdd vddl 0 d2p d2n fbck cml2cmos",
}


def latch_circuit(bench):
    return "\n".join(list(CML_PARTS.values()) + ["xfbdiv vddl 0 fbck fbdiv tspc_div8", bench.lane_loads()]) + """
* The VCO's own route estimates on the collectors. The deck has no tank, so the tank side is grounded.
xroutes 0 0 0 cp cn vco_routes
cwip ip 0 10f ; estimate
cwin in 0 10f ; estimate
cwqp qp 0 10f ; estimate
cwqn qn 0 10f ; estimate"""


BUFFER_HELD = ("xdivq.gp", "xdivq.gn", "ip", "in", "qp", "qn")
# output legs, the pair that switches them and its edge, the nodes held besides, and the blocks of the
# noise run, from the output back
CML_PATHS = {
    "i": [("ip", "in", "xdivq.gp", "xdivq.gn", "rise", ("qp", "qn", "d2p", "d2n", "xdiv2.mp", "xdiv2.mn"),
           ("divq", "lanei", "div2")),
          ("xdivq.op", "xdivq.on", "xdivq.bp", "xdivq.bn", "rise", BUFFER_HELD, ("divq",))],
    "q": [("qp", "qn", "xdivq.gp", "xdivq.gn", "fall",
           ("ip", "in", "d2qp", "d2qn", "xdiv2dummy.mp", "xdiv2dummy.mn"), ("divq", "laneq", "dummy")),
          ("xdivq.op", "xdivq.on", "xdivq.bp", "xdivq.bn", "fall", BUFFER_HELD, ("divq",))],
    "div2": [("d2p", "d2n", "xdiv2.ckp", "xdiv2.ckn", "fall", ("ip", "in", "xdiv2.mp", "xdiv2.mn"),
              ("div2", "cml"))],
}
LATCH_NODES = sorted({node for path in CML_PATHS.values() for stage in path for node in stage[:4] + stage[5]}
                     | {"cp", "cn", "d2qp", "d2qn", "xdiv2dummy.mp", "xdiv2dummy.mn"})


def collector_drive(wave, start, stop):
    """Mean and peak swing of each collector over a window of a VCO run."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 50:
        raise NoiseError("too few samples to read the collectors")
    drive = {}
    for node in ("cp", "cn"):
        value = wave[f"v({node})"][inside]
        drive[node] = (float(np.mean(value)), float(np.ptp(value) / 2))
    return drive


def latch_tran_deck(bench, frequency, drive, cycles=24, steps=JITTER_STEPS):
    period = 1 / frequency
    (common_p, swing_p), (common_n, swing_n) = drive["cp"], drive["cn"]
    body = f"""vckp cp 0 dc {common_p:.5f} sin({common_p:.5f} {swing_p:.5f} {frequency:.6e})
vckn cn 0 dc {common_n:.5f} sin({common_n:.5f} {-swing_n:.5f} {frequency:.6e})
{latch_circuit(bench)}
.options method=trap
.tran {period / steps:.4e} {cycles * period:.4e} 0 {period / steps:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata latch_tran.dat {' '.join(f'v({node})' for node in LATCH_NODES)}
rusage time
.endc"""
    return bench.deck("divider latches driven at the collectors' swing", body)


def pair_crossings(wave, positive, negative, edge):
    return measure.crossings(wave["time"], wave[f"v({positive})"] - wave[f"v({negative})"], 0.0, edge)


def cml_path(wave, path, window=EDGE_WINDOW):
    """Frozen points of a CML path, from the last settled rising crossing of its output back."""
    stages, moment, previous = [], None, None
    for number, (positive, negative, cause_p, cause_n, cause_edge, also, _) in enumerate(path):
        if number == 0:
            times = pair_crossings(wave, positive, negative, "rise")
            times = times[times > wave["time"][-1] / 3]
            if times.size == 0:
                raise NoiseError(f"{positive} - {negative} has no settled edge")
            moment = float(times[-1])
        else:
            # a buffer's crossing reaches the gates through a coupling capacitor, which may lead it a little
            times = np.concatenate([pair_crossings(wave, positive, negative, edge) for edge in ("rise", "fall")])
            if times.size == 0:
                raise NoiseError(f"{positive} - {negative} never crosses")
            moment = float(times[np.argmin(np.abs(times - previous))])
        causes = pair_crossings(wave, cause_p, cause_n, cause_edge)
        causes = causes[(causes < moment) & (causes > moment - window)]
        if causes.size == 0:
            raise NoiseError(f"{cause_p} - {cause_n} did not cross before the edge of {positive} - {negative}")
        previous = float(causes[-1])

        def at(node):
            return float(np.interp(moment, wave["time"], wave[f"v({node})"]))

        difference = {"time": wave["time"], "v(d)": wave[f"v({positive})"] - wave[f"v({negative})"]}
        index = int(np.searchsorted(wave["time"], moment))
        edge = "rise" if difference["v(d)"][index] > difference["v(d)"][index - 1] else "fall"
        stages.append(Stage(f"{positive},{negative}", moment, edge, f"{cause_p},{cause_n}", moment - previous,
                            {node: at(node) for node in (cause_p, cause_n) + also},
                            node_slope(difference, "d", moment), {positive: at(positive), negative: at(negative)}))
    return stages


def latch_part(bench, frequency, drive):
    """Frozen CML paths of divq's I and Q outputs and div2's output, with the runs' seconds."""
    log = bench.run_one(latch_tran_deck(bench, frequency, drive), "latch_tran")
    seconds = run_seconds(log)
    wave = measure.read_wrdata(bench.folder / "latch_tran" / "latch_tran.dat")
    sources = f"vckp cp 0 dc {drive['cp'][0]:.5f}\nvckn cn 0 dc {drive['cn'][0]:.5f}"
    results = {}
    for name, path in CML_PATHS.items():
        stages = cml_path(wave, path)
        spectra = {}
        for stage, spec in zip(stages, path):
            circuit = "\n".join([sources] + [CML_PARTS[part] for part in spec[6]])
            spectra[stage.node], spent = held_edge(bench, f"{name} path", circuit, stage.held, stage.outputs,
                                                   f"latch_{name}_{stage_name(stage.node)}")
            seconds += spent
        results[name] = dict(stages=stages, spectra=spectra, timing=path_timing(stages, spectra))
    return results, seconds


def edge_part(bench, f_ref, f_vco, vc):
    """Edge paths of the TSPC divider and the PFD, the noise of their groups and the runs' seconds."""
    level = bench.vddl / 2
    deck, circuit, devices = fbdiv_decks(bench, f_vco / 4, DIV2_SWING, bench.vdd - DIV2_SWING / 2)
    seconds = run_seconds(bench.run_one(deck, "fbdiv_tran"))
    wave = measure.read_wrdata(bench.folder / "fbdiv_tran" / "fbdiv_tran.dat")
    paths = {"tspc": (edge_path(wave, devices, "fbp", last_edge(wave, "fbp", level), {"fbck"}, level), circuit)}

    deck, circuit, devices = pfd_decks(bench, f_ref, REF_SWING, vc)
    seconds += run_seconds(bench.run_one(deck, "pfd_tran"))
    wave = measure.read_wrdata(bench.folder / "pfd_tran" / "pfd_tran.dat")
    # up starts with refp, which the reference buffer drives through its own kit buffer; dn starts with
    # fbp, whose buffers belong to the divider's path above
    paths["pfd_up"] = (edge_path(wave, devices, "up", last_edge(wave, "up", level), {"ref"}, level), circuit)
    paths["pfd_dn"] = (edge_path(wave, devices, "dn", last_edge(wave, "dn", level), {"fbp"}, level), circuit)

    results = {}
    for name, (stages, circuit) in paths.items():
        spectra, spent = run_path(bench, f"{name} edge", circuit, stages, level, name)
        results[name] = dict(stages=stages, spectra=spectra, timing=path_timing(stages, spectra))
        seconds += spent
    return results, seconds


# JITTER AT A CORNER

SOURCES = {
    "vco": "VCO (ISF and frozen-point .noise)",
    "refbuf": "reference buffer, 0.4 Vpp sine from 50 ohm",
    "feedback": "feedback converter (cml2cmos front end)",
    "pumps": "pumps, loop R and varactor gate resistors",
    "bias": "bias and DACs (vbase, tail current, varactor-well reference)",
    "lanes": "lane buffer",
    "divq": "quadrature divider, its clock buffer and latches (worse of I and Q)",
    "div2": "divide-by-2 latch of the fb path",
    "tspc": "TSPC divider and the fb buffers",
    "pfd": "PFD up and dn paths and the ref buffer",
}
NOT_COVERED = ("reference buffer's squaring stage and output inverters: only its first stage is frozen",
               "pump's up and dn drive stages: their timing is not frozen, only the pumps' current noise is counted",
               "counter's clock inputs on fbx and refx: only the wire estimates load them",
               "PFD's upb and dnb paths: only up and dn are walked")
REF_SWING = 0.4
DIV2_SWING = 0.35                       # a leg, peak to peak, 440 ohm at 0.8 mA
DIVQ_SWING = 0.36                       # a leg, peak to peak, from the divq notes
PUSH_STEP = 4                           # code step of the pushing runs
CODE_TOP = 15


def sensitivity_codes(vb, it, step=PUSH_STEP):
    """(vb, it) of the base run and of the two pushing runs, each moving one code from the base.

    A code near the top steps down instead, so that it stays inside the DAC.
    """
    def moved(code):
        return code + step if code + step <= CODE_TOP else code - step

    return {"base": (vb, it), "vb": (moved(vb), it), "it": (vb, moved(it))}


def sensitivity_benches(folder, header, netlist, values):
    """Loaded VCO benches at the corner's operating codes and at each pushing run's codes."""
    return {name: vco_bench(folder, header, netlist, values["corner"], values["vdd"], values["vddl"], *pair, workers=2)
            for name, pair in sensitivity_codes(*operating_codes.at(values["corner"])).items()}
JITTER_RUN = dict(kicks=20, spacing=8, steps=JITTER_STEPS, bias_points=32)


@dataclass
class JitterEstimate:
    corner: str
    band: int
    vc: float
    kv: float
    total_ps: float
    shares_ps: dict
    freqs: list
    spectra: dict                       # one-sided phase density at the VCO, rad^2/Hz, by source
    vco_dbc_hz: float                   # free-running VCO at 1 MHz
    ngspice_seconds: float              # analysis time that ngspice reports, summed over the runs
    cpu_seconds: float                  # CPU of every child process while the estimate ran
    not_covered: tuple = NOT_COVERED
    label: str = LABEL

    def fractions(self):
        total = self.total_ps ** 2
        return {name: value ** 2 / total for name, value in self.shares_ps.items()}

    def to_dict(self):
        return {name: getattr(self, name) for name in self.__dataclass_fields__}


def header_values(header):
    """Corner name, vdd, vddl and temperature from a signoff model header."""
    text = Path(header).read_text()
    values = {}
    for line in text.splitlines():
        hit = re.match(r"\.param\s+(vddl|vdd)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if hit:
            values[hit.group(1).lower()] = float(hit.group(2))
        hit = re.match(r"\.temp\s+(\S+)", line.strip(), re.IGNORECASE)
        if hit:
            values["temp"] = float(hit.group(1))
    first = text.splitlines()[0] if text else ""
    values["corner"] = first.lstrip("* ").split()[0] if first.startswith("*") and first[1:].strip() else "corner"
    missing = {"vdd", "vddl", "temp"} - set(values)
    if missing:
        raise NoiseError(f"{header}: no {sorted(missing)} in the header")
    return values


def lock_point(parameters):
    """Band nearest the target at 0.9 V, and the control voltage where it reaches the target."""
    target = parameters.ratio * parameters.f_ref
    measured = parameters.tuning.measured() if hasattr(parameters.tuning, "measured") else range(16)
    if not measured:
        raise NoiseError("the tuning table holds no band")
    band = min(measured, key=lambda code: abs(parameters.frequency(code, 0.9) - target))
    low, high = 0.4, 1.4
    if not parameters.frequency(band, low) <= target <= parameters.frequency(band, high):
        raise NoiseError(f"band {band} does not reach {target:.4g} Hz inside {low} to {high} V")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if parameters.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return band, 0.5 * (low + high)


def loop_transfers(parameters, kv, freqs):
    """Closed-loop H, error 1/(1+L) and the two pump paths, from the model's linear loop."""
    from numpy.polynomial import polynomial as poly

    from model import closed_form
    num, den = closed_form.loop_gain(parameters, kv)
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    denominator = poly.polyval(s, den)
    gain = poly.polyval(s, num) / denominator
    p = parameters
    proportional = kv * p.r * p.ip * (1 + s * p.r * p.c1) / denominator
    integral = kv * p.r * p.ii / denominator
    return dict(closed=gain / (1 + gain), error=1 / (1 + gain), proportional=proportional, integral=integral)


def _white_floor(freqs, density, low=1e8, high=1e9):
    inside = (freqs >= low) & (freqs <= high)
    if not np.any(inside):
        raise NoiseError("no points between 100 MHz and 1 GHz for the white floor")
    return float(np.median(density[inside]))


def estimate_jitter(header, netlist, folder, parameters, workers=3):
    """Random jitter from 10 kHz to 100 MHz at one corner, an estimate from the ISF and .noise.

    Returns a JitterEstimate with the total in ps rms and the share of every source.
    """
    return assemble_runs(jitter_runs(header, netlist, folder, parameters, workers), parameters)


def jitter_runs(header, netlist, folder, parameters, workers=3):
    """Every run of the jitter estimate, at the lock point of the tuning in `parameters`.

    Only the ratio, reference and tuning of `parameters` are read here, so the runs can start before
    the pumps and filter are measured; assemble_runs takes the whole loop.
    """
    import concurrent.futures
    import resource

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = header_values(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, vc = lock_point(parameters)
    kv = float(parameters.gain(band, vc))
    target = parameters.ratio * parameters.f_ref
    f_ref = parameters.f_ref
    f_vco = float(parameters.frequency(band, vc))
    if not 0.8 * target < f_vco < 1.2 * target:
        raise NoiseError(f"the tuning table gives {f_vco:.4g} Hz at band {band}, far from {target:.4g} Hz")

    benches = sensitivity_benches(folder, header, netlist, values)
    base = benches["base"]
    seconds = []

    def vco_part():
        result = vco_noise(base, band, vc, "vco", period_guess=1 / f_vco, **JITTER_RUN)
        seconds.append(result.seconds)
        wave = measure.read_wrdata(base.folder / "vco_isf_tp/isf.dat")
        period = 1 / result.frequency
        drive = collector_drive(wave, (WARM_CYCLES - 10) * period, (WARM_CYCLES - 2) * period)
        latches, spent = latch_part(base, result.frequency, drive)
        seconds.append(spent)
        logs = {}
        for name, bench, spectra in (("bias", base, True), ("bias_vb", benches["vb"], False),
                                     ("bias_it", benches["it"], False)):
            logs[name] = bench.run_one(bias_deck(bench, result.tail_volts, spectra), name)
            seconds.append(run_seconds(logs[name]))
        return result, logs, latches

    def pushing_part():
        periods = {}
        for name, bench in (("push_vb", benches["vb"]), ("push_it", benches["it"]),
                            ("push_base", base)):
            log = bench.run_one(period_deck(bench, band, vc, 1 / f_vco), name)
            seconds.append(run_seconds(log))
            periods[name] = expect_values(log, "period", 1)[0]
        log = base.run_one(with_well_step(period_deck(base, band, vc, 1 / f_vco)), "push_well")
        seconds.append(run_seconds(log))
        periods["push_well"] = expect_values(log, "period", 1)[0]
        return periods

    def block_part():
        decks = {}
        decks["refbuf_tran"], decks["refbuf_noise"] = refbuf_decks(base, f_ref, REF_SWING)
        decks["cml_tran"], decks["cml_noise"] = cml2cmos_decks(base, f_vco / 4, DIV2_SWING,
                                                                values["vdd"] - DIV2_SWING / 2)
        decks["lane_tran"], decks["lane_noise"] = lanebuf_decks(base, f_vco / 2, DIVQ_SWING,
                                                                values["vdd"] - DIVQ_SWING / 2)
        decks["pump"] = pump_deck(base, vc)
        for name, deck in decks.items():
            seconds.append(run_seconds(base.run_one(deck, name)))
        edges, spent = edge_part(base, f_ref, f_vco, vc)
        seconds.append(spent)
        return edges

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, 3))) as pool:
        vco_job = pool.submit(vco_part)
        block_job = pool.submit(block_part)
        push_job = pool.submit(pushing_part)
        (vco, bias_logs, latches), periods, edges = vco_job.result(), push_job.result(), block_job.result()
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    return dict(values=values, band=band, vc=vc, kv=kv, f_vco=f_vco, folder=base.folder, vco=vco, bias_logs=bias_logs,
                periods=periods, latches=latches, edges=edges, seconds=float(sum(seconds)), cpu=cpu)


def assemble_runs(runs, parameters):
    """The estimate from jitter_runs, with the loop of `parameters`, whose tuning must be the one the runs took."""
    band, vc = lock_point(parameters)
    if (band, vc) != (runs["band"], runs["vc"]):
        raise NoiseError(f"the runs were made at band {runs['band']}, {runs['vc']:.3f} V and the loop locks at "
                         f"band {band}, {vc:.3f} V")
    return assemble(runs["values"], parameters, runs["band"], runs["vc"], runs["kv"], runs["f_vco"], runs["folder"],
                    runs["vco"], runs["bias_logs"], runs["periods"], runs["latches"], runs["edges"], runs["seconds"],
                    runs["cpu"])


def assemble(values, parameters, band, vc, kv, f_vco, folder, vco, bias_logs, periods, latches, edges, seconds,
             cpu=0.0):
    """Loop-shaped phase noise of every source at the VCO, and its jitter."""
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 81)
    folder = Path(folder)
    loop = loop_transfers(parameters, kv, grid)
    ratio = parameters.ratio
    kelvin = values["temp"] + 273.15
    spectra = {}

    # VCO
    spectra["vco"] = vco.phase_density(grid) * np.abs(loop["error"]) ** 2

    # REFERENCE AND FEEDBACK EDGES
    reference_scale = ratio ** 2 * np.abs(loop["closed"]) ** 2 * (2 * math.pi * parameters.f_ref) ** 2
    for name, node, tran, noise_file in (("refbuf", "v(xrefbuf.mid)", "refbuf_tran", "refbuf_noise"),
                                         ("feedback", "v(xcml.xp)", "cml_tran", "cml_noise")):
        wave = measure.read_wrdata(folder / tran / f"{tran}.dat")
        freqs, density = read_spectrum(folder / noise_file / f"{noise_file}.dat")
        timing = sampled_jitter_density(freqs, density, edge_slope(wave, node), parameters.f_ref, grid)
        spectra[name] = reference_scale * timing

    # PUMPS, R AND GATE RESISTORS
    duty = min(parameters.pulse * parameters.f_ref, 1.0)
    pumps = np.zeros_like(grid)
    for side, path, current in (("vc", "proportional", parameters.ip), ("vi", "integral", parameters.ii)):
        freqs, density = read_spectrum(folder / "pump" / f"pump_{side}_noise.dat")
        gated = duty ** 2 * np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density))) \
            + (duty - duty ** 2) * _white_floor(freqs, density)
        transfer = ratio * 2 * math.pi / current * np.abs(loop[path]) * np.abs(loop["error"])
        pumps += transfer ** 2 * gated
    resistor = 4 * BOLTZMANN * kelvin / parameters.r
    difference = loop["integral"] / parameters.ii - loop["proportional"] / parameters.ip
    pumps += (ratio * 2 * math.pi * np.abs(difference * loop["error"])) ** 2 * resistor
    tau = parameters.rport * parameters.cport
    gate = 4 * BOLTZMANN * kelvin * parameters.rport / np.abs(1 + 2j * math.pi * grid * tau) ** 2
    pumps += gate * (kv / grid) ** 2 * np.abs(loop["error"]) ** 2
    spectra["pumps"] = pumps

    # BIAS
    nominal = {key: expect_values(bias_logs["bias"], key, 1)[0] for key in ("vbase_volts", "tail_amps")}
    moved_vb = expect_values(bias_logs["bias_vb"], "vbase_volts", 1)[0]
    moved_it = expect_values(bias_logs["bias_it"], "tail_amps", 1)[0]
    if moved_vb == nominal["vbase_volts"] or moved_it == nominal["tail_amps"]:
        raise NoiseError("the bias codes did not move vbase or the tail current")
    # against the period run at the base codes, the same deck with one code moved
    push_vb = (1 / periods["push_vb"] - 1 / periods["push_base"]) / (moved_vb - nominal["vbase_volts"])
    push_it = (1 / periods["push_it"] - 1 / periods["push_base"]) / (moved_it - nominal["tail_amps"])
    push_well = (1 / periods["push_well"] - 1 / periods["push_base"]) / WELL_STEP
    freqs, vbase_density = read_spectrum(folder / "bias" / "bias_vbase_noise.dat")
    freqs_tail, tail_density = read_spectrum(folder / "bias" / "bias_tail_noise.dat")
    freqs_well, well_density = read_spectrum(folder / "bias" / "bias_vwell_noise.dat")
    frequency_noise = push_vb ** 2 * np.exp(np.interp(np.log(grid), np.log(freqs), np.log(vbase_density))) \
        + push_it ** 2 * np.exp(np.interp(np.log(grid), np.log(freqs_tail), np.log(tail_density))) \
        + push_well ** 2 * np.exp(np.interp(np.log(grid), np.log(freqs_well), np.log(well_density)))
    spectra["bias"] = frequency_noise / grid ** 2 * np.abs(loop["error"]) ** 2

    # LANE BUFFER
    wave = measure.read_wrdata(folder / "lane_tran" / "lane_tran.dat")
    settled = wave["time"] > wave["time"][-1] / 3
    amplitude = float(np.ptp(wave["v(lip)"][settled] - wave["v(lin)"][settled]) / 2)
    freqs, density = read_spectrum(folder / "lane_noise" / "lane_noise.dat")
    at_carrier = float(np.exp(np.interp(math.log(f_vco / 2), np.log(freqs), np.log(density))))
    spectra["lanes"] = np.full_like(grid, 4 * 2 * at_carrier / amplitude ** 2)   # referred to the VCO

    # DIVIDERS AND PFD
    # The I edges reach the output directly and through div2 in the fb path. Both parts are added as if
    # unrelated, which overstates I in band, where the loop removes an error of its own fb path.
    def timing_at(result, rate):
        freqs, timing = result["timing"]
        return sampled_jitter_density(freqs, timing, 1.0, rate, grid)

    output_scale = (2 * math.pi * f_vco) ** 2
    fb_i = reference_scale * timing_at(latches["i"], parameters.f_ref)
    outputs = {"i": output_scale * timing_at(latches["i"], f_vco) + fb_i,
               "q": output_scale * timing_at(latches["q"], f_vco) + fb_i}
    worse = max(outputs, key=lambda name: integrate_power_law(grid, outputs[name]))
    spectra["divq"] = outputs[worse]
    spectra["div2"] = reference_scale * timing_at(latches["div2"], parameters.f_ref)
    spectra["tspc"] = reference_scale * timing_at(edges["tspc"], parameters.f_ref)
    spectra["pfd"] = reference_scale * (timing_at(edges["pfd_up"], parameters.f_ref)
                                        + timing_at(edges["pfd_dn"], parameters.f_ref))

    shares = {name: math.sqrt(integrate_power_law(grid, density)) / (2 * math.pi * f_vco) * 1e12
              for name, density in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    estimate = JitterEstimate(values["corner"], band, vc, kv, total, shares, grid.tolist(),
                              {name: density.tolist() for name, density in spectra.items()},
                              vco.dbc_hz(), seconds, cpu)
    estimate.details = dict(push_vb_hz_per_v=push_vb, push_tail_hz_per_a=push_it, push_well_hz_per_v=push_well,
                            duty=duty,
                            lane_amplitude_v=amplitude, vco_amplitude_v=vco.amplitude,
                            vco_frequency_hz=vco.frequency, divq_output=worse,
                            divq_outputs_ps={name: math.sqrt(integrate_power_law(grid, density))
                                             / (2 * math.pi * f_vco) * 1e12 for name, density in outputs.items()},
                            edges=edge_details(dict(latches, **edges)))
    import json
    (folder / "jitter.json").write_text(json.dumps(dict(estimate.to_dict(), details=estimate.details), indent=1))
    return estimate


def edge_details(paths):
    """Every frozen stage of the divider and PFD paths, for jitter.json."""
    rows = {}
    for name, result in paths.items():
        rows[name] = []
        for stage in result["stages"]:
            freqs, density, amps = result["spectra"][stage.node]
            rows[name].append(dict(node=stage.node, edge=stage.edge, cause=stage.cause, delay_ps=stage.delay * 1e12,
                                   slope_v_per_ns=stage.slope * 1e-9, amps=amps,
                                   capacitance_ff=abs(amps) / stage.slope * 1e15,
                                   noise_a_per_rthz_1mhz=float(np.sqrt(np.interp(1e6, freqs, density)))))
    return rows


def bias_point(bench, tail_volts, name, offset=OFFSET):
    """vbase, tail current and their noise densities at `offset`, from the bias deck at the bench's codes."""
    log = bench.run_one(bias_deck(bench, tail_volts, True), name)
    freqs, vbase = read_spectrum(bench.folder / name / "bias_vbase_noise.dat")
    freqs_tail, tail = read_spectrum(bench.folder / name / "bias_tail_noise.dat")
    freqs_well, well = read_spectrum(bench.folder / name / "bias_vwell_noise.dat")
    return dict(vbase_volts=float(expect_values(log, "vbase_volts", 1)[0]),
                tail_amps=float(expect_values(log, "tail_amps", 1)[0]),
                vbase_density=float(np.exp(np.interp(math.log(offset), np.log(freqs), np.log(vbase)))),
                tail_density=float(np.exp(np.interp(math.log(offset), np.log(freqs_tail), np.log(tail)))),
                well_density=float(np.exp(np.interp(math.log(offset), np.log(freqs_well), np.log(well)))),
                seconds=run_seconds(log))
