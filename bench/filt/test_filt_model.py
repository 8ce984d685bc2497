"""Filter bench measurement tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

import filt_model  # noqa: E402
from model import run  # noqa: E402
from model.loop import Filter, ModelError  # noqa: E402

NOM = dict(r2=10e3, c2=17e-12, c1=0.22e-12, r3=6.5e3, c3=0.11e-12)
FREQS = np.logspace(5, 9, 9)
POINT = dict(icp_up=136e-6, icp_dn=132e-6, kvco=0.52e9, n=16)


def y_by_hand(v, w, leak=0.0, bridge=0.0):
    """Nodal admittance of vcp, vc2, vctrl written out; `leak` is a conductance from vc2 to ground and
    `bridge` a capacitance from vc2 to vctrl, neither of which the model has."""
    s = 1j * w
    g2, g3, sb = 1 / v['r2'], 1 / v['r3'], s * bridge
    return np.array([[s * v['c1'] + g2 + g3, -g2, -g3],
                     [-g2, s * v['c2'] + g2 + leak + sb, -sb],
                     [-g3, -sb, s * v['c3'] + g3 + sb]])


def write_ac(path, v, freqs=FREQS, sign=1.0, **extra):
    """The bench's wrdata layout: v(a_j) v(b_j) v(c_j) for j = 1..3, each as frequency, real, imaginary."""
    rows = []
    for f in freqs:
        z = sign * np.linalg.inv(y_by_hand(v, 2 * np.pi * f, **extra))
        row = []
        for j in range(3):
            for i in range(3):
                row += [f, z[i, j].real, z[i, j].imag]
        rows.append(' '.join(f"{x:.15e}" for x in row))
    path.write_text('\n'.join(rows) + '\n')
    return path


def cli(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, 'filt_model.py'), *map(str, args)],
                          capture_output=True, text=True)


def point_args(**over):
    p = dict(POINT, **over)
    return ['--icp-up', p['icp_up'], '--icp-dn', p['icp_dn'], '--kvco', p['kvco'], '--n', p['n']]


def values(out):
    return dict((k.strip(), float(x)) for k, x in (line.split('=') for line in out.splitlines()))


def test_impedance_file_matches_series_parallel_by_hand(tmp_path):
    print("driving-point and transfer impedance of the written file against series-parallel forms")
    f, z = filt_model.read_ac(write_ac(tmp_path / 'ac.dat', NOM))
    v = NOM
    for k, fk in enumerate(f):
        s = 2j * np.pi * fk
        y_vcp = s * v['c1'] + 1 / (v['r2'] + 1 / (s * v['c2'])) + 1 / (v['r3'] + 1 / (s * v['c3']))
        z11 = 1 / y_vcp
        z31 = z11 * (1 / (s * v['c3'])) / (v['r3'] + 1 / (s * v['c3']))
        assert abs(z[k, 0, 0] / z11 - 1) < 1e-9
        assert abs(z[k, 2, 0] / z31 - 1) < 1e-9
        assert abs(z[k, 2, 0] / Filter(**v).z(s) - 1) < 1e-9


def test_extract_known_values(tmp_path):
    print("element values read back from the nominal filter")
    flt, misfit = filt_model.extract(*filt_model.read_ac(write_ac(tmp_path / 'ac.dat', NOM)))
    for k, x in NOM.items():
        assert getattr(flt, k) == pytest.approx(x, rel=1e-9)
    assert misfit < 1e-9


@pytest.mark.parametrize('swap', [('r2', 'r3'), ('c1', 'c3')])
def test_extract_both_orders_of_unequal_values(tmp_path, swap):
    print(f"{swap[0]} and {swap[1]} exchanged are read exchanged")
    a, b = swap
    v = dict(NOM, **{a: NOM[b], b: NOM[a]})
    flt, _ = filt_model.extract(*filt_model.read_ac(write_ac(tmp_path / 'ac.dat', v)))
    assert getattr(flt, a) == pytest.approx(NOM[b], rel=1e-9)
    assert getattr(flt, b) == pytest.approx(NOM[a], rel=1e-9)


def test_extract_scales_with_corner(tmp_path):
    print("rscale 1.2 and cscale 0.8 read as such")
    v = dict(r2=12e3, c2=13.6e-12, c1=0.176e-12, r3=7.8e3, c3=0.088e-12)
    flt, _ = filt_model.extract(*filt_model.read_ac(write_ac(tmp_path / 'ac.dat', v)))
    assert flt.r2 == pytest.approx(12e3, rel=1e-9) and flt.c2 == pytest.approx(13.6e-12, rel=1e-9)


@pytest.mark.parametrize('extra', [dict(leak=1e-6), dict(bridge=0.05e-12)])
def test_topology_the_model_lacks_is_seen(tmp_path, extra):
    print(f"an element outside the model ({extra}) misses the fit")
    r = cli(write_ac(tmp_path / 'ac.dat', NOM, **extra), *point_args())
    assert r.returncode == 1
    assert 'topology' in r.stderr


