"""Tests of bench/osc/ring.tcl, the ring-point measurement of the oscillator and drift benches: known
answers (a clock of known frequency and duty cycle measured by the same ngspice `meas` lines; figures over
bands by hand), both orders of unequal values, and garbled inputs that must fail.
Run: python3 -m pytest -q bench"""

import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))


def tcl(body, cwd=None):
    """Run a Tcl script that has sourced jarlo.tcl and ring.tcl; return (code, stdout, stderr)."""
    script = (f"source {{{os.path.join(ROOT, 'bench', 'lib', 'jarlo.tcl')}}}\n"
              f"source {{{os.path.join(HERE, 'ring.tcl')}}}\n"
              "if {[catch {\n" + body + "\n} e]} { puts stderr $e; exit 1 }\nexit 0\n")
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=cwd or ROOT)
    return r.returncode, r.stdout.strip(), r.stderr.strip()


def ok(body):
    code, out, err = tcl(body)
    assert code == 0, err
    return out


def fails(body, what):
    code, out, err = tcl(body)
    assert code != 0, out
    assert what in err, err


# ---------------------------------------------------------------------------------------------------------
# Figures over bands (pure Tcl)

def test_overlap_known_answer():
    # band 0: 1.0..2.0, band 1: 1.5..2.5, band 2: 2.2..3.0 -> (2.0-1.5)/1.0 = 50 %, (2.5-2.2)/1.0 = 30 %
    out = ok("puts [ring::overlap {0 1.0 1 1.5 2 2.2} {0 2.0 1 2.5 2 3.0}]")
    o, b = out.split()
    assert float(o) == pytest.approx(30.0) and b == "1"


def test_overlap_order_of_entries_and_of_values():
    a = ok("puts [ring::overlap {2 2.2 0 1.0 1 1.5} {1 2.5 2 3.0 0 2.0}]")
    assert float(a.split()[0]) == pytest.approx(30.0)
    # a band starting at or below the previous band's start prints -100 (the specification's rule)
    b = ok("puts [ring::overlap {0 1.5 1 1.0} {0 2.5 1 2.0}]")
    assert b.split() == ["-100.0", "0"]
    # no overlap at all is a negative figure, not -100
    c = ok("puts [ring::overlap {0 1.0 1 2.5} {0 2.0 1 3.0}]")
    assert float(c.split()[0]) == pytest.approx(-50.0)


def test_overlap_garbled():
    fails("ring::overlap {0 1.0} {0 2.0}", "no adjacent pair")
    fails("ring::overlap {0 2.0 1 2.5} {0 1.0 1 3.0}", "does not rise")


CURVE = "set fm [dict create]; for {set b 0} {$b < 64} {incr b} { dict set fm $b [expr {2.0e9 + 0.05e9*$b}] }\n"


def test_nearest_band_measured_decides():
    # f = 2.0 + 0.05 b GHz: 3.51 GHz lies between band 30 (3.50) and 31 (3.55), nearer 30
    assert ok(CURVE + "puts [ring::nearest_band $fm {} 3.51e9 w]") == "30"
    assert ok(CURVE + "puts [ring::nearest_band $fm {} 3.54e9 w]") == "31"
    # a tie goes to the slower code, as in the loop bench's band search
    assert ok(CURVE + "puts [ring::nearest_band $fm {} 3.525e9 w]") == "30"
    # outside every code: the end codes
    assert ok(CURVE + "puts [ring::nearest_band $fm {} 1.0e9 w]") == "0"
    assert ok(CURVE + "puts [ring::nearest_band $fm {} 9.0e9 w]") == "63"


def test_nearest_band_asks_for_codes():
    body = CURVE + """
set m [dict create 0 [dict get $fm 0] 63 [dict get $fm 63]]
set est [dict create]
dict for {b f} $fm { if {![dict exists $m $b]} { dict set est $b $f } }
set r [ring::nearest_band $m $est 3.51e9 w]
puts "r=$r w=$w"
"""
    assert ok(body) == "r= w=30 31"


