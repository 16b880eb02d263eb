from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"


def square(time, period, delay, high=1.2, rise=20e-12):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, high, 0.0)


# WAVEFORM FILES

def test_read_wrdata_columns_and_edges():
    wave = measure.read_wrdata(CASES / "wrdata_two_edges.txt")
    assert set(wave) == {"time", "v(ref)", "v(fb)"}
    ref = measure.crossings(wave["time"], wave["v(ref)"], 0.6)
    fb = measure.crossings(wave["time"], wave["v(fb)"], 0.6)
    assert ref == pytest.approx([0.5e-10, 2.05e-9], abs=1e-15)
    assert fb == pytest.approx([1.5e-10, 2.15e-9], abs=1e-15)
    errors = measure.phase_errors(ref, fb, 2e-9)
    assert errors == pytest.approx([100e-12, 100e-12], abs=1e-15)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "absent.txt"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


# EDGES

def test_crossings_of_sine_give_its_period():
    time = np.linspace(0, 10e-9, 200001)
    value = np.sin(2 * np.pi * 1.6e9 * time)
    rising = measure.crossings(time, value, 0.0, "rise")
    falling = measure.crossings(time, value, 0.0, "fall")
    assert np.mean(np.diff(rising)) == pytest.approx(1 / 1.6e9, rel=1e-6)
    assert falling[0] == pytest.approx(0.5 / 1.6e9, rel=1e-4)
    assert rising[0] == pytest.approx(1 / 1.6e9, rel=1e-4)


def test_crossings_refuses_unknown_edge_and_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_phase_error_sign_follows_which_edge_is_late():
    time = np.linspace(0, 20e-9, 400001)
    ref = measure.crossings(time, square(time, 2e-9, 0.1e-9), 0.6)
    late = measure.crossings(time, square(time, 2e-9, 0.16e-9), 0.6)
    early = measure.crossings(time, square(time, 2e-9, 0.07e-9), 0.6)
    assert np.all(measure.phase_errors(ref, late, 2e-9) == pytest.approx(60e-12, abs=1e-13))
    assert np.all(measure.phase_errors(ref, early, 2e-9) == pytest.approx(-30e-12, abs=1e-13))


def test_phase_errors_refuse_empty_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1.0], 2.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1.0], [1.0], 0.0)


def test_edges_per_window_counts_32_and_catches_31():
    vco = np.arange(0, 64 * 62.5e-12, 62.5e-12) + 1e-12
    windows = np.array([0.0, 2e-9, 4e-9])
    assert list(measure.edges_per_window(vco, windows)) == [32, 32]
    assert list(measure.edges_per_window(vco[1:], windows)) == [31, 32]


def test_worst_abs_in_both_orders():
    assert measure.worst_abs([3e-12, -7e-12, 5e-12]) == -7e-12
    assert measure.worst_abs([5e-12, -7e-12, 3e-12][::-1]) == -7e-12
    assert measure.worst_abs([-2.0, 9.0]) == 9.0
    assert measure.worst_abs([9.0, -2.0]) == 9.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


# LOCK

def test_lock_decision_settled_and_not():
    settled = np.full(20, 12e-12)
    ones = np.ones(20, dtype=int)
    locked, error = measure.lock_decision(settled, ones)
    assert locked and error == pytest.approx(12e-12)

    drifting = np.linspace(0, 40e-12, 20)
    assert not measure.lock_decision(drifting, ones)[0]

    outside = np.full(20, 80e-12)
    assert not measure.lock_decision(outside, ones)[0]

    slipped = ones.copy()
    slipped[-3] = 2
    assert not measure.lock_decision(settled, slipped)[0]


def test_lock_decision_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(np.zeros(5), np.ones(5))


# POWER

def test_mean_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 30e-3)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8 * 20e-3, rel=1e-3)
    assert measure.mean_power(time, current, 1.8, 6e-9, 9e-9) == pytest.approx(1.8 * 30e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 1.8, 5e-9, 20e-9)


# CONTROL PORT

def test_port_rc_recovers_capacitor_behind_resistor():
    resistance, capacitance = 480.0, 3.0e-12
    for frequency in (1e6, 10e6, 200e6):
        omega = 2 * np.pi * frequency
        admittance = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        assert measure.port_rc(frequency, admittance) == pytest.approx((resistance, capacitance), rel=1e-9)


