# Jarlo drift and temperature hold

set root [pwd]
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "drift: run from the repository root"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($v)]} { puts stderr "drift: $v is not set"; exit 1 }
}
set hdr $env(SIGNOFF_HEADER)
set nl  $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set t_start [clock milliseconds]

source [file join $root bench lib jarlo.tcl]
source [file join $root bench osc ring.tcl]
source [file join $root bench drift hold.tcl]
set pkg [jarlo::read_pkg [file join $root rtl jarlo_pkg.sv]]

set f [open $hdr]; set htext [read $f]; close $f
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $htext -> vdd]} { puts stderr "drift: no .param vdd in $hdr"; exit 1 }
set N 16
set fref 250e6
set target [expr {$N * $fref}]
set vlo 0.20
set vhi [expr {$vdd - 0.20}]
set vm  [expr {0.5*$vdd}]
set tol 1e-4         ;# lock point: |f - target| <= 0.01 % of the target
set dvk 0.025        ;# span of the local Kvco (V), or a point measured dk_min to dk_max away
set dk_min 0.010
set dk_max 0.050
set temps {25 -40 125}
ring::init $hdr $nl $root $dir $vdd $jobs

# Name a ring point
# Every deck sets its own .temp after the tool's header, and ring.tcl fails a run whose probe or log
# disagrees with it. One corner thus gives all three temperatures.
proc temp_tag {t} { return [string map {- m} $t] }
proc point_name {temp band vc} { return [format "d%s_b%02d_v%.5f" [temp_tag $temp] $band $vc] }
proc new_point {temp band vc fest} { return [ring::point [point_name $temp $band $vc] $band $vc -temp $temp -fest $fest -margin 0.85] }

# Run one point unless measured already
proc freq_at {temp band vc fest} {
    set name [point_name $temp $band $vc]
    if {![dict exists $::ring::results $name]} { ring::run1 [new_point $temp $band $vc $fest] }
    return [dict get $::ring::results $name f]
}

# Run a batch of points at once
proc run_batch {specs} {
    set pts {}; set seen {}
    foreach s $specs {
        lassign $s temp band vc fest
        set name [point_name $temp $band $vc]
        if {[dict exists $::ring::results $name] || $name in $seen} continue
        lappend seen $name
        lappend pts [new_point $temp $band $vc $fest]
    }
    set ::ring::failures {}
    if {[llength $pts]} { ring::run $pts }
    if {[llength $::ring::failures]} { foreach m $::ring::failures { puts stderr "drift: $m" }; exit 1 }
}

# Calibrate at each temperature
# Band search at V_M from BAND_RST, as the whole-loop bench runs it, then the lock point by secant steps.
# A calibration that finds no band or no lock point inside the window is kept as a failure, so that the
# other figures are still printed before the bench fails.
set cal [dict create]
set broken {}
foreach tc $temps {
    set fest $target
    if {[catch {ring::band_search [list apply {{t fe b} { freq_at $t $b $::vm $fe }} $tc $fest] $target [dict get $pkg BAND_RST]} r]} {
        puts stderr "drift: band search at $tc C: $r"; exit 1
    }
    lassign $r band cal_fail
    if {$cal_fail} {
        lappend broken "calibration at $tc C: band search failed (band $band), 16 x 250 MHz is outside the bands at V_M"
        continue
    }
    set fvm [freq_at $tc $band $vm $fest]
    if {[catch {hold::lock_point [list apply {{t b fe v} { freq_at $t $b $v $fe }} $tc $band $fvm] $target $vm $vlo $vhi $tol} r]} {
        if {[string match "ring point failed*" $r]} { puts stderr "drift: $r"; exit 1 }
        lappend broken "calibration at $tc C, band $band: $r"
        continue
    }
    lassign $r vl fl
    dict set cal $tc [dict create band $band vc $vl f $fl]
}

# Freeze each calibration at the other temperatures
set pairs {}
foreach tc [dict keys $cal] {
    foreach to $temps { if {$to != $tc} { lappend pairs [list $tc $to] } }
}
set specs {}
foreach p $pairs {
    lassign $p tc to
    dict with cal $tc { lappend specs [list $to $band $vc $f] }
}
run_batch $specs

