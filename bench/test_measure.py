"""Tests of bench/measure.py: known-answer signals, both orders of unequal values, and garbled inputs that
must fail with MeasureError. Run: python3 -m pytest bench -q"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                       # noqa: E402
from measure import MeasureError                          # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 0.7
F0 = 4e9                   # the output frequency
TS = 1e-12                 # simulator step of the benches: 250 steps a period at 4 GHz
FREF = 250e6


def write(path, t, *vs, digits=15, header=None):
    """Write like ngspice's wrdata: (time, value) pairs, one row a time point, numdgt=digits."""
    cols = []
    for v in vs:
        cols += [t, v]
    data = np.column_stack(cols)
    head = ' '.join(f"{x:<16}" for h in header for x in ('time', h)) if header else ''
    np.savetxt(path, data, fmt=f" %.{digits}e", delimiter='', header=head, comments='', newline=' \n')
    return str(path)


def sine(n_per=60, f=F0):
    t = np.arange(0, n_per / f, TS)
    return t, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * f * t)


def square(n_per=60, f=F0, tr=10e-12, delay=0.0, ts=TS):
    """Trapezoid clock 0..VDD, 50 % duty, linear edges of tr, delayed by `delay`: the rising VDD/2
    crossings fall at delay + k/f + tr/2 exactly."""
    t = np.arange(0, n_per / f, ts)
    ph = np.mod(t - delay, 1 / f)
    th = 0.5 / f
    v = np.where(ph < tr, ph / tr, np.where(ph < th, 1.0,
                 np.where(ph < th + tr, 1 - (ph - th) / tr, 0.0)))
    return t, VDD * v


def cli(*args):
    r = subprocess.run([sys.executable, os.path.join(HERE, 'measure.py'), *args],
                       capture_output=True, text=True)
    return r.returncode, r.stdout.strip(), r.stderr.strip()


# ---------------------------------------------------------------------------------------------------------
# Known answers

def test_sine_frequency_from_file(tmp_path):
    t, v = sine()
    d = m.read_wrdata(write(tmp_path / 's.txt', t, v), ['v(out0)'])
    assert d['t'][0] == 0 and len(d['v(out0)']) == len(t)
    assert m.frequency(d['t'], d['v(out0)'], VDD / 2) == pytest.approx(F0, rel=1e-6)


def test_square_crossings_and_frequency(tmp_path):
    t, v = square()
    d = m.read_wrdata(write(tmp_path / 'q.txt', t, v, digits=8), 'v(out0)')
    rise = m.crossings(d['t'], d['v(out0)'], VDD / 2, 'rise')
    fall = m.crossings(d['t'], d['v(out0)'], VDD / 2, 'fall')
    k = np.arange(len(rise))
    assert np.allclose(rise, k / F0 + 5e-12, atol=1e-16)
    assert np.allclose(fall[:len(k)], k / F0 + 0.5 / F0 + 5e-12, atol=1e-16)
    assert m.frequency(d['t'], d['v(out0)'], VDD / 2, settle=20, periods=30) == pytest.approx(F0, rel=1e-9)


def test_header_and_several_vectors(tmp_path):
    t, a = sine()
    _, b = square()
    p = write(tmp_path / 'h.txt', t, a, b, header=['v(a)', 'v(b)'])
    assert m.read_header(p) == ['v(a)', 'v(b)']
    d = m.read_wrdata(p, ['V(a)', 'v(b)'])
    assert np.array_equal(d['v(b)'], np.round(b, 20)) or np.allclose(d['v(b)'], b)
    with pytest.raises(MeasureError, match="header"):
        m.read_wrdata(p, ['v(b)', 'v(a)'])


def edge_trains(offset, n=80, t0=2e-9):
    ref = t0 + np.arange(n) / FREF
    return ref, ref + offset


@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_edge_offsets_known(offset):
    ref, div = edge_trains(offset)
    off = m.edge_offsets(ref, div)
    assert np.allclose(off, offset, atol=1e-18)
    assert m.lock_phase(ref, div, last=50) == pytest.approx(7e-12, abs=1e-18)


