#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from model import measure  # noqa: E402

T_REF = 2e-9
WINDOW = 512
STOP = 1.2e-6
STEP = T_REF / 25                       # trap, 25 steps a reference cycle
SETTLE = 5e-9                           # after done, before the count is read
BITS = [f"q{index}" for index in range(10)]


class CounterError(ValueError):
    """A counter waveform that cannot be measured."""


# MEASUREMENT

def window_edges(time, win, level):
    """Opening and closing time of the single window in the run."""
    opened = measure.crossings(time, win, level, "rise")
    closed = measure.crossings(time, win, level, "fall")
    if opened.size != 1:
        raise CounterError(f"the window opened {opened.size} times, once expected")
    closed = closed[closed > opened[0]]
    if closed.size == 0:
        raise CounterError("the window never closed")
    if closed.size > 1:
        raise CounterError(f"the window closed {closed.size} times, once expected")
    return opened[0], closed[0]


def window_cycles(time, ref, win, level):
    """Rising reference edges inside the window."""
    opened, closed = window_edges(time, win, level)
    edges = measure.crossings(time, ref, level, "rise")
    return int(np.count_nonzero((edges > opened) & (edges < closed)))


def count_at(time, bits, moment, supply):
    """The count on q9..q0 at one moment; every bit must sit near a rail."""
    if moment < time[0] or moment > time[-1]:
        raise CounterError(f"no sample at {moment:.4e} s")
    value = 0
    for index, wave in enumerate(bits):
        level = float(np.interp(moment, time, wave))
        if level > 0.8 * supply:
            value |= 1 << index
        elif level >= 0.2 * supply:
            raise CounterError(f"q{index} at {level:.3f} V at {moment:.4e} s, between the rails")
    return value


def results(wave):
    """Window length, done delay and count from the run's waveform columns."""
    names = ["time", "v(ref)", "v(xdut.win)", "v(done)", "v(vddl)"] + [f"v({bit})" for bit in BITS]
    missing = [name for name in names if name not in wave]
    if missing:
        raise CounterError(f"columns missing from the waveform: {missing}")
    time = wave["time"]
    supply = float(np.median(wave["v(vddl)"][time > time[-1] / 2]))
    level = supply / 2
    opened, closed = window_edges(time, wave["v(xdut.win)"], level)

    # done comes out of power-up in either state and is first cleared by a falling ref edge under
    # clr, so only its edges after the window opens count
    if np.interp(opened, time, wave["v(done)"]) > 0.2 * supply:
        raise CounterError("done was high when the window opened")
    done = measure.crossings(time, wave["v(done)"], level, "rise")
    done = done[done > opened]
    if done.size != 1:
        raise CounterError(f"done rose {done.size} times after the window opened, once expected")
    if done[0] < closed:
        raise CounterError("done rose before the window closed")
    bits = [wave[f"v({bit})"] for bit in BITS]
    return {
        "window_cycles": window_cycles(time, wave["v(ref)"], wave["v(xdut.win)"], level),
        "window_periods": (closed - opened) / T_REF,
        "done_delay_ns": (done[0] - closed) * 1e9,
        "count_at_done": count_at(time, bits, done[0] + SETTLE, supply),
        "count": count_at(time, bits, time[-1], supply),
        "hold_ns": (time[-1] - done[0]) * 1e9,
    }


# DECK

