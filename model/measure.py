"""Edge times, phase error, lock decision and power from ngspice waveforms."""
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column in header {names}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    return {name: data[:, index] for index, name in enumerate(names)}


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two samples or more")
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        hits = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    first, second = value[hits], value[hits + 1]
    return time[hits] + (time[hits + 1] - time[hits]) * (-first) / (second - first)


def phase_errors(ref_edges, fb_edges, period):
    """For every ref edge with an fb edge within half a period, fb minus ref (positive: fb lags)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError("no edges to compare")
    errors = []
    for ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        if abs(nearest - ref) < period / 2:
            errors.append(nearest - ref)
    return np.array(errors)


def edges_per_window(edges, window_edges):
    """How many edges fall in each interval between consecutive window edges."""
    edges = np.asarray(edges, dtype=float)
    window_edges = np.asarray(window_edges, dtype=float)
    if window_edges.size < 2:
        raise MeasureError("need two window edges or more")
    counts = np.histogram(edges, bins=window_edges)[0]
    return counts


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# LOCK

def lock_decision(errors, fb_per_ref, last=16, window=30e-12, wander=10e-12):
    """Locked when the last phase errors stay inside the window and settled, one fb edge a ref cycle.

    Returns (locked, settled error). The settled error is the mean of the last errors.
    """
    errors = np.asarray(errors, dtype=float)
    fb_per_ref = np.asarray(fb_per_ref)
    if errors.size < last or fb_per_ref.size < last:
        raise MeasureError(f"fewer than {last} reference cycles to judge lock on")
    tail = errors[-last:]
    settled = float(np.mean(tail))
    inside = bool(np.all(np.abs(tail) <= window))
    still = bool(np.ptp(tail) <= wander)
    counted = bool(np.all(fb_per_ref[-last:] == 1))
    return inside and still and counted, settled


def ten_cycles(ref, fb, tank, vi, aim, period, cycles=10, ratio=32, count_tolerance=1,
               aim_tolerance=20e-12):
    """Checks of a run started in lock, from its edges and vi.

    ref, fb and tank are rising edges (s), ref at the PFD; vi is (time, volts) sampled over the run,
    and aim the first phase error (fb minus ref) that the run was placed at. Tank edges are counted
    over the first `cycles` reference periods, vi is read at the first and the last of those ref
    edges, and the errors of those cycles must each have an fb edge. Returns a dict with the count,
    the errors, vi's change and the three verdicts.
    """
    ref = np.asarray(ref, dtype=float)
    if ref.size < cycles + 1 or np.any(np.diff(ref) <= 0):
        raise MeasureError(f"{ref.size} rising reference edges, {cycles + 1} needed")
    ref = ref[:cycles + 1]
    if not np.allclose(np.diff(ref), period, rtol=0.01, atol=0.0):
        raise MeasureError("the reference edges are not one period apart")
    tank = np.asarray(tank, dtype=float)
    count = int(np.count_nonzero((tank >= ref[0]) & (tank < ref[-1])))
    errors = phase_errors(ref[:cycles], fb, period)
    if errors.size != cycles:
        raise MeasureError(f"{errors.size} of {cycles} reference edges have an fb edge")
    times, volts = (np.asarray(item, dtype=float) for item in vi)
    if times.size < 2 or not times[0] <= ref[0] < ref[-1] <= times[-1]:
        raise MeasureError("vi does not cover the ten cycles")
    change = float(np.interp(ref[-1], times, volts) - np.interp(ref[0], times, volts))
    mean = float(np.mean(errors))
    return dict(count=count, errors=errors, vi_change=change, mean_error=mean,
                count_ok=abs(count - cycles * ratio) <= count_tolerance,
                aim_ok=bool(abs(errors[0] - aim) <= aim_tolerance),
                sign_ok=bool(mean != 0 and change * mean > 0))


# POWER

def mean_power(time, current, volts, start, stop):
    """Mean power drawn by a supply of `volts` delivering `current` (amps, positive out of the supply)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    grid = np.linspace(start, stop, 20001)
    return float(volts * np.mean(np.interp(grid, time, current)))


# CONTROL PORT

def port_rc(frequency, admittance):
    """Series R and shunt C of a port read as one capacitor behind one resistor, from Y at one frequency."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasureError("the port's frequency must be positive")
    admittance = complex(admittance)
    if not np.isfinite(admittance.real) or not np.isfinite(admittance.imag) or admittance == 0:
        raise MeasureError("the port's admittance is not a finite, non-zero number")
    impedance = 1 / admittance
    if impedance.real < 0 or impedance.imag >= 0:
        raise MeasureError(f"admittance {admittance} is not a capacitor behind a resistor")
    return float(impedance.real), float(-1 / (2 * np.pi * frequency * impedance.imag))
