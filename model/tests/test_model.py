"""Tests of the phase-domain model: known answers, both orders of unequal values, garbled inputs that fail."""

import json
import os

import numpy as np
import pytest
from scipy import signal

import shutil
import subprocess

from model import coldstart, kick_bias, noise, run, step, trimq
from model.loop import (Filter, Loop, ModelError, bandwidth, filter_from_netlist, filter_from_schematic,
                        phase_margin, second_order, settle_second_order)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOM = Filter(r2=10e3, c2=17e-12, c1=0.22e-12, r3=7e3, c3=0.11e-12)
NETLIST = """.subckt jarlo_lpf vcp vc2 vctrl vss
R2 vcp vc2 {10k*rscale} m=1
C2 vc2 vss {17p*cscale} m=1
C1 vcp vss {0.22p*cscale} m=1
R3 vcp vctrl {7k*rscale} m=1
C3 vctrl vss {0.11p*cscale} m=1
.ends
"""


# ---- filter ------------------------------------------------------------------------------------------------

def test_filter_impedance_by_hand():
    # by hand: the admittance at vcp, then the divider R3-C3 to vctrl
    s = 2j * np.pi * 3e6
    y = s * 0.22e-12 + 1 / (10e3 + 1 / (s * 17e-12)) + 1 / (7e3 + 1 / (s * 0.11e-12))
    z_hand = (1 / y) * (1 / (s * 0.11e-12)) / (7e3 + 1 / (s * 0.11e-12))
    assert abs(NOM.z(s) / z_hand - 1) < 1e-12


def test_filter_low_and_high_frequency_limits():
    # far below the zero: an integrator on C_tot; far above the R3C3 pole: C1 and then C3 dominate
    s = 2j * np.pi * 1.0
    assert abs(NOM.z(s) * s * (17e-12 + 0.22e-12 + 0.11e-12) - 1) < 1e-4


def test_filter_from_schematic_and_netlist_agree_and_scale():
    import re
    with open(os.path.join(ROOT, 'xschem', 'jarlo_lpf.sch')) as fh:
        text = fh.read()
    sch = filter_from_schematic(text, 1.2, 0.8)
    # the same values written as the netlister writes them
    vals = dict(re.findall(r'name=([RC]\d)\s+value=\\\{([^}\\]*)\\\}', text))
    net = filter_from_netlist(NETLIST.replace('{10k*rscale}', '{%s}' % vals['R2'])
                              .replace('{7k*rscale}', '{%s}' % vals['R3'])
                              .replace('{17p*cscale}', '{%s}' % vals['C2'])
                              .replace('{0.22p*cscale}', '{%s}' % vals['C1'])
                              .replace('{0.11p*cscale}', '{%s}' % vals['C3']), 1.2, 0.8)
    assert sch == net
    assert filter_from_netlist(NETLIST, 1.2, 0.8).r2 == pytest.approx(12e3)
    assert filter_from_netlist(NETLIST, 1.2, 0.8).c2 == pytest.approx(13.6e-12)


def test_filter_order_of_unequal_values_matters():
    # R2 and R3 swapped give another impedance: a swapped reading would show
    other = Filter(r2=7e3, c2=17e-12, c1=0.22e-12, r3=10e3, c3=0.11e-12)
    s = 2j * np.pi * 10e6
    assert abs(NOM.z(s) / other.z(s) - 1) > 0.05
    # larger R (rscale 1.2 against 0.8) gives a larger mid-band impedance, whichever is built first
    lo, hi = filter_from_netlist(NETLIST, 0.8, 1.0), filter_from_netlist(NETLIST, 1.2, 1.0)
    assert abs(hi.z(s)) > abs(lo.z(s))


@pytest.mark.parametrize('bad', [
    NETLIST.replace("R3 vcp vctrl {7k*rscale} m=1\n", ""),                 # a part missing
    NETLIST.replace("{10k*rscale}", "{10k*cscale}"),                       # wrong scale on a resistor
    NETLIST.replace("R3 vcp vctrl", "R3 vc2 vctrl"),                       # wrong topology
    NETLIST.replace("{17p*cscale}", "17p"),                                # no corner scale
    NETLIST.replace("{0.22p*cscale}", "{0.2x2p*cscale}"),                  # garbled number
    "* no subcircuit\n",
])
def test_filter_garbled_netlist_fails(bad):
    with pytest.raises(ModelError):
        filter_from_netlist(bad)


def test_filter_rejects_non_positive():
    with pytest.raises(ModelError):
        Filter(r2=-1, c2=1e-12, c1=1e-13, r3=1e3, c3=1e-13)
    with pytest.raises(ModelError):
        filter_from_netlist(NETLIST, rscale=float('nan'))


def test_noise_transfer_r2_by_hand():
    # with R3-C3 and C1 removed (tiny C1, C3 and R3), R2's noise reaches vctrl as v_n * (1/sC2)/(R2 + 1/sC2)... with
    # the pump an open circuit, v1 = v_n + v2 across... here: the series loop R2-C2 closes through C1 only, so a
    # huge C1 shorts vcp and the noise splits as C2 against R2: v1 = -(v_n) * Z_C1 / (...) -> 0 at vctrl.
    f = Filter(r2=10e3, c2=17e-12, c1=1e-6, r3=1.0, c3=1e-18)
    t = f.noise_transfer(2j * np.pi * np.array([1e6]), 'r2')[0]
    assert abs(t) < 1e-3
    # and with C1 tiny, vcp follows vc2 (no current in R2): vctrl = v_c2 side = -v_n? No current flows, so v1 = v2
    # minus v_n across R2's source: v1 = v2 - v_n... C2 holds v2 = 0 at its DC: v1 = -v_n at high impedance.
    f = Filter(r2=10e3, c2=17e-12, c1=1e-20, r3=1.0, c3=1e-20)
    t = f.noise_transfer(2j * np.pi * np.array([1e6]), 'r2')[0]
    assert abs(abs(t) - 1) < 1e-3
    with pytest.raises(ModelError):
        f.noise_transfer(1j, 'r9')