def test_nearest_band_not_monotonic_asks_on():
    # measured 30 (3.50) and 31 (3.40, slower than 30): no measured bracket; the merged curve crosses
    # 3.5 GHz between 31 and 32, so 32 is asked for, not a decision
    body = CURVE + """
dict set fm 31 3.40e9
set m [dict create 30 [dict get $fm 30] 31 [dict get $fm 31]]
set est [dict create]
dict for {b f} $fm { if {![dict exists $m $b]} { dict set est $b $f } }
dict set est 29 3.45e9
dict set est 32 3.60e9
puts [ring::nearest_band $m $est 3.50e9 w]/$w
"""
    assert ok(body) == "/32"


def test_mid_candidates():
    # V_M measured at 0 (2.1) and 3 (3.1); band 1 starts at 2.0 < 2.1: asked; band 2 reaches 3.2 > 3.1: asked
    out = ok("puts [ring::mid_candidates {0 2.1 3 3.1} {0 2.0 1 2.0 2 2.5 3 3.0} {0 2.2 1 2.4 2 3.2 3 3.2}]")
    assert out == "1 2"
    fails("ring::mid_candidates {} {0 1} {0 2}", "no V_M value")


def test_spread_both_orders_and_garbled():
    assert float(ok("puts [ring::spread_pct {4.0 4.04 3.98} 4.0]")) == pytest.approx(1.5)
    assert float(ok("puts [ring::spread_pct {3.98 4.04 4.0} 4.0]")) == pytest.approx(1.5)
    fails("ring::spread_pct {4.0} 4.0", "fewer than two")
    fails("ring::spread_pct {4.0 4.1} 0", "not positive")


def test_bisect_order_covers_every_code_once():
    out = ok("puts [ring::bisect_order {0 1 2 3 4 5 6 7 8}]").split()
    assert out[:3] == ["0", "8", "4"]
    assert sorted(map(int, out)) == list(range(9))


def test_band_search_matches_nearest_code():
    # a monotonic curve with unequal steps: the search finds the nearest code, like a scan of all 64
    body = """
proc fcode {b} { return [expr {2.0e9 * pow(1.016, $b)}] }
foreach t {2.3e9 3.5e9 4.0e9 4.5e9 5.3e9} {
    lassign [ring::band_search fcode $t 32] band fail
    set best 0
    for {set b 1} {$b < 64} {incr b} { if {abs([fcode $b]-$t) < abs([fcode $best]-$t)} { set best $b } }
    puts "$band $best $fail"
}
"""
    for line in ok(body).splitlines():
        band, best, fail = line.split()
        assert band == best and fail == "0"


def test_band_search_ends():
    body = """
proc fcode {b} { return [expr {3.0e9 + 0.01e9*$b}] }
puts [ring::band_search fcode 1.0e9 32]
puts [ring::band_search fcode 9.0e9 32]
"""
    assert ok(body).splitlines() == ["0 1", "63 1"]


# ---------------------------------------------------------------------------------------------------------
# Log reading and per-point figures

GOOD_LOG = """
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
osc_t5              =  1.000000e-09
osc_t10             =  2.250000e-09
osc_t21             =  5.000000e-09
osc_t31             =  7.500000e-09
osc_t41             =  1.000000e-08
osc_npts = 4.000000e+03
osc_iavg            = -2.000000e-04 from=  5.000000e-09 to=  1.000000e-08
osc_vtp             =  1.098000e+00 from=  5.000000e-09 to=  1.000000e-08
"""

POINT = "set p [ring::point x 5 0.35 -temp 125 -cap 1.25e-12 -fest 4e9]\n"


