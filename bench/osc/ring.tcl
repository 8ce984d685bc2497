# Ring points of Jarlo: one ngspice run of jarlo_ring at a band code, a control voltage, a supply offset
# and a temperature, each phase loaded by one INVx4_ASAP7_75t_R, measured inside ngspice (`meas` of the
# 0-degree output's VDD/2 crossings; no waveform written, no Python). Shared by the oscillator bench
# (bench/osc/osc.tcl) and the drift bench (bench/drift/drift.tcl).
#
# The specification's frequency: the mean period of p0 over ring::MEASURE periods (rising VDD/2 crossings
# found by linear interpolation between time points) after ring::SETTLE periods of settling, trap. The
# defaults (20 + 20 periods, one constant step cap ring::CAP, not derived from any period) are the drift
# bench's; the oscillator bench sets its own step control (bench/osc/osc.tcl: trap with ring::TRTOL and a
# cap of the expected period / STEPS, set before the run from other points) and counts rings that do not
# start (ring::NONSTART). A point whose period holds fewer than ring::SPP_MIN cap-steps (at least 80,
# design review WL-2) fails its check and reruns at a finer cap. Trap's error falls as the square of the
# step (tt 25 C, band 32 at V_M, 4.2 GHz: 4.2403, 4.2104, 4.2017, 4.1991 and 4.1979 GHz at 5, 3, 2, 1.5
# and 1.2 ps, +0.08 % at 1.5 ps against the zero-step value these extrapolate to). The oscillator bench
# prints its own check of two steps.
#
# Usage: source this file after bench/lib/jarlo.tcl, ring::init, then ring::point and ring::run.

namespace eval ring {
    variable CAP 1.5e-12       ;# step cap of every point (s) when STEPS is 0: a constant
    variable STEPS 0           ;# > 0: a point's cap is its expected period / STEPS (set at launch, from the
                               ;# estimate made before the run, never from the run's own period)
    variable SPP_MIN 80        ;# cap-steps a period at least (design review WL-2); a bench may ask more
    variable SETTLE 20         ;# periods of settling before the measured ones (a point's -settle)
    variable MEASURE 20        ;# measured periods (even; a point's -measure)
    variable TRTOL ""          ;# a number: the decks' trtol (trap's truncation-error tolerance; ngspice's
                               ;# default 7 leaves every step at the cap), a point's -trtol
    variable NONSTART 0        ;# 1: a point whose ring does not start is counted (ring::nonstart), not failed
    variable MARGIN 0.975      ;# run the expected periods (+ 2.5) at this fraction of the expected frequency
    variable TRIES 3           ;# runs of a point at most
    variable RSHUNT 1e10       ;# the deck's rshunt (ohm): see bench/osc/osc.sp.in
    variable ESTOP 1           ;# 1: a run ends 1.5 periods after its last measured crossing (ring::meas_block's
                               ;# tchk, at ring::tchk_of), not at its full length (a point's -estop)
    variable cfg [dict create]
    variable template ""
    variable running 0
    variable done {}
    variable out
    variable stats [dict create runs 0 sim_s 0.0 retries 0 tran_cpu_s 0.0 tran_points 0 tran_iter 0]
    variable results [dict create]   ;# every measured point of the run: name -> point and figures
    variable nonstart [dict create]  ;# points whose ring did not start (NONSTART 1): name -> point
    variable estimator ""            ;# command that returns the expected f of a point whose -fest is auto
}

# hdr, nl: the tool's header and cell netlist; root: the repository; dir: the run folder; vdd: the corner's
# supply; jobs: ngspice processes at once.
proc ring::init {hdr nl root dir vdd jobs} {
    variable cfg; variable template
    file mkdir $dir
    set cfg [dict create hdr $hdr nl $nl root $root dir $dir vdd $vdd jobs $jobs]
    set f [open [file join $root bench osc osc.sp.in]]; set template [read $f]; close $f
    jarlo::write_spiceinit $dir
}

