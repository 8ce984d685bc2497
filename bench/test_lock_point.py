"""Lock point of the quadratic through three ring points."""
import pathlib
import subprocess

import pytest

LIB = pathlib.Path(__file__).resolve().parent / "lib" / "jarlo.tcl"


def lock_point(va, vm, vb, fa, fm, fb, target):
    script = (f"source {{{LIB}}}\n"
              f"if {{[catch {{jarlo::lock_point {va} {vm} {vb} {fa} {fm} {fb} {target}}} v]}} {{puts stderr $v; exit 1}}\n"
              f"puts $v\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(run.stderr.strip())
    return float(run.stdout)


def test_straight_line():
    # 0.5 GHz/V through 4 GHz at 0.35 V: 4.05 GHz at 0.45 V
    assert lock_point(0.245, 0.35, 0.455, 3.9475e9, 4.0e9, 4.0525e9, 4.05e9) == pytest.approx(0.45, abs=1e-9)


def test_curved_root_nearer_vm():
    # f = 4e9 + 1e9 (v - 0.35) - 2e9 (v - 0.35)^2 meets 4.1e9 at v - 0.35 = 0.1127 and 0.3873: the nearer
    f = lambda v: 4e9 + 1e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2
    v = lock_point(0.245, 0.35, 0.455, f(0.245), f(0.35), f(0.455), 4.1e9)
    assert v == pytest.approx(0.35 + (1 - (1 - 0.8) ** 0.5) / 4, abs=1e-9)


def test_falling_target_both_sides():
    f = lambda v: 4e9 + 0.6e9 * (v - 0.35) + 0.5e9 * (v - 0.35) ** 2
    below = lock_point(0.245, 0.35, 0.455, f(0.245), f(0.35), f(0.455), 3.97e9)
    above = lock_point(0.245, 0.35, 0.455, f(0.245), f(0.35), f(0.455), 4.03e9)
    assert below < 0.35 < above
    assert f(below) == pytest.approx(3.97e9, rel=1e-9) and f(above) == pytest.approx(4.03e9, rel=1e-9)


def test_unreachable_target_fails():
    f = lambda v: 4e9 - 2e9 * (v - 0.35) ** 2
    with pytest.raises(RuntimeError, match="never reaches"):
        lock_point(0.245, 0.35, 0.455, f(0.245), f(0.35), f(0.455), 4.2e9)


def test_garbled_input_fails():
    with pytest.raises(RuntimeError):
        lock_point(0.245, 0.35, 0.455, "nan-ish", 4.0e9, 4.05e9, 4.0e9)
