"""Filter from its ac run, loop figures at one point"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model.loop import Filter, Loop, ModelError, bandwidth, phase_margin  # noqa: E402

# Every element value is read at each frequency; a netlist of exactly R2, C2, C1, R3 and C3 in the model's
# topology reads the same at all of them, and its admittance matrix fits to rounding. A larger misfit means
# the filter holds something the model does not know, so the bench stops.
FIT_TOL = 1e-6
NODES = ('vcp', 'vc2', 'vctrl')


def read_ac(path):
    """(f, Z): the nodal impedance matrix Z[k, i, j] (ohm) at frequency f[k], from the bench's wrdata file of
    v(node i) with 1 A into node j, nine complex vectors ordered j-major (each as frequency, real, imaginary)."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ModelError(f"{path}: cannot read: {err}") from None
    if d.shape[1] != 27 or len(d) < 3:
        raise ModelError(f"{path}: {d.shape[1]} columns and {len(d)} rows, not 27 columns and 3 or more rows")
    if not np.all(np.isfinite(d)):
        raise ModelError(f"{path}: a value is not finite")
    f = d[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"{path}: the frequencies are not positive and increasing")
    if np.any(np.abs(d[:, 0::3] - f[:, None]) > 1e-9 * f[:, None]):
        raise ModelError(f"{path}: the vectors are not on one frequency scale")
    z = np.empty((len(f), 3, 3), dtype=complex)
    for j in range(3):
        for i in range(3):
            c = 3 * (3 * j + i)
            z[:, i, j] = d[:, c + 1] + 1j * d[:, c + 2]
    return f, z


def admittance(flt, w):
    """Nodal admittance matrix of the filter (vcp, vc2, vctrl) at angular frequency w."""
    g2, g3 = 1 / flt.r2, 1 / flt.r3
    s = 1j * w
    return np.array([[s * flt.c1 + g2 + g3, -g2, -g3],
                     [-g2, s * flt.c2 + g2, 0],
                     [-g3, 0, s * flt.c3 + g3]])


def extract(f, z):
    """(Filter, misfit): the element values read from Y = Z^-1 at each frequency (their median), and the largest
    |Y - Y_model| over |Y| at any frequency."""
    w = 2 * np.pi * f
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise ModelError("the impedance matrix is singular at some frequency") from None
    reads = {
        'r2': -1 / y[:, 0, 1].real,
        'r3': -1 / y[:, 0, 2].real,
        'c1': y[:, 0, 0].imag / w,
        'c2': y[:, 1, 1].imag / w,
        'c3': y[:, 2, 2].imag / w,
    }
    vals = {}
    for k, v in reads.items():
        if not np.all(np.isfinite(v)) or np.any(v <= 0):
            raise ModelError(f"{k.upper()} reads {v} over frequency: not a positive element")
        vals[k] = float(np.median(v))
    flt = Filter(**vals)
    misfit = max(np.abs(y[k] - admittance(flt, wk)).max() / np.abs(y[k]).max() for k, wk in enumerate(w))
    return flt, float(misfit)


def loop_figures(flt, icp_up, icp_dn, kvco, n, f_ref=250e6):
    """Bandwidth (Hz), peak (linear), unity-gain frequency (Hz) and phase margin (deg) of the sampled loop, as
    the model bench computes them at a point (model/run.py): I_cp the mean of up and dn."""
    icp = 0.5 * (abs(icp_up) + abs(icp_dn))
    lp = Loop(icp=icp, kvco=kvco, n=n, flt=flt, f_ref=f_ref)
    if not lp.stable():
        raise ModelError("the sampled loop is unstable")
    bw, peak = bandwidth(lp)
    fu, pm = phase_margin(lp, sampled=True)
    return dict(icp=icp, bw=bw, peak=peak, fu=fu, pm=pm)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="filt_model.py")
    ap.add_argument('ac', help="wrdata file of the filter's ac run")
    ap.add_argument('--icp-up', type=float, required=True, help="A")
    ap.add_argument('--icp-dn', type=float, required=True, help="A")
    ap.add_argument('--kvco', type=float, required=True, help="Hz/V, local, at the lock point")
    ap.add_argument('--n', type=int, required=True)
    a = ap.parse_args(argv)
    try:
        # plausible ranges: a value outside is a unit slip
        if not 1e-7 <= a.icp_up <= 1e-2 or not 1e-7 <= a.icp_dn <= 1e-2:
            raise ModelError(f"pump current up {a.icp_up} A, dn {a.icp_dn} A: outside 0.1 uA-10 mA")
        if not 1e7 <= a.kvco <= 1e11:
            raise ModelError(f"Kvco {a.kvco} Hz/V: outside 1e7-1e11")
        f, z = read_ac(a.ac)
        flt, misfit = extract(f, z)
        if misfit > FIT_TOL:
            raise ModelError(f"the filter's admittance misses the model's R2, C2, C1, R3, C3 by {misfit:.3g} "
                             f"of its size (limit {FIT_TOL:g}): the netlisted filter is not the model's topology")
        r = loop_figures(flt, a.icp_up, a.icp_dn, a.kvco, a.n)
    except ModelError as err:
        print(f"filt_model: {err}", file=sys.stderr)
        return 1
    print(f"r2_kohm = {flt.r2 / 1e3:.4f}")
    print(f"c2_pf = {flt.c2 * 1e12:.4f}")
    print(f"c1_pf = {flt.c1 * 1e12:.5f}")
    print(f"r3_kohm = {flt.r3 / 1e3:.4f}")
    print(f"c3_pf = {flt.c3 * 1e12:.5f}")
    print(f"filter_misfit_ppm = {misfit * 1e6:.4f}")
    print(f"icp_ua = {r['icp'] * 1e6:.3f}")
    print(f"kvco_ghz_per_v = {a.kvco / 1e9:.4f}")
    print(f"fu_mhz = {r['fu'] / 1e6:.4f}")
    print(f"peak_db = {20 * np.log10(r['peak']):.4f}")
    print(f"bw_mhz = {r['bw'] / 1e6:.4f}")
    print(f"pm_deg = {r['pm']:.4f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