# A point: name (unique in the run folder), band 0..63, vc (V). Options: -dvdd (supply offset, V; the
# lane driver's loads keep the nominal supply), -temp (Celsius, overrides the header's .temp; "" keeps
# it), -cap (step cap, s; "auto": the expected period / ring::STEPS at launch), -fest (expected
# frequency, Hz, sets the run length; "auto": ask ring::estimator at launch), -fcap (the frequency that
# an auto cap is made for; "" : -fest), -margin, -duty (1: also the duty cycle of all four outputs),
# -settle and -measure (periods), -trtol (the deck's trtol; "": ngspice's default), -delay (s, added to the
# run for a ring expected to start late; "auto" with -fest auto: from ring::estimator), -estop (1: the run
# ends 1.5 periods after its last measured crossing, ring::tchk_of; 0: it runs its whole length).
proc ring::point {name band vc args} {
    variable CAP; variable MARGIN; variable STEPS; variable SETTLE; variable MEASURE
    set p [dict create name $name band $band vc $vc dvdd 0.0 temp "" cap [expr {$STEPS > 0 ? "auto" : $CAP}] \
               fest 3e9 fcap "" margin $MARGIN duty 0 stretch 1.0 settle $SETTLE measure $MEASURE \
               trtol $::ring::TRTOL delay 0.0 estop $::ring::ESTOP]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $p $k]} { error "ring::point: unknown option -$k" }
        dict set p $k $v
    }
    if {$band < 0 || $band > 63 || $band != int($band)} { error "ring::point: band $band is not a code 0..63" }
    set s [dict get $p settle]; set m [dict get $p measure]
    if {$s != int($s) || $s < 2 || $m != int($m) || $m < 2 || $m % 2} {
        error "ring::point: settle $s (2 or more) and measure $m (even, 2 or more) must be whole periods"
    }
    return $p
}

# The rising crossings of p0 that a point measures: e1, e2 (early, for a rerun's estimate), a (first
# measured), m (middle), b (last): periods a..b are measured, a..m against m..b is the settling check.
# 20 + 20 periods give 5 10 21 31 41.
proc ring::crossings {p} {
    set s [dict get $p settle]; set m [dict get $p measure]
    set a [expr {$s + 1}]
    if {$s >= 10} { set e1 5; set e2 10 } else { set e1 2; set e2 $a }
    return [dict create e1 $e1 e2 $e2 a $a m [expr {$a + $m/2}] b [expr {$a + $m}]]
}

# The step cap of a point (s): its -cap, or, when -cap is auto, 1 / (ring::STEPS x its -fcap, or its
# -fest when it has no -fcap): the expected period / STEPS.
proc ring::cap_of {p} {
    variable STEPS
    set c [dict get $p cap]
    if {$c ne "auto"} { return $c }
    if {$STEPS <= 0} { error "ring::cap_of: cap auto needs ring::STEPS > 0" }
    set f [expr {[dict get $p fcap] ne "" ? [dict get $p fcap] : [dict get $p fest]}]
    if {![string is double -strict $f] || $f <= 0} { error "ring::cap_of: no expected frequency ($f)" }
    return [expr {1.0 / ($f * $STEPS)}]
}

