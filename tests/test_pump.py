import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pump  # noqa: E402


# NULL OFFSET

def test_null_offset_of_a_known_line():
    # 220 uA of pump current and a 5 ps offset of the null
    offsets = np.array([-20e-12, 20e-12])
    charges = 220e-6 * (offsets - 5e-12)
    assert pump.null_offset(offsets, charges) == pytest.approx(5e-12, abs=1e-15)


def test_null_offset_takes_the_order_as_given():
    offsets = [30e-12, -10e-12]
    charges = [220e-6 * (offset + 8e-12) for offset in offsets]
    assert pump.null_offset(offsets, charges) == pytest.approx(-8e-12, abs=1e-15)


def test_null_offset_refuses_swapped_edges():
    with pytest.raises(pump.PumpError):
        pump.null_offset([-20e-12, 20e-12], [4e-15, -4e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12], [1e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
    ([0, 1e-12], [1e-15, float("nan")]),
    ([0, 1e-12, 2e-12], [1e-15, 2e-15]),
])
def test_null_offset_refuses_bad_points(offsets, charges):
    with pytest.raises(pump.PumpError):
        pump.null_offset(offsets, charges)


# INTERPOLATION AT ZERO ERROR

def test_interpolate_at_zero():
    assert pump.interpolate_at([-10e-12, 30e-12], [100e-12, 140e-12]) == pytest.approx(110e-12)


def test_interpolate_refuses_a_target_outside():
    with pytest.raises(pump.PumpError):
        pump.interpolate_at([5e-12, 30e-12], [100e-12, 140e-12])


# WORST OVER VC

@pytest.mark.parametrize("values", [{0.4: -21e-12, 1.4: 12e-12}, {1.4: 12e-12, 0.4: -21e-12}])
def test_worst_magnitude_in_both_orders(values):
    assert pump.worst_magnitude(values) == (0.4, -21e-12)


def test_worst_magnitude_refuses_empty_and_nan():
    with pytest.raises(pump.PumpError):
        pump.worst_magnitude({})
    with pytest.raises(pump.PumpError):
        pump.worst_magnitude({0.9: float("nan"), 1.4: 1e-12})


# PULSE WIDTH

def pulse(start, width, edge=20e-12, stop=4e-9, high=1.2):
    time = np.linspace(0, stop, 40001)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return time, high * (rise - fall)


def test_pulse_width_of_a_known_pulse():
    time, value = pulse(1e-9, 130e-12)
    assert pump.pulse_width(time, value, 0.6, 0.5e-9) == pytest.approx(130e-12, abs=0.2e-12)


def test_pulse_width_takes_the_first_pulse_after_the_start():
    time, first = pulse(1e-9, 130e-12)
    _, second = pulse(2e-9, 260e-12)
    assert pump.pulse_width(time, first + second, 0.6, 1.5e-9) == pytest.approx(260e-12, abs=0.2e-12)


def test_pulse_width_refuses_a_missing_or_open_pulse():
    time, value = pulse(1e-9, 130e-12)
    with pytest.raises(pump.PumpError):
        pump.pulse_width(time, value, 0.6, 2e-9)
    time, value = pulse(3.95e-9, 130e-12)
    with pytest.raises(pump.PumpError):
        pump.pulse_width(time, value, 0.6, 3e-9)


# CHARGE

def test_charge_of_a_known_pulse():
    time = np.linspace(0, 2e-9, 2001)
    current = np.where((time >= 0.5e-9) & (time < 0.63e-9), 200e-6, 0.0)
    assert pump.charge(time, current, 0, 2e-9) == pytest.approx(26e-15, rel=0.01)


def test_charge_refuses_a_window_outside_the_run():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(pump.PumpError):
        pump.charge(time, np.zeros_like(time), 1e-9, 3e-9)


# FUNDAMENTAL OF THE RIPPLE

def test_fundamental_of_a_known_ripple_on_a_drift():
    period = 2e-9
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.2 * time / 10e-9 + 3e-3 * np.sin(2 * np.pi * time / period + 0.4)
    value += 1e-3 * np.sin(4 * np.pi * time / period)
    assert pump.fundamental(time, value, period, 2e-9, 3) == pytest.approx(3e-3, rel=0.01)


def test_fundamental_refuses_a_window_outside_the_run():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(pump.PumpError):
        pump.fundamental(time, np.zeros_like(time), 2e-9, 1e-9, 2)


# NULL AT THE LOCK VOLTAGE

def test_null_at_interpolates_between_held_points():
    nulls = {1.4: 30e-12, 0.4: -10e-12, 0.9: 0.0}
    assert pump.null_at(1.15, nulls) == pytest.approx(15e-12)
    assert pump.null_at(0.65, nulls) == pytest.approx(-5e-12)


def test_null_at_refuses_a_voltage_outside():
    with pytest.raises(pump.PumpError):
        pump.null_at(1.5, {0.4: 0.0, 1.4: 1e-12})
    with pytest.raises(pump.PumpError):
        pump.null_at(0.9, {0.9: 0.0})


# SPUR

def test_spur_of_a_known_ripple():
    # 600 MHz/V and 100 uV of ripple swing the VCO by 60 kHz, 6e-5 of twice 500 MHz: -84.4 dBc
    assert pump.spur_dbc(600e6, 100e-6, 500e6) == pytest.approx(20 * math.log10(6e-5), abs=1e-9)


