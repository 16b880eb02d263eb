import dataclasses
import json
import os
from pathlib import Path
from types import SimpleNamespace

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import LoopParameters
from tb.plant import VPRE, NoiseTable, Plant, expected_calibration, predict, to_signed

# REGISTERS
CTRL, STATUS, BAND, VBIAS, ITAIL, ICP, THR, PN_TARGET = range(8)
COEF0, COEF1, COEF2, COEF3, COEF4, AMP, PN_PRED, COUNT, LOCK_CFG = range(8, 17)
AMP_MAX = 0x12
OVERRIDE = 0x8000
CTRL_RESET = 0x003c                    # band search, calibration, lock detection, manual preset
STATE_PRESET, STATE_SEARCH, STATE_CALIBRATE, STATE_RECHECK, STATE_ACQUIRE, STATE_LOCKED = range(6)
STATE_MANUAL, STATE_FAULT = 7, 8

COLD_START_LIMIT = 30e-6


def parameters_under_test():
    path = os.environ.get("LOGIC_PARAMETERS")
    return LoopParameters.load(path) if path else LoopParameters.planned()


def table_under_test():
    return NoiseTable(os.environ["LOGIC_TABLE"], os.environ.get("LOGIC_CORNER", "typ"))


# BENCH HELPERS

class Bench:
    def __init__(self, dut, f_ref=None):
        base = parameters_under_test()
        self.parameters = base if f_ref is None else dataclasses.replace(base, f_ref=f_ref)
        self.table = table_under_test()
        self.dut = dut
        self.plant = Plant(dut, self.parameters, self.table)

    async def reset(self, writes=()):
        """Hold reset for a few cycles, then release it and make the given register writes."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.q.value = 0
        dut.done.value = 0
        dut.refok.value = 1
        dut.cmp.value = 0
        dut.outwin.value = 0
        cocotb.start_soon(self.plant.clock())
        for _ in range(4):
            await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1
        self.released = get_sim_time("ps")
        # two edges through the reset synchroniser
        for _ in range(3):
            await FallingEdge(dut.clk_logic)
        for address, data in writes:
            await self.write(address, data)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.wdata.value = data & 0xffff
        dut.we.value = 1
        await FallingEdge(dut.clk_logic)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        await FallingEdge(dut.clk_logic)
        await FallingEdge(dut.clk_logic)
        return int(dut.rdata.value)

    async def wait_for(self, predicate, limit, what):
        start = self.plant.time_s()
        while not predicate():
            await FallingEdge(self.dut.clk_logic)
            if self.plant.time_s() - start > limit:
                raise AssertionError(f"{what} not seen within {limit * 1e6:.1f} us")
        return self.plant.time_s() - start

    def locked(self):
        return int(self.dut.lock.value) == 1

    async def wait_lock(self, limit=COLD_START_LIMIT):
        await self.wait_for(self.locked, limit, "lock")
        return (get_sim_time("ps") - self.released) * 1e-12

    def nearest_bands(self, target):
        """Bands whose frequency at vpre is within one count of the nearest one."""
        tuning = self.parameters.tuning
        step = self.parameters.f_ref * self.parameters.ratio / 512
        distance = {band: abs(tuning.frequency(band, VPRE) - target) for band in tuning.measured()}
        best = min(distance.values())
        return {band for band, value in distance.items() if value <= best + step}

    def check_locked_state(self):
        vc = self.plant.loop.vc
        assert 0.4 <= vc <= 1.4, f"vc {vc:.3f} V outside the window"
        assert int(self.dut.preset.value) == 0 and int(self.dut.cpen.value) == 1
        assert not self.plant.bypass_faults, "; ".join(self.plant.bypass_faults[:3])


def coefficients_from(values):
    return [to_signed(value) for value in values]


async def read_coefficients(bench):
    return coefficients_from([await bench.read(address) for address in range(COEF0, COEF4 + 1)])


# BAND SEARCH

@cocotb.test()
@cocotb.parametrize(f_ref=[487.5e6, 512.5e6])
async def band_search_reference_extremes(dut, f_ref):
    bench = Bench(dut, f_ref)
    await bench.reset()
    elapsed = await bench.wait_lock()
    band = int(dut.band.value)
    allowed = bench.nearest_bands(32 * f_ref)
    dut._log.info("f_ref %.1f MHz: band %d (nearest %s), lock after %.2f us",
                  f_ref / 1e6, band, sorted(allowed), elapsed * 1e6)
    assert band in allowed, f"band {band} kept, nearest are {sorted(allowed)}"
    assert elapsed <= COLD_START_LIMIT
    bench.check_locked_state()


def band_edge_targets():
    tuning = LoopParameters.planned().tuning
    middle = 0.5 * (tuning.frequency(6, VPRE) + tuning.frequency(7, VPRE))
    return [middle - 10e6, middle + 10e6,
            tuning.frequency(0, VPRE) + 50e6, tuning.frequency(15, VPRE) - 50e6]


@cocotb.test()
@cocotb.parametrize(target=band_edge_targets())
async def band_search_band_edges(dut, target):
    bench = Bench(dut, target / 32)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    elapsed = await bench.wait_lock()
    band = int(dut.band.value)
    allowed = bench.nearest_bands(target)
    dut._log.info("target %.3f GHz: band %d (nearest %s), lock after %.2f us",
                  target / 1e9, band, sorted(allowed), elapsed * 1e6)
    assert band in allowed, f"band {band} kept, nearest are {sorted(allowed)}"
    assert elapsed <= COLD_START_LIMIT
    bench.check_locked_state()


# CALIBRATION

async def calibrate(bench, choose_target, adjust, amp_max=None, itail=None):
    """Cold start with coefficients written through their registers and a target chosen from the predictions.

    amp_max and itail, when given, are written to AMP_MAX and as an ITAIL override first.
    """
    dut = bench.dut
    await bench.reset()
    (band,) = bench.nearest_bands(32 * bench.parameters.f_ref)
    if itail is not None:
        await bench.write(ITAIL, OVERRIDE | itail)
    if amp_max is not None:
        await bench.write(AMP_MAX, amp_max)
    itail = int(dut.it.value)
    limit = 31 if amp_max is None else amp_max
    coefficients = adjust(await read_coefficients(bench), band, itail)
    target = choose_target(expected_calibration(coefficients, -32768, bench.table, band, itail)[2])
    kept, failed, predictions = expected_calibration(coefficients, target, bench.table, band, itail, limit)
    for index, value in enumerate(coefficients):
        await bench.write(COEF0 + index, value)
    await bench.write(PN_TARGET, target)
    await bench.write(CTRL, CTRL_RESET | 0x01)
    elapsed = await bench.wait_lock()

    vb = int(dut.vb.value)
    dut._log.info("band %d: predictions %s, target %d, kept vb %d, cal_fail %d, lock after %.2f us",
                  bench.plant.cal_band, predictions, target, vb, int(dut.cal_fail.value), elapsed * 1e6)
    assert bench.plant.cal_band == band, f"calibrated in band {bench.plant.cal_band}, expected {band}"
    assert vb == kept, f"vb {vb} kept, expected {kept}"
    assert int(dut.cal_fail.value) == int(failed)
    status = await bench.read(STATUS)
    assert (status >> 5) & 1 == int(failed)

    last = len(predictions) - 1
    amp = await bench.read(AMP)
    pn_pred = to_signed(await bench.read(PN_PRED))
    assert amp == bench.table.amp(band, last, itail), "AMP is not the last amplitude code"
    assert pn_pred == predictions[last], "PN_PRED is not the last prediction"
    assert int(dut.band.value) == band, "the re-check moved the band"
    bench.check_locked_state()
    dut._log.info("table phase noise at the kept code: %.2f dBc/Hz", bench.table.pn(band, vb, itail))
    return kept, failed, predictions


def fitted(coefficients, band, itail):
    return coefficients


def one_db_worse(coefficients, band, itail):
    return [coefficients[0] + 128] + coefficients[1:]


def falling(coefficients, band, itail):
    """A base-bias term that outweighs one amplitude step, so the predictions fall with every code."""
    return coefficients[:4] + [-400]


def interior_minimum(table):
    """Coefficients whose lowest prediction lies at a code inside the sweep, from the table's amplitudes.

    The amplitude rises in steps with vb, so a strong amplitude term against a rising vb term has its
    minimum just after one of the steps.
    """
    def adjust(coefficients, band, itail):
        for amp_term in (-512, -256, -128, -64):
            for vb_term in range(10, 400, 10):
                trial = [coefficients[0], amp_term, coefficients[2], coefficients[3], vb_term]
                predictions = expected_calibration(trial, -32768, table, band, itail)[2]
                lowest = min(predictions)
                if predictions.count(lowest) == 1 and 0 < predictions.index(lowest) < 15:
                    return trial
        raise AssertionError("the table's amplitudes give no coefficients with a minimum inside the sweep")
    return adjust


@cocotb.test()
async def calibration_meets_target(dut):
    bench = Bench(dut)
    kept, failed, predictions = await calibrate(bench, lambda values: values[6], one_db_worse)
    assert not failed
    assert kept == len(predictions) - 1 and kept <= 6, "the calibration went past the first code that met"


@cocotb.test()
@cocotb.parametrize(coefficients=["fitted", "interior minimum"])
async def calibration_cannot_meet_target(dut, coefficients):
    bench = Bench(dut)
    adjust = interior_minimum(bench.table) if coefficients == "interior minimum" else fitted
    kept, failed, predictions = await calibrate(bench, lambda values: min(values) - 1, adjust)
    assert failed and int(dut.cal_fail.value) == 1
    assert predictions[kept] == min(predictions)
    if adjust is not fitted:
        assert 0 < kept < 15, f"the lowest prediction is at code {kept}, not inside the sweep"


# tail override, AMP_MAX, coefficients and target; at tail code 12 the amplitude codes run 25, 26 (codes 3
# to 10), 25 and 24, and at the reset tail code 18, 19 and 20
AMP_MAX_CASES = {
    "met past the skipped codes": (12, 25, falling, lambda values: values[4]),
    "missed": (None, 18, falling, lambda values: min(values) - 1),
    "every code above": (12, 20, fitted, lambda values: min(values) - 1),
}


@cocotb.test()
@cocotb.parametrize(case=list(AMP_MAX_CASES))
async def calibration_skips_codes_above_amp_max(dut, case):
    itail, amp_max, adjust, choose_target = AMP_MAX_CASES[case]
    bench = Bench(dut)
    kept, failed, _ = await calibrate(bench, choose_target, adjust, amp_max, itail)
    band, it = int(dut.band.value), int(dut.it.value)
    amps = [bench.table.amp(band, vb, it) for vb in range(16)]
    coefficients = await read_coefficients(bench)
    target = to_signed(await bench.read(PN_TARGET))
    unbounded = expected_calibration(coefficients, target, bench.table, band, it)[0]
    dut._log.info("amplitude codes %s, AMP_MAX %d, kept vb %d, %d without the bound", amps, amp_max, kept,
                  unbounded)
    assert await bench.read(AMP_MAX) == amp_max
    assert amps[unbounded] > amp_max, "the case would keep a code within AMP_MAX without the bound"
    if case == "every code above":
        assert failed and amps[kept] == min(amps)
    else:
        assert amps[kept] <= amp_max, f"vb {kept} kept with amplitude code {amps[kept]}"
        assert failed == (case == "missed")


async def cold_start_at_corner(dut, corner, choose_target=None):
    """Cold start against one corner's table with the reset coefficients, and the reset target unless
    choose_target(coefficients, table) gives one, written before the band search ends."""
    bench = Bench(dut)
    bench.table = bench.plant.table = NoiseTable(os.environ["LOGIC_TABLE"], corner)
    await bench.reset()
    if choose_target is not None:
        await bench.write(PN_TARGET, choose_target(await read_coefficients(bench), bench.table))
    await bench.wait_lock()
    band, itail = int(dut.band.value), int(dut.it.value)
    coefficients = await read_coefficients(bench)
    target = to_signed(await bench.read(PN_TARGET))
    kept, failed, predictions = expected_calibration(coefficients, target, bench.table, band, itail)
    dut._log.info("%s, band %d: predictions %s, target %d, kept vb %d, cal_fail %d", corner, band,
                  predictions, target, int(dut.vb.value), int(dut.cal_fail.value))
    assert int(dut.vb.value) == kept, f"vb {int(dut.vb.value)} kept, expected {kept}"
    bench.check_locked_state()
    return failed, predictions, target


def beyond_reach(coefficients, table, margin=10 * 128):
    """A target `margin` below the lowest prediction of any band, base-bias code and tail code."""
    best = min(predict(coefficients, table.amp(band, vb, it), it, band, vb)
               for band in range(16) for it in range(16) for vb in range(16))
    return best - margin


@cocotb.test()
@cocotb.parametrize(corner=["typ", "slow", "fast"])
async def default_start_meets_reset_target(dut, corner):
    failed, _, _ = await cold_start_at_corner(dut, corner)
    assert not failed, f"the reset target is out of reach at {corner}"
    assert int(dut.cal_fail.value) == 0


@cocotb.test()
@cocotb.parametrize(corner=["typ", "slow", "fast"])
async def target_beyond_reach_raises_cal_fail(dut, corner):
    failed, predictions, target = await cold_start_at_corner(dut, corner, beyond_reach)
    assert failed and int(dut.cal_fail.value) == 1
    assert min(predictions) - target >= 10 * 128


# LOCK

@cocotb.test()
async def loss_of_lock_and_relock(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    await bench.wait_lock()
    first_band = int(dut.band.value)

    # A 2 % reference step moves the target beyond the varactor's reach in this band.
    bench.plant.set_reference(dataclasses.replace(bench.parameters, f_ref=510e6))
    bench.parameters = bench.plant.parameters
    await bench.wait_for(lambda: not bench.locked(), 2e-6, "loss of lock")
    await bench.wait_lock()
    band = int(dut.band.value)
    status = await bench.read(STATUS)
    dut._log.info("band %d before the step, %d after, status 0x%04x", first_band, band, status)
    assert status >> 8 == 1, "loss-of-lock count is not 1"
    assert status & 0xf == STATE_LOCKED
    assert band in bench.nearest_bands(32 * 510e6)
    bench.check_locked_state()


@cocotb.test()
async def counts_511_and_513(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    await bench.wait_lock()
    plant = bench.plant

    # counts one off either way hold the lock
    plant.forced_counts = [511, 513, 511, 513]
    await bench.wait_for(lambda: not plant.forced_counts, 10e-6, "forced windows")
    for _ in range(80):
        await FallingEdge(dut.clk_logic)
        assert bench.locked(), "lock dropped at a count of 511 or 513"
    assert (await bench.read(STATUS)) >> 8 == 0

    # two off is a loss
    plant.forced_counts = [514]
    await bench.wait_for(lambda: not bench.locked(), 3e-6, "loss at a count of 514")

    # and lock is taken again on windows of 511 and 513
    await bench.wait_for(lambda: int(dut.preset.value) == 0, 30e-6, "release of the preset")
    plant.forced_counts = [511, 513] * 4
    await bench.wait_lock()
    count = await bench.read(COUNT)
    dut._log.info("lock taken again with COUNT = %d", count)
    assert count in (511, 513)
    assert (await bench.read(STATUS)) >> 8 == 1


# BIAS FILTERS

BYPASSED_STATES = {STATE_PRESET, STATE_SEARCH, STATE_CALIBRATE, STATE_FAULT}
QUIET_HOLD = 63                        # logic cycles, 1 us at 62.5 MHz


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else str(value)


class Trace:
    """rst_n, state, quiet, lock and vb at every falling edge of clk_logic."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_logic)
            self.samples.append(SimpleNamespace(rst_n=level(dut.rst_n), state=level(dut.u_seq.state_code),
                                                quiet=level(dut.quiet), lock=level(dut.lock), vb=level(dut.vb)))

    def mark(self):
        return len(self.samples)


