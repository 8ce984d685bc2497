#!/usr/bin/env tclsh
# Whole-loop bench `loop` of Jarlo (a command bench of the sign-off tool).
#
# At the tool's corner it does what calibration does, then runs the whole transistor loop:
#  1. band search at V_M with short ring-only runs: binary search on the 6-bit band code, keeping the
#     nearest measured code on each side of N*f_ref and choosing the nearer (band 0 measured too when
#     band 1 is still too fast);
#  2. gain at V_A and V_B for that band, and the pump trim the logic computes from it
#     (trim = round(TRIM_K * N / dC), constants from rtl/jarlo_pkg.sv);
#  3. the calibration counter alone at the corner, idle as it is in lock (cleared, clocked by the ring's
#     0- and 90-degree phases): its supply power and the charge its clock pins draw. The whole-loop deck
#     leaves the idle counter out (architecture, "After the first whole loop": an idle block costs as much
#     simulation time as a busy one) and keeps its clock pins as load: a capacitor on each of its taps t0 and t90
#     holding the charge measured here; its idle power is added to the loop's;
#  4. the lock part of the core (jarlo_loopcore in spice/jarlo_core.sp) through the tool's header and
#     netlist, the specification's reference (250 MHz, 0..VDD, 20 ps edges, 200 ohm) and one
#     INVx4_ASAP7_75t_R on each phase, started from the calibrated state: filter precharged to V_M by the
#     tap, then on one reference edge the tap opens, cp_en rises and the detector and divider leave reset.
#     The reference edges move 20 ps later from the first reference edge at or after JARLO_STEP_NS;
#  5. lock_phase_ps (largest |t_div - t_ref| over the last 50 reference cycles of the run, which lasts
#     1 us from release), power_mw (mean supply power of the core over the last 200 ns, plus the idle
#     counter), the step response y(k), k = 0..99 (the divider edge's displacement over the step,
#     normalised to the step), the largest offset over the 25 cycles before the step, and diagnostics,
#     printed as `name = value`.
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER (set by the tool);
# JARLO_N (divide ratio, default 16), JARLO_TSIM_NS (run after release, default 1000: the specification's "at least 1 us"),
# JARLO_STEP_NS (time of the reference step in the run, default 500; 0 for none).
# Exits non-zero when a simulation or a measurement fails.

set root [pwd]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($v)]} { puts stderr "loop: $v is not set"; exit 2 }
}
set hdr  $env(SIGNOFF_HEADER)
set nl   $env(SIGNOFF_NETLIST)
set dir  $env(SIGNOFF_DIR)
set vdd  $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set N    [expr {[info exists env(JARLO_N)] ? $env(JARLO_N) : 16}]
set tsim_ns [expr {[info exists env(JARLO_TSIM_NS)] ? $env(JARLO_TSIM_NS) : 1000}]
set step_ns [expr {[info exists env(JARLO_STEP_NS)] ? $env(JARLO_STEP_NS) : 500}]
file mkdir $dir
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

source [file join $root bench lib jarlo.tcl]
set pkg [jarlo::read_pkg [file join $root rtl jarlo_pkg.sv]]

set fref 250e6
set tref [expr {1.0/$fref}]
if {$N < 14 || $N > 18} { puts stderr "loop: N = $N is outside 14-18"; exit 2 }
lassign [jarlo::ps_of_n $N] P S
set ftarget [expr {$N*$fref}]
set vm [expr {0.5*$vdd}]
set va [expr {0.35*$vdd}]
set vb [expr {0.65*$vdd}]
jarlo::write_spiceinit $dir

# ---- 1. band search at V_M -------------------------------------------------------------------------------
set f_of [dict create]
proc freq_at {band vc} {
    upvar #0 f_of f_of dir dir hdr hdr nl nl root root vdd vdd python python
    set key "$band,$vc"
    if {![dict exists $f_of $key]} {
        dict set f_of $key [jarlo::ring_freq $dir $hdr $nl $root $vdd $band $vc $python]
    }
    return [dict get $f_of $key]
}
set lo 0; set hi 63
set below -1; set above -1
for {set step 0} {$step < 6} {incr step} {
    set code [expr {($lo + $hi + 1)/2}]
    if {$step == 0} { set code [dict get $pkg BAND_RST] }
    set f [freq_at $code $vm]
    if {$f > $ftarget} {
        if {$above < 0 || $code < $above} { set above $code }
        set hi [expr {$code - 1}]
    } else {
        if {$below < 0 || $code > $below} { set below $code }
        set lo [expr {$code + 1}]
    }
    if {$lo > $hi} break
}
# every measured code too fast: band 0 decides (it is measured, not assumed)
if {$below < 0 && $above == 1} {
    set f [freq_at 0 $vm]
    if {$f > $ftarget} { set above 0 } else { set below 0 }
}
if {$below < 0 && $above < 0} { puts stderr "loop: band search measured nothing"; exit 1 }
if {$below < 0} {
    set band $above; set cal_fail [expr {$above == 0}]
} elseif {$above < 0} {
    set band $below; set cal_fail [expr {$below == 63}]
} else {
    set band [expr {abs([freq_at $above $vm] - $ftarget) < abs($ftarget - [freq_at $below $vm]) ? $above : $below}]
    set cal_fail 0
}
set f_band [freq_at $band $vm]

