#!/usr/bin/env python3
"""Ring start-up judgement"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

COLUMNS = ['p0', 'n0', 'n90', 'n180', 'n270', 'dac_pn', 'ptat_pn']
FULL_SWING = 0.9        # share of VDD that every cycle of p0 must span
STABLE_PERIODS = 20     # periods at the run's end that are judged
PERIOD_TOL = 0.25       # largest distance of such a period from its neighbours' mean (a missing or extra edge)
STALL_FACTOR = 3.0      # a period this many times the ones beside it is a stall
AFTER_RELEASE = 16      # full-swing cycles that must follow the bias release (10 ns down to 1.6 GHz)


def release_time(t, pn, vdd, t_vdd):
    """Time at which a power-on timer's pn node falls through VDD/2, or None before the end."""
    falls = crossings(t, pn, 0.5 * vdd, 'fall')
    falls = falls[falls > t_vdd]
    return float(falls[0]) if len(falls) else None


def judge(t, p0, vdd, t_vdd, limit, release=None):
    """Judge one run: dict with started, first_edge (s after t_vdd, or None), period, cycles_after, reason.

    A cycle is the stretch between two rising VDD/2 crossings of p0, and it is full swing when p0 spans
    FULL_SWING * VDD within it. The first full-swing edge is the rising crossing that opens the first such
    cycle. The ring has started when that edge comes within `limit` seconds of t_vdd, every later cycle is
    full swing with no stall, each of the last STABLE_PERIODS periods lies within PERIOD_TOL of the mean of
    the two beside it, and p0 still crosses within two periods of the run's end. With `release` (s),
    AFTER_RELEASE full-swing cycles must also begin after it.
    """
    if not (vdd > 0 and limit > 0):
        raise MeasureError(f"VDD {vdd} and limit {limit} must be positive")
    t = np.asarray(t, dtype=float)
    p0 = np.asarray(p0, dtype=float)
    out = {'started': False, 'first_edge': None, 'period': None, 'cycles_after': None, 'reason': ''}
    rise = crossings(t, p0, 0.5 * vdd, 'rise')
    rise = rise[rise > t_vdd]

    # swing of each cycle
    swings = []
    for a, b in zip(rise[:-1], rise[1:]):
        seg = p0[(t >= a) & (t <= b)]
        swings.append(seg.max() - seg.min() if len(seg) else 0.0)
    swings = np.asarray(swings)
    full = swings >= FULL_SWING * vdd
    if not full.any():
        after = p0[t > t_vdd]
        span = after.max() - after.min() if len(after) else 0.0
        out['reason'] = (f"no full-swing cycle: {len(rise)} rising crossings, p0 spans "
                         f"{span / vdd:.2f} VDD after VDD is up")
        return out

    # first full-swing edge
    first = int(np.argmax(full))
    out['first_edge'] = float(rise[first] - t_vdd)
    if out['first_edge'] > limit:
        out['reason'] = f"first full-swing edge {out['first_edge'] * 1e9:.2f} ns after VDD, past the limit"
        return out
    if not full[first:].all():
        k = first + int(np.argmin(full[first:]))
        out['reason'] = (f"cycle at {rise[k] * 1e9:.2f} ns spans only {swings[k] / vdd:.2f} VDD "
                         f"after the first full-swing edge")
        return out

    # stable period and no stall
    periods = np.diff(rise[first:])
    if len(periods) < STABLE_PERIODS:
        out['reason'] = f"only {len(periods)} full-swing periods, {STABLE_PERIODS} needed"
        return out
    last = periods[-STABLE_PERIODS:]
    out['period'] = float(last.mean())
    # the bias still settles, so each period is held against its neighbours, not against the window's mean
    beside = 0.5 * (last[:-2] + last[2:])
    worst = (np.abs(last[1:-1] - beside) / beside).max()
    if worst > PERIOD_TOL:
        out['reason'] = f"a period of the last {STABLE_PERIODS} lies {100 * worst:.0f} % from its neighbours' mean"
        return out
    # Judge a stall against both neighbours, because the first periods are long while the bias comes up and
    # a runt cycle of p0 (a double edge as the first ring cycles cross the buffer's threshold) is short beside
    # the normal period after it.
    before = periods[1:] / periods[:-1]
    after = np.append(periods[1:-1] / periods[2:], np.inf)
    growth = np.minimum(before, after)
    if len(growth) and growth.max() > STALL_FACTOR:
        k = first + 1 + int(np.argmax(growth))
        out['reason'] = f"stall: a period of {periods[k - first] * 1e12:.0f} ps from {rise[k] * 1e9:.2f} ns"
        return out
    if t[-1] - rise[-1] > 2 * out['period']:
        out['reason'] = f"p0 stopped: last rising crossing {rise[-1] * 1e9:.2f} ns, run ends {t[-1] * 1e9:.2f} ns"
        return out

    # cycles after the bias release
    if release is not None:
        n = int(np.count_nonzero(rise[:-1] > release))
        out['cycles_after'] = n
        if n < AFTER_RELEASE:
            out['reason'] = f"{n} full-swing cycles after the release at {release * 1e9:.2f} ns, {AFTER_RELEASE} needed"
            return out
    out['started'] = True
    return out


