"""Ring start-up judgement tests"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import judge                                              # noqa: E402
from measure import MeasureError                          # noqa: E402

VDD = 0.7
T_VDD = 1e-9
LIMIT = 100e-9
STEP = 1e-12


def ring(t, start, period, stop=None, swing=1.0):
    """p0 at rest at 0 V until `start`, then a raised cosine of `swing` VDD about VDD/2 until `stop`."""
    phase = 2 * np.pi * np.cumsum(STEP / np.broadcast_to(period, t.shape))
    phase = phase - np.interp(start, t, phase)
    v = 0.5 * VDD - 0.5 * swing * VDD * np.cos(phase)
    v = np.where(t < start, 0.5 * VDD - 0.5 * swing * VDD, v)
    if stop is not None:
        v = np.where(t > stop, 0.0, v)
    return v


def timer(t, release):
    """A power-on timer's pn: follows VDD up, falls to 0 V at `release`."""
    return np.where(t < release, VDD * np.minimum(t / T_VDD, 1.0), 0.0)


def write(path, t, p0, dac=None, ptat=None):
    flat = np.full_like(t, 0.3)
    dac = np.full_like(t, VDD) if dac is None else dac
    ptat = np.full_like(t, VDD) if ptat is None else ptat
    cols = [p0, flat, flat, flat, flat, dac, ptat]
    with open(path, 'w') as fh:
        for i in range(len(t)):
            fh.write(' '.join(f"{t[i]:.15e} {c[i]:.9e}" for c in cols) + '\n')
    return str(path)


def grid(end):
    return np.arange(0.0, end, STEP)


# ---- known answers -----------------------------------------------------------------------------------------

def test_known_start_time_and_period():
    print("a ring that starts at 20 ns: first full-swing edge a quarter period later")
    t = grid(40e-9)
    r = judge.judge(t, ring(t, 20e-9, 250e-12), VDD, T_VDD, LIMIT)
    assert r['started'], r['reason']
    assert r['first_edge'] == pytest.approx(20e-9 + 62.5e-12 - T_VDD, abs=1e-12)
    assert r['period'] == pytest.approx(250e-12, rel=1e-3)


def test_never_starts():
    print("a ring sitting at mid-supply")
    t = grid(40e-9)
    r = judge.judge(t, np.full_like(t, 0.52), VDD, T_VDD, LIMIT)
    assert not r['started'] and r['first_edge'] is None
    assert 'no full-swing cycle' in r['reason']


def test_small_swing_is_not_a_start():
    print("an oscillation of 0.6 VDD crosses VDD/2 but is not full swing")
    t = grid(40e-9)
    r = judge.judge(t, ring(t, 5e-9, 250e-12, swing=0.6), VDD, T_VDD, LIMIT)
    assert not r['started'] and r['first_edge'] is None
    assert '0.60 VDD' in r['reason']


def test_just_full_swing_counts():
    print("0.92 VDD counts as full swing, 0.88 does not")
    t = grid(40e-9)
    assert judge.judge(t, ring(t, 5e-9, 250e-12, swing=0.92), VDD, T_VDD, LIMIT)['started']
    assert not judge.judge(t, ring(t, 5e-9, 250e-12, swing=0.88), VDD, T_VDD, LIMIT)['started']


def test_start_past_the_limit():
    print("a start 30 ns after VDD against limits of 20 and 40 ns")
    t = grid(50e-9)
    p0 = ring(t, 31e-9, 250e-12)
    late = judge.judge(t, p0, VDD, T_VDD, 20e-9)
    assert not late['started'] and 'past the limit' in late['reason']
    assert late['first_edge'] == pytest.approx(30.0625e-9, abs=1e-12)
    assert judge.judge(t, p0, VDD, T_VDD, 40e-9)['started']


def test_ring_that_stops():
    print("a ring that latches at 30 ns in a run to 40 ns")
    t = grid(40e-9)
    r = judge.judge(t, ring(t, 10e-9, 250e-12, stop=30e-9), VDD, T_VDD, LIMIT)
    assert not r['started'] and 'stopped' in r['reason']


def test_ring_that_loses_swing():
    print("full swing, then 0.5 VDD")
    t = grid(40e-9)
    p0 = np.where(t < 20e-9, ring(t, 5e-9, 250e-12), ring(t, 5e-9, 250e-12, swing=0.5))
    r = judge.judge(t, p0, VDD, T_VDD, LIMIT)
    assert not r['started'] and 'spans only' in r['reason']


