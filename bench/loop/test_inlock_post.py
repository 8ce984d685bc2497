"""Tests of inlock_post.py: known answers on made-up runs, both signs of the correction, and runs that must fail."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import inlock_post  # noqa: E402
import measure  # noqa: E402

T = 4e-9
N = 16
FIRST = 40.0e-9
PRE, CYCLES = 10, 100
STEP_AT = FIRST + (PRE - 0.5) * T
VDD = 0.7


def wave(t, edges, high):
    """0..VDD square wave rising through 20 ps at each edge (mid-point on the edge), `high` s high."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.where((t >= e - 10e-12) & (t < e + 10e-12), np.maximum(v, VDD * (t - e + 10e-12) / 20e-12), v)
        v = np.where((t >= e + 10e-12) & (t < e + high - 10e-12), VDD, v)
        v = np.where((t >= e + high - 10e-12) & (t < e + high + 10e-12),
                     np.maximum(v, VDD * (e + high + 10e-12 - t) / 20e-12), v)
    return v


def make_run(y_of_k, offset=2e-12, skip_clock=None, cycles=CYCLES):
    """Reference edges from FIRST, 20 ps later from edge PRE on; divider edges `offset` late before the step
    and y_of_k(k) * 20 ps + offset late after it; the clock t0 with N edges a divider period (one left out at
    `skip_clock`, a clock index)."""
    k = np.arange(PRE + cycles + 2)
    ref = FIRST + k * T + np.where(k >= PRE, 20e-12, 0.0)
    ref = np.concatenate([FIRST - T * np.arange(3, 0, -1), ref])
    div = FIRST + k * T + offset + np.where(k >= PRE, np.array([y_of_k(j - PRE) for j in k]) * 20e-12, 0.0)
    clk = np.concatenate([div[0] - T + (np.arange(N) + 1) * T / N - 30e-12]
                         + [div[i] + (np.arange(N) + 1) * (div[i + 1] - div[i]) / N - 30e-12
                            for i in range(len(div) - 1)])
    if skip_clock is not None:
        clk = np.delete(clk, skip_clock)
    stop = div[-1] + 1e-9
    pts = [np.arange(0, stop, 1e-9)]
    for e, high in ((ref, 2e-9), (div, 2e-9), (clk, 0.1e-9)):
        pts += [e - 10e-12, e + 10e-12, e + high - 10e-12, e + high + 10e-12]
    t = np.unique(np.round(np.concatenate(pts), 16))
    t = t[(t >= 0) & (t <= stop)]
    return {'t': t, 'ref': wave(t, ref, 2e-9), 'fdiv': wave(t, div, 2e-9), 'vctrl': np.full_like(t, 0.35),
            'ivdd': np.full_like(t, -1e-3), 't0': wave(t, clk, 0.1e-9)}


def follow(k):
    return 1 - np.exp(-(k + 1) / 8)


def test_known_run():
    out, y = inlock_post.figures(make_run(follow), VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert out['start_offset_ps'] == pytest.approx(2.0, abs=0.01)
    assert out['pre_step_max_ps'] == pytest.approx(2.0, abs=0.01)
    assert out['count_errors'] == 0 and out['count_min'] == N and out['count_max'] == N
    assert out['correction_wrong'] == 0
    assert np.allclose(y, [follow(k) for k in range(CYCLES)], atol=1e-3)


def test_operating_point_at_the_end():
    # the divider settles 1.5 ps short of the step; vctrl steps from 0.35 to 0.36 V 100 ns before the end
    def short(k):
        return 1 - 0.075 - 0.925 * np.exp(-(k + 1) / 8)
    run = make_run(short)
    t_end = run['t'][-1]
    run['vctrl'] = np.where(run['t'] < t_end - 100e-9, 0.35, 0.36)
    out, _ = inlock_post.figures(run, VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert out['end_offset_ps'] == pytest.approx(2.0 - 1.5, abs=0.01)
    assert out['vctrl_end_v'] == pytest.approx(0.355, abs=2e-4)
    late = make_run(lambda k: follow(k) + 0.1)
    out2, _ = inlock_post.figures(late, VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert out2['end_offset_ps'] == pytest.approx(2.0 + 2.0, abs=0.01)
    assert out2['end_offset_ps'] > out['end_offset_ps']


def test_a_run_too_short_for_its_end_window_fails():
    with pytest.raises(measure.MeasureError, match='reach back before the step'):
        inlock_post.figures(make_run(follow, cycles=30), VDD, FIRST, STEP_AT, N, PRE, 30, 20e-12)


def test_correction_of_the_wrong_sign():
    out, _ = inlock_post.figures(make_run(lambda k: -follow(k)), VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert out['correction_wrong'] == 10


def test_correction_judged_from_the_edge_at_the_step():
    # the divider's edges lie 6 ps earlier from the step on than over the cycles before it (what is left of its
    # start): y(0) and y(1) lie below zero, yet every cycle after the step moves the step's way
    def drifting(k):
        return follow(k) - 0.3
    out, y = inlock_post.figures(make_run(drifting), VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert y[1] < 0
    assert out['correction_wrong'] == 0


def test_a_missing_clock_edge_is_a_count_error():
    out, _ = inlock_post.figures(make_run(follow, skip_clock=N * 30 + 5), VDD, FIRST, STEP_AT, N, PRE, CYCLES,
                                 20e-12)
    assert out['count_errors'] == 1 and out['count_min'] == N - 1


def test_negative_start_offset():
    out, _ = inlock_post.figures(make_run(follow, offset=-3e-12), VDD, FIRST, STEP_AT, N, PRE, CYCLES, 20e-12)
    assert out['start_offset_ps'] == pytest.approx(-3.0, abs=0.01)
    assert out['pre_step_max_ps'] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize('first, step_at, match', [
    (FIRST + 1e-9, STEP_AT, 'first aligned edge'),
    (FIRST, STEP_AT + T, 'before the step'),
    (FIRST, FIRST + 300 * T, 'before the step'),
])
def test_wrong_timing_fails(first, step_at, match):
    with pytest.raises(measure.MeasureError, match=match):
        inlock_post.figures(make_run(follow), VDD, first, step_at, N, PRE, CYCLES, 20e-12)


def test_figures_print_to_their_units_places():
    assert inlock_post.line('vctrl_end_v', 0.3316814) == 'vctrl_end_v = 0.331681'
    assert inlock_post.line('end_offset_ps', -0.91649) == 'end_offset_ps = -0.916'
    assert inlock_post.line('count_errors', 0) == 'count_errors = 0'


def test_cli_known_and_garbled(tmp_path):
    d = make_run(follow)
    path = tmp_path / 'run.dat'
    with open(path, 'w') as fh:
        for i in range(len(d['t'])):
            fh.write(' '.join(f"{d['t'][i]:.15e} {d[n][i]:.15e}" for n in inlock_post.NAMES) + ' \n')
    args = [sys.executable, os.path.join(HERE, 'inlock_post.py'), str(path), '--vdd', str(VDD),
            '--first-edge', str(FIRST), '--step-at', str(STEP_AT), '--n', str(N)]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert 'count_errors = 0' in r.stdout and 'correction_wrong = 0' in r.stdout
    assert 'vctrl_end_v = 0.350000\n' in r.stdout and 'start_offset_ps = 2.000\n' in r.stdout
    assert r.stdout.count('step_y') == CYCLES
    with open(path, 'a') as fh:
        fh.write('1.0e-9 garbled\n')
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 2 and 'error' in r.stderr
