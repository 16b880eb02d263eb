#!/usr/bin/env python3
"""Closed-loop lock of the whole PLL at one corner.

Run by signoff as a command bench, or by hand through `make lock` and `make lock-whole`.
"""
import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from model import measure  # noqa: E402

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
OP_RETRIES = [
    ("the deck as written", lambda deck: deck),
    ("rshunt 1e10", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e10")),
    ("rshunt 1e8", lambda deck: deck.replace(".options rshunt=1e9", ".options rshunt=1e8")),
    ("gmin 1e-11", lambda deck: deck.replace("\n.end\n", "\n.options gmin=1e-11\n.end\n")),
    ("no nodeset", lambda deck: "\n".join(line for line in deck.split("\n")
                                           if not line.startswith(".nodeset"))),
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

    def reference(self, delay, stop):
        """500 MHz square reference through 50 ohm with 30 ps edges, first rising edge at `delay`.

        The source starts at its mean level, where the AC-coupled buffer's operating point puts its
        input, so the first edges are squared as in steady state. The kit flip-flops of the PFD come
        out of the operating point with dn set, which would pump vc down until the first reference
        edge. One early reference pulse at 50 ps resets them, so every run starts from an idle PFD.
        """
        edge = 30e-12
        middle = self.vddl / 2
        points = [(0.0, middle), (0.05e-9, middle), (0.05e-9 + edge, self.vddl), (0.3e-9, self.vddl),
                  (0.3e-9 + edge, 0.0)]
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
        """Run a deck, retrying a failed operating point with the next fixed solver setting.

        Newton's method on the whole deck fails or passes on small changes of the deck, with the
        counter's and comparator's latches and the dynamic TSPC nodes in it. Each retry is logged,
        and any other failure ends the bench.
        """
        for label, change in OP_RETRIES:
            try:
                return deckrun.run(change(deck), self.folder / name, name)
            except deckrun.SimulationError as error:
                if "operating point could not be simulated" not in str(error).lower() + (
                        self.folder / name / f"{name}.log").read_text(errors="replace").lower():
                    raise
                print(f"# {name}: operating point failed with {label}, retrying", flush=True)
                failure = error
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
{self.reference(ref_delay, stop)}
xpkclk pkclk clk_logic vddb 0 sg13g2_buf_1
xpll vdd vddl 0 refin high {code_pins} {'high' if pump else 'low'} low {thr} pkclk low low low
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok pll
{self.lane_loads()}
.ic v(vc)={vc:.5f} v(vi)={vi:.5f}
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="settle on the whole transistor deck (hours) instead of the bench aid")
    parser.add_argument("--settle-ns", type=float, default=300)
    parser.add_argument("--whole-ns", type=float, default=300)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"lock: {name} is not set; run through signoff or make")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    bench = Bench(Path(os.environ["SIGNOFF_DIR"]) / "lock", os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], corner, vdd, vddl, args.workers)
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

    for job in jobs.values():
        job.result()
    pool.shutdown()
    counts = []
    drift = {}
    pulled = {}
    for name, sign in (("early", 1), ("late", -1)):
        wave = measure.read_wrdata(bench.folder / f"{name}/pll.dat")
        ref, fb = loop_edges(wave, vddl)
        tank = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
        counts += list(measure.edges_per_window(tank, fb))
        errors = measure.phase_errors(ref, fb, T_REF)
        vi = np.interp([first_fb, stop - 0.2e-9], wave["time"], wave["v(vi)"])
        drift[name] = errors[-1] - errors[0]
        pulled[name] = vi[1] - vi[0]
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
    print(f"bench_minutes = {(time.time() - clock) / 60:.1f}")


if __name__ == "__main__":
    main()