def test_alternating_periods_fail():
    print("periods alternating 150 and 350 ps (an extra edge every other cycle)")
    t = grid(40e-9)
    period = np.where(np.floor(t / 250e-12) % 2 == 0, 150e-12, 350e-12)
    r = judge.judge(t, ring(t, 5e-9, period), VDD, T_VDD, LIMIT)
    assert not r['started'] and "from its neighbours' mean" in r['reason']


def test_step_noise_passes():
    print("periods alternating 225 and 275 ps, as trap's steps move them")
    t = grid(40e-9)
    period = np.where(np.floor(t / 250e-12) % 2 == 0, 225e-12, 275e-12)
    assert judge.judge(t, ring(t, 5e-9, period), VDD, T_VDD, LIMIT)['started']


def test_slow_trend_passes():
    print("period falling from 280 to 260 ps as the bias settles")
    t = grid(40e-9)
    period = 280e-12 - 20e-12 * t / t[-1]
    assert judge.judge(t, ring(t, 5e-9, period), VDD, T_VDD, LIMIT)['started']


def test_slow_first_cycles_pass():
    print("first periods of 1.2 ns shrinking to 250 ps as the bias comes up, in a 40-crossing run")
    t = grid(22e-9)
    period = np.maximum(250e-12, 1.2e-9 - (t - 10e-9) * 0.25)
    r = judge.judge(t, ring(t, 10e-9, period), VDD, T_VDD, LIMIT)
    assert r['started'], r['reason']
    assert r['first_edge'] == pytest.approx(9e-9 + 0.3e-9, abs=20e-12)


def test_start_up_trend_in_a_short_run_passes():
    print("periods shrinking from 1.15 ns to 250 ps over a short run: its last 20 spread by over half their mean")
    t = grid(20e-9)
    period = 250e-12 + 900e-12 * np.exp(-(t - 10e-9) / 3e-9)
    p0 = ring(t, 10e-9, period)
    last = np.diff(judge.crossings(t, p0, 0.5 * VDD))[-20:]
    assert np.abs(last - last.mean()).max() > 0.5 * last.mean()
    r = judge.judge(t, p0, VDD, T_VDD, LIMIT)
    assert r['started'], r['reason']


def test_missing_edge_fails():
    print("one period of 500 ps among 250 ps ones (a missing edge)")
    t = grid(30e-9)
    period = np.where((t > 27e-9) & (t < 27.5e-9), 500e-12, 250e-12)
    r = judge.judge(t, ring(t, 5e-9, period), VDD, T_VDD, LIMIT)
    assert not r['started'] and "from its neighbours' mean" in r['reason']


def test_stall_fails():
    print("a ring that stops for 3 ns and goes on")
    t = grid(40e-9)
    p0 = ring(t, 5e-9, 250e-12)
    p0 = np.where((t > 15e-9) & (t < 18e-9), VDD, p0)
    r = judge.judge(t, p0, VDD, T_VDD, LIMIT)
    assert not r['started'] and 'stall' in r['reason']


def runt(t, p0, at):
    """p0 pulled to 0 V for 50 ps from `at`, within a high half-cycle: one cycle split into a short and a long one."""
    return np.where((t >= at) & (t < at + 50e-12), 0.0, p0)


def test_runt_cycle_at_start_is_not_a_stall():
    print("a buffered p0, periods from 1.2 ns down to 250 ps, a 130 ps runt cycle in the second: started")
    t = grid(60e-9)
    period = np.maximum(250e-12, 1.2e-9 - 0.1 * (t - 5e-9))
    p0 = np.where(ring(t, 5e-9, period) > 0.5 * VDD, VDD, 0.0)
    high = judge.crossings(t, p0, 0.5 * VDD, 'rise')[1]
    r = judge.judge(t, runt(t, p0, high + 80e-12), VDD, T_VDD, LIMIT)
    assert r['started'], r['reason']


@pytest.mark.parametrize('runt_first', [True, False])
def test_stall_beside_a_runt_fails(runt_first):
    print(f"a 3 ns stop with a runt {'before' if runt_first else 'after'} it")
    t = grid(40e-9)
    p0 = ring(t, 5e-9, 250e-12)
    p0 = np.where((t > 15e-9) & (t < 18e-9), VDD, p0)
    p0 = runt(t, p0, 15.5e-9 if runt_first else 17.5e-9)
    r = judge.judge(t, p0, VDD, T_VDD, LIMIT)
    assert not r['started'] and 'stall' in r['reason']


# ---- the bias release ----------------------------------------------------------------------------------------

