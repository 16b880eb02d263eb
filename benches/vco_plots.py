#!/usr/bin/env python3
"""Tuning-curve plot of a corner from `make tuning`, without the lock plots of plots.py."""
import argparse

import plots


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    source = plots.ROOT / "build/tuning" / args.corner / "tuning.csv"
    if not source.is_file():
        raise SystemExit(f"vco_plots: no {source}; run benches/tuning.py --corner {args.corner} first")
    target = plots.ROOT / "doc/plots" / f"tuning_{args.corner}.png"
    plots.tuning(source, target)
    print(f"vco_plots: {target.relative_to(plots.ROOT)}")


if __name__ == "__main__":
    main()
