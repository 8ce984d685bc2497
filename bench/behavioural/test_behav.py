"""Short tests of the behavioural bench's own code: size_loop.py and behav_post.py.

Known answers, both orders of unequal values, and garbled inputs that must fail. Run: pytest bench/behavioural
"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import behav_post                   # noqa: E402
import size_loop                    # noqa: E402
from behav_post import measure      # noqa: E402

T = 4e-9


# ---- size_loop --------------------------------------------------------------------------------------------

def test_icp_puts_crossover_at_fc_and_scales_as_n_over_kvco():
    icp, out, ok = size_loop.size(0.5e9, 16)
    d = dict(out)
    assert ok
    assert abs(abs(size_loop.loop_gain(6.5e6, icp, 0.5e9, 16)) - 1) < 1e-9
    assert abs(d['fc_mhz'] - 6.5) < 1e-3
    # first order I_cp*R2 = 2*pi*N*f_c/Kvco within the filter's few percent
    assert abs(icp * size_loop.R2 / (2 * np.pi * 16 * 6.5e6 / 0.5e9) - 1) < 0.05
    icp2, _, _ = size_loop.size(1.0e9, 18)
    assert abs(icp2 / icp - (18 / 16) * (0.5 / 1.0)) < 1e-9


def test_sampled_step_matches_time_domain_convolution():
    """y(k) of the alias-sum model against e(k) = 1 - y(k), y(k) = sum_j T*g((k-j)T)*e(j), g from
    the residues of G(s) integrated on a fine grid."""
    from scipy import signal
    icp, _, _ = size_loop.size(0.5e9, 16)
    p = np.polynomial.polynomial
    a, b = [1, size_loop.R2 * size_loop.C2], [1, size_loop.R3 * size_loop.C3]
    y_num = p.polyadd(p.polyadd(p.polymul([0, size_loop.C1], p.polymul(a, b)), p.polymul([0, size_loop.C2], b)),
                      p.polymul([0, size_loop.C3], a))
    num = (icp * 0.5e9 / 16 * np.array(p.polymul(a, b)))[::-1]
    den = p.polymul(p.polymul(y_num, b), [0, 1])[::-1]
    m = 40
    _, g = signal.impulse(signal.lti(num, den), T=np.linspace(0, m * T, m * 200 + 1))
    g = g[::200]
    y = np.zeros(m)
    for k in range(m):
        y[k] = sum(T * g[k - j] * (1 - y[j]) for j in range(k))
    assert np.abs(y - size_loop.sampled_step(icp, 0.5e9, 16, k=m)).max() < 1e-6


def test_rules_pass_on_plan_and_fail_off_plan():
    assert size_loop.main(['--kvco', '0.5e9', '--cscale', '1.0']) == 0
    # C2/(C1+C3) and the zero do not move with cscale; a wrong f_c breaks the zero rule
    assert size_loop.main(['--kvco', '0.5e9', '--fc', '9e6']) == 1


def test_garbled_sizing_arguments_fail():
    with pytest.raises(SystemExit):
        size_loop.main(['--kvco', '0.5'])          # GHz/V given as Hz/V
    with pytest.raises(SystemExit):
        size_loop.main(['--kvco', '0.5e9', '--n', '19'])


# ---- behav_post -------------------------------------------------------------------------------------------

def test_bw_from_step_known_first_order_loop():
    a = 0.9                                          # h(k) = (1-a)*a^k: |H| = 1/sqrt(2) at cos(wT) below
    y = 1 - a ** (np.arange(100) + 1)
    cos_w = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    f_exact = np.arccos(cos_w) / (2 * np.pi * T)
    assert abs(behav_post.bw_from_step(y, T) / f_exact - 1) < 2e-3


def _write_raw(path, cols, names, garble=False):
    data = np.column_stack(cols).astype('<f8')
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + data.tobytes()
    with open(path, 'wb') as fh:
        fh.write(blob[:-5] if garble else blob)


def test_read_raw_drops_repeated_time_points(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12, 2e-12, 2e-12, 3e-12])
    v = np.array([0.0, 0.1, 0.2, 0.2, 0.2, 0.3])
    _write_raw(tmp_path / 'a.raw', [t, v], ['time', 'v(x)'])
    w = behav_post.read_raw(tmp_path / 'a.raw')
    assert list(w['time']) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(w['v(x)']) == [0.0, 0.1, 0.2, 0.3]


def test_read_raw_garbled_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    _write_raw(tmp_path / 'b.raw', [t, t], ['time', 'v(x)'], garble=True)
    with pytest.raises(measure.MeasureError):
        behav_post.read_raw(tmp_path / 'b.raw')
    _write_raw(tmp_path / 'c.raw', [t[::-1], t], ['time', 'v(x)'])
    with pytest.raises(measure.MeasureError):
        behav_post.read_raw(tmp_path / 'c.raw')
    (tmp_path / 'd.raw').write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(measure.MeasureError):
        behav_post.read_raw(tmp_path / 'd.raw')


def test_pulse_widths_both_orders(tmp_path):
    # up first then dn (ref leads), and dn first then up (divider leads): widths 70/50 and 50/80 ps
    rows = [(0.0, '0', '0'),
            (1.000e-9, '1', '0'), (1.020e-9, '1', '1'), (1.070e-9, '0', '0'),
            (5.000e-9, '0', '1'), (5.030e-9, '1', '1'), (5.080e-9, '0', '0')]
    w = np.sort(behav_post.pulse_widths(rows, 0.0, 1e-8))
    assert np.allclose(w, [50e-12, 50e-12, 70e-12, 80e-12])
    with pytest.raises(measure.MeasureError):
        behav_post.pulse_widths(rows, 2e-8, 3e-8)     # no pulse in the window


def test_read_events_garbled_fails(tmp_path):
    p = tmp_path / 'e.txt'
    p.write_text("**** Results Data ****\n\nTime or Step\nup\ndn\n\nnot a table\n")
    with pytest.raises(measure.MeasureError):
        behav_post.read_events(p)