@pytest.mark.parametrize('where', [0, -1])
def test_misfit_at_either_end_of_the_sweep(tmp_path, where):
    print(f"a misfit at frequency index {where} alone is the largest")
    f, z = filt_model.read_ac(write_ac(tmp_path / 'ac.dat', NOM))
    z[where] = np.linalg.inv(y_by_hand(NOM, 2 * np.pi * f[where], leak=1e-5))
    _, misfit = filt_model.extract(f, z)
    assert misfit > 10 * filt_model.FIT_TOL


def test_reversed_current_fails(tmp_path):
    print("a sign slip in the drive reads negative elements and fails")
    with pytest.raises(ModelError):
        filt_model.extract(*filt_model.read_ac(write_ac(tmp_path / 'ac.dat', NOM, sign=-1.0)))


def test_cli_equals_the_model_bench_point(tmp_path):
    print("the bench's bandwidth and phase margin equal model/run.py's for the same point")
    r = cli(write_ac(tmp_path / 'ac.dat', NOM), *point_args())
    assert r.returncode == 0, r.stderr
    v = values(r.stdout)
    p = dict(POINT, band=22, pick='nearest', f_vm=4e9, f_va=3.95e9, f_vb=4.05e9, trim=55, vlock=0.31)
    ref = run.model_point(p, Filter(**NOM), None, 25.0)
    assert v['bw_mhz'] == pytest.approx(ref['bw'] / 1e6, abs=1e-4)
    assert v['pm_deg'] == pytest.approx(ref['pm'], abs=1e-4)
    assert v['icp_ua'] == pytest.approx(134.0, abs=1e-3)
    assert v['c2_pf'] == pytest.approx(17.0, abs=1e-4)
    assert 7 < v['bw_mhz'] < 13 and v['pm_deg'] > 55


def test_c2_a_decade_low_loses_the_margin(tmp_path):
    print("C2 at 1.7 pF for 17 pF: the phase margin falls below 55 deg and the figures differ from nominal")
    nom = values(cli(write_ac(tmp_path / 'nom.dat', NOM), *point_args()).stdout)
    r = cli(write_ac(tmp_path / 'slip.dat', dict(NOM, c2=1.7e-12)), *point_args())
    assert r.returncode == 0, r.stderr
    slip = values(r.stdout)
    assert slip['c2_pf'] == pytest.approx(1.7, abs=1e-4)
    assert slip['pm_deg'] < 55 < nom['pm_deg']
    assert slip['bw_mhz'] > nom['bw_mhz']


def test_half_the_pump_current_moves_the_bandwidth(tmp_path):
    print("half the pump current narrows the loop by more than 20 %")
    ac = write_ac(tmp_path / 'ac.dat', NOM)
    full = values(cli(ac, *point_args()).stdout)
    half = values(cli(ac, *point_args(icp_up=68e-6, icp_dn=66e-6)).stdout)
    assert half['bw_mhz'] < 0.8 * full['bw_mhz']


@pytest.mark.parametrize('text', [
    "",                                                         # empty
    "1e5 1 2\n1e6 1 2\n1e7 1 2\n",                              # one vector, not nine
    "garbled line\n",                                           # not numbers
])
def test_garbled_file_fails(tmp_path, text):
    print(f"garbled ac file {text[:20]!r} fails")
    p = tmp_path / 'ac.dat'
    p.write_text(text)
    r = cli(p, *point_args())
    assert r.returncode != 0


def test_nan_and_disorder_fail(tmp_path):
    print("a nan value, a decreasing frequency and vectors on two scales fail")
    good = write_ac(tmp_path / 'ac.dat', NOM).read_text().splitlines()
    bad_nan = good[:]
    bad_nan[3] = bad_nan[3].replace(bad_nan[3].split()[4], 'nan', 1)
    rev = good[::-1]
    cols = good[2].split()
    cols[3] = f"{float(cols[3]) * 1.01:.15e}"
    skew = good[:2] + [' '.join(cols)] + good[3:]
    for lines in (bad_nan, rev, skew):
        p = tmp_path / 'bad.dat'
        p.write_text('\n'.join(lines) + '\n')
        with pytest.raises(ModelError):
            filt_model.read_ac(p)


def test_missing_file_fails(tmp_path):
    print("a missing ac file fails")
    r = cli(tmp_path / 'none.dat', *point_args())
    assert r.returncode == 1


@pytest.mark.parametrize('over', [dict(kvco=0.52), dict(icp_up=136.0), dict(icp_dn=-132e-6)])
def test_unit_slips_fail(tmp_path, over):
    print(f"a unit slip {over} fails")
    r = cli(write_ac(tmp_path / 'ac.dat', NOM), *point_args(**over))
    assert r.returncode == 1
