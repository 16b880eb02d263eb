#!/usr/bin/env python3
"""Tuning curves of every band of the transistor VCO at one corner, written to a CSV for the plots."""
import argparse
import csv

import deckrun
from lock import Bench, vco_hertz, vco_point

CONTROL = [0.4, 0.65, 0.9, 1.15, 1.4]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args()

    folder = deckrun.ROOT / "build/tuning" / args.corner
    bench = Bench.outside_signoff(args.corner, folder, args.workers)
    jobs = {}
    for band in range(16):
        jobs.update(bench.vco_decks(band, CONTROL))
    logs = bench.run_many(jobs)
    rows = [(*vco_point(name), vco_hertz(name, log)) for name, log in logs.items()]
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc", "hz"])
        writer.writerows(sorted(rows))
    print(f"tuning: {len(rows)} points in {folder / 'tuning.csv'}")


if __name__ == "__main__":
    main()
