import numpy as np

from model.measure import MeasureError, crossings

RATE_TOLERANCE = 0.02                   # a cycle may differ from the mean period by this share


def differential_edges(time, plus, minus, start=0.0):
    """Rising and falling zero crossings of plus - minus at or after `start`."""
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if not (time.shape == plus.shape == minus.shape) or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and both legs must be equal one-dimensional arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    rises = crossings(time, plus - minus, 0.0, "rise")
    falls = crossings(time, plus - minus, 0.0, "fall")
    return rises[rises >= start], falls[falls >= start]


def steady_period(rises, cycles):
    """Mean period over the first `cycles` whole cycles, each within RATE_TOLERANCE of the mean."""
    rises = np.asarray(rises, dtype=float)
    if cycles < 1 or rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, {cycles + 1} needed for {cycles} cycles")
    gaps = np.diff(rises[:cycles + 1])
    period = float(np.mean(gaps))
    if period <= 0 or np.max(np.abs(gaps - period)) > RATE_TOLERANCE * period:
        raise MeasureError(f"the clock does not run at a steady rate (periods {gaps.min():.4g} to {gaps.max():.4g} s)")
    return period


def next_after(edges, times):
    """For every time, the first edge after it; raises where there is none."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(edges, times, side="right")
    if edges.size == 0 or np.any(index >= edges.size):
        raise MeasureError("an edge has no following edge to pair with")
    return edges[index]


def lag_deg(lead, lag, period, first, cycles):
    """Mean delay from each of `cycles` lead edges at or after `first` to the next lag edge, in degrees.

    The result lies in 0 to 360, so a lag edge ahead of its lead by a quarter period reads 270.
    """
    lead = np.asarray(lead, dtype=float)
    lead = lead[lead >= first][:cycles]
    if lead.size < cycles:
        raise MeasureError(f"{lead.size} lead edges in the window, {cycles} needed")
    return float(np.mean(next_after(lag, lead) - lead) / period * 360.0)


def duty_pct(rises, falls, period, first, cycles):
    """Mean share of the period that the difference spends above zero, from `cycles` rising edges."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises >= first][:cycles]
    if rises.size < cycles:
        raise MeasureError(f"{rises.size} rising edges in the window, {cycles} needed")
    high = next_after(falls, rises) - rises
    if np.any(high >= period):
        raise MeasureError("a high phase is longer than the period")
    return float(np.mean(high) / period * 100.0)


def extremes(values):
    """Lowest and highest of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(np.min(values)), float(np.max(values))


def quadrature(time, ip, in_, qp, qn, start, cycles):
    """Phase of Q behind I, quadrature error and duty cycles over `cycles` whole I cycles after `start`.

    The I-Q phase is the mean of the rising-edge and falling-edge lags, which is the phase of the
    fundamentals for square waves. The four outputs are I, its complement, Q and its complement.
    """
    i_rise, i_fall = differential_edges(time, ip, in_, start)
    q_rise, q_fall = differential_edges(time, qp, qn, start)
    period = steady_period(i_rise, cycles)
    q_period = steady_period(q_rise, cycles)
    if abs(q_period - period) > RATE_TOLERANCE * period:
        raise MeasureError(f"I and Q run at different rates ({period:.4g} and {q_period:.4g} s)")
    first = i_rise[0]
    lag_rise = lag_deg(i_rise, q_rise, period, first, cycles)
    lag_fall = lag_deg(i_fall, q_fall, period, first, cycles)
    lag = (lag_rise + lag_fall) / 2
    duty_i = duty_pct(i_rise, i_fall, period, first, cycles)
    duty_q = duty_pct(q_rise, q_fall, period, first, cycles)
    duty_min, duty_max = extremes([duty_i, 100.0 - duty_i, duty_q, 100.0 - duty_q])
    return {
        "period": period,
        "lag_rise_deg": lag_rise,
        "lag_fall_deg": lag_fall,
        "lag_deg": lag,
        "phase_error_deg": abs(lag - 90.0),
        "duty_i_pct": duty_i,
        "duty_q_pct": duty_q,
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
    }


def division_ratio(clock_rises, output_period, cycles):
    """Input periods in one output period, from the steady input clock."""
    return output_period / steady_period(clock_rises, cycles)
