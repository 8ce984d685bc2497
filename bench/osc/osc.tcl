# Jarlo oscillator bench `osc`: every band of jarlo_ring at VC_LO, V_M and VC_HI (plus the local-slope
# points of a few bands), each phase loaded by one INVx4_ASAP7_75t_R.
# Run from the repository root:  tclsh bench/osc/osc.tcl
# Environment: SIGNOFF_HEADER (corner header: models, .temp, .param vdd rscale cscale wire),
#   SIGNOFF_NETLIST (the leaf subcircuits and INVx4_ASAP7_75t_R), SIGNOFF_DIR (work folder),
#   JOBS (parallel ngspice processes, default 2), OSC_BANDS (bands to run, default 0..63; a partial set
#   is for quick checks only and makes the bench exit 3), OSC_SLOPE_BANDS (bands that also get V_A, V_M -+ 0.05, V_B;
#   default "auto": the band nearest 4.0 GHz at V_M at this corner).
# Prints f_low_ghz, f_high_ghz, f_low_mid_ghz, f_high_mid_ghz, overlap_pct and diagnostics; writes
# osc.csv in SIGNOFF_DIR. Exits non-zero when a simulation fails or a measurement is missing.
#
# A frequency is the mean of 20 periods of p0 after 20 periods of settling (bench/measure.py), trap, at
# least 50 steps a period (checked on the written time points), VDD/2 rising crossings by interpolation.

set root [pwd]
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "osc: run from the repository root"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { puts stderr "osc: $v is not set"; exit 1 }
}
set hdr $env(SIGNOFF_HEADER)
set nl  $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set bands {}
for {set b 0} {$b < 64} {incr b} { lappend bands $b }
set full 1
if {[info exists env(OSC_BANDS)] && [string trim $env(OSC_BANDS)] ne ""} { set bands $env(OSC_BANDS); set full 0 }
set slope_bands [expr {[info exists env(OSC_SLOPE_BANDS)] ? $env(OSC_SLOPE_BANDS) : {auto}}]
file mkdir $dir
set t_start [clock milliseconds]

# The corner's supply, from the header (the window is VC_LO = 0.20 V to VC_HI = VDD - 0.20 V).
set f [open $hdr]; set htext [read $f]; close $f
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $htext -> vdd]} { puts stderr "osc: no .param vdd in $hdr"; exit 1 }
set vpts [dict create lo 0.20 mid [expr {0.5*$vdd}] hi [expr {$vdd - 0.20}] \
          a [expr {0.35*$vdd}] ml [expr {0.5*$vdd - 0.05}] mh [expr {0.5*$vdd + 0.05}] b [expr {0.65*$vdd}]]

# ngspice start-up file of the work folder
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1"
puts $f "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi"
close $f

set f [open [file join $root bench osc osc.sp.in]]; set template [read $f]; close $f

proc deck_name {band vn} { return [format "osc_b%02d_%s" $band $vn] }

# Write one deck; tstop and tmax from the expected frequency fest (Hz). `stretch` lengthens a rerun,
# `fine` divides the step limit of a rerun after a time-step failure.
proc write_deck {band vn fest stretch fine} {
    global dir hdr nl root vdd vpts template
    set vc [format %.4f [dict get $vpts $vn]]
    set bits {}
    for {set i 0} {$i < 6} {incr i} {
        lappend bits "Vb$i b$i 0 [expr {($band >> $i) & 1 ? {{vdd}} : 0}]"
    }
    # 20 settling + 20 measured periods need 41 rising edges (the first comes within half a period of the
    # kick): run 43 expected periods at 2 % below the estimate (the nearest measured band, within ~1 %)
    set tstop [expr {$stretch * 43.0 / (0.98 * $fest)}]
    # 51 steps a period at 2 % above the estimate (period/50 and no finer: run time); never above 5 ps (BSIM-CMG rings stall the trap
    # integrator with 7.6 ps steps here: "Timestep too small")
    set tmax [expr {min(5.0e-12, 1.0 / (51.0 * 1.02 * $fest)) / $fine}]
    set name [deck_name $band $vn]
    set text [string map [list @HEADER@ $hdr @NETLIST@ $nl @RING@ [file join $root spice jarlo_ring.sp] \
        @BAND@ $band @VC@ $vc @VCNAME@ $vn @BITS@ [join $bits \n] @VDD@ $vdd \
        @TSTOP@ [format %.4gn [expr {$tstop*1e9}]] @TMAX@ [format %.4gp [expr {$tmax*1e12}]] \
        @DAT@ [file join $dir $name.dat]] $template]
    set f [open [file join $dir $name.sp] w]; puts -nonewline $f $text; close $f
    return [list $tstop $tmax]
}

