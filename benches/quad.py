#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from lock import KICK, STEP, V_START, Bench  # noqa: E402
from model import measure, quadrature  # noqa: E402

# Band nearest 16 GHz at vc 0.9 V at each corner, as the lock bench's band search finds it. It must
# follow the oscillator, and the bench fails when the oscillator lands more than a band step away.
BANDS = {"typ": 6, "slow": 2, "fast": 12}
BAND_STEP = 160e6                       # one band step; a farther miss means the table is stale
F_TARGET = 16e9
STOP = 5.0e-9
START = 2.5e-9                          # window opens after the oscillator and divider have settled
CYCLES = 16                             # output cycles averaged
CONTROL_R = 100                         # vc held through this resistor


def quad_deck(bench, band):
    vco = bench.loaded_vco(band).replace("xdivq vdd 0 ", "xdivq vdd_divq 0 ")
    body = f"""{vco}
vcontrol vcsrc 0 {V_START}
rcontrol vcsrc vc {CONTROL_R}

* LANE BUFFERS AND FEEDBACK DIVIDER
vsense_divq vdd vdd_divq 0
vsense_lanei vdd vdd_lanei 0
vsense_laneq vdd vdd_laneq 0
xlanei vdd_lanei 0 ip in lip lin lanebuf
xlaneq vdd_laneq 0 qp qn lqp lqn lanebuf
xdiv2 vdd 0 ip in d2p d2n div2
xdiv2dummy vdd 0 qp qn d2qp d2qn div2
xcml vdd vddl 0 d2p d2n fbck cml2cmos
xfbdiv vddl 0 fbck fb tspc_div8
{bench.lane_loads()}

* WIRE LOAD ESTIMATES
cwip ip 0 10f ; estimate
cwin in 0 10f ; estimate
cwqp qp 0 10f ; estimate
cwqn qn 0 10f ; estimate
cwfb fb 0 6f ; estimate

{KICK}
{bench.nodeset()}
.options method=trap
.tran {STEP:.4e} {STOP:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata quad.dat v(lip) v(lin) v(lqp) v(lqn) v(ip) v(in) v(qp) v(qn) v(tp) v(tn)
+ i(vsense_divq) i(vsense_lanei) i(vsense_laneq)
.endc"""
    return bench.deck(f"quadrature divider and lane buffers at band {band}", body)


def report(bench, band, clock):
    wave = measure.read_wrdata(bench.folder / "quad/quad.dat")
    result = quadrature.quadrature(wave["time"], wave["v(lip)"], wave["v(lin)"], wave["v(lqp)"],
                                   wave["v(lqn)"], START, CYCLES)
    inner = quadrature.quadrature(wave["time"], wave["v(ip)"], wave["v(in)"], wave["v(qp)"], wave["v(qn)"],
                                  START, CYCLES)
    tank, _ = quadrature.differential_edges(wave["time"], wave["v(tp)"], wave["v(tn)"], START)
    ratio = quadrature.division_ratio(tank, result["period"], 2 * CYCLES)
    if abs(ratio - 2) > 0.01:
        raise measure.MeasureError(f"the lane clocks run at 1/{ratio:.3f} of the oscillator, not 1/2")
    f_vco = 2 / result["period"]
    if abs(f_vco - F_TARGET) > BAND_STEP:
        raise measure.MeasureError(f"band {band} runs at {f_vco / 1e9:.3f} GHz at {bench.corner}; "
                                   "the band table is stale")
    window = (START, START + CYCLES * result["period"])
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    swings = [float(np.ptp(wave[f"v({leg})"][inside])) for leg in ("lip", "lin", "lqp", "lqn")]
    # mean supply currents, read as the power drawn at 1 V
    currents = {name: measure.mean_power(wave["time"], wave[f"i(vsense_{name})"], 1.0, *window)
                for name in ("divq", "lanei", "laneq")}

    print(f"# quad: transistor VCO at band {band}, vc {V_START} V through {CONTROL_R} ohm, {bench.corner}; "
          f"{CYCLES} cycles from {START * 1e9:g} ns")
    print(f"vco_ghz = {f_vco / 1e9:.4f}")
    print(f"f_out_ghz = {1e-9 / result['period']:.4f}")
    print(f"q_lag_deg = {result['lag_deg']:.4f}")
    print(f"lag_rise_deg = {result['lag_rise_deg']:.4f}")
    print(f"lag_fall_deg = {result['lag_fall_deg']:.4f}")
    print(f"phase_error_deg = {result['phase_error_deg']:.4f}")
    print(f"duty_i_pct = {result['duty_i_pct']:.4f}")
    print(f"duty_q_pct = {result['duty_q_pct']:.4f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.4f}")
    print(f"duty_max_pct = {result['duty_max_pct']:.4f}")
    print(f"swing_min_v = {min(swings):.4f}")
    print(f"lane_cm_v = {float(np.mean(wave['v(lip)'][inside])):.4f}")
    print("# the same at the divider's outputs, ahead of the lane buffers")
    print(f"divq_phase_error_deg = {inner['phase_error_deg']:.4f}")
    print(f"divq_duty_i_pct = {inner['duty_i_pct']:.4f}")
    print(f"divq_duty_q_pct = {inner['duty_q_pct']:.4f}")
    for name, value in currents.items():
        print(f"i_{name}_ma = {value * 1e3:.3f}")
    print(deckrun.cost_lines(clock))


