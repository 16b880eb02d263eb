import math
from pathlib import Path

import numpy as np
import pytest

from model import measure, noise

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "edge_cells.sp"
PORTS = {"vdd": "vddl", "vss": "0", "a": "a", "d": "d"}
LEVEL = 0.6


def chain():
    return noise.transistors("chain", "xc", PORTS, library=CELLS)


def chain_wave():
    return measure.read_wrdata(CASES / "edge_chain_wave.txt")


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# GROUPS

def test_groups_of_the_chain():
    devices = chain()
    assert len(devices) == 8
    _, nodes, inputs = noise.channel_group(devices, "xc.c")
    assert nodes == {"xc.c", "xc.mid"}
    assert inputs == ["xc.b", "xc.e"]
    assert noise.channel_group(devices, "d")[2] == ["xc.c"]
    assert noise.channel_group(devices, "xc.b")[2] == ["a"]


def test_groups_need_a_driver_and_known_devices():
    with pytest.raises(noise.NoiseError, match="nothing drives"):
        noise.channel_group(chain(), "a")
    with pytest.raises(noise.NoiseError, match="no edge model"):
        noise.transistors("divider", "xr", {"vdd": "vddl", "vss": "0", "a": "a", "y": "y"}, library=CELLS)
    with pytest.raises(noise.NoiseError, match="ports"):
        noise.transistors("chain", "xc", {"vdd": "vddl", "vss": "0", "a": "a"}, library=CELLS)
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.transistors("missing", "xm", {}, library=CELLS)


# EDGE PATH

def test_path_walks_back_to_the_stop():
    stages = noise.edge_path(chain_wave(), chain(), "d", 80e-12, {"a"}, LEVEL)
    assert [stage.node for stage in stages] == ["d", "xc.c", "xc.b"]
    assert [stage.cause for stage in stages] == ["xc.c", "xc.b", "a"]
    assert [stage.edge for stage in stages] == ["fall", "rise", "fall"]
    assert [stage.delay for stage in stages] == pytest.approx([15e-12, 25e-12, 20e-12], abs=1e-15)
    assert stages[1].held == pytest.approx({"xc.b": 0.0, "xc.e": 1.2})
    assert all(stage.slope == pytest.approx(60e9, rel=1e-6) for stage in stages)


@pytest.mark.parametrize("b_time, e_time, cause", [(40e-12, 50e-12, "xc.e"), (50e-12, 40e-12, "xc.b")])
def test_path_takes_the_input_that_crossed_last(b_time, e_time, cause):
    time = np.linspace(0, 100e-12, 401)
    wave = {"time": time,
            "v(xc.b)": ramp(time, b_time - 10e-12, b_time + 10e-12, 1.2, 0.0),
            "v(xc.e)": ramp(time, e_time - 10e-12, e_time + 10e-12, 1.2, 0.0),
            "v(xc.c)": ramp(time, 55e-12, 75e-12, 0.0, 1.2)}
    stage = noise.edge_path(wave, chain(), "xc.c", 65e-12, {"xc.b", "xc.e"}, LEVEL)[0]
    assert stage.cause == cause
    assert stage.delay == pytest.approx(15e-12, abs=0.5e-12)


def test_path_fails_without_an_input_or_a_cause():
    wave = chain_wave()
    del wave["v(xc.e)"]
    with pytest.raises(noise.NoiseError, match="did not write"):
        noise.edge_path(wave, chain(), "d", 80e-12, {"a"}, LEVEL)
    with pytest.raises(noise.NoiseError, match="crossed"):
        noise.edge_path(chain_wave(), chain(), "d", 80e-12, {"a"}, LEVEL, window=5e-12)


def test_last_edge_must_be_settled():
    assert noise.last_edge(chain_wave(), "xc.c", LEVEL) == pytest.approx(65e-12, abs=1e-15)
    with pytest.raises(noise.NoiseError, match="settled"):
        noise.last_edge(chain_wave(), "a", LEVEL)


# TIMING FROM A FROZEN CROSSING

def test_stage_timing_known_answer_and_factors_of_two():
    freqs = np.array([1e3, 1e6, 1 / (math.pi * 40e-12)])
    density = np.full(3, 1e-22)
    timing = noise.stage_timing(freqs, density, 100e-6, 40e-12)
    assert timing[0] == pytest.approx(1e-22 * (40e-12 / 100e-6) ** 2, rel=1e-6)
    assert timing[2] == pytest.approx(timing[0] / 2, rel=1e-9)
    assert noise.stage_timing(freqs, density, -200e-6, 40e-12)[0] == pytest.approx(timing[0] / 4, rel=1e-9)
    assert noise.stage_timing(freqs, density, 100e-6, 80e-12)[0] == pytest.approx(timing[0] * 4, rel=1e-6)


def test_white_current_noise_gives_the_charge_over_the_delay():
    # white noise i_n over tau moves the charge by a variance S tau / 2, so the edge by S tau / (2 I^2)
    freqs = np.logspace(3, 14, 400)
    timing = noise.stage_timing(freqs, np.full(freqs.size, 1e-22), 100e-6, 40e-12)
    variance = noise.integrate_power_law(freqs, timing, freqs[0], freqs[-1])
    assert variance == pytest.approx(1e-22 * 40e-12 / (2 * 100e-6 ** 2), rel=0.01)


