#!/usr/bin/env tclsh
# bench/div/div.tcl: the divider bench. Writes one ngspice deck per (corner, ck frequency, N) from
# div.sp.tmpl, runs them two at a time, and prints `name = value` figures:
#   div_errors         fdiv periods that are not N*Tck (over 6 periods a run, every run), and runs that failed
#   rst_leaks          runs where fdiv rose while rst was high
#   lat_cyc_<c>        first fdiv edge after the first ck edge e0 that sees rst low, in whole ck periods, minus N (min..max)
#   lat_ps_<c>         the part of it beyond whole periods (clock-to-fdiv delay), ps (min..max)
#   lat_rel_ps_<c>_<f> first fdiv edge after rst falls minus N*Tck, ps (worst over N), at ck f GHz
#   p_div_mw_<c>       divider supply power at 4 GHz, N = 16
#   cin_ck_ff_<c>      charge into ck on one rising edge over VDD at 4 GHz, N = 16: the load the ring's buffer sees
#   fdiv_width_ps_<c>  width of the first fdiv pulse (min..max)
#   phase_errors       wrong periods or a latency outside N-1..N over the release-phase sweep (-phases, tt 4 GHz)
#   fmax_<c>_ghz       highest ck frequency of the -fmax sweep at which every N still counts right
# Options: -corners {tt ss ff} -freqs {3.5 4.0 4.5 5.0} -ns {14 15 16 17 18} -fmax {list of GHz} -fmaxns {N list}
#          -phases {fractions of Tck by which rst's fall is moved, run at tt 4 GHz for N 15 and 16}
#          -run DIR (default $SIGNOFF_DIR or /tmp/jarlo_div/run) -jobs 2
# With SIGNOFF_CORNER and SIGNOFF_HEADER set, the one corner named there is run with that header, the tool's
# supply (SIGNOFF_VDD) and its netlist of the two leaves (SIGNOFF_NETLIST).
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
array set opt [list -corners {tt ss ff} -freqs {3.5 4.0 4.5 5.0} -ns {14 15 16 17 18} -fmax {} \
    -fmaxns {14 15 17} -phases {} -run [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "/tmp/jarlo_div/run"}] -jobs 2]
array set opt $argv

# Corners of the specification (section 2).
array set corner {
    tt {TT 25 0.700 1.0 1.0}
    ss {SS 125 0.665 1.2 1.2}
    ff {FF -40 0.735 0.8 0.8}
}
proc header {c} {
    global corner env
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq $c && [info exists env(SIGNOFF_HEADER)]} {
        set fh [open $env(SIGNOFF_HEADER)]; set h [read $fh]; close $fh; return $h
    }
    lassign $corner($c) proc temp vdd rs cs
    return ".include /opt/pdk/asap7/models/ngspice/7nm_${proc}.pm\n.temp $temp\n.param vdd=$vdd\n.param rscale=$rs\n.param cscale=$cs\n.param wire=1.0"
}
if {[info exists env(SIGNOFF_CORNER)]} { set opt(-corners) [list $env(SIGNOFF_CORNER)] }

# Take the supply and the leaves from the tool where it runs the bench
proc vddof {c} {
    global corner env
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq $c && [info exists env(SIGNOFF_VDD)]} { return $env(SIGNOFF_VDD) }
    return [lindex $corner($c) 2]
}
proc cells {} {
    global root env
    if {[info exists env(SIGNOFF_NETLIST)]} { return ".include $env(SIGNOFF_NETLIST)" }
    return ".include $root/build/xschem/jarlo_presc.spice\n.include $root/build/xschem/jarlo_divcnt.spice"
}

# N = 4P + S with the smallest S: 14 = 4*3+2, 15 = 4*3+3, 16 = 4*4+0, 17 = 4*4+1, 18 = 4*4+2.
proc ps {n} {
    if {$n <= 15} { return [list 3 [expr {$n - 12}]] }
    return [list 4 [expr {$n - 16}]]
}

set fh [open $here/div.sp.tmpl]; set tmpl [read $fh]; close $fh
file mkdir $opt(-run)
source [file join $root bench lib jarlo.tcl]
jarlo::write_spiceinit $opt(-run)

