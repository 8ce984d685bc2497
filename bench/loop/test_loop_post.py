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


# ---- the logic's lock and lol flags ----

sys.path.insert(0, HERE)
import loop_post  # noqa: E402


def flag(t, rises, falls, vdd=0.7, start_high=False):
    """0..vdd level with 20 ps ramps: up at each of `rises`, down at each of `falls`."""
    v = np.full_like(t, vdd if start_high else 0.0)
    for e in rises:
        v = v + vdd * np.clip((t - e + 10e-12) / 20e-12, 0, 1)
    for e in falls:
        v = v - vdd * np.clip((t - e + 10e-12) / 20e-12, 0, 1)
    return v


def flags_run(lock_up, lol_up):
    t = np.arange(0, STOP, 5e-12)
    lock = flag(t, lock_up, [])
    lol = flag(t, lol_up, lock_up[:1] + [x + 8e-9 for x in lol_up[:-1]] if lol_up else lock_up[:1], start_high=True)
    return t, lock, lol


def test_flags_known_answer():
    t, lock, lol = flags_run([REL + 256e-9], [])
    t_lock, n = loop_post.flag_figures(t, lock, lol, 0.35, REL)
    assert t_lock == pytest.approx(256e-9, abs=1e-12) and n == 0


@pytest.mark.parametrize('lol_up', [[REL + 300e-9], [REL + 300e-9, REL + 400e-9]])
def test_flags_count_lol_rises_after_lock(lol_up):
    t, lock, lol = flags_run([REL + 128e-9], lol_up)
    t_lock, n = loop_post.flag_figures(t, lock, lol, 0.35, REL)
    assert t_lock == pytest.approx(128e-9, abs=1e-12) and n == len(lol_up)


def test_flags_lock_before_release_is_not_lock():
    t = np.arange(0, STOP, 5e-12)
    lock = flag(t, [20e-9, REL + 200e-9], [40e-9])
    lol = flag(t, [], [REL + 200e-9], start_high=True)
    t_lock, n = loop_post.flag_figures(t, lock, lol, 0.35, REL)
    assert t_lock == pytest.approx(200e-9, abs=1e-12) and n == 0


def test_flags_no_lock_gives_no_figure():
    t = np.arange(0, STOP, 5e-12)
    assert loop_post.flag_figures(t, np.zeros_like(t), np.full_like(t, 0.7), 0.35, REL) == (None, None)


def test_flags_millivolts_fail():
    t, lock, lol = flags_run([REL + 256e-9], [])
    with pytest.raises(loop_post.measure.MeasureError):
        loop_post.flag_figures(t, lock * 1e3, lol * 1e3, 0.35, REL)
    with pytest.raises(loop_post.measure.MeasureError):
        loop_post.flag_figures(t, lock, lol, 0.35, STOP + 1e-9)


def test_flags_cli(tmp_path):
    write_run(tmp_path / 'loop.dat', 30e-12)
    rows = (tmp_path / 'loop.dat').read_text().splitlines()
    t = np.array([float(r.split()[0]) for r in rows])
    lock = flag(t, [REL + 256e-9], [])
    lol = flag(t, [REL + 520e-9], [REL + 256e-9], start_high=True)
    (tmp_path / 'loop.dat').write_text('\n'.join(f"{r} {t[i]:.15e} {lock[i]:.15e} {t[i]:.15e} {lol[i]:.15e}"
                                                 for i, r in enumerate(rows)) + '\n')
    r = subprocess.run([sys.executable, os.path.join(HERE, 'loop_post.py'), str(tmp_path / 'loop.dat'), '--vdd',
                        '0.7', '--release', str(REL), '--stop', str(STOP), '--step-at', str(STEP), '--flags'],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    v = values(r.stdout)
    assert v['lock_flag_seen'] == 1 and v['lock_flag_ns'] == pytest.approx(256, abs=0.5) and v['lol_flags'] == 1
