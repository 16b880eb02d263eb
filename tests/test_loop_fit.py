import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import loop_fit
from model.loop import LoopParameters, Tuning
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# PUMPS

def charge_rows(up=200e-6, dn=180e-6, pulse=100e-12, delta=50e-12, vcs=(0.4, 0.9, 1.4)):
    rows = {}
    for vc in vcs:
        zero = up * pulse - dn * pulse
        rows[(vc, "zero")] = (zero, zero / 10)
        rows[(vc, "late")] = (zero + up * delta, (zero + up * delta) / 10)
        rows[(vc, "early")] = (zero - dn * delta, (zero - dn * delta) / 10)
    return rows


def test_pump_charges_give_each_gain():
    values = loop_fit.pump_charges(charge_rows(), 50e-12)[0.9]
    assert values["ip_up"] == pytest.approx(200e-6)
    assert values["ip_dn"] == pytest.approx(180e-6)
    assert values["ii_up"] == pytest.approx(20e-6)
    assert values["ii_dn"] == pytest.approx(18e-6)
    # the same charges explain themselves with no leak
    assert loop_fit.leaks(values, 100e-12, 0.0, 2e-9) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_pump_charges_refuse_swapped_errors():
    rows = charge_rows()
    for vc in (0.4, 0.9, 1.4):
        rows[(vc, "late")], rows[(vc, "early")] = rows[(vc, "early")], rows[(vc, "late")]
    with pytest.raises(MeasureError):
        loop_fit.pump_charges(rows, 50e-12)


def test_leaks_take_the_skew_into_account():
    values = loop_fit.pump_charges(charge_rows(up=200e-6, dn=200e-6), 50e-12)[0.9]
    # a skew of +20 ps widens up by 20 ps in the model, which the leak must take back
    leak_vc, _ = loop_fit.leaks(values, 100e-12, 20e-12, 2e-9)
    assert leak_vc == pytest.approx(-200e-6 * 20e-12 / 2e-9)
    leak_vc, _ = loop_fit.leaks(values, 100e-12, -20e-12, 2e-9)
    assert leak_vc == pytest.approx(200e-6 * 20e-12 / 2e-9)


def test_pump_at_interpolates_and_holds():
    rows = charge_rows(vcs=(0.4,))
    rows.update(charge_rows(up=100e-6, vcs=(1.4,)))
    currents = loop_fit.pump_charges(rows, 50e-12)
    assert loop_fit.pump_at(currents, 0.9)["ip_up"] == pytest.approx(150e-6)
    assert loop_fit.pump_at(currents, 0.2)["ip_up"] == pytest.approx(200e-6)
    assert loop_fit.pump_at(currents, 1.6)["ip_up"] == pytest.approx(100e-6)


# PFD

@pytest.mark.parametrize("up, dn, lag, pulse, skew", [
    (120e-12, 80e-12, 0.0, 80e-12, 40e-12),
    (80e-12, 120e-12, 0.0, 80e-12, -40e-12),
    (130e-12, 100e-12, 10e-12, 100e-12, 20e-12),
])
def test_pulse_and_skew(up, dn, lag, pulse, skew):
    assert loop_fit.pulse_and_skew(up, dn, lag) == pytest.approx((pulse, skew))


def test_pulse_refuses_a_missing_width():
    with pytest.raises(MeasureError):
        loop_fit.pulse_and_skew(float("nan"), 80e-12, 0.0)


def test_window_threshold_each_side():
    offsets = [100e-12, 200e-12, 300e-12, -100e-12, -200e-12, -300e-12]
    flags = [False, False, True, False, True, True]
    assert loop_fit.window_threshold(offsets, flags) == pytest.approx((250e-12, 150e-12))
    assert loop_fit.window_threshold(offsets[::-1], flags[::-1]) == pytest.approx((250e-12, 150e-12))


@pytest.mark.parametrize("flags", [[False] * 6, [True] * 6, [True, True, True, False, True, True]])
def test_window_threshold_refuses_an_open_sweep(flags):
    with pytest.raises(MeasureError):
        loop_fit.window_threshold([100e-12, 200e-12, 300e-12, -100e-12, -200e-12, -300e-12], flags)


# TUNING TABLE

def tank(band, vc):
    """1/f^2 linear in the bank code, with a varactor term whose weight falls with the band."""
    return (1 / 17.5e9 ** 2 + band * 2.4e-23) - (1 - 0.02 * band) * 3.5e-22 * (vc - 0.4) ** 1.3