def check_quiet_follows_state(samples):
    """quiet low in reset and in the preset, search, calibration and fault states, high in the others."""
    for index, sample in enumerate(samples):
        expected = int(sample.rst_n == 1 and sample.state not in BYPASSED_STATES)
        assert sample.quiet == expected, f"quiet {sample.quiet} in state {sample.state} at sample {index}"


def states_in(samples):
    """The states in the order they were entered."""
    order = []
    for sample in samples:
        if not order or order[-1] != sample.state:
            order.append(sample.state)
    return order


async def quiet_hold(bench, trace, address, data, settle=100):
    """Write a register, wait, and return the length of the first run of quiet low after the write."""
    begun = trace.mark()
    await bench.write(address, data)
    for _ in range(settle):
        await FallingEdge(bench.dut.clk_logic)
    levels = [sample.quiet for sample in trace.samples[begun:]]
    if 0 not in levels:
        return 0
    first = levels.index(0)
    assert first <= 2, f"quiet fell {first} samples after the write"
    length = levels[first:].index(1) if 1 in levels[first:] else len(levels) - first
    assert all(level == 1 for level in levels[first + length:]), "quiet fell again after the hold"
    return length


def check_hold(bench, length):
    assert QUIET_HOLD <= length <= QUIET_HOLD + 2, f"quiet low for {length} cycles after a VBIAS write"
    assert length * bench.plant.period >= 1e-6


