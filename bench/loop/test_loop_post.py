"""Tests of loop_post.py's start-state figures (row model_match): known answers on a made-up run, both signs
of the divider's start offset, and runs that must fail."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
T = 4e-9
REL, STEP, STOP = 65.06e-9, 501e-9, 620e-9


def square(t, edges, vdd):
    """0..vdd square wave, rising through 20 ps at each edge (its mid-point at the edge), 2 ns high."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.where((t >= e - 10e-12) & (t < e + 10e-12), np.maximum(v, vdd * (t - e + 10e-12) / 20e-12), v)
        v = np.where((t >= e + 10e-12) & (t < e + 2e-9), vdd, v)
    return v


def write_run(path, off0, first_div=True, vdd=0.7):
    ref = 1e-9 + T * np.arange(0, 156)
    ref = ref + np.where(ref >= STEP, 20e-12, 0)
    div = ref[ref > REL] + np.linspace(off0, 0, np.count_nonzero(ref > REL))
    if not first_div:
        div = div[1:]
    pts = np.concatenate([[0.0, STOP], ref - 10e-12, ref + 10e-12, ref + 2e-9, div - 10e-12, div + 10e-12,
                          div + 2e-9, np.arange(0, STOP, 0.5e-9)])
    t = np.unique(np.round(pts[(pts >= 0) & (pts <= STOP)], 16))
    vc = np.where(t <= REL, 0.35, 0.35 - 0.045 * (1 - np.exp(-(t - REL) / 200e-9)))
    cols = [square(t, ref, vdd), square(t, div, vdd), vc, np.full_like(t, -1e-3)]
    with open(path, 'w') as fh:
        for i in range(len(t)):
            fh.write(' '.join(f"{t[i]:.15e} {c[i]:.15e}" for c in cols) + ' \n')


def post(path):
    return subprocess.run([sys.executable, os.path.join(HERE, 'loop_post.py'), str(path), '--vdd', '0.7',
                           '--release', str(REL), '--stop', str(STOP), '--step-at', str(STEP)],
                          capture_output=True, text=True)


def values(out):
    return dict((k.strip(), float(v)) for k, v in (line.split('=') for line in out.splitlines()))


@pytest.mark.parametrize('off0', [30e-12, -50e-12])
def test_start_state_known_answer_both_signs(tmp_path, off0):
    write_run(tmp_path / 'loop.dat', off0)
    r = post(tmp_path / 'loop.dat')
    assert r.returncode == 0, r.stderr
    v = values(r.stdout)
    assert v['vctrl_release_v'] == pytest.approx(0.35, abs=1e-6)
    assert v['start_offset_ps'] == pytest.approx(off0 * 1e12, abs=0.01)
    # reference edges after release at 69, 73, ... ns; the step at the edge of 501 ns: 108 before it
    assert v['pre_step_cycles'] == 108


def test_start_without_a_divider_edge_fails(tmp_path):
    # the divider's first edge missing: no start phase for the model, and no figure
    write_run(tmp_path / 'loop.dat', 30e-12, first_div=False)
    r = post(tmp_path / 'loop.dat')
    assert r.returncode == 2 and 'first reference edge after release' in r.stderr


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path / 'loop.dat', 30e-12)
    text = (tmp_path / 'loop.dat').read_text().splitlines()
    text[5] = text[5].replace('e-', 'x-', 1)
    (tmp_path / 'loop.dat').write_text('\n'.join(text) + '\n')
    r = post(tmp_path / 'loop.dat')
    assert r.returncode != 0 and 'start_offset_ps' not in r.stdout