def test_offsets_both_orders():
    """a leads b and b leads a: opposite signs, the same magnitude."""
    ref, div = edge_trains(12e-12)
    ab = m.edge_offsets(ref, div)           # reference edges 1.. (edge 0 precedes the first divider edge)
    ba = m.edge_offsets(div, ref)           # every edge of the other train
    assert len(ba) == len(ab) + 1
    assert np.allclose(ab, -ba[1:], atol=1e-18)
    assert np.all(ab > 0) and np.all(ba < 0)
    assert m.lock_phase(ref, div) == pytest.approx(m.lock_phase(div, ref), abs=1e-18)


def test_lock_phase_takes_last_cycles_only():
    ref = 1e-9 + np.arange(200) / FREF
    div = ref + np.where(np.arange(200) < 120, 300e-12, 3e-12)   # large offset early, 3 ps at the end
    div[-50:-49] += 2e-12                                          # the worst of the last 50: 5 ps
    assert m.lock_phase(ref, div, last=50) == pytest.approx(5e-12, abs=1e-18)
    assert m.lock_phase(ref, div, last=100) == pytest.approx(300e-12, abs=1e-18)


def test_last_reference_edge_cut_by_data_end():
    ref, div = edge_trains(10e-12)
    off = m.edge_offsets(ref, div[:-1])          # the last divider edge fell after the end of the run
    assert len(off) == len(ref) - 2              # the first precedes the first divider edge, the last is cut
    assert m.lock_phase(ref, div[:-1], last=50) == pytest.approx(10e-12, abs=1e-18)


def test_lock_phase_cli_known(tmp_path):
    """Reference and divider at 250 MHz with 20 ps edges, the divider 8 ps late: 8 ps either way round."""
    t, vr = square(n_per=60, f=FREF, tr=20e-12, ts=4e-12)
    _, vd = square(n_per=60, f=FREF, tr=20e-12, delay=8e-12, ts=4e-12)
    p = write(tmp_path / 'l.txt', t, vr, vd)
    rc, out, err = cli('lockphase', p, '--ref', 'v(ref)', '--div', 'v(div)', '--level', str(VDD / 2))
    assert rc == 0, err
    assert float(out) == pytest.approx(8.0, abs=1e-3)
    rc, out, err = cli('lockphase', p, '--ref', 'v(div)', '--div', 'v(ref)', '--vdd', str(VDD),
                       '--names', 'v(ref),v(div)')      # roles swapped: the divider leads by 8 ps
    assert rc == 0, err
    assert float(out) == pytest.approx(8.0, abs=1e-3)


def test_step_response_known():
    """Reference steps by 20 ps; the divider follows a first-order settle y(k) = s (1 - a^k)."""
    s, a, d0 = 20e-12, 0.8, 4e-12
    k_all = np.arange(-40, 130)
    nominal = 1e-6 + k_all / FREF
    ref = nominal + np.where(k_all >= 0, s, 0.0)
    y_true = np.where(k_all >= 0, s * (1 - a ** np.maximum(k_all, 0)), 0.0)
    div = nominal + d0 + y_true
    t_step = 1e-6 - 1e-9
    y = m.step_response(ref, div, t_step, n=100)
    assert np.allclose(y, y_true[k_all >= 0][:100], atol=1e-17)
    yn = m.step_response(ref, div, t_step, n=100, step=s)
    assert yn[0] == pytest.approx(0, abs=1e-6) and yn[-1] == pytest.approx(1, abs=1e-6)


def clock_from_edges(t, rises, f=FREF, tr=20e-12):
    """A 50 % clock whose k-th rising edge starts at rises[k] (linear edges of tr): mid crossing rises + tr/2."""
    k = np.clip(np.searchsorted(rises, t, side='right') - 1, 0, len(rises) - 1)
    ph = t - rises[k]
    th = 0.5 / f
    v = np.where(ph < 0, 0.0, np.where(ph < tr, ph / tr, np.where(ph < th, 1.0,
                 np.where(ph < th + tr, 1 - (ph - th) / tr, 0.0))))
    return VDD * v


