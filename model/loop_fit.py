"""Loop parameters from block runs: pump currents, PFD pulse, tuning table, locking range and step agreement."""
from dataclasses import dataclass

import numpy as np

from model import closed_form
from model.loop import BANDS, Loop, Tuning
from model.measure import MeasureError

LOCK_LOW, LOCK_HIGH = 15.6e9, 16.4e9
WINDOW_LOW, WINDOW_HIGH = 0.4, 1.4


# PUMPS

def pump_charges(rows, delta):
    """Pump gains from the net charge per cycle into vc and vi at a phase error of 0 and +-delta.

    rows: {(vc, error): (charge into vc, charge into vi)} with error 'zero', 'late' (fb delta behind
    ref) and 'early' (fb delta ahead). The up current is the charge that delta more of up adds, and the
    dn current the charge that delta more of dn takes. Returns {vc: dict(ip_up, ip_dn, ii_up, ii_dn,
    q_vc, q_vi)} with the charges at zero error.
    """
    if not np.isfinite(delta) or delta <= 0:
        raise MeasureError("the phase error of the pump run must be positive")
    result = {}
    for vc in sorted({vc for vc, _ in rows}):
        try:
            zero, late, early = (rows[(vc, error)] for error in ("zero", "late", "early"))
        except KeyError:
            raise MeasureError(f"the pump run at vc {vc} V lacks an error") from None
        values = dict(ip_up=(late[0] - zero[0]) / delta, ip_dn=(zero[0] - early[0]) / delta,
                      ii_up=(late[1] - zero[1]) / delta, ii_dn=(zero[1] - early[1]) / delta,
                      q_vc=zero[0], q_vi=zero[1])
        for name in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
            if not np.isfinite(values[name]) or values[name] <= 0:
                raise MeasureError(f"pump gain {name} at vc {vc} V is {values[name]:.3e} A, "
                                   "not a current of the right sign")
        result[vc] = values
    if not result:
        raise MeasureError("no pump charges")
    return result


def leaks(pumps, pulse, skew, period):
    """Currents between pulses that make the model's charge at zero error equal the measured charge."""
    up = pulse + max(skew, 0.0)
    dn = pulse + max(-skew, 0.0)
    return ((pumps["q_vc"] - pumps["ip_up"] * up + pumps["ip_dn"] * dn) / period,
            (pumps["q_vi"] - pumps["ii_up"] * up + pumps["ii_dn"] * dn) / period)


def charge_curve(table):
    """Pump gains, pulse, skew and the extra charge of the model from a charge table.

    table: errors (fb minus ref at the PFD, s), q_vc and q_vi (C per cycle), up_width and dn_width (s),
    one entry a row. The rectangular gains are the slopes from the row nearest zero error to each end
    of the table, and the pulse and skew come from that row's widths. Whatever the rectangular pulses do not
    give at each error becomes the extra charge, so the model meets every row of the table exactly.
    Returns (gains dict, pulse, skew, (errors, extra into vc, extra into vi)).
    """
    try:
        columns = [np.asarray(table[key], dtype=float) for key in ("errors", "q_vc", "q_vi", "up_width", "dn_width")]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the charge table lacks a column") from None
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or columns[0].size < 3:
        raise MeasureError("the charge table needs three or more rows of equal columns")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("a charge table entry is not finite")
    order = np.argsort(columns[0])
    errors, q_vc, q_vi, up_widths, dn_widths = (column[order] for column in columns)
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("the charge table holds one error twice")
    zero = int(np.argmin(np.abs(errors)))
    if zero in (0, errors.size - 1):
        raise MeasureError("the charge table does not reach both sides of zero error")
    late, early = errors[-1] - errors[zero], errors[zero] - errors[0]
    gains = dict(ip_up=(q_vc[-1] - q_vc[zero]) / late, ip_dn=(q_vc[zero] - q_vc[0]) / early,
                 ii_up=(q_vi[-1] - q_vi[zero]) / late, ii_dn=(q_vi[zero] - q_vi[0]) / early)
    for name, value in gains.items():
        if not value > 0:
            raise MeasureError(f"pump gain {name} of the charge table is {value:.3e} A, not a current of the "
                               "right sign")
    pulse, skew = pulse_and_skew(up_widths[zero], dn_widths[zero], errors[zero])
    apart = errors + skew
    width_up = pulse + np.maximum(apart, 0.0)
    width_dn = pulse + np.maximum(-apart, 0.0)
    extra_vc = q_vc - gains["ip_up"] * width_up + gains["ip_dn"] * width_dn
    extra_vi = q_vi - gains["ii_up"] * width_up + gains["ii_dn"] * width_dn
    return gains, pulse, skew, (errors, extra_vc, extra_vi)


