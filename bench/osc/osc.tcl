# Jarlo oscillator bench `osc` (a command bench of the sign-off tool): jarlo_ring at the points that the
# rows need, each phase loaded by one INVx4_ASAP7_75t_R, every point one ngspice run measured inside
# ngspice (bench/osc/ring.tcl: trap, no waveform, no Python).
# Run from the repository root:  tclsh bench/osc/osc.tcl
# Environment: SIGNOFF_HEADER (corner header: models, .temp, .param vdd rscale cscale wire),
#   SIGNOFF_NETLIST (the leaf subcircuits and INVx4_ASAP7_75t_R), SIGNOFF_DIR (work folder),
#   JOBS (ngspice processes at once, default 2), OSC_BANDS (bands to run, default 0..63; a partial set is
#   for quick checks only and makes the bench exit 3).
#
# A frequency is the specification's: the mean of 20 periods of p0 after 20 periods of settling (rising
# VDD/2 crossings 21 to 41), trap. The windows are the specification's minimum and stay so: the period is
# not settled in fewer (tt 125 C rscale 1.2, band 0 at VC_LO, 60 periods from the kick: period 2 is
# 0.215 % short of periods 50-59, period 20 0.13 %, period 40 0.05 %; the band DAC's filtered bias
# settles over tens of ns, so the low bands still drift across the measured window, settle_diff_max_pct).
# Step control: trap with trtol = 0.1 (ngspice's default 7 leaves every step at the cap, so the step
# error was the cap's alone), which shortens the steps at the edges, and a cap of each point's expected
# period / 90 (from the points measured before it, never from its own run; at least 80 cap-steps a
# period, design review WL-2, or the point reruns at a finer cap). Measured on ff -40 C rscale 0.8,
# band 25 at V_M, against 3.9700 GHz (+-0.01 %: between the zero-step value of 0.75 and 0.5 ps uniform
# steps, 3.9697, and trtol 0.005, 3.9705): error +0.20 % with the old constant 1.5 ps cap (168 time
# points a period), +0.084 % at 1.0 ps (252), +0.083 % with trtol 0.1 and a 3.1 ps cap (116), +0.21 %
# with trtol 0.2 (96); tt 125 C rscale 1.2: +0.09 % at band 0, VC_LO (84 points a period) and at band
# 63, VC_HI (82), against the zero-step values of uniform steps (one-off runs of bench/osc/ring.tcl's
# points, not kept). A time point costs about a quarter more with trtol 0.1 (step rejections at the
# edges, more Newton iterations).
#
# A ring that does not start (fewer than 5 rising crossings of p0 in a run and in a rerun twice as
# long) is counted in osc_nonstart (a row of its own, max 0), listed on stderr and in osc.csv (kind
# "nonstart"), and the run goes on. What each figure means when some of its points did not run:
#  f_low_ghz, f_low_mid_ghz: the lowest frequency measured among the points that ran (VC_LO, or V_M); a
#    band that did not run lowers nothing, so the figure can only rise (towards failing) for it;
#  f_high_ghz, f_high_mid_ghz: the highest among the points that ran; can only fall for a missing point;
#  overlap_pct: every pair of adjacent codes, and a pair where f(k, VC_LO), f(k, VC_HI) or
#    f(k+1, VC_LO) did not run counts -100 (no overlap is claimed where a band did not run);
#  step_check_pct, pushing_ratio and N = 16's secant figures: not printed when any of their points did
#    not run (the row then has no value, which fails it); pushing_ratio_nN is printed for the ratios
#    whose four points ran.
# Band search (N = 14..18) and the cal_range candidates use only codes that ran at V_M; a band that lacks
# a window end is run at V_M (nothing bounds it).
#
# Points, in rounds (each round's points run in parallel):
#  1. bands 0 and 63 at VC_LO, V_M and VC_HI;
#  2. every other band at VC_LO and VC_HI (range_low, range_high, band_overlap);
#  3. at V_M: the bands that decide the band nearest N x 250 MHz for N = 14..18 (as band search picks it),
#     and every band whose window could reach below the lowest or above the highest V_M value measured
#     (cal_range_low, cal_range_high; f rises with vc in every band, checked on each band measured at
#     all three points); the fastest window point again with every step 2/3 as long;
#  4. at each ratio's band: the lock point vc_L (where f = N x 250 MHz, from f at V_M and the window slope),
#     vc_L -+ 25 mV (Kvco there) and VDD -+ 10 mV at vc_L (supply pushing, design review WL-5); V_A and V_B
#     of N = 16's band (the secant that the gain trim measures); the duty cycle of the four outputs at
#     N = 16's band at V_M (WL-6); N = 16's band at V_M again with every step 2/3 as long (2/3 of its cap,
#     (2/3)^3 of its trtol: the bench's own check of two steps, design review WL-2, row osc_step_check; the
#     band nearest 4 GHz, mid-range, where the rows' limits lie).
# Prints `name = value`: the rows' figures f_low_ghz, f_high_ghz, f_low_mid_ghz, f_high_mid_ghz,
# overlap_pct, step_check_pct, pushing_ratio, osc_nonstart, and diagnostics; writes osc.csv in
# SIGNOFF_DIR (for bench/osc/plot_tuning.py). Exits non-zero when a simulation fails (an ngspice error,
# a run that stays short or coarse after its reruns) or the points are not decided.