def test_step_cli(tmp_path):
    """The same first-order settle through waveforms, the file and the command line (ps and normalised)."""
    s, a, d0 = 20e-12, 0.7, 3e-12
    k_all = np.arange(-22, 104)
    nominal = 1.2e-7 + 1e-9 + k_all / FREF
    y_true = np.where(k_all >= 0, s * (1 - a ** np.maximum(k_all, 0)), 0.0)
    t = np.arange(nominal[0] - 2e-9, nominal[-1] + 2e-9, 4e-12)
    vr = clock_from_edges(t, nominal + np.where(k_all >= 0, s, 0.0))
    vd = clock_from_edges(t, nominal + d0 + y_true)
    p = write(tmp_path / 'st.txt', t, vr, vd, header=['v(ref)', 'v(div)'])
    args = ('step', p, '--ref', 'v(ref)', '--div', 'v(div)', '--level', '0.35', '--tstep', '1.2e-7')
    rc, out, err = cli(*args)
    assert rc == 0, err
    y = np.array(out.split(), dtype=float)
    assert len(y) == 100
    assert np.allclose(y, y_true[k_all >= 0][:100] * 1e12, atol=1e-3)
    rc, out, err = cli(*args, '--step', '20e-12', '--n', '60')
    assert rc == 0, err
    yn = np.array(out.split(), dtype=float)
    assert len(yn) == 60 and abs(yn[0]) < 1e-4 and abs(yn[-1] - 1) < 1e-4


def test_constant_current_power(tmp_path):
    t = np.arange(40001) * 10e-12                 # 0 .. 400 ns
    i = np.full_like(t, -4e-3)                    # the supply delivers 4 mA: ngspice reports -4 mA
    p = write(tmp_path / 'i.txt', t, i)
    d = m.read_wrdata(p, ['i(vvdd)'])
    assert m.mean_power(d['t'], d['i(vvdd)'], VDD, 200e-9, 400e-9) == pytest.approx(2.8e-3, rel=1e-12)
    assert m.mean_power(t, -i, VDD, 200e-9, 400e-9) == pytest.approx(2.8e-3, rel=1e-12)
    rc, out, err = cli('power', p, '--col', 'i(vvdd)', '--vdd', '0.7', '--from', '200e-9', '--to', '400e-9')
    assert rc == 0, err
    assert float(out) == pytest.approx(2.8, rel=1e-6)


def test_power_window_interpolated():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([0.0, -2e-3, 0.0])               # triangle: |i| from 0.5 to 1.5 ns averages 1.5 mA
    assert m.mean_power(t, i, 1.0, 0.5e-9, 1.5e-9) == pytest.approx(1.5e-3, rel=1e-12)


def test_freq_cli(tmp_path):
    t, v = sine()
    p = write(tmp_path / 's.txt', t, v)
    rc, out, err = cli('freq', p, '--col', 'v(out0)', '--level', '0.35')
    assert rc == 0, err
    assert float(out) == pytest.approx(F0, rel=1e-6)
    rc, out, err = cli('freq', p, '--col', 'v(out0)')
    assert rc == 2 and '--level' in err and out == ''


NGSPICE_DECK = """* measure.py against a file that ngspice itself wrote
Vref ref 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)
R1 ref a 200
C1 a 0 20f
Vvdd vdd 0 0.7
Rload vdd 0 1k
.control
set numdgt=15
tran 1p 110n
wrdata ng.txt v(ref) v(a) i(vvdd)
.endc
.end
"""


