#!/usr/bin/env tclsh
# calcnt.tcl: generates and runs the jarlo_calcnt bench decks and checks count + quadrants against the
# true elapsed ring cycles. Usage:
#   tclsh calcnt.tcl ?-corners "tt ss ff"? ?-cases "sweep8 win48"? ?-jobs 2? ?-per N? ?-dir RUNDIR? ?-netlist FILE?
#                    ?-hold NS? ?-retain NS? ?-run 0 (re-read the logs of an earlier run only)?
# retain: a 6-cycle count at 4 GHz, then the clock stops and en stays low for -retain ns; prints the time at
#         which each output first crosses VDD/2 (its retention; the TSPC counter stages are dynamic).
# sweep8: 8-reference-period windows (32 ns), p0 at 3.5/4.0/4.5/5.0 GHz (detuned so a window holds a
#         fraction of a cycle), en's start phase stepped in 1/16 cycle, k = 0..15 spread over the four
#         frequencies (-per windows each); k = 0 is the review case, en rising 10 ps before a p0 rise.
# win48:  48-period windows (192 ns) at 3.5 and 5.0 GHz, two phases; with -hold NS > 0 the clock then stops, en stays low
#         and no clr comes for NS ns before the outputs are read again (costly: the step stays at 4 ps).
# Prints `name = value` figures; calcnt_errors counts windows whose count+quadrants miss the truth by > 1/4.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
array set opt [list -corners {tt ss ff} -cases {sweep8 win48} -jobs 2 -per 4 -dir /tmp/jarlo_calcnt/run \
    -netlist $root/build/xschem/jarlo_calcnt.spice -hold 0 -retain 2000 -run 1]
array set opt $argv
# Under the sign-off tool: its corner, its run folder and the netlist it wrote.
if {[info exists env(SIGNOFF_CORNER)]} {
    set opt(-corners) $env(SIGNOFF_CORNER)
    set opt(-dir) $env(SIGNOFF_DIR)
    set opt(-netlist) $env(SIGNOFF_NETLIST)
}

# Corner headers, exactly as the sign-off tool writes them.
array set corner {
  tt {TT 25 0.7 1.0 1.0}
  ss {SS 125 0.665 1.2 1.2}
  ff {FF -40 0.735 0.8 0.8}
}
proc header {c} {
    # Under the sign-off tool (bench `calcnt`), its own corner header and netlist are used.
    if {[info exists ::env(SIGNOFF_HEADER)]} { return ".include $::env(SIGNOFF_HEADER)" }
    lassign $::corner($c) p t v r cs
    return ".include /opt/pdk/asap7/models/ngspice/7nm_$p.pm\n.temp $t\n.param vdd=$v\n.param rscale=$r\n.param cscale=$cs\n.param wire=1.0"
}
# Drive en and clr and read the outputs at the tool's supply, which --at vdd can move off the corner's
proc vddof {c} {
    if {[info exists ::env(SIGNOFF_VDD)]} { return $::env(SIGNOFF_VDD) }
    return [lindex $::corner($c) 2]
}

# Quadrant code of (p0, p90) as latched: Gray index q (10->0, 11->1, 01->2, 00->3) and the count
# correction D(q) = (4 - q) mod 4, in quarter cycles: quarters = 4*cnt + D(qs) - D(qe).
proc gray {p0 p90} { return [expr {$p0 ? ($p90 ? 1 : 0) : ($p90 ? 2 : 3)}] }
proc corr {q} { return [expr {(4 - $q) % 4}] }

