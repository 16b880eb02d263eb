import csv
from collections import defaultdict
from pathlib import Path

from cocotb.triggers import Timer

from model.loop import Loop

ROOT = Path(__file__).resolve().parents[1]
PN_TABLE = ROOT / "model" / "pn_table.csv"

VPRE = 0.9
WINDOW = 512
COUNT_SYNC = 3            # ref cycles from start to the window, through the counter's synchroniser
DONE_DELAY = 2            # ref cycles from the window's end to done
PKDET_DELAY = 300e-9      # bias and detector settling seen by the comparator
BYPASS_SETTLE = 200e-9    # vbase settling with the filters bypassed, as the calibration allows
REFOK_FALL_NS = 36        # 18 fb cycles without a reference edge
REFOK_RISE_NS = 4
LSB_DB = 1 / 128


class PlantError(RuntimeError):
    pass


# PHASE-NOISE TABLE

class NoiseTable:
    """Amplitude codes and phase noise against band, vb and it at one corner."""

    COLUMNS = ("corner", "band", "vb", "it", "amp", "pn_dbc_hz")

    def __init__(self, path=PN_TABLE, corner="typ"):
        path = Path(path)
        if not path.is_file():
            raise PlantError(f"no phase-noise table at {path}")
        with path.open() as handle:
            reader = csv.DictReader(handle)
            missing = set(self.COLUMNS) - set(reader.fieldnames or ())
            if missing:
                raise PlantError(f"{path} lacks columns {sorted(missing)}")
            rows = [row for row in reader if row["corner"] == corner]
        if not rows:
            raise PlantError(f"{path} has no rows at corner {corner}")
        self.corner = corner
        self.points = defaultdict(dict)
        for row in rows:
            try:
                key = (int(row["band"]), int(row["it"]))
                self.points[key][int(row["vb"])] = (int(row["amp"]), float(row["pn_dbc_hz"]))
            except ValueError as error:
                raise PlantError(f"{path}: unreadable row {row}") from error

    @staticmethod
    def _weights(values, x):
        """Neighbours of x among the simulated values, with linear weights; the end value beyond them."""
        values = sorted(values)
        if x <= values[0]:
            return [(values[0], 1.0)]
        if x >= values[-1]:
            return [(values[-1], 1.0)]
        upper = next(value for value in values if value >= x)
        lower = max(value for value in values if value <= x)
        if upper == lower:
            return [(lower, 1.0)]
        share = (x - lower) / (upper - lower)
        return [(lower, 1 - share), (upper, share)]

    def lookup(self, band, vb, it):
        """(amp code, pn in dBc/Hz), linear in band, it and vb between the codes that were simulated.

        A grid that is not full in band and it falls back to the nearest simulated column.
        """
        bands = {key[0] for key in self.points}
        tails = {key[1] for key in self.points}
        corners = [(b, wb, t, wt) for b, wb in self._weights(bands, band) for t, wt in self._weights(tails, it)]
        if not all((b, t) in self.points for b, _, t, _ in corners):
            nearest = min(self.points, key=lambda key: (abs(key[0] - band), abs(key[1] - it), key))
            corners = [(nearest[0], 1.0, nearest[1], 1.0)]
        amp = pn = 0.0
        for b, band_weight, t, tail_weight in corners:
            column = self.points[(b, t)]
            for code, weight in self._weights(column, vb):
                amp += band_weight * tail_weight * weight * column[code][0]
                pn += band_weight * tail_weight * weight * column[code][1]
        return int(round(amp)), pn

    def amp(self, band, vb, it):
        return self.lookup(band, vb, it)[0]

    def pn(self, band, vb, it):
        return self.lookup(band, vb, it)[1]


# PREDICTOR, AS THE LOGIC EVALUATES IT

def to_signed(value, bits=16):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def predict(coefficients, amp, itail, band, vbase):
    total = coefficients[0] + coefficients[1] * amp + coefficients[2] * itail
    total += coefficients[3] * band + coefficients[4] * vbase
    return max(-32768, min(32767, total))


def expected_calibration(coefficients, target, table, band, itail, amp_max=31):
    """(vb kept, cal_fail, predictions by code) for a calibration from code 0 upward.

    A code whose amplitude code is above amp_max never meets the target. Without a code that does, the
    lowest prediction within amp_max is kept, or the lowest amplitude code if every code is above it.
    """
    predictions, amps = [], []
    for vb in range(16):
        amp = table.amp(band, vb, itail)
        pn = predict(coefficients, amp, itail, band, vb)
        predictions.append(pn)
        amps.append(amp)
        if amp <= amp_max and pn <= target:
            return vb, False, predictions
    best = min(range(16), key=lambda code: (max(0, amps[code] - amp_max), predictions[code], code))
    return best, True, predictions


# PLANT

