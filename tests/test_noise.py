import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

CASES = Path(__file__).parent / "cases"
PERIOD = 62.5e-12


def kicked_crossings(sensitivity, kicks, count=200, drift=0.02e-15, ringing=0.0):
    """Rising crossings of an ideal oscillator with a slow drift of its period and a phase step at every kick.

    A kick of charge q at a point of sensitivity h advances every later crossing by h q T / (2 pi).
    `ringing` adds a decaying wobble to the first few crossings after each kick. Returns the crossings
    and the phase of every kick, in cycles after the crossing before it.
    """
    index = np.arange(count)
    crossings = index * PERIOD + drift * index ** 2
    phases = []
    for kick in kicks:
        last = int(np.searchsorted(crossings, kick.time)) - 1
        phase = (kick.time - crossings[last]) / (crossings[last + 1] - crossings[last])
        phases.append(phase)
        after = index > last
        crossings[after] -= sensitivity(kick.node, phase) * kick.charge * PERIOD / (2 * math.pi)
        crossings[last + 1:last + 5] += ringing * np.exp(-np.arange(4))
    return crossings, phases


def cosine(node, phase):
    amplitude = 3.5e12 if node == "tp" else -1.2e12
    return amplitude * math.cos(2 * math.pi * phase) + 0.4e12 * math.sin(4 * math.pi * phase)


def plan(count=16, spacing=10):
    kicks = []
    for number in range(count):
        node = ("tp", "cp")[number % 2]
        phase = (number // 2 + 0.5 * (number % 2)) / (count // 2)
        kicks.append(noise.Kick((noise.WARM_CYCLES + number * spacing + phase) * PERIOD,
                                noise.KICK_CHARGE, node))
    return kicks


# ISF EXTRACTION

@pytest.mark.parametrize("count, spacing", [(16, 10), (20, 8)])
def test_isf_recovers_known_steps_through_drift_and_ringing(count, spacing):
    kicks = plan(count, spacing)
    crossings, phases = kicked_crossings(cosine, kicks, ringing=50e-15)
    results = noise.isf_from_crossings(crossings, kicks)
    assert len(results) == len(kicks)
    for kick, result, expected_phase in zip(kicks, results, phases):
        assert result.node == kick.node
        assert abs((result.phase - expected_phase + 0.5) % 1.0 - 0.5) < 2e-3
        assert result.sensitivity == pytest.approx(cosine(kick.node, expected_phase), abs=0.02e12)


def test_isf_sign_follows_the_step():
    kicks = plan()
    advance = noise.isf_from_crossings(kicked_crossings(lambda node, phase: 2e12, kicks)[0], kicks)
    delay = noise.isf_from_crossings(kicked_crossings(lambda node, phase: -2e12, kicks)[0], kicks)
    assert all(result.sensitivity == pytest.approx(2e12, rel=1e-3) for result in advance)
    assert all(result.sensitivity == pytest.approx(-2e12, rel=1e-3) for result in delay)


def test_isf_series_and_rms():
    phases = np.linspace(0, 1, 12, endpoint=False) + 0.01
    values = [cosine("tp", phase) for phase in phases]
    series = noise.fit_isf(phases, values, order=2)
    assert series[1] == pytest.approx(3.5e12, rel=1e-9)
    assert series[4] == pytest.approx(0.4e12, rel=1e-9)
    assert noise.isf_value(series, 0.1)[0] == pytest.approx(cosine("tp", 0.1), rel=1e-9)


def test_isf_missing_crossing_raises():
    kicks = plan()
    crossings = kicked_crossings(cosine, kicks)[0]
    with pytest.raises(noise.NoiseError, match="irregular"):
        noise.isf_from_crossings(np.delete(crossings, 90), kicks)


def test_isf_too_few_crossings_raises():
    kicks = plan()
    with pytest.raises(noise.NoiseError):
        noise.isf_from_crossings(kicked_crossings(cosine, kicks)[0][:40], kicks)


def test_isf_too_few_kicks_for_the_series_raises():
    with pytest.raises(noise.NoiseError):
        noise.fit_isf([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0, 4.0], order=3)


# INTEGRATION

def test_integration_of_minus_20_db_a_decade_against_the_closed_form():
    # L(f) = -100 dBc/Hz at 1 MHz falling 20 dB a decade: S(f) = 2e-10 (1e6/f)^2 rad^2/Hz
    freqs = np.logspace(3, 9, 13)
    ssb = -100 - 20 * np.log10(freqs / 1e6)
    closed = 2e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert noise.integrate_power_law(freqs, 2 * 10 ** (ssb / 10)) == pytest.approx(closed, rel=1e-9)
    jitter = math.sqrt(closed) / (2 * math.pi * 16e9)
    assert noise.jitter_seconds(freqs, ssb, 16e9) == pytest.approx(jitter, rel=1e-9)
    assert noise.jitter_seconds(freqs, ssb, 8e9) == pytest.approx(2 * jitter, rel=1e-9)


def test_integration_of_a_flat_and_a_minus_10_db_spectrum():
    freqs = np.array([1e3, 1e5, 1e9])
    assert noise.integrate_power_law(freqs, np.full(3, 1e-12)) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-9)
    assert noise.integrate_power_law(freqs, 1e-9 / freqs) == pytest.approx(1e-9 * math.log(1e4), rel=1e-9)


