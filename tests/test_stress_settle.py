import sys
from pathlib import Path

import numpy as np
import pytest

from model import ratings
from model.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stress  # noqa: E402

TIME = np.linspace(0, 12e-9, 12001)
TANK = 16e9

PAIR = (Path(__file__).parent / "cases" / "ratings_pair.sp").read_text()


def pair_wave(first, second):
    """Drains a and b and emitters e1 and e2 (below 1.8 V) follow the two traces."""
    zero = np.zeros_like(TIME)
    return {"time": TIME, "a": first, "b": second, "g1": zero, "g2": zero, "vdd": zero + 1.8,
            "b1": zero + 0.9, "b2": zero + 0.9, "e1": 1.8 - first, "e2": 1.8 - second}


# DRIFT OF ONE TRACE

def test_ramp_drifts_by_its_slope_over_the_span():
    rising = 1.0 + 1.5e6 * TIME
    assert ratings.drift(TIME, rising) == pytest.approx(3.0e-3, rel=1e-3)
    assert ratings.drift(TIME, 2.0 - rising) == pytest.approx(-3.0e-3, rel=1e-3)
    assert ratings.drift(TIME, rising, span=1e-9) == pytest.approx(1.5e-3, rel=1e-3)
    assert ratings.settled_from(TIME, rising) is None
    assert ratings.settled_from(TIME, 2.0 - rising) == pytest.approx(4e-9, abs=0.11e-9)


def test_steady_oscillation_has_no_drift():
    steady = 0.9 + 0.4 * np.sin(2 * np.pi * TANK * TIME)
    assert abs(ratings.drift(TIME, steady)) < 1e-4
    assert ratings.settled_from(TIME, steady) == pytest.approx(4e-9, abs=0.11e-9)


def test_grid_that_ends_a_rounding_error_short_of_two_spans():
    # a 16 ns run, whose 0.1 ns grid from its end lands just under 4 ns
    time = np.linspace(0, 16e-9, 16001)
    assert np.arange(16e-9, 4e-9, -1e-10)[-1] - 2 * 2e-9 < 0
    assert ratings.settled_from(time, np.ones_like(time)) == pytest.approx(4.1e-9, abs=0.11e-9)


def test_growing_swing_is_still_drifting():
    # swing 0.4 V, still growing by 2.5 mV over the last 2 ns
    amplitude = 0.4 - 2.5e-3 / (1 - np.exp(-1.0)) * np.exp(-(TIME - 10e-9) / 2e-9)
    growing = 0.9 + amplitude * np.sin(2 * np.pi * TANK * TIME)
    # the last crests stand 47 ps before each span's end
    assert ratings.drift(TIME, growing) == pytest.approx(2.5e-3 * np.exp(0.047 / 2), rel=0.005)
    assert ratings.settled_from(TIME, growing) is None


def test_settling_time_of_an_exponential():
    # 0.1718 exp(-t / 2 ns) falls under 2 mV at 8.906 ns
    settling = 1.0 - 0.1 * np.exp(-TIME / 2e-9)
    assert ratings.settled_from(TIME, settling) == pytest.approx(8.906e-9, abs=0.11e-9)
    assert ratings.settled_from(TIME, settling, limit=4e-3) == pytest.approx(7.52e-9, abs=0.11e-9)
    assert ratings.settled_from(TIME, 2.0 - settling) == pytest.approx(4e-9, abs=0.11e-9)


def test_early_overshoot_does_not_hide_a_late_rise():
    # a start-up spike above everything that follows, then a rise of 4 mV over the last 2 ns
    trace = 1.0 + 2e6 * TIME
    trace[TIME < 0.2e-9] = 1.2
    assert ratings.drift(TIME, trace) == pytest.approx(4e-3, rel=1e-3)


def spikes(heights):
    """A 1.2 V level with one switching spike a reference period, of the given heights."""
    trace = np.full_like(TIME, 1.2)
    for index, height in enumerate(heights):
        trace[np.abs(TIME - (index + 0.5) * 2e-9) < 20e-12] = height
    return trace


def test_running_peak_keeps_an_earlier_spike():
    trace = spikes([1.40, 1.45, 1.51, 1.44, 1.46, 1.42])
    assert ratings.drift(TIME, trace) == pytest.approx(-0.04)
    assert ratings.drift(TIME, trace, running=True) == 0.0
    assert ratings.settled_from(TIME, trace, running=True) == pytest.approx(7.0e-9, abs=0.11e-9)


