import argparse
import concurrent.futures
import csv
import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

TABLE = ROOT / "model" / "pn_table.csv"
PACKAGE = ROOT / "rtl" / "pn_coef_pkg.sv"
COLUMNS = ("corner", "band", "vb", "it", "amp", "pn_dbc_hz")

# SWEEP
# Band 7 at typ and the band that holds 16 GHz at slow and fast at two tail codes, for the tail
# coefficient and the pushing, and the end bands at typ at the reset tail code. The base-bias codes
# are closer at the top, where the collector-base junction nears forward bias and the optimum lies.
CORNERS = ("typ", "slow", "fast")
SWEEP = (("typ", (0, 7, 15)), ("slow", (3,)), ("fast", (12,)))
VB_CODES = (0, 5, 9, 12, 15)
IT_CODES = (8, 12)
NARROW = {("typ", 0): (8,), ("typ", 15): (8,)}  # tail codes of the bands swept at one code only
CONTROL = 0.9                           # middle of the window, where the band search leaves vc
# A lighter ISF run than the jitter estimate's, so that the sweep fits in an hour on three processes.
SWEEP_RUN = dict(kicks=12, spacing=9, steps=noise.JITTER_STEPS, bias_points=32)
SMALL_SWEEP = ((("typ", (7,)),), VB_CODES, IT_CODES)

# RESET TARGET
RESET_IT = 8                            # tail code after reset
TARGET_MARGIN = 1.0                     # least margin in dB, or twice the fit's rms error when that is larger

# FIXED POINT
FRACTION = 128                          # 1/128 dB a unit
WORD = 16
ACCUMULATOR = 20
CODE_LIMITS = {"amp": 31, "it": 15, "band": 15, "vb": 15}

# PEAK DETECTOR
# Filtered detector output (pb - db) against the differential peak at the pins, and the comparator's
# decisions, from the pkdet_typ bench run at each corner. The bench's code sequence follows the binary
# search at typ, so at slow and fast only the two smaller amplitudes are bracketed (the highest code
# with cmp = 1 and the next one with cmp = 0). The thresholds of a corner are the line through its
# bracketed decisions, each taken at its code plus a half.
DETECTOR = {
    "typ": dict(volts=(0.0, 0.293, 0.586, 0.976, 1.367), output=(0.0, 24.8e-3, 92.5e-3, 200.0e-3, 315.1e-3),
                decisions=((3, 24.8e-3), (9, 92.5e-3), (19, 200.0e-3), (29, 315.1e-3))),
    "slow": dict(volts=(0.0, 0.2934, 0.5867, 0.9777, 1.3688),
                 output=(0.0, 18.15e-3, 79.22e-3, 182.18e-3, 293.77e-3),
                 decisions=((3, 18.15e-3), (9, 79.22e-3))),
    "fast": dict(volts=(0.0, 0.2924, 0.5848, 0.9746, 1.3644),
                 output=(0.0, 29.02e-3, 100.11e-3, 209.93e-3, 326.54e-3),
                 decisions=((3, 29.02e-3), (8, 100.11e-3))),
}


class FitError(ValueError):
    """A sweep, table or fit that cannot be used."""


# AMPLITUDE CODE

def detector(corner):
    if corner not in DETECTOR:
        raise FitError(f"no peak-detector curve at corner {corner}")
    return DETECTOR[corner]


def threshold_line(corner="typ"):
    """Threshold of code c as offset + step c, by least squares through the corner's decision midpoints."""
    decisions = detector(corner)["decisions"]
    if len(decisions) < 2:
        raise FitError(f"{corner}: fewer than two bracketed decisions of the peak detector")
    midpoints = np.array([code for code, _ in decisions], dtype=float) + 0.5
    step, offset = np.polyfit(midpoints, [level for _, level in decisions], 1)
    if not step > 0:
        raise FitError(f"{corner}: the detector's thresholds do not rise with the code")
    return float(offset), float(step)