@pytest.mark.parametrize('dac_at,ptat_at', [(30e-9, 32e-9), (32e-9, 30e-9)])
def test_release_is_the_later_timer(tmp_path, dac_at, ptat_at):
    print(f"timers at {dac_at * 1e9:.0f} and {ptat_at * 1e9:.0f} ns: release at 32 ns")
    t = grid(45e-9)
    path = write(tmp_path / 'a.dat', t, ring(t, 10e-9, 250e-12), timer(t, dac_at), timer(t, ptat_at))
    r = judge.judge_file(path, VDD, T_VDD, LIMIT, True)
    assert r['started'], r['reason']
    assert r['release'] == pytest.approx(32e-9, abs=2e-12)
    assert r['cycles_after'] in (51, 52)


def test_stop_after_release(tmp_path):
    print("a ring that stops 2 ns after the release")
    t = grid(45e-9)
    path = write(tmp_path / 'a.dat', t, ring(t, 10e-9, 250e-12, stop=34e-9), timer(t, 30e-9), timer(t, 32e-9))
    r = judge.judge_file(path, VDD, T_VDD, LIMIT, True)
    assert not r['started']


def test_too_few_cycles_after_release():
    print("a run that ends 3 ns after the release")
    t = grid(35e-9)
    r = judge.judge(t, ring(t, 10e-9, 250e-12), VDD, T_VDD, LIMIT, release=32e-9)
    assert not r['started'] and 'after the release' in r['reason']


def test_no_release_fails(tmp_path):
    print("a long run whose PTAT timer never releases")
    t = grid(45e-9)
    path = write(tmp_path / 'a.dat', t, ring(t, 10e-9, 250e-12), timer(t, 30e-9), None)
    with pytest.raises(MeasureError, match='PTAT'):
        judge.judge_file(path, VDD, T_VDD, LIMIT, True)


# ---- worst and counts ------------------------------------------------------------------------------------

def test_summary_worst_in_both_orders():
    print("first edges of 10 and 30 ns, and a run that did not start")
    a = {'started': True, 'first_edge': 10e-9}
    b = {'started': True, 'first_edge': 30e-9}
    c = {'started': False, 'first_edge': 90e-9}
    assert judge.summary([a, b, c]) == (1, 30e-9)
    assert judge.summary([c, b, a]) == (1, 30e-9)
    assert judge.summary([c]) == (1, None)


def test_cli_groups(tmp_path, capsys):
    print("the command line: nominal and seed groups, worst edge over both")
    t = grid(40e-9)
    early = write(tmp_path / 'early.dat', t, ring(t, 6e-9, 250e-12))
    late = write(tmp_path / 'late.dat', t, ring(t, 12e-9, 250e-12))
    dead = write(tmp_path / 'dead.dat', t, np.full_like(t, 0.52))
    for order in ([early, late, dead], [dead, late, early]):
        args = ['--vdd', str(VDD), '--t-vdd', str(T_VDD), '--limit', str(LIMIT)]
        for k, path in enumerate(order):
            group = 'nominal' if path != dead else 'seed'
            args += ['--run', f"r{k}", path, 'short', group]
        assert judge.main(args) == 0
        out = capsys.readouterr().out
        assert 'nonstart = 0' in out
        assert 'seed_nonstart = 1' in out
        assert 'first_edge_ns = 11.062' in out
        assert 'DID NOT START' in out


# ---- input that must fail -----------------------------------------------------------------------------------

def test_garbled_inputs_fail(tmp_path):
    print("a word in the data, a cut last line, a missing file, a wrong column count, a bad kind")
    t = grid(20e-9)
    good = write(tmp_path / 'good.dat', t, ring(t, 5e-9, 250e-12))
    text = open(good).read().split('\n')
    bad_word = tmp_path / 'word.dat'
    bad_word.write_text('\n'.join(text[:100] + [text[100].replace(text[100].split()[3], 'abc')] + text[101:]))
    cut = tmp_path / 'cut.dat'
    cut.write_text('\n'.join(text[:-2]) + '\n' + ' '.join(text[-2].split()[:5]) + '\n')
    narrow = tmp_path / 'narrow.dat'
    narrow.write_text(''.join(' '.join(line.split()[:6]) + '\n' for line in text if line))
    base = ['--vdd', str(VDD), '--t-vdd', str(T_VDD), '--limit', str(LIMIT)]
    for path in (bad_word, cut, narrow, tmp_path / 'missing.dat'):
        assert judge.main(base + ['--run', 'x', str(path), 'short', 'nominal']) == 2, path
    assert judge.main(base + ['--run', 'x', good, 'medium', 'nominal']) == 2
    assert judge.main(base + ['--run', 'x', good, 'short', 'no-name']) == 2
    assert judge.main(base + ['--run', 'x', good, 'short', 'nominal']) == 0
