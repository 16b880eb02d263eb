"""Edge-by-edge time-domain model of the loop: VCO, divider, PFD, both pumps, filter and control port."""
import json
from collections import namedtuple
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

import numpy as np

BANDS = 16
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)

Run = namedtuple("Run", "error vc vi outside")


class ModelError(ValueError):
    """Parameters or a request that the model cannot serve."""


# VCO TUNING TABLE

class Tuning:
    """VCO frequency against band and control voltage, from a grid of measured points.

    A band that was not measured holds NaN and raises when it is asked for. Between grid points the
    curve is a cubic Hermite spline with three-point slopes, so local K_v is continuous. Beyond the
    grid it continues as a straight line with the end slope.
    """

    def __init__(self, volts, hertz):
        self.volts = np.asarray(volts, dtype=float)
        self.hertz = np.asarray(hertz, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 2 or np.any(np.diff(self.volts) <= 0):
            raise ModelError("the tuning grid must hold two or more rising control voltages")
        if self.hertz.shape != (BANDS, self.volts.size):
            raise ModelError(f"the tuning table must be {BANDS} bands by {self.volts.size} voltages")
        if np.any(self.hertz[np.isfinite(self.hertz)] <= 0):
            raise ModelError("a tuning frequency is not positive")
        for band in range(BANDS):
            row = self.hertz[band]
            if np.any(np.isnan(row)) and not np.all(np.isnan(row)):
                raise ModelError(f"band {band} is measured at some grid points only")
        self.slopes = np.full_like(self.hertz, np.nan)
        self.cubics = {}
        width = np.diff(self.volts)
        for band in self.measured():
            hertz = self.hertz[band]
            slopes = np.gradient(hertz, self.volts)
            self.slopes[band] = slopes
            # Hermite segments as polynomials in the distance from each grid point
            step = np.diff(hertz) / width
            curve = (3 * step - 2 * slopes[:-1] - slopes[1:]) / width
            cubic = (slopes[:-1] + slopes[1:] - 2 * step) / width ** 2
            self.cubics[band] = (hertz[:-1], slopes[:-1], curve, cubic)

    def measured(self):
        return [band for band in range(BANDS) if np.all(np.isfinite(self.hertz[band]))]

    def _row(self, band):
        try:
            return self.cubics[band], self.hertz[band], self.slopes[band]
        except (KeyError, TypeError):
            pass
        if not 0 <= band < BANDS or band != int(band):
            raise ModelError(f"no band {band}")
        if int(band) in self.cubics:
            return self._row(int(band))
        raise ModelError(f"band {band} was not measured")

    def frequency(self, band, volts):
        (start, slope, curve, cubic), hertz, slopes = self._row(band)
        grid = self.volts
        volts = np.asarray(volts, dtype=float)
        index = np.minimum(np.maximum(np.searchsorted(grid, volts) - 1, 0), grid.size - 2)
        u = volts - grid[index]
        inside = ((cubic[index] * u + curve[index]) * u + slope[index]) * u + start[index]
        below = hertz[0] + slopes[0] * (volts - grid[0])
        above = hertz[-1] + slopes[-1] * (volts - grid[-1])
        result = np.where(volts < grid[0], below, np.where(volts > grid[-1], above, inside))
        return float(result) if result.ndim == 0 else result

    def gain(self, band, volts):
        """Local K_v in Hz/V, the slope of the interpolated curve."""
        step = 1e-4
        return (self.frequency(band, np.asarray(volts) + step)
                - self.frequency(band, np.asarray(volts) - step)) / (2 * step)

    def to_dict(self):
        return {"volts": self.volts.tolist(),
                "hertz": [[None if np.isnan(value) else float(value) for value in row] for row in self.hertz]}

    @classmethod
    def from_dict(cls, data):
        hertz = [[np.nan if value is None else value for value in row] for row in data["hertz"]]
        return cls(data["volts"], hertz)

    @classmethod
    def linear(cls, f0, kv, v0=0.9, band_step=0.0, volts=None):
        """Straight tuning lines, f0 at v0 in band 0 and falling by band_step a band, for tests."""
        volts = np.linspace(0.4, 1.4, 11) if volts is None else np.asarray(volts, dtype=float)
        hertz = [f0 - band * band_step + kv * (volts - v0) for band in range(BANDS)]
        return cls(volts, hertz)


# PARAMETERS

@dataclass
class LoopParameters:
    f_ref: float
    ratio: int
    ip_up: float                        # proportional pump into vc, A
    ip_dn: float
    ii_up: float                        # integral pump into vi, A
    ii_dn: float
    pulse: float                        # up and dn width at zero phase error, s
    r: float
    c1: float
    c2: float
    rport: float
    cport: float
    tuning: Tuning
    window: float = 300e-12             # phase error that sets the out-of-window flag, s
    skew: float = 0.0                   # dn flop's delay after its fb edge, less the up flop's, s
    leak_vc: float = 0.0                # into vc with both pumps idle, A
    leak_vi: float = 0.0
    vpre: float = 0.9                   # preset level from the bias block
    rpreset_vc: float = 20e3            # preset switch from vpre to vc
    rpreset_vi: float = 5e3             # preset switch from vpre to vi
    # Charge per cycle that the pumps give beyond their rectangular pulses, against the phase error
    # (fb minus ref at the PFD's inputs, s), added to vc and vi at each reset of the PFD. It holds
    # the slow rise and tail of the up current and the PFD's widths, which move with the error.
    charge_errors: tuple = ()
    charge_vc: tuple = ()               # C
    charge_vi: tuple = ()

    def __post_init__(self):
        sizes = {len(self.charge_errors), len(self.charge_vc), len(self.charge_vi)}
        if len(sizes) != 1:
            raise ModelError("the extra charge table's columns differ in length")
        if len(self.charge_errors) == 1 or np.any(np.diff(self.charge_errors) <= 0):
            raise ModelError("the extra charge table needs two or more rising phase errors")

    def extra_charge(self, error):
        """Charge into vc and vi beyond the rectangular pulses at a phase error, held beyond the table."""
        if not len(self.charge_errors):
            return 0.0, 0.0
        return (float(np.interp(error, self.charge_errors, self.charge_vc)),
                float(np.interp(error, self.charge_errors, self.charge_vi)))

    def frequency(self, band, volts):
        return self.tuning.frequency(band, volts)

    def gain(self, band, volts):
        return self.tuning.gain(band, volts)

    @property
    def ip(self):
        return 0.5 * (self.ip_up + self.ip_dn)

    @property
    def ii(self):
        return 0.5 * (self.ii_up + self.ii_dn)

    def to_dict(self):
        data = {item.name: getattr(self, item.name) for item in fields(self) if item.name != "tuning"}
        data.update({name: [float(value) for value in data[name]]
                     for name in ("charge_errors", "charge_vc", "charge_vi")})
        data["tuning"] = self.tuning.to_dict()
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ModelError(f"unknown loop parameters {sorted(unknown)}")
        missing = {item.name for item in fields(cls) if item.default is MISSING} - set(data)
        if missing:
            raise ModelError(f"loop parameters {sorted(missing)} are missing")
        data["tuning"] = Tuning.from_dict(data["tuning"])
        for name in ("charge_errors", "charge_vc", "charge_vi"):
            data[name] = tuple(data.get(name, ()))
        return cls(**data)

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))

    @classmethod
    def planned(cls, tuning=None):
        """The loop as sized on paper (typ), with straight tuning lines, for tests and the logic's bench.

        No figure of a corner comes from it: the model bench fits the parameters from the blocks.
        """
        if tuning is None:
            tuning = Tuning.linear(16.0e9 + 7 * 150e6, 600e6, band_step=150e6)
        # pump gains near lock, about 2.5 times the nominal 200 and 20 uA
        return cls(f_ref=500e6, ratio=32, ip_up=450e-6, ip_dn=450e-6, ii_up=45e-6, ii_dn=45e-6,
                   pulse=150e-12, r=3.6e3, c1=120e-12, c2=0.5e-12, rport=480.0, cport=3.0e-12, tuning=tuning)


