#!/usr/bin/env python3
"""Writes the synthetic edge lists of the ten-cycle checks, a working pump and a stuck up current.

Each file holds rows of signal, time (s) and value: ref, fb and tank rising edges with value 1, and
vi samples with their voltage. The VCO runs at 16 GHz plus K_v times the offset of vc, fb is every
32nd tank edge, and half a period after each ref edge the pump moves vc and vi by its answer to that
cycle's error.
"""
import math
from pathlib import Path

import numpy as np

F_REF, RATIO, KV = 500e6, 32, 560e6
F_VCO = RATIO * F_REF
HERE = Path(__file__).resolve().parent


def run(aim, pump, cycles=11):
    period = 1 / F_REF
    first_fb = 1.6e-9
    refs = first_fb - aim + period * np.arange(cycles + 1)
    time = 0.2e-9
    phase = RATIO - (first_fb - time) * F_VCO
    offset, vi = 0.0, 1.03
    tank, fb, samples = [], [], [(time, vi)]
    for ref in refs:
        end = ref + period / 2
        frequency = F_VCO + KV * offset
        for n in range(math.ceil(phase), math.floor(phase + frequency * (end - time)) + 1):
            moment = time + (n - phase) / frequency
            tank.append(moment)
            if n % RATIO == 0:
                fb.append(moment)
        phase += frequency * (end - time)
        time = end
        error = min(fb, key=lambda edge: abs(edge - ref)) - ref
        into_vc, into_vi = pump(error)
        samples.append((time, vi))
        offset += into_vc
        vi += into_vi
        samples.append((time + 1e-13, vi))
    return refs, fb, tank, samples


def write(path, edges):
    refs, fb, tank, samples = edges
    lines = ["# written by tests/cases/lock_edges.py", "signal,time_s,value"]
    lines += [f"ref,{t:.9e},1" for t in refs]
    lines += [f"fb,{t:.9e},1" for t in fb]
    lines += [f"tank,{t:.9e},1" for t in tank]
    lines += [f"vi,{t:.9e},{v:.6f}" for t, v in samples]
    path.write_text("\n".join(lines) + "\n")


def working(error):
    """0.3 mV on vc and 0.05 mV on vi for every ps of error, up when fb is late."""
    return 0.3e-3 * error / 1e-12, 0.05e-3 * error / 1e-12


def stuck(error):
    """An up current that never stops: vc climbs 30 mV and vi 5 mV a cycle whatever the error."""
    return 30e-3, 5e-3


def main():
    for aim, tag in ((40e-12, "early"), (-40e-12, "late")):
        write(HERE / f"lock_edges_working_{tag}.csv", run(aim, working))
        write(HERE / f"lock_edges_stuck_pump_{tag}.csv", run(aim, stuck))


if __name__ == "__main__":
    main()