# ---- 2. gain at V_A and V_B, and the trim the logic computes ------------------------------------------------
set fa [freq_at $band $va]
set fb [freq_at $band $vb]
set mg [dict get $pkg M_G]
set dC [expr {($fb - $fa)*$mg*$tref}]
if {$dC <= 0} { puts stderr "loop: gain count dC = $dC is not positive"; exit 1 }
set trim [expr {int(round([dict get $pkg TRIM_K_X16]*$N/(16.0*$dC)))}]
set trim [expr {max([dict get $pkg TRIM_MIN], min([dict get $pkg TRIM_MAX], $trim))}]
set kvco [expr {($fb - $fa)/($vb - $va)}]

# ---- 3. the idle calibration counter: its power and its clock pins' load -----------------------------------
# Clocked at N*f_ref by ideal 20 ps edges, 0 and 90 degrees, cleared (clr high) and not counting (en low):
# the state it holds through lock. q_ck and q_ck90: charge each clock pin draws on a rising edge, mean of
# the four edges after 2 ns; p_cnt: mean power from its supply over the same 4 cycles.
set tck [expr {1.0/$ftarget}]
set c_t0 [expr {2e-9}]
set cdeck [file join $dir cnt_idle.sp]
set f [open $cdeck w]
puts $f "* Jarlo calibration counter, idle (cleared), at corner $corner: power and clock-pin charge"
puts $f "* Generated by bench/loop/loop.tcl; do not edit."
puts $f ".include $hdr"
puts $f ".include $nl"
puts $f "Vddc vddc 0 {vdd}"
puts $f "Vck ck 0 PULSE(0 {vdd} 0.5n 20p 20p [format %.4e [expr {0.5*$tck - 20e-12}]] [format %.6e $tck])"
puts $f "Vck90 ck90 0 PULSE(0 {vdd} [format %.4e [expr {0.5e-9 + 0.25*$tck}]] 20p 20p [format %.4e [expr {0.5*$tck - 20e-12}]] [format %.6e $tck])"
puts $f "Vclr clr 0 {vdd}"
puts $f "Ven en 0 0"
puts $f "Xcnt vddc 0 ck90 ck en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qs0 qs1 qe0 qe1 jarlo_calcnt"
puts $f ".options method=trap rshunt=1e9"
puts $f ".tran 1p [format %.4e [expr {$c_t0 + 4*$tck + 0.6e-9}]] 0 2p"
puts $f ".control"
puts $f "run"
# rising edges of ck start at 0.5 ns + k*tck; the first at or after c_t0 and the next three
set k0 [expr {int(ceil(($c_t0 - 0.5e-9)/$tck))}]
set ws {}
for {set k $k0} {$k < $k0 + 4} {incr k} {
    set r [expr {0.5e-9 + $k*$tck - 5e-12}]
    puts $f "meas tran qck$k integ i(vck) from=[format %.6e $r] to=[format %.6e [expr {$r + 0.5*$tck}]]"
    set r90 [expr {$r + 0.25*$tck}]
    puts $f "meas tran qckn$k integ i(vck90) from=[format %.6e $r90] to=[format %.6e [expr {$r90 + 0.5*$tck}]]"
}
set p0 [expr {0.5e-9 + $k0*$tck - 5e-12}]
puts $f "meas tran icnt avg i(vddc) from=[format %.6e $p0] to=[format %.6e [expr {$p0 + 4*$tck}]]"
puts $f ".endc"
puts $f ".end"
close $f
set clog [jarlo::ngspice $dir $cdeck]
set q_ck 0.0; set q_ck90 0.0
for {set k $k0} {$k < $k0 + 4} {incr k} {
    set q_ck   [expr {$q_ck   - [jarlo::log_value $clog "qck$k"]/4.0}]
    set q_ck90 [expr {$q_ck90 - [jarlo::log_value $clog "qckn$k"]/4.0}]
}
set p_cnt [expr {-[jarlo::log_value $clog icnt]*$vdd}]
set c_ck   [expr {$q_ck/$vdd}]
set c_ck90 [expr {$q_ck90/$vdd}]
foreach {name v} [list c_ck $c_ck c_ck90 $c_ck90 p_cnt $p_cnt] {
    if {!($v > 0)} { puts stderr "loop: idle counter: $name = $v is not positive"; exit 1 }
}

