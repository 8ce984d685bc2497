#!/usr/bin/env python3
"""Acquisition of one swap stage against another, cycle by cycle (lock CSVs written by swap_post.py).

Both runs start from the same calibrated state and release on the same reference edge, so cycle k of one
is cycle k of the other. Prints, as `name = value`, over the cycles both runs hold (optionally only the
first --cycles): the largest difference in t_div - t_ref (ps) and in mid-cycle vctrl (mV), their values at
the last common cycle, and the number of common cycles. A swapped block that behaves as its model keeps
both differences small next to the acquisition's own excursion (peak_phase_error_ps, vctrl travel).
Usage: swap_compare.py A_lock.csv B_lock.csv [--cycles K]
"""
import argparse
import sys

import numpy as np


def load(path):
    d = np.genfromtxt(path, delimiter=',', names=True)
    if d.size < 2:
        sys.exit(f"swap_compare.py: error: {path}: fewer than two cycles")
    return d


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('a')
    ap.add_argument('b')
    ap.add_argument('--cycles', type=int, help="compare only the first K cycles")
    a = ap.parse_args(argv)
    da, db = load(a.a), load(a.b)
    k = min(len(da), len(db), a.cycles or 10**9)
    if abs(da['t_ref_ns'][k - 1] - db['t_ref_ns'][k - 1]) > 1e-3:
        sys.exit("swap_compare.py: error: the runs' reference edges differ (not the same release)")
    dphi = db['t_div_minus_t_ref_ps'][:k] - da['t_div_minus_t_ref_ps'][:k]
    dvc = 1e3 * (db['vctrl_v'][:k] - da['vctrl_v'][:k])
    for name, v in [('common_cycles', k), ('common_until_ns', da['t_ref_ns'][k - 1]),
                    ('max_abs_dphase_ps', np.nanmax(np.abs(dphi))), ('dphase_last_ps', dphi[-1]),
                    ('max_abs_dvctrl_mv', np.nanmax(np.abs(dvc))), ('dvctrl_last_mv', dvc[-1]),
                    ('a_phase_last_ps', da['t_div_minus_t_ref_ps'][k - 1]),
                    ('b_phase_last_ps', db['t_div_minus_t_ref_ps'][k - 1]),
                    ('a_peak_abs_phase_ps', np.nanmax(np.abs(da['t_div_minus_t_ref_ps'][:k]))),
                    ('a_vctrl_travel_mv', 1e3 * (da['vctrl_v'][k - 1] - da['vctrl_v'][0]))]:
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
