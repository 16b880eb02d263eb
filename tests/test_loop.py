import dataclasses

import numpy as np
import pytest

from model import closed_form
from model.loop import Loop, LoopParameters, ModelError, Tuning

F_REF = 500e6
STEP = 50e-12


def parameters(ip, ii, r, c1, c2, rport=0.0, cport=0.0, kv=500e6, **changes):
    tuning = Tuning.linear(16e9, kv, band_step=150e6)
    base = LoopParameters(f_ref=F_REF, ratio=32, ip_up=ip, ip_dn=ip, ii_up=ii, ii_dn=ii, pulse=150e-12,
                          r=r, c1=c1, c2=c2, rport=rport, cport=cport, tuning=tuning)
    return dataclasses.replace(base, **changes)


def fixed_r1(**changes):
    """The filter that fixed the misplaced zero, without a control port."""
    return parameters(150e-6, 15e-6, 10e3, 35e-12, 0.5e-12, **changes)


def with_port(**changes):
    return parameters(200e-6, 20e-6, 6e3, 80e-12, 0.5e-12, rport=480.0, cport=3.0e-12, **changes)


def step_run(p, cycles=300):
    """Time-domain error after a fb lag of STEP, started in lock in band 0 at 0.9 V."""
    return Loop(p, 0, 0.9, 0.9, STEP).run(cycles).error


def closed_step(p, cycles=300, kv=500e6):
    # The pump's charge lands at each ref edge, half a cycle ahead of the continuous average.
    times = (np.arange(cycles) + 0.5) / F_REF
    return STEP * closed_form.step_error(p, kv, times)


def worst_share(a, b):
    return float(np.max(np.abs(a - b)) / STEP)


# CLOSED FORM

@pytest.mark.parametrize("kv, bandwidth, peaking", [(375e6, 3.5e6, 1.03), (750e6, 7.1e6, 0.60)])
def test_closed_form_gives_the_fixed_filter(kv, bandwidth, peaking):
    found, peak = closed_form.bandwidth_peaking(fixed_r1(), kv)
    assert found == pytest.approx(bandwidth, rel=0.02)
    assert peak == pytest.approx(peaking, abs=0.02)


@pytest.mark.parametrize("kv, bandwidth, peaking", [(300e6, 5.6e6, 3.0), (600e6, 10.3e6, 2.1)])
def test_closed_form_gives_the_misplaced_zero(kv, bandwidth, peaking):
    p = parameters(225e-6, 225e-6, 10e3, 16e-12, 0.8e-12)
    found, peak = closed_form.bandwidth_peaking(p, kv)
    assert found == pytest.approx(bandwidth, rel=0.02)
    assert peak == pytest.approx(peaking, abs=0.06)


def test_closed_form_slow_port_peaks():
    # 2.93 pF behind two 20 kohm gate resistors in parallel: 3.7 to 5.9 dB
    low = closed_form.bandwidth_peaking(fixed_r1(rport=10e3, cport=2.93e-12), 375e6)[1]
    high = closed_form.bandwidth_peaking(fixed_r1(rport=10e3, cport=2.93e-12), 750e6)[1]
    assert (low, high) == pytest.approx((3.7, 5.9), abs=0.1)


def test_closed_form_refuses_bad_gain():
    with pytest.raises(ModelError):
        closed_form.bandwidth_peaking(fixed_r1(), 0.0)


def test_closed_form_unstable_with_swapped_sign():
    with pytest.raises(ModelError):
        closed_form.step_error(fixed_r1(ip_up=-150e-6, ip_dn=-150e-6, ii_up=-15e-6, ii_dn=-15e-6),
                               500e6, [0.0])


# TIME DOMAIN AGAINST THE CLOSED FORM

@pytest.mark.parametrize("build", [fixed_r1, with_port])
def test_step_response_follows_closed_form(build):
    p = build()
    assert worst_share(step_run(p), closed_step(p)) < 0.01


@pytest.mark.parametrize("change", [
    dict(ip_up=300e-6, ip_dn=300e-6),
    dict(ip_up=100e-6, ip_dn=100e-6),
    dict(ip_up=20e-6, ip_dn=20e-6, ii_up=200e-6, ii_dn=200e-6),
])
def test_step_response_tells_a_wrong_pump(change):
    # the model run with the true pumps against the closed form of a wrong one
    p = with_port()
    wrong = with_port(**change)
    assert worst_share(step_run(p), closed_step(wrong)) > 0.05


def test_step_starts_at_its_error_and_falls():
    error = step_run(with_port(), cycles=40)
    assert error[0] == pytest.approx(STEP, abs=0.05e-12)
    assert error[1] < error[0]
    late = Loop(with_port(), 0, 0.9, 0.9, -STEP).run(40).error
    assert late[0] == pytest.approx(-STEP, abs=0.05e-12)
    assert late[1] > late[0]