# ---- 4. the whole loop --------------------------------------------------------------------------------------
# Release 50 ps after a reference rising edge (the logic's clock-to-output), after 16 reference cycles
# (64 ns) of precharge with the reference running: the detector's reset delay and `late` ramp take their
# bias from a switched capacitor on the reference, which settles in about 60 ns (in the product it has the
# logic's bias wait, precharge, band search and gain windows, over 100 reference cycles).
set tdel 1e-9
set tr 20e-12
set t_rel [expr {$tdel + 16*$tref + 0.5*$tr + 50e-12}]
set t_stop [expr {$t_rel + $tsim_ns*1e-9}]
# the reference: rising edges at tdel + k*tref, 20 ps ramps, 50 % duty; from the first rising edge at or
# after step_ns on, every edge comes 20 ps later (the phase step of loop.step_error_pct)
set dstep 20e-12
set t_step [expr {$step_ns > 0 ? $tdel + ceil(($step_ns*1e-9 - $tdel)/$tref)*$tref : 1.0}]
set pts [list 0 0]
for {set k 0} {$tdel + $k*$tref < $t_stop} {incr k} {
    foreach {t0 v0 v1} [list [expr {$tdel + $k*$tref}] 0 {{vdd}} [expr {$tdel + ($k + 0.5)*$tref}] {{vdd}} 0] {
        if {$t0 >= $t_step - 1e-15} { set t0 [expr {$t0 + $dstep}] }
        lappend pts [format %.6e $t0] $v0 [format %.6e [expr {$t0 + $tr}]] $v1
    }
}
set pwl {}
foreach {t v} $pts { append pwl "\n+ $t $v" }

set deck [file join $dir loop.sp]
set wr   [file join $dir loop.dat]
set f [open $deck w]
puts $f "* Jarlo whole loop at corner $corner, N = $N (P = $P, S = $S), band $band, trim $trim"
puts $f "* Generated by bench/loop/loop.tcl; do not edit."
puts $f ".include $hdr"
puts $f ".include $nl"
foreach s {jarlo_ring.sp jarlo_div.sp jarlo_core.sp} { puts $f ".include [file join $root spice $s]" }
puts $f [jarlo::supplies]
puts $f "* reference: 250 MHz square wave, 0..VDD, 20 ps edges, through 200 ohm; edges 20 ps later from [format %.4e $t_step] s"
puts $f "Vrefs refs 0 PWL($pwl\n+ )"
puts $f "Rrefs refs ref 200"
puts $f [jarlo::bus band $band 6]
puts $f [jarlo::bus trim $trim [dict get $pkg TRIM_BITS]]
puts $f [jarlo::bus p $P 3]
puts $f [jarlo::bus s $S 2]
set r0 [format %.4e $t_rel]; set r1 [format %.4e [expr {$t_rel + 20e-12}]]
puts $f "* calibrated state: tap at V_M (sel = 2) until release; then tap open, pump on, detector and divider run"
puts $f "Vsel0 sel0 0 0"
puts $f "Vsel1 sel1 0 PWL(0 {vdd} $r0 {vdd} $r1 0)"
puts $f "Vcpen cp_en 0 PWL(0 0 $r0 0 $r1 {vdd})"
puts $f "Vpfdrst pfd_rst 0 PWL(0 {vdd} $r0 {vdd} $r1 0)"
puts $f "Vdivrst div_rst 0 PWL(0 {vdd} $r0 {vdd} $r1 0)"
puts $f "Xcore vdd vss ref band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 trim6"
puts $f "+ p0 p1 p2 s0 s1 sel0 sel1 cp_en pfd_rst div_rst ck0 ck90 ck180 ck270 fdiv late vctrl t0 t90 jarlo_loopcore"
puts $f "* the idle calibration counter's clock pins (charge measured on the counter alone at this corner)"
puts $f "Ccnt_ck t0 vss [format %.4e $c_ck]"
puts $f "Ccnt_ck90 t90 vss [format %.4e $c_ck90]"
puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
# The tap (sel = 2) holds vcp and vc2 at V_M in the operating point: no .ic on the filter, which would fight it.
puts $f ".ic [jarlo::ring_kick xcore.xring $vdd]"
# rshunt: the TSPC nodes of the divider float at DC and the kit's OSDI BSIM-CMG adds no gmin of its own,
# so the operating point is singular without a shunt; 1 Gohm takes 0.35 nA from a node at V_M
# (0.03 ps of static phase offset against the pump's current).
puts $f ".options method=trap rshunt=1e9"
puts $f ".save v(ref) v(fdiv) v(vctrl) i(vdd)"
puts $f ".tran 2p [format %.4e $t_stop] 0 5p"
puts $f ".control"
puts $f "run"
puts $f "rusage all"
puts $f "listing e > loop.listing"
puts $f "set numdgt=15"
puts $f "wrdata $wr v(ref) v(fdiv) v(vctrl) i(vdd)"
puts $f ".endc"
puts $f ".end"
close $f