def detector_output(amplitude, corner="typ"):
    if not math.isfinite(amplitude) or amplitude < 0:
        raise FitError(f"tank amplitude {amplitude} is not a peak value")
    curve = detector(corner)
    volts, output = curve["volts"], curve["output"]
    if amplitude <= volts[-1]:
        return float(np.interp(amplitude, volts, output))
    slope = (output[-1] - output[-2]) / (volts[-1] - volts[-2])
    return output[-1] + slope * (amplitude - volts[-1])


def amplitude_code(amplitude, corner="typ"):
    """Code that the 5-step search of the threshold returns: the highest code whose threshold lies below."""
    offset, step = threshold_line(corner)
    level = detector_output(amplitude, corner)
    code = math.floor((level - offset) / step)
    return int(min(max(code, 0), CODE_LIMITS["amp"]))


# LEAST SQUARES AND FIXED POINT

def design_matrix(rows):
    return np.array([[1.0, row["amp"], row["it"], row["band"], row["vb"]] for row in rows])


def least_squares(rows):
    """Coefficients C0..C4 in dB and dB a code, and the rms error in dB, of PN = C0 + C1 amp + C2 it + C3 band + C4 vb.

    A code that does not vary over the rows gets no coefficient (zero), and C0 takes its mean.
    """
    if len(rows) < 2:
        raise FitError("fewer than two rows to fit")
    matrix = design_matrix(rows)
    target = np.array([row["pn_dbc_hz"] for row in rows], dtype=float)
    if not np.all(np.isfinite(target)):
        raise FitError("a phase noise in the table is not finite")
    varied = [0] + [column for column in range(1, 5) if np.ptp(matrix[:, column]) > 0]
    if len(rows) < len(varied):
        raise FitError(f"{len(rows)} rows cannot fit {len(varied)} coefficients")
    solution = np.linalg.lstsq(matrix[:, varied], target, rcond=None)[0]
    coefficients = np.zeros(5)
    coefficients[varied] = solution
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def saturate(value, bits):
    high = (1 << (bits - 1)) - 1
    return int(min(max(value, -high - 1), high))


def to_fixed(value):
    """dB (or dB a code) to 1/128 dB, rounded half away from zero and saturated to the 16-bit word."""
    if not math.isfinite(value):
        raise FitError(f"coefficient {value} is not finite")
    scaled = abs(value) * FRACTION
    rounded = math.floor(scaled + 0.5)
    return saturate(rounded if value >= 0 else -rounded, WORD)


def predict_fixed(coefficients, amp, it, band, vb):
    """Integer prediction in 1/128 dB: the exact sum, which must fit the accumulator, saturated to 16 bits."""
    codes = dict(amp=amp, it=it, band=band, vb=vb)
    for name, value in codes.items():
        if not 0 <= value <= CODE_LIMITS[name] or int(value) != value:
            raise FitError(f"{name} code {value} is out of range")
    total = coefficients[0] + coefficients[1] * amp + coefficients[2] * it + coefficients[3] * band \
        + coefficients[4] * vb
    if saturate(total, ACCUMULATOR) != total:
        raise FitError(f"the sum {total} overflows the {ACCUMULATOR}-bit accumulator")
    return saturate(total, WORD)


def accumulator_fits(coefficients):
    """True when every code combination keeps the sum inside the accumulator."""
    low = high = coefficients[0]
    for coefficient, name in zip(coefficients[1:], ("amp", "it", "band", "vb")):
        ends = (0, coefficient * CODE_LIMITS[name])
        low += min(ends)
        high += max(ends)
    return saturate(low, ACCUMULATOR) == low and saturate(high, ACCUMULATOR) == high


# FILES

