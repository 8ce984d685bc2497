#!/usr/bin/env python3
"""Diagnostics of one whole-loop run (bench/loop/loop.tcl), and the lock-transient plot.

Reads the run's wrdata file (columns: ref, fdiv, vctrl, ivdd) and prints, as `name = value`:
  locked_at_end      1 when the last reference edge's divider edge is within 20 ps
  lock_time_ns       release to the last reference edge (before the step, with --step-at) after which
                     |t_div - t_ref| stays within 20 ps; printed when the loop is locked there
  pre_step_max_ps    (with --step-at) largest |t_div - t_ref| over the 25 reference cycles before the step
  pre_step_locked    1 when that is within 20 ps: the step response is judged only then
  (with --step-at, the run's start as the model's y_m(k) takes it, row model_match:)
  vctrl_release_v    mean control voltage over the 2 ns before release (the tap's precharge)
  start_offset_ps    t_div - t_ref at the first reference edge after release (the divider's start phase)
  pre_step_cycles    reference edges from the first after release to the step
  offset_mean_ps     mean t_div - t_ref over the last 50 reference cycles (the static phase offset)
  vctrl_lock_v       mean control voltage over the last 200 ns
  vctrl_from_vm_mv   its distance from V_M = VDD/2
  (with --flags, the file's columns 5 and 6 being the logic's lock and lol:)
  lock_flag_ns       release to lock's first rise; lock_flag_seen 0 and neither figure when it never rose
  lol_flags          rises of lol after that
With --png FILE it also draws the control voltage and the divider edge offset against time.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import measure  # noqa: E402

NAMES = ['ref', 'fdiv', 'vctrl', 'ivdd']
FLAGS = ['lock', 'lol']
WITHIN = 20e-12          # the lock row's limit, s


def flag_figures(t, lock, lol, level, release):
    """(lock_ns, lol_rises): release to lock's first rise after release (s), and lol's rises after it.
    (None, None) when lock never rose."""
    if not np.isfinite(release) or release < t[0] or release > t[-1]:
        raise measure.MeasureError(f"release at {release!r} s lies outside the run")
    for name, v in (('lock', lock), ('lol', lol)):
        if np.nanmax(v) > 2 * level * 1.5 or np.nanmin(v) < -0.5 * level:
            raise measure.MeasureError(f"{name} leaves the supply range: not a logic flag in volts")
    up = measure.crossings(t, lock, level, 'rise')
    up = up[up > release]
    if not len(up):
        return None, None
    rises = measure.crossings(t, lol, level, 'rise')
    return float(up[0] - release), int(np.count_nonzero(rises > up[0]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('file')
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--release', type=float, required=True, help="release time, s")
    ap.add_argument('--stop', type=float, required=True, help="end of the run, s")
    ap.add_argument('--step-at', type=float, help="time of the reference phase step, s")
    ap.add_argument('--flags', action='store_true', help="the file also holds the logic's lock and lol")
    ap.add_argument('--png')
    ap.add_argument('--title', default='')
    a = ap.parse_args(argv)

    d = measure.read_wrdata(a.file, NAMES + FLAGS if a.flags else NAMES)
    t = d['t']
    lvl = a.vdd / 2
    er, ed = measure.edges_after(t, d['ref'], d['fdiv'], lvl, a.release)
    off = measure.nearest_offsets(er, ed)
    t_off = er
    out = ~(np.abs(off) <= WITHIN)                    # NaN (no edge near) counts as out
    locked = not out[-1]
    # lock time: judged on the edges before the step (the step itself moves the offset by up to 20 ps)
    pre = t_off < a.step_at if a.step_at is not None else np.ones(len(off), bool)
    bad = np.nonzero(out[pre])[0]
    locked_pre = bool(pre.any()) and not (len(bad) and bad[-1] == np.count_nonzero(pre) - 1)
    w = t >= a.stop - 200e-9
    vc = float(np.trapezoid(d['vctrl'][w], t[w]) / (t[w][-1] - t[w][0]))
    print(f"locked_at_end = {int(locked)}")
    if locked_pre:
        t_lock = t_off[pre][bad[-1] + 1] if len(bad) else t_off[0]
        print(f"lock_time_ns = {(t_lock - a.release) * 1e9:.1f}")
    if a.step_at is not None:
        before = off[t_off < a.step_at][-25:]
        if len(before) < 25:
            raise measure.MeasureError(f"only {len(before)} reference cycles before the step at {a.step_at:.4g} s")
        worst = float(np.max(np.abs(before))) if not np.isnan(before).any() else float('nan')
        print(f"pre_step_max_ps = {worst * 1e12:.2f}")
        print(f"pre_step_locked = {int(worst <= WITHIN)}")
        w0 = (t >= a.release - 2e-9) & (t <= a.release)
        if np.count_nonzero(w0) < 2:
            raise measure.MeasureError(f"no samples in the 2 ns before release at {a.release:.4g} s")
        v0 = float(np.trapezoid(d['vctrl'][w0], t[w0]) / (t[w0][-1] - t[w0][0]))
        if np.isnan(off[0]):
            raise measure.MeasureError(f"no divider edge within half a reference period of the first "
                                       f"reference edge after release ({er[0] * 1e9:.4f} ns)")
        print(f"vctrl_release_v = {v0:.5f}")
        print(f"start_offset_ps = {off[0] * 1e12:.3f}")
        print(f"pre_step_cycles = {np.count_nonzero(er < a.step_at)}")
    if a.flags:
        t_lock, n_lol = flag_figures(t, d['lock'], d['lol'], lvl, a.release)
        print(f"lock_flag_seen = {int(t_lock is not None)}")
        if t_lock is not None:
            print(f"lock_flag_ns = {t_lock * 1e9:.2f}")
            print(f"lol_flags = {n_lol}")
    print(f"offset_mean_ps = {np.nanmean(off[-50:]) * 1e12:.2f}")
    print(f"vctrl_lock_v = {vc:.5f}")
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
        if a.step_at is not None:
            for ax in (ax1, ax2):
                ax.axvline(a.step_at * 1e9, color='tab:red', lw=0.6, ls=':')
            ax2.text(a.step_at * 1e9, 0.95, ' 20 ps reference step', fontsize=7, color='tab:red', va='top',
                     transform=ax2.get_xaxis_transform())
        ax2.set_ylabel('t_div - t_ref (ps)')
        ax2.set_xlabel('time (ns)')
        ax2.set_ylim(max(-500, np.nanmin(off) * 1.1e12 - 5), min(500, np.nanmax(off) * 1.1e12 + 5))
        fig.tight_layout(rect=(0, 0, 1, 0.96))
        fig.text(0.01, 0.985, f'generated by bench/loop/loop_post.py from {os.path.basename(a.file)} (loop bench); do not edit',
                 fontsize=7, va='top')
        fig.savefig(a.png)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"loop_post.py: error: {err}", file=sys.stderr)
        sys.exit(2)