def test_figures_known_answer():
    body = POINT + "set v [lindex [ring::parse_log {%s}] 1]\nset r [ring::figures $p $v 0.7]\nputs \"[lindex $r 0] [lindex $r 1]\"" % GOOD_LOG
    st, figs = ok(body).split(" ", 1)
    assert st == "ok"
    d = dict(zip(figs.split()[::2], figs.split()[1::2]))
    assert float(d["f"]) == pytest.approx(4e9, rel=1e-12)
    assert float(d["spp"]) == pytest.approx(200.0)
    assert float(d["capsteps"]) == pytest.approx(200.0)
    assert float(d["power"]) == pytest.approx(1.4e-4)
    assert float(d["temp_c"]) == pytest.approx(125.0)


def test_figures_wrong_temperature_fails():
    body = POINT.replace("-temp 125", "-temp -40") + \
        "set v [lindex [ring::parse_log {%s}] 1]\nputs [lindex [ring::figures $p $v 0.7] 0]" % GOOD_LOG
    assert ok(body) == "hard"


def test_figures_too_few_periods_and_too_coarse():
    short = GOOD_LOG.replace("osc_t41             =  1.000000e-08\n", "")
    body = POINT + "set v [lindex [ring::parse_log {%s}] 1]\nputs [lindex [ring::figures $p $v 0.7] 0]" % short
    assert ok(body) == "short"
    coarse = POINT.replace("-cap 1.25e-12", "-cap 4e-12")
    body = coarse + "set v [lindex [ring::parse_log {%s}] 1]\nputs [lindex [ring::figures $p $v 0.7] 0]" % GOOD_LOG
    assert ok(body) == "coarse"


def test_crossings_out_of_order_fail():
    bad = GOOD_LOG.replace("osc_t31             =  7.500000e-09", "osc_t31             =  1.200000e-08")
    body = POINT + "set v [lindex [ring::parse_log {%s}] 1]\nputs [lindex [ring::figures $p $v 0.7] 0]" % bad
    assert ok(body) == "hard"


@pytest.mark.parametrize("garble", [
    "osc_t21             =  5.0000x0e-09",
    "osc_t21 = ",
    "Error: Timestep too small; time = 1e-9",
    "doAnalyses: TRAN:  Timestep too small",
    "Error: Transient op failed, timestep too small",
])
def test_parse_log_garbled(garble):
    body = "puts [lindex [ring::parse_log {%s}] 0]" % (GOOD_LOG + garble + "\n")
    assert ok(body) == "hard"


def test_parse_log_stepping_warnings_resolved_are_not_failures():
    log = ("Warning: singular matrix:  check node xring.xc2.s3\nWarning: Dynamic gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op finished successfully\n" + GOOD_LOG)
    assert ok("puts [lindex [ring::parse_log {%s}] 0]" % log) == "ok"


def test_parse_log_without_temperature_line_fails_when_probed():
    log = GOOD_LOG.replace("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", "")
    body = POINT + "set v [lindex [ring::parse_log {%s}] 1]\nputs [lindex [ring::figures $p $v 0.7] 0]" % log
    assert ok(body) == "hard"


# ---------------------------------------------------------------------------------------------------------
# The ngspice measurement itself, on a clock of known frequency and duty cycle