# PUMPS AND PFD

def test_one_pulse_charges_each_node_from_its_own_pump():
    # R and the port far apart, so each node keeps the charge of its own pump for one cycle
    p = parameters(200e-6, 20e-6, 1e12, 80e-12, 0.5e-12, ip_dn=150e-6, ii_dn=10e-6)
    loop = Loop(p, 0, 0.9, 0.9, STEP)
    run = loop.run(2)
    charge_vc = p.ip_up * (STEP + p.pulse) - p.ip_dn * p.pulse
    charge_vi = p.ii_up * (STEP + p.pulse) - p.ii_dn * p.pulse
    assert run.vc[1] - run.vc[0] == pytest.approx(charge_vc / p.c2, rel=1e-3)
    assert run.vi[1] - run.vi[0] == pytest.approx(charge_vi / p.c1, rel=1e-3)


@pytest.mark.parametrize("up_extra, dn_extra", [(20e-6, 0.0), (0.0, 20e-6), (2e-6, 0.0), (0.0, 2e-6)])
def test_static_offset_from_pump_mismatch(up_extra, dn_extra):
    # Settled, the up and dn charges cancel: fb leads by pulse (U - D) / D when U > D.
    if up_extra > 10e-6 or dn_extra > 10e-6:
        changes = dict(ip_up=200e-6 + up_extra, ip_dn=200e-6 + dn_extra)
    else:
        changes = dict(ii_up=20e-6 + up_extra, ii_dn=20e-6 + dn_extra)
    p = with_port(**changes)
    up, dn = p.ip_up + p.ii_up, p.ip_dn + p.ii_dn
    expected = -p.pulse * (up - dn) / dn if up > dn else p.pulse * (dn - up) / up
    loop = Loop(p, 0, 0.9, 0.9, 0.0)
    error = loop.run(2500).error
    assert np.mean(error[-50:]) == pytest.approx(expected, abs=0.05e-12)


def test_window_flag_follows_the_error():
    inside = Loop(with_port(window=300e-12), 0, 0.9, 0.9, 250e-12)
    assert not inside.run(3).outside.any() and not inside.outwin
    outside = Loop(with_port(window=300e-12), 0, 0.9, 0.9, -350e-12)
    assert outside.run(3).outside.any() and outside.outwin
    outside.clear()
    assert not outside.outwin


# COUNT AND PRESET

def test_count_in_lock_and_free_running():
    # settled with fb 14 ps late, so no fb edge sits on a window edge
    locked = Loop(with_port(ip_dn=220e-6), 0, 0.9, 0.9, 14e-12)
    locked.run(2000)
    assert locked.count() == 512
    p = with_port()
    volts = 0.9 + 2.5 * 31.25e6 / 500e6             # 2.5 counts fast
    fast = Loop(p, 0, volts, volts)
    fast.preset(volts)
    assert fast.count() in (514, 515)
    slow = Loop(p, 1, 0.9, 0.9)                     # 150 MHz lower: 4.8 counts
    slow.preset(0.9)
    assert slow.count() in (507, 508)


def test_preset_pulls_both_nodes_and_release_lets_the_loop_act():
    p = with_port()
    loop = Loop(p, 0, 0.6, 0.5)
    loop.preset(0.9)
    loop.run(2000)                                  # 4 us, ten time constants of C1
    assert (loop.vc, loop.vi) == pytest.approx((0.9, 0.9), abs=1e-3)
    loop.release()
    run = loop.run(20)
    assert np.ptp(run.vc) > 1e-4


# TUNING TABLE AND PARAMETERS

def test_tuning_interpolates_and_gives_local_gain():
    volts = np.linspace(0.4, 1.4, 5)
    hertz = [15e9 + 0.4e9 * volts + 0.2e9 * volts**2 for _ in range(16)]
    tuning = Tuning(volts, hertz)
    assert tuning.frequency(3, 0.9) == pytest.approx(15e9 + 0.36e9 + 0.162e9, rel=1e-9)
    assert tuning.gain(3, 0.9) == pytest.approx(0.4e9 + 0.36e9, rel=0.02)
    assert tuning.gain(3, 1.3) > tuning.gain(3, 0.5)


@pytest.mark.parametrize("volts, hertz", [
    ([0.4, 1.4], [[16e9, 16.5e9]] * 15),
    ([1.4, 0.4], [[16e9, 16.5e9]] * 16),
    ([0.4, 1.4], [[16e9, np.nan]] * 16),
    ([0.4, 1.4], [[16e9, -1.0]] * 16),
])
def test_tuning_refuses_a_bad_table(volts, hertz):
    with pytest.raises(ModelError):
        Tuning(volts, hertz)


