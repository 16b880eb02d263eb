import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import quad  # noqa: E402
from model import quadrature
from model.measure import MeasureError

PERIOD = 125e-12
TIME = np.linspace(0, 40 * PERIOD, 40 * 400 + 1)


def leg_pair(delay, duty=0.5, swing=0.18, edge=6e-12):
    """Differential CML legs with linear edges: plus minus minus is high for `duty` of the period."""
    phase = np.mod(TIME - delay, PERIOD)
    high = duty * PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    difference = swing * (2 * (rising - falling) - 1)
    return 1.6 + difference / 2, 1.6 - difference / 2


def measure(i_delay=10e-12, q_delay=None, i_duty=0.5, q_duty=0.5, cycles=20):
    q_delay = i_delay + PERIOD / 4 if q_delay is None else q_delay
    ip, in_ = leg_pair(i_delay, i_duty)
    qp, qn = leg_pair(q_delay, q_duty)
    return quadrature.quadrature(TIME, ip, in_, qp, qn, 2 * PERIOD, cycles)


# KNOWN ANSWERS

def test_ideal_quadrature():
    result = measure()
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["lag_deg"] == pytest.approx(90, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert result["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("degrees", [87.0, 92.0, 45.0])
def test_quadrature_error_of_a_known_lag(degrees):
    result = measure(q_delay=10e-12 + PERIOD * degrees / 360)
    assert result["lag_rise_deg"] == pytest.approx(degrees, abs=0.01)
    assert result["lag_fall_deg"] == pytest.approx(degrees, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(abs(degrees - 90), abs=0.01)


def test_duty_of_each_output():
    result = measure(i_duty=0.52, q_duty=0.49)
    assert result["duty_i_pct"] == pytest.approx(52, abs=0.01)
    assert result["duty_q_pct"] == pytest.approx(49, abs=0.01)
    assert result["duty_min_pct"] == pytest.approx(48, abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(52, abs=0.01)


def test_duty_does_not_move_the_phase():
    # A wider Q pulse centred on the same point moves both Q edges by the same amount in opposite directions.
    widen = 0.02 * PERIOD / 2
    result = measure(q_delay=10e-12 + PERIOD / 4 - widen, q_duty=0.52)
    assert result["lag_rise_deg"] == pytest.approx(90 - 3.6, abs=0.01)
    assert result["lag_fall_deg"] == pytest.approx(90 + 3.6, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(0, abs=0.01)


# SWAPPED AND INVERTED OUTPUTS

def test_swapped_i_and_q_shows():
    ip, in_ = leg_pair(10e-12)
    qp, qn = leg_pair(10e-12 + PERIOD / 4)
    result = quadrature.quadrature(TIME, qp, qn, ip, in_, 2 * PERIOD, 20)
    assert result["lag_deg"] == pytest.approx(270, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("leg", ["i", "q"])
def test_inverted_leg_shows(leg):
    ip, in_ = leg_pair(10e-12)
    qp, qn = leg_pair(10e-12 + PERIOD / 4)
    if leg == "i":
        ip, in_ = in_, ip
    else:
        qp, qn = qn, qp
    result = quadrature.quadrature(TIME, ip, in_, qp, qn, 2 * PERIOD, 20)
    assert result["phase_error_deg"] == pytest.approx(180, abs=0.01)


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("i_duty, q_duty", [(0.47, 0.51), (0.51, 0.47), (0.53, 0.50), (0.50, 0.53)])
def test_duty_extremes_in_both_orders(i_duty, q_duty):
    result = measure(i_duty=i_duty, q_duty=q_duty)
    values = [100 * i_duty, 100 - 100 * i_duty, 100 * q_duty, 100 - 100 * q_duty]
    assert result["duty_min_pct"] == pytest.approx(min(values), abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(max(values), abs=0.01)


@pytest.mark.parametrize("values", [[48.0, 52.0, 50.5], [52.0, 48.0, 50.5], [50.5, 52.0, 48.0]])
def test_extremes_in_every_order(values):
    assert quadrature.extremes(values) == (48.0, 52.0)


def test_lead_and_lag_of_q_in_both_orders():
    early = measure(q_delay=10e-12 + PERIOD * 88 / 360)
    late = measure(q_delay=10e-12 + PERIOD * 92 / 360)
    assert early["phase_error_deg"] == pytest.approx(2, abs=0.01)
    assert late["phase_error_deg"] == pytest.approx(2, abs=0.01)
    assert early["lag_deg"] < 90 < late["lag_deg"]


# MISSING AND GARBLED INPUT

def test_too_few_cycles_raise():
    with pytest.raises(MeasureError):
        measure(cycles=60)


def test_flat_output_raises():
    ip, in_ = leg_pair(10e-12)
    flat = np.full_like(TIME, 1.6)
    with pytest.raises(MeasureError):
        quadrature.quadrature(TIME, ip, in_, flat, flat, 2 * PERIOD, 20)


def test_output_at_the_wrong_rate_raises():
    ip, in_ = leg_pair(10e-12)
    slow = np.mod(TIME, 2 * PERIOD) < PERIOD
    with pytest.raises(MeasureError):
        quadrature.quadrature(TIME, ip, in_, 1.6 + 0.1 * slow, 1.6 - 0.1 * slow, 2 * PERIOD, 15)


def test_unsteady_clock_raises():
    rises = np.cumsum(np.r_[0, np.full(10, PERIOD)])
    rises[6] += 0.05 * PERIOD
    with pytest.raises(MeasureError):
        quadrature.steady_period(rises, 10)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "empty"])
def test_garbled_waveform_raises(damage):
    ip, in_ = leg_pair(10e-12)
    qp, qn = leg_pair(10e-12 + PERIOD / 4)
    time = TIME.copy()
    if damage == "nan":
        qp = qp.copy()
        qp[500] = np.nan
    elif damage == "short":
        qn = qn[:-1]
    elif damage == "backwards":
        time[700] = time[699]
    else:
        time, ip, in_, qp, qn = (np.array([]),) * 5
    with pytest.raises(MeasureError):
        quadrature.quadrature(time, ip, in_, qp, qn, 2 * PERIOD, 20)


def test_extremes_of_nothing_raise():
    with pytest.raises(MeasureError):
        quadrature.extremes([])


def test_division_ratio_of_a_known_clock():
    clock = np.arange(50) * PERIOD / 2
    assert quadrature.division_ratio(clock, PERIOD, 40) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        quadrature.division_ratio(clock[:10], PERIOD, 40)


# SECOND MISMATCH DRAW

MISMATCH_HEADER = """* slow sample 7
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=7 reltol=1e-3
.temp 125
"""


def test_redraw_moves_only_the_seed():
    lines = quad.redrawn_header(MISMATCH_HEADER, 1000).splitlines()
    assert lines[4] == ".option seed=1007 reltol=1e-3"
    assert lines[:4] + lines[5:] == MISMATCH_HEADER.splitlines()[:4] + MISMATCH_HEADER.splitlines()[5:]


def test_redraw_of_two_samples_stays_apart():
    first = quad.redrawn_header(MISMATCH_HEADER, 1000)
    second = quad.redrawn_header(MISMATCH_HEADER.replace("seed=7 ", "seed=8 "), 1000)
    assert "seed=1007 " in first and "seed=1008 " in second


@pytest.mark.parametrize("header", [
    MISMATCH_HEADER.replace(".option seed=7 reltol=1e-3\n", ""),
    MISMATCH_HEADER.replace("seed=7", "seed=x7"),
    MISMATCH_HEADER + ".option seed=9\n",
    MISMATCH_HEADER.replace("_mismatch", ""),
    "",
])
def test_redraw_of_a_garbled_header_raises(header):
    with pytest.raises(ValueError):
        quad.redrawn_header(header, 1000)


@pytest.mark.parametrize("offset", [0, -5])
def test_redraw_needs_a_positive_offset(offset):
    with pytest.raises(ValueError):
        quad.redrawn_header(MISMATCH_HEADER, offset)
