"""Ring bias points where the impulse-sensitivity kicks land (bench/model/model.tcl, section 5).

    python3 -m model.kick_bias SPEC.json

SPEC.json: {"ref": wrdata of v(ck0) without kicks, "kick": the same with kicks, "bias": wrdata of the run
without kicks of the five held nodes (n0 n90 n180 n270 ib), "times": kick start times (s), "centroid": s from
a kick's start to its charge's centre, "level": V of ck0's edges}.

Prints `BIAS<j> v_n0 v_n90 v_n180 v_n270 v_ib` a kick, the plain run's node voltages where kick j lands on its
cycle (noise.kick_landings), and `PHASES p_0 ... p_K-1`, the kicks' landing phases in cycles, for the model's
phase weights (model.run). The phases are printed to 17 digits so that they read back as the same numbers.
Exits 1 on a file or value that does not fit.
"""

import json
import sys

import numpy as np

from . import noise
from .loop import ModelError
from .run import read_columns

NODES = 5


def bias_points(t, values, times):
    """The values interpolated at each of the times, which must lie inside the record."""
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ModelError("bias points: a landing time lies outside the run")
    return np.array([[np.interp(x, t, values[:, k]) for k in range(values.shape[1])] for x in times])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.kick_bias SPEC.json", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding='utf-8') as fh:
            spec = json.load(fh)
        tr, vr = read_columns(spec['ref'])
        tk, vk = read_columns(spec['kick'])
        er = noise.rising_edges(tr, vr, spec['level'])
        ek = noise.rising_edges(tk, vk, spec['level'])
        times, phases = noise.kick_landings(er, ek, spec['times'], float(spec['centroid']))
        t, vals = read_columns(spec['bias'], NODES)
        for j, row in enumerate(bias_points(t, vals, times)):
            print(f"BIAS{j} " + " ".join(f"{v:.9g}" for v in row))
        print("PHASES " + " ".join(f"{v:.17g}" for v in phases))
    except (ModelError, OSError, KeyError, ValueError, TypeError) as err:
        print(f"model.kick_bias: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