# Measure the local Kvco on the side of the move
# The second point lies towards where the loop must move the control voltage, so the slope covers the
# first part of that path. A point that a calibration or another pair measured there is reused.
proc slope_point {temp band vc down} {
    set vs {}
    dict for {name p} $::ring::results {
        if {[dict get $p temp] == $temp && [dict get $p band] == $band} { lappend vs [dict get $p vc] }
    }
    return [hold::partner $vs $vc $down $::dvk $::dk_min $::dk_max]
}
set specs {}
set slope_vc [dict create]
foreach p $pairs {
    lassign $p tc to
    dict with cal $tc {
        set ff [freq_at $to $band $vc $f]
        set vk [slope_point $to $band $vc [expr {$ff > $target}]]
        dict set slope_vc $p $vk
        lappend specs [list $to $band $vk $ff]
    }
}
run_batch $specs

# Judge each pair
set ratios [dict create]
set rows {}
foreach p $pairs {
    lassign $p tc to
    set c [dict get $cal $tc]
    set band [dict get $c band]; set vl [dict get $c vc]
    set ff [freq_at $to $band $vl [dict get $c f]]
    set vk [dict get $slope_vc $p]
    set fk [freq_at $to $band $vk $ff]
    if {[catch {
        set kv [hold::slope $vl $ff $vk $fk]
        set h [hold::pair $vl $ff $kv $target $vlo $vhi]
    } r]} {
        lappend broken "calibrated at $tc C, at $to C: $r"
        continue
    }
    set key "c[temp_tag $tc]_t[temp_tag $to]"
    dict set ratios $key [dict get $h ratio]
    lappend rows [list $key $ff $kv [expr {abs($vk - $vl)}] $h]
}

# Report the calibrations and pairs
foreach tc $temps {
    if {![dict exists $cal $tc]} continue
    set c [dict get $cal $tc]
    puts "band_c[temp_tag $tc] = [dict get $c band]"
    puts [format "vc_lock_c%s_v = %.5f" [temp_tag $tc] [dict get $c vc]]
}
foreach row $rows {
    lassign $row key ff kv dk h
    puts [format "f_%s_ghz = %.5f" $key [expr {$ff/1e9}]]
    puts [format "kvco_%s_ghz_per_v = %.4f" $key [expr {$kv/1e9}]]
    puts [format "kvco_span_%s_v = %.4f" $key $dk]
    puts [format "move_%s_v = %.4f" $key [dict get $h move]]
    puts [format "vc_need_%s_v = %.4f" $key [dict get $h need]]
    puts [format "room_%s_v = %.4f" $key [dict get $h room]]
    puts [format "hold_ratio_%s = %.3f" $key [dict get $h ratio]]
}

# Report the drift of the 25 C calibration
if {[dict exists $cal 25]} {
    dict with cal 25 {
        set f_m40 [freq_at -40 $band $vc $f]; set f_125 [freq_at 125 $band $vc $f]
        puts "band = $band"
        puts [format "vc_lock_v = %.5f" $vc]
        puts [format "f_m40_ghz = %.5f" [expr {$f_m40/1e9}]]
        puts [format "f_25_ghz = %.5f" [expr {$f/1e9}]]
        puts [format "f_125_ghz = %.5f" [expr {$f_125/1e9}]]
        foreach t {-40 25 125} {
            puts [format "temp_%s_c = %.3f" [temp_tag $t] [dict get $ring::results [point_name $t $band $vc] temp_c]]
        }
        puts [format "cold_pct = %.3f" [expr {100.0*($f_m40 - $f)/$f}]]
        puts [format "hot_pct = %.3f" [expr {100.0*($f_125 - $f)/$f}]]
        puts [format "drift_pct = %.3f" [ring::spread_pct [list $f_m40 $f $f_125] $f]]
    }
}

# Report the worst pair
# hold_ratio is printed only when all six pairs were judged, because a row without a value fails.
if {![llength $broken] && [llength $rows] == 6} {
    lassign [hold::worst $ratios] worst key
    puts [format "hold_ratio = %.3f" $worst]
    regexp {^c(m?\d+)_t(m?\d+)$} $key -> a b
    puts "hold_worst_cal_c = [string map {m -} $a]"
    puts "hold_worst_at_c = [string map {m -} $b]"
}

puts "ngspice_runs = [dict get $ring::stats runs]"
puts [format "ngspice_tran_cpu_s = %.1f" [dict get $ring::stats tran_cpu_s]]
puts [format "run_time_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
if {[llength $broken]} {
    foreach m $broken { puts stderr "drift: $m" }
    exit 1
}
exit 0
