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
WARM = 10e-9                            # oscillator start-up before the pump is enabled
CYCLES = 10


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

    def driven(self, name, pwl):
        """A logic pin driven from a bench waveform through a kit buffer."""
        return (f"v{name}_src {name}_src 0 pwl({pwl})\n"
                f"x{name}_buf {name} {name}_src vddb 0 sg13g2_buf_1")

    def reference(self, delay):
        """500 MHz square reference through 50 ohm with 30 ps edges."""
        half = T_REF / 2 - 30e-12
        return (f"vrefsrc refsrc 0 pulse(0 {self.vddl} {delay:.6e} 30p 30p {half:.6e} {T_REF:.6e})\n"
                "rrefsrc refsrc refin 50")

    def lane_loads(self):
        lines = []
        for leg in ("lip", "lin", "lqp", "lqn"):
            lines.append(f"xlane_{leg} {leg} 0 cap_cmim w=6.99u l=6.99u ; four 15 fF lane inputs")
            lines.append(f"xroute_{leg} {leg} 0 cap_cmim w=4.0u l=4.0u ; 30 fF of route")
        return "\n".join(lines)

    # RUNS

    def run_many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {name: pool.submit(deckrun.run, deck, self.folder / name, name)
                       for name, deck in jobs.items()}
            return {name: future.result() for name, future in futures.items()}

    def vco_decks(self, band, vcs, stop=3e-9):
        """The transistor VCO with its bias, quadrature divider and detector as loads, vc forced."""
        codes, pins = self.codes(band)
        decks = {}
        for vc in vcs:
            name = f"vco_b{band}_v{vc:.3f}".replace(".", "p")
            body = f"""{codes}
xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xvco vdd 0 vddl tp tn cp cn vc vbase itail {' '.join(pins[f'band{i}'] for i in (3, 2, 1, 0))} vco
xdivq vdd 0 cp cn ip in qp qn divq
xpkdet vdd 0 vddl tp tn {' '.join(pins[f'thr{i}'] for i in (4, 3, 2, 1, 0))} low cmp pkdet
xiref iref iref 0 0 sg13_lv_nmos w=2u l=1u ; stands for the pump's reference input
vcontrol vcsrc 0 {vc}
rcontrol vcsrc vc 100
.ic v(tp)=1.4 v(tn)=1.2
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
        result = {}
        for name, log in logs.items():
            value = [line for line in log.splitlines() if line.strip().startswith("1/period")]
            if not value:
                raise measure.MeasureError(f"{name}: no frequency printed")
            vc = float(name.split("_v")[1].replace("p", "."))
            result[vc] = float(value[-1].split("=")[1])
        return result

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

    def settle_deck(self, band, fit, stop):
        codes, pins = self.codes(band)
        ref_delay = 1e-9
        body = f"""{codes}
{self.reference(ref_delay)}
xbias vdd 0 vddl high {' '.join(pins[f'vb{i}'] for i in (3, 2, 1, 0))} {' '.join(pins[f'it{i}'] for i in (3, 2, 1, 0))} vbase itail iref vpre bias
xitail itail itail 0 0 sg13_lv_nmos w=4u l=0.5u ; stands for the VCO's tail mirror input
xrefbuf vddl 0 refin ref refbuf
xpfd vddl 0 ref fb up upb dn dnb low outwin pfd
xcp vdd vddl 0 up upb dn dnb iref {pins['icp1']} {pins['icp0']} high vc vi cp
xlf vdd vddl 0 vc vi vpre low lf
xosc vddl 0 vc fb vco_divider f0={fit['f0']:.6e} v0={V_START} kv={fit['kv']:.6e} kv2={fit['kv2']:.6e} fnom={F_VCO:.6e} ratio={RATIO} tfb={ref_delay + PHASE_STEP:.6e}
cfbload fb 0 6f ; estimate of the pfd and counter inputs
.ic v(vc)={fit['v_lock']:.5f} v(vi)={fit['v_lock']:.5f}
.options method=trap reltol=1e-4
.tran 2p {stop:.4e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(ref) v(fb) v(vc) v(vi)
.endc"""
        return self.deck("lock settling run, behavioural oscillator and dividers", body, behavioural=True)

    def pll_deck(self, band, vc, vi, ref_delay, enable_at, stop, save_tank=True):
        codes, pins = self.codes(band)
        code_pins = " ".join(pins[f"band{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"vb{i}"] for i in (3, 2, 1, 0))
        code_pins += " " + " ".join(pins[f"it{i}"] for i in (3, 2, 1, 0))
        code_pins += f" {pins['icp1']} {pins['icp0']}"
        thr = " ".join(pins[f"thr{i}"] for i in (4, 3, 2, 1, 0))
        enable = ("0 0" if enable_at is None
                  else f"0 0 {enable_at:.6e} 0 {enable_at + 30e-12:.6e} {self.vddl}")
        body = f"""{codes}
{self.reference(ref_delay)}
{self.driven('cpen', enable)}
xpkclk pkclk clk_logic vddb 0 sg13g2_buf_1
xpll vdd vddl 0 refin high {code_pins} cpen low {thr} pkclk low low low
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok pll
{self.lane_loads()}
.ic v(vc)={vc:.5f} v(vi)={vi:.5f} v(tp)=1.4 v(tn)=1.2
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

def loop_edges(wave, vddl, start=0.0):
    ref = measure.crossings(wave["time"], wave["v(ref)"] if "v(ref)" in wave else wave["v(xpll.ref)"],
                            vddl / 2)
    fb = measure.crossings(wave["time"], wave["v(fb)"], vddl / 2)
    return ref[ref >= start], fb[fb >= start]


def judge_lock(ref, fb):
    errors = measure.phase_errors(ref, fb, T_REF)
    per_ref = measure.edges_per_window(fb, ref)
    return measure.lock_decision(errors, per_ref), errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="settle on the whole transistor deck (hours) instead of the bench aid")
    parser.add_argument("--settle-ns", type=float, default=600)
    parser.add_argument("--whole-ns", type=float, default=400)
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
    band, searched = bench.band_search()
    fit = bench.fit(band)
    print(f"# vco: transistor VCO with bias, divq and pkdet loads at {corner}, vc forced")
    print(f"vco_band = {band}")
    print(f"vco_f_at_vpre_ghz = {fit['f0'] / 1e9:.4f}")
    print(f"vco_kv_mhz_per_v = {fit['kv'] / 1e6:.1f}")
    print(f"vco_v_lock = {fit['v_lock']:.4f}")

    # SETTLING RUN
    if not args.whole:
        stop = args.settle_ns * 1e-9
        bench.run_many({"settle": bench.settle_deck(band, fit, stop)})
        wave = measure.read_wrdata(bench.folder / "settle/settle.dat")
        ref, fb = loop_edges(wave, vddl)
        (locked, settled), errors = judge_lock(ref, fb)
        vc_end = float(np.interp(stop - 2e-9, wave["time"], wave["v(vc)"]))
        vi_end = float(np.interp(stop - 2e-9, wave["time"], wave["v(vi)"]))
        print("# settling run: behavioural oscillator and dividers fitted above; "
              "transistor bias, refbuf, pfd, cp and lf")
        print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"locked = {int(locked)}")
        print(f"settled_phase_error_ps = {settled * 1e12:.2f}")
        print(f"settle_vc = {vc_end:.4f}")
        print("whole_transistor_run = 0")
    else:
        vc_end = vi_end = fit["v_lock"]

    # WARM-UP ON TRANSISTORS, PUMP DISABLED
    bench.run_many({"warm": bench.pll_deck(band, vc_end, vi_end, 1e-9, None, WARM, save_tank=False)})
    warm = measure.read_wrdata(bench.folder / "warm/pll.dat")
    ref_w, fb_w = loop_edges(warm, vddl, start=WARM / 2)
    src_w = measure.crossings(warm["time"], warm["v(refsrc)"], vddl / 2)
    if fb_w.size < 2 or ref_w.size < 1:
        raise measure.MeasureError("the divider gave no feedback edges in the warm-up run")
    buffer_delay = float(np.median(ref_w - src_w[np.searchsorted(src_w, ref_w) - 1]))
    fb_period = float(np.mean(np.diff(fb_w)))
    first_fb = fb_w[-1] + fb_period * np.ceil((WARM - fb_w[-1]) / fb_period)

    def aligned(offset):
        """Source delay that puts the buffered ref edge `offset` ahead of the fb edge after WARM."""
        return float(np.mod(first_fb - offset - buffer_delay, T_REF))

    # TEN CYCLES ON TRANSISTORS, STARTED IN LOCK
    stop = WARM + (CYCLES + 0.5) * T_REF
    runs = {"lead": bench.pll_deck(band, vc_end, vi_end, aligned(NUDGE), WARM - 0.2e-9, stop),
            "lag": bench.pll_deck(band, vc_end, vi_end, aligned(-NUDGE), WARM - 0.2e-9, stop)}
    bench.run_many(runs)
    ok = True
    counts = []
    for name, sign in (("lead", 1), ("lag", -1)):
        wave = measure.read_wrdata(bench.folder / f"{name}/pll.dat")
        ref, fb = loop_edges(wave, vddl, start=WARM)
        tank = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
        counts += list(measure.edges_per_window(tank, fb))
        errors = measure.phase_errors(ref, fb, T_REF)
        vi = np.interp([WARM, stop - 0.2e-9], wave["time"], wave["v(vi)"])
        pulled = sign * (vi[1] - vi[0]) > 0
        closing = sign * (errors[-1] - errors[0]) < 0
        print(f"# {name}: ten cycles on transistors, ref {'leading' if sign > 0 else 'lagging'} "
              f"fb by {NUDGE * 1e12:.0f} ps at the start")
        print(f"cycles_{name}_first_error_ps = {errors[0] * 1e12:.1f}")
        print(f"cycles_{name}_last_error_ps = {errors[-1] * 1e12:.1f}")
        print(f"cycles_{name}_vi_change_mv = {(vi[1] - vi[0]) * 1e3:.3f}")
        ok = ok and pulled and closing
        if name == "lead":
            window = (WARM + T_REF, stop - 0.2e-9)
            power = (measure.mean_power(wave["time"], -wave["i(vsupply)"], vdd, *window)
                     + measure.mean_power(wave["time"], -wave["i(vlogic)"], vddl, *window))
    ok = ok and len(counts) >= 2 * (CYCLES - 1) and all(count == RATIO for count in counts)
    print(f"cycles_vco_count_min = {min(counts)}")
    print(f"cycles_vco_count_max = {max(counts)}")
    print(f"cycles_ok = {int(ok)}")
    print("# power: both supplies of the IP, lane loads, from the lead run on transistors")
    print(f"power_mw = {power * 1e3:.2f}")

    # WHOLE TRANSISTOR SETTLING
    if args.whole:
        stop = WARM + args.whole_ns * 1e-9
        started = time.time()
        bench.run_many({"whole": bench.pll_deck(band, vc_end, vi_end, aligned(PHASE_STEP),
                                                WARM - 0.2e-9, stop, save_tank=False)})
        wave = measure.read_wrdata(bench.folder / "whole/pll.dat")
        ref, fb = loop_edges(wave, vddl, start=WARM)
        (locked, settled), errors = judge_lock(ref, fb)
        print("# whole transistor settling run")
        print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"locked = {int(locked)}")
        print(f"settled_phase_error_ps = {settled * 1e12:.2f}")
        print("whole_transistor_run = 1")
        print(f"whole_run_minutes = {(time.time() - started) / 60:.1f}")
    print(f"bench_minutes = {(time.time() - clock) / 60:.1f}")


if __name__ == "__main__":
    main()
