#!/usr/bin/env tclsh
# Quadrature bench `quad` of Jarlo (a command bench of the sign-off tool; its row runs at ss).
#
# quad.error_deg (specification, section 3): max over the adjacent pairs 0->90, 90->180, 180->270, 270->360
# of the rising-edge spacing's distance from 90 deg, at VDD/2 crossings over at least 20 cycles near 4 GHz,
# each phase driving one INVx4_ASAP7_75t_R loaded by a second, the ring with its real taps (jarlo_tbuf on
# every node; t0 clocks the prescaler and the counter's clock pin, t90 the counter's other clock pin, each
# counter pin one INVx1_ASAP7_75t_R, the same 3+3 fins as the counter's input inverter), worst of 32 fixed,
# named seeds of 15 mV delvtrand on every transistor.
#
# Steps, each from simulations run here at the tool's corner:
#  1. known answer of the draws: 1,000 single-finger NMOS, 1,000 PMOS and 500 of each with 4 fingers (one
#     collapsed draw each), their threshold by constant current in one DC sweep; the measured spread must be
#     the drawn one (slope -1 device by device) and 15 mV (15/2 mV for 4 fingers) within four standard errors;
#  2. the band nearest 4 GHz at V_M = VDD/2 (binary search on the nominal circuit);
#  3. the nominal circuit (no mismatch): the systematic error (budget 1 deg), frequency and duty of p0;
#  4. the 32 seeds, every m-finger instance with one draw, the mean of its fingers' draws (collapsed);
#  5. the 4 worst of them again with every finger its own instance and draw (expanded, the specification's
#     form); their expanded errors stand in the figure, and the largest spacing difference d between the two
#     forms must not let any seed left collapsed reach the figure (its collapsed error + 2 d below it): this
#     shows the collapsed form equal where it decides nothing, and the figure is the expanded form's.
# Each deck: trap, at most 1 ps a step (at least 200 steps a period up to 5 GHz, checked), 12 cycles of
# settling after the ring's kick, then 22 measured cycles; each run ends 1.5 periods after p0's edge 35 (jarlo::ring_tran's
# early stop). Prints `name = value`; exits non-zero when a
# simulation, a measurement or a check fails.
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER (set by the tool);
# JOBS (parallel ngspice processes, default 2); QUAD_SEEDS (how many of the 32 seeds, default 32: fewer only
# while working, and then the bench prints no error_deg); PYTHON.

set root [pwd]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($v)]} { puts stderr "quad: $v is not set"; exit 2 }
}
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "quad: run from the repository root"; exit 2 }
set hdr  $env(SIGNOFF_HEADER)
set nl   $env(SIGNOFF_NETLIST)
set dir  $env(SIGNOFF_DIR)
set vdd  $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
file mkdir $dir
source [file join $root bench lib jarlo.tcl]
jarlo::write_spiceinit $dir
set t_start [clock milliseconds]

# 32 fixed seeds with readable names; a seed's name alone fixes every draw (bench/quad/mismatch.py).
set seeds {}
for {set i 1} {$i <= 32} {incr i} { lappend seeds [format "jarlo-quad-%02d" $i] }
set nseeds [expr {[info exists env(QUAD_SEEDS)] ? $env(QUAD_SEEDS) : 32}]
if {$nseeds < 1 || $nseeds > 32} { puts stderr "quad: QUAD_SEEDS = $nseeds is outside 1-32"; exit 2 }
set seeds [lrange $seeds 0 [expr {$nseeds - 1}]]

set mismatch [file join $root bench quad mismatch.py]
set measure  [file join $root bench measure.py]
set ringsp   [file join $root spice jarlo_ring.sp]