def test_stage_timing_needs_a_current_and_a_cause_before():
    with pytest.raises(noise.NoiseError, match="too little"):
        noise.stage_timing([1e3], [1e-22], 0.5e-6, 40e-12)
    with pytest.raises(noise.NoiseError, match="before its cause"):
        noise.stage_timing([1e3], [1e-22], 100e-6, -1e-12)


def test_path_timing_adds_the_groups():
    freqs = np.logspace(3, 11, 9)
    stages = noise.edge_path(chain_wave(), chain(), "d", 80e-12, {"a"}, LEVEL)
    spectra = {stage.node: (freqs, np.full(9, 1e-22), 100e-6) for stage in stages}
    _, total = noise.path_timing(stages, spectra)
    expected = sum(noise.stage_timing(freqs, np.full(9, 1e-22), 100e-6, stage.delay) for stage in stages)
    assert total == pytest.approx(expected, rel=1e-12)
    spectra["d"] = (freqs, np.full(9, 1e-22), 10e-12)
    with pytest.raises(noise.NoiseError, match="not its edge"):
        noise.path_timing(stages, spectra)
    spectra["d"] = (freqs[:-1], np.full(8, 1e-22), 100e-6)
    with pytest.raises(noise.NoiseError, match="different frequencies"):
        noise.path_timing(stages, spectra)
    with pytest.raises(noise.NoiseError):
        noise.path_timing([], {})


# CML PATHS

def differential(time, crossings, edge=5e-12):
    """Legs of a pair around 1.6 V whose difference crosses zero at each time, rising first."""
    difference = np.full(time.shape, -0.3)
    for number, moment in enumerate(crossings):
        sign = 1 if number % 2 == 0 else -1
        difference = np.where(time >= moment - edge, sign * 0.3 * np.tanh((time - moment) / edge), difference)
    return 1.6 + difference / 2, 1.6 - difference / 2


def cml_wave(gate_lead=1e-12):
    time = np.arange(0, 400e-12, 0.25e-12)
    wave = {"time": time}
    # I at 200 and 325 ps, its gates 14 ps earlier, the buffer 7 ps before the gates' cause
    timings = {("ip", "in"): [200e-12, 325e-12], ("xdivq.gp", "xdivq.gn"): [186e-12, 311e-12],
               ("xdivq.op", "xdivq.on"): [186e-12 + gate_lead, 311e-12 + gate_lead],
               ("xdivq.bp", "xdivq.bn"): [180e-12, 305e-12]}
    for (positive, negative), times in timings.items():
        wave[f"v({positive})"], wave[f"v({negative})"] = differential(time, times)
    for node in noise.LATCH_NODES:
        wave.setdefault(f"v({node})", np.full(time.shape, 1.5))
    return wave


@pytest.mark.parametrize("gate_lead", [1e-12, -1e-12])
def test_cml_path_finds_each_cause(gate_lead):
    stages = noise.cml_path(cml_wave(gate_lead), noise.CML_PATHS["i"])
    latch, buffer = stages
    assert latch.time == pytest.approx(200e-12, abs=0.1e-12)
    assert latch.delay == pytest.approx(14e-12, abs=0.1e-12)
    assert buffer.time == pytest.approx(186e-12 + gate_lead, abs=0.1e-12)
    assert buffer.delay == pytest.approx(6e-12 + gate_lead, abs=0.1e-12)
    assert latch.outputs["ip"] == pytest.approx(latch.outputs["in"], abs=1e-3)
    assert set(latch.held) == {"xdivq.gp", "xdivq.gn", "qp", "qn", "d2p", "d2n", "xdiv2.mp", "xdiv2.mn"}
    assert latch.held["xdivq.gp"] > latch.held["xdivq.gn"]
    assert latch.slope == pytest.approx(0.3 / 5e-12, rel=0.02)


def test_cml_path_fails_without_its_cause():
    wave = cml_wave()
    wave["v(xdivq.gp)"] = wave["v(xdivq.gn)"] + 0.1
    with pytest.raises(noise.NoiseError, match="did not cross"):
        noise.cml_path(wave, noise.CML_PATHS["i"])


def test_collector_drive_reads_mean_and_swing():
    time = np.linspace(0, 1e-9, 2001)
    wave = {"time": time, "v(cp)": 1.78 + 0.24 * np.sin(2 * math.pi * 16e9 * time),
            "v(cn)": 1.77 - 0.12 * np.sin(2 * math.pi * 16e9 * time)}
    drive = noise.collector_drive(wave, 0.25e-9, 0.75e-9)
    assert drive["cp"] == pytest.approx((1.78, 0.24), abs=2e-3)
    assert drive["cn"] == pytest.approx((1.77, 0.12), abs=2e-3)
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.collector_drive(wave, 0.25e-9, 0.26e-9)