def known_clock(path):
    """Tcl that writes and runs, in `path`, a deck of 4 GHz clocks 0..0.7 V with 20 ps edges and 80 ps at the
    top (VDD/2 crossings 10 ps into each edge: duty cycle 40 %; p90 .. p270 delayed copies) at 77 C, whose
    .control section is the Tcl variable ctl, and parses its log into st and v (ring::parse_log)."""
    return f"""set f [open {{{path}/k.sp}} w]
puts $f "* known clock"
puts $f ".temp 77"
puts $f "Vdd vdd 0 0.7"
puts $f "Rdd vdd 0 3.5k"
puts $f "V0 p0 0 pulse(0 0.7 0 20p 20p 80p 250p)"
puts $f "V90 p90 0 pulse(0 0.7 62.5p 20p 20p 80p 250p)"
puts $f "V180 p180 0 pulse(0 0.7 125p 20p 20p 80p 250p)"
puts $f "V270 p270 0 pulse(0 0.7 187.5p 20p 20p 80p 250p)"
puts $f "Itp 0 ntp 1m"
puts $f "Rtp ntp 0 1k tc1=1e-3"
puts $f ".options method=trap"
puts $f ".control"
puts $f $ctl
puts $f ".endc"
puts $f ".end"
close $f
cd {{{path}}}
catch {{exec ngspice -b k.sp > k.log 2>@1}}
set fh [open k.log]; set text [read $fh]; close $fh
lassign [ring::parse_log $text] st v
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_meas_block_on_a_known_clock(tmp_path):
    # 4 GHz clocks 0..0.7 V with 20 ps edges and 80 ps at the top: VDD/2 crossings 10 ps into each edge,
    # so the duty cycle is 100 ps / 250 ps = 40 %; p90 .. p270 are delayed copies; the deck runs at 77 C
    body = f"""
