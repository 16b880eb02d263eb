#!/usr/bin/env python3
"""Plots for the datasheet: typical tuning curves and the lock transient, from saved runs."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import measure  # noqa: E402
from loop_decks import T_REF, loop_edges  # noqa: E402

LOCK_RUN = ROOT / "build/signoff/goulitclock.sim.lock/spec/lock/typ/lock"
WHOLE_RUN = ROOT / "build/whole/typ/lock"


def tuning(source, target):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        sys.exit(f"plots: {source} is empty")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vc"]), float(row["hz"])) for row in rows if int(row["band"]) == band)
        volts, hertz = zip(*points)
        axes.plot(volts, np.array(hertz) / 1e9, marker=".", linewidth=1, label=f"{band}")
    axes.axhspan(15.6, 16.4, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title("Tuning curves at typ, make tuning (schematic)")
    axes.legend(title="band", fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(target)


def phase_trace(wave, vddl=1.2):
    ref, fb = loop_edges(wave, vddl)
    errors = measure.phase_errors(ref, fb, T_REF)
    return ref[:errors.size], errors


def lock(folder, whole, target):
    wave = measure.read_wrdata(folder / "aid_settle/settle.dat")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    times, errors = phase_trace(wave)
    top.plot(times * 1e9, errors * 1e12, linewidth=1, label="settling run, behavioural VCO and dividers")
    if whole is not None:
        whole_wave = measure.read_wrdata(whole / "pll_whole/pll.dat")
        whole_times, whole_errors = phase_trace(whole_wave)
        # the whole run's reference starts at another time, so both are drawn from their first edge
        top.plot((whole_times - whole_times[0] + times[0]) * 1e9, whole_errors * 1e12, linewidth=1,
                 label="make lock-whole, every block as transistors")
        top.legend(fontsize=7)
    top.axhline(0, color="0.6", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Lock at typ from vpre and a 100 ps phase error (schematic)", fontsize=10)
    step = max(1, wave["time"].size // 20000)
    bottom.plot(wave["time"][::step] * 1e9, wave["v(vc)"][::step], linewidth=0.5, label="vc, settling run")
    bottom.plot(wave["time"][::step] * 1e9, wave["v(vi)"][::step], linewidth=1, label="vi, settling run")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def read_columns(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        sys.exit(f"plots: {path} is empty")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def model_settle(folder, name, title, heading, target):
    data = read_columns(folder / f"model_{name}.csv")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(data["cycle"] * T_REF * 1e9, data[f"{name}_ps"], linewidth=1, label=title)
    axes.plot(data["cycle"] * T_REF * 1e9, data["model_ps"], linestyle="--", linewidth=1,
              label="model, same start")
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xlabel("time after the first reference edge (ns)")
    axes.set_ylabel("fb - ref (ps)")
    axes.set_title(heading, fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tuning", default=str(ROOT / "build/tuning/typ/tuning.csv"), help="a make tuning table, or 'none'")
    parser.add_argument("--lock", default=str(LOCK_RUN))
    parser.add_argument("--whole", default=str(WHOLE_RUN), help="a make lock-whole run, or 'none'")
    args = parser.parse_args()
    out = ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    if args.tuning != "none":
        tuning(Path(args.tuning), out / "tuning_typ.png")
    lock(Path(args.lock), None if args.whole == "none" else Path(args.whole), out / "lock_typ.png")
    model_settle(Path(args.lock), "settle", "settling run from vpre, behavioural VCO and dividers",
                 "Frequency and phase step at typ", out / "lock_model_settle_typ.png")
    model_settle(Path(args.lock), "phase", "settling run from the lock voltage, behavioural VCO and dividers",
                 "Phase step at typ", out / "lock_model_phase_typ.png")
    if args.whole != "none" and (Path(args.whole) / "model_whole.csv").is_file():
        model_settle(Path(args.whole), "whole", "make lock-whole, every block as transistors",
                     "Frequency and phase step at typ", out / "lock_model_whole_typ.png")


if __name__ == "__main__":
    main()