def test_unmeasured_band_raises():
    rows = [[np.nan, np.nan]] * 16
    rows[7] = [15.8e9, 16.3e9]
    tuning = Tuning([0.4, 1.4], rows)
    assert tuning.frequency(7, 0.9) == pytest.approx(16.05e9)
    with pytest.raises(ModelError):
        tuning.frequency(8, 0.9)


def test_parameters_round_trip(tmp_path):
    p = with_port(window=280e-12)
    p.save(tmp_path / "loop.json")
    back = LoopParameters.load(tmp_path / "loop.json")
    assert back.window == 280e-12 and back.ip_up == p.ip_up
    assert back.frequency(5, 1.1) == pytest.approx(p.frequency(5, 1.1))
    (tmp_path / "bad.json").write_text('{"f_ref": 5e8}')
    with pytest.raises(ModelError):
        LoopParameters.load(tmp_path / "bad.json")


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_skew_moves_the_null(skew):
    loop = Loop(with_port(skew=skew), 0, 0.9, 0.9, 0.0)
    error = loop.run(2500).error
    assert np.mean(error[-50:]) == pytest.approx(-skew, abs=0.05e-12)


@pytest.mark.parametrize("leak", [0.5e-6, -0.5e-6])
def test_leak_moves_the_null(leak):
    p = with_port(leak_vc=leak)
    loop = Loop(p, 0, 0.9, 0.9, 0.0)
    error = loop.run(3000).error
    expected = -leak / F_REF / (p.ip + p.ii)
    assert np.mean(error[-50:]) == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.parametrize("charge", [1e-15, -1e-15])
def test_extra_charge_moves_the_null(charge):
    p = with_port(charge_errors=(-100e-12, 100e-12), charge_vc=(charge, charge), charge_vi=(0.0, 0.0))
    error = Loop(p, 0, 0.9, 0.9, 0.0).run(3000).error
    # the same charge as a standing current moves the null alike
    expected = -charge / (p.ip + p.ii)
    assert np.mean(error[-50:]) == pytest.approx(expected, abs=0.05e-12)


def test_extra_charge_follows_the_error():
    # a charge that grows with the error raises the loop's gain, so the step settles faster
    gain = 100e-6
    p = with_port(charge_errors=(-100e-12, 100e-12), charge_vc=(-gain * 100e-12, gain * 100e-12),
                  charge_vi=(0.0, 0.0))
    plain = step_run(with_port(), 40)
    stronger = step_run(p, 40)
    assert np.all(np.abs(stronger[5:12]) < np.abs(plain[5:12]))
    assert step_run(dataclasses.replace(p, charge_vc=(gain * 100e-12, -gain * 100e-12)), 40)[10] > plain[10]


@pytest.mark.parametrize("changes", [dict(charge_errors=(0.0, 1e-12), charge_vc=(0.0,), charge_vi=(0.0, 0.0)),
                                     dict(charge_errors=(1e-12, 0.0), charge_vc=(0.0, 0.0), charge_vi=(0.0, 0.0)),
                                     dict(charge_errors=(0.0,), charge_vc=(0.0,), charge_vi=(0.0,))])
def test_extra_charge_refuses_a_bad_table(changes):
    with pytest.raises(ModelError):
        with_port(**changes)


def test_extra_charge_round_trips(tmp_path):
    p = with_port(charge_errors=(-1e-11, 2e-11), charge_vc=(1e-15, 2e-15), charge_vi=(0.0, 3e-16))
    p.save(tmp_path / "loop.json")
    back = LoopParameters.load(tmp_path / "loop.json")
    assert back.extra_charge(5e-12) == pytest.approx(p.extra_charge(5e-12))
    assert back.extra_charge(5e-12)[0] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_moved_reference_edges_move_the_error(shift):
    # a reference that steps later by `shift` at the 11th edge makes that edge's error smaller by it
    plain = Loop(with_port(), 0, 0.9, 0.9, 0.0).run(12).error
    reference = np.where(np.arange(12) >= 10, shift, 0.0)
    moved = Loop(with_port(), 0, 0.9, 0.9, 0.0, reference).run(12).error
    assert moved[:10] == pytest.approx(plain[:10], abs=1e-16)
    assert moved[10] - plain[10] == pytest.approx(-shift, abs=0.01e-12)


@pytest.mark.parametrize("reference", [[0.0, 0.6e-9], [0.0, np.nan], [[0.0]]])
def test_moved_reference_refuses_a_bad_train(reference):
    with pytest.raises(ModelError):
        Loop(with_port(), 0, 0.9, 0.9, 0.0, reference)
