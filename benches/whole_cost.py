#!/usr/bin/env python3
"""Transient time of the whole transistor deck with single blocks left out, at one corner."""
import argparse
import concurrent.futures
import re
import sys

import deckrun
from lock import Bench

LEFT_OUT = {
    "whole": [],
    "no_counter": ["xcounter"],
    "no_pkdet": ["xpkdet"],
    "no_counter_pkdet": ["xcounter", "xpkdet"],
    "no_logicdiv": ["xlogicdiv"],
    "no_lanes": ["xlanei", "xlaneq"],
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vc", type=float, default=0.88)
    parser.add_argument("--ns", type=float, default=6)
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args()

    folder = deckrun.ROOT / "build/whole_cost" / args.corner
    bench = Bench.outside_signoff(args.corner, folder, args.workers)
    bench.bias_nodeset()
    base = bench.pll_deck(args.band, args.vc, args.vc, 3e-9, args.ns * 1e-9, pump=False)
    base = base.replace("wrdata pll.dat", "rusage trantime traniter tranpoints\nwrdata pll.dat")
    pll = (deckrun.ROOT / "spice/pll.sp").read_text()

    decks = {}
    for name, instances in LEFT_OUT.items():
        netlist = folder / f"pll_{name}.sp"
        netlist.write_text("\n".join(line for line in pll.splitlines()
                                     if line.split(" ")[0] not in instances) + "\n")
        deck = base.replace(str(deckrun.ROOT / "spice/pll.sp"), str(netlist))
        if "xlanei" in instances:
            deck = "\n".join(line for line in deck.splitlines()
                             if not line.startswith(("xlane_", "xroute_"))) + "\n"
        decks[name] = deck

    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        logs = dict(zip(decks, pool.map(lambda item: bench.run_one(item[1], item[0]), decks.items())))
    print(f"# whole transistor deck at {args.corner}, band {args.band}, vc {args.vc} V, pump off, "
          f"{args.ns:g} ns, one thread a run, {args.workers} runs side by side")
    for name, log in logs.items():
        seconds = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
        points = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
        if not seconds or not points:
            sys.exit(f"whole_cost: {name} printed no transient statistics")
        print(f"{name}_tran_s = {float(seconds[-1]):.1f}")
        print(f"{name}_timepoints = {points[-1]}")


if __name__ == "__main__":
    main()