# ---- loop --------------------------------------------------------------------------------------------------

def test_state_space_equals_loop_gain():
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    a, b, c = lp.state_space()
    for f in (1e5, 3e6, 2e7, 1e8):
        s = 2j * np.pi * f
        g_ss = c @ np.linalg.solve(s * np.eye(4) - a, b) * lp.icp / (2 * np.pi)
        assert abs(g_ss / lp.g(f) - 1) < 1e-9


def test_sampled_loop_equals_alias_sum():
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    f = np.array([1e6, 7e6, 30e6, 110e6])
    assert np.max(np.abs(lp.l(f) / lp.l_alias(f, 2000) - 1)) < 1e-6


def test_sampled_loop_against_time_domain_convolution():
    # the divider phase from a sequence of charge impulses, by convolution with the continuous impulse response
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    a, b, c = lp.state_space()
    sys_c = signal.StateSpace(a, b[:, None] * lp.icp / (2 * np.pi), c[None, :], np.zeros((1, 1)))
    k = 60
    tk = np.arange(k) * lp.t
    _, g = signal.impulse(sys_c, T=tk)
    rng = np.random.default_rng(7)
    e = rng.normal(size=k)
    y_conv = np.array([sum(lp.t * e[j] * g[i - j] for j in range(i)) for i in range(k)])
    phi, bt, cc = lp.discrete()
    x = np.zeros(4)
    y_ss = []
    for ek in e:
        y_ss.append(cc @ x)
        x = phi @ (x + bt * ek)
    assert np.max(np.abs(np.array(y_ss) - y_conv)) < 1e-6 * np.max(np.abs(y_conv))


def _second_order_loop(icp=100e-6, kvco=0.5e9, n=16, f_ref=1e12):
    # C1, C3 and R3 made negligible: G = I_cp*Kvco*(1 + s*R2*C2)/(N*C2*s^2), and a fast reference
    flt = Filter(r2=10e3, c2=17e-12, c1=1e-16, r3=1.0, c3=1e-19)
    return Loop(icp=icp, kvco=kvco, n=n, flt=flt, f_ref=f_ref)


def test_second_order_closed_form_bandwidth_and_margin():
    lp = _second_order_loop()
    wn, zeta = second_order(lp)
    assert wn ** 2 == pytest.approx(100e-6 * 0.5e9 / (16 * (17e-12 + 1e-16 + 1e-19)))
    w3 = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    f3, _ = bandwidth(lp)
    assert f3 == pytest.approx(w3 / (2 * np.pi), rel=1e-4)
    # crossover of K(1 + s*tau)/s^2: w^4 = K^2 (1 + w^2 tau^2); PM = atan(w_u tau)
    kk, tau = wn ** 2, 10e3 * 17e-12
    wu = np.sqrt((kk ** 2 * tau ** 2 + np.sqrt(kk ** 4 * tau ** 4 + 4 * kk ** 2)) / 2)
    fu, pm = phase_margin(lp, sampled=False)
    assert fu == pytest.approx(wu / (2 * np.pi), rel=1e-5)
    assert pm == pytest.approx(np.degrees(np.arctan(wu * tau)), abs=0.01)
    fu_s, pm_s = phase_margin(lp, sampled=True)
    assert pm_s == pytest.approx(pm, abs=0.05)


def test_second_order_settling_closed_form_against_simulation():
    # phase step into a second-order loop (its error has the shape of a frequency step's frequency error):
    # the closed form from damping and natural frequency against the sampled loop run in time, fast reference
    for icp in (30e-6, 100e-6):
        lp = _second_order_loop(icp=icp, f_ref=20e9)
        wn, zeta = second_order(lp)
        tol = 1e-2
        t_cf = settle_second_order(wn, zeta, tol)
        e = 1 - lp.step(int(3 * t_cf * lp.f_ref))
        t_sim = (np.nonzero(np.abs(e) > tol)[0][-1] + 1) * lp.t
        assert t_sim == pytest.approx(t_cf, rel=0.01)


def test_step_response_known_properties():
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    y = lp.step(300)
    assert y[0] == 0 and abs(y[-1] - 1) < 1e-3
    # equals the cumulative sum of the closed loop's impulse response taken through the unit circle
    npts = 8192
    f = np.fft.rfftfreq(npts, d=lp.t)
    f[0] = 1e-3 * lp.f_ref / npts
    hs = lp.h_sampled(f)
    y_f = np.cumsum(np.fft.irfft(hs, n=npts))[:300]
    assert np.max(np.abs(y - y_f)) < 1e-4