@cocotb.test()
async def quiet_through_cold_start(dut):
    bench = Bench(dut)
    trace = Trace(dut)
    cocotb.start_soon(trace.run())
    await bench.reset()
    await bench.wait_lock()
    # the state follows the lock flag by a cycle
    for _ in range(4):
        await FallingEdge(dut.clk_logic)
    samples = trace.samples
    in_reset = [sample for sample in samples if sample.rst_n == 0]
    order = states_in(samples)
    first_high = next(index for index, sample in enumerate(samples) if sample.quiet == 1)
    calibrating = sum(sample.state == STATE_CALIBRATE for sample in samples)
    dut._log.info("%d samples in reset, states %s, quiet high from sample %d, %d in the calibration",
                  len(in_reset), order, first_high, calibrating)
    assert len(in_reset) >= 3 and all(sample.quiet == 0 for sample in in_reset)
    assert order[:5] == [STATE_PRESET, STATE_SEARCH, STATE_CALIBRATE, STATE_RECHECK, STATE_ACQUIRE]
    assert order[-1] == STATE_LOCKED
    assert samples[first_high].state == STATE_RECHECK and samples[first_high - 1].state == STATE_CALIBRATE
    assert calibrating >= 40, "the calibration did not run"
    check_quiet_follows_state(samples)
    bench.check_locked_state()