@pytest.mark.skipif(not shutil.which('ngspice'), reason="ngspice not installed")
def test_ngspice_wrdata(tmp_path):
    """A 250 MHz pulse with 20 ps edges through 200 ohm into 20 fF (4 ps RC), and a 1 k load on 0.7 V:
    0.49 mW, with the supply current reported negative."""
    (tmp_path / '.spiceinit').write_text('set num_threads=1\n')
    (tmp_path / 'ng.sp').write_text(NGSPICE_DECK)
    r = subprocess.run(['ngspice', '-b', 'ng.sp'], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    p = str(tmp_path / 'ng.txt')
    d = m.read_wrdata(p, ['v(ref)', 'v(a)', 'i(vvdd)'])
    assert d['i(vvdd)'].max() < 0
    fr = m.frequency(d['t'], d['v(ref)'], 0.35, settle=5, periods=20)
    assert fr == pytest.approx(FREF, rel=1e-9)
    er = m.crossings(d['t'], d['v(ref)'], 0.35)
    ea = m.crossings(d['t'], d['v(a)'], 0.35)
    # a ramp of tr through RC: v_a = (t - tau (1 - exp(-t/tau))) / tr, the mid crossing where that is 1/2
    tau, tr = 4e-12, 20e-12
    tt = np.linspace(0, tr, 200001)
    t_mid = tt[np.argmin(np.abs(tt - tau * (1 - np.exp(-tt / tau)) - tr / 2))]
    assert m.lock_phase(er, ea, last=20) == pytest.approx(t_mid - tr / 2, rel=1e-3)
    rc, out, err = cli('power', p, '--names', 'v(ref),v(a),i(vvdd)', '--col', 'i(vvdd)', '--vdd', '0.7',
                       '--from', '10e-9', '--to', '110e-9')
    assert rc == 0, err
    assert float(out) == pytest.approx(0.49, rel=1e-9)


# ---------------------------------------------------------------------------------------------------------
# Garbled inputs

def test_missing_edge():
    ref, div = edge_trains(5e-12)
    with pytest.raises(MeasureError, match="missing edge"):
        m.edge_offsets(ref, np.delete(div, 40))
    with pytest.raises(MeasureError, match="missing edge"):
        m.lock_phase(ref, np.delete(div, 60))
    with pytest.raises(MeasureError, match="missing edge"):
        m.lock_phase(ref, np.array([]))


def test_extra_edge():
    ref, div = edge_trains(5e-12)
    with pytest.raises(MeasureError, match="extra edge"):
        m.lock_phase(ref, np.sort(np.append(div, div[60] + 1.5e-9)))


def test_unlocked_divider_is_missing_edges():
    ref, _ = edge_trains(0)
    div = ref[0] + 5e-12 + np.arange(60) * 1.3 / FREF     # divider 30 % slow: edges drift apart
    with pytest.raises(MeasureError, match="missing edge"):
        m.edge_offsets(ref, div)


def test_too_few_periods():
    t, v = sine(n_per=30)
    with pytest.raises(MeasureError, match="too few periods"):
        m.frequency(t, v, VDD / 2)
    with pytest.raises(MeasureError, match="too few periods"):
        m.frequency(t, np.full_like(t, 0.1), VDD / 2)


def test_too_few_cycles_for_lock_phase():
    ref, div = edge_trains(5e-12, n=30)
    with pytest.raises(MeasureError, match="too few reference cycles"):
        m.lock_phase(ref, div, last=50)


def test_irregular_period_and_coarse_steps():
    t, v = square()
    v[(t > 29.9 / F0) & (t < 30.9 / F0)] = 0.0     # one missing pulse inside the window
    with pytest.raises(MeasureError, match="irregular"):
        m.frequency(t, v, VDD / 2)
    t, v = sine()
    with pytest.raises(MeasureError, match="too coarse"):
        m.frequency(t[::10], v[::10], VDD / 2)      # 25 steps a period


def test_power_window_outside_data():
    t = np.arange(0, 100e-9, 10e-12)
    i = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError, match="outside"):
        m.mean_power(t, i, VDD, 50e-9, 200e-9)
    with pytest.raises(MeasureError, match="reversed"):
        m.mean_power(t, i, VDD, 80e-9, 40e-9)


def good_text(n=100):
    t = np.arange(n) * 1e-12
    return ''.join(f" {x:.8e}  {0.35:.8e} \n" for x in t)


@pytest.mark.parametrize("name, text, match", [
    ("empty", "", "empty"),
    ("blank", "\n  \n", "empty"),
    ("nan", good_text().replace(" 3.50000000e-01 \n", " nan \n", 1), "nan"),
    ("inf", good_text().replace(" 3.50000000e-01 \n", " -inf \n", 1), "inf"),
    ("truncated field", good_text()[:-5], "truncated"),
    ("truncated row", good_text() + " 1.00000000e-10 \n", "truncated"),
    ("non-numeric", good_text().replace("3.50000000e-01", "3.5x000000e-01", 1), "not a number"),
    ("odd columns", good_text().replace(" \n", " 1.0 \n", 1), "odd"),
    ("decreasing time", good_text().replace(" 5.00000000e-12 ", " 3.00000000e-12 "), "decreases"),
    ("repeated time", good_text().replace(" 5.00000000e-12 ", " 4.00000000e-12 "), "repeats"),
    ("time in ns", ''.join(f" {k * 0.02:.8e}  0.35 \n" for k in range(100)), "wrong units"),
    ("time in ps", ''.join(f" {k * 1.0:.8e}  0.35 \n" for k in range(100)), "wrong units"),
    ("tiny steps", ''.join(f" {k * 1e-19:.8e}  0.35 \n" for k in range(100)), "wrong units"),
    ("millivolts", good_text().replace("3.50000000e-01", "3.50000000e+02"), "volts"),
])
def test_garbled_file(tmp_path, name, text, match):
    p = tmp_path / 'g.txt'
    p.write_text(text)
    with pytest.raises(MeasureError, match=match):
        m.read_wrdata(str(p), ['v(x)'])