# The .control lines that run the transient and measure: crossing times osc_tK of p0 at vh for the
# crossings K of `xs` (ring::crossings: e1 e2 a m b; 5 10 21 31 41 by default), the time points between
# osc_tA and osc_tB (osc_npts), the supply current's mean over the same periods (osc_iavg, source
# `supply`), the temperature probe's voltage (osc_vtp, when `probe`), for each output in `duty_nodes` its
# duty cycle in percent over its own rising crossings A to B (osc_duty_NODE), and with `pp` the
# peak-to-peak swing of p0 over the run's second half (osc_pp, to tell a ring that did not start). Every
# result is a vector named osc_*, which ngspice prints as `osc_NAME = value`.
#
# With `tchk` (s, below tstop) the run ends 1.5 periods after crossing b (jarlo::ring_tran: ngspice's `stop
# when` at tchk, the period from crossings e1..e2, `resume`); when crossing e2 has not come by tchk it goes
# on to tstop. osc_stop is where the run ended (s).
proc ring::meas_block {tstop cap vh {supply vdd} {probe 1} {duty_nodes {}} {xs {}} {pp 0} {tchk ""}} {
    if {$xs eq {}} { set xs [dict create e1 5 e2 10 a 21 m 31 b 41] }
    set ka [dict get $xs a]; set kb [dict get $xs b]
    set l {}
    lappend l [jarlo::ring_tran $tstop $cap p0 $vh [dict get $xs e1] [dict get $xs e2] $kb $tchk]
    lappend l "print osc_stop"
    if {$pp} {
        lappend l "let osc_half = 0.5 * osc_stop"
        lappend l "meas tran osc_pp pp v(p0) from=\$&osc_half to=\$&osc_stop"
    }
    foreach k [lsort -integer -unique [dict values $xs]] {
        lappend l "meas tran osc_t$k when v(p0)=$vh rise=$k"
    }
    lappend l "let osc_npts = mean((time ge osc_t$ka) * (time le osc_t$kb)) * length(time)"
    lappend l "print osc_npts"
    lappend l "meas tran osc_iavg avg i($supply) from=\$&osc_t$ka to=\$&osc_t$kb"
    if {$probe} { lappend l "meas tran osc_vtp avg v(ntp) from=\$&osc_t$ka to=\$&osc_t$kb" }
    foreach n $duty_nodes {
        lappend l "meas tran dut_ra when v($n)=$vh rise=$ka"
        lappend l "meas tran dut_rb when v($n)=$vh rise=$kb"
        lappend l "let dut_k = $ka"
        lappend l "let dut_sum = 0"
        lappend l "while dut_k < $kb"
        lappend l "  meas tran dut_r when v($n)=$vh rise=\$&dut_k"
        lappend l "  meas tran dut_f when v($n)=$vh fall=1 td=\$&dut_r"
        lappend l "  let dut_sum = dut_sum + dut_f - dut_r"
        lappend l "  let dut_k = dut_k + 1"
        lappend l "end"
        lappend l "let osc_duty_$n = 100 * dut_sum / (dut_rb - dut_ra)"
        lappend l "print osc_duty_$n"
    }
    # the transient's own cost (CPU s, time points, Newton iterations), for the bench's run-time figures
    lappend l "rusage trantime tranpoints traniter"
    return [join $l \n]
}

# Run length of a point: settle + measure + 2.5 expected periods at margin x the expected frequency (the
# last measured crossing is settle + measure + 1; the first comes within a period of the kick), times the
# point's stretch (42.5 periods with 20 + 20).
proc ring::tstop_of {p} {
    set n [expr {[dict get $p settle] + [dict get $p measure] + 2.5}]
    return [expr {[dict get $p stretch] * $n / ([dict get $p margin] * [dict get $p fest]) + [dict get $p delay]}]
}

# Time of the early-stop check of a point (ring::meas_block): past its start delay, 0.35 of the rest of its
# full run (15 periods at its run-length estimate, whose margin puts the true frequency above it: crossing
# e2 = 10 has come by then unless the ring runs below 0.7 of its estimate, and then the run goes on whole);
# "" when the point runs whole (-estop 0).
proc ring::tchk_of {p} {
    if {![dict get $p estop]} { return "" }
    set d [dict get $p delay]
    return [expr {$d + 0.35 * ([ring::tstop_of $p] - $d)}]
}

proc ring::write_deck {p} {
    variable cfg; variable template; variable RSHUNT
    set vdd [dict get $cfg vdd]
    set dir [dict get $cfg dir]
    set name [dict get $p name]
    set band [dict get $p band]
    set bits {}
    for {set i 0} {$i < 6} {incr i} {
        lappend bits "Vb$i b$i 0 [expr {($band >> $i) & 1 ? {{vsup}} : 0}]"
    }
    set temp [dict get $p temp]
    set tline [expr {$temp eq "" ? "* temperature: the header's" : ".temp $temp"}]
    set duty [expr {[dict get $p duty] ? {p0 p90 p180 p270} : {}}]
    set ctl [ring::meas_block [ring::tstop_of $p] [dict get $p cap] [format %.6g [expr {0.5*$vdd}]] vdd 1 $duty \
                 [ring::crossings $p] $::ring::NONSTART [ring::tchk_of $p]]
    set text [string map [list @NAME@ $name @HEADER@ [dict get $cfg hdr] @NETLIST@ [dict get $cfg nl] \
        @RING@ [file join [dict get $cfg root] spice jarlo_ring.sp] @TEMP@ $tline @KICK@ [jarlo::ring_kick xring $vdd] \
        @BAND@ $band @VC@ [format %.6g [dict get $p vc]] @DVDD@ [format %.6g [dict get $p dvdd]] \
        @BITS@ [join $bits \n] @VDD@ $vdd @CAP@ [format %.6gp [expr {[dict get $p cap]*1e12}]] \
        @CONTROL@ $ctl @RSHUNT@ [expr {[dict exists $p rshunt] ? [dict get $p rshunt] : $RSHUNT}] \
        @TRTOL@ [expr {[dict get $p trtol] eq "" ? "" : "trtol=[dict get $p trtol]"}]] $template]
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts -nonewline $f $text; close $f
    return $deck
}

