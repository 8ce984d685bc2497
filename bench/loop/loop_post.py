#!/usr/bin/env python3
"""Diagnostics of one whole-loop run (bench/loop/loop.tcl), and the lock-transient plot.

Reads the run's wrdata file (columns: ref, fdiv, vctrl, ivdd) and prints, as `name = value`:
  locked_at_end      1 when the last reference edge's divider edge is within 20 ps
  lock_time_ns       (when locked) release to the last reference edge after which |t_div - t_ref| stays within 20 ps
  offset_mean_ps     mean t_div - t_ref over the last 50 reference cycles (the static phase offset)
  vctrl_lock_v       mean control voltage over the last 200 ns
  vctrl_from_vm_mv   its distance from V_M = VDD/2
With --png FILE it also draws the control voltage and the divider edge offset against time.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import measure  # noqa: E402

NAMES = ['ref', 'fdiv', 'vctrl', 'ivdd']
WITHIN = 20e-12          # the lock row's limit, s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('file')
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--release', type=float, required=True, help="release time, s")
    ap.add_argument('--stop', type=float, required=True, help="end of the run, s")
    ap.add_argument('--png')
    ap.add_argument('--title', default='')
    a = ap.parse_args(argv)

    d = measure.read_wrdata(a.file, NAMES)
    t = d['t']
    lvl = a.vdd / 2
    er = measure.crossings(t, d['ref'], lvl, 'rise')
    ed = measure.crossings(t, d['fdiv'], lvl, 'rise')
    er = er[er > a.release]
    off = measure.nearest_offsets(er, ed)
    t_off = er
    bad = np.nonzero(~(np.abs(off) <= WITHIN))[0]      # NaN (no edge near) counts as out
    locked = not (len(bad) and bad[-1] == len(off) - 1)
    w = t >= a.stop - 200e-9
    vc = float(np.trapezoid(d['vctrl'][w], t[w]) / (t[w][-1] - t[w][0]))
    print(f"locked_at_end = {int(locked)}")
    if locked:
        t_lock = t_off[bad[-1] + 1] if len(bad) else t_off[0]
        print(f"lock_time_ns = {(t_lock - a.release) * 1e9:.1f}")
    print(f"offset_mean_ps = {np.nanmean(off[-50:]) * 1e12:.2f}")
    print(f"vctrl_lock_v = {vc:.4f}")
    print(f"vctrl_from_vm_mv = {(vc - lvl) * 1e3:.1f}")

    if a.png:
        import matplotlib
        matplotlib.use('Agg')
        import matplotlib.pyplot as plt
        fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
        ax1.plot(t * 1e9, d['vctrl'], lw=0.8)
        ax1.axhline(lvl, color='grey', lw=0.5, ls='--')
        ax1.set_ylabel('vctrl (V)')
        ax1.set_title(a.title or 'Jarlo whole-loop lock')
        ax2.plot(t_off * 1e9, off * 1e12, '.', ms=2)
        ax2.axhline(WITHIN * 1e12, color='grey', lw=0.5, ls='--')
        ax2.axhline(-WITHIN * 1e12, color='grey', lw=0.5, ls='--')
        ax2.set_ylabel('t_div - t_ref (ps)')
        ax2.set_xlabel('time (ns)')
        ax2.set_ylim(max(-500, np.nanmin(off) * 1.1e12 - 5), min(500, np.nanmax(off) * 1.1e12 + 5))
        fig.tight_layout()
        fig.savefig(a.png)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"loop_post.py: error: {err}", file=sys.stderr)
        sys.exit(2)