set root [pwd]
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "osc: run from the repository root"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { puts stderr "osc: $v is not set"; exit 1 }
}
set hdr $env(SIGNOFF_HEADER)
set nl  $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set bands {}
for {set b 0} {$b < 64} {incr b} { lappend bands $b }
set full 1
if {[info exists env(OSC_BANDS)] && [string trim $env(OSC_BANDS)] ne ""} {
    set bands [lsort -integer -unique $env(OSC_BANDS)]; set full 0
}
set t_start [clock milliseconds]

source [file join $root bench lib jarlo.tcl]
source [file join $root bench osc ring.tcl]

# The corner's supply, from the header (the window is VC_LO = 0.20 V to VC_HI = VDD - 0.20 V).
set f [open $hdr]; set htext [read $f]; close $f
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $htext -> vdd]} { puts stderr "osc: no .param vdd in $hdr"; exit 1 }
set vlo 0.20
set vhi [expr {$vdd - 0.20}]
set vm  [expr {0.5*$vdd}]
set va  [expr {0.35*$vdd}]
set vb  [expr {0.65*$vdd}]
set fref 250e6
set ratios {14 15 16 17 18}
set dvc 0.025        ;# half-span of the local Kvco at the lock point (V)
set dvdd 0.010       ;# half-span of the supply pushing (V)
ring::init $hdr $nl $root $dir $vdd $jobs
# This bench's step control (bench/osc/ring.tcl's defaults stay the drift bench's; see the header): trap
# with a truncation-error tolerance that shortens the steps at the edges, and a cap of each point's
# expected period / 90 (at least 80 cap-steps a period, or the point reruns); 20 periods of settling and
# 20 measured (the specification's minimum); a ring that does not start is counted, not failed.
set ring::STEPS 90
set ring::SPP_MIN 80
set ring::TRTOL 0.1
set ring::SETTLE 20
set ring::MEASURE 20
set ring::NONSTART 1
# the step check's second run: every step 2/3 as long, i.e. 2/3 of the point's cap and (2/3)^3 of its
# trtol (trap's local error goes as the step cubed)
set chk_ratio [expr {2.0 / 3.0}]
set chk_trtol [expr {$ring::TRTOL * pow($chk_ratio, 3)}]

proc fat {name} {
    if {![dict exists $::ring::results $name]} { return "" }
    return [dict get $::ring::results $name f]
}
proc pname {b vn} { return [format "b%02d_%s" $b $vn] }
# dict band -> f at one window point, over the measured bands
proc fdict {vn} {
    global bands
    set d [dict create]
    foreach b $bands { set f [fat [pname $b $vn]]; if {$f ne ""} { dict set d $b $f } }
    return $d
}
proc run_round {pts} {
    if {[llength $pts]} { ring::run $pts }
}
proc fail_if_any {} {
    if {[llength $::ring::failures]} {
        foreach m $::ring::failures { puts stderr "osc: $m" }
        puts stderr "osc: [llength $::ring::failures] points failed"
        exit 1
    }
}

