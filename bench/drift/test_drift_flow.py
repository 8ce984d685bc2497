"""Drift bench flow on a stand-in ring: tests"""

import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# Ring points from a formula in place of ngspice: f = 2 GHz x 1.03^band x (1 + k (vc - 0.35)) x (1 + t (T - 25))
STAND_IN = """
source {%(ring)s}
proc ring::init {args} {}
proc ring::run {points} {
    set res [dict create]
    foreach p $points {
        set T [dict get $p temp]; set b [dict get $p band]; set v [dict get $p vc]
        set f [expr {2.0e9 * pow(1.03, $b) * (1.0 + %(k)s * ($v - 0.35)) * (1.0 + %(t)s * ($T - 25.0))}]
        dict incr ::ring::stats runs
        set fp [dict merge $p [dict create f $f temp_c [expr {double($T)}]]]
        dict set res [dict get $p name] $fp
        dict set ::ring::results [dict get $p name] $fp
    }
    return $res
}
"""


def run_bench(tmp_path, k, t):
    root = tmp_path / "root"
    (root / "bench" / "osc").mkdir(parents=True)
    for d in ("spice", "rtl"):
        os.symlink(os.path.join(ROOT, d), root / d)
    for d in ("lib", "drift"):
        os.symlink(os.path.join(ROOT, "bench", d), root / "bench" / d)
    (root / "bench" / "osc" / "ring.tcl").write_text(
        STAND_IN % {"ring": os.path.join(ROOT, "bench", "osc", "ring.tcl"), "k": k, "t": t})
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd = 0.7\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(hdr), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run(["tclsh", "bench/drift/drift.tcl"], cwd=root, env=env, capture_output=True, text=True)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    print(f"stand-in k {k} t {t}: exit {r.returncode}, hold_ratio {figs.get('hold_ratio')}")
    return r.returncode, figs, r.stderr


def test_flow_known_answer(tmp_path):
    # a linear stand-in: every figure follows from the formula
    code, figs, err = run_bench(tmp_path, 0.15, -0.0004)
    assert code == 0, err
    for tc in ("m40", "25", "125"):
        assert f"band_c{tc}" in figs
    keys = [k for k in figs if k.startswith("hold_ratio_")]
    assert len(keys) == 6
    worst = max(float(figs[k]) for k in keys)
    assert float(figs["hold_ratio"]) == pytest.approx(worst, abs=1e-3)
    # the 25 C calibration at -40 C: frozen f over the target, at the local slope, over the room to VC_LO
    vl = float(figs["vc_lock_c25_v"])
    b = int(figs["band_c25"])
    f = 2.0e9 * 1.03 ** b * (1 + 0.15 * (vl - 0.35)) * (1 + 0.0004 * 65)
    kv = 2.0e9 * 1.03 ** b * 0.15 * (1 + 0.0004 * 65)
    assert float(figs["f_c25_tm40_ghz"]) == pytest.approx(f / 1e9, abs=2e-5)
    assert float(figs["move_c25_tm40_v"]) == pytest.approx((f - 4e9) / kv, abs=2e-4)
    assert float(figs["room_c25_tm40_v"]) == pytest.approx(vl - 0.2, abs=2e-4)
    # drift: +2.6 % at -40 C and -4.0 % at 125 C about 25 C
    assert float(figs["drift_pct"]) == pytest.approx(6.6, rel=0.01)


def test_flow_lock_point_outside_window_fails(tmp_path):
    # a ring with almost no gain: no lock point inside the window, so no hold_ratio and a failed bench
    code, figs, err = run_bench(tmp_path, 0.002, -0.0004)
    assert code != 0
    assert "hold_ratio" not in figs
    assert "outside the control window" in err