@cocotb.test()
async def quiet_after_loss_of_lock(dut):
    bench = Bench(dut)
    trace = Trace(dut)
    cocotb.start_soon(trace.run())
    kept, failed, _ = await calibrate(bench, lambda values: values[6], falling)
    assert kept == 6 and not failed

    lost = trace.mark()
    bench.plant.set_reference(dataclasses.replace(bench.parameters, f_ref=510e6))
    bench.parameters = bench.plant.parameters
    await bench.wait_for(lambda: not bench.locked(), 2e-6, "loss of lock")
    await bench.wait_lock()
    after = trace.samples[lost:]
    order = states_in(after)
    codes = [sample.vb for sample in after if sample.state == STATE_CALIBRATE]
    dut._log.info("states after the step %s, vb %d at the loss, %d to %d in the calibration, %d kept",
                  order, after[0].vb, codes[0], codes[-1], int(dut.vb.value))
    assert after[0].vb == 6
    assert order[:6] == [STATE_LOCKED, STATE_PRESET, STATE_SEARCH, STATE_CALIBRATE, STATE_RECHECK,
                         STATE_ACQUIRE]
    assert 0 in codes, "the new calibration did not start from code 0"
    check_quiet_follows_state(trace.samples)
    assert (await bench.read(STATUS)) >> 8 == 1
    bench.check_locked_state()