# Expected f of band b at window point vn, from the measured bands nearest to it (log-linear in code).
# Start delay to allow for (s) at band b, window point vn: from the nearest band measured at the same point (or
# at any point, when none is), 1.3 times its start beyond one expected period (the run already allows about
# 2.5 periods for the start); 0 when nothing is measured yet. At -40 C the low bands start 3-4 ns after the kick
# (jarlo::ring_kick), and a run too short is run again whole.
proc dest {b vn f} {
    set best {}
    foreach want [list $vn *] {
        dict for {name p} $::ring::results {
            if {![dict exists $p start_s] || ![string match "b??_$want" $name]} { continue }
            set d [expr {abs([dict get $p band] - $b)}]
            if {$best eq {} || $d < [lindex $best 0]} { set best [list $d [dict get $p start_s]] }
        }
        if {$best ne {}} break
    }
    if {$best eq {}} { return 0.0 }
    return [expr {max(0.0, 1.3 * [lindex $best 1] - 1.0 / $f)}]
}
proc fest {b vn} {
    global bands
    set near {}
    foreach c $bands {
        set f [fat [pname $c $vn]]
        if {$f ne ""} { lappend near [list [expr {abs($c - $b)}] $c $f] }
    }
    set near [lsort -real -index 0 $near]
    if {[llength $near] >= 2} {
        # log-linear through the two nearest, lowered by 0.5 % a code of distance (at most 15 %): the
        # band curve bends, and a run too short reruns
        lassign [lindex $near 0] d c1 f1; lassign [lindex $near 1] - c2 f2
        set fi [expr {$f1 * pow($f2/$f1, double($b - $c1)/($c2 - $c1))}]
        return [list [expr {$fi * (1.0 - min(0.15, 0.005*$d))}] [expr {1.05 * $fi}]]
    }
    if {[llength $near] == 1} { set f1 [lindex $near 0 2]; return [list $f1 [expr {1.05 * $f1}]] }
    # nothing measured yet: a wide first guess (a run too short for it reruns at its measured frequency);
    # its step cap is made for 1.6 times the guess (every corner's end bands lie within 0.9-1.6 of it)
    set g [expr {1.6e9 + (4.6e9 - 1.6e9) * $b / 63.0}]
    return [list $g [expr {1.6 * $g}]]
}

# --- 1. end bands at the three window points --------------------------------------------------------------
set ends [lsort -integer -unique [list [lindex $bands 0] [lindex $bands end]]]
set pts {}
foreach b $ends {
    foreach {vn vc} [list lo $vlo mid $vm hi $vhi] {
        lassign [fest $b $vn] fe fc
        lappend pts [ring::point [pname $b $vn] $b $vc -fest $fe -fcap $fc -margin 0.85 -duty [expr {$vn eq "mid"}]]
    }
}
run_round $pts
fail_if_any

# --- 2. every other band at VC_LO and VC_HI ------------------------------------------------------------------
# In an order that halves the gaps; each point's run length comes at launch from the nearest bands
# measured by then.
proc fest_auto {p} {
    set vn [lindex [split [dict get $p name] _] end]
    lassign [fest [dict get $p band] $vn] fe fc
    return [list $fe $fc [dest [dict get $p band] $vn $fe]]
}
set ring::estimator fest_auto
set pts {}
foreach b [ring::bisect_order $bands] {
    if {$b in $ends} { continue }
    foreach {vn vc} [list lo $vlo hi $vhi] { lappend pts [ring::point [pname $b $vn] $b $vc -fest auto] }
}
run_round $pts
fail_if_any
set flo [fdict lo]; set fhi [fdict hi]
# a point that neither ran nor is counted as a ring that did not start is a bench fault
proc ran_or_still {name} { return [expr {[dict exists $::ring::results $name] || [dict exists $::ring::nonstart $name]}] }
foreach b $bands {
    foreach vn {lo hi} {
        if {![ran_or_still [pname $b $vn]]} { puts stderr "osc: band $b not measured at VC_[string toupper $vn]"; exit 1 }
    }
}
# bands with both window ends measured (the V_M bounds and the window slope stand on them)
proc both_ends {b} { return [expr {[dict exists $::flo $b] && [dict exists $::fhi $b]}] }
proc still_at {b vn} { return [dict exists $::ring::nonstart [pname $b $vn]] }