def test_tuning_table_from_two_ends_of_each_band():
    grid = [0.4, 0.65, 0.9, 1.15, 1.4]
    points = {(7, vc): tank(7, vc) ** -0.5 for vc in grid}
    for band in (5, 6, 8, 9):
        points.update({(band, vc): tank(band, vc) ** -0.5 for vc in (0.4, 1.4)})
    tuning, extrapolated = loop_fit.tuning_table(points, grid, 7)
    assert extrapolated == [0, 1, 2, 3, 4, 10, 11, 12, 13, 14, 15]
    for band in (5, 9):
        assert tuning.frequency(band, 0.9) == pytest.approx(tank(band, 0.9) ** -0.5, rel=2e-5)
    assert tuning.frequency(12, 0.9) == pytest.approx(tank(12, 0.9) ** -0.5, rel=2e-4)
    assert tuning.frequency(5, 0.9) > tuning.frequency(9, 0.9)


def test_a_measured_point_off_the_fit_bends_the_band_without_a_kink():
    grid = [round(0.4 + 0.1 * step, 2) for step in range(11)]
    points = {(7, vc): tank(7, vc) ** -0.5 for vc in grid}
    points.update({(8, vc): tank(8, vc) ** -0.5 for vc in (0.4, 1.4)})
    points[(8, 0.9)] = tank(8, 0.9) ** -0.5 + 30e6          # 30 MHz above the band's fitted shape
    tuning, _ = loop_fit.tuning_table(points, grid, 7)
    for vc in (0.4, 0.9, 1.4):
        assert tuning.frequency(8, vc) == pytest.approx(points[(8, vc)], rel=1e-9)
    # the 30 MHz is spread over each half of the window, not over the 0.1 V step beside it (300 MHz/V)
    def error(vc):
        true = (tank(8, vc + 1e-4) ** -0.5 - tank(8, vc - 1e-4) ** -0.5) / 2e-4
        return tuning.gain(8, vc) - true
    assert 20e6 < error(0.85) < 100e6 and -100e6 < error(0.95) < -20e6
    assert error(0.55) == pytest.approx(error(0.85), abs=20e6)
    assert error(1.25) == pytest.approx(error(0.95), abs=20e6)


def test_tuning_table_needs_the_reference_over_the_grid():
    points = {(7, 0.4): 16e9, (7, 1.4): 16.4e9, (8, 0.4): 15.9e9, (8, 1.4): 16.3e9}
    with pytest.raises(MeasureError):
        loop_fit.tuning_table(points, [0.4, 0.9, 1.4], 7)


def test_locking_range_keeps_the_points_inside():
    tuning = Tuning.linear(16.0e9, 500e6, band_step=150e6)
    points = loop_fit.locking_range(tuning, [0, 1], step=0.1)
    # band 0 runs 15.75 to 16.25 GHz over the window, band 1 from 15.6 to 16.1 GHz
    assert sum(point.band == 0 for point in points) == 11
    assert sum(point.band == 1 for point in points) == 11
    slower = Tuning.linear(16.0e9, 400e6, band_step=150e6)
    points = loop_fit.locking_range(slower, [3], step=0.1)        # 15.6 GHz at 1.025 V
    assert [round(point.vc, 1) for point in points] == [1.1, 1.2, 1.3, 1.4]
    assert all(point.kv == pytest.approx(400e6, rel=1e-6) for point in points)


# LOOP FIGURES

def test_loop_over_range_follows_the_gain():
    tuning = Tuning.linear(16.0e9, 500e6)
    p = LoopParameters.planned(tuning)
    currents = loop_fit.pump_charges(charge_rows(up=200e-6, dn=200e-6), 50e-12)
    points = [loop_fit.RangePoint(0, 0.9, 16e9, 400e6), loop_fit.RangePoint(0, 1.0, 16.05e9, 800e6)]
    rows = loop_fit.loop_over_range(p, points, currents)
    assert rows[0][1] < rows[1][1]
    narrow, wide, _ = loop_fit.extremes(rows)
    assert narrow[0].kv == 400e6 and wide[0].kv == 800e6
    narrow, wide, _ = loop_fit.extremes(rows[::-1])
    assert narrow[0].kv == 400e6 and wide[0].kv == 800e6


def test_extremes_pick_peaking_in_both_orders():
    a = (loop_fit.RangePoint(0, 0.5, 16e9, 1), 3e6, 1.2)
    b = (loop_fit.RangePoint(1, 0.6, 16e9, 1), 5e6, 0.4)
    assert loop_fit.extremes([a, b])[2] is a
    assert loop_fit.extremes([b, a])[2] is a
    with pytest.raises(MeasureError):
        loop_fit.extremes([])


# STEP AGREEMENT

def test_step_share():
    transistor = np.array([80.0, 70.0, 60.0])
    assert loop_fit.step_share(transistor + [0, 8, -4], transistor, 80.0) == pytest.approx(0.1)
    assert loop_fit.step_share(transistor - [0, 8, -4], transistor, -80.0) == pytest.approx(0.1)