@cocotb.test()
async def quiet_hold_on_vbias_writes_in_lock(dut):
    bench = Bench(dut)
    trace = Trace(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    await bench.wait_lock()
    cocotb.start_soon(trace.run())
    code = int(dut.vb.value)
    for _ in range(10):
        await FallingEdge(dut.clk_logic)
    assert int(dut.quiet.value) == 1, "quiet low in lock"

    # a new code, the same word again, the override released, and a write elsewhere
    moved = await quiet_hold(bench, trace, VBIAS, OVERRIDE | (code + 3))
    assert int(dut.vb.value) == code + 3
    repeated = await quiet_hold(bench, trace, VBIAS, OVERRIDE | (code + 3))
    released = await quiet_hold(bench, trace, VBIAS, 0)
    assert int(dut.vb.value) == code
    elsewhere = await quiet_hold(bench, trace, PN_TARGET, await bench.read(PN_TARGET))
    dut._log.info("quiet low for %d, %d and %d cycles after the VBIAS writes, %d after another write",
                  moved, repeated, released, elsewhere)
    for length in (moved, repeated, released):
        check_hold(bench, length)
    assert elsewhere == 0, "quiet fell on a write of another register"
    assert all(sample.lock == 1 and sample.state == STATE_LOCKED for sample in trace.samples), "lock dropped"
    bench.check_locked_state()


@cocotb.test()
async def quiet_hold_on_vbias_write_in_manual_mode(dut):
    bench = Bench(dut)
    trace = Trace(dut)
    await bench.reset([(CTRL, 0x0042 | 0x10)])
    await bench.wait_for(lambda: state(dut) == STATE_MANUAL, 1e-6, "manual mode")
    cocotb.start_soon(trace.run())
    for _ in range(10):
        await FallingEdge(dut.clk_logic)
    assert all(sample.quiet == 1 for sample in trace.samples), "quiet low in manual mode"

    length = await quiet_hold(bench, trace, VBIAS, OVERRIDE | 5)
    dut._log.info("quiet low for %d cycles after the VBIAS write in manual mode", length)
    check_hold(bench, length)
    assert int(dut.vb.value) == 5
    assert all(sample.state == STATE_MANUAL for sample in trace.samples)

    # leaving manual mode restarts the sequence, with the calibration skipped under the override
    left = trace.mark()
    await bench.write(CTRL, CTRL_RESET & ~0x08)
    await bench.wait_for(lambda: state(dut) == STATE_SEARCH, 4e-6, "the band search")
    await bench.wait_lock()
    after = trace.samples[left:]
    assert states_in(after)[:3] == [STATE_MANUAL, STATE_PRESET, STATE_SEARCH]
    check_quiet_follows_state(after)
    bench.check_locked_state()


# COUNTER FAULTS

WINDOW = 0x11
WINDOW_CYCLES = 66                     # logic cycles from start to the synchronised done
EARLY, LATE, NO_DONE, FAULT = 0x100, 0x200, 0x400, 0x800
SHORT = 106                            # reference cycles of a window cut by a leaking stage
FOREVER = 1 << 30


def state(dut):
    return int(dut.u_seq.state_code.value)


async def expect_fault(bench, flags, limit, retries=2):
    """The sequencer stops in FAULT with the loop preset, and WINDOW shows the flags and the retries."""
    dut = bench.dut
    await bench.wait_for(lambda: state(dut) == STATE_FAULT, limit, "the fault state")
    for _ in range(200):
        await FallingEdge(dut.clk_logic)
        assert state(dut) == STATE_FAULT, "the fault state was left without a restart"
    assert int(dut.preset.value) == 1 and int(dut.cpen.value) == 0 and int(dut.lock.value) == 0
    status = await bench.read(STATUS)
    window = await bench.read(WINDOW)
    dut._log.info("STATUS 0x%04x, WINDOW 0x%04x, windows started %d", status, window, bench.plant.windows)
    assert status & 0xf == STATE_FAULT
    assert window & 0xff00 == flags | FAULT | (retries << 12), f"WINDOW reads 0x{window:04x}"
    return window


async def restart_mended(bench):
    """A mended counter and a write of CTRL.START give lock again, and a write of WINDOW clears its flags."""
    plant = bench.plant
    plant.window_lengths = []
    plant.window_length = 512
    plant.windows_without_done = 0
    await bench.write(WINDOW, 0)
    await bench.write(CTRL, (CTRL_RESET & ~0x08) | 0x01)
    await bench.wait_lock()
    bench.check_locked_state()
    window = await bench.read(WINDOW)
    assert window == WINDOW_CYCLES, f"WINDOW reads 0x{window:04x} after a clean start"


@cocotb.test()
async def short_window_retried(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    bench.plant.window_lengths = [SHORT]
    await bench.wait_lock()
    window = await bench.read(WINDOW)
    counts = [count for _, _, count, _ in bench.plant.counts]
    dut._log.info("WINDOW 0x%04x, counts %s", window, counts)
    assert window == EARLY | (1 << 12) | WINDOW_CYCLES, f"WINDOW reads 0x{window:04x}"
    assert counts[0] < 200, "the first window was not the short one"
    assert int(dut.band.value) in bench.nearest_bands(32 * bench.parameters.f_ref)
    bench.check_locked_state()
    await bench.write(WINDOW, 0)
    assert await bench.read(WINDOW) == WINDOW_CYCLES


@cocotb.test()
async def short_windows_stop_the_search(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    bench.plant.window_length = SHORT
    window = await expect_fault(bench, EARLY, 10e-6)
    assert window & 0xff < WINDOW_CYCLES - 40
    assert await bench.read(COUNT) < 200
    await restart_mended(bench)


@cocotb.test()
async def done_never_comes_in_the_search(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    bench.plant.windows_without_done = FOREVER
    window = await expect_fault(bench, NO_DONE, 15e-6)
    assert window & 0xff == 0xff
    await restart_mended(bench)


@cocotb.test()
async def done_lost_in_lock(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    await bench.wait_lock()
    plant = bench.plant

    # one window without done is counted again, and lock holds
    plant.windows_without_done = 1
    begun = plant.windows
    await bench.wait_for(lambda: plant.windows >= begun + 3, 10e-6, "two windows after the lost done")
    assert bench.locked(), "lock dropped on one lost done"
    window = await bench.read(WINDOW)
    assert window == NO_DONE | (1 << 12) | WINDOW_CYCLES, f"WINDOW reads 0x{window:04x}"

    # done lost for good drops the lock, and is not counted as a loss of lock
    plant.windows_without_done = FOREVER
    await bench.wait_for(lambda: not bench.locked(), 10e-6, "lock dropped")
    await expect_fault(bench, NO_DONE, 2e-6, retries=3)
    assert (await bench.read(STATUS)) >> 8 == 0
    await restart_mended(bench)


# REFERENCE

@cocotb.test()
async def reference_removed_and_restored(dut):
    bench = Bench(dut)
    await bench.reset([(CTRL, CTRL_RESET & ~0x08)])
    await bench.wait_lock()
    plant = bench.plant

    # clk_logic stops with the reference, and refok falls 18 fb cycles later
    plant.reference_on = False
    await Timer(100, "ns")
    assert int(dut.refok.value) == 0
    assert int(dut.preset.value) == 1, "preset not forced without a clock"
    assert int(dut.cpen.value) == 0
    assert int(dut.lock.value) == 0
    await Timer(2, "us")
    assert int(dut.preset.value) == 1 and int(dut.lock.value) == 0

    returned = plant.time_s()
    plant.reference_on = True
    restored = get_sim_time("ps")
    await bench.wait_lock()
    elapsed = (get_sim_time("ps") - restored) * 1e-12
    searched = [band for started, band, _, preset in plant.counts if started >= returned and preset]
    dut._log.info("relock %.2f us after the reference returned, bands counted %s", elapsed * 1e6, searched)
    assert searched[0] == 8, "the band search did not restart"
    bench.check_locked_state()


# REGISTERS

@cocotb.test()
async def register_override_of_every_code(dut):
    bench = Bench(dut)
    await bench.reset()

    # every code, one at a time, with the sequencer held in preset
    codes = {BAND: ("band", 3), VBIAS: ("vb", 11), ITAIL: ("it", 12), ICP: ("icp", 1), THR: ("thr", 21)}
    for address, (pin, value) in codes.items():
        await bench.write(address, OVERRIDE | value)
        await FallingEdge(dut.clk_logic)
        assert int(getattr(dut, pin).value) == value, f"{pin} does not follow its override"
        assert await bench.read(address) == OVERRIDE | value

    # coefficients, target and lock settings
    settings = {PN_TARGET: 0xc5a0, COEF0: 0xd000, COEF1: 0xffc0, COEF2: 0x0012, COEF3: 0x8001,
                COEF4: 0x7fff, LOCK_CFG: 0x60d2}
    for address, value in settings.items():
        await bench.write(address, value)
    for address, value in settings.items():
        assert await bench.read(address) == value, f"register {address} reads back wrong"
    await bench.write(LOCK_CFG, 0xa0d1)

    # manual mode drives the preset and pump enable from CTRL
    await bench.write(CTRL, 0x0042 | 0x10)
    await FallingEdge(dut.clk_logic)
    await FallingEdge(dut.clk_logic)
    assert int(dut.preset.value) == 0 and int(dut.cpen.value) == 1
    assert (await bench.read(STATUS)) & 0xf == 7

    # back to the sequence with band 7 and vb 9 forced: no search and no calibration
    await bench.write(THR, 0)
    await bench.write(ICP, 0)
    await bench.write(ITAIL, 0)
    await bench.write(BAND, OVERRIDE | 7)
    await bench.write(VBIAS, OVERRIDE | 9)
    start = len(bench.plant.counts)
    pulses = bench.plant.pkclk_pulses
    await bench.write(CTRL, CTRL_RESET | 0x01)
    await bench.wait_lock()
    bands = {band for _, band, _, _ in bench.plant.counts[start:]}
    assert bands == {7}, f"bands counted {bands}"
    assert bench.plant.pkclk_pulses == pulses, "the calibration ran with vb overridden"
    assert int(dut.vb.value) == 9 and int(dut.it.value) == 8 and int(dut.icp.value) == 3
    assert await bench.read(BAND) == OVERRIDE | 7

    # AMP_MAX holds five bits
    assert await bench.read(AMP_MAX) == 31
    await bench.write(AMP_MAX, 0xffe7)
    assert await bench.read(AMP_MAX) == 7
    await bench.write(AMP_MAX, 31)

    # overrides released: the codes in use come back from the sequencer
    await bench.write(BAND, 0)
    await bench.write(VBIAS, 0)
    await FallingEdge(dut.clk_logic)
    assert await bench.read(BAND) == 8 and await bench.read(VBIAS) == 8


# COLD START

STATE_NAMES = ["preset", "search", "calibrate", "recheck", "acquire", "locked", "run", "manual",
               "fault"]


@cocotb.test(skip=os.environ.get("LOGIC_COLD_START") is None)
async def cold_start(dut):
    bench = Bench(dut)
    phases = []

    async def watch_states():
        state = None
        while True:
            await FallingEdge(dut.clk_logic)
            now = int(dut.u_seq.state_code.value)
            if now != state:
                phases.append([STATE_NAMES[now], (get_sim_time("ps") - bench.released) * 1e-6])
                state = now

    await bench.reset()
    cocotb.start_soon(watch_states())
    elapsed = await bench.wait_lock(limit=100e-6)
    result = {"cold_start_us": elapsed * 1e6, "band": int(dut.band.value), "vb": int(dut.vb.value),
              "cal_fail": int(dut.cal_fail.value), "vc": bench.plant.loop.vc, "phases_us": phases}
    Path(os.environ["LOGIC_COLD_START"]).write_text(json.dumps(result) + "\n")