# --- 3 and 4. V_M points, step check, lock points --------------------------------------------------------
# estimate of f(b, V_M): the window ends weighted as on the nearest band measured at all three points
proc fmid_est {b} {
    global flo fhi
    set fm [fdict mid]
    set best {}
    dict for {c f} $fm {
        if {![both_ends $c]} { continue }
        set d [expr {abs($c - $b)}]
        if {$best eq {} || $d < [lindex $best 0]} {
            set best [list $d [expr {($f - [dict get $flo $c]) / ([dict get $fhi $c] - [dict get $flo $c])}]]
        }
    }
    set w [expr {$best eq {} ? 0.5 : [lindex $best 1]}]
    return [expr {[dict get $flo $b] + $w * ([dict get $fhi $b] - [dict get $flo $b])}]
}
# the tuning slope of a band over the window (Hz/V), from its two ends, or from V_M and the end that ran
proc band_window_slope {b} {
    global flo fhi vlo vhi vm
    if {[both_ends $b]} { return [expr {([dict get $fhi $b] - [dict get $flo $b]) / ($vhi - $vlo)}] }
    set fmb [fat [pname $b mid]]
    if {$fmb ne "" && [dict exists $fhi $b]} { return [expr {([dict get $fhi $b] - $fmb) / ($vhi - $vm)}] }
    if {$fmb ne "" && [dict exists $flo $b]} { return [expr {($fmb - [dict get $flo $b]) / ($vm - $vlo)}] }
    return ""
}
# codes to run at V_M for the cal_range rows: ring::mid_candidates over the bands with both window ends,
# and every band that lacks one (nothing bounds its V_M value), unless it was run at V_M already
proc mid_want {} {
    global bands flo fhi
    set fm [fdict mid]
    set lo2 [dict create]; set hi2 [dict create]
    foreach b $bands { if {[both_ends $b]} { dict set lo2 $b [dict get $flo $b]; dict set hi2 $b [dict get $fhi $b] } }
    set want {}
    foreach b [ring::mid_candidates $fm $lo2 $hi2] { if {![still_at $b mid]} { lappend want $b } }
    foreach b $bands { if {![both_ends $b] && ![ran_or_still [pname $b mid]]} { lappend want $b } }
    return [lsort -integer -unique $want]
}

# the fastest window point, for the step check
set fastest {}
dict for {b f} $fhi { if {$fastest eq {} || $f > [lindex $fastest 1]} { set fastest [list $b $f] } }
set chk_band [lindex $fastest 0]

set nband [dict create]    ;# ratio -> band
set lockvc [dict create]   ;# ratio -> lock point vc
set lockdone 0
set extra_done 0
for {set round 0} {$round < 8} {incr round} {
    set fm [fdict mid]
    # codes for band search: measured at V_M, or estimated where both window ends ran; a code whose ring
    # did not start at V_M is no code to lock on
    set est [dict create]
    foreach b $bands { if {![dict exists $fm $b] && ![still_at $b mid] && [both_ends $b]} { dict set est $b [fmid_est $b] } }
    set want {}
    foreach N $ratios {
        if {[dict exists $nband $N]} { continue }
        set w {}
        set band [ring::nearest_band $fm $est [expr {$N * $fref}] w]
        if {$band ne ""} { dict set nband $N $band } else { lappend want {*}$w }
    }
    lappend want {*}[mid_want]
    set want [lsort -integer -unique $want]
    set pts {}
    foreach b $want {
        if {$b ni $bands} { puts stderr "osc: band $b is needed at V_M but not in OSC_BANDS"; exit 3 }
        set e [expr {[dict exists $est $b] ? [dict get $est $b] : [lindex [fest $b mid] 0]}]
        lappend pts [ring::point [pname $b mid] $b $vm -fest $e -fcap [expr {1.05*$e}] -margin 0.92 -duty 1 \
                         -delay [dest $b mid $e]]
    }
    if {!$extra_done} {
        # two steps on the fastest window point (printed: the step check where the ring is fastest)
        set pf [dict get $ring::results [pname $chk_band hi]]
        lappend pts [ring::point chk_[pname $chk_band hi] $chk_band $vhi -fest [dict get $pf f] \
                         -cap [expr {$chk_ratio * [dict get $pf cap]}] -trtol $chk_trtol \
                         -delay [dest $chk_band hi [dict get $pf f]]]
        set extra_done 1
    }
    if {!$lockdone && [dict size $nband] == [llength $ratios]} {
        # lock points, Kvco and supply pushing at each ratio's band; V_A and V_B of N = 16's band
        foreach N $ratios {
            set b [dict get $nband $N]
            set target [expr {$N * $fref}]
            set kw [band_window_slope $b]
            if {$kw eq "" || $kw <= 0} {
                puts stderr "osc: band $b (N = $N) has no tuning slope from the points that ran: no lock point"
                continue
            }
            set vl [expr {$vm + ($target - [fat [pname $b mid]]) / $kw}]
            set vl [expr {min($vhi - $dvc, max($vlo + $dvc, $vl))}]
            dict set lockvc $N $vl
            foreach {nm v fe mg dv} [list n${N}_km [expr {$vl - $dvc}] [expr {$target - $kw*$dvc}] 0.93 0 \
                                        n${N}_kp [expr {$vl + $dvc}] [expr {$target + $kw*$dvc}] 0.93 0 \
                                        n${N}_sm $vl $target 0.88 [expr {-$dvdd}] \
                                        n${N}_sp $vl $target 0.88 $dvdd] {
                lappend pts [ring::point $nm $b $v -dvdd $dv -fest $fe -fcap [expr {1.05*$fe}] -margin $mg \
                                 -delay [dest $b mid $fe]]
            }
        }
        set b16 [dict get $nband 16]
        # the bench's own check of two steps: N = 16's band at V_M, every step 2/3 as long
        set p16 [dict get $ring::results [pname $b16 mid]]
        lappend pts [ring::point chk_[pname $b16 mid] $b16 $vm -fest [dict get $p16 f] -cap [expr {$chk_ratio * [dict get $p16 cap]}] \
                         -trtol $chk_trtol -delay [dest $b16 mid [dict get $p16 f]]]
        set e16 [fat [pname $b16 mid]]
        lappend pts [ring::point [pname $b16 a] $b16 $va -fest [expr {0.9*$e16}] -fcap $e16 -margin 0.9 \
                         -delay [dest $b16 mid $e16]]
        lappend pts [ring::point [pname $b16 b] $b16 $vb -fest $e16 -fcap [expr {1.1*$e16}] -margin 0.9 \
                         -delay [dest $b16 mid $e16]]
        set lockdone 1
    }
    if {![llength $pts]} { break }
    run_round $pts
    fail_if_any
}
if {!$lockdone || [llength [mid_want]]} {
    puts stderr "osc: the V_M points were not decided in 8 rounds"; exit 1
}