def test_wrong_column_count_for_names(tmp_path):
    p = tmp_path / 'c.txt'
    p.write_text(good_text())
    with pytest.raises(MeasureError, match="expected 4"):
        m.read_wrdata(str(p), ['v(a)', 'v(b)'])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        m.read_wrdata(str(tmp_path / 'none.txt'), ['v(x)'])


def test_cli_errors_exit_2(tmp_path):
    p = tmp_path / 'e.txt'
    p.write_text('')
    rc, out, err = cli('freq', str(p), '--col', 'v(x)', '--level', '0.35')
    assert rc == 2 and out == '' and 'empty' in err
    t, v = sine()
    p = write(tmp_path / 's.txt', t, v, header=['v(out0)'])
    rc, out, err = cli('freq', p, '--col', 'v(out9)', '--level', '0.35')
    assert rc == 2 and 'no vector v(out9)' in err
    rc, out, err = cli('power', p, '--col', 'v(out0)', '--vdd', '0.7', '--from', '0', '--to', '1e-6')
    assert rc == 2 and 'outside' in err


def test_nearest_offsets_marks_unmatched_edges():
    # known answer: divider 5 ps late on the first two edges, absent near the third, 3 ps early on the fourth
    t_ref = np.array([0, 4e-9, 8e-9, 12e-9])
    t_div = np.array([5e-12, 4e-9 + 5e-12, 12e-9 - 3e-12])
    off = m.nearest_offsets(t_ref, t_div)
    assert np.allclose(off[[0, 1, 3]], [5e-12, 5e-12, -3e-12])
    assert np.isnan(off[2])


def test_nearest_offsets_needs_two_reference_edges():
    with pytest.raises(MeasureError):
        m.nearest_offsets(np.array([1e-9]), np.array([1e-9]))


def test_edges_after_keeps_edges_after_release_only():
    # known answer: 250 MHz square waves, the divider 10 ps late; release at 5 ns keeps edges 6, 10, 14 ns
    t = np.linspace(0, 16e-9, 16001)
    ref = np.where((t % 4e-9) >= 2e-9, 0.7, 0.0)
    div = np.where(((t - 10e-12) % 4e-9) >= 2e-9, 0.7, 0.0)
    er, ed = m.edges_after(t, ref, div, 0.35, 5e-9)
    assert np.allclose(er, [6e-9, 10e-9, 14e-9], atol=1e-12)
    assert np.allclose(ed - er, 10e-12, atol=1e-12)


def test_edges_after_garbled_waveform_fails():
    t = np.linspace(0, 16e-9, 101)
    bad = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        m.edges_after(t, bad, bad, 0.35, 5e-9)


# ---------------------------------------------------------------------------------------------------------
# Quadrature (quad bench): known answers, both orders, garbled inputs

def four_phases(spacings_deg, n_per=40, f=F0, tr=10e-12, ts=TS):
    """Four trapezoid clocks whose rising VDD/2 crossings follow one another by `spacings_deg` (the first
    three; the fourth closes the period)."""
    delays = np.concatenate([[0.0], np.cumsum(spacings_deg[:3])]) / 360.0 / f
    out = [square(n_per, f, tr, d + 3e-12, ts) for d in delays]
    return out[0][0], [v for _, v in out]


@pytest.mark.parametrize("sp", [(90, 90, 90, 90), (85, 95, 90, 90), (95, 85, 90, 90), (90, 90, 93, 87),
                                (87, 90, 90, 93)])