def zero_charge_error(table):
    """Phase error at which the charge into vc and vi together crosses zero, linear between rows."""
    errors = np.asarray(table["errors"], dtype=float)
    total = np.asarray(table["q_vc"], dtype=float) + np.asarray(table["q_vi"], dtype=float)
    order = np.argsort(errors)
    errors, total = errors[order], total[order]
    crossing = np.nonzero((total[:-1] < 0) & (total[1:] >= 0))[0]
    if crossing.size != 1:
        raise MeasureError("the charge table does not cross zero exactly once")
    k = crossing[0]
    return float(errors[k] - total[k] * (errors[k + 1] - errors[k]) / (total[k + 1] - total[k]))


def pump_at(currents, vc):
    """Pump currents at vc, linear between the measured control voltages and held beyond them."""
    volts = np.array(sorted(currents))
    return {name: float(np.interp(vc, volts, [currents[v][name] for v in volts]))
            for name in currents[volts[0]]}


def pulse_and_skew(up_width, dn_width, offset):
    """The model's pulse and skew from the PFD's up and dn widths with fb `offset` behind ref.

    up - dn = offset + skew whichever edge comes first, and the shorter width is the pulse.
    """
    if not (np.isfinite(up_width) and np.isfinite(dn_width)) or min(up_width, dn_width) <= 0:
        raise MeasureError("the PFD's pulse widths are not positive")
    return float(min(up_width, dn_width)), float(up_width - dn_width - offset)


