#!/usr/bin/env python3
"""In-lock transistor run of the loop bench"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import measure  # noqa: E402

NAMES = ['ref', 'fdiv', 'vctrl', 'ivdd', 't0']
# cycles after the step whose correction must have the step's sign; each is judged from the divider's edge
# at the step, y(k) - y(0), so that what is left of the start's own settling does not read as a correction
SIGN_CYCLES = 10
# the run's own operating point: the divider's offset over its last cycles and the control voltage's mean
# over its last 200 ns, where the loop is back at rest after the step
END_CYCLES = 20
END_WINDOW = 200e-9
# decimals of a figure by its unit, the last part of its name: volts to the microvolt, the others to three places
PLACES = {'v': 6}


def figures(d, vdd, first_edge, step_at, n_ratio, pre, cycles, step):
    """Figures of one run from its vectors `d` (t and NAMES); a dict of name -> value, and y(k)."""
    t = d['t']
    lvl = vdd / 2
    er, ed = measure.edges_after(t, d['ref'], d['fdiv'], lvl, first_edge - 1e-9)
    if len(er) == 0 or abs(er[0] - first_edge) > 50e-12:
        raise measure.MeasureError(f"no reference edge at the first aligned edge {first_edge * 1e9:.4f} ns")
    before = er[er < step_at]
    if len(before) != pre:
        raise measure.MeasureError(f"{len(before)} reference edges before the step, not {pre}")
    off = measure.edge_offsets(before, ed)
    y = measure.step_response(er, ed, step_at, n=cycles, step=step, base=pre)

    # divide ratio, cycle by cycle, from the first aligned edge to the end
    ck = measure.crossings(t, d['t0'], lvl, 'rise')
    ed_in = ed[(ed >= first_edge - 2e-9) & (ed <= ck[-1])]
    counts = measure.clock_counts(ck, ed_in)

    # operating point at the end
    end_off = measure.edge_offsets(er[-(END_CYCLES + 1):], ed)[-END_CYCLES:]
    if len(end_off) != END_CYCLES:
        raise measure.MeasureError(f"{len(end_off)} divider edges over the last {END_CYCLES} reference cycles")
    t_end = t[-1]
    if t_end - END_WINDOW < step_at:
        raise measure.MeasureError(f"the last {END_WINDOW * 1e9:.0f} ns reach back before the step")
    w = t >= t_end - END_WINDOW
    vctrl_end = float(np.trapezoid(d['vctrl'][w], t[w]) / (t[w][-1] - t[w][0]))

    out = {
        'start_offset_ps': off[0] * 1e12,
        'pre_step_max_ps': float(np.abs(off).max()) * 1e12,
        'pre_step_mean_ps': float(off.mean()) * 1e12,
        'divider_periods': len(counts),
        'count_errors': int(np.count_nonzero(counts != n_ratio)),
        'count_min': int(counts.min()),
        'count_max': int(counts.max()),
        'correction_wrong': int(np.count_nonzero(y[1:SIGN_CYCLES + 1] - y[0] <= 0)),
        'end_offset_ps': float(end_off.mean()) * 1e12,
        'vctrl_end_v': vctrl_end,
    }
    return out, y


def line(name, value):
    """A figure as the bench reads it, `name = value`."""
    if isinstance(value, float):
        return f"{name} = {value:.{PLACES.get(name.rsplit('_', 1)[-1], 3)}f}"
    return f"{name} = {value}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="figures of the loop bench's in-lock transistor run")
    ap.add_argument('file')
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--first-edge', type=float, required=True, help="first aligned reference edge, s")
    ap.add_argument('--step-at', type=float, required=True, help="time of the reference phase step, s")
    ap.add_argument('--n', type=int, required=True, help="divide ratio")
    ap.add_argument('--pre', type=int, default=10, help="reference cycles before the step")
    ap.add_argument('--cycles', type=int, default=100, help="cycles of y(k) after the step")
    ap.add_argument('--step', type=float, default=20e-12, help="reference step, s")
    a = ap.parse_args(argv)

    d = measure.read_wrdata(a.file, NAMES)
    out, y = figures(d, a.vdd, a.first_edge, a.step_at, a.n, a.pre, a.cycles, a.step)
    for name, v in out.items():
        print(line(name, v))
    for k, v in enumerate(y):
        print(f"step_y{k:02d} = {v:.5f}")
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"inlock_post.py: error: {err}", file=sys.stderr)
        sys.exit(2)