def test_quadrature_known(sp):
    t, vs = four_phases(sp)
    mean, err, f, duty = m.quad_waveforms(t, vs, VDD / 2, settle=5, cycles=20)
    assert np.allclose(mean, sp, atol=1e-6)
    assert err == pytest.approx(max(abs(s - 90) for s in sp), abs=1e-6)
    assert f == pytest.approx(F0, rel=1e-9)
    assert duty == pytest.approx(0.5, abs=1e-6)


def test_quadrature_both_orders_of_unequal_spacings():
    # the same error whichever pair is wide and whichever is narrow; the spacings keep their places
    a = m.quadrature([np.arange(30) * 250e-12 + x * 1e-12 for x in (0, 60, 125, 187.5)], 2, 20)
    b = m.quadrature([np.arange(30) * 250e-12 + x * 1e-12 for x in (0, 65, 125, 187.5)], 2, 20)
    assert a[0] == pytest.approx([86.4, 93.6, 90.0, 90.0]) and a[1] == pytest.approx(3.6)
    assert b[0] == pytest.approx([93.6, 86.4, 90.0, 90.0]) and b[1] == pytest.approx(3.6)


def test_quadrature_uses_each_cycles_own_period():
    # a period that drifts by 1 % over the window: spacings in each cycle's degrees stay 90
    per = 250e-12 * (1 + 0.0005 * np.arange(40))
    e0 = np.concatenate([[0.0], np.cumsum(per)])
    edges = [e0[:-1] + k * per / 4 for k in range(4)]
    edges[0] = e0
    mean, err = m.quadrature(edges, 2, 30)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_quadrature_cli(tmp_path):
    t, vs = four_phases((88, 91, 90, 91))
    p = write(tmp_path / 'q.txt', t, *vs)
    rc, out, err = cli('quad', p, '--names', 'v(a),v(b),v(c),v(d)', '--cols', 'v(a),v(b),v(c),v(d)',
                       '--level', str(VDD / 2), '--settle', '5', '--cycles', '20')
    assert rc == 0, err
    w = [float(x) for x in out.split()]
    assert w[:4] == pytest.approx([88, 91, 90, 91], abs=1e-5)
    assert w[4] == pytest.approx(2.0, abs=1e-5) and w[5] == pytest.approx(4.0) and w[6] == pytest.approx(50, abs=1e-3)


def test_quadrature_phase_out_of_order():
    # p90 and p270 swapped: a phase's edge is missing between its neighbours
    t, vs = four_phases((90, 90, 90, 90))
    with pytest.raises(MeasureError, match="out of order or missing"):
        m.quad_waveforms(t, [vs[0], vs[3], vs[2], vs[1]], VDD / 2, 5, 20)


def test_quadrature_missing_phase_edges():
    t, vs = four_phases((90, 90, 90, 90))
    v = vs[2].copy()
    v[(t > 5e-9) & (t < 5.3e-9)] = 0.0          # one edge of p180 lost
    with pytest.raises(MeasureError, match="out of order or missing"):
        m.quad_waveforms(t, [vs[0], vs[1], v, vs[3]], VDD / 2, 5, 20)


def test_quadrature_too_few_cycles_and_coarse_steps():
    t, vs = four_phases((90, 90, 90, 90), n_per=20)
    with pytest.raises(MeasureError, match="too few cycles"):
        m.quad_waveforms(t, vs, VDD / 2, 5, 20)
    t, vs = four_phases((90, 90, 90, 90), ts=2e-12)   # 125 steps a period
    with pytest.raises(MeasureError, match="too coarse"):
        m.quad_waveforms(t, vs, VDD / 2, 5, 20)


def test_quadrature_unsettled_ring():
    e0 = np.arange(40) * 250e-12
    wander = np.linspace(-8, 8, 40) / 360 * 250e-12     # p90 wanders by 12 deg across the window
    edges = [e0, e0 + 62.5e-12 + wander, e0 + 125e-12, e0 + 187.5e-12]
    with pytest.raises(MeasureError, match="not settled"):
        m.quadrature(edges, 2, 30)