# --- a small pool of ngspice processes --------------------------------------------------------------------
set running 0
set failures {}
proc launch {key} {
    global dir running pipes
    lassign $key band vn
    set name [deck_name $band $vn]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    # never measure a file left by an earlier attempt
    file delete -force [file join $dir $name.dat] $log
    set here [pwd]; cd $dir
    # ngspice writes its log; the pipe returns only its exit code (it can exit 0 on an abort: check reads the log)
    set ch [open [list | sh -c {ngspice -b "$1" > "$2" 2>&1; echo "rc=$?"} sh $deck $log] r]
    cd $here
    fconfigure $ch -blocking 0
    incr running
    fileevent $ch readable [list finish $ch $key]
}
proc finish {ch key} {
    global running done out
    append out($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} msg]
    if {![regexp {rc=(\d+)} $out($ch) -> code]} { set code 99 }
    if {$code != 0} { set rc 1; append msg " exit code $code" }
    unset out($ch)
    incr running -1
    lappend done [list $key $rc $msg]
    set ::tick 1
}
# Run a list of keys {band vn}, at most $jobs at once. Each finished deck is checked at once (so the
# estimates of later decks use it); a deck with too few edges is rerun longer, one with too coarse a step
# (under 50 a period) or a time-step failure finer, at most twice; after that it is a failure.
proc run_checked {keys} {
    global jobs running done est failures tries
    set done {}
    set queue $keys
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set key [lindex $queue 0]; set queue [lrange $queue 1 end]
            lassign $key band vn
            foreach p {stretch fine} { if {![dict exists $est $p $key]} { dict set est $p $key 1.0 } }
            dict set est plan $key [write_deck $band $vn [fest_of $band $vn] \
                [dict get $est stretch $key] [dict get $est fine $key]]
            launch $key
        }
        vwait ::tick
        while {[llength $done]} {
            lassign [lindex $done 0] key rc msg
            set done [lrange $done 1 end]
            set err [check $key $rc $msg]
            if {$err eq ""} { continue }
            dict incr tries $key
            set again [expr {[dict get $tries $key] <= 2}]
            if {$again && [regexp {too coarse: (\d+) simulator steps} $err -> n]} {
                dict set est fine $key [expr {[dict get $est fine $key] * max(1.15, 56.0 / $n)}]
                lappend queue $key
            } elseif {$again && [string match "*Timestep too small*" $err]} {
                dict set est fine $key [expr {[dict get $est fine $key] * 2.0}]
                lappend queue $key
            } elseif {$again && [regexp {too few periods: (\d+) rising} $err -> n]} {
                dict set est stretch $key [expr {[dict get $est stretch $key] * max(1.3, 48.0 / max(1, $n))}]
                lappend queue $key
            } elseif {$again && [string match "measure:*" $err]} {
                dict set est stretch $key [expr {[dict get $est stretch $key] * 1.6}]
                lappend queue $key
            } else {
                lappend failures "[deck_name {*}$key]: $err"
            }
        }
    }
}

# Expected frequency of a deck. At lo/hi (or a slope point): this band's V_M times the ratio seen on the
# nearest band that has both. At V_M: a line through the two nearest measured bands, else the pilots.
set est [dict create]
set tries [dict create]
set freq [dict create]
set pwr  [dict create]
proc fk0 {b vn} { global freq; return [expr {[dict exists $freq [list $b $vn]] ? [dict get $freq [list $b $vn]] : {}}] }
proc fest_of {band vn} {
    global freq est
    if {$vn ne "mid" && [fk0 $band mid] ne ""} {
        set best {}
        foreach key [dict keys $freq] {
            lassign $key b v
            if {$v ne $vn || [fk0 $b mid] eq ""} { continue }
            set d [expr {abs($b - $band)}]
            if {$best eq {} || $d < [lindex $best 0]} { set best [list $d [expr {double([fk0 $b $vn]) / double([fk0 $b mid])}]] }
        }
        set r [expr {$best eq {} ? ($vn in {lo a ml} ? 0.97 : 1.03) : [lindex $best 1]}]
        return [expr {[fk0 $band mid] * $r}]
    }
    set near {}
    foreach key [dict keys $freq] {
        lassign $key b v
        if {$v eq "mid"} { lappend near [list [expr {abs($b - $band)}] $b [dict get $freq $key]] }
    }
    set near [lsort -real -index 0 $near]
    if {[llength $near] >= 2} {
        lassign [lindex $near 0] - b1 f1; lassign [lindex $near 1] - b2 f2
        set f [expr {$f1 + ($f2 - $f1) / double($b2 - $b1) * ($band - $b1)}]
        return [expr {max(0.5e9, $f)}]
    }
    set f0 [expr {[dict exists $est pilot 0] ? [dict get $est pilot 0] : 2.2e9}]
    set f63 [expr {[dict exists $est pilot 63] ? [dict get $est pilot 63] : 5.8e9}]
    return [expr {max(0.5e9, $f0 + ($f63 - $f0) / 63.0 * $band)}]
}