proc fail {msg} { puts stderr "quad: $msg"; exit 1 }
proc write_file {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# Netlist of one seed and mode from the tool's cells and the ring level (bench/quad/mismatch.py).
proc netlist {name top seed mode {draws ""}} {
    global python mismatch nl ringsp dir
    set out [file join $dir $name.net.sp]
    set cmd [list $python $mismatch --lib $nl --lib $ringsp --top $top --mode $mode --out $out]
    if {$seed ne ""} { lappend cmd --seed $seed }
    if {$draws ne ""} { lappend cmd --draws $draws }
    if {[catch {exec {*}$cmd} msg]} { fail "mismatch.py failed for $name: $msg" }
    if {![regexp {transistor_lines = (\d+)} $msg -> n]} { fail "mismatch.py printed no count for $name: $msg" }
    return [list $out $n]
}

# ---- the pool: at most $jobs ngspice processes at once -----------------------------------------------------
set running 0
proc launch {name} {
    global dir running
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    file delete -force [file join $dir $name.dat] $log
    set here [pwd]; cd $dir
    # at nice 19 and in one of the shared slots, as the osc bench's runs (jarlo::bulk_prefix): the long whole-loop
    # and cal runs go first
    set ch [jarlo::bulk_open $deck $log]
    cd $here
    fconfigure $ch -blocking 0
    incr running
    fileevent $ch readable [list finished $ch $name]
}
proc finished {ch name} {
    global running out status
    append out($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    set status($name) [expr {[regexp {rc=0\y} $out($ch)] ? 0 : 1}]
    unset out($ch)
    incr running -1
    set ::tick 1
}
# Run decks (names), at most $jobs at once; fail on any ngspice error (it can exit 0 on an abort: read the log).
proc run_all {names} {
    global jobs running status dir
    set queue $names
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            launch [lindex $queue 0]; set queue [lrange $queue 1 end]
        }
        vwait ::tick
    }
    foreach n $names {
        set f [open [file join $dir $n.log]]; set text [read $f]; close $f
        # (the early stop's own messages, jarlo::ring_tran, are not failures: jarlo::log_errors takes out only those)
        set text [jarlo::log_errors $text]
        foreach bad {{Error} {error:} {Timestep too small} {simulation(s) aborted} {doAnalyses: } {Fatal}} {
            if {[string first $bad $text] >= 0} { fail "ngspice failed on $n: '$bad' in $n.log" }
        }
        if {$status($n) != 0} { fail "ngspice exited non-zero on $n (see $n.log)" }
    }
}

# ---- 1. known answer of the draws ----------------------------------------------------------------------------
set kat_groups {{kn n 1 1000} {kp p 1 1000} {kn4 n 4 500} {kp4 p 4 500}}
set top {}
set vecs {}
foreach g $kat_groups {
    lassign $g grp typ m n
    for {set k 0} {$k < $n} {incr k} {
        set d ${grp}_$k
        if {$typ eq "n"} {
            lappend top "N$d d_$d g vss vss nmos_rvt l=20n nfin=1 m=$m"
        } else {
            lappend top "N$d d_$d gp vdd vdd pmos_rvt l=20n nfin=1 m=$m"
        }
        lappend top "Vd_n$d d_$d 0 {vdd/2}"
        lappend vecs "i(vd_n$d)"
    }
}
write_file [file join $dir kat.top] "[join $top \n]\n"
lassign [netlist kat [file join $dir kat.top] jarlo-kat-sigma collapsed [file join $dir kat.draws]] katnet katn
write_file [file join $dir kat.sp] "* Jarlo quad bench: known answer of the threshold draws (generated by bench/quad/quad.tcl)
.include $hdr
.include $katnet
Vdd vdd 0 {vdd}
Vss vss 0 0
* gate drive: NMOS gates at g, PMOS gates at vdd - g; drains at VDD/2
Vg g 0 0
Egp gp 0 vdd g 1
.dc Vg 0 {vdd} 2m
.control
run
set wr_vecnames
set numdgt=15
wrdata kat.dat [join $vecs { }]
.endc
.end
"
run_all kat
# threshold by constant current: 100 nA a fin (near threshold at every corner)
if {[catch {exec $python $measure vthkat [file join $dir kat.dat] --draws [file join $dir kat.draws] --target 1e-7} kat]} {
    fail "known answer of the draws: $kat"
}
set kat_out {}
foreach line [split [string trim $kat] \n] {
    lassign $line grp n sm sd slope
    set m [expr {[string match *4 $grp] ? 4 : 1}]
    set want [expr {15.0/sqrt($m)}]
    set tol [expr {4.0*$want/sqrt(2.0*$n)}]
    set name [string range $grp 1 end]
    lappend kat_out "kat_${name}_sigma_mv = $sm" "kat_${name}_expected_mv = [format %.3f $want]" "kat_${name}_slope = $slope"
    if {abs($sm - $want) > $tol} { fail "known answer: group $grp measured sigma $sm mV, not $want +- [format %.2f $tol] mV" }
    if {abs($slope + 1.0) > 0.01} { fail "known answer: group $grp measured shift / drawn = $slope, not -1" }
    if {abs($sm/$sd - 1.0) > 0.01} { fail "known answer: group $grp measured sigma $sm mV against drawn $sd mV" }
}
if {[llength $kat_out] != 12} { fail "known answer: expected 4 groups, got: $kat" }