# FILTER

class Filter:
    """vc, vi and the varactor gate as a linear RC network, advanced exactly between edges.

    C dx/dt = -G x + b with x = (vc, vi, gate). C^-1/2 G C^-1/2 is symmetric, so its eigenvectors
    give real decaying modes, one of them at zero while the preset is open.
    """
    VC, VI, GATE = 0, 1, 2

    def __init__(self, parameters, preset):
        p = parameters
        port = p.rport > 0 and p.cport > 0
        self.nodes = 3 if port else 2
        capacitance = np.array([p.c2, p.c1, p.cport][:self.nodes])
        if np.any(capacitance <= 0) or p.r <= 0:
            raise ModelError("R, C1 and C2 must be positive")
        conductance = np.zeros((self.nodes, self.nodes))

        def branch(a, b, g):
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        branch(self.VC, self.VI, 1 / p.r)
        if port:
            branch(self.VC, self.GATE, 1 / p.rport)
        self.to_vpre = np.zeros(self.nodes)
        if preset:
            self.to_vpre[self.VC] = 1 / p.rpreset_vc
            self.to_vpre[self.VI] = 1 / p.rpreset_vi
            conductance += np.diag(self.to_vpre)
        root = np.sqrt(capacitance)
        symmetric = conductance / np.outer(root, root)
        rates, basis = np.linalg.eigh(symmetric)
        rates[np.abs(rates) < 1e-9 * np.max(np.abs(rates))] = 0.0
        self.rates = rates
        self.modes = basis / root[:, None]             # x = modes @ z
        self.inverse = basis.T * root[None, :]         # z = inverse @ x
        self.drive = basis.T / root[None, :]           # dz/dt = -rates z + drive @ b
        self.gate = self.GATE if port else self.VC

    def inputs(self, pump_vc, pump_vi, vpre):
        b = np.zeros(self.nodes)
        b[self.VC] = pump_vc
        b[self.VI] = pump_vi
        return b + self.to_vpre * vpre

    def modal(self, x, b):
        return self.inverse @ x, self.drive @ b

    def advance(self, z, w, times):
        """Modal state after `times` (array, s) from z under the constant modal input w."""
        times = np.asarray(times, dtype=float)[..., None]
        rates = self.rates
        decay = np.exp(-rates * times)
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(rates > 0, (1 - decay) / np.where(rates > 0, rates, 1), times)
        return decay * z + integral * w

    def voltages(self, zs):
        return zs @ self.modes.T