set tr 10e-12
set ten 20e-12
# One deck: clock at f, windows list of start phases (cycles, vs the p0 rise 50 % crossing), window tw.
proc mkdeck {name c f tw phases hold} {
    global tr ten opt
    set T [expr {1.0/$f}]
    set v [vddof $c]
    set td0 [expr {$T}]
    set t0 [expr {$td0 + $tr/2}]        ;# first p0 rise, 50 % crossing
    set en {0 0}; set clr [list 0 $v 0.5e-9 $v [expr {0.5e-9+$ten}] 0]
    set meas {}; set wins {}
    set t 1.0e-9; set i 0
    foreach ph $phases {
        set k [expr {int(ceil(($t - $t0)/$T))}]
        set tr_en [expr {$t0 + $k*$T + $ph*$T}]
        set tf_en [expr {$tr_en + $tw}]
        lappend en [expr {$tr_en - $ten/2}] 0 [expr {$tr_en + $ten/2}] $v [expr {$tf_en - $ten/2}] $v [expr {$tf_en + $ten/2}] 0
        set ra [expr {$tf_en + 1.0e-9}]; set rb [expr {$tf_en + 1.7e-9}]
        foreach s {a b} tt [list $ra $rb] {
            foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} {
                lappend meas "meas tran w${i}${s}_$n find v($n) at=[format %.6e $tt]"
            }
        }
        lappend wins [list $i $ph $tr_en $tf_en]
        set tc [expr {$tf_en + 1.8e-9}]
        lappend clr [expr {$tc - $ten/2}] 0 [expr {$tc + $ten/2}] $v [expr {$tc + 0.4e-9}] $v [expr {$tc + 0.4e-9 + $ten}] 0
        set t [expr {$tc + 0.8e-9}]
        incr i
    }
    # hold check: after the last window's reads the clock stops, en stays low, then read again
    set tlast [expr {[lindex $wins end 3] + 1.75e-9}]
    if {$hold > 0} {
        # no clr after the last window: drop its clr pulse
        set clr [lrange $clr 0 end-8]
        set run [list 0 $v $tlast $v [expr {$tlast + 20e-12}] 0]
        set th [expr {$tlast + $hold*1e-9}]
        set i [lindex $wins end 0]
        foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} {
            lappend meas "meas tran w${i}h_$n find v($n) at=[format %.6e $th]"
        }
        set tstop [expr {$th + 0.1e-9}]
    } else {
        set run [list 0 $v]
        set tstop [expr {$t}]
    }
    set loads {}
    foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} { lappend loads "cl_$n $n 0 {0.15f*wire+0.1f}" }
    set tpl [read [set fh [open $::here/calcnt_tb.sp.tpl]]]; close $fh
    set map [list @CASE@ $name @FGHZ@ [format %.5f [expr {$f/1e9}]] @TWNS@ [format %.1f [expr {$tw*1e9}]] \
        @HEADER@ [header $c] @NETLIST@ $opt(-netlist) \
        @TD0@ [format %.6e $td0] @TD90@ [format %.6e [expr {$td0 + $T/4}]] @TR@ $tr @TH@ [format %.6e [expr {$T/2 - $tr}]] @T@ [format %.6e $T] \
        @RUNPWL@ [join [lmap x $run {format %.6e $x}]] @ENPWL@ [join [lmap x $en {format %.6e $x}]] \
        @CLRPWL@ [join [lmap x $clr {format %.6e $x}]] @LOADS@ [join $loads \n] \
        @TSTEP@ [format %.3e [expr {min($T/60, 4e-12)}]] @TSTOP@ [format %.6e $tstop] @MEAS@ [join $meas \n]]
    set fh [open $opt(-dir)/$name.sp w]; puts $fh [string map $map $tpl]; close $fh
    return [list $name $c $f $tw $wins $hold]
}

file mkdir $opt(-dir)
source [file join $root bench lib jarlo.tcl]
jarlo::write_spiceinit $opt(-dir)
set decks {}
foreach c $opt(-corners) {
    foreach case $opt(-cases) {
        if {$case eq "sweep8"} {
            set tw 32e-9
            foreach f0 {3.5e9 4.0e9 4.5e9 5.0e9} fi {0 1 2 3} frac {0.13 0.38 0.63 0.88} {
                set f [expr {(round($tw*$f0) + $frac)/$tw}]
                set phases {}
                for {set j 0} {$j < $opt(-per)} {incr j} {
                    set kk [expr {$fi + 4*$j*(4/$opt(-per))}]
                    lappend phases [expr {$kk/16.0 - 10e-12*$f}]
                }
                lappend decks [mkdeck ${c}_w8_f[expr {int($f0/1e8)}] $c $f $tw $phases 0]
            }
        } elseif {$case eq "retain"} {
            # a 6-cycle window leaves q = 2048 - 6 (ones and zeros, clocks at both levels), then a long hold
            set f 4.0e9
            set d [mkdeck ${c}_retain $c $f [expr {6.0/$f}] [list 0.375] $opt(-retain)]
            lassign $d name
            set fh [open $opt(-dir)/$name.sp]; set txt [read $fh]; close $fh
            set tr0 [expr {[lindex $d 4 0 3] + 1.75e-9}]
            set m {}
            foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} {
                append m "meas tran rt_$n when v($n)=[expr {[vddof $c]/2}] cross=1 td=[format %.6e $tr0]\n"
            }
            # ngspice caps the step at tstep: the hold needs long steps, the 6-cycle count does not need 50 a period
            regsub -line {^\.tran (\S+) (\S+) uic} $txt {.tran \1 \2 0 1e-10 uic} txt
            set fh [open $opt(-dir)/$name.sp w]; puts -nonewline $fh [string map [list "echo calcnt_deck_done" "${m}echo calcnt_deck_done"] $txt]; close $fh
            lappend decks [concat $d [list $tr0]]
        } elseif {$case eq "win48"} {
            set tw 192e-9
            foreach f0 {3.5e9 5.0e9} frac {0.31 0.81} ph {-0.04 0.47} {
                set f [expr {(round($tw*$f0) + $frac)/$tw}]
                lappend decks [mkdeck ${c}_w48_f[expr {int($f0/1e8)}] $c $f $tw [list [expr {$ph}]] $opt(-hold)]
            }
        }
    }
}
# run at most -jobs ngspice processes at once, from the run folder (its .spiceinit)
set names [lmap d $decks {lindex $d 0}]
set t0 [clock seconds]
if {$opt(-run)} { exec sh -c "cd $opt(-dir) && printf '%s\\n' $names | xargs -P $opt(-jobs) -I@ sh -c 'ngspice -b @.sp > @.log 2>&1'" }
set elapsed [expr {[clock seconds] - $t0}]