def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no table {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise FitError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            try:
                row = dict(corner=raw["corner"], band=int(raw["band"]), vb=int(raw["vb"]), it=int(raw["it"]),
                           amp=int(raw["amp"]), pn_dbc_hz=float(raw["pn_dbc_hz"]))
            except (TypeError, ValueError):
                raise FitError(f"{path}: line {number} is not a row of integers and a number") from None
            if not math.isfinite(row["pn_dbc_hz"]):
                raise FitError(f"{path}: line {number} has no finite phase noise")
            rows.append(row)
    if not rows:
        raise FitError(f"{path}: no rows")
    return rows


def write_table(rows, path=TABLE):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in sorted(rows, key=lambda r: (CORNERS.index(r["corner"]) if r["corner"] in CORNERS else 9,
                                               r["band"], r["it"], r["vb"])):
            writer.writerow([row["corner"], row["band"], row["vb"], row["it"], row["amp"],
                             f"{row['pn_dbc_hz']:.2f}"])


def amp_between(rows, corner, band, it, vb):
    """Amplitude code at any vb, linear between the simulated codes of one column and held beyond them."""
    column = {row["vb"]: row["amp"] for row in rows
              if row["corner"] == corner and row["band"] == band and row["it"] == it}
    if not column:
        raise FitError(f"no rows at {corner}, band {band}, it {it}")
    codes = sorted(column)
    return int(round(float(np.interp(vb, codes, [column[code] for code in codes]))))


def reset_target(fixed, rows, margin):
    """Reset target in 1/128 dB: the worst corner's lowest prediction at the reset tail code, plus margin.

    Each corner is judged at the bands of its rows, with the amplitude codes between the simulated
    base-bias codes taken as the logic's plant takes them.
    """
    best = {}
    for corner in sorted({row["corner"] for row in rows}):
        bands = sorted({row["band"] for row in rows if row["corner"] == corner and row["it"] == RESET_IT})
        if not bands:
            raise FitError(f"{corner}: no rows at the reset tail code {RESET_IT}")
        best[corner] = min(predict_fixed(fixed, amp_between(rows, corner, band, RESET_IT, vb), RESET_IT, band, vb)
                           for band in bands for vb in range(CODE_LIMITS["vb"] + 1))
    worst = max(best.values())
    return saturate(worst + math.ceil(margin * FRACTION), WORD), best


def package_text(fixed, rms, fixed_rms, rows, sweep, target=None, margin=None):
    lines = [
        "// Phase-noise predictor coefficients, generated by model/fit.py with model/pn_table.csv.",
        f"// Fitted to {len(rows)} rows ({sweep}), rms error {rms:.2f} dB, {fixed_rms:.2f} dB in fixed point.",
        "// Units of 1/128 dB (dBc/Hz at 1 MHz) and 1/128 dB a code step.",
        "package pn_coef_pkg;",
    ]
    for index, value in enumerate(fixed):
        sign = "-" if value < 0 else ""
        lines.append(f"  localparam logic signed [15:0] PN_COEF{index} = {sign}16'sd{abs(value)};")
    if target is not None:
        sign = "-" if target < 0 else ""
        lines.append(f"  // reset target: the worst corner's lowest prediction at it = {RESET_IT}, plus {margin:.2f} dB")
        lines.append(f"  localparam logic signed [15:0] PN_TARGET_FIT = {sign}16'sd{abs(target)};")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


# SWEEP

def snapshot_cells(folder):
    """Copy the leaf blocks, so that every point of a sweep runs the same circuits."""
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import deckrun
    copies = folder / "spice"
    copies.mkdir(parents=True, exist_ok=True)
    for name in deckrun.LEAVES:
        shutil.copy(ROOT / "spice" / f"{name}.sp", copies / f"{name}.sp")
    (folder / "cells.spice").write_text("".join(f".include {copies / name}.sp\n" for name in deckrun.LEAVES))
    return folder / "cells.spice"


def resume_runs(bench):
    """Let a bench read the log of a run already made with the same deck instead of running it again.

    A sweep that stopped part way is started again on its folder, and its finished decks are not run
    twice. A log counts when it ends with the analysis time and the deck on disk is the one asked for.
    """
    run = bench.run_one

    def run_one(deck, name):
        folder = bench.folder / name
        log = folder / f"{name}.log"
        if (folder / f"{name}.sp").is_file() and log.is_file() and (folder / f"{name}.sp").read_text() == deck:
            text = log.read_text(errors="replace")
            if "Total analysis time" in text and not any(line.lower().startswith(("error", "fatal"))
                                                         for line in text.splitlines()):
                return text
        return run(deck, name)

    bench.run_one = run_one
    return bench


def run_point(folder, cells, corner, band, vb, it):
    benches = str(ROOT / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import deckrun
    table = deckrun.corner_table()[corner]
    point = folder / corner / f"b{band}_vb{vb}_it{it}"
    point.mkdir(parents=True, exist_ok=True)
    header = point / "header.spice"
    header.write_text(deckrun.header(table))
    bench = resume_runs(noise.vco_bench(point, header, cells, corner, table["vdd"], table["params"]["vddl"], vb, it))
    result = noise.vco_noise(bench, band, CONTROL, "vco", vb_code=vb, it_code=it, **SWEEP_RUN)
    bias = noise.bias_point(bench, result.tail_volts, "bias")
    push_well, seconds = noise.well_pushing(bench, band, CONTROL, result.frequency, "push_well")
    return dict(corner=corner, band=band, vb=vb, it=it,
                amp=amplitude_code(result.amplitude, corner) if corner in DETECTOR else None,
                white_dbc_hz=result.dbc_hz(), frequency=result.frequency, amplitude=result.amplitude,
                push_well=push_well, seconds=result.seconds + seconds + bias.pop("seconds"), **bias)


def add_bias_noise(rows, offset=noise.OFFSET):
    """Add the bias pins' low-frequency noise to every row's white phase noise, as pn_dbc_hz.

    The pushing is local, because near the LiT limit the frequency bends with vbase: the slope against
    vbase comes from the row's own column of base-bias codes (central differences inside, one-sided at
    the ends), and the slope against the tail current from the other tail code at the same band and
    code, or, where there is none, the mean of the corner's bands at the nearest code that has both. The
    well reference's pushing is measured at every row.
    """
    columns = {}
    for row in rows:
        columns.setdefault((row["corner"], row["band"], row["it"]), []).append(row)
    for key, members in columns.items():
        members.sort(key=lambda row: row["vb"])
        if len(members) < 2:
            raise FitError(f"{key}: one base-bias code cannot give a pushing")
        volts = np.array([row["vbase_volts"] for row in members])
        if np.any(np.diff(volts) <= 0):
            raise FitError(f"{key}: vbase does not rise with the code")
        slopes = np.gradient(np.array([row["frequency"] for row in members]), volts)
        for row, slope in zip(members, slopes):
            row["push_vbase"] = float(slope)

    pairs = {}
    for row in rows:
        pairs.setdefault((row["corner"], row["band"], row["vb"]), []).append(row)
    tails = {}
    for (corner, band, vb), members in pairs.items():
        if len(members) == 2:
            low, high = sorted(members, key=lambda row: row["tail_amps"])
            if not high["tail_amps"] > low["tail_amps"]:
                raise FitError(f"{corner} band {band} vb {vb}: the tail codes give one current")
            slope = (high["frequency"] - low["frequency"]) / (high["tail_amps"] - low["tail_amps"])
            tails.setdefault((corner, vb), []).append(slope)
            for row in members:
                row["push_tail"] = float(slope)
        elif len(members) > 2:
            raise FitError(f"{corner} band {band} vb {vb}: more than two tail codes")
    for row in rows:
        if "push_tail" not in row:
            codes = [vb for corner, vb in tails if corner == row["corner"]]
            if not codes:
                raise FitError(f"{row['corner']}: no band and code with two tail codes for the pushing")
            nearest = min(codes, key=lambda vb: (abs(vb - row["vb"]), vb))
            row["push_tail"] = float(np.mean(tails[(row["corner"], nearest)]))

    for row in rows:
        frequency_noise = row["push_vbase"] ** 2 * row["vbase_density"] + row["push_tail"] ** 2 * row["tail_density"] \
            + row["push_well"] ** 2 * row["well_density"]
        bias = frequency_noise / offset ** 2 / 2
        row.update(bias_dbc_hz=float(10 * math.log10(bias)),
                   pn_dbc_hz=float(10 * math.log10(10 ** (row["white_dbc_hz"] / 10) + bias)))
    return rows


def sweep_text(groups, vb_codes, it_codes):
    places = "; ".join(f"{corner} band {'/'.join(map(str, bands))}" for corner, bands in groups)
    return (f"{places}; vb {'/'.join(map(str, vb_codes))}, it {'/'.join(map(str, it_codes))}, "
            f"vc {CONTROL} V")


def sweep(folder, groups, vb_codes, it_codes, workers):
    cells = snapshot_cells(folder)
    points = [(corner, band, vb, it) for corner, bands in groups for band in bands
              for it in NARROW.get((corner, band), it_codes) for vb in vb_codes]
    rows = []
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_point, folder, cells, *point): point for point in points}
        for job in concurrent.futures.as_completed(jobs):
            point = jobs[job]
            try:
                row = job.result()
            except Exception as error:  # noqa: BLE001 - every failed point is listed, then the sweep fails
                failed.append((point, error))
                print(f"# point {point} failed: {error}", flush=True)
                continue
            rows.append(row)
            print(f"# {row['corner']} band {row['band']} vb {row['vb']} it {row['it']}: "
                  f"{row['frequency'] / 1e9:.3f} GHz, {row['amplitude']:.3f} V, amp {row['amp']}, "
                  f"white {row['white_dbc_hz']:.2f} dBc/Hz, {row['seconds']:.0f} s", flush=True)
    if failed:
        raise FitError(f"{len(failed)} of {len(points)} sweep points failed, first {failed[0]}")
    add_bias_noise(rows)
    write_points(rows, folder / "points.csv")
    missing = sorted({row["corner"] for row in rows if row["amp"] is None})
    if missing:
        raise FitError(f"no peak-detector curve at {missing}; the points are in {folder / 'points.csv'}, "
                       "fit them with --points once the curves are in DETECTOR")
    return rows


