#!/usr/bin/env python3
"""Run one ngspice deck by hand at a corner of the locked table, outside signoff."""
import argparse
import sys
from pathlib import Path

import deckrun


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    tag = f"{deck.stem}.{args.corner}" + (f".t{args.temp:g}" if args.temp is not None else "")
    run_dir = Path(args.dir) if args.dir else deckrun.ROOT / "build/hand" / tag
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = deckrun.corner_table()[args.corner]

    (run_dir / "header.spice").write_text(deckrun.header(corner, args.temp, args.vdd))
    (run_dir / "cells.spice").write_text(deckrun.cells())
    title, *body = deck.read_text().splitlines(keepends=True)
    text = title + ".include header.spice\n.include cells.spice\n" + "".join(body)
    try:
        log = deckrun.run(text, run_dir)
        status = 0
    except deckrun.SimulationError as error:
        log = (run_dir / "deck.log").read_text()
        print(error, file=sys.stderr)
        status = 1
    sys.stdout.write(log)
    return status


if __name__ == "__main__":
    sys.exit(main())