@pytest.mark.parametrize("bad, match", [
    ([np.arange(30.0)] * 3, "4 phases"),
    ([np.arange(30.0), np.arange(30.0)[::-1], np.arange(30.0), np.arange(30.0)], "not strictly increasing"),
    ([np.arange(30.0), np.full(30, np.nan), np.arange(30.0), np.arange(30.0)], "NaN"),
])
def test_quadrature_garbled_edges(bad, match):
    with pytest.raises(MeasureError, match=match):
        m.quadrature(bad, 2, 20)


def test_quadrature_cli_garbled(tmp_path):
    t, vs = four_phases((90, 90, 90, 90))
    p = write(tmp_path / 'q.txt', t, *vs)
    rc, out, err = cli('quad', p, '--names', 'a,b,c,d', '--cols', 'a,b,c', '--level', '0.35')
    assert rc == 2 and 'not 4' in err
    rc, out, err = cli('quad', p, '--names', 'a,b,c,d', '--cols', 'a,b,c,e', '--level', '0.35')
    assert rc == 2 and 'no vector e' in err


# ---------------------------------------------------------------------------------------------------------
# Threshold by constant current and the known answer of the draws

def subthreshold(vg, vth, n=1.5, vt=0.0343, i0=1e-7):
    """Drain current of an ideal device: i0 at vg = vth, e-fold every n*vt above (below and above vth)."""
    return i0 * np.exp((vg - vth) / (n * vt))


def test_level_crossing_known():
    vg = np.arange(0, 0.7, 2e-3)
    vth = np.array([0.25, 0.3, 0.3171, 0.4])
    y = np.column_stack([subthreshold(vg, v) for v in vth])
    assert m.level_crossing(vg, y, 1e-7) == pytest.approx(vth, abs=1e-9)
    # negative currents (ngspice's sign into a drain source) read the same
    assert m.level_crossing(vg, -y, 1e-7) == pytest.approx(vth, abs=1e-9)


def test_vth_known_answer_recovers_sigma_and_slope():
    rng = np.random.default_rng(7)
    drawn = 0.015 * rng.standard_normal(400)
    vg = np.arange(0, 0.7, 2e-3)
    y = np.column_stack([subthreshold(vg, 0.3 - d) for d in drawn])    # delvtrand lowers |Vth|
    sm, sd, slope = m.vth_known_answer(vg, y, drawn, 1e-7)
    assert sm == pytest.approx(sd, rel=1e-6) and slope == pytest.approx(-1.0, abs=1e-6)
    # both orders: a device list given in reverse measures the same
    sm2, sd2, slope2 = m.vth_known_answer(vg, y[:, ::-1], drawn[::-1], 1e-7)
    assert (sm2, sd2) == pytest.approx((sm, sd)) and slope2 == pytest.approx(slope)


def test_vth_known_answer_catches_a_draw_not_applied():
    rng = np.random.default_rng(8)
    drawn = 0.015 * rng.standard_normal(200)
    vg = np.arange(0, 0.7, 2e-3)
    y = np.column_stack([subthreshold(vg, 0.3 - 0.5 * d) for d in drawn])  # half the draw applied
    sm, sd, slope = m.vth_known_answer(vg, y, drawn, 1e-7)
    assert sm == pytest.approx(0.5 * sd, rel=1e-6) and slope == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("case, match", [
    ("no crossing", "does not cross"),
    ("starts above", "does not cross"),
    ("few devices", "at least 100"),
    ("count differs", "draws given"),
    ("nan", "NaN"),
    ("sweep reversed", "not strictly increasing"),
    ("all equal", "all equal"),
])
def test_vth_known_answer_garbled(case, match):
    vg = np.arange(0, 0.7, 2e-3)
    drawn = 0.015 * np.random.default_rng(9).standard_normal(150)
    y = np.column_stack([subthreshold(vg, 0.3 - d) for d in drawn])
    target = 1e-7
    if case == "no crossing":
        target = 1.0
    elif case == "starts above":
        target = 1e-15
    elif case == "few devices":
        drawn, y = drawn[:50], y[:, :50]
    elif case == "count differs":
        drawn = drawn[:-1]
    elif case == "nan":
        y[10, 3] = np.nan
    elif case == "sweep reversed":
        vg = vg[::-1]
    elif case == "all equal":
        drawn = np.zeros_like(drawn)
        y = np.column_stack([subthreshold(vg, 0.3 + 1e-3 * k) for k in range(150)])
    with pytest.raises(MeasureError, match=match):
        m.vth_known_answer(vg, y, drawn, target)