def window_threshold(offsets, flags):
    """Smallest phase error magnitude of a sweep that set the out-of-window flag, on each side.

    offsets: fb minus ref (s), flags: flag set (bool). Returns (ref ahead, fb ahead), each the midpoint
    between the largest offset that left the flag clear and the smallest that set it.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    sides = []
    for sign in (1, -1):
        mine = sign * offsets > 0
        size, hit = np.abs(offsets[mine]), flags[mine]
        order = np.argsort(size)
        size, hit = size[order], hit[order]
        if not hit.any() or hit.all():
            raise MeasureError("the flag sweep does not bracket the window on one side")
        first = int(np.argmax(hit))
        if first == 0:
            raise MeasureError("the flag is set at the smallest error of the sweep")
        sides.append(float(0.5 * (size[first - 1] + size[first])))
    return tuple(sides)


# TUNING TABLE

def tuning_table(points, grid, reference):
    """A tuning table on `grid` from measured (band, vc) -> Hz points.

    The reference band must be measured at every grid voltage. Its 1/f^2 against vc gives the shape of
    the varactor's capacitance, and every other measured band (two voltages or more) is fitted as
    a + s shape(vc), which holds the varactor's reach as the bank changes. Bands with fewer points are
    extrapolated along the code from the fitted ones, and are returned in the list of fitted bands.
    """
    grid = np.asarray(grid, dtype=float)
    by_band = {}
    for (band, vc), hertz in points.items():
        if not np.isfinite(hertz) or hertz <= 0:
            raise MeasureError(f"band {band} at {vc} V has no frequency")
        by_band.setdefault(int(band), {})[round(float(vc), 6)] = float(hertz)
    mine = by_band.get(reference, {})
    if any(round(v, 6) not in mine for v in grid):
        raise MeasureError(f"the reference band {reference} is not measured at every grid voltage")
    shape = np.array([mine[round(v, 6)] ** -2 for v in grid])

    def shape_at(volts):
        return np.interp(volts, grid, shape)

    fits = {}
    for band, measured in by_band.items():
        if len(measured) < 2:
            continue
        volts = np.array(sorted(measured))
        inverse = np.array([measured[v] ** -2 for v in volts])
        scale, offset = np.polyfit(shape_at(volts), inverse, 1)
        fits[band] = (offset, scale)
    if len(fits) < 2:
        raise MeasureError("fewer than two bands measured over the window")
    bands = np.array(sorted(fits))
    along_offset = np.polyfit(bands, [fits[b][0] for b in bands], 1)
    along_scale = np.polyfit(bands, [fits[b][1] for b in bands], 1)
    hertz = np.empty((BANDS, grid.size))
    extrapolated = []
    for band in range(BANDS):
        if band in fits:
            offset, scale = fits[band]
        else:
            offset, scale = np.polyval(along_offset, band), np.polyval(along_scale, band)
            extrapolated.append(band)
        row = offset + scale * shape
        if band in fits:
            # the fit's residual at the measured voltages, spread linearly between them, so that the
            # row passes through every measured point without a kink at one grid step
            measured = by_band[band]
            volts = np.array(sorted(measured))
            residual = np.array([measured[v] ** -2 for v in volts]) - (offset + scale * shape_at(volts))
            row = row + np.interp(grid, volts, residual)
        if np.any(row <= 0):
            raise MeasureError(f"band {band} extrapolates to no frequency")
        hertz[band] = row ** -0.5
    return Tuning(grid, hertz), extrapolated


@dataclass
class RangePoint:
    band: int
    vc: float
    hertz: float
    kv: float


def locking_range(tuning, bands, step=0.025, low=LOCK_LOW, high=LOCK_HIGH):
    """Every band and vc of the window, on a `step` grid, whose frequency lies in low..high."""
    volts = np.arange(WINDOW_LOW, WINDOW_HIGH + step / 2, step)
    points = []
    for band in bands:
        hertz = tuning.frequency(band, volts)
        gains = tuning.gain(band, volts)
        for vc, f, kv in zip(volts, hertz, gains):
            if low <= f <= high:
                points.append(RangePoint(band, float(vc), float(f), float(kv)))
    return points


def loop_over_range(parameters, points, currents):
    """Closed-loop bandwidth and peaking at every point of the locking range, pumps taken at its vc.

    Returns a list of (point, bandwidth Hz, peaking dB).
    """
    from dataclasses import replace
    if not points:
        raise MeasureError("the locking range is empty")
    rows = []
    for point in points:
        pumps = pump_at(currents, point.vc)
        local = replace(parameters, **{name: pumps[name] for name in ("ip_up", "ip_dn", "ii_up", "ii_dn")})
        bandwidth, peaking = closed_form.bandwidth_peaking(local, point.kv)
        rows.append((point, bandwidth, peaking))
    return rows


def extremes(rows):
    """The narrowest and widest bandwidth and the most peaking of loop_over_range's rows."""
    if not rows:
        raise MeasureError("no loop figures to pick from")
    narrow = min(rows, key=lambda row: row[1])
    wide = max(rows, key=lambda row: row[1])
    peak = max(rows, key=lambda row: row[2])
    return narrow, wide, peak


# STEP AGREEMENT

def model_errors(parameters, band, vc, vi, first_error, cycles, reference=()):
    """The model's phase error at `cycles` ref edges, started at the transistor run's first error.

    reference moves the model's ref edges as the run's own moved (reference_drift).
    """
    return Loop(parameters, band, vc, vi, first_error, reference).run(cycles).error


def reference_drift(edges, period):
    """How far each ref edge of a run lies from a regular train started at its first edge (s).

    The reference buffer's coupling settles during the first tens of cycles, so the edges at the PFD
    move by several ps while the source keeps time. A missing or doubled edge is refused.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("the run has fewer than two ref edges")
    if np.any(np.abs(np.diff(edges) - period) > period / 4):
        raise MeasureError("the run's ref edges are not one a period")
    return edges - edges[0] - period * np.arange(edges.size)


def step_share(model, transistor, step):
    """Largest |model - transistor| over the run as a share of the step (0..)."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size < 2:
        raise MeasureError("the model and transistor runs must hold the same two or more edges")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise MeasureError("a phase error is not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the step is zero")
    return float(np.max(np.abs(model - transistor)) / abs(step))


def response_share(model, transistor, least=150):
    """Largest |model - transistor| over a whole response, as a share of its largest error (0..).

    The response must hold `least` reference cycles or more, so that it runs until settled.
    """
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or transistor.ndim != 1:
        raise MeasureError("the model and transistor runs must hold the same edges")
    if transistor.size < least:
        raise MeasureError(f"the response holds {transistor.size} cycles, {least} needed")
    largest = float(np.max(np.abs(transistor))) if np.all(np.isfinite(transistor)) else np.nan
    return step_share(model, transistor, largest)