set ctl [ring::meas_block 12e-9 1.25e-12 0.35 vdd 1 {{p0 p90 p180 p270}}]
{known_clock(tmp_path)}set p [ring::point k 0 0.35 -temp 77 -cap 1.25e-12 -duty 1]
set r [ring::figures $p $v 0.7]
puts "[lindex $r 0] [lindex $r 1]"
"""
    st, figs = ok(body).split(" ", 1)
    assert st == "ok", figs
    d = dict(zip(figs.split()[::2], figs.split()[1::2]))
    assert float(d["f"]) == pytest.approx(4e9, rel=1e-6)
    for n in ("p0", "p90", "p180", "p270"):
        assert float(d["duty_" + n]) == pytest.approx(40.0, abs=0.01)
    assert float(d["temp_c"]) == pytest.approx(77.0, abs=1e-6)
    # the supply draws 0.7 V / 3.5 kohm = 0.2 mA: 0.14 mW
    assert float(d["power"]) == pytest.approx(1.4e-4, rel=1e-6)


# ---------------------------------------------------------------------------------------------------------
# The oscillator bench's own settings: windows of settle + measure periods, a cap tied to the expected
# period, and a ring that does not start counted, not failed

def test_crossings_known_answer():
    assert ok("puts [ring::crossings [ring::point x 5 0.35]]") == "e1 5 e2 10 a 21 m 31 b 41"
    assert ok("puts [ring::crossings [ring::point x 5 0.35 -settle 6 -measure 8]]") == "e1 2 e2 7 a 7 m 11 b 15"
    assert ok("puts [ring::crossings [ring::point x 5 0.35 -settle 18 -measure 8]]") == "e1 5 e2 10 a 19 m 23 b 27"


def test_crossings_garbled():
    fails("ring::point x 5 0.35 -measure 7", "must be whole periods")
    fails("ring::point x 5 0.35 -settle 1", "must be whole periods")
    fails("ring::point x 5 0.35 -settle 2.5", "must be whole periods")


def test_tstop_known_answer():
    # (6 + 8 + 2.5) periods at 0.9 x 4 GHz = 4.5833 ns; the default 42.5 periods
    assert float(ok("puts [ring::tstop_of [ring::point x 5 0.35 -settle 6 -measure 8 -fest 4e9 -margin 0.9]]")) == \
        pytest.approx(16.5 / 3.6e9)
    assert float(ok("puts [ring::tstop_of [ring::point x 5 0.35 -fest 4e9 -margin 1.0]]")) == pytest.approx(42.5 / 4e9)


def test_cap_auto_known_answer_and_both_orders():
    # 240 steps of the expected period; -fcap, above or below -fest, sets it when given
    assert float(ok("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -fest 4e9]]")) == pytest.approx(1 / 960e9)
    assert float(ok("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -fest 4e9 -fcap 5e9]]")) == \
        pytest.approx(1 / 1200e9)
    assert float(ok("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -fest 5e9 -fcap 4e9]]")) == \
        pytest.approx(1 / 960e9)
    # a cap given stays; with STEPS 0 a point's cap is the constant ring::CAP
    assert float(ok("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -cap 1e-12]]")) == pytest.approx(1e-12)
    assert float(ok("puts [ring::cap_of [ring::point x 5 0.35]]")) == pytest.approx(1.5e-12)


def test_cap_auto_garbled():
    fails("puts [ring::cap_of [ring::point x 5 0.35 -cap auto]]", "needs ring::STEPS")
    fails("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -fest 4x9]]", "no expected frequency")
    fails("set ring::STEPS 240; puts [ring::cap_of [ring::point x 5 0.35 -fest -4e9]]", "no expected frequency")


# 6 + 8 periods at 4 GHz: crossings 2, 7, 11, 15 at 0.25, 1.5, 2.5, 3.5 ns
SHORT_LOG = """
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
osc_pp              =  7.000000e-01 from=  2.000000e-09 to=  4.000000e-09
osc_t2              =  2.500000e-10
osc_t7              =  1.500000e-09
osc_t11             =  2.500000e-09
osc_t15             =  3.500000e-09
osc_npts = 1.920000e+03
osc_iavg            = -2.000000e-04 from=  1.500000e-09 to=  3.500000e-09
osc_vtp             =  1.098000e+00 from=  1.500000e-09 to=  3.500000e-09
"""

SPOINT = "set ring::STEPS 240; set ring::SPP_MIN 200; set p [ring::point x 5 0.35 -temp 125 -settle 6 -measure 8 -fest 4e9]\n" \
         "dict set p cap [ring::cap_of $p]\n"


def figs_of(log, pre=""):
    out = ok(pre + SPOINT + "set v [lindex [ring::parse_log {%s}] 1]\nset r [ring::figures $p $v 0.7]\n"
             "puts \"[lindex $r 0] [lindex $r 1]\"" % log)
    st, rest = out.split(" ", 1)
    return st, rest


def test_figures_short_window_known_answer():
    st, figs = figs_of(SHORT_LOG)
    assert st == "ok", figs
    d = dict(zip(figs.split()[::2], figs.split()[1::2]))
    assert float(d["f"]) == pytest.approx(4e9, rel=1e-12)
    assert float(d["capsteps"]) == pytest.approx(240.0)
    assert float(d["spp"]) == pytest.approx(240.0)
    assert float(d["settle_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_figures_settling_both_orders():
    # the first half of the measured periods 1 ps longer than the second, or 1 ps shorter: the settling
    # figure keeps its sign
    longer = SHORT_LOG.replace("osc_t11             =  2.500000e-09", "osc_t11             =  2.501000e-09")
    shorter = SHORT_LOG.replace("osc_t11             =  2.500000e-09", "osc_t11             =  2.499000e-09")
    for log in (longer, shorter):
        assert figs_of(log)[0] == "ok"
    s1 = dict(zip(*[iter(figs_of(longer)[1].split())] * 2))["settle_pct"]
    s2 = dict(zip(*[iter(figs_of(shorter)[1].split())] * 2))["settle_pct"]
    # (first half - second half) / second half: (1.001 - 0.999) / 0.999 and (0.999 - 1.001) / 1.001 ns
    assert float(s1) == pytest.approx(100 * 0.002 / 0.999, rel=1e-6)
    assert float(s2) == pytest.approx(-100 * 0.002 / 1.001, rel=1e-6)


def test_figures_coarse_against_the_bench_floor():
    # the cap made for 4 GHz, the ring at 3 GHz: 320 steps, fine; at 5 GHz: 192 steps, under 200: coarse
    slow = SHORT_LOG.replace("1.500000e-09", "2.000000e-09").replace("2.500000e-09", "3.333333e-09") \
                    .replace("3.500000e-09", "4.666667e-09")
    assert figs_of(slow)[0] == "ok"
    fast = SHORT_LOG.replace("1.500000e-09", "1.200000e-09").replace("2.500000e-09", "2.000000e-09") \
                    .replace("3.500000e-09", "2.800000e-09")
    assert figs_of(fast)[0] == "coarse"


NOSTART_LOG = """
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
osc_pp              =  1.200000e-03 from=  2.000000e-09 to=  4.000000e-09
"""


def test_nonstart_is_still_only_when_counted():
    assert figs_of(NOSTART_LOG, "set ring::NONSTART 1\n")[0] == "still"
    # the drift bench's setting: a ring that does not start is a short run (and fails after retries)
    assert figs_of(NOSTART_LOG)[0] == "short"
    # one rising crossing, not two: still; two crossings but no measured window: short (rerun longer)
    one = NOSTART_LOG + "osc_t1 = 2.0e-10\n"
    assert figs_of(one, "set ring::NONSTART 1\n")[0] == "still"
    two = NOSTART_LOG + "osc_t2              =  2.500000e-10\n"
    assert figs_of(two, "set ring::NONSTART 1\n")[0] == "short"


def test_nonstart_swing_garbled():
    bad = NOSTART_LOG.replace("1.200000e-03", "1.2000x0e-03")
    assert ok("puts [lindex [ring::parse_log {%s}] 0]" % bad) == "hard"


def check_twice(tmp_path, log):
    """ring::check on the same log twice, as the pool would after a rerun; the states it returns."""
    (tmp_path / "x.log").write_text(log)
    body = f"""