# Read an ngspice log of a point: {hard ERRORTEXT} for a failed simulation, else {ok VALUES} with every
# (a "singular matrix" warning, or a gmin or source stepping that fails before a later method finds the
# operating point, is not a failure; an operating point that nothing finds is)
# `osc_NAME = number` line (the last of each name) and temp_log/tnom_log from ngspice's "Doing analysis
# at TEMP = ..." line. A number that does not parse is a hard failure.
proc ring::parse_log {text} {
    set text [jarlo::log_errors $text]
    foreach bad {{Timestep too small} {simulation(s) aborted} {doAnalyses:} {Fatal} {fatal} {Error on line}
                 {Unknown} {unknown subckt} {Could not find} {Transient op failed}
                 {could not be simulated} {No such file} {can't open}} {
        if {[string first $bad $text] >= 0} { return [list hard "'$bad'"] }
    }
    set vals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*osc_(\w+)\s+=\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { return [list hard "garbled value in '$line'"] }
            dict set vals $k [expr {double($v)}]
        } elseif {[regexp {^\s*osc_} $line]} {
            return [list hard "garbled line '$line'"]
        }
        if {[regexp {^\s*Transient analysis time = ([0-9.eE+-]+)} $line -> x]} { dict set vals tran_cpu_s $x }
        if {[regexp {^\s*Transient timepoints = ([0-9]+)} $line -> x]} { dict set vals tran_points $x }
        if {[regexp {^\s*Transient iterations = ([0-9]+)} $line -> x]} { dict set vals tran_iter $x }
        if {[regexp {Doing analysis at TEMP = ([-0-9.eE+]+) and TNOM = ([-0-9.eE+]+)} $line -> t tn]} {
            dict set vals temp_log [expr {double($t)}]
            dict set vals tnom_log [expr {double($tn)}]
        }
    }
    return [list ok $vals]
}

# Figures of one point from its values: f (Hz), spp (time points a period over the measured periods),
# cap-steps a period, settle_pct (the mean period of the first half of the measured periods against the
# second half, a settling check), power (W, the ring's supply), temp_c (from the probe resistor, tc1 =
# 1e-3 per K about TNOM). Returns {ok FIGS} or {short WHY} (too few periods: rerun longer) or {still WHY}
# (ring::NONSTART and fewer than e1 rising crossings: the ring may not have started) or {coarse WHY} or
# {hard WHY}.
proc ring::figures {p vals vdd} {
    variable SPP_MIN; variable NONSTART
    set xs [ring::crossings $p]
    set ka [dict get $xs a]; set km [dict get $xs m]; set kb [dict get $xs b]
    if {$NONSTART && ![dict exists $vals t[dict get $xs e1]]} {
        set sw [expr {[dict exists $vals pp] ? [format "%.4g V" [dict get $vals pp]] : "unknown"}]
        return [list still "fewer than [dict get $xs e1] rising crossings of p0 in [format %.4g [expr {[ring::tstop_of $p]*1e9}]] ns (swing of p0 over the second half $sw)"]
    }
    foreach k [list t$ka t$km t$kb npts iavg] {
        if {![dict exists $vals $k]} {
            return [list short "no osc_$k (too few periods in [format %.4g [expr {[ring::tstop_of $p]*1e9}]] ns)"]
        }
    }
    set ta [dict get $vals t$ka]; set tm [dict get $vals t$km]; set tb [dict get $vals t$kb]
    if {!($ta < $tm && $tm < $tb)} { return [list hard "crossings out of order: $ta $tm $tb"] }
    set nm [dict get $p measure]
    set per [expr {($tb - $ta) / double($nm)}]
    set f [expr {1.0 / $per}]
    set cap [dict get $p cap]
    if {![string is double -strict $cap]} { return [list hard "step cap '$cap' is not a number"] }
    set capsteps [expr {$per / $cap}]
    if {$capsteps < $SPP_MIN} { return [list coarse [format "%.1f cap-steps a period (< %d)" $capsteps $SPP_MIN]] }
    set settle [expr {100.0 * (($tm - $ta) - ($tb - $tm)) / ($tb - $tm)}]
    set figs [dict create f $f period $per spp [expr {[dict get $vals npts] / double($nm)}] capsteps $capsteps \
                  settle_pct $settle power [expr {-[dict get $vals iavg] * ($vdd + [dict get $p dvdd])}]]
    # the ring's start delay: crossing e1's time less e1 - 1 periods at the early period (crossings e1..e2)
    set e1 [dict get $xs e1]; set e2 [dict get $xs e2]
    set start 0.0
    if {[dict exists $vals t$e1] && [dict exists $vals t$e2] && $e2 > $e1} {
        set pe [expr {([dict get $vals t$e2] - [dict get $vals t$e1]) / double($e2 - $e1)}]
        set start [expr {max(0.0, [dict get $vals t$e1] - ($e1 - 1) * $pe)}]
    }
    dict set figs start_s $start
    if {[dict exists $vals vtp]} {
        if {![dict exists $vals tnom_log]} { return [list hard "no 'Doing analysis at TEMP' line"] }
        set tc [expr {[dict get $vals tnom_log] + ([dict get $vals vtp] - 1.0) / 1e-3}]
        dict set figs temp_c $tc
        dict set figs temp_log [dict get $vals temp_log]
        set want [dict get $p temp]
        if {$want ne "" && (abs($tc - $want) > 0.01 || abs([dict get $vals temp_log] - $want) > 0.01)} {
            return [list hard [format "temperature %.3f C (probe) / %.3f C (log), asked %s" $tc [dict get $vals temp_log] $want]]
        }
    }
    foreach n {p0 p90 p180 p270} {
        if {[dict get $p duty]} {
            if {![dict exists $vals duty_$n]} { return [list short "no duty cycle of $n"] }
            dict set figs duty_$n [dict get $vals duty_$n]
        }
    }
    return [list ok $figs]
}

