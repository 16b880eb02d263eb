#!/usr/bin/env python3
import argparse
import concurrent.futures
import copy
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cores  # noqa: E402
import deckrun  # noqa: E402

# Other benches take the deck builders and the codes from here.
from loop_decks import (EARLIEST_REF, F_VCO, ICP_CODE, KICK, PORT_FREQUENCY, RATIO, SHORT_RUN,  # noqa: E402,F401
                        STEP, T_REF, V_START, Bench, bits, loop_edges)
from model import loop_fit, measure  # noqa: E402
from model_compare import agreement  # noqa: E402

PHASE_STEP = 100e-12                    # first phase error of the settling runs
NUDGE = 40e-12                          # aim of the started-in-lock runs, each way
CYCLES = 10
POWER_CYCLES = 3                        # the power run's reference cycles; the first is left out
AID_FIRST_FB = 0.95e-9                  # inside the first half period, so the aid's fb starts low
PHASE_CYCLES = 152
# The integral path settles a frequency step with a time constant near 190 reference cycles at typ,
# so the run from vpre needs about 500 cycles before its last 16 stay within 10 ps.
SETTLE_CYCLES = 500


# WHOLE DECK

def warm_up(bench, band, vc, buffer_delay, name, counter=False):
    """The run's own deck with no reference edge, paused after its first fb edge that a reference can lead.

    Returns the first fb edge and its 10 to 90 % rise at the PFD.
    """
    earliest = EARLIEST_REF + max(NUDGE, PHASE_STEP) + buffer_delay
    stop = earliest + 2 * T_REF + 1e-9
    bench.run_one(bench.pll_deck(band, vc, vc, stop + T_REF, stop, warm=earliest, idle=True, counter=counter),
                  name, stops=True)
    wave = measure.read_wrdata(bench.folder / name / "pll.dat")
    fb = measure.crossings(wave["time"], wave["v(fb)"], bench.vddl / 2)
    fb = fb[fb > earliest]
    if fb.size < 1:
        raise measure.MeasureError(f"{name}: no fb edge after {earliest:.3e} s")
    low = measure.crossings(wave["time"], wave["v(fb)"], 0.1 * bench.vddl)
    high = measure.crossings(wave["time"], wave["v(fb)"], 0.9 * bench.vddl)
    low, high = low[low <= fb[0]], high[high >= fb[0]]
    if low.size < 1 or high.size < 1:
        raise measure.MeasureError(f"{name}: the first fb edge has no full rise")
    return float(fb[0]), float(high[0] - low[-1])


def cycle_checks(bench, name, aim):
    wave = measure.read_wrdata(bench.folder / name / "pll.dat")
    ref, fb = loop_edges(wave, bench.vddl)
    tank = measure.crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0)
    return measure.ten_cycles(ref, fb, tank, (wave["time"], wave["v(vi)"]), aim, T_REF, CYCLES, RATIO)


# SETTLING