def test_running_peak_sees_a_new_spike_in_the_last_span():
    trace = spikes([1.40, 1.45, 1.48, 1.44, 1.46, 1.485])
    assert ratings.drift(TIME, trace, running=True) == pytest.approx(5e-3)
    assert ratings.settled_from(TIME, trace, running=True) is None


@pytest.mark.parametrize("time, volts", [
    (TIME[:3000], np.ones(3000)),
    (TIME, np.ones(TIME.size - 1)),
    (TIME, np.where(TIME > 11e-9, np.nan, 1.0)),
    (TIME[::-1], np.ones(TIME.size)),
    (np.array([0.0]), np.array([1.0])),
])
def test_short_or_garbled_trace_raises(time, volts):
    with pytest.raises(MeasureError):
        ratings.drift(time, volts)
    with pytest.raises(MeasureError):
        ratings.settled_from(time, volts)


def test_span_with_no_time_point_raises():
    sparse = np.array([0.0, 1e-9, 5e-9, 6e-9])
    with pytest.raises(MeasureError):
        ratings.drift(sparse, np.ones(4), span=2e-9)


# WORST DEVICE OVER TIME

@pytest.mark.parametrize("reverse", [False, True])
def test_envelope_follows_the_worse_device_in_both_orders(reverse):
    falling = 1.30 - 1.5e7 * TIME           # worse until 5 ns
    rising = 1.20 + 5e6 * TIME              # worse after 5 ns
    devices = ratings.flatten(PAIR)
    wave = pair_wave(falling, rising) if not reverse else pair_wave(rising, falling)
    if reverse:
        devices = devices[::-1]
    found = ratings.envelopes(devices, wave, 0.25e-9)
    time, volts = found["lv_mos_max_v"]
    assert np.allclose(volts, np.maximum(falling, rising))
    assert ratings.drift(time, volts) == pytest.approx(10e-3, rel=1e-3)
    assert found["hbt_vce_mean_max_v"][1][-1] == pytest.approx(rising[-1] - 5e6 * 0.125e-9, abs=1e-5)
    assert found["hbt_vce_mean_max_v"][1][0] == pytest.approx(falling[0] - 1.5e7 * 0.125e-9, abs=1e-5)


def test_settling_of_a_run_names_every_figure():
    steady = np.full_like(TIME, 0.9)
    creeping = 1.0 + 1.5e6 * TIME
    found = ratings.settling(ratings.flatten(PAIR), pair_wave(steady, creeping), 0.25e-9)
    assert set(found) == set(ratings.FIGURES) - {"hv_mos_max_v"}
    assert found["lv_mos_max_v"][0] == pytest.approx(3e-3, rel=1e-3)
    assert found["lv_mos_max_v"][1] is None
    assert found["hbt_vcb_max_v"] == (pytest.approx(0.0), pytest.approx(4e-9, abs=0.11e-9))


def test_settling_without_devices_raises():
    with pytest.raises(MeasureError):
        ratings.settling([], pair_wave(TIME, TIME), 0.25e-9)


# WORST DRIFT OF A BENCH

@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_drift_keeps_the_larger_rise_in_both_orders(first_worse):
    one = {"lv_mos_max_v": (1.0e-3, 5e-9), "hbt_veb_rev_max_v": (3.5e-3, None), "hv_mos_max_v": (-6e-3, 4e-9)}
    two = {"lv_mos_max_v": (2.5e-3, None), "hbt_vcb_max_v": (0.2e-3, 9e-9)}
    runs = {"one": one, "two": two} if first_worse else {"two": two, "one": one}
    assert ratings.worst_drift(runs) == (pytest.approx(3.5e-3), "one", "hbt_veb_rev_max_v")
    two["lv_mos_max_v"] = (4.0e-3, None)
    assert ratings.worst_drift(runs) == (pytest.approx(4.0e-3), "two", "lv_mos_max_v")


def test_worst_drift_of_nothing_raises():
    with pytest.raises(MeasureError):
        ratings.worst_drift({})
    with pytest.raises(MeasureError):
        ratings.worst_drift({"one": {}})


# BENCH RULES

def test_vco_runs_last_the_margin_past_their_settling():
    assert stress.vco_stop(19.0e-9) == pytest.approx(23e-9)
    assert stress.vco_stop(20.0e-9) == pytest.approx(24e-9)
    assert set(stress.VCO_SETTLED) == set(stress.GRID)
    for settled in stress.VCO_SETTLED.values():
        assert stress.vco_stop(settled) >= stress.VCO_MARGIN * settled


def code_grid(peak):
    """{(vb, it): {"hbt_veb_rev_max_v": peak(vb, it)}} over the stress grid."""
    return {(vb, it): {"hbt_veb_rev_max_v": peak(vb, it)} for vb in stress.GRID for it in stress.GRID}