# --- figures -------------------------------------------------------------------------------------------
# Every figure is over the points that ran; a point whose ring did not start is counted in osc_nonstart
# (a row of its own, max 0) and can only move a figure towards failing (see the header).
set fm [fdict mid]
# f rises with vc in every band measured at all three points (the V_M bounds above stand on it)
dict for {b f} $fm {
    if {![both_ends $b]} { continue }
    if {!([dict get $flo $b] < $f && $f < [dict get $fhi $b])} {
        puts stderr "osc: band $b does not rise across the window: [dict get $flo $b] $f [dict get $fhi $b]"; exit 1
    }
}
set csv [open [file join $dir osc.csv] w]
puts $csv "name,kind,band,vc_v,dvdd_v,cap_ps,f_hz,steps_per_period,power_mw,settle_pct"
set res $ring::results
foreach name [lsort -dictionary [dict keys $res]] {
    set p [dict get $res $name]
    set kind [expr {[string match chk_* $name] ? "check" : [string match n*_s? $name] ? "pushing" : "tuning"}]
    puts $csv [format "%s,%s,%d,%.5f,%.4f,%.4f,%.7e,%.1f,%.5f,%.4f" $name $kind [dict get $p band] [dict get $p vc] \
        [dict get $p dvdd] [expr {[dict get $p cap]*1e12}] [dict get $p f] [dict get $p spp] \
        [expr {[dict get $p power]*1e3}] [dict get $p settle_pct]]
}
# points whose ring did not start: in the table with no frequency
foreach name [lsort -dictionary [dict keys $ring::nonstart]] {
    set p [dict get $ring::nonstart $name]
    puts $csv [format "%s,nonstart,%d,%.5f,%.4f,%.4f,,,," $name [dict get $p band] [dict get $p vc] [dict get $p dvdd] \
        [expr {[dict get $p cap]*1e12}]]
}
close $csv