# LOOP

class Loop:
    """The loop at one band, started with vc, vi and a phase error (fb minus ref, s) at the first ref edge.

    Reference edges come at k / f_ref for k = 1, 2, ..., each moved by its entry of `reference` (s, later
    when positive) where given. The gate node starts at vc, the PFD idle and the pumps enabled. The VCO
    runs from the tuning table at the gate node's voltage.
    """

    def __init__(self, parameters, band, vc, vi, phase=0.0, reference=()):
        p = parameters
        if p.ratio < 1 or p.f_ref <= 0:
            raise ModelError("ratio and f_ref must be positive")
        if abs(phase) >= 1 / p.f_ref:
            raise ModelError("the starting phase error must be under one reference period")
        self.parameters = p
        self.band = band
        self.period = 1 / p.f_ref
        self.reference = np.asarray(reference, dtype=float)
        if self.reference.ndim != 1 or not np.all(np.isfinite(self.reference)) or \
                np.any(np.abs(self.reference) >= self.period / 4):
            raise ModelError("the reference edges must each move by under a quarter period")
        self.filters = {False: Filter(p, preset=False), True: Filter(p, preset=True)}
        self.preset_on = False
        self.vpre = 0.0
        x = [vc, vi, vc][:self.filters[False].nodes]
        self.state = np.array(x, dtype=float)
        self.time = 0.0
        self.ref_index = 0
        first_fb = self.ref_time(1) + phase
        self.fb_phase = 1.0 - first_fb * self.vco_frequency() / p.ratio   # fb cycles
        self.next_fb = 1                                                    # phase of the next fb edge
        self.up = self.dn = False
        self.reset_at = np.inf
        self.first_set = None
        self.error_at_reset = 0.0                                           # phase error of the pulse pair
        self.pending = []                                                   # (time, side) of flop inputs
        self.outwin = False
        self.fb_edges = 0

    # STATE

    @property
    def filter(self):
        return self.filters[self.preset_on]

    @property
    def vc(self):
        return float(self.state[Filter.VC])

    @property
    def vi(self):
        return float(self.state[Filter.VI])

    @property
    def gate(self):
        return float(self.state[self.filter.gate])

    def vco_frequency(self, gate=None):
        return self.parameters.frequency(self.band, self.gate if gate is None else gate)

    def preset(self, volts):
        """Close the preset switches to volts and stop the pumps; the PFD goes idle."""
        self.preset_on = True
        self.vpre = float(volts)
        self.up = self.dn = False
        self.reset_at = np.inf
        self.first_set = None
        self.pending = []

    def release(self):
        """Open the preset switches; the pumps follow the PFD from the next edge."""
        self.preset_on = False

    def clear(self):
        self.outwin = False

    # EVENTS

    def pump_currents(self):
        if self.preset_on:
            return 0.0, 0.0
        p = self.parameters
        into_vc = p.leak_vc + p.ip_up * self.up - p.ip_dn * self.dn
        into_vi = p.leak_vi + p.ii_up * self.up - p.ii_dn * self.dn
        return into_vc, into_vi

    def _advance(self, stop):
        """Advance to `stop` or to the next fb edge before it; return True at an fb edge."""
        span = stop - self.time
        if span <= 0:
            return False
        network = self.filter
        z, w = network.modal(self.state, network.inputs(*self.pump_currents(), self.vpre))
        ratio = self.parameters.ratio
        target = float(self.next_fb)

        def gate_at(times):
            return network.voltages(network.advance(z, w, times))[..., network.gate]

        def phase_after(length):
            nodes = 0.5 * length * (GAUSS_NODES + 1)
            hertz = self.vco_frequency(gate_at(nodes))
            return self.fb_phase + 0.5 * length * np.dot(GAUSS_WEIGHTS, hertz) / ratio

        end_phase = phase_after(span)
        if end_phase < target:
            self.state = network.voltages(network.advance(z, w, span))
            self.fb_phase = end_phase
            self.time = stop
            return False

        # FB EDGE INSIDE THE SPAN
        low, high = 0.0, span
        guess = span * (target - self.fb_phase) / (end_phase - self.fb_phase)
        for _ in range(40):
            error = phase_after(guess) - target
            if error > 0:
                high = guess
            else:
                low = guess
            step = error * ratio / self.vco_frequency(float(gate_at(guess)))
            guess -= step
            if not low <= guess <= high:
                guess = 0.5 * (low + high)
            if abs(step) < 1e-18:
                break
        else:
            raise ModelError(f"the fb edge after {self.time:.6e} s did not converge")
        self.state = network.voltages(network.advance(z, w, guess))
        self.fb_phase = target
        self.next_fb += 1
        self.time += guess
        return True

    def _set(self, side):
        """A rising edge on ref or fb sets its flop, unless the PFD is resetting."""
        if self.preset_on or np.isfinite(self.reset_at):
            return False
        if getattr(self, side):
            # The same side set twice before the other: a slipped cycle, far outside the window.
            self.outwin = True
            return True
        setattr(self, side, True)
        if self.up and self.dn:
            self.reset_at = self.time + self.parameters.pulse
            # back from the flops to the PFD's inputs, where the extra charge was measured
            apart = self.time - self.first_set
            self.error_at_reset = (apart if side == "dn" else -apart) - self.parameters.skew
            outside = self.time - self.first_set > self.parameters.window
            self.outwin |= outside
            return outside
        self.first_set = self.time
        return False

    def _edge(self, side, time):
        """An edge reaches its flop after the skew: dn by skew when positive, up by -skew otherwise."""
        skew = self.parameters.skew
        delay = skew if side == "dn" else -skew
        if delay > 0:
            self.pending.append((time + delay, side))
            return False
        return self._set(side)

    def _step_to(self, stop):
        """Advance through fb edges, delayed flop inputs and PFD resets up to `stop`; count the fb edges."""
        outside = False
        edges = 0
        while self.time < stop:
            waiting = min((moment for moment, _ in self.pending), default=np.inf)
            until = min(stop, self.reset_at, waiting)
            if self._advance(until):
                edges += 1
                outside |= self._edge("dn", self.time)
                continue
            if self.time >= waiting:
                due = [item for item in self.pending if item[0] <= self.time]
                self.pending = [item for item in self.pending if item[0] > self.time]
                for _, side in due:
                    outside |= self._set(side)
            if self.time >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = np.inf
                self.first_set = None
                into_vc, into_vi = self.parameters.extra_charge(self.error_at_reset)
                p = self.parameters
                self.state[Filter.VC] += into_vc / p.c2
                self.state[Filter.VI] += into_vi / p.c1
        return edges, outside

    # RUNS

    def ref_time(self, index):
        """Time of reference edge `index` (1, 2, ...)."""
        moved = self.reference[index - 1] if index <= self.reference.size else 0.0
        return index * self.period + moved

    def phase_error(self):
        """fb minus ref at this ref edge, s: how far the fb edge of the same index is late."""
        late = self.ref_index - self.fb_phase
        late -= np.round(late)
        return float(late * self.parameters.ratio / self.vco_frequency())

    def run(self, cycles):
        """Run `cycles` reference cycles; at each ref edge the phase error, vc, vi and the out-of-window flag."""
        error, vc, vi, outside = (np.empty(cycles), np.empty(cycles), np.empty(cycles),
                                  np.zeros(cycles, dtype=bool))
        for k in range(cycles):
            edges, late = self._step_to(self.ref_time(self.ref_index + 1))
            self.fb_edges += edges
            self.ref_index += 1
            error[k], vc[k], vi[k] = self.phase_error(), self.vc, self.vi
            early = self._edge("up", self.time)
            outside[k] = late or early
        return Run(error, vc, vi, outside)

    def count(self, cycles=512):
        """fb rising edges in the next `cycles` reference cycles, from one ref edge to another."""
        before = self.fb_edges
        self.run(cycles)
        return self.fb_edges - before
