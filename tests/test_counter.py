import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import counter  # noqa: E402
from model import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDDL = 1.14
STEP = 50e-12


def square(time, period, delay, high=VDDL):
    """A square wave with 50 ps edges, rising at delay + k period."""
    phase = np.mod(time - delay, period) / period
    rising = np.clip(phase / (STEP / period), 0, 1)
    falling = np.clip((phase - 0.5) / (STEP / period), 0, 1)
    return high * np.where(phase < 0.5, rising, 1 - falling) * (time >= delay)


def step(time, at, high=VDDL):
    return high * np.clip((time - at) / STEP, 0, 1)


def run(cycles, count, stop=None, opened=61.5e-9):
    """Waveform columns of one window of `cycles` reference periods and a held count."""
    closed = opened + cycles * counter.T_REF
    done = closed + 2e-9
    stop = stop or done + 100e-9
    time = np.arange(0, stop, 25e-12)
    wave = {"time": time, "v(ref)": square(time, counter.T_REF, 0.5e-9), "v(vddl)": np.full_like(time, VDDL),
            "v(xdut.win)": step(time, opened) - step(time, closed), "v(done)": step(time, done)}
    for index in range(10):
        wave[f"v(q{index})"] = np.full_like(time, VDDL * ((count >> index) & 1))
    return wave


# WINDOW

def test_a_whole_window_is_512_cycles():
    figures = counter.results(run(512, 512))
    assert figures["window_cycles"] == 512
    assert figures["window_periods"] == pytest.approx(512, abs=0.01)
    assert figures["done_delay_ns"] == pytest.approx(2.0, abs=0.01)


def test_a_window_that_ends_early():
    figures = counter.results(run(106, 106))
    assert figures["window_cycles"] == 106
    assert figures["count"] == 106


def test_a_window_one_cycle_short():
    assert counter.results(run(511, 511))["window_cycles"] == 511


def test_a_window_that_never_closes():
    wave = run(512, 512)
    wave["v(xdut.win)"] = step(wave["time"], 61.5e-9)
    with pytest.raises(counter.CounterError, match="never closed"):
        counter.results(wave)


def test_an_inverted_window_is_refused():
    wave = run(512, 512)
    wave["v(xdut.win)"] = VDDL - wave["v(xdut.win)"]
    with pytest.raises(counter.CounterError):
        counter.results(wave)


def test_a_window_that_opens_twice_is_refused():
    wave = run(106, 106)
    wave["v(xdut.win)"] = wave["v(xdut.win)"] + step(wave["time"], 300e-9) - step(wave["time"], 340e-9)
    with pytest.raises(counter.CounterError, match="opened 2 times"):
        counter.results(wave)


def test_done_before_the_window_closes_is_refused():
    wave = run(512, 512)
    wave["v(done)"] = step(wave["time"], 500e-9)
    with pytest.raises(counter.CounterError, match="before the window closed"):
        counter.results(wave)


def test_done_from_power_up_before_the_window_is_ignored():
    wave = run(512, 512)
    wave["v(done)"] = wave["v(done)"] + step(wave["time"], 1.7e-9) - step(wave["time"], 3.7e-9)
    assert counter.results(wave)["window_cycles"] == 512


def test_done_high_when_the_window_opens_is_refused():
    wave = run(512, 512)
    wave["v(done)"] = wave["v(done)"] + step(wave["time"], 1.7e-9) - step(wave["time"], 100e-9)
    with pytest.raises(counter.CounterError, match="high when the window opened"):
        counter.results(wave)


def test_done_that_rises_twice_is_refused():
    wave = run(512, 512)
    time = wave["time"]
    wave["v(done)"] = step(time, 300e-9) - step(time, 320e-9) + wave["v(done)"]
    with pytest.raises(counter.CounterError, match="2 times"):
        counter.results(wave)


# COUNT

@pytest.mark.parametrize("value", [512, 511, 5, 640])
def test_the_count_is_read_with_q0_as_its_lowest_bit(value):
    assert counter.results(run(512, value))["count"] == value


def test_a_count_that_changes_after_done_is_seen():
    wave = run(512, 512)
    wave["v(q0)"] = step(wave["time"], wave["time"][-1] - 20e-9)
    figures = counter.results(wave)
    assert figures["count_at_done"] == 512
    assert figures["count"] == 513


def test_a_bit_between_the_rails_is_refused():
    wave = run(512, 512)
    wave["v(q3)"] = np.full_like(wave["time"], VDDL / 2)
    with pytest.raises(counter.CounterError, match="q3"):
        counter.results(wave)


# WAVEFORM FILE

def test_a_garbled_waveform_file_is_refused():
    with pytest.raises(measure.MeasureError):
        counter.results(measure.read_wrdata(CASES / "counter_wrdata_garbled.txt"))


def test_a_missing_column_is_refused():
    wave = run(512, 512)
    del wave["v(q9)"]
    with pytest.raises(counter.CounterError, match="missing"):
        counter.results(wave)


def test_a_missing_waveform_file_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "absent.dat")