set nedge 7
proc deck {c f n ph} {
    global tmpl root opt nedge
    lassign [ps $n] p s
    set tck [expr {1.0 / ($f * 1e9)}]
    set trel [expr {1.0e-9 + $ph * $tck}]
    set tstop [expr {$trel + ($nedge * $n + 1.5) * $tck}]
    set edges ""
    for {set k 1} {$k <= $nedge} {incr k} {
        append edges ".meas tran tf$k when v(fdiv)='vdd/2' rise=$k td=[format %.4e $trel]\n"
    }
    set map [list @CORNER@ $c @FGHZ@ $f @N@ $n @P@ $p @S@ $s @HEADER@ [header $c] \
        @CELLS@ [cells] @SPICEDIR@ $root/spice @TCK@ [format %.6e $tck] @TREL@ [format %.4e $trel] \
        @TRELM@ [format %.4e [expr {$trel + 10e-12}]] \
        @P0@ [expr {$p & 1}] @P1@ [expr {($p >> 1) & 1}] @P2@ [expr {($p >> 2) & 1}] \
        @S0@ [expr {$s & 1}] @S1@ [expr {($s >> 1) & 1}] \
        @TSTEP@ [format %.3e [expr {$tck / 50}]] @TSTOP@ [format %.5e $tstop] @EDGES@ $edges \
        @TPWR0@ [format %.5e [expr {$trel + 2 * $n * $tck}]] @TPWR1@ [format %.5e [expr {$trel + 7 * $n * $tck}]] \
        @TQ0@ [format %.5e [set tq [expr {200e-12 + ceil(($trel + 2 * $n * $tck - 200e-12) / $tck) * $tck - 2e-12}]]] \
        @TQ1@ [format %.5e [expr {$tq + $tck / 2}]]]
    return [string map $map $tmpl]
}

# Run the decks, at most opt(-jobs) ngspice processes at once.
proc runall {names} {
    global opt
    set queue $names; set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $opt(-jobs) && [llength $queue]} {
            set nm [lindex $queue 0]; set queue [lrange $queue 1 end]
            file delete $opt(-run)/$nm.rc
            exec sh -c "cd $opt(-run) && ngspice -b $nm.sp > $nm.log 2>&1; echo \$? > $nm.rc" &
            lappend running $nm
        }
        after 500
        set still {}
        foreach nm $running { if {![file exists $opt(-run)/$nm.rc]} { lappend still $nm } }
        set running $still
    }
}
proc readmeas {nm} {
    global opt
    set fh [open $opt(-run)/$nm.log]; set log [read $fh]; close $fh
    set m(ok) 1
    if {[regexp -nocase {aborted|timestep too small|singular matrix|error} $log]} { set m(ok) 0 }
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { set m([string tolower $k]) $v }
    }
    return [array get m]
}

set runs {}
foreach c $opt(-corners) { foreach f $opt(-freqs) { foreach n $opt(-ns) { lappend runs [list $c $f $n 0] } } }
foreach c $opt(-corners) { foreach f $opt(-fmax) { foreach n $opt(-fmaxns) {
    if {[lsearch -exact $runs [list $c $f $n 0]] < 0} { lappend runs [list $c $f $n 0] } } } }
foreach ph $opt(-phases) { foreach n {15 16} { lappend runs [list tt 4.0 $n $ph] } }
set names {}
foreach r $runs {
    lassign $r c f n ph
    set nm "div_${c}_[string map {. p} $f]_$n"
    if {$ph != 0} { append nm "_ph[string map {. p} $ph]" }
    set fh [open $opt(-run)/$nm.sp w]; puts -nonewline $fh [deck $c $f $n $ph]; close $fh
    lappend names $nm
}
runall $names