def deck(header, netlist):
    saved = " ".join(["v(ref)", "v(xdut.win)", "v(done)", "v(vddl)"] + [f"v({bit})" for bit in BITS])
    return f"""counter: one whole window with fb equal to ref
.include {header}
.include {netlist}
.include {deckrun.STDCELL}

* SUPPLY
* vddl ramps at power-up and the run starts from uic, because the static
* latches give the operating point several solutions
vdl vddl 0 pwl(0 0 2n {{vddl}})

* REFERENCE AND FEEDBACK CLOCKS
vrefgen refgen 0 pulse(0 1 0.5n 50p 50p 0.95n 2n)
brefs refs 0 v = {{vddl}} * v(refgen)
rref refs ref 50
vfbgen fbgen 0 pulse(0 1 0.52n 50p 50p 0.95n 2n)
bfbs fbs 0 v = {{vddl}} * v(fbgen)
rfb fbs fb 50

* CONTROLS FROM THE LOGIC
* clr ends 31 ns before start, longer than the logic's 16 ns, so the stages rest longer
vclr clra 0 pwl(0 {{vddl}} 30n {{vddl}} 30.1n 0)
vstart starta 0 pwl(0 0 61.3n 0 61.4n {{vddl}} 77.3n {{vddl}} 77.4n 0)
xbclr clr clra vddl 0 sg13g2_buf_1
xbstart start starta vddl 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vddl 0 fb ref start clr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter

* LOGIC INPUT LOADS
* each about 3.4 fF, estimate of a flip-flop input and its route
xc9 q9 0 cap_cmim w=1.5u l=1.5u
xc8 q8 0 cap_cmim w=1.5u l=1.5u
xc7 q7 0 cap_cmim w=1.5u l=1.5u
xc6 q6 0 cap_cmim w=1.5u l=1.5u
xc5 q5 0 cap_cmim w=1.5u l=1.5u
xc4 q4 0 cap_cmim w=1.5u l=1.5u
xc3 q3 0 cap_cmim w=1.5u l=1.5u
xc2 q2 0 cap_cmim w=1.5u l=1.5u
xc1 q1 0 cap_cmim w=1.5u l=1.5u
xc0 q0 0 cap_cmim w=1.5u l=1.5u
xcd done 0 cap_cmim w=1.5u l=1.5u
xcr refok 0 cap_cmim w=1.5u l=1.5u

.options method=trap
.control
save {saved} i(vdl)
tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e} uic
meas tran ivddl avg i(vdl) from=100n to=1.08u
let ivddl_ua = -ivddl * 1e6
echo "ivddl_window_ua = $&ivddl_ua"
set wr_singlescale
set wr_vecnames
wrdata counter.dat {saved}
.endc
.end
"""


def corner_files(corner_name, temp, vdd, vddl, folder):
    """Header and netlist as signoff writes them, for a run outside signoff."""
    corner = dict(deckrun.corner_table()[corner_name])
    corner["params"] = dict(corner.get("params", {}))
    if vddl is not None:
        corner["params"]["vddl"] = vddl
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(deckrun.header(corner, temp, vdd))
    (folder / "cells.spice").write_text(f".include {deckrun.ROOT / 'spice/counter.sp'}\n")
    return folder / "header.spice", folder / "cells.spice"


def main():
    parser = argparse.ArgumentParser()
    deckrun.corner_options(parser)
    args = parser.parse_args()

    if args.corner:
        tag = "_".join(f"{name}{value:g}" for name, value in
                       (("t", args.temp), ("vdd", args.vdd), ("vddl", args.vddl)) if value is not None)
        folder = deckrun.ROOT / "build/hand" / f"counter.{args.corner}{'.' + tag if tag else ''}"
        header, netlist = corner_files(args.corner, args.temp, args.vdd, args.vddl, folder)
    else:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                sys.exit(f"counter: {name} is not set; run through signoff or give --corner")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"]) / "counter"

    clock = time.time()
    log = deckrun.run(deck(header, netlist), folder, "counter")
    figures = results(measure.read_wrdata(folder / "counter.dat"))
    current = [line for line in log.splitlines() if line.startswith("ivddl_window_ua")]
    if len(current) != 1:
        raise CounterError("the supply current was not printed")

    print("# one window, fb equal to ref and 20 ps behind it, read on the block's outputs")
    print(f"window_cycles = {figures['window_cycles']}")
    print(f"window_periods = {figures['window_periods']:.3f}")
    print(f"done_delay_ns = {figures['done_delay_ns']:.3f}")
    print(f"count_at_done = {figures['count_at_done']}")
    print(f"count = {figures['count']}")
    print(f"# count read {figures['hold_ns']:.0f} ns after done")
    print(current[0])
    print(deckrun.cost_lines(clock))


if __name__ == "__main__":
    try:
        main()
    except (CounterError, measure.MeasureError, deckrun.SimulationError, OSError) as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
