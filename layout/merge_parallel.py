#!/usr/bin/env python3
"""Magic's flat netlist of vco_core with each set of parallel MOS fingers written once with m.

Magic writes every finger of a multi-finger device as its own line: 96 tail fingers and 286 varactor
fingers, about ten times the PSP instances of the schematic, which made each transient of the loaded
VCO about ten times slower. Fingers with the same terminals (drain and source in either order), model
and geometry are one device with m = their count, and each carries the mean of their junction areas
and perimeters, so the total junction of every net is the one Magic extracted. Every other line
(capacitors, resistors, MIMs, the npn) is copied as it is. ngspice multiplies a kit MOS by m, so the
merged netlist simulates the same circuit, and it is what the configurations name as `extracted`.

    python3 layout/merge_parallel.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter: 0.665p, 0.41762m, 2u, 0."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def is_mos(tokens):
    return len(tokens) >= 6 and tokens[0][0] in "Xx" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", tokens[5]) is not None


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged; returns (lines, fingers read, devices written)."""
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        tokens = line.split()
        if not is_mos(tokens):
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model = tokens[:6]
        params = OrderedDict()
        for token in tokens[6:]:
            if "=" not in token:
                raise MergeError(f"{name}: parameter without a value: {token!r}")
            key, value = token.split("=", 1)
            params[key.lower()] = value
        if "m" in params:
            raise MergeError(f"{name}: already has m={params['m']}")
        missing = [key for key in AREAS + ("w", "l") if key not in params]
        if missing:
            raise MergeError(f"{name}: no {', '.join(missing)}")
        areas = {key: number(params.pop(key)) for key in AREAS}
        if source < drain:                      # one orientation for a symmetric device
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, drain, gate, source, bulk, tuple(params.items()))
        if key not in groups:
            groups[key] = {"name": name, "areas": {k: 0.0 for k in AREAS}, "count": 0}
            out.append(key)                     # placeholder, keeps Magic's order of first fingers
        group = groups[key]
        group["count"] += 1
        for k in AREAS:
            group["areas"][k] += areas[k]
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        model, drain, gate, source, bulk, params = item
        group = groups[item]
        count = group["count"]
        mean = {k: group["areas"][k] / count for k in AREAS}
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{k}={mean[k] * 1e12:.6g}p" if k in ("ad", "as") else f"{k}={mean[k] * 1e6:.6g}u"
                   for k in AREAS]
        fields += [f"{k}={v}" for k, v in params]
        if count > 1:
            fields.append(f"m={count}")
        written.append(" ".join(fields))
    return written, fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower() or any(line.startswith("+") for line in text.splitlines()):
        raise MergeError(f"{source}: not one flat subcircuit on single lines, as Magic writes it")
    lines, fingers, devices = merge(text.splitlines())
    header = f"* {source.name} with parallel MOS fingers merged by layout/merge_parallel.py (generated)"
    target.write_text(header + "\n" + "\n".join(lines) + "\n")
    print(f"{target}: {fingers} MOS fingers written as {devices} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MergeError, OSError) as error:
        sys.exit(f"merge_parallel: {error}")
