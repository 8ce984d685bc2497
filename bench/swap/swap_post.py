#!/usr/bin/env python3
"""Figures of one swap-stage run (bench/swap/swap.tcl) from its wrdata file (columns ref, fdiv, vctrl, vcp).

Edges and lock phase by the project's measurement module (bench/measure.py: crossings at VDD/2 by linear
interpolation, lock_phase, nearest_offsets); printed as `name = value`:
  locked                1 when |t_div - t_ref| <= 20 ps for good over at least the last 50 cycles
  lock_phase_ps         largest |t_div - t_ref| over the last 50 reference cycles (measure.lock_phase)
  static_phase_ps       mean t_div - t_ref over those cycles (positive: the divider lags)
  lock_time_ns          release to the reference edge after which |t_div - t_ref| <= 20 ps for good
  first_phase_error_ps  t_div - t_ref at the first reference edge that has a divider edge near it
  peak_phase_error_ps   largest |t_div - t_ref| after release (edges within half a reference period)
  --lock-csv            per cycle: t_div - t_ref and mid-cycle vctrl (for swap_compare.py)
  vctrl_final_v         mean mid-cycle vctrl over the last 50 reference cycles
  vctrl_expected_v      V_M + (N*f_ref - f(V_M))/Kvco: the behavioural oscillator's own law
  vctrl_ripple_mv       peak-to-peak vctrl over the last 50 reference cycles
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import measure  # noqa: E402  (bench/measure.py)

NAMES = ['ref', 'fdiv', 'vctrl', 'vcp']
WITHIN = 20e-12          # lock window, s
LAST = 50                # reference cycles of the lock-phase window


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('file')
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--release', type=float, required=True, help="release time, s")
    ap.add_argument('--kvco', type=float, required=True, help="Hz/V")
    ap.add_argument('--f-vm', type=float, required=True, help="f(V_M), Hz")
    ap.add_argument('--n', type=int, required=True)
    ap.add_argument('--lock-csv', help="per reference cycle after release: t_div - t_ref and mid-cycle vctrl")
    a = ap.parse_args(argv)

    d = measure.read_wrdata(a.file, NAMES)
    t = d['t']
    lvl = a.vdd / 2
    er, ed = measure.edges_after(t, d['ref'], d['fdiv'], lvl, a.release)
    if len(er) < LAST + 2:
        raise measure.MeasureError(f"{len(er)} reference edges after release; {LAST + 2} needed")
    tref = float(np.median(np.diff(er)))

    try:
        lock_phase = measure.lock_phase(er, ed, LAST)
    except measure.MeasureError:                          # a cycle slip inside the window: not locked
        lock_phase = float('nan')
    off = measure.nearest_offsets(er, ed)                 # NaN where a cycle slip leaves no near edge
    seen = np.nonzero(~np.isnan(off))[0]
    if len(seen) == 0:
        raise measure.MeasureError("no divider edge near any reference edge after release")
    bad = np.nonzero(~(np.abs(off) <= WITHIN))[0]
    k_lock = bad[-1] + 1 if len(bad) else 0
    # locked: within WITHIN for good, and for at least the last LAST cycles; otherwise a finding, not an error
    locked = k_lock <= len(off) - LAST
    lock_time = er[k_lock] - a.release if locked else float('nan')
    if a.lock_csv:
        vck = np.interp(er + tref / 2, t, d['vctrl'])
        with open(a.lock_csv, 'w') as fh:
            fh.write("k,t_ref_ns,t_div_minus_t_ref_ps,vctrl_v\n")
            for k in range(len(off)):
                fh.write(f"{k},{(er[k] - a.release) * 1e9:.4f},{off[k] * 1e12:.4f},{vck[k]:.6f}\n")

    last = er[-LAST - 1:-1]
    vc = np.interp(last + tref / 2, t, d['vctrl'])
    win = (t >= last[0]) & (t <= last[-1] + tref)
    vm = a.vdd / 2
    figs = [
        ('locked', float(locked)),
        ('lock_phase_ps', lock_phase * 1e12),
        ('static_phase_ps', np.nanmean(off[-LAST:]) * 1e12),
        ('lock_time_ns', lock_time * 1e9),
        ('first_phase_error_ps', off[seen[0]] * 1e12),
        ('peak_phase_error_ps', np.nanmax(np.abs(off)) * 1e12),
        ('cycles_without_near_edge', float(np.count_nonzero(np.isnan(off[seen[0]:])))),
        ('vctrl_final_v', vc.mean()),
        ('vctrl_expected_v', vm + (a.n / tref - a.f_vm) / a.kvco),
        ('vctrl_ripple_mv', 1e3 * np.ptp(d['vctrl'][win])),
        ('vcp_final_v', np.interp(last + tref / 2, t, d['vcp']).mean()),
    ]
    for name, v in figs:
        print(f"{name} = {v:.4f}")
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"swap_post.py: error: {err}", file=sys.stderr)
        sys.exit(2)