# --- a pool of ngspice processes --------------------------------------------------------------------------
proc ring::launch {p} {
    variable cfg; variable running; variable stats
    set dir [dict get $cfg dir]
    set name [dict get $p name]
    set deck [ring::write_deck $p]
    set log [file join $dir $name.log]
    file delete -force $log
    set here [pwd]; cd $dir
    # ngspice writes its log; the pipe returns its exit code (it can exit 0 on an abort: the log is read).
    # At nice 19 and in one of the shared slots (jarlo::bulk_prefix): the osc and drift benches' many short runs
    # take the cores that the long whole-loop and cal runs (the sign-off run's longest path, at nice 0) leave;
    # no figure depends on it. Nice 19, not 10: at nice 10 their weight together would take the whole-loop
    # runs' cores from them.
    set ch [jarlo::bulk_open $deck $log]
    cd $here
    fconfigure $ch -blocking 0
    incr running
    dict incr stats runs
    dict set stats sim_s [expr {[dict get $stats sim_s] + [ring::tstop_of $p]}]
    fileevent $ch readable [list ring::finish $ch $p]
}
proc ring::finish {ch p} {
    variable running; variable done; variable out
    append out($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    if {![regexp {rc=(\d+)} $out($ch) -> code]} { set code 99 }
    unset out($ch)
    incr running -1
    lappend done [list $p $code]
    set ::ring::tick 1
}

# Check one finished point: {ok FIGS} or {retry P' WHY} or {fail WHY} or {nonstart WHY} (ring::NONSTART:
# fewer than e1 rising crossings of p0 in a run and again in a rerun twice as long).
proc ring::check {p code} {
    variable cfg; variable TRIES; variable stats; variable STEPS
    set log [file join [dict get $cfg dir] [dict get $p name].log]
    set text ""
    if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    lassign [ring::parse_log $text] st vals
    if {$st eq "ok"} {
        foreach k {tran_cpu_s tran_points tran_iter} {
            if {[dict exists $vals $k]} { dict set stats $k [expr {[dict get $stats $k] + [dict get $vals $k]}] }
        }
    }
    if {$st eq "hard"} {
        set why "ngspice: $vals in $log"
    } elseif {$code != 0} {
        set st hard; set why "ngspice exit code $code ($log)"
    } else {
        lassign [ring::figures $p $vals [dict get $cfg vdd]] st why
        if {$st eq "ok"} { return [list ok $why] }
    }
    if {$st eq "still" && [dict exists $p still]} {
        return [list nonstart "[dict get $p name]: $why, and in the run before"]
    }
    dict incr p tries
    if {[dict get $p tries] >= $TRIES} { return [list fail "[dict get $p name]: $why"] }
    set xs [ring::crossings $p]
    set e1 t[dict get $xs e1]; set e2 t[dict get $xs e2]
    set auto [expr {[dict exists $p capauto] && [dict get $p capauto]}]
    if {$st eq "still"} {
        # once more, twice as long (the ring may be much slower than expected); the step stays
        dict set p still 1
        dict set p stretch [expr {[dict get $p stretch] * 2.0}]
    } elseif {$st eq "short"} {
        # rerun longer, whole (no early stop: its period estimate fell short once): at the frequency of the
        # early crossings when they were measured, else 1.8 times longer
        dict set p estop 0
        if {[dict exists $vals $e1] && [dict exists $vals $e2] && [dict get $vals $e2] > [dict get $vals $e1]} {
            # and from crossing e1 on: a ring that starts late (its first crossings several periods after
            # the kick, as at -40 C) needs its start delay added to the run
            set fe [expr {([dict get $xs e2] - [dict get $xs e1]) / ([dict get $vals $e2] - [dict get $vals $e1])}]
            dict set p fest $fe
            dict set p margin 0.93
            dict set p stretch 1.0
            dict set p delay 0.0
            set need [expr {[dict get $vals $e1] + ([dict get $xs b] - [dict get $xs e1] + 2.5) / (0.93 * $fe)}]
            dict set p stretch [expr {max(1.0, $need / [ring::tstop_of $p])}]
            if {$auto} { dict set p cap [expr {1.0 / ([dict get $p fest] * $STEPS)}] }
        } else {
            dict set p stretch [expr {[dict get $p stretch] * 1.8}]
        }
    } elseif {$st eq "coarse" || [string match "*Timestep too small*" $why]} {
        set ka t[dict get $xs a]; set kb t[dict get $xs b]
        if {$auto && $st eq "coarse" && [dict exists $vals $ka] && [dict exists $vals $kb]} {
            # the measured period / STEPS, lowered by 5 % (a run before the cap is not an estimate to trust)
            set per [expr {([dict get $vals $kb] - [dict get $vals $ka]) / double([dict get $p measure])}]
            dict set p cap [expr {0.95 * $per / $STEPS}]
        } else {
            dict set p cap [expr {[dict get $p cap] * 0.6}]
        }
    } else {
        return [list fail "[dict get $p name]: $why"]
    }
    return [list retry $p $why]
}

# Run a list of points, at most `jobs` at once; returns a dict name -> figures, and adds it to
# ring::results. Failures after retries are collected in ring::failures (the caller decides), points
# whose ring did not start (ring::NONSTART) in ring::nonstart; each retry is counted in the statistics.
proc ring::run {points} {
    variable cfg; variable running; variable done; variable stats
    variable failures; variable results; variable estimator; variable nonstart
    if {![info exists failures]} { set failures {} }
    set res [dict create]
    set queue $points
    set done {}
    while {[llength $queue] || $running} {
        while {$running < [dict get $cfg jobs] && [llength $queue]} {
            set p [lindex $queue 0]; set queue [lrange $queue 1 end]
            # an "auto" estimate is made at launch, from every point measured by then, and an "auto" cap
            # from that estimate
            # (the estimator returns f, or {f fcap}: the f that the run length is made for, and the f that
            # an auto cap is made for, or {f fcap delay}: and the start delay to add to the run)
            if {[dict get $p fest] eq "auto"} {
                set e [{*}$estimator $p]
                dict set p fest [lindex $e 0]
                if {[llength $e] > 1} { dict set p fcap [lindex $e 1] }
                if {[llength $e] > 2} { dict set p delay [lindex $e 2] }
            }
            if {[dict get $p cap] eq "auto"} { dict set p cap [ring::cap_of $p]; dict set p capauto 1 }
            ring::launch $p
        }
        vwait ::ring::tick
        while {[llength $done]} {
            lassign [lindex $done 0] p code
            set done [lrange $done 1 end]
            set r [ring::check $p $code]
            switch -- [lindex $r 0] {
                ok {
                    set fp [dict merge $p [lindex $r 1]]
                    dict set res [dict get $p name] $fp
                    dict set results [dict get $p name] $fp
                }
                retry {
                    dict incr stats retries; lappend queue [lindex $r 1]
                    puts stderr "ring: rerun [dict get $p name]: [lindex $r 2]"
                }
                nonstart { dict set nonstart [dict get $p name] [dict merge $p [dict create why [lindex $r 1]]] }
                fail { lappend failures [lindex $r 1] }
            }
        }
    }
    return $res
}

# One point, run alone; its figures, or an error.
proc ring::run1 {p} {
    variable failures
    set failures {}
    set r [ring::run [list $p]]
    if {![dict exists $r [dict get $p name]]} { error "ring point failed: [join $failures {; }]" }
    return [dict get $r [dict get $p name]]
}

# --- figures over bands (pure; tested by bench/osc/test_ring.py) ----------------------------------------

# Overlap of adjacent codes as the specification defines it: flo, fhi are dicts band -> f at VC_LO and
# VC_HI. Returns {worst_pct worst_band} over every k with k and k+1 in both dicts; a code whose band starts
# at or below the previous band's start gives -100. With `codes` (every code that was run), each pair of
# adjacent codes in it is judged, and a pair that lacks f(k, VC_LO), f(k, VC_HI) or f(k+1, VC_LO) (a
# point where the ring did not start) gives -100 too: no overlap is claimed where a band did not run.
proc ring::overlap {flo fhi {codes {}}} {
    set worst {}
    if {[llength $codes]} {
        set codes [lsort -integer -unique $codes]
        set pairs {}
        foreach b [lrange $codes 0 end-1] n [lrange $codes 1 end] { lappend pairs $b $n }
    } else {
        set pairs {}
        foreach b [lsort -integer [dict keys $flo]] {
            set n [expr {$b + 1}]
            if {[dict exists $flo $n] && [dict exists $fhi $b]} { lappend pairs $b $n }
        }
    }
    foreach {b n} $pairs {
        if {![dict exists $flo $b] || ![dict exists $fhi $b] || ![dict exists $flo $n]} {
            set o -100.0
        } else {
            set lo_b [dict get $flo $b]; set hi_b [dict get $fhi $b]; set lo_n [dict get $flo $n]
            if {$hi_b <= $lo_b} { error "ring::overlap: band $b does not rise across the window ($lo_b, $hi_b)" }
            if {$lo_n <= $lo_b} {
                set o -100.0
            } else {
                set o [expr {100.0 * ($hi_b - $lo_n) / ($hi_b - $lo_b)}]
            }
        }
        if {$worst eq {} || $o < [lindex $worst 0]} { set worst [list $o $b] }
    }
    if {$worst eq {}} { error "ring::overlap: no adjacent pair of codes" }
    return $worst
}

# The band nearest `target` at one control voltage, from fm (band -> f), if the measured codes decide it:
# {band} when decided, {} with the codes to measure next in the variable named by `want`. Codes are
# judged like the loop bench's band search: the nearest measured code on each side, the nearer of the two
# (a tie goes to the slower code); below every code: band 0, above every code: band 63.
# est: band -> estimated f for the codes not yet measured.
proc ring::nearest_band {fm est target wantvar} {
    upvar $wantvar want
    set want {}
    set f [dict merge $est $fm]
    set codes [lsort -integer [dict keys $f]]
    if {[llength $codes] < 2} { error "ring::nearest_band: fewer than two codes" }
    set first [lindex $codes 0]; set last [lindex $codes end]
    # measured decision: adjacent measured codes k, k+1 with f(k) <= target < f(k+1)
    if {[dict exists $fm $first] && [dict get $fm $first] > $target} { return $first }
    if {[dict exists $fm $last] && [dict get $fm $last] <= $target} { return $last }
    for {set i 0} {$i < [llength $codes] - 1} {incr i} {
        set k [lindex $codes $i]; set n [lindex $codes [expr {$i+1}]]
        if {[dict exists $fm $k] && [dict exists $fm $n] && [dict get $fm $k] <= $target && [dict get $fm $n] > $target} {
            return [expr {abs([dict get $fm $n] - $target) < abs($target - [dict get $fm $k]) ? $n : $k}]
        }
    }
    # not decided: the codes around the crossing of the merged (measured or estimated) curve
    set i -1
    for {set j 0} {$j < [llength $codes] - 1} {incr j} {
        if {[dict get $f [lindex $codes $j]] <= $target && [dict get $f [lindex $codes [expr {$j+1}]]] > $target} { set i $j; break }
    }
    if {$i < 0} { set i [expr {[dict get $f $first] > $target ? 0 : [llength $codes] - 2}] }
    foreach b [lrange $codes $i [expr {$i+1}]] { if {![dict exists $fm $b]} { lappend want $b } }
    if {![llength $want]} {
        # both measured but not a bracket (a curve that is not monotonic): the next unmeasured codes out
        for {set d 1} {$d < [llength $codes]} {incr d} {
            foreach j [list [expr {$i - $d}] [expr {$i + 1 + $d}]] {
                if {$j >= 0 && $j < [llength $codes] && ![dict exists $fm [lindex $codes $j]]} { lappend want [lindex $codes $j] }
            }
            if {[llength $want]} break
        }
        if {![llength $want]} { error "ring::nearest_band: every code measured and none brackets [expr {$target/1e9}] GHz" }
    }
    return {}
}

# Codes whose f at V_M could still set the minimum (or maximum) over bands, given the measured V_M values
# fm and the window ends flo, fhi (f rises with vc in every band, so f(b,VC_LO) <= f(b,V_M) <= f(b,VC_HI)).
proc ring::mid_candidates {fm flo fhi} {
    if {![dict size $fm]} { error "ring::mid_candidates: no V_M value" }
    set vals [dict values $fm]
    set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
    set want {}
    foreach b [lsort -integer [dict keys $flo]] {
        if {[dict exists $fm $b]} { continue }
        if {[dict get $flo $b] < $mn || [dict get $fhi $b] > $mx} { lappend want $b }
    }
    return $want
}

# Spread of frequencies in percent of the reference: 100 (max - min) / fref.
proc ring::spread_pct {fs fref} {
    if {[llength $fs] < 2} { error "ring::spread_pct: fewer than two values" }
    if {$fref <= 0} { error "ring::spread_pct: reference $fref is not positive" }
    return [expr {100.0 * ([tcl::mathfunc::max {*}$fs] - [tcl::mathfunc::min {*}$fs]) / $fref}]
}

# Order of codes that halves the gaps: 0 63 31 15 47 ... (each next code as far as possible from those
# already in the list), so that estimates from measured neighbours improve as a sweep runs.
proc ring::bisect_order {codes} {
    set codes [lsort -integer -unique $codes]
    if {![llength $codes]} { return {} }
    set out [list [lindex $codes 0]]
    if {[llength $codes] > 1} { lappend out [lindex $codes end] }
    set intervals [list [list 0 [expr {[llength $codes]-1}]]]
    while {[llength $intervals]} {
        set next {}
        foreach iv $intervals {
            lassign $iv a b
            if {$b - $a < 2} { continue }
            set m [expr {($a + $b) / 2}]
            lappend out [lindex $codes $m]
            lappend next [list $a $m] [list $m $b]
        }
        set intervals $next
    }
    return $out
}

# Band search as the whole-loop bench runs it (bench/loop/loop.tcl, step 1): a binary search on the 6-bit
# code at one control voltage, starting at band_rst, keeping the nearest measured code on each side of the
# target and choosing the nearer (a tie goes to the slower code); band 0 is measured when band 1 is still
# too fast. `freq` is a command that returns f (Hz) of a code. Returns {band cal_fail}.
proc ring::band_search {freq target band_rst} {
    set lo 0; set hi 63
    set below -1; set above -1
    set fb [dict create]
    for {set step 0} {$step < 6} {incr step} {
        set code [expr {($lo + $hi + 1)/2}]
        if {$step == 0} { set code $band_rst }
        dict set fb $code [{*}$freq $code]
        if {[dict get $fb $code] > $target} {
            if {$above < 0 || $code < $above} { set above $code }
            set hi [expr {$code - 1}]
        } else {
            if {$below < 0 || $code > $below} { set below $code }
            set lo [expr {$code + 1}]
        }
        if {$lo > $hi} break
    }
    if {$below < 0 && $above == 1} {
        dict set fb 0 [{*}$freq 0]
        if {[dict get $fb 0] > $target} { set above 0 } else { set below 0 }
    }
    if {$below < 0 && $above < 0} { error "ring::band_search: nothing measured" }
    if {$below < 0} { return [list $above [expr {$above == 0}]] }
    if {$above < 0} { return [list $below [expr {$below == 63}]] }
    set band [expr {abs([dict get $fb $above] - $target) < abs($target - [dict get $fb $below]) ? $above : $below}]
    return [list $band 0]
}