proc ghz {x} { return [format %.4f [expr {$x/1e9}]] }
set nns [dict size $ring::nonstart]
puts "osc_nonstart = $nns"
foreach name [lsort -dictionary [dict keys $ring::nonstart]] {
    puts stderr "osc: the ring did not start: [dict get $ring::nonstart $name why]"
}
if {[dict size $flo]} { puts "f_low_ghz = [ghz [tcl::mathfunc::min {*}[dict values $flo]]]" }
if {[dict size $fhi]} { puts "f_high_ghz = [ghz [tcl::mathfunc::max {*}[dict values $fhi]]]" }
if {[dict size $fm]} {
    puts "f_low_mid_ghz = [ghz [tcl::mathfunc::min {*}[dict values $fm]]]"
    puts "f_high_mid_ghz = [ghz [tcl::mathfunc::max {*}[dict values $fm]]]"
}
# every adjacent pair of codes judged, a pair with a point that did not run at -100 (a partial OSC_BANDS
# set judges only the pairs it measured)
lassign [ring::overlap $flo $fhi [expr {$full ? $bands : {}}]] ov ovb
puts [format "overlap_pct = %.2f" $ov]
puts "worst_overlap_band = $ovb"
puts "bands_at_vm = [llength [dict keys $fm]]"
# the bench's own check of two steps (design review WL-2) on N = 16's band at V_M, and the same on the
# fastest window point: the point against a run with every step 2/3 as long (2/3 of its cap, (2/3)^3 of
# its trtol); trap's error goes as the step squared, so the error left at the bench's step is about
# d / (1 - (2/3)^2) = 1.8 d
set b16 [dict get $nband 16]
foreach {tag b vn} [list "" $b16 mid _fastest $chk_band hi] {
    set f1 [fat [pname $b $vn]]; set f2 [fat chk_[pname $b $vn]]
    if {$f1 eq "" || $f2 eq ""} { puts stderr "osc: step check$tag: a point did not run (no figure)"; continue }
    set p1 [dict get $res [pname $b $vn]]
    set d [expr {100.0 * abs($f1 - $f2) / $f2}]
    puts [format "step_check%s_pct = %.4f" $tag $d]
    puts "step_check${tag}_band = $b"
    puts [format "step_check%s_f_ghz = %.5f" $tag [expr {$f1/1e9}]]
    puts [format "step_check%s_cap_ps = %.4f" $tag [expr {[dict get $p1 cap]*1e12}]]
    puts [format "step_check%s_cap_steps_per_period = %.1f" $tag [dict get $p1 capsteps]]
    puts [format "step_check%s_steps_per_period = %.1f" $tag [dict get $p1 spp]]
    puts [format "step_error%s_est_pct = %.4f" $tag [expr {$d / (1.0 - $chk_ratio*$chk_ratio)}]]
}
# steps a period and settling over every point
set spp {}; set cs {}; set st {}; set caps {}
dict for {name p} $res {
    lappend spp [dict get $p spp]; lappend cs [dict get $p capsteps]; lappend st [expr {abs([dict get $p settle_pct])}]
    lappend caps [dict get $p cap]
}
puts [format "trtol = %g" $ring::TRTOL]
puts [format "step_check_trtol = %g" $chk_trtol]
puts [format "step_cap_min_ps = %.4f" [expr {[tcl::mathfunc::min {*}$caps]*1e12}]]
puts [format "step_cap_max_ps = %.4f" [expr {[tcl::mathfunc::max {*}$caps]*1e12}]]
puts [format "steps_per_period_min = %.1f" [tcl::mathfunc::min {*}$spp]]
puts [format "cap_steps_per_period_min = %.1f" [tcl::mathfunc::min {*}$cs]]
puts [format "cap_steps_per_period_max = %.1f" [tcl::mathfunc::max {*}$cs]]
puts [format "settle_diff_max_pct = %.4f" [tcl::mathfunc::max {*}$st]]
# window slope over the bands with both ends
set kv {}
foreach b $bands { if {[both_ends $b]} { lappend kv [expr {[band_window_slope $b]/1e9}] } }
puts [format "kvco_window_min_ghz_per_v = %.4f" [tcl::mathfunc::min {*}$kv]]
puts [format "kvco_window_max_ghz_per_v = %.4f" [tcl::mathfunc::max {*}$kv]]
# each ratio: band, lock point, Kvco there, supply pushing there, their ratio (design review WL-5); the
# worst ratio is printed only when all five ratios have their four points
set pr {}
foreach N $ratios {
    set b [dict get $nband $N]
    puts "band_n$N = $b"
    puts [format "f_band_vm_n%d_ghz = %.4f" $N [expr {[fat [pname $b mid]]/1e9}]]
    set miss {}
    foreach s {km kp sm sp} { if {[fat n${N}_$s] eq ""} { lappend miss n${N}_$s } }
    if {![dict exists $lockvc $N] || [llength $miss]} { puts stderr "osc: N = $N: no lock point or a point did not run ($miss)"; continue }
    set kvco [expr {([fat n${N}_kp] - [fat n${N}_km]) / (2.0*$dvc)}]
    set push [expr {([fat n${N}_sp] - [fat n${N}_sm]) / (2.0*$dvdd)}]
    if {$kvco <= 0} { puts stderr "osc: Kvco at N = $N's lock point is not positive"; exit 1 }
    set r [expr {abs($push) / $kvco}]
    lappend pr $r
    puts [format "vc_lock_n%d_v = %.4f" $N [dict get $lockvc $N]]
    puts [format "kvco_n%d_ghz_per_v = %.4f" $N [expr {$kvco/1e9}]]
    puts [format "pushing_n%d_ghz_per_v = %.4f" $N [expr {$push/1e9}]]
    puts [format "pushing_ratio_n%d = %.3f" $N $r]
}
if {[llength $pr] == [llength $ratios]} {
    puts [format "pushing_ratio = %.3f" [tcl::mathfunc::max {*}$pr]]
} else {
    puts stderr "osc: pushing_ratio not printed: [expr {[llength $ratios] - [llength $pr]}] ratios lack a point"
}
# N = 16's band: the V_A-V_B secant (what the gain trim measures) against the local Kvco at the lock point
set have16 1
foreach n [list [pname $b16 a] [pname $b16 b] n16_km n16_kp] { if {[fat $n] eq ""} { set have16 0 } }
if {$have16 && [dict exists $lockvc 16]} {
    set sec [expr {([fat [pname $b16 b]] - [fat [pname $b16 a]]) / ($vb - $va)}]
    set k16 [expr {([fat n16_kp] - [fat n16_km]) / (2.0*$dvc)}]
    puts [format "kvco_secant_n16_ghz_per_v = %.4f" [expr {$sec/1e9}]]
    puts [format "kvco_lock_vs_secant_n16_pct = %.2f" [expr {100.0*($k16/$sec - 1.0)}]]
    # local slope across V_A..V_B in three pieces (V_A to vc_L - 25 mV, the lock point, vc_L + 25 mV to V_B)
    # against the secant (design review DR-6: within 8 %)
    set vl16 [dict get $lockvc 16]
    set segs [list [list $va [fat [pname $b16 a]] [expr {$vl16 - $dvc}] [fat n16_km]] \
                   [list [expr {$vl16 - $dvc}] [fat n16_km] [expr {$vl16 + $dvc}] [fat n16_kp]] \
                   [list [expr {$vl16 + $dvc}] [fat n16_kp] $vb [fat [pname $b16 b]]]]
    set serr {}
    foreach sg $segs {
        lassign $sg x0 y0 x1 y1
        if {$x1 - $x0 > 0.005} { lappend serr [expr {100.0 * abs(($y1 - $y0) / ($x1 - $x0) / $sec - 1.0)}] }
    }
    puts [format "kvco_slope_error_n16_max_pct = %.2f" [tcl::mathfunc::max {*}$serr]]
} else {
    puts stderr "osc: N = 16's V_A, V_B or lock points did not all run: no secant figures"
}
# duty cycle of the four outputs at N = 16's band, V_M (design review WL-6)
set p16 [dict get $res [pname $b16 mid]]
foreach n {p0 p90 p180 p270} { puts [format "duty_%s_pct = %.2f" $n [dict get $p16 duty_$n]] }
puts [format "power_ring_n16_mw = %.4f" [expr {[dict get $p16 power]*1e3}]]
puts [format "temp_c = %.2f" [dict get $p16 temp_c]]
puts "ngspice_runs = [dict get $ring::stats runs]"
puts "ngspice_reruns = [dict get $ring::stats retries]"
puts [format "simulated_ns = %.1f" [expr {[dict get $ring::stats sim_s]*1e9}]]
puts [format "ngspice_tran_cpu_s = %.1f" [dict get $ring::stats tran_cpu_s]]
puts "ngspice_time_points = [dict get $ring::stats tran_points]"
puts [format "newton_iter_per_point = %.2f" [expr {double([dict get $ring::stats tran_iter]) / max(1, [dict get $ring::stats tran_points])}]]
puts [format "run_time_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
if {!$full} { puts stderr "osc: partial band set (OSC_BANDS): not a sign-off run"; exit 3 }
exit 0