def test_spur_refuses_a_zero_gain():
    with pytest.raises(pump.PumpError):
        pump.spur_dbc(0, 100e-6)


# REFERENCE CYCLE

def test_cycle_edge_picks_the_edge_of_the_cycle():
    edges = [0.72e-9, 2.79e-9, 4.79e-9]
    assert pump.cycle_edge(edges, 2, first=0.5e-9) == pytest.approx(2.79e-9)


def test_cycle_edge_survives_a_missed_first_edge():
    assert pump.cycle_edge([2.93e-9, 4.93e-9], 2, first=0.5e-9) == pytest.approx(2.93e-9)


def test_cycle_edge_refuses_none_or_two():
    with pytest.raises(pump.PumpError):
        pump.cycle_edge([0.72e-9, 4.79e-9], 2, first=0.5e-9)
    with pytest.raises(pump.PumpError):
        pump.cycle_edge([2.2e-9, 2.9e-9], 2, first=0.5e-9)


# EDGE

def test_edge_10_90_of_a_ramp():
    time, value = pulse(1e-9, 1e-9, edge=50e-12)
    assert pump.edge_10_90(time, value, 0, 1.2, 0.5e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_edge_10_90_refuses_a_missing_edge():
    time, value = pulse(1e-9, 1e-9, edge=50e-12)
    with pytest.raises(pump.PumpError):
        pump.edge_10_90(time, value, 0, 1.2, 1.5e-9)


# FALLING EDGE

def test_edge_90_10_of_a_known_ramp():
    time = np.linspace(0, 2e-9, 20001)
    value = 1.2 - 1.2 * np.clip((time - 1e-9) / 50e-12, 0, 1)
    assert pump.edge_90_10(time, value, 0, 1.2, 0.5e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_edge_90_10_ignores_a_rising_edge():
    time = np.linspace(0, 2e-9, 20001)
    value = 1.2 * np.clip((time - 1e-9) / 50e-12, 0, 1)
    with pytest.raises(pump.PumpError):
        pump.edge_90_10(time, value, 0, 1.2, 0.5e-9)


# QUIET CURRENT

def test_mean_current_of_a_known_step():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, 0.0, 40e-9)
    assert pump.mean_current(time, current, 4e-9, 8e-9) == pytest.approx(30e-9, rel=1e-3)


def test_quiet_current_keeps_the_sign():
    time = np.linspace(0, 10e-9, 10001)
    low = np.zeros_like(time)
    assert pump.quiet_current(time, np.full_like(time, -3e-9), {"up": low}, 2e-9, 8e-9, 0.6) \
        == pytest.approx(-3e-9)


def test_quiet_current_refuses_a_pulse_in_the_window():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time > 6e-9) & (time < 6.1e-9), 1.2, 0.0)
    with pytest.raises(pump.PumpError):
        pump.quiet_current(time, np.zeros_like(time), {"up": up}, 2e-9, 8e-9, 0.6)


def test_quiet_current_refuses_a_window_outside_or_a_short_input():
    time = np.linspace(0, 10e-9, 10001)
    low = np.zeros_like(time)
    with pytest.raises(pump.PumpError):
        pump.quiet_current(time, low, {"up": low}, 8e-9, 12e-9, 0.6)
    with pytest.raises(pump.PumpError):
        pump.quiet_current(time, low, {"up": low[:-1]}, 2e-9, 8e-9, 0.6)


def quiet_results(before=-2e-9, after=4e-9, lead=60e-15, held=200e-6, zero=-3e-15):
    results = {}
    for case in ("enable", "ramp", "held"):
        for node in ("vc", "vi"):
            results[(case, "before", node)] = 0.0
            results[(case, "after", node)] = 0.0
        results[(case, "lead", "charge")] = lead
        results[(case, "zero", "charge")] = zero
    results[("held", "held", "vc")] = held
    results[("ramp", "before", "vc")] = before
    results[("held", "after", "vi")] = after
    return results


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_quiet_figures_print_the_largest_magnitude(capsys):
    pump.quiet_figures(quiet_results())
    assert figure(capsys.readouterr().out, "quiet_current_na") == pytest.approx(4.0)
    pump.quiet_figures(quiet_results(before=-5e-9))
    assert figure(capsys.readouterr().out, "quiet_current_na") == pytest.approx(5.0)


def test_quiet_figures_catch_a_stuck_up_current(capsys):
    pump.quiet_figures(quiet_results(after=160e-6))
    assert figure(capsys.readouterr().out, "quiet_current_na") == pytest.approx(160e3)


@pytest.mark.parametrize("lead, held", [(1e-15, 200e-6), (-60e-15, 200e-6), (60e-15, 5e-6)])
def test_quiet_figures_refuse_a_dead_pump(lead, held):
    with pytest.raises(pump.PumpError):
        pump.quiet_figures(quiet_results(lead=lead, held=held))


@pytest.mark.parametrize("zero", [320e-15, -40e-15])
def test_quiet_figures_refuse_a_stuck_current_in_the_pulsed_cycles(zero):
    with pytest.raises(pump.PumpError):
        pump.quiet_figures(quiet_results(zero=zero))
