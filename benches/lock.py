#!/usr/bin/env python3
"""Closed-loop lock of the whole PLL at one corner.

Run by signoff as a command bench, or by hand through `make lock` and `make lock-whole`.
"""
import argparse
import concurrent.futures
import copy
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from model import loop_fit, measure, noise  # noqa: E402
from model.loop import BANDS, LoopParameters, Tuning  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
RATIO = 32
F_VCO = RATIO * F_REF
STEP = 1 / F_VCO / 50                   # trap, 50 steps a VCO cycle
VB_CODE, IT_CODE, ICP_CODE, THR_CODE = 8, 8, 2, 16
V_START = 0.9                           # vpre, middle of the control window
PHASE_STEP = 100e-12                    # initial phase error of the settling runs
NUDGE = 40e-12                          # phase offset of the started-in-lock runs
WARM_REF = 3e-9                         # first reference edge of the warm-up run, after the first fb edge
EARLIEST_REF = 0.45e-9                  # first regular reference edge, clear of the reset pulse
CYCLES = 10
PORT_FREQUENCY = 10e6                   # where the control port is read as C behind R
KICK = "ikick 0 tp pulse(0 2m 0 5p 5p 10p 1) ; start-up kick, stands for the noise that starts the tank"
# A tenfold kick starts the tank near its final swing, so 1.2 ns reads within 3 MHz of a 3 ns run.
# Thirty times overshoots and reads 100 MHz off.
TUNE_KICK = "ikick 0 tp pulse(0 10m 0 5p 5p 10p 1) ; start-up kick, near the final swing"
TUNE_STOP = 1.2e-9
TUNE_RISES = (6, 18)
PUMP_ERROR = 150e-12                    # phase error of the pump gain runs, each way
PUMP_REPEAT = 3                         # cycles at each error of the pump gain runs
OP_RETRIES = [
    ("the deck as written", lambda deck: deck),
    ("rshunt 1e10", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e10")),
    ("rshunt 1e8", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e8")),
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

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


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
        pins = {}
        for name, value, width in (("band", band, 4), ("vb", VB_CODE, 4), ("it", IT_CODE, 4),
                                   ("icp", ICP_CODE, 2), ("thr", THR_CODE, 5)):
            for index, bit in zip(reversed(range(width)), bits(value, width)):
                pins[f"{name}{index}"] = level[bit]
        return "\n".join(body), pins

    def reference(self, delay, stop, reset_pulse=True):
        """500 MHz square reference through 50 ohm with 30 ps edges, first rising edge at `delay`.

        The source starts at its mean level, where the AC-coupled buffer's operating point puts its
        input, so the first edges are squared as in steady state. With reset_pulse, one early
        reference pulse at 50 ps meets a PFD that comes out of the operating point with dn set, as it
        does in the settling run, whose bench-aid fb starts high. The whole-deck runs start the PFD
        idle through pfd_idle instead, where such a pulse would set up until the first fb edge.
        """
        edge = 30e-12
        middle = self.vddl / 2
        if reset_pulse:
            points = [(0.0, middle), (0.05e-9, middle), (0.05e-9 + edge, self.vddl), (0.3e-9, self.vddl),
                      (0.3e-9 + edge, 0.0)]
        else:
            points = [(0.0, middle), (edge, 0.0)]
        start = delay
        if start < EARLIEST_REF:
            raise measure.MeasureError(f"reference edge at {start:.3e} s collides with the reset pulse")
        while start < stop:
            points += [(start, 0.0), (start + edge, self.vddl), (start + T_REF / 2, self.vddl),
                       (start + T_REF / 2 + edge, 0.0)]
            start += T_REF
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

    # RUNS

    def run_many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {name: pool.submit(self.run_one, deck, name) for name, deck in jobs.items()}
            return {name: future.result() for name, future in futures.items()}

    def run_one(self, deck, name):
        """Run a deck, retrying a failed operating point or time step with the next fixed solver setting.

        Newton's method on the whole deck fails or passes on small changes of the deck, with the
        counter's and comparator's latches and the dynamic TSPC nodes in it. The settling run at slow
        once stopped at 179 ns on a time step too small, so a failed transient is retried with gear
        integration and then, in a deck whose .tran gives a largest step, with a shorter one. A setting
        that leaves the deck unchanged is not run again. Each retry is logged, and any other failure
        ends the bench.
        """
        failure = None
        tried = set()
        for label, change in OP_RETRIES:
            if change(deck) in tried:
                continue
            for step_label, step_change in TRAN_RETRIES:
                attempt = step_change(change(deck))
                if attempt in tried:
                    continue
                tried.add(attempt)
                try:
                    return deckrun.run(attempt, self.folder / name, name)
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
            else:
                raise failure
        raise failure

    def bias_nodeset(self):
        """Operating point of the bias block alone, as a starting guess for the decks that hold it.

        The bandgap in the whole deck did not converge from ngspice's own starting point.
        """
        codes, pins = self.codes(0)
        body = f"""{codes}
xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u ; stands for the VCO's tail mirror input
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

    def cp_idle(self, prefix=""):
        """.ic terms that start the pump's AC-coupled up gates idle: output-side gates off, dump-side on.

        The cross-coupled restore pairs hold either gate low, and nothing holds the low one but its
        charge. At typ and vc 0.4 V the operating point of the pump deck came out with the output-side
        gate low, so the whole proportional up current flowed into vc between pulses and the dump
        node fell to ground (548 fC a cycle at zero error). The off gates sit at the pair's source,
        about vdd - 0.5 V, and the on gates near bp, about vdd - 1.1 V.
        """
        off, on = self.vdd - 0.5, self.vdd - 1.1
        return " ".join(f"v({prefix}xcp.{name})={level:.3g}"
                        for name, level in (("gupon", off), ("gupoff", on), ("giupon", off), ("giupoff", on)))

    def pfd_idle(self, prefix=""):
        """.ic terms that start the PFD idle, both flops precharged and reset.

        The operating point otherwise leaves the dynamic flops near mid-supply with both outputs
        high, and the first reference edge resets only the up flop. dn then pulls vc down for about a
        nanosecond, and the AC-coupled up steering gates start in their inverted state. A deck with
        the pump disabled leaves them out, because there they only cost the operating point its
        convergence (the warm-up at typ failed every retry with them).
        """
        nodes = {"xu": self.vddl, "xd": self.vddl, "qbu": self.vddl, "qbd": self.vddl, "rst": 0.0}
        return " ".join(f"v({prefix}xpfd.{name})={value:g}" for name, value in nodes.items())

    def loaded_vco(self, band):
        """The transistor VCO at a band with its bias, and the quadrature divider and detector as loads."""
        codes, pins = self.codes(band)
        return f"""{codes}
xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xvco vdd 0 vddl tp tn cp cn vc vbase itail {' '.join(pins[f'band{i}'] for i in (3, 2, 1, 0))} vco
xdivq vdd 0 cp cn ip in qp qn divq
xpkdet vdd 0 vddl tp tn {' '.join(pins[f'thr{i}'] for i in (4, 3, 2, 1, 0))} low cmp pkdet
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input"""

    def vco_decks(self, band, vcs, stop=3e-9):
        """The transistor VCO with its bias, quadrature divider and detector as loads, vc forced."""
        decks = {}
        for vc in vcs:
            name = f"vco_b{band}_v{vc:.3f}".replace(".", "p")
            body = f"""{self.loaded_vco(band)}
vcontrol vcsrc 0 {vc}
rcontrol vcsrc vc 100
{KICK}
{self.nodeset()}
.options method=trap
.tran {STEP:.4e} {stop:.4e}
.control
run
meas tran t1 when v(tp)=v(tn) rise=20
meas tran t2 when v(tp)=v(tn) rise=40
echo "vco_hz = $&t1 $&t2"
let period = (t2 - t1) / 20
print 1/period
.endc"""
            decks[name] = self.deck(f"vco at band {band}, vc {vc}", body)
        return decks

    def vco_frequency(self, band, vcs):
        logs = self.run_many(self.vco_decks(band, vcs))
        return {vco_point(name)[1]: vco_hertz(name, log) for name, log in logs.items()}

    def band_search(self):
        """The band whose frequency at V_START lies nearest F_VCO; frequency falls as the band rises."""
        low, high = 0, 15
        measured = {}
        while high - low > 1:
            middle = (low + high) // 2
            measured[middle] = self.vco_frequency(middle, [V_START])[V_START]
            if measured[middle] > F_VCO:
                low = middle
            else:
                high = middle
        for band in (low, high):
            if band not in measured:
                measured[band] = self.vco_frequency(band, [V_START])[V_START]
        band = min((low, high), key=lambda code: abs(measured[code] - F_VCO))
        return band, measured

    def fit(self, band):
        vcs = [V_START - 0.3, V_START, V_START + 0.3]
        points = self.vco_frequency(band, vcs)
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

    def buffer_deck(self):
        """Reference buffer with its real loads, to find its delay."""
        body = f"""{self.reference(1e-9, 4e-9)}
xrefbuf vddl 0 refin ref refbuf
xpfd vddl 0 ref 0 up upb dn dnb 0 outwin pfd
xlogicdiv vddl 0 ref clk_logic tspc_div8
cwref ref 0 8f ; estimate, as in pll
.options method=trap
.tran 2p 2.5e-9
.control
run
meas tran tsrc when v(refsrc)={self.vddl / 2} rise=1 td=0.9e-9
meas tran tbuf when v(ref)={self.vddl / 2} rise=1 td=0.9e-9
print tbuf-tsrc
.endc"""
        return self.deck("reference buffer delay", body)

    def buffer_delay(self):
        log = self.run_many({"buffer": self.buffer_deck()})["buffer"]
        value = [line for line in log.splitlines() if line.strip().startswith("tbuf-tsrc")]
        if not value:
            raise measure.MeasureError("the reference buffer run printed no delay")
        return float(value[-1].split("=")[1])

    def settle_deck(self, band, fit, buffer_delay, stop):
        codes, pins = self.codes(band)
        ref_delay = 1e-9
        body = f"""{codes}
{self.reference(ref_delay, stop)}
xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u ; stands for the VCO's tail mirror input
xrefbuf vddl 0 refin ref refbuf
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
xlf vdd vddl 0 vc vi vpre low lf
xosc vddl 0 vc fb vco_divider f0={fit['f0']:.6e} v0={V_START} kv={fit['kv']:.6e} kv2={fit['kv2']:.6e} fnom={F_VCO:.6e} ratio={RATIO} tfb={ref_delay + buffer_delay + PHASE_STEP:.6e}
+ rport={fit['rport']:.6g} cport={fit['cport']:.6g}
cfbload fb 0 6f ; estimate of the pfd and counter inputs
.ic v(vc)={fit['v_lock']:.5f} v(vi)={fit['v_lock']:.5f}
{self.nodeset()}
.options method=trap
.tran 2p {stop:.4e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(ref) v(fb) v(vc) v(vi)
.endc"""
        return self.deck("lock settling run, behavioural oscillator and dividers", body, behavioural=True)

    def pll_deck(self, band, vc, vi, ref_delay, stop, save_tank=True, pump=True):
        codes, pins = self.codes(band)
        code_pins = " ".join(pins[f"band{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
        code_pins += f" {pins['icp1']} {pins['icp0']}"
        thr = " ".join(pins[f"thr{i}"] for i in (4, 3, 2, 1, 0))
        body = f"""{codes}
{self.reference(ref_delay, stop, reset_pulse=False)}
xpkclk pkclk clk_logic vddb 0 sg13g2_buf_1
xpll vdd vddl 0 refin high {code_pins} {'high' if pump else 'low'} low {thr} pkclk low low low
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok pll
{self.lane_loads()}
.ic v(vc)={vc:.5f} v(vi)={vi:.5f} {self.pfd_idle("xpll.") if pump else ""}
{KICK}
{self.nodeset("xpll.")}
.options method=trap
.tran {STEP:.4e} {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pll.dat v(xpll.ref) v(fb) v(vc) v(vi) {'v(tp) v(tn)' if save_tank else ''} i(vsupply) i(vlogic) v(refsrc)
.endc"""
        return self.deck("whole transistor loop", body)

    # BLOCK RUNS FOR THE LOOP MODEL

    def bias_lines(self, pins):
        return f"""xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u ; stands for the VCO's tail mirror input"""

    def preset_level(self):
        """vpre from the bias block's operating point (bias_nodeset must have run)."""
        for line in (self.folder / "bias_op/bias_op.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "vpre" and fields[1] == "=":
                return float(fields[2])
        raise measure.MeasureError("the bias block's operating point printed no vpre")

    def pump_deck(self, vcs, repeat=PUMP_REPEAT):
        """pfd and cp with vc and vi held, `repeat` cycles each at zero error, fb PUMP_ERROR late and early.

        The flops come out of the operating point set, so the first cycle only resets them. The last
        cycle of each error gives the net charge into vc and vi, after the AC-coupled steering gates
        have settled to it. Each vc gets its own transient.
        """
        edge, width = 30e-12, 0.5e-9
        errors = [0.0] + [error for error in (0.0, PUMP_ERROR, -PUMP_ERROR) for _ in range(repeat)]
        refs = [1e-9 + index * T_REF for index in range(len(errors))]
        fbs = [ref + error for ref, error in zip(refs, errors)]

        def square(edges):
            points = [(0.0, 0.0)]
            for moment in edges:
                points += [(moment, 0.0), (moment + edge, self.vddl), (moment + width, self.vddl),
                           (moment + width + edge, 0.0)]
            return " ".join(f"{time:.6e} {level:g}" for time, level in points)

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
            control.append("destroy all")
        codes, pins = self.codes(0)
        body = f"""{codes}
{self.bias_lines(pins)}
vrefsq refs 0 pwl({square(refs)})
rrefsrc refs ref 50
vfbsq fbs 0 pwl({square(fbs)})
rfbsrc fbs fb 50
cwref ref 0 8f ; estimate, as in pll
cwfb fb 0 6f ; estimate, as in pll
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
.ic {self.pfd_idle()} {self.cp_idle()}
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
        log = self.run_many({"pump": self.pump_deck(vcs, repeat)})["pump"]
        rows = {}
        for line in log.splitlines():
            fields = line.split()
            if len(fields) == 5 and fields[0] == "pump":
                rows[(float(fields[2]), fields[1])] = (float(fields[3]), float(fields[4]))
        if len(rows) != 3 * len(vcs):
            raise measure.MeasureError(f"the pump run printed {len(rows)} of {3 * len(vcs)} charges")
        return rows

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
.ic {self.pfd_idle()} {self.cp_idle()}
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

    def window_deck(self, offsets):
        """The PFD alone, ref and fb through 50 ohm with 30 ps edges, one phase error every 3 ns.

        The flag is read 1.2 ns after each ref edge and cleared before the next. The flops come out
        of the operating point set, so the first cycle only resets them.
        """
        spacing, edge, width = 3e-9, 30e-12, 1e-9

        def square(edges):
            points = [(0.0, 0.0)]
            for moment in edges:
                points += [(moment, 0.0), (moment + edge, self.vddl), (moment + width, self.vddl),
                           (moment + width + edge, 0.0)]
            return " ".join(f"{time:.6e} {level:g}" for time, level in points)

        refs = [spacing * (index + 1) for index in range(len(offsets) + 1)]
        fbs = [refs[0]] + [ref + offset for ref, offset in zip(refs[1:], offsets)]
        clear = [(0.0, self.vddl), (refs[0] + 1.3e-9, self.vddl), (refs[0] + 1.3e-9 + edge, 0.0)]
        reads = []
        for index, ref in enumerate(refs[1:]):
            clear += [(ref + 1.3e-9, 0.0), (ref + 1.3e-9 + edge, self.vddl), (ref + 1.8e-9, self.vddl),
                      (ref + 1.8e-9 + edge, 0.0)]
            reads += [f"meas tran flag{index} find v(outwin) at={ref + 1.2e-9:.6e}",
                      f'echo "window {offsets[index]:.4e} $&flag{index}"']
        body = f"""vrefsq refs 0 pwl({square(refs)})
rrefsrc refs ref 50
vfbsq fbs 0 pwl({square(fbs)})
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

    def pulse_fit(self, vc, cycle=2):
        """Up and dn widths of the PFD at zero phase error, with its real ref and fb edges.

        A first run finds the fb divider's phase, and a second puts the buffered ref edge of the given
        cycle on that fb edge. Returns the widths and the fb edge's lag behind ref, all in s.
        """
        tag = f"{vc:.3f}".replace(".", "p")
        self.run_many({f"path_probe_{tag}": self.phase_path_deck(1e-9, 4e-9, vc)})
        wave = measure.read_wrdata(self.folder / f"path_probe_{tag}/path.dat")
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

        name = f"path_{tag}"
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

    def tuning_decks(self, points):
        """Short runs of the loaded VCO at forced vc: a strong kick, 12 cycles read after 6."""
        decks = {}
        for band, vc in points:
            body = f"""{self.loaded_vco(band)}
vcontrol vcsrc 0 {vc}
rcontrol vcsrc vc 100
{TUNE_KICK}
{self.nodeset()}
.options method=trap
.tran {STEP:.4e} {TUNE_STOP:.4e}
.control
run
meas tran t1 when v(tp)=v(tn) rise={TUNE_RISES[0]}
meas tran t2 when v(tp)=v(tn) rise={TUNE_RISES[1]}
let period = (t2 - t1) / {TUNE_RISES[1] - TUNE_RISES[0]}
print 1/period
.endc"""
            decks[f"tune_b{band}_v{vc:.3f}".replace(".", "p")] = self.deck(f"vco at band {band}, vc {vc}", body)
        return decks

    def tuning_points(self, points):
        points = [point for point in points]
        logs = self.run_many(self.tuning_decks(points))
        return {vco_point(name.replace("tune_", "vco_")): vco_hertz(name, log) for name, log in logs.items()}


# MEASUREMENTS ON RUNS

def vco_point(name):
    """Band and control voltage of a VCO deck's name, as vco_decks writes it."""
    band, vc = name.removeprefix("vco_b").split("_v")
    return int(band), float(vc.replace("p", "."))


def vco_hertz(name, log):
    value = [line for line in log.splitlines() if line.strip().startswith("1/period")]
    if not value:
        raise measure.MeasureError(f"{name}: no frequency printed")
    return float(value[-1].split("=")[1])


def loop_edges(wave, vddl):
    """Reference and fb rising edges at the PFD, without the reset pulse's reference edge."""
    ref = measure.crossings(wave["time"], wave["v(ref)"] if "v(ref)" in wave else wave["v(xpll.ref)"],
                            vddl / 2)
    fb = measure.crossings(wave["time"], wave["v(fb)"], vddl / 2)
    return ref[ref >= EARLIEST_REF], fb


def judge_lock(ref, fb):
    errors = measure.phase_errors(ref, fb, T_REF)
    per_ref = measure.edges_per_window(fb, ref)
    return measure.lock_decision(errors, per_ref), errors


# LOOP MODEL FROM BLOCK RUNS

PUMP_VCS = [0.4, 0.9, 1.4]
TUNING_GRID = [0.4, 0.65, 0.9, 1.15, 1.4]
WINDOW_OFFSETS = [sign * size * 1e-12 for sign in (1, -1) for size in range(150, 451, 50)]


def loop_blocks(bench, vc):
    """Pumps, PFD pulse and filter at the corner, each run on one worker at a time."""
    single = copy.copy(bench)
    single.workers = 1
    currents = loop_fit.pump_charges(single.pump_rows(PUMP_VCS), PUMP_ERROR)
    widths = single.pulse_fit(vc)
    passive = single.filter_fit()
    return dict(currents=currents, widths=widths, passive=passive, vpre=single.preset_level())


def loop_parameters(blocks, vc, tuning, port, window=None):
    pumps = loop_fit.pump_at(blocks["currents"], vc)
    widths = blocks["widths"]
    pulse, skew = loop_fit.pulse_and_skew(widths["up_width"], widths["dn_width"], widths["lag"])
    leak_vc, leak_vi = loop_fit.leaks(pumps, pulse, skew, T_REF)
    extra = {} if window is None else dict(window=window)
    return LoopParameters(f_ref=F_REF, ratio=RATIO, ip_up=pumps["ip_up"], ip_dn=pumps["ip_dn"],
                          ii_up=pumps["ii_up"], ii_dn=pumps["ii_dn"], pulse=pulse, r=blocks["passive"]["r"],
                          c1=blocks["passive"]["c1"], c2=blocks["passive"]["c2"], rport=port[0], cport=port[1],
                          tuning=tuning, skew=skew, leak_vc=leak_vc, leak_vi=leak_vi,
                          vpre=blocks["vpre"], rpreset_vc=blocks["passive"]["rpreset_vc"],
                          rpreset_vi=blocks["passive"]["rpreset_vi"], **extra)


def print_blocks(blocks, parameters):
    print(f"# loop blocks: pump gains from the charge per cycle at 0 and +-{PUMP_ERROR * 1e12:.0f} ps, vc held; "
          "pulse from refbuf, fb divider, pfd and cp; filter by AC")
    for vc in PUMP_VCS:
        values = blocks["currents"][vc]
        tag = f"{vc:.1f}".replace(".", "p")
        for name in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
            print(f"model_{name}_ua_{tag} = {values[name] * 1e6:.2f}")
        print(f"model_charge_vc_fc_{tag} = {values['q_vc'] * 1e15:.2f}")
    widths = blocks["widths"]
    print(f"model_up_width_ps = {widths['up_width'] * 1e12:.1f}")
    print(f"model_dn_width_ps = {widths['dn_width'] * 1e12:.1f}")
    print(f"model_pulse_ps = {parameters.pulse * 1e12:.1f}")
    print(f"model_skew_ps = {parameters.skew * 1e12:.1f}")
    print(f"model_leak_vc_ua = {parameters.leak_vc * 1e6:.3f}")
    print(f"model_r_kohm = {parameters.r / 1e3:.3f}")
    print(f"model_c1_pf = {parameters.c1 * 1e12:.2f}")
    print(f"model_c2_pf = {parameters.c2 * 1e12:.3f}")
    print(f"model_vpre = {parameters.vpre:.4f}")


def band_tuning(band, fit, offset=0.0):
    """A table holding one band, the lock bench's quadratic fit shifted by `offset` Hz."""
    volts = np.array(TUNING_GRID)
    hertz = np.full((BANDS, volts.size), np.nan)
    hertz[band] = fit["f0"] + offset + fit["kv"] * (volts - V_START) + fit["kv2"] * (volts - V_START) ** 2
    return Tuning(volts, hertz)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def step_agreement(bench, blocks, band, fit, port, offset, vc_start, measured):
    """The model from each started-in-lock run's first error, against the transistors.

    The model runs from vc and vi at vc_start, its oscillator offset as the warm-up measured on the
    whole deck. The early and late runs share the start-up of the deck and the oscillator's offset, so
    their difference is the loop's response to the phase step between them, and that is what the
    model must follow.
    """
    parameters = loop_parameters(blocks, fit["v_lock"], band_tuning(band, fit, offset), port)
    print_blocks(blocks, parameters)
    cycles = min(measured["early"].size, measured["late"].size)
    model = {name: loop_fit.model_errors(parameters, band, vc_start, vc_start, measured[name][0], cycles)
             for name in ("early", "late")}
    step = measured["early"][:cycles] - measured["late"][:cycles]
    share = loop_fit.step_share(model["early"] - model["late"], step, step[0])
    for name in ("early", "late"):
        alone = loop_fit.step_share(model[name], measured[name][:cycles], NUDGE)
        print(f"step_{name}_alone_error_pct = {alone * 100:.1f}")
    print(f"# model agreement: early minus late run on the whole transistor deck, {cycles} reference "
          f"cycles ({cycles * T_REF * 1e9:.0f} ns), against the model fitted at {bench.corner}")
    print(f"step_ps = {step[0] * 1e12:.1f}")
    print(f"step_cycles = {cycles}")
    print(f"step_error_pct = {share * 100:.1f}")
    table = np.column_stack([np.arange(cycles), measured["early"][:cycles], measured["late"][:cycles],
                             model["early"], model["late"]]) * [1, 1e12, 1e12, 1e12, 1e12]
    np.savetxt(bench.folder / "model_step.csv", table, fmt="%.4f", delimiter=",",
               header="cycle,early_ps,late_ps,model_early_ps,model_late_ps", comments="")
    return parameters


def settle_agreement(bench, blocks, band, fit, port, name, errors, offset, start):
    """The model from a settling run's first error, against that run, saved for the plots."""
    local = loop_parameters(blocks, start, band_tuning(band, fit, offset), port)
    model = loop_fit.model_errors(local, band, start, start, errors[0], errors.size)
    share = loop_fit.step_share(model, errors, errors[0])
    print(f"# model against the {name} run from its first error, {errors.size} reference cycles")
    print(f"{name}_model_error_pct = {share * 100:.1f}")
    table = np.column_stack([np.arange(errors.size), errors * 1e12, model * 1e12])
    np.savetxt(bench.folder / f"model_{name}.csv", table, fmt="%.4f", delimiter=",",
               header=f"cycle,{name}_ps,model_ps", comments="")


# MODEL BENCH

def search_tuning(bench):
    """Tuning points of the loaded VCO over the locking range, with the band nearest F_VCO at V_START.

    Three bands at V_START give the bank's step in 1/f^2, the nearest band is read over the whole
    grid, and every band that the varactor's reach may bring into 15.6 to 16.4 GHz is read at both
    ends of the window. One band beyond each end of the range is read at the end that proves it
    outside.
    """
    points = bench.tuning_points([(band, V_START) for band in (4, 8, 12)])

    def at_start():
        bands = sorted(band for band, vc in points if vc == V_START)
        return bands, [points[(band, V_START)] ** -2 for band in bands]

    bands, inverse = at_start()
    trend = np.polyfit(bands, inverse, 1)
    guess = int(np.clip(round((F_VCO ** -2 - trend[1]) / trend[0]), 0, BANDS - 1))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS and (band, V_START) not in points]
    points.update(bench.tuning_points([(band, V_START) for band in near]))
    bands, inverse = at_start()
    centre = min(bands, key=lambda band: abs(points[(band, V_START)] - F_VCO))
    points.update(bench.tuning_points([(centre, vc) for vc in TUNING_GRID if (centre, vc) not in points]))

    shape = {vc: points[(centre, vc)] ** -2 - points[(centre, V_START)] ** -2 for vc in TUNING_GRID}
    trend = np.polyfit(bands, inverse, 1)

    def predicted(band, vc):
        start = points[(band, V_START)] ** -2 if (band, V_START) in points else np.polyval(trend, band)
        return (start + shape[vc]) ** -0.5

    low, high = loop_fit.WINDOW_LOW, loop_fit.WINDOW_HIGH
    margin = 50e6
    candidates = [band for band in range(BANDS) if predicted(band, low) <= loop_fit.LOCK_HIGH + margin
                  and predicted(band, high) >= loop_fit.LOCK_LOW - margin]
    wanted = [(band, vc) for band in candidates for vc in (low, high) if (band, vc) not in points]
    points.update(bench.tuning_points(wanted))

    # GUARD BANDS
    # Frequency falls as the band rises, so the band below the range must start above 16.4 GHz at
    # 0.4 V and the band above it must end below 15.6 GHz at 1.4 V.
    while True:
        inside = [band for band in range(BANDS) if (band, low) in points and (band, high) in points
                  and points[(band, low)] <= loop_fit.LOCK_HIGH and points[(band, high)] >= loop_fit.LOCK_LOW]
        if not inside:
            raise measure.MeasureError("no band reaches 15.6 to 16.4 GHz")
        wanted = []
        below, above = min(inside) - 1, max(inside) + 1
        if below >= 0 and (below, low) not in points:
            wanted.append((below, low))
        if above < BANDS and (above, high) not in points:
            wanted.append((above, high))
        if not wanted:
            break
        points.update(bench.tuning_points(wanted))
        for band, vc in wanted:
            other = high if vc == low else low
            proven = (points[(band, low)] > loop_fit.LOCK_HIGH if vc == low
                      else points[(band, high)] < loop_fit.LOCK_LOW)
            if not proven and (band, other) not in points:
                points.update(bench.tuning_points([(band, other)]))
    return points, centre, sorted(inside)


def model_main(bench):
    clock = time.time()
    corner = bench.corner
    folder = bench.folder
    bench.bias_nodeset()

    # VCO TUNING OVER THE LOCKING RANGE
    points, centre, inside = search_tuning(bench)
    tuning, extrapolated = loop_fit.tuning_table(points, TUNING_GRID, centre)
    port = bench.port_fit(centre)
    print(f"# vco: loaded transistor VCO at {corner}, vc forced, 1.2 ns runs; {len(points)} points")
    print(f"model_vco_points = {len(points)}")
    print(f"model_band_nearest = {centre}")
    print(f"model_bands_in_range = {len(inside)}")
    print(f"# bands read over the window: {', '.join(str(band) for band in inside)}; "
          f"bands extrapolated along the code, for the band search only: "
          f"{', '.join(str(band) for band in extrapolated) or 'none'}")
    print(f"model_port_c_pf = {port[1] * 1e12:.3f}")
    print(f"model_port_r_ohm = {port[0]:.0f}")
    print(f"# cpu after the VCO runs: {cpu_minutes():.1f} min")

    # PUMPS, PFD AND FILTER
    blocks = loop_blocks(bench, V_START)
    window = loop_fit.window_threshold(*zip(*bench.window_rows(WINDOW_OFFSETS)))
    parameters = loop_parameters(blocks, V_START, tuning, port, window=min(window))
    print_blocks(blocks, parameters)
    print(f"model_window_ps = {parameters.window * 1e12:.0f}")
    parameters.save(folder / "loop_parameters.json")
    print(f"# cpu after the block runs: {cpu_minutes():.1f} min")

    # BANDWIDTH AND PEAKING OVER THE LOCKING RANGE
    span = loop_fit.locking_range(tuning, inside)
    rows = loop_fit.loop_over_range(parameters, span, blocks["currents"])
    gains = [point.kv for point in span]
    narrow, wide, peak = loop_fit.extremes(rows)
    print(f"# closed form over the locking range: {len(span)} points of band and vc (25 mV steps), "
          "port included, sampling left out")
    print(f"model_range_points = {len(span)}")
    print(f"model_kv_min_mhz_per_v = {min(gains) / 1e6:.0f}")
    print(f"model_kv_max_mhz_per_v = {max(gains) / 1e6:.0f}")
    for label, (point, bandwidth, _) in (("narrowest", narrow), ("widest", wide)):
        print(f"# {label}: band {point.band}, vc {point.vc:.3f} V, K_v {point.kv / 1e6:.0f} MHz/V")
        print(f"bw_mhz = {bandwidth / 1e6:.2f}")
    point = peak[0]
    print(f"# most peaking: band {point.band}, vc {point.vc:.3f} V, K_v {point.kv / 1e6:.0f} MHz/V")
    print(f"peaking_db = {peak[2]:.2f}")
    failures = []

    # JITTER
    try:
        estimate = noise.estimate_jitter(bench.header, bench.netlist, folder / "noise", parameters,
                                         workers=bench.workers)
    except Exception as error:
        print(f"# jitter: the noise estimate failed: {error}")
        failures.append("jitter")
    else:
        print(f"# jitter: {noise.LABEL}")
        for name, value in sorted(estimate.shares_ps.items(), key=lambda item: -item[1]):
            print(f"# jitter share {name}: {value:.3f} ps")
        print(f"jitter_ps = {estimate.total_ps:.3f}")
    print(f"# cpu after the jitter estimate: {cpu_minutes():.1f} min")

    # COLD START
    script = deckrun.ROOT / "tb/cold_start.py"
    if not script.is_file():
        print("# cold start: not printed, the logic's cold-start bench is not there")
    else:
        result = subprocess.run([sys.executable, str(script), "--parameters", str(folder / "loop_parameters.json"),
                                 "--corner", corner, "--work", str(folder / "cold_start")],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "cold_start.log").write_text(result.stdout)
        lines = [line for line in result.stdout.splitlines() if line.startswith(("cold_start_us =", "# "))]
        if result.returncode != 0 and "did not reach lock" in result.stdout:
            # a run that ended without lock has no time to print, so the row stays unmet
            print(f"# cold start: no lock within the logic bench's limit, see {folder / 'cold_start'}")
        elif result.returncode != 0 or not any(line.startswith("cold_start_us =") for line in lines):
            print(f"# cold start: failed (exit {result.returncode}), see {folder / 'cold_start.log'}")
            failures.append("cold start")
        else:
            print("# cold start: logic RTL against the model fitted above")
            for line in lines:
                print(line)

    print(f"bench_minutes = {(time.time() - clock) / 60:.1f}")
    print(f"bench_cpu_minutes = {cpu_minutes():.1f}")
    if failures:
        sys.exit(f"model: {' and '.join(failures)} failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="settle on the whole transistor deck (hours) instead of the bench aid")
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--whole-ns", type=float, default=300)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--model", action="store_true",
                        help="fit the loop model from block runs and print its figures instead")
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"lock: {name} is not set; run through signoff or make")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    bench = Bench(Path(os.environ["SIGNOFF_DIR"]) / ("model" if args.model else "lock"),
                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, vdd, vddl, args.workers)
    if args.model:
        model_main(bench)
        return
    clock = time.time()

    # BAND AND VCO FIT
    bench.bias_nodeset()
    band, _ = bench.band_search()
    fit = bench.fit(band)
    fit["rport"], fit["cport"] = bench.port_fit(band)
    print(f"# vco: transistor VCO with bias, divq and pkdet loads at {corner}, vc forced")
    print(f"vco_band = {band}")
    print(f"vco_f_at_vpre_ghz = {fit['f0'] / 1e9:.4f}")
    print(f"vco_kv_mhz_per_v = {fit['kv'] / 1e6:.1f}")
    print(f"vco_v_lock = {fit['v_lock']:.4f}")
    print(f"# control port: AC run at vc {V_START} V, read at {PORT_FREQUENCY / 1e6:g} MHz as C behind R")
    print(f"vco_port_c_pf = {fit['cport'] * 1e12:.3f}")
    print(f"vco_port_r_ohm = {fit['rport']:.0f}")
    print(f"vco_port_pole_mhz = {1 / (2 * np.pi * fit['rport'] * fit['cport']) / 1e6:.1f}")

    # WARM-UP ON TRANSISTORS, WITH THE SETTLING RUN ALONGSIDE
    # The warm-up gives the first fb edge of the transistor deck, which the reference is then placed
    # against, and the oscillator frequency at the fitted lock voltage.
    buffer_delay = bench.buffer_delay()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.workers)
    if not args.whole:
        settle_stop = args.settle_ns * 1e-9
        settle_job = pool.submit(bench.run_one, bench.settle_deck(band, fit, buffer_delay, settle_stop),
                                 "settle")
    blocks_job = pool.submit(loop_blocks, bench, round(fit["v_lock"], 3))
    warm_stop = WARM_REF + 1.5e-9
    bench.run_one(bench.pll_deck(band, fit["v_lock"], fit["v_lock"], WARM_REF, warm_stop, pump=False),
                  "warm")

    warm = measure.read_wrdata(bench.folder / "warm/pll.dat")
    src_w = measure.crossings(warm["time"], warm["v(refsrc)"], vddl / 2)
    ref_w = measure.crossings(warm["time"], warm["v(xpll.ref)"], vddl / 2)
    src_w, ref_w = src_w[src_w > WARM_REF - T_REF / 4], ref_w[ref_w > WARM_REF - T_REF / 4]
    if src_w.size < 1 or ref_w.size < 1:
        raise measure.MeasureError("the warm-up's reference edge did not pass the buffer")
    buffer_delay = float(ref_w[0] - src_w[0])

    # The first fb edge whose reference, at the largest offset used, clears the reset pulse.
    fb_w = measure.crossings(warm["time"], warm["v(fb)"], vddl / 2)
    fb_w = fb_w[fb_w - max(NUDGE, PHASE_STEP) - buffer_delay >= EARLIEST_REF]
    if fb_w.size < 1:
        raise measure.MeasureError("the transistor deck gave no fb edge in the warm-up")
    first_fb = float(fb_w[0])
    tank = measure.crossings(warm["time"], warm["v(tp)"] - warm["v(tn)"], 0.0)
    tank = tank[tank > 0.5e-9]
    if tank.size < 20:
        raise measure.MeasureError("the oscillator did not start in the warm-up")
    f_warm = (tank.size - 1) / (tank[-1] - tank[0])
    vc_start = fit["v_lock"] + (F_VCO - f_warm) / fit["kv"]
    print(f"# warm-up: whole transistor deck at vc {fit['v_lock']:.4f} V, pump disabled")
    print(f"warm_first_fb_ns = {first_fb * 1e9:.4f}")
    print(f"warm_buffer_delay_ps = {buffer_delay * 1e12:.1f}")
    print(f"warm_vco_ghz = {f_warm / 1e9:.4f}")
    print(f"cycles_vc_start = {vc_start:.4f}")

    def aligned(offset):
        """Source delay that puts the first buffered ref edge `offset` ahead of the first fb edge."""
        return first_fb - offset - buffer_delay

    # TEN CYCLES ON TRANSISTORS, STARTED IN LOCK
    stop = first_fb + (CYCLES + 0.5) * T_REF
    runs = {"early": bench.pll_deck(band, vc_start, vc_start, aligned(NUDGE), stop),
            "late": bench.pll_deck(band, vc_start, vc_start, aligned(-NUDGE), stop)}
    if args.whole:
        whole_stop = first_fb + args.whole_ns * 1e-9
        runs["whole"] = bench.pll_deck(band, vc_start, vc_start, aligned(PHASE_STEP), whole_stop,
                                       save_tank=False)
    started = time.time()
    jobs = {name: pool.submit(bench.run_one, deck, name) for name, deck in runs.items()}

    if not args.whole:
        settle_job.result()
        wave = measure.read_wrdata(bench.folder / "settle/settle.dat")
        ref, fb = loop_edges(wave, vddl)
        (locked, settled), errors = judge_lock(ref, fb)
        print("# settling run: behavioural oscillator and dividers fitted above; "
              "transistor bias, refbuf, pfd, cp and lf")
        print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"locked = {int(locked)}")
        print(f"settling_residual_ps = {settled * 1e12:.2f}")
        print("whole_transistor_run = 0")
        settle_errors = errors

    for job in jobs.values():
        job.result()
    pool.shutdown()
    counts = []
    drift = {}
    pulled = {}
    measured = {}
    for name, sign in (("early", 1), ("late", -1)):
        wave = measure.read_wrdata(bench.folder / f"{name}/pll.dat")
        ref, fb = loop_edges(wave, vddl)
        tank = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
        counts += list(measure.edges_per_window(tank, fb))
        errors = measure.phase_errors(ref, fb, T_REF)
        vi = np.interp([first_fb, stop - 0.2e-9], wave["time"], wave["v(vi)"])
        drift[name] = errors[-1] - errors[0]
        pulled[name] = vi[1] - vi[0]
        measured[name] = errors
        print(f"# {name}: ten cycles on transistors, ref {'ahead of' if sign > 0 else 'behind'} "
              f"the first fb edge by {NUDGE * 1e12:.0f} ps")
        print(f"cycles_{name}_first_error_ps = {errors[0] * 1e12:.1f}")
        print(f"cycles_{name}_last_error_ps = {errors[-1] * 1e12:.1f}")
        print(f"cycles_{name}_vi_change_mv = {pulled[name] * 1e3:.3f}")
        if name == "early":
            window = (first_fb + T_REF, stop - 0.2e-9)
            power = (measure.mean_power(wave["time"], -wave["i(vsupply)"], vdd, *window)
                     + measure.mean_power(wave["time"], -wave["i(vlogic)"], vddl, *window))

    # The two runs are equal up to the first regular reference edge, so their difference is the
    # pump's correction alone: with ref early, up pulses raise vi and speed the oscillator, so
    # fb gains on the late-reference run.
    right_sign = pulled["early"] > pulled["late"] and drift["early"] < drift["late"]
    right_count = len(counts) >= 2 * CYCLES and all(count == RATIO for count in counts)
    print(f"cycles_vco_count_min = {min(counts)}")
    print(f"cycles_vco_count_max = {max(counts)}")
    print(f"cycles_ok = {int(right_sign and right_count)}")
    print("# power: both supplies of the IP, lane loads, from the early-reference run on transistors")
    print(f"power_mw = {power * 1e3:.2f}")

    # MODEL AGAINST THE TRANSISTOR RUNS
    # A block run that completed but cannot be read as the model needs leaves the model's figures
    # unprinted, so that row fails on its own and the transistor figures above still stand.
    port = (fit["rport"], fit["cport"])
    try:
        blocks = blocks_job.result()
        step_agreement(bench, blocks, band, fit, port, f_warm - F_VCO, vc_start, measured)
    except measure.MeasureError as error:
        blocks = None
        print(f"# model agreement: not printed, the loop model could not be fitted: {error}")

    # WHOLE TRANSISTOR SETTLING
    if args.whole:
        wave = measure.read_wrdata(bench.folder / "whole/pll.dat")
        ref, fb = loop_edges(wave, vddl)
        (locked, settled), errors = judge_lock(ref, fb)
        print("# whole transistor settling run")
        print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"locked = {int(locked)}")
        print(f"settling_residual_ps = {settled * 1e12:.2f}")
        print("whole_transistor_run = 1")
        print(f"whole_run_minutes = {(time.time() - started) / 60:.1f}")
    # MODEL AGAINST THE SETTLING RUNS
    if blocks is not None and args.whole:
        settle_agreement(bench, blocks, band, fit, port, "whole", errors, f_warm - F_VCO, vc_start)
    elif blocks is not None:
        settle_agreement(bench, blocks, band, fit, port, "settle", settle_errors, 0.0, fit["v_lock"])
    print(f"bench_minutes = {(time.time() - clock) / 60:.1f}")
    print(f"bench_cpu_minutes = {cpu_minutes():.1f}")


if __name__ == "__main__":
    main()