def test_vthkat_cli(tmp_path):
    rng = np.random.default_rng(10)
    vg = np.arange(0, 0.7, 2e-3)
    names, cols, lines = [], [], []
    for grp, m_f, n in (("kn", 1, 120), ("kn4", 4, 110)):
        for k in range(n):
            d = 0.015 / np.sqrt(m_f) * rng.standard_normal()
            name = f"n{grp}_{k}"
            names.append(f"i(vd_{name})")
            cols.append(m_f * subthreshold(vg, 0.3 - d))
            lines.append(f"{name} {m_f} {d:.9e}\n")
    p = write(tmp_path / 'k.txt', vg, *cols, header=names)
    dr = tmp_path / 'k.draws'
    dr.write_text(''.join(lines))
    rc, out, err = cli('vthkat', p, '--draws', str(dr), '--target', '1e-7')
    assert rc == 0, err
    rows = {r.split()[0]: [float(x) for x in r.split()[1:]] for r in out.splitlines()}
    assert set(rows) == {'nkn', 'nkn4'}
    for g, (n, sm, sd, slope) in rows.items():
        assert sm == pytest.approx(sd, rel=1e-4) and slope == pytest.approx(-1, abs=1e-4)
    # a draws file with a garbled line fails
    dr.write_text(''.join(lines) + "nkn_x one 0.1\n")
    rc, out, err = cli('vthkat', p, '--draws', str(dr), '--target', '1e-7')
    assert rc == 2 and 'not' in err


def test_clock_counts_known():
    clk = 1e-9 + 0.25e-9 * np.arange(200)
    div = clk[[3, 19, 35, 52, 68]] + 30e-12
    assert m.clock_counts(clk, div).tolist() == [16, 16, 17, 16]


def test_clock_counts_divider_on_a_clock_edge():
    clk = 0.25e-9 * np.arange(1, 100)
    div = clk[[10, 26, 41]]
    assert m.clock_counts(clk, div).tolist() == [16, 15]


@pytest.mark.parametrize('clk, div, match', [
    (0.25e-9 * np.arange(1, 100), [5e-9], 'at least two'),
    (0.25e-9 * np.arange(10, 100), [1e-9, 5e-9], 'span'),
    (0.25e-9 * np.arange(1, 20), [1e-9, 6e-9], 'span'),
    (np.array([1e-9, 0.5e-9, 2e-9]), [1e-9, 2e-9], 'strictly increasing'),
    (0.25e-9 * np.arange(1, 100), [1e-9, np.nan], 'NaN'),
])
def test_clock_counts_garbled(clk, div, match):
    with pytest.raises(MeasureError, match=match):
        m.clock_counts(clk, div)


def test_first_pulse_known_and_garbled(tmp_path):
    t = np.arange(0, 40e-9, 1e-12)
    edges = np.array([5.0e-9, 9.0e-9, 13.0e-9])
    v = clock_from_edges(t, edges)                 # 20 ps linear edges: 10-90 % in 16 ps, high 2 ns
    tr, tf, rise = m.first_pulse(t, v, VDD, 6e-9)
    assert abs(tr - 9.01e-9) < 0.01e-12 and abs(tf - 11.01e-9) < 0.01e-12 and abs(rise - 16e-12) < 0.01e-12
    p = write(tmp_path / 'pu.txt', t, v, v, header=['v(a)', 'v(b)'])
    rc, out, err = cli('pulse', p, '--col', 'v(a)', '--vdd', str(VDD), '--after', '0')
    assert rc == 0, err
    assert np.allclose([float(x) for x in out.split()], [5.01e-9, 7.01e-9, 16e-12], atol=0.01e-12)
    with pytest.raises(MeasureError, match='no rising edge'):
        m.first_pulse(t, v, VDD, 14e-9)
    with pytest.raises(MeasureError, match='does not fall'):
        m.first_pulse(t, np.where(t > 30e-9, VDD, 0.0), VDD, 1e-9)
    rc, out, err = cli('pulse', p, '--col', 'v(c)', '--vdd', str(VDD), '--after', '0')
    assert rc == 2