class Plant:
    """The analog part around ctrl_top: loop model, counter, peak detector and reference monitor.

    The plant runs at each falling edge of clk_logic, reads the logic's outputs, advances the loop by
    eight reference cycles and drives the inputs for the next rising edge.
    """

    def __init__(self, dut, parameters, table, band=8):
        self.dut = dut
        self.parameters = parameters
        self.table = table
        self.loop = Loop(parameters, band, VPRE, VPRE, 0.0)
        self.loop.preset(VPRE)
        self.ref = 0
        self.seconds = 0.0
        self.cycles = 0
        self.reference_on = True
        self.outwin = False
        self.refok = True

        # counter
        self.window_open = None
        self.window_close = None
        self.done_at = None
        self.edges_at_open = None
        self.started_at = None
        self.q = 0
        self.done = False
        self.forced_counts = []
        # counter faults: lengths of the next windows in ref cycles, a length for every later
        # window, and how many windows will never raise done
        self.window_lengths = []
        self.window_length = WINDOW
        self.windows_without_done = 0
        self.windows = 0

        # peak detector
        self.codes = (band, 8, 8)
        self.previous_codes = self.codes
        self.codes_changed = -1.0
        self.pkclk = 0
        self.thr = 0
        self.cmp = 0
        self.pkclk_pulses = 0
        self.cal_band = None

        # bias filters: every base-bias code change must come with quiet low and settle before it rises
        self.quiet = 0
        self.vb_last = None
        self.vb_moved_at = -1.0
        self.bypass_faults = []

        self.counts = []

    # CLOCK

    @property
    def period(self):
        return 8 / self.parameters.f_ref

    def period_ps(self):
        return int(round(self.period * 1e12))

    async def clock(self):
        dut = self.dut
        while True:
            if not self.reference_on:
                await self.outage()
            period = self.period_ps()
            dut.clk_logic.value = 1
            await Timer(period // 2, "ps")
            dut.clk_logic.value = 0
            self.step()
            await Timer(period - period // 2, "ps")

    async def outage(self):
        """No reference: clk_logic stops low and refok falls after 18 fb cycles."""
        dut = self.dut
        dut.clk_logic.value = 0
        waited = 0
        while not self.reference_on:
            await Timer(1, "ns")
            waited += 1
            if waited == REFOK_FALL_NS:
                self.refok = False
                dut.refok.value = 0

        # refok returns within two fb cycles, and the divider's first edge after eight reference edges
        await Timer(REFOK_RISE_NS, "ns")
        self.refok = True
        dut.refok.value = 1
        await Timer(16 - REFOK_RISE_NS, "ns")

    def time_s(self):
        return self.seconds

    def set_reference(self, parameters):
        """Move the reference to a new frequency; the loop keeps its voltages, with no phase error."""
        loop = self.loop
        fresh = Loop(parameters, loop.band, loop.vc, loop.vi, 0.0)
        if loop.preset_on:
            fresh.preset(loop.vpre)
        fresh.state = loop.state.copy()
        self.parameters = parameters
        self.loop = fresh
        if self.edges_at_open is not None:
            self.edges_at_open -= loop.fb_edges

    # ONE LOGIC CYCLE

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise PlantError(f"{name} is {value} at logic cycle {self.cycles}")
        return int(value)

    def step(self):
        dut = self.dut
        self.cycles += 1
        band = self.read("band")
        vb = self.read("vb")
        it = self.read("it")
        preset = self.read("preset")
        thr = self.read("thr")
        pkclk = self.read("pkclk")
        start = self.read("start")
        cntclr = self.read("cntclr")
        flagclr = self.read("flagclr")
        quiet = self.read("quiet")

        # LOOP SETTINGS
        loop = self.loop
        loop.band = band
        if preset and not loop.preset_on:
            loop.preset(VPRE)
        elif not preset and loop.preset_on:
            loop.release()

        if flagclr:
            self.outwin = False
            loop.clear()

        # COUNTER
        if cntclr:
            self.window_open = self.window_close = self.done_at = None
            self.done = False
            self.q = 0
        elif start and self.window_open is None:
            self.windows += 1
            length = self.window_lengths.pop(0) if self.window_lengths else self.window_length
            self.window_open = self.ref + COUNT_SYNC
            self.window_close = self.window_open + length
            self.done_at = self.window_close + DONE_DELAY
            self.started_at = self.time_s()
            if self.windows_without_done:
                self.windows_without_done -= 1
                self.window_close = self.done_at = None

        # LOOP, EIGHT REFERENCE CYCLES
        stop = self.ref + 8
        while self.ref < stop:
            marks = [mark for mark in (self.window_open, self.window_close)
                     if mark is not None and self.ref < mark < stop]
            until = min(marks) if marks else stop
            run = loop.run(until - self.ref)
            self.seconds += (until - self.ref) / self.parameters.f_ref
            self.ref = until
            self.outwin |= bool(run.outside.any())
            if self.ref == self.window_open:
                self.edges_at_open = loop.fb_edges
            if self.ref == self.window_close:
                count = loop.fb_edges - self.edges_at_open
                if self.forced_counts and not loop.preset_on:
                    count = self.forced_counts.pop(0)
                self.q = count & 0x3ff
                self.counts.append((self.started_at, band, count, loop.preset_on))
        if self.done_at is not None and self.ref >= self.done_at:
            self.done = True

        # BIAS FILTERS
        now = self.time_s()
        if self.vb_last is not None and vb != self.vb_last:
            self.vb_moved_at = now
            if quiet:
                self.bypass_faults.append(f"vb {self.vb_last} to {vb} with the filters in at cycle {self.cycles}")
        if quiet and not self.quiet and now - self.vb_moved_at < BYPASS_SETTLE:
            self.bypass_faults.append(f"filters in {(now - self.vb_moved_at) * 1e9:.0f} ns after vb moved, "
                                      f"at cycle {self.cycles}")
        self.quiet = quiet
        self.vb_last = vb

        # PEAK DETECTOR
        codes = (band, vb, it)
        if codes != self.codes:
            self.previous_codes = self.codes
            self.codes = codes
            self.codes_changed = self.time_s()
        if pkclk and not self.pkclk:
            self.pkclk_pulses += 1
            self.cal_band = band
            settled = self.time_s() - self.codes_changed >= PKDET_DELAY
            amp = self.table.amp(*(self.codes if settled else self.previous_codes))
            self.cmp = int(self.thr <= amp)
        self.pkclk = pkclk
        self.thr = thr

        # INPUTS FOR THE NEXT EDGE
        dut.q.value = self.q
        dut.done.value = int(self.done)
        dut.refok.value = int(self.refok)
        dut.cmp.value = self.cmp
        dut.outwin.value = int(self.outwin)