# Check one finished deck: ngspice errors, edges, steps a period; measure f and power.
proc check {key rc msg} {
    global dir python vdd freq pwr est
    lassign $key band vn
    set name [deck_name $band $vn]
    set log [file join $dir $name.log]
    set dat [file join $dir $name.dat]
    set text ""
    if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    foreach bad {{Timestep too small} {Error} {error:} {simulation(s) aborted} {doAnalyses:} {Fatal}} {
        if {[string first $bad $text] >= 0} { return "ngspice: '$bad' in $log" }
    }
    if {$rc} { return "ngspice exit: $msg" }
    if {![file exists $dat]} { return "no data file $dat" }
    if {[catch {exec $python bench/measure.py freq $dat --names v(p0),i(vdd) --col v(p0) \
                    --level [expr {0.5*$vdd}] --settle 20 --periods 20} out]} {
        return "measure: [string trim $out]"
    }
    set fhz [string trim $out]
    if {![string is double -strict $fhz]} { return "measure printed no number: $out" }
    set fhz [expr {double($fhz)}]
    # steps a period over the run (written points are the simulator's own time points)
    lassign [dict get $est plan $key] tstop tmax
    set f [open $dat]; set rows 0; while {[gets $f line] >= 0} { if {[string trim $line] ne ""} { incr rows } }; close $f
    set spp [expr {$rows / ($tstop * $fhz)}]
    if {$tmax * $fhz > 1.0/50.0} { return "step limit: too coarse: [expr {int(1.0/($tmax*$fhz))}] simulator steps a period allowed" }
    if {[catch {exec $python bench/measure.py power $dat --names v(p0),i(vdd) --col i(vdd) --vdd $vdd \
                    --from [expr {0.5*$tstop}] --to [expr {0.999*$tstop}]} pmw]} {
        return "power: [string trim $pmw]"
    }
    dict set freq $key $fhz
    dict set pwr $key [list [string trim $pmw] $spp $tstop]
    return ""
}

# 1. pilots: the ends of the band range at V_M, with a generous run
set pilots {}
foreach b {0 63} { if {$b in $bands} { lappend pilots [list $b mid] } }
foreach key $pilots { dict set est stretch $key 1.3; dict set est fine $key 1.3 }
run_checked $pilots
foreach key $pilots { if {[dict exists $freq $key]} { dict set est pilot [lindex $key 0] [dict get $freq $key] } }
# 2. every band at the three window points, then the local-slope points
set keys {}
foreach b $bands { if {[list $b mid] ni $pilots} { lappend keys [list $b mid] } }
run_checked $keys
# the local-slope band: as given, or ("auto") the band that puts f nearest 4.0 GHz at V_M at this corner
if {$slope_bands eq "auto"} {
    set slope_bands {}
    set near {}
    foreach b $bands {
        if {![dict exists $freq [list $b mid]]} { continue }
        set d [expr {abs([dict get $freq [list $b mid]] - 4.0e9)}]
        if {$near eq {} || $d < [lindex $near 0]} { set near [list $d $b] }
    }
    if {$near ne {}} { set slope_bands [list [lindex $near 1]] }
}
set keys {}
foreach vn {lo hi} { foreach b $bands { lappend keys [list $b $vn] } }
foreach b $slope_bands { if {$b in $bands} { foreach vn {a ml mh b} { lappend keys [list $b $vn] } } }
run_checked $keys

# --- figures -------------------------------------------------------------------------------------------
set csv [open [file join $dir osc.csv] w]
puts $csv "band,vc_point,vc_v,f_hz,power_mw,steps_per_period,tstop_s"
foreach key [lsort -dictionary [dict keys $freq]] {
    lassign $key b vn
    lassign [dict get $pwr $key] p spp ts
    puts $csv [format "%d,%s,%.4f,%.6e,%.4f,%.1f,%.4e" $b $vn [dict get $vpts $vn] [dict get $freq $key] $p $spp $ts]
}
close $csv

