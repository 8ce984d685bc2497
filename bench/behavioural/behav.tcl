#!/usr/bin/env tclsh
# Behavioural loop of Jarlo: the PLL closed on ideal blocks, in plain ngspice (B-sources and XSPICE).
#
#  1. sizes the pump current from the 2*pi-correct loop gain (size_loop.py, for this Kvco and N);
#  2. fills behav.sp.tpl: tri-state PFD with a ~50 ps reset path, ideal pump, the architecture's
#     third-order filter ({value*rscale}, {value*cscale}), four-phase VCO with 64 bands
#     f(band, vc) = f0*(1 + 0.013*(band - 32)) + Kvco*(vc - V_M), /N divider; the reference is the
#     specification's (250 MHz, 0..VDD, 20 ps edges, 200 ohm);
#  3. starts from the calibrated state (filter at V_M, f(V_M) off 4 GHz by --offset percent, pump on and
#     detector and divider released on one reference edge), runs 1.2 us, then steps the reference by
#     20 ps and runs 100 more reference cycles;
#  4. prints `name = value`: lock_phase_ps (largest |t_div - t_ref| over the last 50 cycles before the
#     step), lock_time_ns, vctrl_final_v, the sizing numbers, and writes the step response y(k) to CSV.
#
# Run from the repository root:  tclsh bench/behavioural/behav.tcl [options]
#   --kvco HZ_PER_V   oscillator gain (default 0.5e9)      --n N          divide ratio 14-18 (default 16)
#   --offset PCT      f(V_M) - N*f_ref in percent (default 1.3, the worst of the +-1.5 % band search)
#   --tmax S          largest time step (default 0.25e-12: the bridges quantise edges to a step)    --tag NAME     run name (default from the above)
# Environment: SIGNOFF_DIR run folder (default /tmp/jarlo_behav), PYTHON (default python3),
# JARLO_KEEP_RAW (keep the ~200 MB binary raw file after measuring).
# Corner: tt (VDD 0.7 V, 25 C, rscale = cscale = wire = 1). Exits non-zero when a run or a measure fails.

set root [pwd]
if {![file exists [file join $root bench behavioural behav.sp.tpl]]} {
    puts stderr "behav: run from the repository root"; exit 2
}
source [file join $root bench lib jarlo.tcl]
set here [file join $root bench behavioural]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "/tmp/jarlo_behav"}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
file mkdir $dir

# ---- options ----------------------------------------------------------------------------------------------
set opt [dict create kvco 0.5e9 n 16 offset 1.3 tmax 0.25e-12 tag {}]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $opt $k]} { puts stderr "behav: unknown option --$k"; exit 2 }
    dict set opt $k $v
}
dict with opt {}
if {$n < 14 || $n > 18} { puts stderr "behav: N = $n is outside 14-18"; exit 2 }
if {$tag eq {}} {
    set tag [format "n%d_k%03d_o%s%02d" $n [expr {int(round($kvco/1e7))}] \
        [expr {$offset < 0 ? "m" : "p"}] [expr {int(round(abs($offset)*10))}]]
}

# ---- corner tt ----------------------------------------------------------------------------------------------
set vdd 0.7
set vm [expr {0.5*$vdd}]

# ---- 1. loop sizing -----------------------------------------------------------------------------------------
if {[catch {exec $python [file join $here size_loop.py] --kvco $kvco --n $n} sizing]} {
    puts stderr "behav: size_loop.py failed: $sizing"; exit 1
}
set icp [jarlo::log_value $sizing icp_ua]
set icp [expr {$icp*1e-6}]