set errors 0; set leaks 0; set failed 0; set pherr 0
foreach r $runs nm $names {
    lassign $r c f n ph
    array unset m; array set m [readmeas $nm]
    set tck [expr {1.0 / ($f * 1e9)}]
    set vdd [vddof $c]
    set good 1
    for {set k 1} {$k <= $nedge} {incr k} { if {![info exists m(tf$k)]} { set good 0 } }
    if {!$m(ok) || !$good || ![info exists m(t_e0)]} {
        incr failed; set bad($c,$f,$n) 1
        puts "# $nm: run failed or fewer than $nedge fdiv edges"
        continue
    }
    set nbad 0
    for {set k 1} {$k < $nedge} {incr k} {
        set per [expr {($m(tf[expr {$k + 1}]) - $m(tf$k)) / $tck}]
        if {abs($per - $n) > 0.25} { incr nbad }
    }
    incr errors $nbad
    if {$nbad} { set bad($c,$f,$n) 1 }
    if {$m(fdiv_max_rst) > $vdd / 2} { incr leaks; set bad($c,$f,$n) 1 }
    set lat [expr {($m(tf1) - $m(t_e0)) / $tck}]
    set cyc [expr {int(floor($lat))}]
    set rem [expr {($lat - $cyc) * $tck * 1e12}]
    set rel [expr {($m(tf1) - 1.0e-9 - $ph * $tck - 10e-12 - $n * $tck) * 1e12}]
    if {$ph != 0} {
        if {$nbad || ($cyc - $n) < -1 || ($cyc - $n) > 0} { incr pherr }
        lappend phrel $rel
    } else {
        lappend latc($c) [expr {$cyc - $n}]; lappend latp($c) $rem; lappend latr($c,$f) $rel
        if {[info exists m(tw1)]} { lappend wid($c) [expr {($m(tw1) - $m(tf1)) * 1e12}] }
        if {$f == 4.0 && $n == 16} {
            set pwr($c) [expr {-$m(iavg) * $vdd * 1e3}]
            set pck($c) [expr {-$m(qck) / $vdd * 1e15}]
        }
    }
    puts [format "# %-16s periods bad %d  latency %d ck + %.1f ps  (rst to fdiv - N*Tck %.1f ps)  %s" $nm $nbad $cyc $rem $rel \
        [expr {[info exists m(iavg)] ? [format "%.3f mW" [expr {-$m(iavg) * $vdd * 1e3}]] : ""}]]
}
puts "div_errors = [expr {$errors + $failed}]"
puts "rst_leaks = $leaks"
if {[llength $opt(-phases)]} {
    puts "phase_errors = $pherr"
    puts [format "phase_rel_ps_tt_4p0 = %.1f..%.1f" [tcl::mathfunc::min {*}$phrel] [tcl::mathfunc::max {*}$phrel]]
}
foreach c $opt(-corners) {
    if {[info exists latc($c)]} {
        puts "lat_cyc_$c = [tcl::mathfunc::min {*}$latc($c)]..[tcl::mathfunc::max {*}$latc($c)]"
        puts [format "lat_ps_$c = %.1f..%.1f" [tcl::mathfunc::min {*}$latp($c)] [tcl::mathfunc::max {*}$latp($c)]]
    }
    foreach f $opt(-freqs) {
        if {[info exists latr($c,$f)]} {
            puts [format "lat_rel_ps_%s_%s = %.1f..%.1f" $c [string map {. p} $f] [tcl::mathfunc::min {*}$latr($c,$f)] [tcl::mathfunc::max {*}$latr($c,$f)]]
        }
    }
    if {[info exists pwr($c)]} { puts [format "p_div_mw_$c = %.4f" $pwr($c)]; puts [format "cin_ck_ff_$c = %.2f" $pck($c)] }
    if {[info exists wid($c)]} { puts [format "fdiv_width_ps_$c = %.0f..%.0f" [tcl::mathfunc::min {*}$wid($c)] [tcl::mathfunc::max {*}$wid($c)]] }
    if {[llength $opt(-fmax)]} {
        set fm 0
        foreach f [lsort -real [concat $opt(-freqs) $opt(-fmax)]] {
            set ok 1; set any 0
            foreach n $opt(-fmaxns) {
                if {[lsearch -exact $runs [list $c $f $n 0]] < 0} continue
                set any 1
                if {[info exists bad($c,$f,$n)]} { set ok 0 }
            }
            if {!$any} continue
            if {$ok} { set fm $f } else { break }
        }
        puts "fmax_${c}_ghz = $fm"
    }
}
exit [expr {$failed ? 1 : 0}]
