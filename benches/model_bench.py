#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import subprocess
import sys
import time
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cores  # noqa: E402
import deckrun  # noqa: E402
from loop_decks import F_REF, F_VCO, RATIO, V_START, Bench, cpu_minutes  # noqa: E402
from model import loop_fit, measure, noise  # noqa: E402
from model.loop import BANDS  # noqa: E402
from model_compare import TUNING_GRID, loop_blocks, loop_parameters, print_blocks  # noqa: E402

WINDOW_OFFSETS = [sign * size * 1e-12 for sign in (1, -1) for size in range(150, 451, 50)]


def search_tuning(bench):
    """Tuning points of the loaded VCO over the locking range, with the band nearest F_VCO at V_START.

    Three bands at V_START give the bank's step in 1/f^2, the nearest band is read over the whole
    grid, and every band that the varactor's reach may bring into 15.6 to 16.4 GHz is read at both
    ends of the window. One band beyond each end of the range is read at the end that proves it
    outside.
    """
    points = bench.tuning_points([(band, V_START) for band in (4, 8, 12)])

    def at_start():
        bands = sorted(band for band, vc in points if vc == V_START)
        return bands, [points[(band, V_START)] ** -2 for band in bands]

    bands, inverse = at_start()
    trend = np.polyfit(bands, inverse, 1)
    guess = int(np.clip(round((F_VCO ** -2 - trend[1]) / trend[0]), 0, BANDS - 1))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS and (band, V_START) not in points]
    points.update(bench.tuning_points([(band, V_START) for band in near]))
    bands, inverse = at_start()
    centre = min(bands, key=lambda band: abs(points[(band, V_START)] - F_VCO))
    points.update(bench.tuning_points([(centre, vc) for vc in TUNING_GRID if (centre, vc) not in points]))

    shape = {vc: points[(centre, vc)] ** -2 - points[(centre, V_START)] ** -2 for vc in TUNING_GRID}
    trend = np.polyfit(bands, inverse, 1)

    def predicted(band, vc):
        start = points[(band, V_START)] ** -2 if (band, V_START) in points else np.polyval(trend, band)
        return (start + shape[vc]) ** -0.5

    low, high = loop_fit.WINDOW_LOW, loop_fit.WINDOW_HIGH
    margin = 50e6
    candidates = [band for band in range(BANDS) if predicted(band, low) <= loop_fit.LOCK_HIGH + margin
                  and predicted(band, high) >= loop_fit.LOCK_LOW - margin]
    wanted = [(band, vc) for band in candidates for vc in (low, high) if (band, vc) not in points]
    points.update(bench.tuning_points(wanted))

    # GUARD BANDS
    # Frequency falls as the band rises, so the band below the range must start above 16.4 GHz at
    # 0.4 V and the band above it must end below 15.6 GHz at 1.4 V.
    while True:
        inside = [band for band in range(BANDS) if (band, low) in points and (band, high) in points
                  and points[(band, low)] <= loop_fit.LOCK_HIGH and points[(band, high)] >= loop_fit.LOCK_LOW]
        if not inside:
            raise measure.MeasureError("no band reaches 15.6 to 16.4 GHz")
        wanted = []
        below, above = min(inside) - 1, max(inside) + 1
        if below >= 0 and (below, low) not in points:
            wanted.append((below, low))
        if above < BANDS and (above, high) not in points:
            wanted.append((above, high))
        if not wanted:
            break
        points.update(bench.tuning_points(wanted))
        for band, vc in wanted:
            other = high if vc == low else low
            proven = (points[(band, low)] > loop_fit.LOCK_HIGH if vc == low
                      else points[(band, high)] < loop_fit.LOCK_LOW)
            if not proven and (band, other) not in points:
                points.update(bench.tuning_points([(band, other)]))
    return points, centre, sorted(inside)


