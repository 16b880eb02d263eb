#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deckrun  # noqa: E402
from model import noise  # noqa: E402
from model.loop import LoopParameters, Tuning  # noqa: E402

COLOURS = {"vco": "C0", "refbuf": "C1", "feedback": "C2", "pumps": "C3", "bias": "C4", "lanes": "C5",
           "divq": "C6", "div2": "C7", "tspc": "C8", "pfd": "C9"}


def tuning_from_csv(path):
    """Tuning table from `make tuning` (band, vc, hz rows)."""
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise noise.NoiseError(f"{path}: no tuning rows")
    volts = sorted({float(row["vc"]) for row in rows})
    hertz = np.full((16, len(volts)), np.nan)
    for row in rows:
        hertz[int(row["band"]), volts.index(float(row["vc"]))] = float(row["hz"])
    return Tuning(volts, hertz)


def measured_tuning(corner, folder, bands, workers):
    """A tuning table of a few bands at three control voltages, from the loaded transistor VCO."""
    from vco import VcoBench as Bench
    bench = Bench.outside_signoff(corner, folder / "tuning", workers)
    volts = [0.4, 0.9, 1.4]
    hertz = np.full((16, len(volts)), np.nan)
    for band in bands:
        points = bench.vco_frequency(band, volts)
        hertz[band] = [points[v] for v in volts]
    return Tuning(volts, hertz)


def run(corner, params, bands, workers):
    folder = deckrun.ROOT / "build/noise/jitter" / corner
    env = deckrun.signoff_environment(corner, folder)
    table = deckrun.ROOT / "build/tuning" / corner / "tuning.csv"
    if params:
        parameters = LoopParameters.load(params)
    elif bands:
        parameters = LoopParameters.planned(measured_tuning(corner, folder, bands, workers))
    elif table.is_file():
        parameters = LoopParameters.planned(tuning_from_csv(table))
    else:
        sys.exit(f"noise_plots: no {table}; run `make tuning CORNER={corner}`, or give --params or --bands")
    estimate = noise.estimate_jitter(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, parameters, workers)
    print(f"# random jitter at {corner}, {noise.LABEL}")
    print(f"jitter_ps = {estimate.total_ps:.4f}")
    for name, value in estimate.shares_ps.items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"vco_pn_1mhz_dbc_hz = {estimate.vco_dbc_hz:.2f}")
    print(f"ngspice_seconds = {estimate.ngspice_seconds:.0f}")
    print(f"cpu_minutes = {estimate.cpu_seconds / 60:.2f}")
    return folder / "jitter.json"


def draw(path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = json.loads(Path(path).read_text())
    freqs = np.array(data["freqs"])
    figure, axes = plt.subplots(figsize=(7, 6.5), layout="constrained")
    total = np.zeros_like(freqs)
    for name, density in data["spectra"].items():
        density = np.array(density)
        total += density
        label = f"{noise.SOURCES[name]} ({data['shares_ps'][name] * 1e3:.0f} fs)"
        axes.semilogx(freqs, noise.dbc(density), color=COLOURS.get(name), label=label)
    axes.semilogx(freqs, noise.dbc(total), color="k", linewidth=2,
                  label=f"total ({data['total_ps'] * 1e3:.0f} fs rms, 10 kHz to 100 MHz)")
    axes.set_xlabel("offset from the 16 GHz carrier (Hz)")
    axes.set_ylabel("L(f) at the VCO (dBc/Hz)")
    axes.set_title(f"Closed-loop phase noise by source at {data['corner']} (estimate, ISF and .noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_ylim(max(-200, math.floor(np.min(noise.dbc(total)) / 10) * 10 - 40), None)
    # legend below the axes
    figure.legend(fontsize=7, loc="outside lower center")
    figure.savefig(output, dpi=120)
    print(f"noise_plots: {output}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--params", help="LoopParameters JSON fitted at the corner (default: planned loop, "
                                         "tuning from `make tuning`)")
    parser.add_argument("--bands", type=lambda text: [int(x) for x in text.split(",")],
                        help="measure these bands at 0.4, 0.9 and 1.4 V for the tuning table")
    parser.add_argument("--run", action="store_true", help="run the estimate first (about 5 core-minutes)")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()

    result = deckrun.ROOT / "build/noise/jitter" / args.corner / "jitter.json"
    if args.run:
        result = run(args.corner, args.params, args.bands, args.workers)
    if not result.is_file():
        sys.exit(f"noise_plots: no {result}; give --run")
    draw(result, deckrun.ROOT / "doc/plots" / f"phase_noise_{args.corner}.png")


if __name__ == "__main__":
    main()