def test_a_grid_falling_in_vb_and_rising_in_it_is_monotonic():
    assert stress.monotonic_misses(code_grid(lambda vb, it: 0.9 - 0.01 * vb + 0.004 * it)) == []


def test_a_peak_that_turns_back_is_named():
    def peak(vb, it):
        return 0.9 - 0.01 * vb + (0.08 if (vb, it) == (5, 10) else 0.0)
    misses = stress.monotonic_misses(code_grid(peak))
    assert {(figure, moving, held) for figure, moving, held, _ in misses} == {
        ("hbt_veb_rev_max_v", "vb", 10), ("hbt_veb_rev_max_v", "it", 5)}


def test_a_turn_within_the_slack_passes_and_past_it_fails():
    def peak(turn):
        return lambda vb, it: {0: 0.80, 5: 0.85, 10: 0.85 - turn, 15: 0.90}[vb]
    assert stress.monotonic_misses(code_grid(peak(0.004))) == []
    assert len(stress.monotonic_misses(code_grid(peak(0.02)))) == len(stress.GRID)


def test_a_grid_with_a_hole_raises():
    grid = code_grid(lambda vb, it: 0.5)
    del grid[(15, 0)]
    with pytest.raises(MeasureError):
        stress.monotonic_misses(grid)


@pytest.mark.parametrize("name, rule", [
    ("vco_vb3", (2e-9, False)), ("vco_vcvdd", (2e-9, False)), ("chain", (2e-9, False)),
    ("pump_ahead_free", (2e-9, False)), ("counter", (2e-9, True)), ("enable", (100e-9, False)),
    ("ramp", (100e-9, False)),
])
def test_every_run_type_has_its_rule(name, rule):
    assert stress.settle_rule(name) == pytest.approx(rule)


def test_unknown_run_has_no_rule():
    with pytest.raises(MeasureError):
        stress.settle_rule("tune_b7")


def test_settle_line_names_a_run_still_rising():
    settled = {"lv_mos_max_v": (0.5e-3, 6e-9), "hbt_vcb_max_v": (1.5e-3, 19.1e-9)}
    assert stress.settle_line("vco_vb0", settled) == (
        "# vco_vb0: peak rose +1.50 mV (hbt_vcb_max_v) over the last 2 ns, under 2 mV from 19.1 ns")
    settled["hbt_veb_rev_max_v"] = (2.4e-3, None)
    assert stress.settle_line("vco_vb0", settled).endswith("+2.40 mV (hbt_veb_rev_max_v) over the last 2 ns, "
                                                            "still rising")


# BASE BIAS SAG

def sagging_base(sag, start=1.5):
    """vbase that falls by `sag` over the first 4 ns and then ripples at 32 GHz about its new level."""
    fall = sag * np.minimum(TIME / 4e-9, 1.0)
    return {"time": TIME, "vbase": start - fall + 0.02 * np.sin(2 * np.pi * 2 * TANK * TIME)}


@pytest.mark.parametrize("sag", [0.004, 0.012, -0.003])
def test_sag_is_the_operating_point_less_the_late_mean(sag):
    assert stress.base_sag(sagging_base(sag), 4 / TANK) == pytest.approx(sag, abs=2e-4)


def test_sag_reads_the_last_window_and_not_the_fall():
    wave = sagging_base(0.010)
    assert stress.base_sag(wave, 4 / TANK) == pytest.approx(0.010, abs=2e-4)
    assert stress.base_sag(wave, 11e-9) < 0.0095


def test_sag_needs_vbase():
    wave = sagging_base(0.01)
    del wave["vbase"]
    with pytest.raises(MeasureError):
        stress.base_sag(wave, 4 / TANK)


def test_sag_needs_points_in_its_window():
    with pytest.raises(MeasureError):
        stress.base_sag(sagging_base(0.01), 0.0)


def metered(mean, ripple=40e-6):
    wave = sagging_base(0.0)
    wave["i(vbasemeter)"] = mean * np.minimum(TIME / 4e-9, 1.0) + ripple * np.sin(2 * np.pi * 2 * TANK * TIME)
    return wave


@pytest.mark.parametrize("mean", [25e-6, 60e-6])
def test_base_current_is_the_late_mean(mean):
    assert stress.base_current(metered(mean), 4 / TANK) == pytest.approx(mean, rel=0.01)


def test_base_current_needs_its_meter():
    wave = metered(25e-6)
    del wave["i(vbasemeter)"]
    with pytest.raises(MeasureError):
        stress.base_current(wave, 4 / TANK)