def model_main(bench):
    clock = time.time()
    corner = bench.corner
    folder = bench.folder
    bench.bias_nodeset()

    # VCO TUNING OVER THE LOCKING RANGE
    points, centre, inside = search_tuning(bench)
    tuning, extrapolated = loop_fit.tuning_table(points, TUNING_GRID, centre)
    port = bench.port_fit(centre)
    print(f"# vco: loaded transistor VCO at {corner}, vc forced, 1.2 ns runs; {len(points)} points")
    print(f"model_vco_points = {len(points)}")
    print(f"model_band_nearest = {centre}")
    print(f"model_bands_in_range = {len(inside)}")
    print(f"# bands read over the window: {', '.join(str(band) for band in inside)}; "
          f"bands extrapolated along the code, for the band search only: "
          f"{', '.join(str(band) for band in extrapolated) or 'none'}")
    print(f"model_port_c_pf = {port[1] * 1e12:.3f}")
    print(f"model_port_r_ohm = {port[0]:.0f}")
    print(f"# cpu after the VCO runs: {cpu_minutes():.1f} min")

    # JITTER RUNS, ALONGSIDE THE BLOCK RUNS
    # The noise runs need only the lock point of the tuning, so they start here and the estimate is put
    # together once the pumps and filter are known.
    tuned = types.SimpleNamespace(ratio=RATIO, f_ref=F_REF, tuning=tuning, frequency=tuning.frequency,
                                  gain=tuning.gain)
    outer = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    jitter_job = outer.submit(noise.jitter_runs, bench.header, bench.netlist, folder / "noise", tuned,
                              workers=bench.workers)

    # PUMPS, PFD AND FILTER
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks_job = pool.submit(loop_blocks, bench, V_START)
        window = loop_fit.window_threshold(*zip(*bench.window_rows(WINDOW_OFFSETS)))
        blocks = blocks_job.result()
    parameters = loop_parameters(blocks, V_START, tuning, port, window=min(window))
    print_blocks(blocks, parameters)
    print(f"model_window_ps = {parameters.window * 1e12:.0f}")
    parameters.save(folder / "loop_parameters.json")
    print(f"# cpu after the block runs: {cpu_minutes():.1f} min")

    # BANDWIDTH AND PEAKING OVER THE LOCKING RANGE
    span = loop_fit.locking_range(tuning, inside)
    rows = loop_fit.loop_over_range(parameters, span, blocks["currents"])
    gains = [point.kv for point in span]
    narrow, wide, peak = loop_fit.extremes(rows)
    print(f"# closed form over the locking range: {len(span)} points of band and vc (25 mV steps), "
          "port included, sampling left out")
    print(f"model_range_points = {len(span)}")
    print(f"model_kv_min_mhz_per_v = {min(gains) / 1e6:.0f}")
    print(f"model_kv_max_mhz_per_v = {max(gains) / 1e6:.0f}")
    for label, (point, bandwidth, _) in (("narrowest", narrow), ("widest", wide)):
        print(f"# {label}: band {point.band}, vc {point.vc:.3f} V, K_v {point.kv / 1e6:.0f} MHz/V")
        print(f"bw_mhz = {bandwidth / 1e6:.2f}")
    point = peak[0]
    print(f"# most peaking: band {point.band}, vc {point.vc:.3f} V, K_v {point.kv / 1e6:.0f} MHz/V")
    print(f"peaking_db = {peak[2]:.2f}")
    failures = []

    # JITTER
    try:
        estimate = noise.assemble_runs(jitter_job.result(), parameters)
    except Exception as error:
        print(f"# jitter: the noise estimate failed: {error}")
        failures.append("jitter")
    else:
        print(f"# jitter: {noise.LABEL}")
        for name, value in sorted(estimate.shares_ps.items(), key=lambda item: -item[1]):
            print(f"# jitter share {name}: {value:.3f} ps")
        print(f"jitter_ps = {estimate.total_ps:.3f}")
        print(f"jitter_bias_ps = {estimate.shares_ps['bias']:.3f}")
    outer.shutdown()
    print(f"# cpu after the jitter estimate: {cpu_minutes():.1f} min")

    # COLD START
    script = deckrun.ROOT / "tb/cold_start.py"
    if not script.is_file():
        print("# cold start: not printed, the logic's cold-start bench is not there")
    else:
        result = subprocess.run([sys.executable, str(script), "--parameters", str(folder / "loop_parameters.json"),
                                 "--corner", corner, "--work", str(folder / "cold_start")],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "cold_start.log").write_text(result.stdout)
        lines = [line for line in result.stdout.splitlines() if line.startswith(("cold_start_us =", "# "))]
        if result.returncode != 0 and "did not reach lock" in result.stdout:
            # a run that ended without lock has no time to print, so the row stays unmet
            print(f"# cold start: no lock within the logic bench's limit, see {folder / 'cold_start'}")
        elif result.returncode != 0 or not any(line.startswith("cold_start_us =") for line in lines):
            print(f"# cold start: failed (exit {result.returncode}), see {folder / 'cold_start.log'}")
            failures.append("cold start")
        else:
            print("# cold start: logic RTL against the model fitted above")
            for line in lines:
                print(line)

    print(deckrun.cost_lines(clock))
    if failures:
        sys.exit(f"model: {' and '.join(failures)} failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set; run through signoff or make")
    # one of the long benches, which take spare cores first
    cores.PRIORITY = 0
    bench = Bench(Path(os.environ["SIGNOFF_DIR"]) / "model", os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_VDDL"]), args.workers)
    model_main(bench)


if __name__ == "__main__":
    main()