def settle_errors(bench, name, data="settle.dat"):
    """Phase errors, lock decision and the ref edges that the errors were taken at."""
    wave = measure.read_wrdata(bench.folder / name / data)
    ref, fb = loop_edges(wave, bench.vddl)
    errors = measure.phase_errors(ref, fb, T_REF)
    paired = [fb.size > 0 and np.min(np.abs(fb - edge)) < T_REF / 2 for edge in ref]
    if errors.size < 1 or not all(paired[:errors.size]):
        raise measure.MeasureError(f"{name}: a ref edge inside the run has no fb edge")
    per_ref = measure.edges_per_window(fb, ref)
    return errors, measure.lock_decision(errors, per_ref), ref[:errors.size]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="add a settling run on the whole transistor deck (hours)")
    parser.add_argument("--whole-ns", type=float, default=300)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"lock: {name} is not set; run through signoff or make")
    # one of the long benches, which take spare cores first
    cores.PRIORITY = 0
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    bench = Bench(Path(os.environ["SIGNOFF_DIR"]) / "lock", os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], corner, vdd, vddl, args.workers)
    clock = time.time()

    # BAND AND VCO FIT, WITH THE FILTER AND BUFFER RUNS ALONGSIDE
    bench.bias_nodeset()
    vpre = bench.preset_level()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.workers)
    single = copy.copy(bench)
    single.workers = 1
    filter_job = pool.submit(single.filter_fit)
    buffer_job = pool.submit(single.buffer_delay)
    band, _ = bench.band_search(SHORT_RUN)
    fit = bench.fit(band, SHORT_RUN)
    v_lock = fit["v_lock"]
    port_job = pool.submit(single.port_fit, band)
    buffer_delay = buffer_job.result()

    # WARM-UP, WITH THE PORT RUN ALONGSIDE
    first_fb, fb_edge = warm_up(bench, band, v_lock, buffer_delay, "pll_warm")
    fit["rport"], fit["cport"] = port_job.result()
    print(f"# vco: transistor VCO with bias, divq and pkdet loads at {corner}, vc forced, 1.2 ns runs")
    print(f"vco_band = {band}")
    print(f"vco_f_at_vpre_ghz = {fit['f0'] / 1e9:.4f}")
    print(f"vco_kv_mhz_per_v = {fit['kv'] / 1e6:.1f}")
    print(f"vco_v_lock = {fit['v_lock']:.4f}")
    print(f"# control port: AC run at vc {V_START} V, read at {PORT_FREQUENCY / 1e6:g} MHz as C behind R")
    print(f"vco_port_c_pf = {fit['cport'] * 1e12:.3f}")
    print(f"vco_port_r_ohm = {fit['rport']:.0f}")
    print(f"vco_port_pole_mhz = {1 / (2 * np.pi * fit['rport'] * fit['cport']) / 1e6:.1f}")
    print(f"ref_buffer_delay_ps = {buffer_delay * 1e12:.1f}")
    print(f"vpre = {vpre:.4f}")

    print(f"# warm-up: the ten-cycle runs' deck at vc {v_lock:.4f} V with no reference edge, paused at its "
          "first fb edge")
    print("# the warm-up and ten-cycle runs: every block of the IP on transistors but the counter, which the "
          "loop does not pass through, in its place the load of its inputs (loop_decks.loop_top)")
    print(f"warm_first_fb_ns = {first_fb * 1e9:.4f}")
    print(f"fb_edge_ps = {fb_edge * 1e12:.1f}")

    def aligned(offset):
        """Source delay that puts the first buffered ref edge `offset` ahead of the first fb edge."""
        return first_fb - offset - buffer_delay

    # TEN CYCLES ON TRANSISTORS AND THE SETTLING RUNS, LONGEST FIRST
    stop = first_fb + CYCLES * T_REF + 0.2e-9
    aims = {"early": NUDGE, "late": -NUDGE}
    ref_delay = AID_FIRST_FB - PHASE_STEP - buffer_delay
    starts = {"settle": (vpre, SETTLE_CYCLES), "phase": (v_lock, PHASE_CYCLES)}
    decks = {"aid_settle": bench.settle_deck(band, fit, vpre, ref_delay, AID_FIRST_FB, fb_edge,
                                             AID_FIRST_FB + SETTLE_CYCLES * T_REF)}
    decks.update({f"pll_{name}": bench.pll_deck(band, v_lock, v_lock, aligned(aim), stop, idle=True,
                                                counter=False)
                  for name, aim in aims.items()})
    # The power row is judged at typ: there, a run of the whole deck, the counter in place, started as
    # the early run.
    power_stop = first_fb + POWER_CYCLES * T_REF + 0.2e-9
    if corner == "typ":
        decks["pll_power"] = bench.pll_deck(band, v_lock, v_lock, aligned(NUDGE), power_stop, save_tank=False,
                                            idle=True)
    decks["aid_phase"] = bench.settle_deck(band, fit, v_lock, ref_delay, AID_FIRST_FB, fb_edge,
                                           AID_FIRST_FB + PHASE_CYCLES * T_REF)
    jobs = {name: pool.submit(bench.run_one, deck, name) for name, deck in decks.items()}
    # One charge table at the middle of vpre to the lock voltage serves both runs. Tables at the
    # middle of each run's own span gave gains within 0.3 % of each other at typ and slow.
    table_job = pool.submit(bench.charge_table, band, fit, 0.5 * (vpre + v_lock), AID_FIRST_FB - buffer_delay,
                            AID_FIRST_FB, fb_edge, "charge")
    if args.whole:
        whole_fb, _ = warm_up(bench, band, vpre, buffer_delay, "pll_wholewarm", counter=True)
        deck = bench.pll_deck(band, vpre, vpre, whole_fb - PHASE_STEP - buffer_delay,
                              whole_fb + args.whole_ns * 1e-9, save_tank=False, idle=True)
        jobs["whole"] = pool.submit(bench.run_one, deck, "pll_whole")
    for job in jobs.values():
        job.result()

    checks = {}
    for name, aim in aims.items():
        checks[name] = cycle_checks(bench, f"pll_{name}", aim)
        result = checks[name]
        print(f"# {name}: ten cycles on transistors, ref aimed {abs(aim) * 1e12:.0f} ps "
              f"{'ahead of' if aim > 0 else 'behind'} the warm-up's first fb edge")
        print(f"cycles_{name}_first_error_ps = {result['errors'][0] * 1e12:.1f}")
        print(f"cycles_{name}_last_error_ps = {result['errors'][-1] * 1e12:.1f}")
        print(f"cycles_{name}_mean_error_ps = {result['mean_error'] * 1e12:.1f}")
        print(f"cycles_{name}_vi_change_mv = {result['vi_change'] * 1e3:.3f}")
        print(f"cycles_{name}_tank_edges = {result['count']}")
        print(f"cycles_{name}_count_ok = {int(result['count_ok'])}")
        print(f"cycles_{name}_aim_ok = {int(result['aim_ok'])}")
        print(f"cycles_{name}_sign_ok = {int(result['sign_ok'])}")
    passed = all(result[key] for result in checks.values() for key in ("count_ok", "aim_ok", "sign_ok"))
    print(f"cycles_ok = {int(passed)}")
    if "pll_power" in decks:
        wave = measure.read_wrdata(bench.folder / "pll_power" / "pll.dat")
        window = (first_fb + T_REF, power_stop - 0.2e-9)
        power = (measure.mean_power(wave["time"], -wave["i(vsupply)"], vdd, *window)
                 + measure.mean_power(wave["time"], -wave["i(vlogic)"], vddl, *window))
        print(f"# power: both supplies of the IP, lane loads, the whole deck on transistors started as the "
              f"early run, over reference cycles 2 to {POWER_CYCLES}")
        print(f"power_mw = {power * 1e3:.2f}")

    runs = {}
    for name, (start, _) in starts.items():
        errors, (locked, settled), ref = settle_errors(bench, f"aid_{name}")
        runs[name] = (start, errors, ref)
        print(f"# {name} run: behavioural oscillator and dividers fitted above, transistor bias, refbuf, pfd, "
              f"cp and lf; from vc {start:.4f} V, fb edge {fb_edge * 1e12:.1f} ps")
        print(f"{name}_initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"{name}_locked = {int(locked)}")
        print(f"{name}_residual_ps = {settled * 1e12:.2f}")
        if name == "settle":
            print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
            print(f"locked = {int(locked)}")
            print(f"settling_residual_ps = {settled * 1e12:.2f}")
            print("whole_transistor_run = 0")

    # MODEL AGAINST THE SETTLING RUNS
    # A block run that cannot be read as the model needs leaves step_error_pct unprinted, so that
    # row fails on its own and the figures above still stand.
    try:
        passive = filter_job.result()
        print(f"model_r_kohm = {passive['r'] / 1e3:.3f}")
        print(f"model_c1_pf = {passive['c1'] * 1e12:.2f}")
        print(f"model_c2_pf = {passive['c2'] * 1e12:.3f}")
        table = table_job.result()
        runs = {name: (start, errors, loop_fit.reference_drift(ref, T_REF))
                for name, (start, errors, ref) in runs.items()}
        share = agreement(bench, passive, vpre, band, fit, table, runs)
    except measure.MeasureError as error:
        runs = None
        print(f"# model agreement: not printed, the loop model could not be fitted: {error}")
    else:
        print("# model agreement: largest difference over the phase-step and frequency-step runs, "
              "as a share of each run's largest error")
        print(f"step_error_pct = {share * 100:.1f}")
    pool.shutdown()

    if args.whole:
        errors, (locked, settled), ref = settle_errors(bench, "pll_whole", "pll.dat")
        print("# whole transistor settling run from vpre")
        print(f"whole_initial_phase_error_ps = {errors[0] * 1e12:.1f}")
        print(f"whole_locked = {int(locked)}")
        print(f"whole_residual_ps = {settled * 1e12:.2f}")
        if runs is not None:
            agreement(bench, passive, vpre, band, fit, table,
                      {"whole": (vpre, errors, loop_fit.reference_drift(ref, T_REF))})
    print(deckrun.cost_lines(clock))


if __name__ == "__main__":
    main()