set ring::NONSTART 1; set ring::STEPS 240; set ring::SPP_MIN 200
set ring::cfg [dict create dir {{{tmp_path}}} vdd 0.7]
set p [ring::point x 5 0.35 -temp 125 -settle 6 -measure 8 -fest 4e9]
dict set p cap [ring::cap_of $p]; dict set p capauto 1
set r1 [ring::check $p 0]
puts [lindex $r1 0]
if {{[lindex $r1 0] eq "retry"}} {{
    set p2 [lindex $r1 1]
    puts [format "%.3f %s" [dict get $p2 stretch] [dict exists $p2 still]]
    puts [lindex [ring::check $p2 0] 0]
}}
"""
    return ok(body).splitlines()


def test_check_nonstart_after_a_longer_rerun(tmp_path):
    assert check_twice(tmp_path, NOSTART_LOG) == ["retry", "2.000 1", "nonstart"]


def test_check_started_ring_is_never_nonstart(tmp_path):
    assert check_twice(tmp_path, SHORT_LOG) == ["ok"]


def test_check_coarse_reruns_at_the_measured_period(tmp_path):
    fast = SHORT_LOG.replace("1.500000e-09", "1.200000e-09").replace("2.500000e-09", "2.000000e-09") \
                    .replace("3.500000e-09", "2.800000e-09")
    (tmp_path / "x.log").write_text(fast)
    body = f"""