# ---- the quadrature deck --------------------------------------------------------------------------------
set qtop [file join $dir quad.top]
write_file $qtop "Xring vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 t0 t90 t180 t270 jarlo_ring
Xl0 vss vddl p0 y0 INVx4_ASAP7_75t_R
Xl90 vss vddl p90 y90 INVx4_ASAP7_75t_R
Xl180 vss vddl p180 y180 INVx4_ASAP7_75t_R
Xl270 vss vddl p270 y270 INVx4_ASAP7_75t_R
Xm0 vss vddl y0 z0 INVx4_ASAP7_75t_R
Xm90 vss vddl y90 z90 INVx4_ASAP7_75t_R
Xm180 vss vddl y180 z180 INVx4_ASAP7_75t_R
Xm270 vss vddl y270 z270 INVx4_ASAP7_75t_R
Xpre vdd vss t0 mc ckp prst jarlo_presc
Xcnt0 vss vdd t0 cnt0 INVx1_ASAP7_75t_R
Xcnt90 vss vdd t90 cnt90 INVx1_ASAP7_75t_R
"
# f_est: the expected frequency (Hz), which sets the run's length; cycles counted from p0.
proc quad_deck {name net band f_est} {
    global hdr vdd dir
    set tp [expr {1.0/$f_est}]
    # 12 cycles of settling and 22 measured, with room for a seed whose mismatch slows the ring by 20 %
    set tstop [expr {42*$tp + 1e-9}]
    write_file [file join $dir $name.sp] "* Jarlo quad bench: $name, band $band, vc = VDD/2 (generated by bench/quad/quad.tcl)
.include $hdr
.include $net
[jarlo::supplies]
[jarlo::bus b $band 6]
Vvc vc 0 {vdd/2}
* the prescaler on t0 divides (mc low: by 5), out of reset; its output carries its wire load
Vmc mc 0 0
Vprst prst 0 0
Cckp ckp vss {0.15f*wire}
.ic [jarlo::ring_kick xring $vdd]
.options method=trap
.control
* the run ends 1.5 periods after p0's edge 35 (12 + 22 cycles; jarlo::ring_tran's early stop, checked at 0.35
* of the length), or runs whole when edge 10 has not come by the check
[jarlo::ring_tran $tstop 1e-12 p0 [expr {0.5*$vdd}] 5 10 35 [expr {0.35*$tstop}]]
set numdgt=15
wrdata $name.dat v(p0) v(p90) v(p180) v(p270)
.endc
.end
"
}
proc quad_measure {name {settle 12} {cycles 22} {min_steps 200}} {
    global python measure dir vdd
    if {[catch {exec $python $measure quad [file join $dir $name.dat] --cols p0,p90,p180,p270 \
            --level [expr {0.5*$vdd}] --settle $settle --cycles $cycles --min-steps $min_steps} r]} {
        fail "measurement of $name failed: $r"
    }
    if {[llength $r] != 7} { fail "measurement of $name printed '$r'" }
    return $r
}

# ---- 2. the band nearest 4 GHz at V_M -------------------------------------------------------------------------
lassign [netlist nominal $qtop "" none] nomnet ntr
set ftarget 4.0e9
set f_of [dict create]
proc f_band {band} {
    global f_of nomnet ftarget python dir vdd
    if {![dict exists $f_of $band]} {
        set name [format "band_%02d" $band]
        # the band search measures only p0's frequency: 4 cycles of settling and 10 measured, at least 50 steps
        # a period, so that bands far from 4 GHz (fewer cycles in the run) measure too
        quad_deck $name $nomnet $band $ftarget
        run_all $name
        dict set f_of $band [jarlo::measure $python freq [file join $dir $name.dat] --col p0 \
            --names p0,p90,p180,p270 --level [expr {0.5*$vdd}] --settle 4 --periods 10]
    }
    return [dict get $f_of $band]
}
set lo 0; set hi 63
while {$lo < $hi} {
    set mid [expr {($lo + $hi)/2}]
    if {[f_band $mid] < $ftarget} { set lo [expr {$mid + 1}] } else { set hi $mid }
}
set band $lo
if {$band > 0 && abs([f_band [expr {$band - 1}]] - $ftarget) < abs([f_band $band] - $ftarget)} { incr band -1 }
set f_est [f_band $band]

# ---- 3. nominal ------------------------------------------------------------------------------------------------
quad_deck nominal $nomnet $band $f_est
run_all nominal
lassign [quad_measure nominal] s0 s1 s2 s3 sys_err f_ghz duty

