#!/usr/bin/env python3
"""Loop sizing of Jarlo from the 2*pi-correct loop gain (design-review finding DR-1).

Charge-pump PLL, third-order passive filter (architecture, "Loop numbers"):

    vcp --+-- R2 -- vc2 -- C2 -- gnd        vcp -- R3 -- vctrl -- C3 -- gnd
          +-- C1 -- gnd

    detector and pump   i = I_cp * phi_e / (2*pi)          [A per rad of reference phase]
    filter              Z(s) = vctrl / i = 1 / (Y(s) * (1 + s*R3*C3)),
                        Y(s) = s*C1 + 1/(R2 + 1/(s*C2)) + 1/(R3 + 1/(s*C3))
    oscillator/divider  phi_div = 2*pi*Kvco * vctrl / (s*N)  [Kvco in Hz/V]
    loop gain           G(s) = I_cp/(2*pi) * Z(s) * 2*pi*Kvco/(s*N) = I_cp*Kvco*Z(s)/(s*N)

I_cp is the current that puts the crossover |G(j*2*pi*f_c)| = 1 at f_c = 6.5 MHz; near the crossover
Z ~ R2, so I_cp*R2 ~ 2*pi*N*f_c/Kvco (1.3 V at Kvco 0.5 GHz/V, N 16). The sampled loop (the pump acts once
a reference period) peaks, so its -3 dB bandwidth is about 1.5*f_c: aiming at 10 MHz. Its loop gain is the
alias sum L(e^{jwT}) = sum_m G(j*(w - m*w_ref)) (exact for charge impulses: G falls as 1/s^3, g(0) = 0).

Usage: size_loop.py --kvco 0.5e9 [--n 16] [--fc 6.5e6] [--rscale 1 --cscale 1]
Prints `name = value` lines; exits 1 when a filter rule fails.
"""

import argparse
import sys

import numpy as np

F_REF = 250e6                     # Hz, reference
F_C = 6.5e6                       # Hz, continuous crossover: sampled f_-3dB ~ 1.5*f_c ~ 10 MHz

# Filter of the architecture (nominal; the corner scales R by rscale and C by cscale)
R2, C2, C1 = 10e3, 17e-12, 0.22e-12
R3, C3 = 6.5e3, 0.11e-12


def filter_z(s, r2=R2, c2=C2, c1=C1, r3=R3, c3=C3):
    """Transimpedance vctrl / i_cp of the third-order filter (ohm)."""
    y = s * c1 + 1.0 / (r2 + 1.0 / (s * c2)) + 1.0 / (r3 + 1.0 / (s * c3))
    return 1.0 / (y * (1.0 + s * r3 * c3))


def loop_gain(f, icp, kvco, n, **rc):
    """Continuous loop gain G(j*2*pi*f) = I_cp*Kvco*Z(s)/(s*N)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_z(s, **rc) / (s * n)


def sampled_loop_gain(f, icp, kvco, n, f_ref=F_REF, m_alias=400, **rc):
    """Loop gain of the sampled loop at f (below f_ref/2): sum of G over the reference's aliases."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    m = np.arange(-m_alias, m_alias + 1)
    return loop_gain(f[:, None] - m[None, :] * f_ref, icp, kvco, n, **rc).sum(axis=1)


def crossover(g_of_f, f_lo=1e5, f_hi=None):
    """Frequency where |g| = 1 (log bisection; |g| falls through the band), and the phase margin."""
    f_hi = f_hi or 0.49 * F_REF
    for _ in range(80):
        f_mid = np.sqrt(f_lo * f_hi)
        if abs(g_of_f(f_mid)) > 1.0:
            f_lo = f_mid
        else:
            f_hi = f_mid
    f = np.sqrt(f_lo * f_hi)
    return f, 180.0 + np.degrees(np.angle(g_of_f(f)))


def bw_3db(g_of_f, f_hi=None):
    """-3 dB frequency of the closed loop H = G/(1+G) (first downward crossing of 1/sqrt(2))."""
    f = np.logspace(5, np.log10(f_hi or 0.49 * F_REF), 4000)
    g = np.array([g_of_f(x) for x in f]).ravel()
    h = np.abs(g / (1.0 + g))
    i = np.nonzero(h < 1.0 / np.sqrt(2.0))[0][0]
    return np.interp(1 / np.sqrt(2), [h[i], h[i - 1]], [f[i], f[i - 1]]), h.max()


def sampled_step(icp, kvco, n, k=100, f_ref=F_REF, npts=8192, **rc):
    """Divider edge displacement y(k)/step after a reference phase step at edge k = 0 (sampled loop):
    y = L/(1+L) applied to a unit step, through the inverse DFT of the closed loop on the unit circle."""
    f = np.fft.rfftfreq(npts, d=1.0 / f_ref)
    f[0] = 1e-3 * f_ref / npts                      # L has a double pole at z = 1: H(1) = 1
    lz = sampled_loop_gain(f, icp, kvco, n, f_ref, **rc)
    h = np.fft.irfft(lz / (1.0 + lz), n=npts)       # closed-loop impulse response, one value a cycle
    return np.cumsum(h)[:k]