@pytest.mark.parametrize("model, step", [([80.0, 70.0], 80.0), ([80.0, 70.0, np.nan], 80.0),
                                         ([80.0, 70.0, 60.0], 0.0)])
def test_step_share_refuses_bad_runs(model, step):
    with pytest.raises(MeasureError):
        loop_fit.step_share(model, [80.0, 70.0, 60.0], step)


# WHOLE RESPONSE

def fitted(scale=1.0):
    """The present loop at typ, its pumps scaled."""
    tuning = Tuning.linear(16.0e9 - 0.13 * 560e6, 560e6)
    return LoopParameters(f_ref=500e6, ratio=32, ip_up=245e-6 * scale, ip_dn=224e-6 * scale,
                          ii_up=23.7e-6 * scale, ii_dn=21.3e-6 * scale, pulse=87e-12, r=5.98e3, c1=80e-12,
                          c2=0.48e-12, rport=491.0, cport=3.06e-12, tuning=tuning)


STARTS = {"phase": (1.03, 100e-12), "frequency": (0.9, 100e-12)}


@pytest.mark.parametrize("run", sorted(STARTS))
def test_response_share_passes_the_same_loop(run):
    vc, error = STARTS[run]
    transistor = loop_fit.model_errors(fitted(), 0, vc, vc, error, 160)
    assert loop_fit.response_share(loop_fit.model_errors(fitted(), 0, vc, vc, error, 160), transistor) < 1e-6


@pytest.mark.parametrize("run", sorted(STARTS))
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_response_share_fails_pumps_at_half_and_twice(run, scale):
    vc, error = STARTS[run]
    transistor = loop_fit.model_errors(fitted(), 0, vc, vc, error, 160)
    model = loop_fit.model_errors(fitted(scale), 0, vc, vc, error, 160)
    assert loop_fit.response_share(model, transistor) > 0.20
    # the worst is read in both orders
    assert loop_fit.response_share(transistor, model) > 0.20


def test_response_share_is_taken_over_the_largest_error():
    transistor = np.concatenate([[100.0, -20.0, -150.0], np.zeros(150)])
    model = transistor.copy()
    model[1] += 30.0
    assert loop_fit.response_share(model, transistor) == pytest.approx(0.2)


@pytest.mark.parametrize("cycles", [10, 149])
def test_response_share_needs_a_settled_run(cycles):
    with pytest.raises(MeasureError):
        loop_fit.response_share(np.ones(cycles), np.ones(cycles))


def test_response_share_refuses_a_garbled_run():
    transistor = np.linspace(100.0, 0.0, 160)
    with pytest.raises(MeasureError):
        loop_fit.response_share(transistor[:-1], transistor)
    broken = transistor.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        loop_fit.response_share(transistor, broken)


# RECORDED SETTLING RUNS
# The lock bench at typ wrote each run's errors with the model and the reference drift beside them,
# and the parameters it fitted from the run's charge table.

RECORDED = {"phase": 0.92715, "settle": 0.90174}         # each run's starting vc and vi, V


def recorded(name, scale=1.0):
    data = np.loadtxt(CASES / f"lock_typ_{name}.csv", delimiter=",", skiprows=2)
    parameters = LoopParameters.load(CASES / f"lock_typ_{name}_parameters.json")
    pump = {key: getattr(parameters, key) * scale for key in ("ip_up", "ip_dn", "ii_up", "ii_dn")}
    pump.update({key: tuple(np.array(getattr(parameters, key)) * scale) for key in ("charge_vc", "charge_vi")})
    parameters = dataclasses.replace(parameters, **pump)
    errors, reference = data[:, 1] * 1e-12, data[:, 3] * 1e-12
    band = parameters.tuning.measured()[0]
    model = loop_fit.model_errors(parameters, band, RECORDED[name], RECORDED[name], errors[0], errors.size,
                                  reference)
    return model, errors


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_recorded_run_meets_its_fitted_model(name):
    assert loop_fit.response_share(*recorded(name)) < 0.20


@pytest.mark.parametrize("name", sorted(RECORDED))
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_recorded_run_fails_pumps_at_half_and_twice(name, scale):
    assert loop_fit.response_share(*recorded(name, scale)) > 0.20


# CHARGE TABLE

ERRORS = np.array([-150, -80, -40, -20, -10, -5, 3, 6, 10, 20, 40, 80, 150]) * 1e-12


def rectangular(up=240e-6, dn=200e-6, pulse=90e-12, skew=-3e-12, extra=0.0, errors=ERRORS):
    """The charge table of rectangular pumps, widths as the PFD gives them, and a charge per cycle."""
    apart = errors + skew
    width_up = pulse + np.maximum(apart, 0.0)
    width_dn = pulse + np.maximum(-apart, 0.0)
    pulses = up * width_up - dn * width_dn
    return dict(errors=errors, q_vc=pulses + extra, q_vi=pulses / 10, up_width=width_up, dn_width=width_dn)