# ---- 4. the seeds (collapsed) ------------------------------------------------------------------------------------
set names {}
foreach s $seeds {
    lassign [netlist $s $qtop $s collapsed] net ntr_c
    quad_deck $s $net $band $f_est
    lappend names $s
}
run_all $names
set per_seed {}
foreach s $seeds { dict set per_seed $s [quad_measure $s] }
set ranked [lsort -real -decreasing -index 1 [lmap s $seeds { list $s [lindex [dict get $per_seed $s] 4] }]]

# ---- 5. the worst seeds again, expanded: every finger its own instance and draw ------------------------------
# The specification's form is the expanded one; the collapsed draw is its first-order mean. The K worst
# collapsed seeds run expanded, and their expanded errors stand in the figure. The largest spacing difference
# d between the two forms bounds what collapsing can move a seed; the next seed's collapsed error plus 2 d
# must stay under the figure, so that no seed left collapsed could be the worst. While it does not, the next
# four seeds in the collapsed ranking run expanded too (up to all 32), and the test is made again; the bench
# fails only if it still does not hold then. (In the sign-off run of commit ad9a9ae the first four left seed
# jarlo-quad-17 undecided: 2.244 deg collapsed plus 2 x 0.200 against a figure of 2.507 deg.)
set K [expr {min(4, [llength $seeds])}]
set expanded {}
set per_seed_expanded [dict create]
while 1 {
    set names {}
    foreach item [lrange $ranked [llength $expanded] [expr {$K - 1}]] {
        set s [lindex $item 0]
        lassign [netlist ${s}_expanded $qtop $s expanded] net ntr_e
        quad_deck ${s}_expanded $net $band $f_est
        lappend names ${s}_expanded
        lappend expanded $s
    }
    run_all $names
    set diff 0
    set figure -1; set worst_seed ""
    foreach s $seeds {
        set rc [dict get $per_seed $s]
        if {$s in $expanded} {
            if {![dict exists $per_seed_expanded $s]} { dict set per_seed_expanded $s [quad_measure ${s}_expanded] }
            set re [dict get $per_seed_expanded $s]
            for {set i 0} {$i < 4} {incr i} { set diff [expr {max($diff, abs([lindex $rc $i] - [lindex $re $i]))}] }
            set e [lindex $re 4]
        } else {
            set e [lindex $rc 4]
        }
        if {$e > $figure} { set figure $e; set worst_seed $s }
    }
    if {[llength $ranked] <= $K || [lindex $ranked $K 1] + 2*$diff <= $figure} break
    set K [expr {min($K + 4, [llength $seeds])}]
}
if {[llength $ranked] > $K} {
    set next [lindex $ranked $K 1]
    if {$next + 2*$diff > $figure} {
        fail "the collapsed draws cannot rank the seeds: seed [lindex $ranked $K 0] ([format %.3f $next] deg collapsed)\
            plus twice the forms' largest difference ([format %.3f $diff] deg) reaches the figure ([format %.3f $figure] deg)"
    }
}

# ---- figures ---------------------------------------------------------------------------------------------------
if {[llength $seeds] == 32} { puts "error_deg = [format %.4f $figure]" }
puts "worst_seed = [string range $worst_seed end-1 end]"
puts "seeds = [llength $seeds]"
puts "systematic_deg = [format %.4f $sys_err]"
foreach {k v} [list 0_90 $s0 90_180 $s1 180_270 $s2 270_360 $s3] { puts "nominal_spacing_${k}_deg = [format %.4f $v]" }
puts "band = $band"
puts "f_ghz = [format %.4f $f_ghz]"
puts "duty_p0_pct = [format %.2f $duty]"
foreach s $seeds {
    set tag [string map {- _} $s]
    puts "${tag}_collapsed_deg = [format %.4f [lindex [dict get $per_seed $s] 4]]"
    if {$s in $expanded} { puts "${tag}_expanded_deg = [format %.4f [lindex [dict get $per_seed_expanded $s] 4]]" }
    puts "${tag}_f_ghz = [format %.4f [lindex [dict get $per_seed $s] 5]]"
}
puts "expanded_seeds = $K"
puts "collapse_max_diff_deg = [format %.4f $diff]"
foreach line $kat_out { puts $line }
puts "transistors_collapsed = $ntr_c"
puts "transistors_expanded = $ntr_e"
puts "run_wall_s = [format %.0f [expr {([clock milliseconds] - $t_start)/1000.0}]]"