# ---- 2. the deck --------------------------------------------------------------------------------------------
set fref 250e6
set tref [expr {1.0/$fref}]
set ftarget [expr {$n*$fref}]
set band 32
# f0 puts the calibrated band's f(V_M) at the asked offset from N*f_ref
set f0 [expr {$ftarget*(1 + $offset/100.0)/(1 + 0.013*($band - 32))}]
set td_a 1e-9
# release 50 ps after the 50 % point of a reference rising edge (the logic's clock-to-output)
set t_rel [expr {$td_a + 4*$tref + 10e-12 + 50e-12}]
set t_lock [expr {$t_rel + 1200e-9}]
# step: the switch falls mid-way through the high phase that follows t_lock
set k_sw [expr {int(ceil(($t_lock - $td_a)/$tref))}]
set t_sw [expr {$td_a + $k_sw*$tref + 1e-9}]
set t_stop [expr {$t_sw + 101*$tref + 1e-9}]
set step 20e-12
set raw [file join $dir behav_$tag.raw]
set evt [file join $dir behav_${tag}_pfd.txt]

set map [list \
    @TITLE@ "N = $n, Kvco = [expr {$kvco/1e9}] GHz/V, f(V_M) $offset % off [expr {$ftarget/1e9}] GHz, Icp = [format %.2f [expr {$icp*1e6}]] uA (tt)" \
    @TEMP@ 25 @VDD@ $vdd @RSCALE@ 1.0 @CSCALE@ 1.0 @WIRE@ 1.0 \
    @ICP@ [format %.6e $icp] @KVCO@ [format %.6e $kvco] @F0@ [format %.9e $f0] @BAND@ $band \
    @TREF@ [format %.6e $tref] @THIGH@ [format %.6e [expr {0.5*$tref - 20e-12}]] \
    @TD_A@ [format %.6e $td_a] @TD_B@ [format %.6e [expr {$td_a + $step}]] @TSW@ [format %.6e $t_sw] \
    @TREL0@ [format %.6e $t_rel] @TREL1@ [format %.6e [expr {$t_rel + 20e-12}]] \
    @VHALF@ $vm @TRESET@ 24p @TAND@ 20p @N@ $n @NHIGH@ [expr {$n/2}] \
    @TSTEP@ [format %.3e $tmax] @TSTOP@ [format %.6e $t_stop] @TMAX@ [format %.3e $tmax] @RAW@ $raw @EVT@ $evt]
set f [open [file join $here behav.sp.tpl]]; set tpl [read $f]; close $f
set deck [file join $dir behav_$tag.sp]
set f [open $deck w]; puts -nonewline $f [string map $map $tpl]; close $f
if {[regexp {@[A-Z0-9_]+@} [string map $map $tpl] left]} { puts stderr "behav: template field $left unfilled"; exit 1 }

# own start-up file: one thread, no kit models needed
set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f

# ---- 3. run -------------------------------------------------------------------------------------------------
set t0 [clock milliseconds]
if {[catch {jarlo::ngspice $dir $deck} log]} { puts stderr "behav: $log"; exit 1 }
set wall [expr {([clock milliseconds] - $t0)/1000.0}]

# ---- 4. figures ---------------------------------------------------------------------------------------------
set csv [file join $dir behav_${tag}_step.csv]
set lcsv [file join $dir behav_${tag}_lock.csv]
if {[catch {exec $python [file join $here behav_post.py] $raw --vdd $vdd --t-rel $t_rel --t-step $t_sw \
        --evt $evt --step $step --n $n --kvco $kvco --f-vm [expr {$ftarget*(1 + $offset/100.0)}] --csv $csv --lock-csv $lcsv} post]} {
    puts stderr "behav: measurement failed: $post"; exit 1
}
# the raw file (~200 MB at 0.25 ps) is dropped once measured, unless JARLO_KEEP_RAW is set
if {![info exists env(JARLO_KEEP_RAW)]} { file delete $raw }
puts "run = $tag"
puts "deck = $deck"
puts $post
foreach name {icp_ua icp_r2_v fc_mhz pm_ct_deg bw_ct_mhz fc_sampled_mhz pm_sampled_deg bw_sampled_mhz
              f_zero_mhz f_pole_r3c3_mhz c2_over_c1_plus_c3 c3_over_c1} {
    puts "$name = [jarlo::log_value $sizing $name]"
}
puts "f_vm_offset_pct = $offset"
puts "step_csv = $csv"
puts "lock_csv = $lcsv"
puts "timepoints = [jarlo::log_value $log {Transient timepoints}]"
puts "run_wall_s = [format %.1f $wall]"