def mismatch_header(text, seed):
    """The kit's mismatch sections of a header, with one seed, as signoff draws a sample."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".lib") and not line.endswith(("dio_ss", "dio_ff", "dio_tt")):
            line += "_mismatch"
        elif line.startswith(".option seed="):
            line = f".option seed={seed}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def redrawn_header(text, offset):
    """A mismatch header with every sample's seed moved by `offset`, its other options kept."""
    if offset < 1:
        raise ValueError(f"a second draw needs a positive seed offset, not {offset}")
    lines = text.splitlines()
    if not any(line.startswith(".lib") and line.endswith("_mismatch") for line in lines):
        raise ValueError("the header loads no mismatch section, so there is nothing to draw")
    found = [index for index, line in enumerate(lines) if re.match(r"\.option\s.*\bseed=", line)]
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} seed options, not one")
    line = lines[found[0]]
    match = re.search(r"\bseed=(\d+)(?=\s|$)", line)
    if not match:
        raise ValueError(f"unreadable seed option: {line}")
    seed = int(match.group(1)) + offset
    lines[found[0]] = line[:match.start()] + f"seed={seed}" + line[match.end():]
    return "\n".join(lines) + "\n"


def hand_bench(args):
    """A bench outside signoff, at a corner of the locked table with its conditions changed."""
    corner = dict(deckrun.corner_table()[args.corner])
    corner["params"] = dict(corner["params"])
    if args.passives:
        corner["res"] = corner["cap"] = args.passives
        corner["name"] += f"_passives_{args.passives}"
    if args.vddl is not None:
        corner["params"]["vddl"] = args.vddl
    text = deckrun.header(corner, args.temp, args.vdd)
    if args.seed is not None:
        text = mismatch_header(text, args.seed)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {deckrun.leaf(name)}\n" for name in deckrun.LEAVES))
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    return Bench(folder, header, netlist, args.corner, vdd, corner["params"]["vddl"], 1)


def main():
    parser = argparse.ArgumentParser()
    deckrun.corner_options(parser)
    parser.add_argument("--passives", choices=["wcs", "bcs"], help="resistor and capacitor corner")
    parser.add_argument("--seed", type=int, help="draw this mismatch sample")
    parser.add_argument("--search", action="store_true", help="search the band instead of the table")
    parser.add_argument("--seed-offset", type=int, default=0,
                        help="draw the mismatch with signoff's seed plus this, a second fixed draw")
    parser.add_argument("--dir", default="build/quad/hand")
    args = parser.parse_args()
    clock = time.time()

    if args.corner:
        bench = hand_bench(args)
    else:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                sys.exit(f"quad: {name} is not set; run through signoff or give --corner")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "quad"
        header = Path(os.environ["SIGNOFF_HEADER"])
        if args.seed_offset:
            folder.mkdir(parents=True, exist_ok=True)
            text = redrawn_header(header.read_text(), args.seed_offset)
            header = folder / "header_redrawn.spice"
            header.write_text(text)
        bench = Bench(folder, header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]), 1)

    bench.bias_nodeset()
    if args.search:
        band, _ = bench.band_search()
    elif bench.corner in BANDS:
        band = BANDS[bench.corner]
    else:
        sys.exit(f"quad: no band is known for corner {bench.corner}; give --search")
    bench.run_one(quad_deck(bench, band), "quad")
    report(bench, band, clock)


if __name__ == "__main__":
    main()
