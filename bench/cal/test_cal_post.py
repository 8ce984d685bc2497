"""Tests of bench/cal/cal_post.py: known answers, unequal windows in both orders, garbled input."""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "cal_post.py")


def write(tmp_path, t, ck0, en, name="w.dat"):
    p = tmp_path / name
    np.savetxt(p, np.column_stack([t, ck0, t, en]))
    return str(p)


def run(path, vdd="0.7"):
    return subprocess.run([sys.executable, POST, path, vdd], capture_output=True, text=True)


def signals(f, windows, tend=120e-9, dt=1e-12):
    t = np.arange(0.0, tend, dt)
    ck0 = 0.35 + 0.35 * np.sin(2 * np.pi * f * t)
    en = np.zeros_like(t)
    for a, b in windows:
        en[(t >= a) & (t < b)] = 0.7
    return t, ck0, en


def cycles(out):
    return [float(line.split()[4]) for line in out.splitlines() if line.startswith("window")]


def test_known_answer(tmp_path):
    # 4 GHz, a 32 ns window starting a fifth of a cycle after a rising crossing: 128 cycles
    t, ck0, en = signals(4e9, [(10.05e-9, 42.05e-9)])
    r = run(write(tmp_path, t, ck0, en))
    assert r.returncode == 0, r.stderr
    c = cycles(r.stdout)
    assert len(c) == 1 and abs(c[0] - 128.0) < 0.01


def test_unequal_windows_both_orders(tmp_path):
    f = 3.7e9
    w_short, w_long = (5.3e-9, 25.3e-9), (40.1e-9, 88.1e-9)
    for order in ([w_short, w_long], [w_long, w_short]):
        # place them so the first listed comes first in time
        a, b = order
        wins = [a, (b[0] + 100e-9, b[1] + 100e-9)] if a is w_long else [a, b]
        t, ck0, en = signals(f, wins, tend=200e-9)
        r = run(write(tmp_path, t, ck0, en))
        assert r.returncode == 0, r.stderr
        c = cycles(r.stdout)
        want = [(w[1] - w[0]) * f for w in wins]
        assert len(c) == 2
        assert abs(c[0] - want[0]) < 0.01 and abs(c[1] - want[1]) < 0.01


def test_garbled_input_fails(tmp_path):
    p = tmp_path / "bad.dat"
    p.write_text("0 1 2\nnot numbers here\n")
    assert run(str(p)).returncode != 0


def test_no_window_fails(tmp_path):
    t, ck0, en = signals(4e9, [])
    assert run(write(tmp_path, t, ck0, en)).returncode != 0