def test_integration_needs_the_whole_band():
    with pytest.raises(noise.NoiseError):
        noise.integrate_power_law([1e5, 1e9], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate_power_law([1e3, 1e9], [1.0, -1.0])


# NGSPICE OUTPUT

def test_printed_values_in_order():
    log = "onoise_spectrum = 1.5e-11\nother = 3\n  onoise_spectrum = 2.5e-11\n"
    assert list(noise.expect_values(log, "onoise_spectrum", 2)) == [1.5e-11, 2.5e-11]


def test_garbled_noise_output_raises():
    with pytest.raises(noise.NoiseError, match="unparsed"):
        noise.expect_values((CASES / "noise_frozen_garbled.log").read_text(), "onoise_spectrum", 3)


def test_short_noise_output_raises():
    with pytest.raises(noise.NoiseError, match="2 values"):
        noise.expect_values((CASES / "noise_frozen_short.log").read_text(), "onoise_spectrum", 3)


def test_missing_noise_output_raises():
    with pytest.raises(noise.NoiseError):
        noise.expect_values("", "onoise_spectrum", 1)
    with pytest.raises(noise.NoiseError):
        noise.run_seconds("Note: Simulation executed from .control section\n")


def test_nan_noise_output_raises():
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.expect_values("onoise_spectrum = nan\n", "onoise_spectrum", 1)


# SAMPLED EDGES AND HEADERS

def test_sampled_white_noise_folds_into_the_band():
    # 1e-16 V^2/Hz flat to 10 GHz on a 1 V/ns edge sampled at 500 MHz: in-band 1e-34 s^2/Hz plus the
    # aliased power 2 * 1e-34 * (1e10 - 2.5e8) / 5e8
    freqs = np.logspace(3, 10, 29)
    grid = np.array([1e4, 1e6, 1e8])
    density = noise.sampled_jitter_density(freqs, np.full(freqs.size, 1e-16), 1e9, 5e8, grid)
    expected = 1e-34 * (1 + 2 * (1e10 - 2.5e8) / 5e8)
    assert density == pytest.approx(np.full(3, expected), rel=1e-9)
    steeper = noise.sampled_jitter_density(freqs, np.full(freqs.size, 1e-16), 2e9, 5e8, grid)
    assert steeper == pytest.approx(density / 4, rel=1e-9)


def test_header_values_and_a_header_without_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib models mos_ss\n.temp 125\n.param vdd=1.71\n.param vddl=1.14\n")
    assert noise.header_values(header) == dict(corner="slow", vdd=1.71, vddl=1.14, temp=125.0)
    header.write_text("* slow\n.temp 125\n")
    with pytest.raises(noise.NoiseError):
        noise.header_values(header)


def test_lock_point_on_straight_tuning_lines():
    from model.loop import LoopParameters, Tuning
    parameters = LoopParameters.planned(Tuning.linear(16.9e9, 600e6, band_step=150e6))
    band, vc = noise.lock_point(parameters)
    assert band == 6
    assert parameters.frequency(band, vc) == pytest.approx(16e9, rel=1e-9)
    parameters = LoopParameters.planned(Tuning.linear(18.9e9, 100e6, band_step=10e6))
    with pytest.raises(noise.NoiseError):
        noise.lock_point(parameters)


# FROZEN POINTS

def sine_wave(cycles=6, steps=400, period=62.5e-12):
    time = np.arange(cycles * steps) * period / steps
    swing = 0.5 * np.sin(2 * math.pi * time / period + 0.3)
    return {"time": time, "v(tp)": 1.3 + swing, "v(tn)": 1.3 - swing, "v(cp)": 1.8 - 0.2 * swing,
            "v(cn)": 1.8 + 0.2 * swing, "v(vbase)": np.full_like(time, 1.3)}


def test_frozen_points_hold_both_crossings():
    wave = sine_wave()
    points = noise.cycle_points(wave, wave["time"][-1], 32)
    assert len(points) == 32
    assert [point["phase"] for point in points] == pytest.approx([number / 32 for number in range(32)])
    difference = [point["v"]["tp"] - point["v"]["tn"] for point in points]
    assert difference[0] == pytest.approx(0.0, abs=2e-3)
    assert difference[16] == pytest.approx(0.0, abs=2e-3)
    assert difference[8] == pytest.approx(1.0, abs=2e-3)
    assert difference[24] == pytest.approx(-1.0, abs=2e-3)


@pytest.mark.parametrize("count", [0, 1, 31])
def test_frozen_points_refuse_a_count_without_both_crossings(count):
    wave = sine_wave()
    with pytest.raises(noise.NoiseError):
        noise.cycle_points(wave, wave["time"][-1], count)


def test_frozen_points_need_a_full_cycle():
    wave = sine_wave()
    with pytest.raises(noise.NoiseError):
        noise.cycle_points(wave, wave["time"][100], 32)


# WELL REFERENCE PUSHING

def test_well_step_feeds_the_vco_through_a_series_source():
    deck = "t\nxvco vdd 0 vddl tp tn cp cn vc vbase itail vwell low high high high high vco\n.end"
    lines = noise.with_well_step(deck, 0.02).split("\n")
    assert lines[1] == "xvco vdd 0 vddl tp tn cp cn vc vbase itail vwellvco low high high high high vco"
    assert lines[2] == "vwellstep vwellvco vwell dc 0.02"


@pytest.mark.parametrize("deck", ["t\n.end", "xvco vdd 0 vddl tp tn cp cn vc vbase itail low high high high vco",
                                  "xvco a\nxvco b"])
def test_well_step_refuses_a_deck_without_one_wired_vco(deck):
    with pytest.raises(noise.NoiseError):
        noise.with_well_step(deck)


# SENSITIVITY RUNS

def _changed_lines(first, second):
    return sorted(set(first.split("\n")) ^ set(second.split("\n")))


def _pins_of(lines):
    """Code pins named on the bias instance lines that differ between two decks."""
    found = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "xbias":
            found.add(tuple(fields[5:13]))
    return found


@pytest.mark.parametrize("vb, it", [(8, 5), (13, 5), (2, 14), (15, 15)])
def test_each_sensitivity_run_moves_one_code_from_the_base(vb, it):
    codes = noise.sensitivity_codes(vb, it)
    assert codes["base"] == (vb, it)
    assert codes["vb"][1] == it and abs(codes["vb"][0] - vb) == noise.PUSH_STEP
    assert codes["it"][0] == vb and abs(codes["it"][1] - it) == noise.PUSH_STEP
    assert all(0 <= code <= noise.CODE_TOP for pair in codes.values() for code in pair)


def _bias_codes(deck):
    """(vb, it) on the single bias instance line of a deck."""
    lines = [line.split() for line in deck.split("\n") if line.startswith("xbias ")]
    assert len(lines) == 1
    bits = [{"high": 1, "low": 0}[pin] for pin in lines[0][5:13]]
    return tuple(int("".join(map(str, part)), 2) for part in (bits[:4], bits[4:]))


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_the_base_run_takes_its_corners_codes_and_each_pushing_run_moves_one(tmp_path, monkeypatch, corner):
    monkeypatch.setattr(noise.operating_codes, "TABLE", CASES / "operating_codes_good.csv")
    vb, it = {"typ": (8, 5), "slow": (11, 3), "fast": (2, 14)}[corner]
    values = {"corner": corner, "vdd": 1.8, "vddl": 1.2}
    benches = noise.sensitivity_benches(tmp_path, "header.spice", "netlist.spice", values)
    found = {name: _bias_codes(noise.period_deck(bench, 6, 0.9, 62.5e-12)) for name, bench in benches.items()}
    assert found == noise.sensitivity_codes(vb, it)
    assert found["base"] == (vb, it)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("moved", ["vb", "it"])
def test_the_pushing_and_bias_decks_differ_from_their_base_in_one_code_only(tmp_path, monkeypatch, moved, corner):
    monkeypatch.setattr(noise.operating_codes, "TABLE", CASES / "operating_codes_good.csv")
    values = {"corner": corner, "vdd": 1.8, "vddl": 1.2}
    benches = noise.sensitivity_benches(tmp_path, "header.spice", "netlist.spice", values)
    base, other = benches["base"], benches[moved]
    for build in (lambda b: noise.period_deck(b, 6, 0.9, 62.5e-12), lambda b: noise.bias_deck(b, 0.4)):
        changed = _changed_lines(build(base), build(other))
        assert changed and all(line.startswith("xbias ") for line in changed)
        (first, second) = sorted(_pins_of(changed))
        differing = [index for index in range(8) if first[index] != second[index]]
        side = range(0, 4) if moved == "vb" else range(4, 8)
        assert differing and all(index in side for index in differing)


# STEPS A CYCLE

def _largest_step(deck):
    fields = [line.split() for line in deck.split("\n") if line.startswith(".tran ")]
    assert len(fields) == 1
    return float(fields[0][4])


@pytest.mark.parametrize("period", [62.5e-12, 2e-9])
def test_jitter_and_frequency_runs_keep_their_steps_a_cycle(tmp_path, period):
    bench = noise.vco_bench(tmp_path, "header.spice", "netlist.spice", "typ", 1.8, 1.2, 8, 5)
    kicks = noise.node_plans(period, 4, 8)["tp"]
    isf = noise.isf_deck(bench, 6, 0.9, kicks, 40 * period, period, noise.JITTER_RUN["steps"])
    assert _largest_step(isf) == pytest.approx(period / 200, rel=1e-3)
    assert _largest_step(noise.period_deck(bench, 6, 0.9, period)) == pytest.approx(period / 50, rel=1e-3)
    transient, _ = noise.refbuf_decks(bench, 1 / period, 0.4)
    assert _largest_step(transient) == pytest.approx(period / 200, rel=1e-3)


def test_node_plans_give_each_node_its_own_run_with_interleaved_phases():
    period = 62.5e-12
    plans = noise.node_plans(period, 8, 10)
    assert sorted(plans) == ["cp", "tp"]
    for node, offset in (("tp", 0.0), ("cp", 0.5)):
        kicks = plans[node]
        assert [kick.node for kick in kicks] == [node] * 4
        cycles = [kick.time / period - noise.WARM_CYCLES for kick in kicks]
        assert [round(cycle, 6) for cycle in cycles] == [round(slot * 10 + (slot + offset) / 4, 6) for slot in range(4)]