BIAS_COLUMNS = ("frequency", "vbase_volts", "tail_amps", "push_well", "vbase_density", "tail_density",
                "well_density")


def read_points(path):
    """Rows of a sweep's points.csv, with the amplitude code taken again from the corner's detector curve
    and, where the file holds the bias columns, the bias part computed again."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no points file {path}")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        fields = set(reader.fieldnames or ())
        needed = set(COLUMNS) | {"amplitude", "white_dbc_hz"}
        if not needed <= fields:
            raise FitError(f"{path}: columns {reader.fieldnames} lack {sorted(needed - fields)}")
        bias = set(BIAS_COLUMNS) <= fields
        for number, raw in enumerate(reader, start=2):
            try:
                row = dict(corner=raw["corner"], band=int(raw["band"]), vb=int(raw["vb"]), it=int(raw["it"]),
                           amplitude=float(raw["amplitude"]), white_dbc_hz=float(raw["white_dbc_hz"]),
                           pn_dbc_hz=float(raw["pn_dbc_hz"]))
                if bias:
                    row.update({name: float(raw[name]) for name in BIAS_COLUMNS})
            except (TypeError, ValueError):
                raise FitError(f"{path}: line {number} is not a point") from None
            if not all(math.isfinite(value) for value in row.values() if isinstance(value, float)):
                raise FitError(f"{path}: line {number} has a value that is not finite")
            row["amp"] = amplitude_code(row["amplitude"], row["corner"])
            rows.append(row)
    if not rows:
        raise FitError(f"{path}: no points")
    return add_bias_noise(rows) if bias else rows


def optimum_codes(rows, fixed):
    """Lowest-noise base-bias code of every corner, band and tail code of a sweep.

    Returns {(corner, band, it): (table vb, white-part vb or None, predictor vb)}; the predictor is
    judged at every code, with the amplitude codes between the simulated ones as the logic's plant
    takes them.
    """
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["band"], row["it"]), []).append(row)
    found = {}
    for (corner, band, it), members in sorted(groups.items()):
        table = min(members, key=lambda row: (row["pn_dbc_hz"], row["vb"]))["vb"]
        white = (min(members, key=lambda row: (row["white_dbc_hz"], row["vb"]))["vb"]
                 if all("white_dbc_hz" in row for row in members) else None)
        predictions = [predict_fixed(fixed, amp_between(rows, corner, band, it, vb), it, band, vb)
                       for vb in range(CODE_LIMITS["vb"] + 1)]
        found[(corner, band, it)] = (table, white, predictions.index(min(predictions)))
    return found


def write_points(rows, path):
    extra = ("white_dbc_hz", "bias_dbc_hz", "frequency", "amplitude", "vbase_volts", "tail_amps", "push_vbase",
             "push_tail", "push_well", "vbase_density", "tail_density", "well_density", "seconds")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS + extra)
        for row in rows:
            writer.writerow(["" if row[name] is None else row[name] for name in COLUMNS + extra])


def fit_and_write(rows, sweep_text, table=TABLE, package=PACKAGE):
    """Write the table, then fit the table as written, so that the package follows from the committed table."""
    write_table(rows, table)
    rows = read_table(table)
    coefficients, rms = least_squares(rows)
    fixed = [to_fixed(value) for value in coefficients]
    if not accumulator_fits(fixed):
        raise FitError(f"coefficients {fixed} can overflow the accumulator")
    errors = [predict_fixed(fixed, row["amp"], row["it"], row["band"], row["vb"]) / FRACTION - row["pn_dbc_hz"]
              for row in rows]
    fixed_rms = float(np.sqrt(np.mean(np.square(errors))))
    margin = max(TARGET_MARGIN, 2 * fixed_rms)
    target, best = reset_target(fixed, rows, margin)
    Path(package).parent.mkdir(parents=True, exist_ok=True)
    Path(package).write_text(package_text(fixed, rms, fixed_rms, rows, sweep_text, target, margin))
    return coefficients, fixed, rms, fixed_rms, target, best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--small", action="store_true", help="typ, band 7 only, five vb codes at two it codes")
    parser.add_argument("--refit", action="store_true", help="fit the committed table again, no simulation")
    parser.add_argument("--points", help="fit a sweep's points.csv again with the detector curves, no simulation")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--dir", default=str(ROOT / "build/noise/fit"))
    args = parser.parse_args()

    started = time.time()
    spec = SMALL_SWEEP if args.small else (SWEEP, VB_CODES, IT_CODES)
    text = sweep_text(*spec)
    if args.refit:
        rows = read_table()
    elif args.points:
        rows = read_points(args.points)
    else:
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        rows = sweep(folder, *spec, workers=args.workers)
    coefficients, fixed, rms, fixed_rms, target, best = fit_and_write(rows, text)
    print(f"# phase-noise predictor, {noise.LABEL}")
    print(f"# sweep: {text}, {len(rows)} rows")
    for index, (value, word) in enumerate(zip(coefficients, fixed)):
        print(f"coef{index} = {value:.4f} dB, {word} in 1/128 dB")
    for (corner, band, it), (table, white, predicted) in optimum_codes(rows, fixed).items():
        print(f"# optimum at {corner}, band {band}, it {it}: vb {table} in the table"
              + ("" if white is None else f", vb {white} for the VCO's own white part")
              + f", vb {predicted} by the predictor")
    for corner, value in best.items():
        print(f"# {corner}: lowest prediction at it {RESET_IT} {value / FRACTION:.2f} dBc/Hz")
    print(f"reset_target_dbc_hz = {target / FRACTION:.2f}")
    print(f"fit_rms_db = {rms:.3f}")
    print(f"fit_rms_fixed_db = {fixed_rms:.3f}")
    print(f"fit_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    main()
