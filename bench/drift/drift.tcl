# Jarlo drift bench `drift` (a command bench of the sign-off tool; the specification's stretch row drift).
# At the tool's corner (its models, supply and resistor and capacitor spread), with the loop frozen:
#  1. band search at V_M at 25 C, as the whole-loop bench runs it (ring::band_search, from BAND_RST of
#     rtl/jarlo_pkg.sv), for N = 16;
#  2. the lock point at 25 C: the control voltage where f = 16 x 250 MHz, by secant steps from V_M until f
#     is within 0.01 % of the target (inside the control window VC_LO..VC_HI, or the bench fails);
#  3. band and control voltage frozen there, f at -40 and 125 C; f at 25 C is the lock point's own run.
# drift_pct = 100 (max - min) / f(25 C) over the three temperatures (the specification's drift.drift_pct).
# Every point is a ring point of bench/osc/ring.tcl (jarlo_ring, one INVx4_ASAP7_75t_R on each phase,
# trap at the oscillator bench's step cap, 20 periods after 20 of settling, measured in ngspice). Each deck
# sets its temperature with its own .temp after the tool's header; the bench prints the temperature that
# each run really had (a probe resistor with tc1 in the deck, and ngspice's own "Doing analysis at TEMP"
# line, which must agree with the asked temperature within 0.01 C, or the run fails).
# Run from the repository root: tclsh bench/drift/drift.tcl
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (set by the tool); JOBS (default 2).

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
set pkg [jarlo::read_pkg [file join $root rtl jarlo_pkg.sv]]

set f [open $hdr]; set htext [read $f]; close $f
if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $htext -> vdd]} { puts stderr "drift: no .param vdd in $hdr"; exit 1 }
set N 16
set fref 250e6
set target [expr {$N * $fref}]
set vlo 0.20
set vhi [expr {$vdd - 0.20}]
set vm  [expr {0.5*$vdd}]
set tol 1e-4         ;# the lock point: |f - target| <= 0.01 % of the target
ring::init $hdr $nl $root $dir $vdd $jobs

# f (Hz) of a code at vc, 25 C; every run is kept under its own name
set fest0 $target
proc f25 {band vc} {
    global fest0
    set name [format "d25_b%02d_v%.5f" $band $vc]
    if {[dict exists $::ring::results $name]} { return [dict get $::ring::results $name f] }
    set p [ring::run1 [ring::point $name $band $vc -temp 25 -fest $fest0 -margin 0.85]]
    return [dict get $p f]
}
proc f25vm {band} { global vm; return [f25 $band $vm] }

# 1. band search at V_M, 25 C
if {[catch {ring::band_search f25vm $target [dict get $pkg BAND_RST]} r]} { puts stderr "drift: $r"; exit 1 }
lassign $r band cal_fail
if {$cal_fail} { puts stderr "drift: band search failed (band $band): 16 x 250 MHz is outside the bands at V_M"; exit 1 }

# 2. the lock point at 25 C: secant steps on vc
set v0 $vm; set f0 [f25 $band $vm]
set fest0 $f0
set v1 [expr {$vm + ($f0 < $target ? 0.03 : -0.03)}]
set f1 [f25 $band $v1]
set steps 0
while {abs($f1 - $target) > $tol * $target} {
    if {[incr steps] > 8} { puts stderr "drift: the lock point did not converge in 8 secant steps"; exit 1 }
    if {$f1 == $f0} { puts stderr "drift: f does not move with vc in band $band"; exit 1 }
    set v2 [expr {$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
    if {$v2 < $vlo || $v2 > $vhi} {
        puts stderr [format "drift: the lock point (%.4f V) is outside the control window %.2f..%.3f V" $v2 $vlo $vhi]; exit 1
    }
    set v0 $v1; set f0 $f1
    set v1 $v2; set f1 [f25 $band $v1]
}
set vl $v1
set f_25 $f1
set p25 [dict get $ring::results [format "d25_b%02d_v%.5f" $band $vl]]

# 3. frozen: -40 and 125 C
set pts {}
foreach t {-40 125} {
    lappend pts [ring::point [format "dT%s_b%02d" [string map {- m} $t] $band] $band $vl -temp $t -fest $f_25 -margin 0.85]
}
set ring::failures {}
set r [ring::run $pts]
if {[llength $ring::failures]} { foreach m $ring::failures { puts stderr "drift: $m" }; exit 1 }
set f_m40 [dict get $r [format "dTm40_b%02d" $band] f]
set f_125 [dict get $r [format "dT125_b%02d" $band] f]

puts "band = $band"
puts [format "vc_lock_v = %.5f" $vl]
puts [format "f_m40_ghz = %.5f" [expr {$f_m40/1e9}]]
puts [format "f_25_ghz = %.5f" [expr {$f_25/1e9}]]
puts [format "f_125_ghz = %.5f" [expr {$f_125/1e9}]]
puts [format "temp_m40_c = %.3f" [dict get $r [format "dTm40_b%02d" $band] temp_c]]
puts [format "temp_25_c = %.3f" [dict get $p25 temp_c]]
puts [format "temp_125_c = %.3f" [dict get $r [format "dT125_b%02d" $band] temp_c]]
puts [format "cold_pct = %.3f" [expr {100.0*($f_m40 - $f_25)/$f_25}]]
puts [format "hot_pct = %.3f" [expr {100.0*($f_125 - $f_25)/$f_25}]]
puts [format "drift_pct = %.3f" [ring::spread_pct [list $f_m40 $f_25 $f_125] $f_25]]
puts "ngspice_runs = [dict get $ring::stats runs]"
puts [format "ngspice_tran_cpu_s = %.1f" [dict get $ring::stats tran_cpu_s]]
puts [format "run_time_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
exit 0