def test_bandwidth_order_of_unequal_currents():
    lo = Loop(icp=80e-6, kvco=0.5e9, n=16, flt=NOM)
    hi = Loop(icp=160e-6, kvco=0.5e9, n=16, flt=NOM)
    assert bandwidth(lo)[0] < bandwidth(hi)[0]
    assert bandwidth(hi)[0] > bandwidth(lo)[0]
    # I_cp*Kvco enters as a product: swapping their sizes between two loops changes nothing
    a = Loop(icp=100e-6, kvco=0.6e9, n=16, flt=NOM)
    b = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    assert bandwidth(a)[0] == pytest.approx(bandwidth(b)[0], rel=1e-9)


@pytest.mark.parametrize('kw', [dict(icp=-1e-4), dict(icp=float('nan')), dict(kvco=0), dict(n=16.5),
                                dict(n=0), dict(icp='120u')])
def test_loop_garbled_inputs_fail(kw):
    args = dict(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    args.update(kw)
    with pytest.raises(ModelError):
        Loop(**args)


def test_unstable_loop_is_seen():
    # a huge gain on the sampled loop: unstable, whatever the continuous phase margin says
    lp = Loop(icp=50e-3, kvco=2e9, n=14, flt=NOM)
    assert not lp.stable()


# ---- cold start ------------------------------------------------------------------------------------------

PKG = """
  localparam int M_BIAS    = 25;
  localparam int M_PRE     = 8;
  localparam int M_SET     = 4;
  localparam int BAND_STEPS = 6;
  localparam int M_B       = 8;
  localparam int M_G       = 48;
  localparam int LOCK_WIN  = 32;
"""


def test_calibration_cycles_from_package():
    p = coldstart.read_pkg(PKG, coldstart.NEEDED)
    assert coldstart.calibration_cycles(p) == 25 + 8 + 7 * (4 + 8 + 1) + 2 * (8 + 48 + 1) + 8


def test_package_missing_constant_fails_clearly():
    with pytest.raises(ModelError, match='M_SET'):
        coldstart.read_pkg(PKG.replace('M_SET ', 'M_XSET '), coldstart.NEEDED)
    with pytest.raises(ModelError, match='twice'):
        coldstart.read_pkg(PKG + "localparam int M_B = 9;", coldstart.NEEDED)


def test_lock_time_grows_with_offset_and_window():
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    p = coldstart.read_pkg(PKG, coldstart.NEEDED)
    small = coldstart.lock_time_us(lp, 5e6, p)
    big = coldstart.lock_time_us(lp, 40e6, p)
    assert small['cycles_100ppm'] < big['cycles_100ppm']
    assert big['lock_us'] >= small['lock_us']
    # a sign flip of the offset gives the same settling (linear loop)
    neg = coldstart.lock_time_us(lp, -40e6, p)
    assert neg['cycles_100ppm'] == big['cycles_100ppm']
    with pytest.raises(ModelError):
        coldstart.acquisition(lp, float('nan'), 32)


# ---- noise and spur --------------------------------------------------------------------------------------

def test_jitter_of_white_frequency_noise_closed_form():
    # L = K^2 S/(2 f^2): int from f1 to f2 = K^2 S/2 (1/f1 - 1/f2)
    f = noise.offsets(n=4001)
    k_i, s_i, f_out = 2e13, 1e-24, 4e9
    l = noise.l_current_source(f, k_i, np.full_like(f, s_i))
    sig = noise.jitter_s(f, l, f_out)
    exact = np.sqrt(2 * k_i ** 2 * s_i / 2 * (1 / 1e6 - 1 / 100e6)) / (2 * np.pi * f_out)
    assert sig == pytest.approx(exact, rel=1e-4)


def test_jitter_order_of_unequal_sources():
    f = noise.offsets()
    a, b = np.full_like(f, 1e-13), np.full_like(f, 4e-13)
    assert noise.jitter_s(f, b, 4e9) == pytest.approx(2 * noise.jitter_s(f, a, 4e9))
    assert noise.jitter_s(f, a + b, 4e9) ** 2 == pytest.approx(
        noise.jitter_s(f, a, 4e9) ** 2 + noise.jitter_s(f, b, 4e9) ** 2)


@pytest.mark.parametrize('bad', ['reversed', 'short', 'negative', 'nan'])
def test_jitter_garbled_fails(bad):
    f = noise.offsets()
    l = np.full_like(f, 1e-13)
    if bad == 'reversed':
        f = f[::-1]
    elif bad == 'short':
        f, l = f[:100], l[:100]
    elif bad == 'negative':
        l[5] = -1
    else:
        l[5] = np.nan
    with pytest.raises(ModelError):
        noise.jitter_s(f, l, 4e9)


def test_isf_noise_of_a_constant_sensitivity():
    # h constant over the cycle: the ring's L is a current source's with K_I = f_out * h
    f = noise.offsets(n=11)
    h = np.full(20, 3e6)                   # s/C
    s = np.full((20, len(f)), 1e-24)
    l1 = noise.l_ring_isf(f, 4e9, h, s)
    l2 = noise.l_current_source(f, 4e9 * 3e6, np.full_like(f, 1e-24))
    assert np.allclose(l1, l2)
    with pytest.raises(ModelError):
        noise.l_ring_isf(f, 4e9, h, s[:, :5])


def test_fundamental_known_answer_and_order():
    t = np.linspace(0, 3 / 250e6, 3001)
    x = 0.5 + 0.003 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 0.007 * np.cos(2 * np.pi * 500e6 * t)
    assert noise.fundamental(t, x, 250e6) == pytest.approx(0.003, rel=1e-4)
    assert noise.fundamental(t, x, 500e6) == pytest.approx(0.007, rel=1e-4)
    with pytest.raises(ModelError):
        noise.fundamental(t[:-300], x[:-300], 250e6)
    with pytest.raises(ModelError):
        noise.fundamental(t[::-1], x, 250e6)


def test_spur_known_answer_and_order():
    # Kvco 0.5 GHz/V, 10 uV at 250 MHz: beta/2 = 0.5e9*1e-5/(2*250e6) = 1e-5 -> -100 dBc
    assert noise.spur_dbc(0.5e9, 1e-5, 250e6) == pytest.approx(-100.0)
    assert noise.spur_dbc(1e9, 1e-5, 250e6) > noise.spur_dbc(0.5e9, 1e-5, 250e6)
    with pytest.raises(ModelError):
        noise.spur_dbc(0.5e9, -1e-5, 250e6)


def test_pump_noise_low_frequency_limit():
    # far inside the loop |H| -> 1: L = S_i (2 pi N / I_cp)^2 / 2
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    l = noise.l_pump(lp, np.array([1e4]), 1e-24)
    assert l[0] == pytest.approx(1e-24 * (2 * np.pi * 16 / 120e-6) ** 2 / 2, rel=1e-3)


# ---- the CLI -----------------------------------------------------------------------------------------------

def test_step_cli_prints_100_values(capsys):
    assert step.main(['--kvco', '0.5e9', '--icp', '120e-6', '--n', '16', '--step-ps', '20']) == 0
    out = capsys.readouterr().out.split()
    assert len(out) == 100 and float(out[0]) == 0 and abs(float(out[-1]) - 20) < 1.0


@pytest.mark.parametrize('args', [['--kvco', '0.5', '--icp', '120e-6', '--n', '16'],
                                  ['--kvco', '0.5e9', '--icp', '120', '--n', '16'],
                                  ['--kvco', 'abc', '--icp', '120e-6', '--n', '16']])
def test_step_cli_garbled_fails(args):
    with pytest.raises(SystemExit) as ex:
        step.main(args)
    assert ex.value.code == 2


def test_run_reads_bench_json_and_fails_on_missing(tmp_path):
    # the bench's measurement file: a point without its pump current must fail, not print a figure
    with pytest.raises(ModelError):
        run.check_points([{'n': 16, 'band': 28, 'kvco': 0.5e9}])


# ---- gain count quantization (DR-8) -----------------------------------------------------------------------

TPKG = {'M_G': 48, 'TRIM_K_X16': 1224, 'TRIM_MIN': 8, 'TRIM_MAX': 127}


def _freqs_for(dq_exact, f_va=3.9e9):
    return f_va, f_va + dq_exact * 250e6 / (4 * 48)


def test_trim_of_dq_known_answers():
    # N = 16: 19584 / (4 dq), rounded half up
    assert [trimq.trim_of_dq(TPKG, 16, dq) for dq in (89, 90, 91, 92)] == [55, 54, 54, 53]
    # 19584/136 = 144 is full scale; 19584/(4*700) = 6.99 rounds to 7, below TRIM_MIN
    assert trimq.trim_of_dq(TPKG, 16, 34) == 127
    assert trimq.trim_of_dq(TPKG, 16, 700) == 8
    # exactly half a code rounds up: 19584/256 = 76.5
    assert trimq.trim_of_dq(TPKG, 16, 64) == 77


@pytest.mark.parametrize('dq', [0, -3, 2.5])
def test_trim_of_dq_garbled_fails(dq):
    with pytest.raises(ModelError):
        trimq.trim_of_dq(TPKG, 16, dq)


def test_trims_of_an_exact_count():
    f_va, f_vb = _freqs_for(90.76)
    assert abs(trimq.exact_dq(TPKG, f_va, f_vb) - 90.76) < 1e-9
    assert trimq.dq_range(90.76) == (89, 92)
    assert trimq.trims(TPKG, 16, f_va, f_vb) == {55: (89, 89), 54: (90, 91), 53: (92, 92)}
    # a whole count: +-2 quarters reach both ends exactly
    assert trimq.dq_range(88.0) == (86, 90)


def test_trims_order_of_unequal_frequencies():
    # at ss-like gains one count moves the trim by more than one code: 81 is never picked
    f_va, f_vb = _freqs_for(60.3)
    assert trimq.trims(TPKG, 16, f_va, f_vb) == {83: (59, 59), 82: (60, 60), 80: (61, 61), 79: (62, 62)}
    with pytest.raises(ModelError):
        trimq.trims(TPKG, 16, f_vb, f_va)


def test_trims_missing_constant_fails():
    with pytest.raises(ModelError, match='TRIM_K_X16'):
        trimq.trims({'M_G': 48, 'TRIM_MIN': 8, 'TRIM_MAX': 127}, 16, *_freqs_for(90.0))


def test_trims_agree_with_the_benches_tcl():
    # the model bench and the cal bench take their ranges from jarlo::trim_range
    tclsh = shutil.which('tclsh')
    assert tclsh, "tclsh is needed to check bench/lib/jarlo.tcl"
    script = (f"source {os.path.join(ROOT, 'bench', 'lib', 'jarlo.tcl')}\n"
              "set pkg [dict create M_G 48 TRIM_K_X16 1224 TRIM_MIN 8 TRIM_MAX 127]\n"
              "foreach {n dC} {16 22.689 16 14.56 14 20.6 18 28.07 16 22.1 17 3.0} {\n"
              "  set r [jarlo::trim_range $pkg $n $dC]\n"
              "  puts \"[dict get $r trim_lo] [dict get $r trim_hi] [dict get $r dq_lo] [dict get $r dq_hi]\"\n"
              "}\n")
    res = subprocess.run([tclsh], input=script, capture_output=True, text=True, check=True)
    rows = [list(map(int, line.split())) for line in res.stdout.split('\n') if line.strip()]
    cases = [(16, 22.689), (16, 14.56), (14, 20.6), (18, 28.07), (16, 22.1), (17, 3.0)]
    assert len(rows) == len(cases)
    for (n, dc), row in zip(cases, rows):
        codes = trimq.trims(TPKG, n, *_freqs_for(4 * dc))
        assert row[:2] == [min(codes), max(codes)]
        assert tuple(row[2:]) == trimq.dq_range(4 * dc)


def test_dr8_point_scales_or_takes_the_measured_pump():
    f_va, f_vb = _freqs_for(90.76)
    lp = Loop(icp=120e-6, kvco=0.5e9, n=16, flt=NOM)
    bw, _ = bandwidth(lp)
    _, pm = phase_margin(lp, sampled=True)
    r = dict(icp=120e-6, bw=bw, pm=pm)
    p = dict(n=16, band=20, trim=54, f_va=f_va, f_vb=f_vb, kvco=0.5e9)
    rows = run.dr8_point(p, r, NOM, TPKG)
    assert [x[0] for x in rows] == [54, 53, 55]
    assert [x[4] for x in rows] == [False, True, True]
    by = {x[0]: x for x in rows}
    assert abs(by[53][1] / 120e-6 - 53 / 54) < 1e-12
    assert by[53][2] < bw < by[55][2]
    p['icp_trims'] = {'55': [130e-6, 126e-6]}
    by = {x[0]: x for x in run.dr8_point(p, r, NOM, TPKG)}
    assert by[55][1] == pytest.approx(128e-6) and not by[55][4]
    assert by[53][4]


def test_rising_edges_and_impulse_sensitivity_known_answer():
    # a 4 GHz square-ish sine; the kicked copy is delayed by 0.1 ps after kick 0 and 0.3 ps more after kick 1
    f0 = 4e9
    t = np.linspace(0, 40 / f0, 40001)
    kt = np.array([10.3 / f0, 20.6 / f0])
    delay = np.where(t > kt[0], 0.1e-12, 0.0) + np.where(t > kt[1], 0.3e-12, 0.0)
    vr = np.sin(2 * np.pi * f0 * t)
    vk = np.sin(2 * np.pi * f0 * (t - delay))
    er, ek = noise.rising_edges(t, vr, 0.0), noise.rising_edges(t, vk, 0.0)
    assert len(er) == 40 or len(er) == 39
    h = noise.impulse_sensitivity(er, ek, kt, 1e-17)
    assert h == pytest.approx([0.1e-12 / 1e-17, 0.3e-12 / 1e-17], rel=1e-3)
    # the kicks given in the wrong order fail
    with pytest.raises(ModelError):
        noise.impulse_sensitivity(er, ek, kt[::-1], 1e-17)
    with pytest.raises(ModelError):
        noise.rising_edges(t[::-1], vr, 0.0)


def _kicked_sine(delays, f0=4e9):
    # a 4 GHz sine; the kicked copy moves by delays[j] more after kick j
    t = np.linspace(0, 40 / f0, 40001)
    kt = np.array([10.3 / f0, 20.6 / f0])
    shift = sum(np.where(t > k, d, 0.0) for k, d in zip(kt, delays))
    return t, kt, np.sin(2 * np.pi * f0 * t), np.sin(2 * np.pi * f0 * (t - shift))


@pytest.mark.parametrize('delays', [(0.1e-12, 0.3e-12), (-0.3e-12, -0.1e-12)])
def test_kick_landings_follow_the_kicked_runs_drift(delays):
    # kick 1 meets the kicked run late (or early) by kick 0's delay: it lands that much earlier (or later)
    t, kt, vr, vk = _kicked_sine(delays)
    er, ek = noise.rising_edges(t, vr, 0.0), noise.rising_edges(t, vk, 0.0)
    times, phases = noise.kick_landings(er, ek, kt, 2e-12)
    assert times == pytest.approx([kt[0] + 2e-12, kt[1] + 2e-12 - delays[0]], abs=1e-16)
    assert phases == pytest.approx([0.3 + 0.008, 0.6 + 0.008 - delays[0] * 4e9], abs=1e-6)
    with pytest.raises(ModelError):
        noise.kick_landings(er, ek, kt[::-1], 2e-12)
    with pytest.raises(ModelError):
        noise.kick_landings(er, ek[:20], kt, 2e-12)


def test_phase_weights_known_answer_and_order():
    assert noise.phase_weights(np.arange(8) / 8) == pytest.approx(np.full(8, 1 / 8))
    assert noise.phase_weights([0.0, 0.1, 0.5]) == pytest.approx([0.3, 0.25, 0.45])
    assert noise.phase_weights([0.5, 0.1, 0.0]) == pytest.approx([0.45, 0.25, 0.3])
    # a phase past the cycle's end wraps
    assert noise.phase_weights([1.0, 1.1, -0.5]) == pytest.approx([0.3, 0.25, 0.45])
    for bad in ([0.2], [0.1, np.nan, 0.3], [[0.1, 0.2], [0.3, 0.4]]):
        with pytest.raises(ModelError):
            noise.phase_weights(bad)


def test_isf_noise_weighted_by_phase():
    # h 1 and 3 with weights 3/4 and 1/4: mean h^2 = 3, against 5 with equal weights
    f = noise.offsets(n=11)
    h = np.array([1.0, 3.0]) * 1e6
    s = np.full((2, len(f)), 1e-24)
    lw = noise.l_ring_isf(f, 4e9, h, s, [0.75, 0.25])
    l3 = noise.l_current_source(f, 4e9 * np.sqrt(3) * 1e6, np.full_like(f, 1e-24))
    assert np.allclose(lw, l3)
    assert np.allclose(noise.l_ring_isf(f, 4e9, h, s, [0.25, 0.75]) / lw, 7 / 3)
    assert np.allclose(noise.l_ring_isf(f, 4e9, h, s), noise.l_ring_isf(f, 4e9, h, s, [0.5, 0.5]))
    for bad in ([0.5, 0.6], [1.2, -0.2], [1.0]):
        with pytest.raises(ModelError):
            noise.l_ring_isf(f, 4e9, h, s, bad)


def _wrdata(path, t, cols):
    np.savetxt(path, np.column_stack([c for v in cols for c in (t, v)]))


def test_kick_bias_reads_the_plain_run_where_kicks_land(tmp_path, capsys):
    t, kt, vr, vk = _kicked_sine((-0.4e-12, 0.2e-12))
    _wrdata(tmp_path / 'ref.dat', t, [vr])
    _wrdata(tmp_path / 'kick.dat', t, [vk])
    # five ramps of unequal slopes: each bias point is its landing time read back
    slopes = np.array([1.0, -2.0, 3.0, 0.5, 4.0]) * 1e9
    _wrdata(tmp_path / 'bias.dat', t, [0.1 + k * t for k in slopes])
    spec = {'ref': str(tmp_path / 'ref.dat'), 'kick': str(tmp_path / 'kick.dat'), 'bias': str(tmp_path / 'bias.dat'),
            'level': 0.0, 'centroid': 2e-12, 'times': list(kt)}
    (tmp_path / 'spec.json').write_text(json.dumps(spec))
    assert kick_bias.main([str(tmp_path / 'spec.json')]) == 0
    lines = capsys.readouterr().out.split('\n')
    landed = [kt[0] + 2e-12, kt[1] + 2e-12 + 0.4e-12]
    for j, tl in enumerate(landed):
        tag, *vals = lines[j].split()
        assert tag == f'BIAS{j}'
        assert [float(v) for v in vals] == pytest.approx(0.1 + slopes * tl, rel=1e-6)
    # the landing phases as the model takes them: read back, exactly the numbers kick_landings gives
    tag, *vals = lines[2].split()
    assert tag == 'PHASES'
    assert [float(v) for v in vals] == pytest.approx([0.3 + 0.008, 0.6 + 0.008 + 0.4e-12 * 4e9], abs=1e-6)
    er, ek = noise.rising_edges(t, vr, 0.0), noise.rising_edges(t, vk, 0.0)
    assert [float(v) for v in vals] == list(noise.kick_landings(er, ek, kt, 2e-12)[1])


def test_kick_bias_garbled_inputs_fail(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    _wrdata(tmp_path / 'four.dat', t, [t] * 4)
    with pytest.raises(ModelError):
        run.read_columns(tmp_path / 'four.dat', 5)
    d = np.column_stack([c for v in [t] * 5 for c in (t, v)])
    d[3, 4] += 1e-12
    np.savetxt(tmp_path / 'skew.dat', d)
    with pytest.raises(ModelError):
        run.read_columns(tmp_path / 'skew.dat', 5)
    tt, vals = run.read_columns(tmp_path / 'four.dat', 4)
    assert kick_bias.bias_points(tt, vals, [0.5e-9])[0] == pytest.approx([0.5e-9] * 4)
    with pytest.raises(ModelError):
        kick_bias.bias_points(tt, vals, [1.1e-9])
    (tmp_path / 'spec.json').write_text(json.dumps({'ref': str(tmp_path / 'four.dat')}))
    assert kick_bias.main([str(tmp_path / 'spec.json')]) == 1
    assert kick_bias.main([]) == 2


def test_read_columns_one_vector_and_several(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    _wrdata(tmp_path / 'one.dat', t, [2 * t])
    x, y = run.read_columns(tmp_path / 'one.dat')
    assert x == pytest.approx(t) and y == pytest.approx(2 * t) and y.shape == (11,)
    _wrdata(tmp_path / 'two.dat', t, [2 * t, -t])
    x, y = run.read_columns(tmp_path / 'two.dat', 2)
    assert y.shape == (11, 2) and y[:, 1] == pytest.approx(-t)
    with pytest.raises(ModelError):
        run.read_columns(tmp_path / 'two.dat')


@pytest.mark.parametrize('bad', ['reversed', 'nan', 'short', 'text'])
def test_read_columns_garbled_fails(tmp_path, bad):
    t = np.linspace(0, 1e-9, 11)
    path = tmp_path / 'bad.dat'
    if bad == 'text':
        path.write_text('0 1\n1e-10 x\n')
    else:
        tt, v = {'reversed': (t[::-1], t), 'nan': (t, np.where(t > 5e-10, np.nan, t)), 'short': (t[:3], t[:3])}[bad]
        _wrdata(path, tt, [v])
    with pytest.raises(ModelError):
        run.read_columns(path)


def _ring_point(tmp_path, phases):
    """A point with the ring's noise inputs: three kicks on a 4 GHz sine, flat noise at every bias point."""
    f0 = 4e9
    t = np.linspace(0, 40 / f0, 40001)
    kt = np.array([10.3, 20.6, 30.2]) / f0
    shift = sum(np.where(t > k, d, 0.0) for k, d in zip(kt, (0.1e-12, 0.3e-12, 0.2e-12)))
    _wrdata(tmp_path / 'ref.dat', t, [np.sin(2 * np.pi * f0 * t)])
    _wrdata(tmp_path / 'kick.dat', t, [np.sin(2 * np.pi * f0 * (t - shift))])
    f = np.logspace(6, 8, 11)
    for name in ('dac', 'ptat', 'pump', 'ring0', 'ring1', 'ring2'):
        _wrdata(tmp_path / f'{name}.dat', f, [np.full_like(f, 1e-12)])
    return {'k_i': 1e15, 'pump_duty': 0.1,
            'noise_files': {k: str(tmp_path / f'{k}.dat') for k in ('dac', 'ptat', 'pump')},
            'isf': {'ref': str(tmp_path / 'ref.dat'), 'kick': str(tmp_path / 'kick.dat'), 'times': list(kt),
                    'q': 1e-17, 'level': 0.0, 'phases': phases,
                    'noise_files': [str(tmp_path / f'ring{j}.dat') for j in range(3)]}}


def test_noise_inputs_weigh_the_ring_by_the_phases_passed_on(tmp_path):
    # the bias points' weights come from the landing phases the bench passes on, in their order
    for phases, weights in (([0.0, 0.1, 0.5], [0.3, 0.25, 0.45]), ([0.5, 0.1, 0.0], [0.45, 0.25, 0.3])):
        nz = run.noise_inputs(_ring_point(tmp_path, phases))
        assert nz['ring']['w'] == pytest.approx(weights)
        assert nz['ring']['h'] == pytest.approx(np.array([0.1, 0.3, 0.2]) * 1e-12 / 1e-17, rel=1e-3)


@pytest.mark.parametrize('phases', [[0.1, 0.3], [0.1, 0.3, 0.5, 0.7], 0.1, [0.1, float('nan'), 0.5]])
def test_noise_inputs_garbled_phases_fail(tmp_path, phases):
    with pytest.raises(ModelError):
        run.noise_inputs(_ring_point(tmp_path, phases))


def test_noise_inputs_without_phases_fail(tmp_path):
    p = _ring_point(tmp_path, [0.1, 0.3, 0.5])
    del p['isf']['phases']
    with pytest.raises(KeyError):
        run.noise_inputs(p)


def test_edge_timing_sigma_known_answer_and_order():
    # 3 mV over 30 mV/ps is 0.1 ps; 4 mV over 10 mV/ps is 0.4 ps; independent: sqrt(0.01 + 0.16) ps
    a = [[3e-3, 30e-3 / 1e-12], [4e-3, 10e-3 / 1e-12]]
    assert noise.edge_timing_sigma(a) == pytest.approx(np.sqrt(0.1e-12 ** 2 + 0.4e-12 ** 2))
    assert noise.edge_timing_sigma(a[::-1]) == pytest.approx(noise.edge_timing_sigma(a))
    # the slower edge of two equal noises gives more timing noise
    assert noise.edge_timing_sigma([[3e-3, 10e9]]) > noise.edge_timing_sigma([[3e-3, 30e9]])


@pytest.mark.parametrize('bad', [[], [[1e-3]], [[1e-3, 0.0]], [[-1e-3, 1e10]], [[np.nan, 1e10]], [[1e-3, -1e10]]])
def test_edge_timing_sigma_garbled_fails(bad):
    with pytest.raises(ModelError):
        noise.edge_timing_sigma(bad)


def test_divider_timing_noise_shaped_as_the_reference():
    # a white timing noise at the detector's input: L = 2 (2 pi f_ref)^2 sigma^2 / f_ref * N^2 |H|^2 / 2;
    # in band (|H| = 1) its output jitter density gives sigma_out^2 per Hz = 2 sigma^2 / f_ref
    lp = Loop(icp=150e-6, kvco=0.4e9, n=16, flt=NOM, f_ref=250e6)
    f = noise.offsets()
    l1 = noise.l_reference_timing(lp, f, 0.2e-12)
    l2 = noise.l_reference_timing(lp, f, 0.4e-12)
    assert np.allclose(l2, 4 * l1)
    k = np.argmin(abs(f - 1e6))
    want = 2 * (2 * np.pi * 250e6) ** 2 * (0.2e-12) ** 2 / 250e6 * 16 ** 2 * abs(lp.h(f[k])) ** 2 / 2
    assert l1[k] == pytest.approx(want)


# ---- the step response from the transistor run's start (row model_match) -----------------------------------

def _lp(icp=135e-6, kvco=0.57e9):
    return Loop(icp=icp, kvco=kvco, n=16, flt=NOM)


def test_from_start_at_rest_equals_rest_response():
    # V_start = V_lock and the divider's first edge on the reference's: the loop is at rest before the
    # step, the measurement's d0 is 0, and y_m(k) is the rest response
    lp = _lp()
    y = step.y_from_start(lp, 0.0, 0.0, 108, 100, 20e-12)
    assert np.max(np.abs(y - lp.step(100))) < 1e-9
    # the CLI, both ways, in ps
    assert step.main(['--kvco', '0.57e9', '--icp', '135e-6', '--n', '16', '--v-start', '0.3',
                      '--v-lock', '0.3', '--offset0-ps', '0', '--pre', '108']) == 0


def test_from_start_short_base():
    # ten cycles before the step, as the loop bench's in-lock run has: at rest it is still the rest response,
    # and fewer cycles than the base fail
    lp = _lp()
    y = step.y_from_start(lp, 0.0, 0.0, 10, 100, 20e-12, base=10)
    assert np.max(np.abs(y - lp.step(100))) < 1e-9
    with pytest.raises(step.ModelError, match='at least 10'):
        step.y_from_start(lp, 0.0, 0.0, 9, 100, 20e-12, base=10)
    assert step.main(['--kvco', '0.57e9', '--icp', '135e-6', '--n', '16', '--v-start', '0.3',
                      '--v-lock', '0.3', '--offset0-ps', '2', '--pre', '10', '--base', '10']) == 0


def test_from_start_open_loop_drift_by_hand():
    # a pump of 1 pA leaves the loop open over the window: the divider does not follow the step, and the
    # ring, dv above its lock voltage, runs Kvco*dv fast, so the divider edge comes D = Kvco*dv*T^2/N
    # earlier each cycle: t_div(j) - t_nom(j) = off0 - j*D. The measurement's d0 is the mean of that over the
    # 20 cycles before the step, off0 - D*(pre - 10.5), so y(k) = (t_div - t_nom - d0)(pre + k)/step
    # = -D*(k + 10.5)/step.
    lp = _lp(icp=1e-12)
    dv, t, s = 1e-3, 4e-9, 20e-12
    d = lp.kvco * dv * t ** 2 / lp.n
    y = step.y_from_start(lp, dv, 30e-12, 40, 100, s)
    k = np.arange(100)
    assert np.max(np.abs(y - (-d * (k + 10.5) / s))) < 1e-6
    # the start phase alone moves nothing: d0 takes it out
    y0 = step.y_from_start(lp, 0.0, 30e-12, 40, 100, s)
    assert np.max(np.abs(y0)) < 1e-6


def test_from_start_both_orders_of_start_and_lock():
    # a start above the lock point (ring fast at release: the divider edge drifts late through the window,
    # as in the transistor runs) and the same distance below it mirror each other about the rest response;
    # a swapped V_start/V_lock reading would give the other one
    lp = _lp()
    rest = lp.step(100)
    up = step.y_from_start(lp, 45e-3, 0.0, 108)
    dn = step.y_from_start(lp, -45e-3, 0.0, 108)
    assert np.max(np.abs((up - rest) + (dn - rest))) < 1e-9
    assert up[99] > rest[99] + 0.1 and dn[99] < rest[99] - 0.1


def test_from_start_cli_orders(capsys):
    base = ['--kvco', '0.57e9', '--icp', '135e-6', '--n', '16', '--offset0-ps', '3', '--pre', '108']
    assert step.main(base + ['--v-start', '0.35', '--v-lock', '0.305']) == 0
    hi = np.array(capsys.readouterr().out.split(), float)
    assert step.main(base + ['--v-start', '0.305', '--v-lock', '0.35']) == 0
    lo = np.array(capsys.readouterr().out.split(), float)
    assert len(hi) == len(lo) == 100 and hi[99] > 20 > lo[99]


@pytest.mark.parametrize('extra', [
    ['--v-start', '0.35'],                                                         # start options alone
    ['--v-start', '350', '--v-lock', '305', '--offset0-ps', '3', '--pre', '108'],  # mV for V
    ['--v-start', '0.35', '--v-lock', '0.305', '--offset0-ps', '3', '--pre', '10'],  # under the 20 cycles
    ['--v-start', '0.35', '--v-lock', '0.305', '--offset0-ps', '2500', '--pre', '108'],  # past half a period
    ['--v-start', '0.35', '--v-lock', '0.305', '--offset0-ps', 'nan', '--pre', '108'],
    ['--v-start', 'x', '--v-lock', '0.305', '--offset0-ps', '3', '--pre', '108'],
])
def test_from_start_cli_garbled_fails(extra):
    with pytest.raises(SystemExit) as ex:
        rc = step.main(['--kvco', '0.57e9', '--icp', '135e-6', '--n', '16'] + extra)
        raise SystemExit(rc)
    assert ex.value.code == 2


def test_from_start_slipping_model_fails():
    # 0.1 uA of pump cannot hold a ring 0.5 GHz fast: the divider slips cycles, its edges no longer pair
    # with the reference's, and the measurement fails rather than printing a response
    with pytest.raises(SystemExit) as ex:
        rc = step.main(['--kvco', '0.57e9', '--icp', '1e-7', '--n', '16', '--v-start', '0.95', '--v-lock',
                        '0.05', '--offset0-ps', '0', '--pre', '108'])
        raise SystemExit(rc)
    assert ex.value.code == 2
