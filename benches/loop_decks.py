import concurrent.futures
import re
from pathlib import Path

import numpy as np

import deckrun
from model import codes as operating_codes
from model import measure

F_REF = 500e6
T_REF = 1 / F_REF
RATIO = 32
F_VCO = RATIO * F_REF
STEP = 1 / F_VCO / 50                   # trap, 50 steps a VCO cycle


def rtl_default(name, text=None):
    """A code's reset value from its localparam in the logic's top, so that a bench runs the code the product runs."""
    text = (deckrun.ROOT / "rtl" / "ctrl_top.sv").read_text() if text is None else text
    found = re.findall(rf"localparam\s+logic\s+\[\d+:0\]\s+{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if len(found) != 1:
        raise measure.MeasureError(f"rtl/ctrl_top.sv: {len(found)} localparams {name} with a decimal value, not one")
    return int(found[0])


THR_CODE = 16
ICP_CODE = rtl_default("ICP_DEFAULT")
V_START = 0.9                           # middle of the control window
EARLIEST_REF = 0.35e-9                  # first regular reference edge, clear of the source's first fall
PORT_FREQUENCY = 10e6                   # where the control port is read as C behind R
KICK = "ikick 0 tp pulse(0 2m 0 5p 5p 10p 1) ; start-up kick, stands for the noise that starts the tank"
# A tenfold kick starts the tank near its final swing, so 1.2 ns reads within 3 MHz of a 3 ns run.
# Thirty times overshoots and reads 100 MHz off.
TUNE_KICK = "ikick 0 tp pulse(0 10m 0 5p 5p 10p 1) ; start-up kick, near the final swing"
LONG_RUN = ("vco", KICK, 3e-9, (20, 40))          # name, kick, stop, rising crossings read
SHORT_RUN = ("tune", TUNE_KICK, 1.2e-9, (6, 18))
# The pump gain runs read the slope of the charge per cycle near lock, where the bandwidth and
# peaking are judged. Over +-150 ps the slow up current gives about half that slope.
PUMP_ERROR = 20e-12                     # phase error of the pump gain runs, each way
# The replica amplifier trims the up source over several cycles of a held error, and with three
# cycles the +-20 ps gains of the integral pump read its drift, 10 uA down at typ and below zero at slow.
PUMP_REPEAT = 5                         # cycles at each error of the pump gain runs
# Phase errors of the charge table (fb minus ref at the PFD), swept up from the largest lead of fb
# and dense near zero, where the PFD's widths and the slow up current bend the charge per cycle.
CHARGE_ERRORS = [-150e-12, -80e-12, -40e-12, -20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12, 40e-12,
                 80e-12, 150e-12]
CHARGE_REPEAT = 5                       # cycles at each error, the last one read, after the trim loop

OP_RETRIES = [
    ("the deck as written", lambda deck: deck),
    ("rshunt 1e10", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e10")),
    ("rshunt 1e8", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e8")),  # not with bias
    ("gmin 1e-11", lambda deck: deck.replace("\n.end\n", "\n.options gmin=1e-11\n.end\n")),
    ("no nodeset", lambda deck: "\n".join(line for line in deck.split("\n")
                                           if not line.startswith(".nodeset"))),
]

TRAN_RETRIES = [
    ("trap", lambda deck: deck),
    ("gear", lambda deck: deck.replace(".options method=trap", ".options method=gear")),
    ("gear and 5 ps steps", lambda deck: re.sub(r"(\.tran \S+ \S+ 0 )\S+", r"\g<1>5p",
                                                deck.replace(".options method=trap", ".options method=gear"))),
]


# The bias block's filter nodes sit behind megohm resistors, where a 1e8 ohm shunt reads the bias
# level several percent wrong, and so does the VCO's tail filter (510 to 580 kohm, the tail current
# about 20 % low at fast with quiet high, doc/notes/vco-tail-filter-bypass.md), so decks that hold
# either block skip these steps.
SHUNTING = {"rshunt 1e8"}
BIAS_HOLDERS = {"bias", "pll", "pll_loop", "vco"}


def holds_bias(deck):
    """True when a deck instances the bias block or the VCO, directly or through pll or pll_loop."""
    lines = []
    for line in deck.split("\n"):
        text = line.split(";")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() in BIAS_HOLDERS:
            return True
    return False


def retries_for(deck, order=OP_RETRIES):
    """The operating-point ladder for a deck, without the shunting steps where it holds the bias block."""
    if not holds_bias(deck):
        return list(order)
    return [(label, change) for label, change in order if label not in SHUNTING]


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def square_pwl(edges, high, width, edge=30e-12):
    """PWL points of pulses `width` long rising at `edges`, from 0 V."""
    points = [(0.0, 0.0)]
    for moment in edges:
        points += [(moment, 0.0), (moment + edge, high), (moment + width, high), (moment + width + edge, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


class Bench:
    def __init__(self, folder, header, netlist, corner, vdd, vddl, workers):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.corner = corner
        self.vdd = vdd
        self.vddl = vddl
        self.workers = workers
        self.nodes = {}
        self.measured = {}
        # The whole deck's operating point at typ failed with the first three settings and converged
        # with gmin 1e-11, which is far below the 1 nS of rshunt, so its decks start there.
        self.settings = {"pll": [label for label, _ in OP_RETRIES].index("gmin 1e-11")}

    @classmethod
    def outside_signoff(cls, corner_name, folder, workers):
        """A bench at a corner of the locked table, with the header and netlist that signoff would give."""
        env = deckrun.signoff_environment(corner_name, folder)
        corner = deckrun.corner_table()[corner_name]
        return cls(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner_name, corner["vdd"],
                   corner["params"]["vddl"], workers)

    # DECKS

    def deck(self, title, body, behavioural=False):
        lines = [title, f".include {self.header}", f".include {self.netlist}",
                 f".include {deckrun.STDCELL}"]
        lines += [f".include {deckrun.ROOT / 'spice' / name}" for name in ("vco.sp", "pll.sp")]
        if behavioural:
            lines.append(f".include {deckrun.ROOT / 'benches/behav/vco_divider.sp'}")
        lines += [
            "vsupply vdd 0 {vdd}",
            "vlogic vddl 0 {vddl}",
            "vdrive vddb 0 {vddl} ; kit cells that stand for the logic, outside the IP's power",
            "* The kit's MOS models add no gmin, and a node between off switches then has no DC path,",
            "* so the operating point of the whole deck can fail. 1 Gohm to ground on every node gives",
            "* it one and leaks at most 2 nA a node, against 10 uA and more in every bias branch.",
            ".options rshunt=1e9",
        ]
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    def codes(self, band):
        """Static codes from tie cells through kit buffers, as the logic will drive them."""
        body = [
            "xtiehi high_raw vddb 0 sg13g2_tiehi",
            "xtielo low_raw vddb 0 sg13g2_tielo",
            "xhigh high high_raw vddb 0 sg13g2_buf_2",
            "xlow low low_raw vddb 0 sg13g2_buf_2",
        ]
        level = {1: "high", 0: "low"}
        vb, it = operating_codes.at(self.corner)
        pins = {}
        for name, value, width in (("band", band, 4), ("vb", vb, 4), ("it", it, 4),
                                   ("icp", ICP_CODE, 2), ("thr", THR_CODE, 5)):
            for index, bit in zip(reversed(range(width)), bits(value, width)):
                pins[f"{name}{index}"] = level[bit]
        return "\n".join(body), pins

    def bias_instance(self, pins):
        vb = " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0))
        it = " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
        return f"xbias vdd 0 vddl high {vb} {it} high vbase itail iref vpre vwell bias"

    def bias_lines(self, pins):
        return f"{self.bias_instance(pins)}\n{TAIL_INPUT}"

    def vco_instance(self, pins):
        band = " ".join(pins[f"band{i}"] for i in (3, 2, 1, 0))
        return f"xvco vdd 0 vddl tp tn cp cn vc vbase itail vwell {band} high vco"  # quiet high, as the bias block's

    def reference(self, delay, stop, reset_pulse=True, shifts=()):
        """500 MHz square reference through 50 ohm with 30 ps edges, first rising edge at `delay`.

        shifts moves the regular edges one by one (s, later when positive); edges beyond it keep time.

        The source starts at its mean level, where the AC-coupled buffer's operating point puts its
        input, so the first edges are squared as in steady state. With reset_pulse, one early
        reference pulse at 50 ps meets a PFD that comes out of the operating point with dn set. Decks
        that start the PFD idle through start_state leave it out, because there it would set up until
        the first fb edge.
        """
        edge = 30e-12
        middle = self.vddl / 2
        if reset_pulse:
            points = [(0.0, middle), (0.05e-9, middle), (0.05e-9 + edge, self.vddl), (0.3e-9, self.vddl),
                      (0.3e-9 + edge, 0.0)]
            earliest = 0.45e-9
        else:
            points = [(0.0, middle), (edge, 0.0)]
            earliest = EARLIEST_REF
        if delay < earliest:
            raise measure.MeasureError(f"reference edge at {delay:.3e} s comes before {earliest:.2e} s")
        index = 0
        while delay + index * T_REF < stop:
            start = delay + index * T_REF + (shifts[index] if index < len(shifts) else 0.0)
            points += [(start, 0.0), (start + edge, self.vddl), (start + T_REF / 2, self.vddl),
                       (start + T_REF / 2 + edge, 0.0)]
            index += 1
        pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        return f"vrefsrc refsrc 0 pwl({pwl})\nrrefsrc refsrc refin 50"

    def lane_loads(self):
        """Four 15 fF lane inputs and 30 fF of route on every leg, as two kit capacitors.

        They come to 74 fF and 25 fF at 1.5 fF/um2 and 40 aF/um, 99 fF a leg against the 90 fF that
        the lanes and route present.
        """
        lines = []
        for leg in ("lip", "lin", "lqp", "lqn"):
            lines.append(f"xlane_{leg} {leg} 0 cap_cmim w=6.99u l=6.99u ; lane inputs")
            lines.append(f"xroute_{leg} {leg} 0 cap_cmim w=4.0u l=4.0u ; route")
        return "\n".join(lines)

    # START STATE

    def start_state(self, dump=None, prefix=""):
        """.ic terms that start the PFD idle and the pump's dump node at `dump` (V).

        Without them the operating point leaves the PFD's dynamic flops near mid-supply with up and dn
        set, and the dump node far from vc, so the loop gets extra charge for tens of cycles. With
        dump None the node is left to the operating point, for decks that sweep vc by alter.
        """
        terms = [self.pfd_idle(prefix)]
        if dump is not None:
            terms.append(f"v({prefix}xcp.dump)={dump:.5f}")
        return " ".join(terms)

    def pfd_idle(self, prefix=""):
        """.ic terms that start the PFD idle, both flops precharged and reset."""
        nodes = {"xu": self.vddl, "xd": self.vddl, "qbu": self.vddl, "qbd": self.vddl}
        return " ".join(f"v({prefix}xpfd.{name})={value:g}" for name, value in nodes.items())

    # RUNS

    def run_many(self, jobs, stops=False):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            extra = {"stops": True} if stops else {}
            futures = {name: pool.submit(self.run_one, deck, name, **extra) for name, deck in jobs.items()}
            return {name: future.result() for name, future in futures.items()}

    def run_one(self, deck, name, stops=False):
        """Run a deck, retrying a failed operating point or time step with the next fixed solver setting.

        Newton's method on the whole deck fails or passes on small changes of the deck, with the
        counter's and comparator's latches and the dynamic TSPC nodes in it. A failed transient is
        retried with gear integration and then, in a deck whose .tran gives a largest step, with a
        shorter one. A setting that leaves the deck unchanged is not run again, and decks of the same
        family (the name up to its last underscore) start from the setting that last served it, because
        they differ only in their sources' timing. Each retry is logged, and any other failure ends the
        bench.
        """
        family = name.rsplit("_", 1)[0]
        first = self.settings.get(family, 0)
        order = retries_for(deck, OP_RETRIES[first:] + OP_RETRIES[:first])
        failure = None
        tried = set()
        for label, change in order:
            if change(deck) in tried:
                continue
            for step_label, step_change in TRAN_RETRIES:
                attempt = step_change(change(deck))
                if attempt in tried:
                    continue
                tried.add(attempt)
                try:
                    log = deckrun.run(attempt, self.folder / name, name, stops=stops)
                except deckrun.SimulationError as error:
                    text = str(error).lower() + (self.folder / name / f"{name}.log").read_text(
                        errors="replace").lower()
                    failure = error
                    if "timestep too small" in text:
                        print(f"# {name}: time step too small with {step_label}, retrying", flush=True)
                        continue
                    if "operating point could not be simulated" not in text:
                        raise
                    print(f"# {name}: operating point failed with {label}, retrying", flush=True)
                    break
                self.settings[family] = [item[0] for item in OP_RETRIES].index(label)
                return log
            else:
                raise failure
        raise failure

    def bias_nodeset(self):
        """Operating point of the bias block alone, as a starting guess for the decks that hold it.

        The bandgap in the whole deck did not converge from ngspice's own starting point.
        """
        codes, pins = self.codes(0)
        body = f"""{codes}
{self.bias_lines(pins)}
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input
.control
op
set width=200
print all > bias_op.txt
.endc"""
        self.run_many({"bias_op": self.deck("bias operating point", body)})
        values = {}
        for line in (self.folder / "bias_op/bias_op.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("xbias."):
                values[fields[0]] = float(fields[2])
        if len(values) < 10:
            raise measure.MeasureError("the bias block's operating point printed too few nodes")
        self.nodes = values

    def nodeset(self, prefix=""):
        if not self.nodes:
            return ""
        return ".nodeset " + " ".join(f"v({prefix}{name})={value:.6g}" for name, value in self.nodes.items())

    def preset_level(self):
        """vpre from the bias block's operating point (bias_nodeset must have run)."""
        for line in (self.folder / "bias_op/bias_op.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "vpre" and fields[1] == "=":
                return float(fields[2])
        raise measure.MeasureError("the bias block's operating point printed no vpre")

    # VCO

    def loaded_vco(self, band):
        """The transistor VCO at a band with its bias, and the quadrature divider and detector as loads."""
        codes, pins = self.codes(band)
        return f"""{codes}
{self.bias_instance(pins)}
{self.vco_instance(pins)}
xdivq vdd 0 cp cn ip in qp qn divq
xpkdet vdd 0 vddl tp tn {' '.join(pins[f'thr{i}'] for i in (4, 3, 2, 1, 0))} low cmp pkdet
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input"""

    def vco_decks(self, points, run=LONG_RUN):
        """Runs of the loaded VCO at forced vc, from a kick, the period read between two rising crossings."""
        prefix, kick, stop, (first, last) = run
        decks = {}
        for band, vc in points:
            body = f"""{self.loaded_vco(band)}
vcontrol vcsrc 0 {vc}
rcontrol vcsrc vc 100
{kick}
{self.nodeset()}
.options method=trap
.tran {STEP:.4e} {stop:.4e}
.control
run
meas tran t1 when v(tp)=v(tn) rise={first}
meas tran t2 when v(tp)=v(tn) rise={last}
let period = (t2 - t1) / {last - first}
print 1/period
.endc"""
            decks[point_name(band, vc, prefix)] = self.deck(f"vco at band {band}, vc {vc}", body)
        return decks

    def tuning_points(self, points, run=SHORT_RUN):
        """{(band, vc): Hz} of the loaded VCO; a point already read with the same run is not run again."""
        known = self.measured.setdefault(run[0], {})
        keys = {point: (point[0], round(point[1], 3)) for point in points}
        wanted = [key for key in dict.fromkeys(keys.values()) if key not in known]
        logs = self.run_many(self.vco_decks(wanted, run))
        known.update({name_point(name): vco_hertz(name, log) for name, log in logs.items()})
        return {point: known[key] for point, key in keys.items()}

    def vco_frequency(self, band, vcs, run=LONG_RUN):
        return {vc: hertz for (_, vc), hertz in self.tuning_points([(band, vc) for vc in vcs], run).items()}

    def band_search(self, run=LONG_RUN):
        """The band whose frequency at V_START lies nearest F_VCO; frequency falls as the band rises."""
        low, high = 0, 15
        measured = {}
        while high - low > 1:
            middle = (low + high) // 2
            measured[middle] = self.vco_frequency(middle, [V_START], run)[V_START]
            if measured[middle] > F_VCO:
                low = middle
            else:
                high = middle
        for band in (low, high):
            if band not in measured:
                measured[band] = self.vco_frequency(band, [V_START], run)[V_START]
        band = min((low, high), key=lambda code: abs(measured[code] - F_VCO))
        return band, measured

    def fit(self, band, run=LONG_RUN, span=0.3):
        """Quadratic law around V_START and the lock voltage nearest it."""
        points = self.vco_frequency(band, [V_START - span, V_START, V_START + span], run)
        volts = np.array(sorted(points))
        hertz = np.array([points[v] for v in volts])
        kv2, kv, f0 = np.polyfit(volts - V_START, hertz, 2)
        roots = np.roots([kv2, kv, f0 - F_VCO]).real + V_START
        v_lock = float(roots[np.argmin(np.abs(roots - V_START))])
        return dict(f0=f0, kv=kv, kv2=kv2, v_lock=v_lock, points=points)

    def port_deck(self, band, vc):
        """AC run of the VCO's control port at its operating point, with the loads of the VCO decks."""
        body = f"""{self.loaded_vco(band)}
vcontrol vc 0 dc {vc} ac 1
{self.nodeset()}
.control
op
ac lin 1 {PORT_FREQUENCY:g} {PORT_FREQUENCY:g}
let yport = -i(vcontrol)
let greal = real(yport)
let bimag = imag(yport)
print greal bimag
.endc"""
        return self.deck(f"control port at band {band}, vc {vc}", body)

    def port_fit(self, band):
        log = self.run_many({"port": self.port_deck(band, V_START)})["port"]
        values = {}
        for line in log.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] in ("greal", "bimag") and fields[1] == "=":
                values[fields[0]] = float(fields[2])
        if len(values) != 2:
            raise measure.MeasureError("the control port's AC run printed no admittance")
        return measure.port_rc(PORT_FREQUENCY, complex(values["greal"], values["bimag"]))

    # LOOP

    def buffer_deck(self):
        """Reference buffer with its real loads, to find its delay from the start of the source's edge."""
        body = f"""{self.codes(0)[0]}
{self.reference(1e-9, 4e-9, reset_pulse=False)}
xrefbuf vddl 0 refin ref refbuf
xrefpfd refp ref vddl 0 sg13g2_buf_2
xrefaux refx ref vddl 0 sg13g2_buf_2
xpfd vddl 0 refp 0 up upb dn dnb 0 outwin pfd
xlogicdiv vddl 0 refx clk_logic tspc_div8
xcounter vddl 0 0 refx low low q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter
cwref ref 0 6f ; estimate, as in pll
cwrefp refp 0 4f ; estimate, as in pll
cwrefx refx 0 8f ; estimate, as in pll
.options method=trap
.tran 2p 2.5e-9
.control
run
meas tran tbuf when v(ref)={self.vddl / 2} rise=1 td=0.9e-9
let delay = tbuf - 1e-9
print delay
.endc"""
        return self.deck("reference buffer delay", body)

    def buffer_delay(self):
        log = self.run_many({"buffer": self.buffer_deck()})["buffer"]
        value = [line for line in log.splitlines() if line.strip().startswith("delay =")]
        if not value:
            raise measure.MeasureError("the reference buffer run printed no delay")
        return float(value[-1].split("=")[1])

    def settle_deck(self, band, fit, start, ref_delay, first_fb, edge, stop, shifts=()):
        """The phase path on transistors around the bench aid's oscillator and dividers.

        vc and vi start at `start` (V) and the aid's first fb edge comes at first_fb, which must lie in
        the first half period so that fb starts low and sets no flop in the operating point. With
        shifts, the reference edges move one by one and the aid runs at exactly F_VCO whatever vc, so
        that each cycle's phase error is set by the source; vc still carries the loop's ripple.
        """
        if not 0 < first_fb < T_REF / 2:
            raise measure.MeasureError(f"the bench aid's first fb edge at {first_fb:.3e} s would start fb high")
        codes, pins = self.codes(band)
        law = (F_VCO, 0.0, 0.0) if shifts else (fit["f0"], fit["kv"], fit["kv2"])
        body = f"""{codes}
{self.reference(ref_delay, stop, reset_pulse=False, shifts=shifts)}
{self.bias_lines(pins)}
xrefbuf vddl 0 refin ref refbuf
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high pumpvc pumpvi cp
vintovc pumpvc vc 0
vintovi pumpvi vi 0
xlf vdd vddl 0 vc vi vpre low lf
xosc vddl 0 vc fb vco_divider f0={law[0]:.6e} v0={V_START} kv={law[1]:.6e} kv2={law[2]:.6e} fnom={F_VCO:.6e} ratio={RATIO} tfb={first_fb:.6e}
+ rport={fit['rport']:.6g} cport={fit['cport']:.6g} edge={edge:.4e}
cfbload fb 0 6f ; estimate of the pfd and counter inputs
.ic v(vc)={start:.5f} v(vi)={start:.5f} {self.start_state(start)}
{self.nodeset()}
.options method=trap
.tran 2p {stop:.4e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(ref) v(fb) v(vc) v(vi) i(vintovc) i(vintovi) v(up) v(dn)
.endc"""
        return self.deck("lock settling run, behavioural oscillator and dividers", body, behavioural=True)

    def charge_table(self, band, fit, vc, ref_delay, first_fb, edge, name, errors=CHARGE_ERRORS,
                     repeat=CHARGE_REPEAT):
        """Net charge per cycle into vc and vi against the phase error, on the settling runs' own deck.

        The deck starts at vc with one cycle at zero error (ref_delay puts the buffered ref edge on the
        aid's fb edge), then holds each error for `repeat` cycles by moving the reference edges. Returns
        charge_rows of the run.
        """
        plan = [0.0] + [error for error in errors for _ in range(repeat)]
        stop = first_fb + len(plan) * T_REF
        deck = self.settle_deck(band, fit, vc, ref_delay, first_fb, edge, stop, shifts=[-error for error in plan])
        self.run_one(deck, name)
        wave = measure.read_wrdata(self.folder / name / "settle.dat")
        return dict(charge_rows(wave, first_fb, plan, repeat, self.vddl), vc=vc)

    def pll_deck(self, band, vc, vi, ref_delay, stop, save_tank=True, pump=True, warm=None, idle=False,
                 counter=True):
        """The whole transistor loop from vc and vi.

        With idle, the phase path starts from start_state, and otherwise an enabled pump's PFD alone
        starts idle, as the other benches' decks have it. A warm-up is the same deck paused at the first
        fb edge after `warm` (s) that reaches 90 % of vddl. Without counter, the IP is pll_loop (see
        loop_top).
        """
        if idle:
            start = self.start_state(vc, "xpll.")
        else:
            start = self.pfd_idle("xpll.") if pump else ""
        codes, pins = self.codes(band)
        code_pins = " ".join(pins[f"band{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
        code_pins += f" {pins['icp1']} {pins['icp0']}"
        thr = " ".join(pins[f"thr{i}"] for i in (4, 3, 2, 1, 0))
        if warm is not None:
            run = "\n".join([f"stop when time > {warm:.4e}", "run", "delete all",
                              f"stop when v(fb) < {0.1 * self.vddl:.4f}", "resume", "delete all",
                              f"stop when v(fb) > {0.9 * self.vddl:.4f}", "resume"])
        else:
            run = "run"
        body = f"""{'' if counter else loop_top()}{codes}
{self.reference(ref_delay, stop, reset_pulse=False)}
xpkclk pkclk clk_logic vddb 0 sg13g2_buf_1
xpll vdd vddl 0 refin high {code_pins} high {'high' if pump else 'low'} low {thr} pkclk low low low
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok
+ {'pll' if counter else 'pll_loop'}
{self.lane_loads()}
.ic v(vc)={vc:.5f} v(vi)={vi:.5f} {start}
{KICK}
{self.nodeset("xpll.")}
.options method=trap
.tran {STEP:.4e} {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
{run}
wrdata pll.dat v(xpll.ref) v(fb) v(vc) v(vi) {'v(tp) v(tn)' if save_tank else ''} i(vsupply) i(vlogic) v(refsrc)
.endc"""
        return self.deck("whole transistor loop", body)

    # BLOCK RUNS FOR THE LOOP MODEL

    def pump_deck(self, vcs, repeat=PUMP_REPEAT):
        """pfd and cp with vc and vi held, `repeat` cycles each at zero error, fb PUMP_ERROR late and early.

        The first cycle only settles the start. The last cycle of each error gives the net charge into
        vc and vi, after the replica amplifier has trimmed the up source to it. Each vc gets its own transient.
        """
        errors = [0.0] + [error for error in (0.0, PUMP_ERROR, -PUMP_ERROR) for _ in range(repeat)]
        refs = [1e-9 + index * T_REF for index in range(len(errors))]
        fbs = [ref + error for ref, error in zip(refs, errors)]
        read = {"zero": refs[repeat], "late": refs[2 * repeat], "early": refs[3 * repeat]}
        control = []
        for vc in vcs:
            control += [f"alter vforcevc dc = {vc}", f"alter vforcevi dc = {vc}",
                        f"tran 5p {refs[-1] + 1.6e-9:.4e}"]
            for error, ref in read.items():
                start, stop = ref - 0.5e-9, ref + 1.5e-9
                control += [f"meas tran intovc integ i(vforcevc) from={start:.4e} to={stop:.4e}",
                            f"meas tran intovi integ i(vforcevi) from={start:.4e} to={stop:.4e}",
                            f'echo "pump {error} {vc} $&intovc $&intovi"']
            # the widths at zero error, so the model's leak takes this deck's own pulses back
            start = read["zero"] - 0.3e-9
            control += [f"meas tran {signal}{edge} when v({signal})={self.vddl / 2} {edge}=1 td={start:.4e}"
                        for signal in ("up", "dn") for edge in ("rise", "fall")]
            control += [f'echo "width {vc} $&uprise $&upfall $&dnrise $&dnfall"', "destroy all"]
        codes, pins = self.codes(0)
        body = f"""{codes}
{self.bias_lines(pins)}
vrefsq refs 0 pwl({square_pwl(refs, self.vddl, 0.5e-9)})
rrefsrc refs ref 50
vfbsq fbs 0 pwl({square_pwl(fbs, self.vddl, 0.5e-9)})
rfbsrc fbs fb 50
cwref ref 0 8f ; estimate, as in pll
cwfb fb 0 6f ; estimate, as in pll
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
.ic {self.start_state()}
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
vforcevc vc 0 0.9
vforcevi vi 0 0.9
{self.nodeset()}
.options method=trap
.control
{chr(10).join(control)}
.endc"""
        return self.deck("pump charge per cycle", body)

    def pump_rows(self, vcs, repeat=PUMP_REPEAT):
        """Charges {(vc, error): (into vc, into vi)} and widths {vc: (up, dn)} at zero error."""
        log = self.run_many({"pump": self.pump_deck(vcs, repeat)})["pump"]
        rows, widths = {}, {}
        for line in log.splitlines():
            fields = line.split()
            if len(fields) == 5 and fields[0] == "pump":
                rows[(float(fields[2]), fields[1])] = (float(fields[3]), float(fields[4]))
            elif len(fields) == 6 and fields[0] == "width":
                uprise, upfall, dnrise, dnfall = (float(value) for value in fields[2:])
                widths[float(fields[1])] = (upfall - uprise, dnfall - dnrise)
        if len(rows) != 3 * len(vcs) or len(widths) != len(vcs):
            raise measure.MeasureError(f"the pump run printed {len(rows)} of {3 * len(vcs)} charges and "
                                       f"{len(widths)} of {len(vcs)} widths")
        if any(not 0 < width < T_REF / 2 for pair in widths.values() for width in pair):
            raise measure.MeasureError(f"the pump run's pulses at zero error are {widths}")
        return rows, widths

    def phase_path_deck(self, ref_delay, stop, vc, step=5e-12):
        """refbuf and a TSPC divider from a 4 GHz clock into pfd and cp, each with its real loads.

        The divider's output stage follows pll.sp, with or without its fb buffer.
        """
        codes, pins = self.codes(0)
        quarter = T_REF / 8
        edge = 30e-12
        if "xfbbuf" in (deckrun.ROOT / "spice/pll.sp").read_text():
            divider = "xfbdiv vddl 0 fbck fbdiv tspc_div8\nxfbbuf fb fbdiv vddl 0 sg13g2_buf_4"
        else:
            divider = "xfbdiv vddl 0 fbck fb tspc_div8"
        body = f"""{codes}
{self.bias_lines(pins)}
{self.reference(ref_delay, stop, reset_pulse=False)}
xrefbuf vddl 0 refin ref refbuf
xlogicdiv vddl 0 ref clk_logic tspc_div8
vclock clocksrc 0 pulse(0 {self.vddl} 0.2n {edge} {edge} {quarter / 2 - edge:.4e} {quarter:.4e})
rclock clocksrc fbck 50
{divider}
xcounter vddl 0 fb ref low low q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
.ic {self.start_state(vc)}
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
vforcevc vc 0 {vc}
vforcevi vi 0 {vc}
cwfb fb 0 6f ; estimate, as in pll
cwref ref 0 8f ; estimate, as in pll
{self.nodeset()}
.options method=trap
.tran {step:.1e} {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata path.dat v(ref) v(fb) v(up) v(dn)
.endc"""
        return self.deck("phase path: refbuf, fb divider, pfd and cp", body)

    def pulse_fit(self, vc, cycle=2):
        """Up and dn widths of the PFD at zero phase error, with its real ref and fb edges.

        A first run finds the fb divider's phase, and a second puts the buffered ref edge of the given
        cycle on that fb edge. Returns the widths and the fb edge's lag behind ref, all in s.
        """
        tag = f"{vc:.3f}".replace(".", "p")
        self.run_many({f"path_{tag}_probe": self.phase_path_deck(1e-9, 4e-9, vc)})
        wave = measure.read_wrdata(self.folder / f"path_{tag}_probe/path.dat")
        ref = measure.crossings(wave["time"], wave["v(ref)"], self.vddl / 2)
        fb = measure.crossings(wave["time"], wave["v(fb)"], self.vddl / 2)
        ref = ref[ref > 1e-9]
        if ref.size < 1:
            raise measure.MeasureError("the phase path's probe run gave no ref edge")
        delay = float(ref[0] - 1e-9)
        fb = fb[fb > EARLIEST_REF + delay + (cycle - 1) * T_REF]
        if fb.size < 1:
            raise measure.MeasureError("the phase path's probe run gave no fb edge to compare")
        target = float(fb[0])
        start = target - delay - (cycle - 1) * T_REF

        name = f"path_{tag}_aligned"
        self.run_many({name: self.phase_path_deck(start, target + 1.0e-9, vc)})
        wave = measure.read_wrdata(self.folder / f"{name}/path.dat")
        time = wave["time"]
        ref = measure.crossings(time, wave["v(ref)"], self.vddl / 2)
        fb = measure.crossings(time, wave["v(fb)"], self.vddl / 2)
        widths = []
        for signal in ("v(up)", "v(dn)"):
            rise = measure.crossings(time, wave[signal], self.vddl / 2, "rise")
            fall = measure.crossings(time, wave[signal], self.vddl / 2, "fall")
            rise = rise[(rise > target - 0.6e-9) & (rise < target + 0.6e-9)]
            if rise.size != 1:
                raise measure.MeasureError(f"{signal} has {rise.size} pulses at the compared edges")
            after = fall[fall > rise[0]]
            if after.size < 1:
                raise measure.MeasureError(f"{signal} does not fall after its pulse")
            widths.append(float(after[0] - rise[0]))
        lag = float(fb[np.argmin(np.abs(fb - target))] - ref[np.argmin(np.abs(ref - target))])
        return dict(up_width=widths[0], dn_width=widths[1], lag=lag)

    def window_deck(self, offsets):
        """The PFD alone, ref and fb through 50 ohm with 30 ps edges, one phase error every 3 ns.

        The flag is read 1.2 ns after each ref edge and cleared before the next. The flops come out
        of the operating point set, so the first cycle only resets them.
        """
        spacing, edge = 3e-9, 30e-12
        refs = [spacing * (index + 1) for index in range(len(offsets) + 1)]
        fbs = [refs[0]] + [ref + offset for ref, offset in zip(refs[1:], offsets)]
        clear = [(0.0, self.vddl), (refs[0] + 1.3e-9, self.vddl), (refs[0] + 1.3e-9 + edge, 0.0)]
        reads = []
        for index, ref in enumerate(refs[1:]):
            clear += [(ref + 1.3e-9, 0.0), (ref + 1.3e-9 + edge, self.vddl), (ref + 1.8e-9, self.vddl),
                      (ref + 1.8e-9 + edge, 0.0)]
            reads += [f"meas tran flag{index} find v(outwin) at={ref + 1.2e-9:.6e}",
                      f'echo "window {offsets[index]:.4e} $&flag{index}"']
        body = f"""vrefsq refs 0 pwl({square_pwl(refs, self.vddl, 1e-9)})
rrefsrc refs ref 50
vfbsq fbs 0 pwl({square_pwl(fbs, self.vddl, 1e-9)})
rfbsrc fbs fb 50
vclear clr 0 pwl({" ".join(f"{time:.6e} {level:g}" for time, level in clear)})
xpfd vddl 0 ref fb up upb dn dnb clr outwin pfd
cwref ref 0 8f ; estimate, as in pll
cwfb fb 0 6f ; estimate, as in pll
cwin outwin 0 5f ; estimate, lock detector input
xupload up upload vddl 0 sg13g2_inv_1 ; stands for the pump's steering gates
xdnload dn dnload vddl 0 sg13g2_inv_1 ; stands for the pump's steering gates
.options method=trap
.tran 20p {refs[-1] + 1.5e-9:.4e}
.control
run
{chr(10).join(reads)}
.endc"""
        return self.deck("pfd window flag", body)

    def window_rows(self, offsets):
        log = self.run_many({"window": self.window_deck(offsets)})["window"]
        rows = []
        for line in log.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "window":
                rows.append((float(fields[1]), float(fields[2]) > self.vddl / 2))
        if len(rows) != len(offsets):
            raise measure.MeasureError(f"the window run printed {len(rows)} of {len(offsets)} flags")
        return rows

    def filter_deck(self, driven, preset=False):
        """cp, idle, and lf with vc and vi forced: AC on one of them, or the preset switches' DC currents."""
        codes, pins = self.codes(0)
        if preset:
            sources = "vforcevc vc 0 dc 1.0\nvforcevi vi 0 dc 1.0"
            analysis = "op\nlet intovc = i(vforcevc)\nlet intovi = i(vforcevi)\nlet level = v(vpre)\n" \
                       'echo "preset $&intovc $&intovi $&level"'
        else:
            sources = (f"vforcevc vc 0 dc 0.9 ac {1 if driven == 'vc' else 0}\n"
                       f"vforcevi vi 0 dc 0.9 ac {1 if driven == 'vi' else 0}")
            analysis = (f"ac lin 1 {PORT_FREQUENCY:g} {PORT_FREQUENCY:g}\n"
                        "let yvc = -i(vforcevc)\nlet yvi = -i(vforcevi)\n"
                        "let a = real(yvc)\nlet b = imag(yvc)\nlet c = real(yvi)\nlet d = imag(yvi)\n"
                        f'echo "admittance {driven} $&a $&b $&c $&d"')
        body = f"""{codes}
{self.bias_lines(pins)}
vup up 0 0
vupb upb 0 {self.vddl}
vdn dn 0 0
vdnb dnb 0 {self.vddl}
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} {'low' if preset else 'high'} vc vi cp
xlf vdd vddl 0 vc vi vpre {'high' if preset else 'low'} lf
cwvc vc 0 5f ; estimate, as in pll
{sources}
{self.nodeset()}
.control
{analysis}
.endc"""
        return self.deck("loop filter with the idle pump", body)

    def filter_fit(self):
        """R, C1 and C2 (the pump's output and the wire estimate in C2) and the preset switches."""
        logs = self.run_many({"filter_vc": self.filter_deck("vc"), "filter_vi": self.filter_deck("vi"),
                              "filter_preset": self.filter_deck(None, preset=True)})
        found = {}
        for name, log in logs.items():
            for line in log.splitlines():
                fields = line.split()
                if fields[:1] == ["admittance"] and len(fields) == 6:
                    found[fields[1]] = [float(value) for value in fields[2:]]
                elif fields[:1] == ["preset"] and len(fields) == 4:
                    found["preset"] = [float(value) for value in fields[1:]]
        if set(found) != {"vc", "vi", "preset"}:
            raise measure.MeasureError(f"the filter runs printed {sorted(found)}")
        omega = 2 * np.pi * PORT_FREQUENCY
        y11 = complex(*found["vc"][:2])
        y21 = complex(*found["vc"][2:])
        y22 = complex(*found["vi"][2:])
        # the forcing sources take the current that the switches draw towards vpre
        taken_vc, taken_vi, vpre = found["preset"]
        result = dict(r=1 / (-y21).real, c2=(y11 + y21).imag / omega, c1=(y22 + y21).imag / omega,
                      rpreset_vc=(1.0 - vpre) / -taken_vc, rpreset_vi=(1.0 - vpre) / -taken_vi)
        if any(not np.isfinite(value) or value <= 0 for value in result.values()):
            raise measure.MeasureError(f"the filter fit gave {result}")
        return result


# The VCO's tail mirror input, for the decks that hold the bias block without the VCO.
TAIL_INPUT = ("xitail itail itail 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ; stands for the VCO's tail mirror input, "
              "its diode master xmd")


# THE LOOP WITHOUT THE COUNTER

# The counter takes about a third of the whole deck's time (doc/notes/lock-whole-cost.md), and the loop
# does not pass through it: it hangs on buffers of its own (xrefaux, xfbaux in spice/pll.sp), which stay.
# In its place go the capacitances that an AC run of the counter alone read on its inputs at 500 MHz at
# typ, the mean of both input levels: 11.0 fF on fb and 12.3 fF on ref, as kit capacitors of 1.5 fF/um2
# and 40 aF/um.
COUNTER_LOADS = {"fb": "cap_cmim w=2.66u l=2.66u ; the counter's fb inputs, 11.0 fF",
                 "ref": "cap_cmim w=2.81u l=2.81u ; the counter's ref inputs, 12.3 fF"}


def loop_top(text=None):
    """spice/pll.sp as subcircuit pll_loop, its counter replaced by the load of its inputs."""
    text = (deckrun.ROOT / "spice" / "pll.sp").read_text() if text is None else text
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+pll\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line)]
    counters = [index for index, line in enumerate(lines) if re.match(r"xcounter\s", line)]
    if len(heads) != 1 or len(ends) != 1 or len(counters) != 1:
        raise measure.MeasureError("spice/pll.sp needs one subcircuit pll, one .ends and one xcounter")
    words = lines[counters[0]].split(";")[0].split()
    # xcounter vddl vss fb ref start clr q9 ... refok counter
    if len(words) != 20 or words[-1] != "counter":
        raise measure.MeasureError(f"unexpected counter instance: {lines[counters[0]]}")
    vss, fb, ref = words[2], words[3], words[4]
    lines[counters[0]] = "\n".join([f"xcntfb {fb} {vss} {COUNTER_LOADS['fb']}",
                                     f"xcntref {ref} {vss} {COUNTER_LOADS['ref']}"])
    lines[heads[0]] = re.sub(r"^\.subckt\s+pll\b", ".subckt pll_loop", lines[heads[0]])
    lines[ends[0]] = ".ends pll_loop"
    return "\n".join(lines) + "\n"


# NAMES AND EDGES

def point_name(band, vc, prefix="vco"):
    return f"{prefix}_b{band}_v{vc:.3f}".replace(".", "p")


def name_point(name):
    """Band and control voltage of a VCO deck's name, as point_name writes it."""
    band, vc = name.split("_b", 1)[1].split("_v")
    return int(band), float(vc.replace("p", "."))


def vco_hertz(name, log):
    value = [line for line in log.splitlines() if line.strip().startswith("1/period")]
    if not value:
        raise measure.MeasureError(f"{name}: no frequency printed")
    return float(value[-1].split("=")[1])


def loop_edges(wave, vddl):
    """Reference and fb rising edges at the PFD, from the first regular reference edge on."""
    ref = measure.crossings(wave["time"], wave["v(ref)"] if "v(ref)" in wave else wave["v(xpll.ref)"],
                            vddl / 2)
    fb = measure.crossings(wave["time"], wave["v(fb)"], vddl / 2)
    return ref[ref >= EARLIEST_REF], fb


def charge_rows(wave, first_fb, plan, repeat, vddl):
    """The charge table of a run whose cycle k has its fb edge near first_fb + k T_REF.

    plan holds the aimed error of every cycle, one settling cycle and then each error `repeat` times.
    The last cycle of each error is read over one period from 0.6 ns before its fb edge, which holds
    both pulses and the tail of the up current. Its error comes from the edges at the PFD and must
    lie within 20 ps of the aim. Returns arrays errors, q_vc, q_vi, up_width and dn_width (s and C).
    """
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], vddl / 2)
    fb = measure.crossings(time, wave["v(fb)"], vddl / 2)
    if repeat < 1 or (len(plan) - 1) % repeat:
        raise measure.MeasureError("the charge plan does not hold whole repeats")
    rows = dict(errors=[], q_vc=[], q_vi=[], up_width=[], dn_width=[])
    for index in range(repeat, len(plan), repeat):
        moment = first_fb + index * T_REF
        near_fb = fb[np.abs(fb - moment) < 0.3e-9]
        near_ref = ref[np.abs(ref - (moment - plan[index])) < 0.3e-9]
        if near_fb.size != 1 or near_ref.size != 1:
            raise measure.MeasureError(f"cycle {index} of the charge run has no single ref and fb edge")
        error = float(near_fb[0] - near_ref[0])
        if abs(error - plan[index]) > 20e-12:
            raise measure.MeasureError(f"cycle {index} of the charge run is at {error:.3e} s, aimed at "
                                       f"{plan[index]:.3e} s")
        start = near_fb[0] - 0.6e-9
        if start + T_REF > time[-1]:
            raise measure.MeasureError(f"the charge run ends inside cycle {index}")
        inside = (time >= start) & (time <= start + T_REF)
        rows["errors"].append(error)
        for key, column in (("q_vc", "i(vintovc)"), ("q_vi", "i(vintovi)")):
            rows[key].append(float(np.trapezoid(wave[column][inside], time[inside])))
        for key, value in pulse_widths(wave, float(near_fb[0]), vddl).items():
            rows[key].append(value)
    return {key: np.array(values) for key, values in rows.items()}


def pulse_widths(wave, moment, vddl):
    """Widths of the up and dn pulses that rise within 0.6 ns of `moment`."""
    time = wave["time"]
    widths = {}
    for name in ("up", "dn"):
        rise = measure.crossings(time, wave[f"v({name})"], vddl / 2, "rise")
        fall = measure.crossings(time, wave[f"v({name})"], vddl / 2, "fall")
        rise = rise[np.abs(rise - moment) < 0.6e-9]
        if rise.size != 1:
            raise measure.MeasureError(f"{name} has {rise.size} pulses at the compared edges")
        after = fall[fall > rise[0]]
        if after.size < 1:
            raise measure.MeasureError(f"{name} does not fall after its pulse")
        widths[f"{name}_width"] = float(after[0] - rise[0])
    return widths


def cpu_minutes():
    return deckrun.core_minutes()
