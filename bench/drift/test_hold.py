"""Temperature hold figures: tests"""

import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
HOLD = os.path.join(HERE, "hold.tcl")


def tcl(body, source=HOLD):
    script = f"source {{{source}}}\nif {{[catch {{\n{body}\n}} e]}} {{ puts stderr $e; exit 1 }}\nexit 0\n"
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    return r.returncode, r.stdout.strip(), r.stderr.strip()


def ok(body, source=HOLD):
    code, out, err = tcl(body, source)
    assert code == 0, err
    return out


def fails(body, what):
    code, out, err = tcl(body)
    assert code != 0, out
    assert what in err, err


def pair(*args, source=HOLD):
    out = ok("set h [hold::pair " + " ".join(map(str, args)) + "]\n"
             "puts [join [list [dict get $h move] [dict get $h room] [dict get $h ratio] [dict get $h side] "
             "[dict get $h need]]]", source)
    move, room, ratio, side, need = out.split()
    print(f"pair {args}: move {move} room {room} ratio {ratio} side {side} need {need}")
    return float(move), float(room), float(ratio), side, float(need)


# Local slope

def test_slope_known_answer_both_orders():
    # 13.8 MHz over 25 mV is 0.552 GHz/V, whichever point comes first
    assert float(ok("puts [hold::slope 0.300 4.0e9 0.325 4.0138e9]")) == pytest.approx(0.552e9, rel=1e-9)
    assert float(ok("puts [hold::slope 0.325 4.0138e9 0.300 4.0e9]")) == pytest.approx(0.552e9, rel=1e-9)


def test_slope_garbled():
    fails("hold::slope 0.3 4.0e9 0.3 4.1e9", "same control voltage")
    fails("hold::slope 0.3 4.1e9 0.325 4.0e9", "does not rise")
    fails("hold::slope 0.3 abc 0.325 4.0e9", "not a finite number")
    fails("hold::slope 0.3 NaN 0.325 4.0e9", "not a finite number")
    fails("hold::slope 0.3 {} 0.325 4.0e9", "not a finite number")


# Move, room and ratio

def test_pair_cold_moves_down():
    # frozen ring 2.6 % fast: 104 MHz at 0.552 GHz/V is 188.4 mV down, against 106 mV from 0.306 V to VC_LO
    move, room, ratio, side, need = pair(0.306, 4.104e9, 0.552e9, 4.0e9, 0.20, 0.50)
    assert side == "lo"
    assert move == pytest.approx(0.104 / 0.552, rel=1e-9)
    assert room == pytest.approx(0.106, rel=1e-9)
    assert ratio == pytest.approx(0.104 / 0.552 / 0.106, rel=1e-9)
    assert need == pytest.approx(0.306 - 0.104 / 0.552, rel=1e-9)


def test_pair_hot_moves_up():
    # frozen ring 1 % slow: 40 MHz at 0.5 GHz/V is 80 mV up, against 194 mV from 0.306 V to VC_HI
    move, room, ratio, side, need = pair(0.306, 3.96e9, 0.5e9, 4.0e9, 0.20, 0.50)
    assert side == "hi"
    assert move == pytest.approx(0.08, rel=1e-9)
    assert room == pytest.approx(0.194, rel=1e-9)
    assert ratio == pytest.approx(0.08 / 0.194, rel=1e-9)
    assert need == pytest.approx(0.386, rel=1e-9)


def test_pair_move_past_the_window_is_over_one():
    # the needed control voltage lies outside the window exactly when the ratio exceeds 1
    for ff in (4.06e9, 4.05e9, 3.90e9, 3.85e9):
        move, room, ratio, side, need = pair(0.306, ff, 0.5e9, 4.0e9, 0.20, 0.50)
        assert (ratio > 1) == (need < 0.20 or need > 0.50)


def test_pair_on_target():
    move, room, ratio, side, need = pair(0.306, 4.0e9, 0.5e9, 4.0e9, 0.20, 0.50)
    assert move == 0 and ratio == 0


def test_pair_garbled():
    fails("hold::pair 0.15 4.1e9 0.5e9 4.0e9 0.20 0.50", "outside the control window")
    fails("hold::pair 0.55 3.9e9 0.5e9 4.0e9 0.20 0.50", "outside the control window")
    fails("hold::pair 0.20 4.1e9 0.5e9 4.0e9 0.20 0.50", "no room")
    fails("hold::pair 0.30 4.1e9 0 4.0e9 0.20 0.50", "not positive")
    fails("hold::pair 0.30 4.1e9 -0.5e9 4.0e9 0.20 0.50", "not positive")
    fails("hold::pair 0.30 4.1e9 0.5e9 4.0e9 0.50 0.20", "is empty")
    fails("hold::pair 0.30 x 0.5e9 4.0e9 0.20 0.50", "not a finite number")
    fails("hold::pair 0.30 Inf 0.5e9 4.0e9 0.20 0.50", "not a finite number")