def test_port_rc_frequency_scale():
    # the same admittance read at twice the frequency is half the capacitance
    admittance = 1j * 2 * np.pi * 1e6 * 2e-12
    assert measure.port_rc(1e6, admittance)[1] == pytest.approx(2e-12)
    assert measure.port_rc(2e6, admittance)[1] == pytest.approx(1e-12)


@pytest.mark.parametrize("frequency, admittance", [
    (1e6, -1j * 2 * np.pi * 1e6 * 2e-12),    # an inductor, not a capacitor
    (1e6, 1e-3 - 1e-4j),                      # inductive with loss
    (1e6, 0),
    (0, 1j),
    (1e6, complex(float("nan"), 1)),
])
def test_port_rc_refuses_other_ports(frequency, admittance):
    with pytest.raises(measure.MeasureError):
        measure.port_rc(frequency, admittance)


# TEN CYCLES STARTED IN LOCK

def edge_list(name):
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    rows = [line.split(",") for line in lines[1:]]
    lists = {}
    for signal, moment, value in rows:
        lists.setdefault(signal, []).append((float(moment), float(value)))
    times, volts = zip(*lists["vi"])
    return ([t for t, _ in lists["ref"]], [t for t, _ in lists["fb"]], [t for t, _ in lists["tank"]],
            (np.array(times), np.array(volts)))


@pytest.mark.parametrize("tag, aim", [("early", 40e-12), ("late", -40e-12)])
def test_ten_cycles_pass_a_working_pump(tag, aim):
    ref, fb, tank, vi = edge_list(f"lock_edges_working_{tag}.csv")
    result = measure.ten_cycles(ref, fb, tank, vi, aim, 2e-9)
    assert result["count"] == pytest.approx(320, abs=1)
    assert result["errors"][0] == pytest.approx(aim, abs=1e-12)
    assert result["count_ok"] and result["aim_ok"] and result["sign_ok"]


def test_ten_cycles_fail_a_stuck_pump():
    early = measure.ten_cycles(*edge_list("lock_edges_stuck_pump_early.csv"), 40e-12, 2e-9)
    late = measure.ten_cycles(*edge_list("lock_edges_stuck_pump_late.csv"), -40e-12, 2e-9)
    # vi rises in both runs, so the late run moves against its own error, and the tank gains cycles
    assert late["vi_change"] > 0 and late["mean_error"] < 0
    assert not late["sign_ok"]
    assert not early["count_ok"] and not late["count_ok"]


def test_ten_cycles_catch_a_run_off_its_aim_and_a_swapped_aim():
    ref, fb, tank, vi = edge_list("lock_edges_working_early.csv")
    assert not measure.ten_cycles(ref, fb, tank, vi, 40e-12 + 25e-12, 2e-9)["aim_ok"]
    assert not measure.ten_cycles(ref, fb, tank, vi, -40e-12, 2e-9)["aim_ok"]


def test_ten_cycles_count_a_missing_tank_edge_and_a_divider_slip():
    ref, fb, tank, vi = edge_list("lock_edges_working_early.csv")
    inside = [edge for edge in tank if ref[0] <= edge < ref[10]]
    fewer = [edge for edge in tank if edge not in inside[100:102]]
    assert measure.ten_cycles(ref, fb, fewer, vi, 40e-12, 2e-9)["count"] == 318
    assert not measure.ten_cycles(ref, fb, fewer, vi, 40e-12, 2e-9)["count_ok"]


@pytest.mark.parametrize("cut", ["ref", "fb", "vi"])
def test_ten_cycles_refuse_a_short_run(cut):
    ref, fb, tank, vi = edge_list("lock_edges_working_late.csv")
    if cut == "ref":
        ref = ref[:8]
    elif cut == "fb":
        fb = fb[:5]
    else:
        vi = (vi[0][:5], vi[1][:5])
    with pytest.raises(measure.MeasureError):
        measure.ten_cycles(ref, fb, tank, vi, -40e-12, 2e-9)


def test_lock_decision_holds_the_residual_to_30_ps():
    ones = np.ones(20, dtype=int)
    assert measure.lock_decision(np.full(20, -28e-12), ones)[0]
    assert not measure.lock_decision(np.full(20, -35e-12), ones)[0]
    assert not measure.lock_decision(np.full(20, 35e-12), ones)[0]


def test_ten_cycles_refuse_a_garbled_reference():
    ref, fb, tank, vi = edge_list("lock_edges_working_early.csv")
    ref = list(ref)
    ref[3] += 0.5e-9
    with pytest.raises(measure.MeasureError):
        measure.ten_cycles(ref, fb, tank, vi, 40e-12, 2e-9)