def corner_rc(rscale=1.0, cscale=1.0):
    """The filter at a corner: every R times rscale, every C times cscale."""
    return dict(r2=R2 * rscale, c2=C2 * cscale, c1=C1 * cscale, r3=R3 * rscale, c3=C3 * cscale)


def size(kvco, n, fc=F_C, rscale=1.0, cscale=1.0):
    rc = corner_rc(rscale, cscale)
    # I_cp for |G(j*2*pi*f_c)| = 1 (G is linear in I_cp)
    icp = 1.0 / abs(loop_gain(fc, 1.0, kvco, n, **rc))
    icp_first_order = 2 * np.pi * n * fc / (kvco * rc['r2'])
    fc_ct, pm_ct = crossover(lambda f: loop_gain(f, icp, kvco, n, **rc))
    bw_ct, peak_ct = bw_3db(lambda f: loop_gain(f, icp, kvco, n, **rc))
    fc_s, pm_s = crossover(lambda f: sampled_loop_gain(f, icp, kvco, n, **rc)[0])
    bw_s, peak_s = bw_3db(lambda f: sampled_loop_gain(f, icp, kvco, n, **rc)[0])
    f_zero = 1.0 / (2 * np.pi * rc['r2'] * rc['c2'])
    f_p2 = 1.0 / (2 * np.pi * rc['r2'] * rc['c1'] * rc['c2'] / (rc['c1'] + rc['c2']))
    f_p3 = 1.0 / (2 * np.pi * rc['r3'] * rc['c3'])
    rules = {
        'rule_zero_near_fc_over_7': abs(f_zero / (fc / 7) - 1) <= 0.10,
        'rule_c2_over_c1c3_ge_50': rc['c2'] / (rc['c1'] + rc['c3']) >= 50,
        'rule_c3_le_c1_half': rc['c3'] <= rc['c1'] / 2,
        'rule_r3c3_pole_ge_30fc': f_p3 >= 30 * fc,
    }
    out = [
        ('kvco_ghz_per_v', kvco / 1e9), ('n', n), ('fc_target_mhz', fc / 1e6),
        ('icp_ua', icp * 1e6), ('icp_first_order_ua', icp_first_order * 1e6),
        ('icp_r2_v', icp * rc['r2']),
        ('fc_mhz', fc_ct / 1e6), ('pm_ct_deg', pm_ct),
        ('bw_ct_mhz', bw_ct / 1e6), ('peak_ct_db', 20 * np.log10(peak_ct)),
        ('fc_sampled_mhz', fc_s / 1e6), ('pm_sampled_deg', pm_s),
        ('bw_sampled_mhz', bw_s / 1e6), ('peak_sampled_db', 20 * np.log10(peak_s)),
        ('f_zero_mhz', f_zero / 1e6), ('fc_over_7_mhz', fc / 7 / 1e6),
        ('f_pole_r2c1_mhz', f_p2 / 1e6), ('f_pole_r3c3_mhz', f_p3 / 1e6),
        ('c2_over_c1_plus_c3', rc['c2'] / (rc['c1'] + rc['c3'])), ('c3_over_c1', rc['c3'] / rc['c1']),
    ] + [(k, int(v)) for k, v in rules.items()]
    return icp, out, all(rules.values())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--kvco', type=float, required=True, help="oscillator gain at the lock point, Hz/V")
    ap.add_argument('--n', type=int, default=16, help="divide ratio, 14-18")
    ap.add_argument('--fc', type=float, default=F_C, help="continuous crossover, Hz")
    ap.add_argument('--rscale', type=float, default=1.0)
    ap.add_argument('--cscale', type=float, default=1.0)
    ap.add_argument('--step-csv', help="write the sampled loop's normalised step response y(k), k = 0..99")
    a = ap.parse_args(argv)
    if not (1e8 <= a.kvco <= 1e10):
        ap.error(f"Kvco {a.kvco:g} Hz/V is not plausible (give Hz/V, e.g. 0.5e9)")
    if not 14 <= a.n <= 18:
        ap.error(f"N = {a.n} is outside 14-18")
    icp, out, ok = size(a.kvco, a.n, a.fc, a.rscale, a.cscale)
    for name, v in out:
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    if a.step_csv:
        y = sampled_step(icp, a.kvco, a.n, **corner_rc(a.rscale, a.cscale))
        with open(a.step_csv, 'w') as fh:
            fh.write("k,y_norm\n")
            for k, v in enumerate(y):
                fh.write(f"{k},{v:.6f}\n")
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