set t0 [clock milliseconds]
set log [jarlo::ngspice $dir $deck]
set wall [expr {([clock milliseconds] - $t0)/1000.0}]
set cpu $jarlo::last_cpu_s

# ---- 5. figures ---------------------------------------------------------------------------------------------
set lvl [expr {0.5*$vdd}]
set names ref,fdiv,vctrl,ivdd
set lp [jarlo::measure $python lockphase $wr --ref ref --div fdiv --level $lvl --last 50 --names $names]
set pw_core [jarlo::measure $python power $wr --col ivdd --vdd $vdd --from [expr {$t_stop - 200e-9}] --to $t_stop --names $names]
set pw [expr {$pw_core + $p_cnt*1e3}]
# diagnostics of the run (lock time, control voltage in lock, the cycles before the step) from the same file
set step_arg [expr {$step_ns > 0 ? [list --step-at $t_step] : {}}]
if {[catch {exec $python [file join $root bench loop loop_post.py] $wr --vdd $vdd --release $t_rel --stop $t_stop \
        {*}$step_arg --png [file join $dir lock.png] --title "Jarlo whole loop, $corner, N = $N, band $band, trim $trim"} post]} {
    puts stderr "loop: loop_post.py failed: $post"; exit 1
}
puts "lock_phase_ps = $lp"
puts "power_mw = [format %.4f $pw]"
puts "power_core_mw = $pw_core"
puts "power_cnt_idle_mw = [format %.5f [expr {$p_cnt*1e3}]]"
puts "cnt_clock_load_ff = [format %.3f [expr {$c_ck*1e15}]]"
puts "cnt_clock90_load_ff = [format %.3f [expr {$c_ck90*1e15}]]"
puts $post
if {$step_ns > 0} {
    # y(k), k = 0..99, normalised to the step (it settles to 1)
    if {[catch {exec $python [file join $root bench measure.py] step $wr --ref ref --div fdiv --level $lvl \
            --tstep $t_step --n 100 --step $dstep --names $names} ys]} {
        puts stderr "loop: step response failed: $ys"; exit 1
    }
    set k 0
    set yf [open [file join $dir step_y.txt] w]
    foreach y [split [string trim $ys] \n] {
        if {![string is double -strict $y]} { puts stderr "loop: step response printed '$y'"; exit 1 }
        puts $yf $y
        puts [format "step_y%02d = %.5f" $k $y]
        incr k
    }
    close $yf
    if {$k != 100} { puts stderr "loop: step response has $k values, not 100"; exit 1 }
}
set steps [jarlo::log_value $log {Transient timepoints}]
set devs  [jarlo::count_devices [file join $dir loop.listing]]
puts "band = $band"
puts "cal_fail = $cal_fail"
puts "f_band_vm_ghz = [format %.4f [expr {$f_band/1e9}]]"
puts "kvco_ghz_per_v = [format %.4f [expr {$kvco/1e9}]]"
puts "trim = $trim"
puts "step_at_ns = [format %.3f [expr {$t_step*1e9}]]"
puts "run_wall_s = [format %.1f $wall]"
puts "wall_s_per_sim_ns = [format %.3f [expr {$wall/($t_stop*1e9)}]]"
puts "run_cpu_s = [format %.1f $cpu]"
puts "cpu_s_per_sim_ns = [format %.3f [expr {$cpu/($t_stop*1e9)}]]"
puts "newton_iterations = [jarlo::log_value $log {Transient iterations}]"
puts "timepoints = $steps"
puts "transistors = $devs"