set ring::NONSTART 1; set ring::STEPS 240; set ring::SPP_MIN 200
set ring::cfg [dict create dir {{{tmp_path}}} vdd 0.7]
set p [ring::point x 5 0.35 -temp 125 -settle 6 -measure 8 -fest 4e9]
dict set p cap [ring::cap_of $p]; dict set p capauto 1
set r [ring::check $p 0]
puts "[lindex $r 0] [dict get [lindex $r 1] cap]"
"""
    st, cap = ok(body).split()
    # 5 GHz measured: 0.95 x 200 ps / 240
    assert st == "retry" and float(cap) == pytest.approx(0.95 * 200e-12 / 240)


def test_overlap_with_codes_missing_points():
    # all present: as without codes (30 % at band 1)
    a = ok("puts [ring::overlap {0 1.0 1 1.5 2 2.2} {0 2.0 1 2.5 2 3.0} {0 1 2}]")
    assert float(a.split()[0]) == pytest.approx(30.0) and a.split()[1] == "1"
    # band 0 did not start at VC_LO: pair 0-1 is -100; band 2 at VC_LO missing: pair 1-2 is -100 (the first)
    b = ok("puts [ring::overlap {1 1.5 2 2.2} {0 2.0 1 2.5 2 3.0} {0 1 2}]")
    assert b.split() == ["-100.0", "0"]
    c = ok("puts [ring::overlap {0 1.0 1 1.5} {0 2.0 1 2.5 2 3.0} {2 1 0}]")
    assert c.split() == ["-100.0", "1"]
    # a missing VC_HI of the last code judges no pair (its own pair would be with a code not run)
    d = ok("puts [ring::overlap {0 1.0 1 1.5 2 2.2} {0 2.0 1 2.5} {0 1 2}]")
    assert float(d.split()[0]) == pytest.approx(30.0)


def test_overlap_with_codes_garbled():
    fails("ring::overlap {0 1.0} {0 2.0} {0}", "no adjacent pair")
    fails("ring::overlap {0 2.0 1 2.5} {0 1.0 1 3.0} {0 1}", "does not rise")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_meas_block_short_window_on_a_known_clock(tmp_path):
    # the same 4 GHz clock as above, measured over crossings 7 to 15 (6 + 8 periods), with its swing
    body = f"""
set p [ring::point k 0 0.35 -temp 77 -cap 1e-12 -duty 1 -settle 6 -measure 8 -fest 4e9 -margin 1.0]
set xs [ring::crossings $p]
set ctl [ring::meas_block [ring::tstop_of $p] 1e-12 0.35 vdd 1 {{p0 p90 p180 p270}} $xs 1]
{known_clock(tmp_path)}puts [format "pp %.6f" [dict get $v pp]]
set r [ring::figures $p $v 0.7]
puts "[lindex $r 0] [lindex $r 1]"
"""
    lines = ok(body).splitlines()
    assert float(lines[0].split()[1]) == pytest.approx(0.7, rel=1e-6)
    st, figs = lines[1].split(" ", 1)
    assert st == "ok", figs
    d = dict(zip(figs.split()[::2], figs.split()[1::2]))
    assert float(d["f"]) == pytest.approx(4e9, rel=1e-6)
    assert float(d["settle_pct"]) == pytest.approx(0.0, abs=1e-4)
    for n in ("p0", "p90", "p180", "p270"):
        assert float(d["duty_" + n]) == pytest.approx(40.0, abs=0.01)


def test_check_short_rerun_adds_the_start_delay(tmp_path):
    # a late start: crossings 5 and 10 at 5.0 and 6.25 ns (4 GHz), no crossing 41 in the run: the rerun
    # reaches crossing 5 + (41 - 5 + 2.5) periods at 0.93 x 4 GHz = 5.0 + 10.349 ns
    late = """
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
osc_t5              =  5.000000e-09
osc_t10             =  6.250000e-09
osc_t21             =  9.000000e-09
"""
    (tmp_path / "x.log").write_text(late)
    body = f"""