set nerr 0; set nwin 0; set fail 0; set unstable 0; set holdbad 0
array set maxerr {}; array set margin {}
foreach d $decks {
    lassign $d name c f tw wins hold
    set v [vddof $c]
    if {![file exists $opt(-dir)/$name.log]} { puts "calcnt_deck_failed = $name (no log)"; incr fail; continue }
    set log [read [set fh [open $opt(-dir)/$name.log]]]; close $fh
    array unset m; array set m {}
    foreach {- k val} [regexp -all -inline -line {^(w\w+)\s*=\s*([-+0-9.eE]+)} $log] { set m($k) $val }
    if {![regexp {calcnt_deck_done = 1} $log] || [regexp -nocase {aborted|timestep too small|singular} $log]} {
        puts "calcnt_deck_failed = $name"; incr fail; continue
    }
    if {![info exists maxerr($c)]} { set maxerr($c) 0.0; set margin($c) 1.0 }
    if {[llength $d] > 6} {
        set tr0 [lindex $d 6]; set worst 1e9; set who none
        foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} {
            if {[regexp -line "^rt_$n\\s*=\\s*(\\S+)" $log - tv]} {
                set r [expr {($tv - $tr0)*1e9}]
                puts "calcnt_retention_ns_${c}_$n = [format %.1f $r]"
                if {$r < $worst} { set worst $r; set who $n }
            } else { puts "calcnt_retention_ns_${c}_$n = >$hold" }
        }
        puts "calcnt_retention_ns_$c = [expr {$worst < 1e9 ? [format %.1f $worst] : ">$hold"}] ($who)"
        continue
    }
    foreach w $wins {
        lassign $w i ph tr_en tf_en
        set bits {}
        foreach s [expr {$hold > 0 ? {a b h} : {a b}}] {
            set b {}
            foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1} {
                if {![info exists m(w${i}${s}_$n)]} { puts "calcnt_missing = $name w${i}${s}_$n"; incr fail; continue }
                set x $m(w${i}${s}_$n)
                set margin($c) [expr {min($margin($c), abs($x - $v/2)/$v*2)}]
                lappend b [expr {$x > $v/2}]
            }
            lappend bits $b
        }
        if {[lindex $bits 0] ne [lindex $bits 1]} { incr unstable }
        if {$hold > 0 && [lindex $bits 0] ne [lindex $bits 2]} { incr holdbad; puts "calcnt_hold_lost = $name [lindex $bits 0] -> [lindex $bits 2]" }
        set b [lindex $bits 0]
        set cnt 0
        for {set k 0} {$k < 11} {incr k} { incr cnt [expr {[lindex $b $k] << $k}] }
        # the ports count down from 0 after clr: cnt = (-q) mod 2048
        set cnt [expr {(2048 - $cnt) % 2048}]
        lassign [lrange $b 11 14] qs0 qs1 qe0 qe1
        set qs [gray $qs1 $qs0]; set qe [gray $qe1 $qe0]
        set est [expr {$cnt + ([corr $qs] - [corr $qe])/4.0}]
        set true [expr {($tf_en - $tr_en)*$f}]
        set err [expr {$est - $true}]
        incr nwin
        if {abs($err) > 0.25} { incr nerr }
        set maxerr($c) [expr {max($maxerr($c), abs($err))}]
        puts [format "window %-14s ph=%+.4f cnt=%4d qs=%d qe=%d est=%9.3f true=%9.3f err=%+.3f" $name $ph $cnt $qs $qe $est $true $err]
    }
}
foreach c [lsort [array names maxerr]] {
    puts "calcnt_max_err_cycles_$c = [format %.3f $maxerr($c)]"
    puts "calcnt_level_margin_$c = [format %.3f $margin($c)]"
}
puts "calcnt_windows = $nwin"
puts "calcnt_unstable = $unstable"
puts "calcnt_hold_lost = $holdbad"
puts "calcnt_failed_decks = $fail"
puts "calcnt_errors = [expr {$nerr + $fail}]"
puts "calcnt_bench_seconds = $elapsed"
exit [expr {$fail > 0}]