proc fk {b vn} {
    global freq
    if {![dict exists $freq [list $b $vn]]} { return {} }
    return [dict get $freq [list $b $vn]]
}
set missing 0
foreach b $bands { foreach vn {lo mid hi} { if {[fk $b $vn] eq ""} { incr missing } } }
foreach msg $failures { puts stderr "osc: $msg" }
if {$missing || [llength $failures]} {
    puts stderr "osc: $missing measurements missing, [llength $failures] failures"
    exit 1
}
set sorted [lsort -integer $bands]
set flo {}; set fhi {}; set fmlo {}; set fmhi {}
foreach b $sorted {
    lappend flo [fk $b lo]; lappend fhi [fk $b hi]; lappend fmlo [fk $b mid]
}
set win [expr {[dict get $vpts hi] - [dict get $vpts lo]}]
puts [format "f_low_ghz = %.4f" [expr {[tcl::mathfunc::min {*}$flo]/1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[tcl::mathfunc::max {*}$fhi]/1e9}]]
puts [format "f_low_mid_ghz = %.4f" [expr {[tcl::mathfunc::min {*}$fmlo]/1e9}]]
puts [format "f_high_mid_ghz = %.4f" [expr {[tcl::mathfunc::max {*}$fmlo]/1e9}]]
# overlap of adjacent codes k, k+1 (both in the run)
set ov {}; set worst {}
foreach b $sorted {
    set n [expr {$b + 1}]
    if {$n ni $sorted} { continue }
    if {[fk $n lo] <= [fk $b lo]} {
        set o -100.0
    } else {
        set o [expr {100.0 * ([fk $b hi] - [fk $n lo]) / ([fk $b hi] - [fk $b lo])}]
    }
    if {$worst eq {} || $o < [lindex $worst 0]} { set worst [list $o $b] }
    lappend ov $o
}
if {[llength $ov]} {
    puts [format "overlap_pct = %.2f" [lindex $worst 0]]
    puts "worst_overlap_band = [lindex $worst 1]"
} else {
    puts "overlap_pct = NA"
}
# Kvco across the window, every band; step between bands at V_M
set kv {}
foreach b $sorted { lappend kv [expr {([fk $b hi] - [fk $b lo]) / $win / 1e9}] }
puts [format "kvco_window_min_ghz_per_v = %.4f" [tcl::mathfunc::min {*}$kv]]
puts [format "kvco_window_max_ghz_per_v = %.4f" [tcl::mathfunc::max {*}$kv]]
set steps {}
foreach b $sorted { set n [expr {$b + 1}]; if {$n in $sorted} { lappend steps [expr {100.0*([fk $n mid] - [fk $b mid]) / [fk $b mid]}] } }
if {[llength $steps]} {
    puts [format "band_step_min_pct = %.3f" [tcl::mathfunc::min {*}$steps]]
    puts [format "band_step_max_pct = %.3f" [tcl::mathfunc::max {*}$steps]]
}
# Local Kvco over V_M +- 0.1 V against the V_A-V_B secant (design review DR-6: within +-8 %)
set serr {}; set kmid {}
foreach b $slope_bands {
    if {$b ni $bands} { continue }
    set pts {}
    foreach vn {a ml mid mh b} { lappend pts [list [dict get $vpts $vn] [fk $b $vn]] }
    set sec [expr {([fk $b b] - [fk $b a]) / ([dict get $vpts b] - [dict get $vpts a])}]
    lappend kmid [expr {$sec/1e9}]
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $pts $i] x0 y0; lassign [lindex $pts [expr {$i+1}]] x1 y1
        lappend serr [expr {100.0 * abs(($y1 - $y0) / ($x1 - $x0) / $sec - 1.0)}]
    }
    puts [format "kvco_secant_band%02d_ghz_per_v = %.4f" $b [expr {$sec/1e9}]]
}
if {[llength $serr]} {
    puts [format "kvco_mid_min_ghz_per_v = %.4f" [tcl::mathfunc::min {*}$kmid]]
    puts [format "kvco_mid_max_ghz_per_v = %.4f" [tcl::mathfunc::max {*}$kmid]]
    puts [format "slope_error_max_pct = %.2f" [tcl::mathfunc::max {*}$serr]]
}
# the band that puts 4.0 GHz nearest V_M
set near {}
foreach b $sorted { set d [expr {abs([fk $b mid] - 4.0e9)}]; if {$near eq {} || $d < [lindex $near 0]} { set near [list $d $b] } }
puts "band_4ghz_at_vm = [lindex $near 1]"
set pm {}
foreach key [dict keys $pwr] { if {[lindex $key 1] eq "mid"} { lappend pm [lindex [dict get $pwr $key] 0] } }
puts [format "power_ring_max_mw = %.4f" [tcl::mathfunc::max {*}$pm]]
puts [format "run_time_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
if {!$full} { puts stderr "osc: partial band set (OSC_BANDS): not a sign-off run"; exit 3 }
exit 0