set ring::cfg [dict create dir {{{tmp_path}}} vdd 0.7]
set p [ring::point x 5 0.35 -temp 125 -fest 4e9 -cap 1e-12]
set r [ring::check $p 0]
puts "[lindex $r 0] [ring::tstop_of [lindex $r 1]]"
"""
    st, t = ok(body).split()
    assert st == "retry" and float(t) == pytest.approx(5.0e-9 + 38.5 / (0.93 * 4e9), rel=1e-9)
    # an early start keeps the plain run length (42.5 periods at 0.93 x the measured frequency)
    early = late.replace("5.000000e-09", "0.250000e-09").replace("6.250000e-09", "1.500000e-09")
    (tmp_path / "x.log").write_text(early)
    st, t = ok(body).split()
    assert st == "retry" and float(t) == pytest.approx(42.5 / (0.93 * 4e9), rel=1e-9)


# ---------------------------------------------------------------------------------------------------------
# The early stop (jarlo::ring_tran through ring::meas_block's tchk): a run ends 1.5 periods after its last
# measured crossing, or runs whole when the check comes before crossing e2



@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("tchk, stop", [
    # crossing k at (k - 1) x 250 ps + 10 ps: crossing 10 at 2.26 ns, so the run ends at 2.26 + 32.5 x 0.25 ns
    (4e-9, 2.26e-9 + 32.5 * 0.25e-9),
    # a check at 1 ns comes before crossing 10: the run goes on whole (12 ns)
    (1e-9, 12e-9),
    # no check: the run is whole
    ("", 12e-9),
])
def test_early_stop_on_a_known_clock(tmp_path, tchk, stop):
    body = f"set ctl [ring::meas_block 12e-9 1e-12 0.35 vdd 1 {{}} {{}} 0 {{{tchk}}}]\n" + known_clock(tmp_path) + \
        """set p [ring::point k 0 0.35 -cap 1e-12]
set r [ring::figures $p $v 0.7]
puts "[dict get $v stop] [lindex $r 0] [dict get [lindex $r 1] f]"
"""
    s, st, f = ok(body).split()
    assert st == "ok"
    assert float(f) == pytest.approx(4e9, rel=1e-6)
    # ngspice stops at the first time point past the mark (steps of at most 1 ps here)
    assert float(s) == pytest.approx(stop, abs=1.5e-12)
    log = (tmp_path / "k.log").read_text()
    last = max(float(x) for x in re.findall(r"^\s*([0-9.]+e-[0-9]+)\s", log, re.M) or ["0"])
    assert last >= 0  # the log parses
    if tchk == 1e-9:
        # the early stop's own measure failed, and only that message is taken out
        assert "Error: measure  chk_e2" in log
        cleaned = ok(f"set fh [open {{{tmp_path}/k.log}}]; set t [read $fh]; close $fh\n"
                     "puts [string first Error [jarlo::log_errors $t]]")
        assert cleaned == "-1"


def test_log_errors_keeps_other_errors(tmp_path):
    # the early stop's messages go (the measure of chk_e2, the doAnalyses line between a met stop and
    # "simulation interrupted", whatever it says); the same words anywhere else stay
    stop = ("Reference value :  3.6e-09 7 : condition met: stop  when time > 3.8e-09\n"
            "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
            "2 : condition met: stop  when time > 6.1e-09\ndoAnalyses: pause requested\n\nsimulation interrupted\n")
    other = ("Error: measure  ta  when(WHEN) : out of interval\nError on line 3\n"
             "doAnalyses: Too many iterations without convergence\n\nsimulation interrupted\n")
    for text in (stop + other, other + stop):
        (tmp_path / "log.txt").write_text("Error: measure  chk_e2  when(WHEN) : out of interval\n" + text)
        out = ok(f"set fh [open {{{tmp_path / 'log.txt'}}}]; set t [read $fh]; close $fh\nputs [jarlo::log_errors $t]")
        assert "chk_e2" not in out and "pause requested" not in out
        assert out.count("doAnalyses: Too many iterations") == 1
        assert "Error: measure  ta" in out and "Error on line 3" in out
        assert out.count("simulation interrupted") == 3


def test_ring_tran_garbled_and_orders():
    # a check at or after tstop gives the plain transient, whichever order the two come in
    assert "stop when" not in ok("puts [jarlo::ring_tran 10e-9 1e-12 p0 0.35 5 10 41 12e-9]")
    assert "stop when" not in ok("puts [jarlo::ring_tran 10e-9 1e-12 p0 0.35 5 10 41 10e-9]")
    assert "stop when time > 4e-09" in ok("puts [jarlo::ring_tran 10e-9 1e-12 p0 0.35 5 10 41 4e-9]")
    fails("jarlo::ring_tran 10e-9 1e-12 p0 0.35 5 10 41 x", "")
