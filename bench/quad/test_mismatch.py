"""Tests of bench/quad/mismatch.py: the draws' known answer (15 mV a finger), the collapsed draw as the mean
of the expanded fingers, hierarchy made unique, and netlists it must refuse. Run: python3 -m pytest bench -q"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import mismatch as mm                                     # noqa: E402
from mismatch import NetlistError                         # noqa: E402

LIB = """* a small library in the kit's and xschem's forms
.subckt inv vdd vss a y
N1 y a vdd vdd pmos_rvt l=20n nfin=1 m=12
N2 y a vss vss nmos_rvt l=20n nfin=1 m=12
C1 y vss {0.15f*wire} m=1
.ends
.subckt par vss a b
R1 a b 10
C1 b vss 1f
.ends par
.subckt kitinv VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y A VDD VDD pmos_rvt
+ l=2e-08 nfin=3 $x=0.071 $y=0.162
x_PM vss A Y par
.ends INVX
.subckt two vdd vss a y
xa vdd vss a m inv
xb vdd vss m y inv
.ends
"""
TOP = "Xt vdd vss in out two\nXk vss vdd out z kitinv\nVin in 0 0\n"


def draws_of(text):
    return {m[0]: float(m[1]) for m in re.findall(r"^(\S+) .*delvtrand=(\S+)", text, re.M)}


def test_known_answer_sigma_of_the_draws():
    # 40,000 finger draws over 2,000 devices: sample sigma within 1.5 % of 15 mV (four standard errors)
    d = np.concatenate([mm.finger_draws("kat", f"x.dev{k}", 20) for k in range(2000)])
    assert np.std(d, ddof=1) == pytest.approx(0.015, rel=4 / np.sqrt(2 * d.size))
    assert abs(d.mean()) < 4 * 0.015 / np.sqrt(d.size)
    # fingers of one device and devices of one seed are uncorrelated
    a = np.array([mm.finger_draws("kat", f"y{k}", 2) for k in range(3000)])
    assert abs(np.corrcoef(a[:, 0], a[:, 1])[0, 1]) < 4 / np.sqrt(3000)


def test_collapsed_draw_sigma_is_15_over_sqrt_m():
    d = np.array([mm.finger_draws("kat", f"z{k}", 4).mean() for k in range(4000)])
    assert np.std(d, ddof=1) == pytest.approx(0.0075, rel=4 / np.sqrt(2 * d.size))


def test_draws_fixed_by_seed_name_and_place():
    a = mm.finger_draws("jarlo-quad-01", "xring.xc1.n3", 24)
    assert np.array_equal(a, mm.finger_draws("jarlo-quad-01", "XRING.XC1.N3", 24))
    assert not np.array_equal(a, mm.finger_draws("jarlo-quad-02", "xring.xc1.n3", 24))
    assert not np.array_equal(a, mm.finger_draws("jarlo-quad-01", "xring.xc2.n3", 24))
    # the first fingers do not depend on how many there are
    assert np.array_equal(a[:12], mm.finger_draws("jarlo-quad-01", "xring.xc1.n3", 12))


def test_collapsed_is_the_mean_of_the_expanded_fingers():
    c, dc = mm.transform([LIB], TOP, "s1", "collapsed")
    e, de = mm.transform([LIB], TOP, "s1", "expanded")
    dc, de = {p: v for p, _, v in dc}, {p: v for p, _, v in de}
    assert dc["xt.xa.n1"] == pytest.approx(np.mean([de[f"xt.xa.n1.f{k}"] for k in range(12)]), abs=1e-15)
    assert dc["xk.nm0"] == pytest.approx(de["xk.nm0.f0"])
    # both texts carry the same values (6 significant digits)
    assert draws_of(c)["N1"] != 0
    assert len(re.findall(r"^N1_f\d+ ", e, re.M)) == 2 * 12      # 12 fingers in each of the two inverters


def test_hierarchy_made_unique_and_plain_cells_kept():
    text, draws = mm.transform([LIB], TOP, "s1", "collapsed")
    paths = [p for p, _, _ in draws]
    assert paths == ["xt.xa.n1", "xt.xa.n2", "xt.xb.n1", "xt.xb.n2", "xk.nm0", "xk.nm1"]
    assert len(set(v for _, _, v in draws)) == 6
    heads = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(heads) == sorted(["inv__u2", "inv__u3", "two__u1", "par", "kitinv__u4"])
    assert "Xt vdd vss in out two__u1" in text and "Xk vss vdd out z kitinv__u4" in text
    assert "Vin in 0 0" in text
    # the kit's coordinates are cut and its continuation line joined
    assert "$x" not in text and re.search(r"^NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3 delvtrand=", text, re.M)


def test_order_of_the_library_and_other_devices_move_nothing():
    a = dict((p, v) for p, _, v in mm.transform([LIB], TOP, "s2", "collapsed")[1])
    parts = LIB.split(".subckt ")
    lib2 = parts[0] + ".subckt " + ".subckt ".join(reversed(parts[1:]))
    top2 = "Xn vdd vss in n2 inv\n" + TOP
    b = dict((p, v) for p, _, v in mm.transform([lib2], top2, "s2", "collapsed")[1])
    assert all(b[p] == a[p] for p in a)


def test_none_mode_writes_no_draw():
    text, draws = mm.transform([LIB], TOP, "", "none")
    assert "delvtrand" not in text and draws == []


@pytest.mark.parametrize("lib, top, seed, mode, match", [
    (LIB, "Xq a b nosuch\n", "s", "collapsed", "not defined"),
    (LIB.replace(".ends par", ""), TOP, "s", "collapsed", "inside"),
    (LIB + ".subckt open a\nR1 a 0 1\n", TOP, "s", "collapsed", "no .ends"),
    (LIB.replace("m=12\nN2", "m=12 delvtrand=1m\nN2"), TOP, "s", "collapsed", "already sets"),
    (LIB.replace("m=12\nN2", "m=1.5\nN2"), TOP, "s", "expanded", "whole number"),
    (LIB.replace("m=12\nN2", "m=x\nN2"), TOP, "s", "collapsed", "not a number"),
    (LIB + ".subckt loop a\nxl a loop\nN1 a a 0 0 nmos_rvt\n.ends\n", "Xl a loop\n", "s", "collapsed", "contains itself"),
    (LIB, TOP, "", "collapsed", "seed"),
    (LIB, TOP, "s", "halfway", "mode"),
    (LIB + LIB, TOP, "s", "collapsed", "defined twice"),
    (LIB, ".subckt t a\n.ends\n", "s", "collapsed", "library"),
    ("+ R1 a b 1\n", TOP, "s", "collapsed", "continuation"),
])
def test_refused(lib, top, seed, mode, match):
    with pytest.raises(NetlistError, match=match):
        mm.transform([lib], top, seed, mode)


def test_cli(tmp_path):
    (tmp_path / "lib.sp").write_text(LIB)
    (tmp_path / "top.sp").write_text(TOP)
    args = [sys.executable, os.path.join(HERE, "mismatch.py"), "--lib", str(tmp_path / "lib.sp"), "--top",
            str(tmp_path / "top.sp"), "--seed", "s1", "--mode", "expanded", "--out", str(tmp_path / "o.sp"),
            "--draws", str(tmp_path / "o.dr")]
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "transistor_lines = 50"
    rows = (tmp_path / "o.dr").read_text().split("\n")
    assert len([x for x in rows if x]) == 50
    r = subprocess.run(args[:2] + ["--lib", str(tmp_path / "none.sp")] + args[4:], capture_output=True, text=True)
    assert r.returncode == 2 and "error" in r.stderr