def test_charge_curve_gives_rectangular_pumps_back():
    gains, pulse, skew, (errors, extra_vc, extra_vi) = loop_fit.charge_curve(rectangular())
    assert gains["ip_up"] == pytest.approx(240e-6)
    assert gains["ip_dn"] == pytest.approx(200e-6)
    assert gains["ii_up"] == pytest.approx(24e-6)
    assert gains["ii_dn"] == pytest.approx(20e-6)
    assert (pulse, skew) == pytest.approx((90e-12, -3e-12))
    assert np.max(np.abs(extra_vc)) < 1e-20 and np.max(np.abs(extra_vi)) < 1e-21


@pytest.mark.parametrize("extra", [3e-15, -3e-15])
def test_charge_curve_keeps_a_charge_per_cycle_apart(extra):
    gains, _, _, (_, extra_vc, _) = loop_fit.charge_curve(rectangular(extra=extra))
    assert gains["ip_up"] == pytest.approx(240e-6)
    assert extra_vc == pytest.approx(np.full(ERRORS.size, extra), abs=1e-20)


def test_charge_curve_takes_a_bend_near_zero_as_extra_charge():
    table = rectangular()
    # the row nearest zero and the ends set the gains, so the bend lies between them
    bend = np.where((np.abs(ERRORS) < 15e-12) & (np.abs(ERRORS - 3e-12) > 1e-13), 2e-15 * np.sign(ERRORS), 0.0)
    table["q_vc"] = table["q_vc"] + bend
    _, _, _, (errors, extra_vc, _) = loop_fit.charge_curve(table)
    assert extra_vc == pytest.approx(bend, abs=1e-20)


def test_charge_curve_scales_with_the_pump_and_reads_rows_in_any_order():
    table = rectangular(up=480e-6, dn=400e-6)
    order = np.random.default_rng(3).permutation(ERRORS.size)
    shuffled = {key: np.asarray(value)[order] for key, value in table.items()}
    gains = loop_fit.charge_curve(shuffled)[0]
    assert (gains["ip_up"], gains["ip_dn"]) == pytest.approx((480e-6, 400e-6))


def test_charge_curve_refuses_a_pump_of_the_wrong_sign():
    table = rectangular()
    table["q_vc"] = -table["q_vc"]
    with pytest.raises(MeasureError):
        loop_fit.charge_curve(table)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "one side", "twice"])
def test_charge_curve_refuses_a_garbled_table(garble):
    table = rectangular()
    if garble == "missing":
        del table["dn_width"]
    elif garble == "nan":
        table["q_vi"] = table["q_vi"].copy()
        table["q_vi"][3] = np.nan
    elif garble == "short":
        table["q_vc"] = table["q_vc"][:-1]
    elif garble == "one side":
        table = rectangular(errors=ERRORS[ERRORS > 0])
    else:
        table = rectangular(errors=np.concatenate([ERRORS, [10e-12]]))
    with pytest.raises(MeasureError):
        loop_fit.charge_curve(table)


@pytest.mark.parametrize("extra", [2e-15, -2e-15])
def test_zero_charge_error(extra):
    table = rectangular(up=200e-6, dn=200e-6, skew=-3e-12, extra=extra)
    # 200 uA into vc and 20 uA into vi against the extra charge into vc alone
    expected = -extra / 220e-6 + 3e-12
    assert loop_fit.zero_charge_error(table) == pytest.approx(expected, abs=0.01e-12)
    reverse = {key: np.asarray(value)[::-1] for key, value in table.items()}
    assert loop_fit.zero_charge_error(reverse) == pytest.approx(expected, abs=0.01e-12)


def test_zero_charge_error_needs_a_crossing():
    table = rectangular(extra=1e-12)
    with pytest.raises(MeasureError):
        loop_fit.zero_charge_error(table)


def test_reference_drift_of_a_settling_buffer():
    drift = np.concatenate([np.linspace(0, -10e-12, 60), np.full(40, -10e-12)])
    edges = 1e-9 + 2e-9 * np.arange(100) + drift
    assert loop_fit.reference_drift(edges, 2e-9) == pytest.approx(drift, abs=1e-18)
    assert loop_fit.reference_drift(edges - 3e-12, 2e-9) == pytest.approx(drift, abs=1e-18)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 3e-9, 7e-9], [1e-9, 3e-9, 3.1e-9, 5e-9], [1e-9, np.nan]])
def test_reference_drift_refuses_a_missing_edge(edges):
    with pytest.raises(MeasureError):
        loop_fit.reference_drift(edges, 2e-9)