def judge_file(path, vdd, t_vdd, limit, long_run):
    """Judge one wrdata file of COLUMNS; dict as judge() plus release (s) and the ring nodes' last values."""
    d = read_wrdata(path, COLUMNS)
    t = d['t']
    if t[-1] <= t_vdd:
        raise MeasureError(f"{path}: the run ends at {t[-1]:.3g} s, before VDD is up")
    release = None
    if long_run:
        times = [release_time(t, d[k], vdd, t_vdd) for k in ('dac_pn', 'ptat_pn')]
        if None in times:
            raise MeasureError(f"{path}: the power-on bypass of the {'DAC' if times[0] is None else 'PTAT'} "
                               f"was not released by {t[-1] * 1e9:.1f} ns")
        release = max(times)
    r = judge(t, d['p0'], vdd, t_vdd, limit, release)
    r['release'] = release
    r['nodes'] = {k: float(d[k][-1]) for k in ('n0', 'n90', 'n180', 'n270')}
    return r


def summary(results):
    """(count of runs that did not start, worst first edge (s) over the runs that did, or None)."""
    bad = sum(1 for r in results if not r['started'])
    edges = [r['first_edge'] for r in results if r['started']]
    return bad, (max(edges) if edges else None)


def figure_name(group):
    """Name of a group's non-start count: the nominal points' is the bench's main figure."""
    return 'nonstart' if group == 'nominal' else f"{group}_nonstart"


def _cli(argv):
    ap = argparse.ArgumentParser(prog='judge.py', description="ring start-up from VDD rising")
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--t-vdd', type=float, required=True, help="s at which VDD reaches its value")
    ap.add_argument('--limit', type=float, required=True, help="s after that for the first full-swing edge")
    ap.add_argument('--run', nargs=4, action='append', required=True, metavar=('NAME', 'FILE', 'KIND', 'GROUP'),
                    help="KIND long (judged after the bias release) or short; GROUP nominal or a seed set")
    args = ap.parse_args(argv)
    results = []
    groups = {}
    for name, path, kind, group in args.run:
        if kind not in ('long', 'short'):
            raise MeasureError(f"run {name}: kind must be long or short, not {kind!r}")
        if not group.isidentifier():
            raise MeasureError(f"run {name}: group {group!r} is not a name")
        r = judge_file(path, args.vdd, args.t_vdd, args.limit, kind == 'long')
        results.append(r)
        groups.setdefault(group, []).append(r)
        nodes = ' '.join(f"{k} {v:.3f}" for k, v in r['nodes'].items())
        edge = 'none' if r['first_edge'] is None else f"{r['first_edge'] * 1e9:.2f} ns"
        rel = '' if r['release'] is None else f", release {r['release'] * 1e9:.2f} ns"
        if r['started']:
            after = '' if r['cycles_after'] is None else f", {r['cycles_after']} cycles after release"
            print(f"point {name}: started, first full-swing edge {edge} after VDD{rel}{after}, "
                  f"period {r['period'] * 1e12:.1f} ps")
        else:
            print(f"point {name}: DID NOT START ({r['reason']}); first full-swing edge {edge}{rel}; "
                  f"ring nodes at the end: {nodes}")
        print(f"{name}_started = {int(r['started'])}")
        if r['first_edge'] is not None:
            print(f"{name}_first_edge_ns = {r['first_edge'] * 1e9:.3f}")
    for group, rs in groups.items():
        print(f"{figure_name(group)} = {summary(rs)[0]}")
    bad, worst = summary(results)
    print(f"judged = {len(results)}")
    print(f"nonstart_all = {bad}")
    if worst is not None:
        print(f"first_edge_ns = {worst * 1e9:.3f}")


def main(argv=None):
    try:
        _cli(argv)
    except (MeasureError, OSError) as err:
        print(f"judge.py: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
