#!/usr/bin/env python3
"""Tuning curves of every band of the transistor VCO at one corner, written to a CSV for the plots."""
import argparse
import csv

import deckrun
import vco


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()

    folder = deckrun.ROOT / "build/tuning" / args.corner
    bench = vco.VcoBench.outside_signoff(args.corner, folder, args.workers)
    bench.bias_nodeset()
    held = vco.hold_bias(bench)
    table, _ = vco.tuning(bench, vco.BANDS, vco.grid(*vco.WINDOW, 0.25), held)
    rows = [(band, vc, hz) for band, points in table.items() for vc, hz in points.items()]
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc", "hz"])
        writer.writerows(sorted(rows))
    print(f"tuning: {len(rows)} points in {folder / 'tuning.csv'}")


if __name__ == "__main__":
    main()