def test_planted_side_swap_is_caught(tmp_path):
    # hold_side_swap.patch, a deliberate test bug, takes the room from the wrong end of the window
    copy = tmp_path / "hold.tcl"
    shutil.copy(HOLD, copy)
    r = subprocess.run(["patch", "-s", str(copy), os.path.join(HERE, "hold_side_swap.patch")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    move, room, ratio, side, need = pair(0.306, 4.104e9, 0.552e9, 4.0e9, 0.20, 0.50, source=str(copy))
    assert ratio != pytest.approx(0.104 / 0.552 / 0.106, rel=1e-3)


# Worst pair

def test_worst_both_orders():
    assert ok("puts [hold::worst {cm40_t25 0.5 c25_tm40 1.7}]") == "1.7 c25_tm40"
    assert ok("puts [hold::worst {c25_tm40 1.7 cm40_t25 0.5}]") == "1.7 c25_tm40"
    assert ok("puts [hold::worst {a 0.9 b 0.2 c 0.3}]") == "0.9 a"
    assert ok("puts [hold::worst {c 0.3 b 0.2 a 0.9}]") == "0.9 a"


def test_worst_garbled():
    fails("hold::worst {}", "no pair")
    fails("hold::worst {a 0.5 b}", "no pair")
    fails("hold::worst {a 0.5 b x}", "not a finite number")
    fails("hold::worst {a 0.5 b -0.1}", "negative")


# Lock point

LINEAR = "proc freq {v} { incr ::calls; return [expr {4.0e9 + 0.5e9 * ($v - 0.306)}] }\nset calls 0\n"
BOWL = "proc freq {v} { return [expr {3.9e9 + 0.4e9 * $v + 0.3e9 * $v * $v}] }\n"


def test_lock_point_linear_and_curved():
    out = ok(LINEAR + "lassign [hold::lock_point freq 4.0e9 0.35 0.20 0.50 1e-4] v f\nputs \"$v $f $calls\"")
    v, f, calls = out.split()
    assert float(v) == pytest.approx(0.306, abs=1e-9)
    assert float(f) == pytest.approx(4.0e9, rel=1e-9)
    assert int(calls) == 3
    # 0.4 v + 0.3 v^2 = 0.25 at v = 0.4460
    v = float(ok(BOWL + "puts [lindex [hold::lock_point freq 4.15e9 0.35 0.20 0.50 1e-6] 0]"))
    assert v == pytest.approx((-0.4 + (0.16 + 4 * 0.3 * 0.25) ** 0.5) / 0.6, abs=2e-4)


def test_lock_point_outside_window_fails():
    fails(LINEAR + "hold::lock_point freq 3.9e9 0.35 0.20 0.50 1e-4", "outside the control window")
    fails(LINEAR + "hold::lock_point freq 4.15e9 0.35 0.20 0.50 1e-4", "outside the control window")


def test_lock_point_garbled():
    fails("proc freq {v} { return 4.0e9 }\nhold::lock_point freq 4.1e9 0.35 0.20 0.50 1e-4", "does not move")
    fails("proc freq {v} { return nan }\nhold::lock_point freq 4.1e9 0.35 0.20 0.50 1e-4", "not a finite number")
    fails(LINEAR + "hold::lock_point freq 4.0e9 0.35 0.50 0.20 1e-4", "is empty")


# Second point of the local slope

def test_partner_reuses_the_nearest_on_the_move_side():
    # up from 0.32944: 0.35 (20.6 mV) beats 0.38 (50.6 mV, outside) and 0.32 (the wrong side)
    assert float(ok("puts [hold::partner {0.32 0.35 0.38} 0.32944 0 0.025 0.010 0.050]")) == pytest.approx(0.35)
    assert float(ok("puts [hold::partner {0.38 0.35 0.32} 0.32944 0 0.025 0.010 0.050]")) == pytest.approx(0.35)
    # down from 0.35: 0.32944 (20.6 mV) and 0.33 (20 mV), unequal distances to 25 mV in both orders
    assert float(ok("puts [hold::partner {0.33 0.32944} 0.35 1 0.025 0.010 0.050]")) == pytest.approx(0.32944)
    assert float(ok("puts [hold::partner {0.32944 0.33} 0.35 1 0.025 0.010 0.050]")) == pytest.approx(0.32944)


def test_partner_runs_a_new_point_when_none_fits():
    # 5 mV is too near, 60 mV too far: a new point 25 mV away on the side of the move
    assert float(ok("puts [hold::partner {0.355 0.41} 0.35 0 0.025 0.010 0.050]")) == pytest.approx(0.375)
    assert float(ok("puts [hold::partner {0.355 0.41} 0.35 1 0.025 0.010 0.050]")) == pytest.approx(0.325)
    assert float(ok("puts [hold::partner {} 0.35 1 0.025 0.010 0.050]")) == pytest.approx(0.325)


def test_partner_garbled():
    fails("hold::partner {0.3 abc} 0.35 1 0.025 0.010 0.050", "not a finite number")
    fails("hold::partner {} 0.35 1 0.025 0.030 0.050", "out of order")
    fails("hold::partner {} 0.35 1 0.025 0 0.050", "out of order")
