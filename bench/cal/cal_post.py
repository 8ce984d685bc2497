#!/usr/bin/env python3
"""Elapsed ring cycles in each calibration-counter window of the cal bench's d_cosim run.

Reads the ngspice wrdata file (columns: t clk t en, clk the counter's clock, t0) and prints, for each window (en above VDD/2), one line
`window K t_on_ns t_off_ns cycles`: the ring's cycles between en's rising and falling crossings of
VDD/2, from the interpolated rising crossings of the clock. Exits non-zero on a file it
cannot read or with no complete window.
"""
import sys
import numpy as np


def crossings(t, v, level, rising=True):
    a, b = v[:-1], v[1:]
    idx = np.where((a < level) & (b >= level))[0] if rising else np.where((a >= level) & (b < level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def main(argv):
    if len(argv) != 3:
        print("usage: cal_post.py FILE.dat VDD", file=sys.stderr)
        return 2
    d = np.loadtxt(argv[1])
    if d.ndim != 2 or d.shape[1] < 4:
        print("cal_post: expected columns t ck0 t en", file=sys.stderr)
        return 1
    lvl = 0.5 * float(argv[2])
    t, ck0, en = d[:, 0], d[:, 1], d[:, 3]
    p0 = crossings(t, ck0, lvl, True)
    on, off = crossings(t, en, lvl, True), crossings(t, en, lvl, False)
    k = 0
    for ton in on:
        later = off[off > ton]
        if len(later) == 0:
            break
        toff = later[0]
        # cycles = fractional index of toff minus that of ton on the p0 edge grid
        i0 = np.searchsorted(p0, ton) - 1
        i1 = np.searchsorted(p0, toff) - 1
        if i0 < 0 or i1 + 1 >= len(p0):
            continue
        x0 = i0 + (ton - p0[i0]) / (p0[i0 + 1] - p0[i0])
        x1 = i1 + (toff - p0[i1]) / (p0[i1 + 1] - p0[i1])
        print(f"window {k} {ton*1e9:.4f} {toff*1e9:.4f} {x1 - x0:.4f}")
        k += 1
    if k == 0:
        print("cal_post: no complete window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
