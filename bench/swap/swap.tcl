#!/usr/bin/env tclsh
# Block-by-block swap of Jarlo: the behavioural loop (bench/behavioural/) with its blocks replaced,
# cumulatively, by their transistors, to show that the loop still locks at N = 16, tt, after each swap.
#
#   stage 1 pfd : jarlo_pfd (up, dn drive the behavioural pump; rst released on the reference edge)
#   stage 2 cp  : + jarlo_cp (trim code for I_cp = trim*I_u, I_u = 2.44 uA at tt; en driven like cp_en)
#   stage 3 lpf : + jarlo_lpf and jarlo_caltap (sel = 2 precharges to V_M until release, then sel = 0,
#                 100 ps sel edges); stages 1-2 hold the filter with an ideal 100 ohm tap instead
#   stage 4 div : + jarlo_div (P = 4, S = 0), clocked by the behavioural oscillator's 0-degree phase made
#                 full-swing with ~15 ps edges; rst = div_rst
#   (stage 5, the transistor ring, is the whole-loop bench bench/loop/loop.tcl.)
# The oscillator is behavioural in every stage: Kvco 0.64 GHz/V and f(V_M) = 4 GHz * (1 + offset), offset
# +0.5 % by default (the transistor ring's band 21 at tt: 4.017 GHz at V_M, 0.64 GHz/V secant).
# Start: the calibrated state (filter at V_M by the tap); release 50 ps after a reference edge; 1.2 us run.
# Prints `name = value`: lock_phase_ps (largest |t_div - t_ref| over the last 50 reference cycles),
# lock_time_ns, vctrl_final_v and diagnostics (swap_post.py, which imports bench/measure.py).
#
# Run from the repository root:  tclsh bench/swap/swap.tcl STAGE [--tmax S] [--tsim_ns NS] [--trim CODE]
#                                                              [--offset PCT] [--kvco HZ_PER_V] [--cg_ref F]
#   STAGE: pfd | cp | lpf | div (or 1-4). Defaults: tmax 5e-12 in stages 1-3 and 2e-12 in stage 4 (largest
#   step; every divider edge is analog and interpolated: stages 1-3 use a behavioural divider that is a
#   smooth function of theta; stage 4 collapsed at 5 ps, see below),
#   tsim_ns 1200, trim 57 (139.1 uA), offset 0.5, kvco 0.64e9, cg_ref (extra bench load on ref) none.
#   Stage 4 costs ~3.5 s of CPU a simulated ns at 2 ps (214 transistors): 1.2 us is ~70 min, beyond the
#   15-minute run cap; it was run with --tsim_ns 230 (see notes/swap.md).
# Environment: SIGNOFF_DIR run folder (default /tmp/jarlo_swap/STAGE), PYTHON (default python3),
# PDK_ROOT (default /opt/pdk). Corner tt: 7nm_TT.pm, 25 C, vdd 0.7, rscale = cscale = wire = 1.
# Exits non-zero when the run or a measurement fails.

set root [pwd]
if {![file exists [file join $root bench swap swap.sp.tpl]]} {
    puts stderr "swap: run from the repository root"; exit 2
}
source [file join $root bench lib jarlo.tcl]
set here [file join $root bench swap]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# ---- stage and options ----------------------------------------------------------------------------------
set stages {pfd cp lpf div}
set stage [lindex $argv 0]
if {[string is integer -strict $stage] && $stage >= 1 && $stage <= 4} { set stage [lindex $stages $stage-1] }
if {$stage in {tap lpf+tap}} { set stage lpf }
set k [lsearch -exact $stages $stage]
if {$k < 0} { puts stderr "swap: usage: swap.tcl pfd|cp|lpf|div \[--tmax S\] \[--tsim_ns NS\] ..."; exit 2 }
set level [expr {$k + 1}]
set opt [dict create tmax {} tsim_ns 1200 trim 57 offset 0.5 kvco 0.64e9 cg_ref {}]
foreach {key v} [lrange $argv 1 end] {
    set key [string trimleft $key -]
    if {![dict exists $opt $key]} { puts stderr "swap: unknown option --$key"; exit 2 }
    dict set opt $key $v
}
dict with opt {}
# Stage 4 at a 5 ps cap collapsed ("timestep too small ... trouble with node ref") where a divider edge
# leads a reference edge by 20-60 ps, at 36.9 ns and, with a 0.5 fF load on ref (--cg_ref 0.5e-15), at
# 173 ns; at 2 ps it ran through. So stage 4 defaults to 2 ps; cg_ref (default none) is kept for that test.
if {$tmax eq {}} { set tmax [expr {$stage eq "div" ? 2e-12 : 5e-12}] }
if {$cg_ref eq {}} { set cg_ref 0 }
if {$tmax ne {} && $tmax > 5e-12} { puts stderr "swap: tmax $tmax is above 5 ps (transistors switch in every stage)"; exit 2 }
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "/tmp/jarlo_swap/$stage"}]
file mkdir $dir

# ---- corner tt and loop numbers -----------------------------------------------------------------------------
set vdd 0.7
set vm [expr {0.5*$vdd}]
set n 16
lassign [jarlo::ps_of_n $n] P S
set i_u 2.44e-6                                  ;# jarlo_cp unit current at tt (bench/cp/cp_block.tcl)
set icp [expr {$trim*$i_u}]
set fref 250e6
set tref [expr {1.0/$fref}]
set ftarget [expr {$n*$fref}]
set fvm [expr {$ftarget*(1 + $offset/100.0)}]
set td_a 1e-9
# release 50 ps after the 50 % point of a reference rising edge (the logic's clock-to-output)
set t_rel [expr {$td_a + 4*$tref + 10e-12 + 50e-12}]
set t_stop [expr {$t_rel + $tsim_ns*1e-9}]
# the oscillator's phase (cycles) at release: the filter sits at V_M until then, so f = f(V_M)
set theta0 [expr {$fvm*$t_rel}]
set tag "swap_$stage"
set deck [file join $dir $tag.sp]
set wr [file join $dir $tag.dat]
set listing [file join $dir $tag.listing]
set nl [file join $root build xschem]

# ---- the blocks of this stage ---------------------------------------------------------------------------------
set inc [list [file join $nl jarlo_pfd.spice]]
set pfd [expr {$cg_ref > 0 ? "* bench load on ref (see cg_ref)\nCg_ref ref 0 [format %.3g $cg_ref]\n" : ""}]
append pfd [join {
    "Xpfd vdd vss ref fdiv pfd_rst up upb dn dnb late jarlo_pfd"
    "* wire load of the detector's outputs (as in jarlo_core)"
    "Cw_up up vss {0.15f*wire}"
    "Cw_upb upb vss {0.15f*wire}"
    "Cw_dn dn vss {0.15f*wire}"
    "Cw_dnb dnb vss {0.15f*wire}"
    "Cw_late late vss {0.15f*wire}"} \n]

if {$level < 2} {
    set pump [join {
        "* behavioural: icp up and down in proportion to the detector's outputs, enabled by cp_en"
        "Bcp 0 vcp I = {icp}*v(cp_en)/{vdd}*(v(up) - v(dn))/{vdd}"} \n]
} else {
    lappend inc [file join $nl jarlo_cp.spice]
    set pump "* jarlo_cp at trim $trim (I_cp = [format %.1f [expr {$icp*1e6}]] uA nominal)\n"
    append pump [jarlo::bus trim $trim 7] \n
    append pump "Xcp vdd vss up upb dn dnb cp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp"
}

if {$level < 3} {
    set filter [join {
        "* behavioural: the architecture's third-order filter, and an ideal 100 ohm tap to V_M while sel1 is high"
        "R2 vcp vc2 {10k*rscale}"
        "C2 vc2 vss {17p*cscale}"
        "C1 vcp vss {0.22p*cscale}"
        "R3 vcp vctrl {7k*rscale}"
        "C3 vctrl vss {0.11p*cscale}"
        "Btap_cp 0 vcp I = v(sel1)/{vdd}*({vm} - v(vcp))/100"
        "Btap_c2 0 vc2 I = v(sel1)/{vdd}*({vm} - v(vc2))/100"} \n]
} else {
    lappend inc [file join $nl jarlo_lpf.spice] [file join $nl jarlo_caltap.spice]
    set filter [join {
        "Xlpf vcp vc2 vctrl vss jarlo_lpf"
        "Xtap vdd vss vcp vc2 sel0 sel1 jarlo_caltap"} \n]
}
append filter \n [join {
    "Cw_vcp vcp vss {0.15f*wire}"
    "Cw_vc2 vc2 vss {0.15f*wire}"
    "Cw_vctrl vctrl vss {0.15f*wire}"} \n]

if {$level < 4} {
    # no phase outputs needed: the behavioural divider is a function of theta itself
    set phases "* (stages 1-3: the divider reads theta directly; no phase outputs are needed)"
    set divider [string map [list @N@ $n @THETA0@ [format %.9e $theta0]] [join {
        "* behavioural /N: rising edge each time theta - theta0 crosses a multiple of N, i.e. every N-th"
        "* oscillator cycle, interpolated (no events); 20 ps edges (10-90 %: 2*1.1/(70*2*pi*f_ref)), 50 % duty;"
        "* theta0 = theta at release, so the first edge comes N cycles after release (the detector is held in"
        "* reset before it)"
        "Bdiv fdiv 0 V = {vdd/2}*(1 + tanh(70*sin(6.283185307179586*(v(theta) - @THETA0@)/@N@)))"} \n]]
} else {
    lappend inc [file join $nl jarlo_presc.spice] [file join $nl jarlo_divcnt.spice] [file join $root spice jarlo_div.sp]
    set phases [join {
        "* 0 degrees as the divider's clock: full swing 0..VDD, ~15 ps edges (10-90 %)"
        "Bck ck 0 V = {vdd/2}*(1 + tanh(6*sin(6.283185307179586*v(theta))))"
        "Cw_ck ck vss {0.15f*wire}"} \n]
    set divider "* jarlo_div at N = $n: P = $P, S = $S\n"
    append divider [jarlo::bus p $P 3] \n [jarlo::bus s $S 2] \n
    append divider "Xdiv vdd vss ck div_rst p0 p1 p2 s0 s1 fdiv jarlo_div\nCw_fdiv fdiv vss {0.15f*wire}"
}
foreach f $inc { if {![file exists $f]} { puts stderr "swap: $f is missing (run `make netlist`)"; exit 1 } }
set includes [join [lmap f $inc {string cat ".include " $f}] \n]

# ---- the deck -----------------------------------------------------------------------------------------------
set title "N = $n, Kvco = [expr {$kvco/1e9}] GHz/V, f(V_M) $offset % off [expr {$ftarget/1e9}] GHz, trim $trim (tt), step <= [format %.3g [expr {$tmax*1e12}]] ps"
set map [list \
    @STAGE@ "$level ($stage)" @TITLE@ $title \
    @MODELS@ [file join $pdk asap7 models ngspice 7nm_TT.pm] \
    @TEMP@ 25 @VDD@ $vdd @RSCALE@ 1.0 @CSCALE@ 1.0 @WIRE@ 1.0 @INCLUDES@ $includes \
    @ICP@ [format %.6e $icp] @KVCO@ [format %.6e $kvco] @FVM@ [format %.9e $fvm] \
    @TD_A@ [format %.6e $td_a] @THIGH@ [format %.6e [expr {0.5*$tref - 20e-12}]] @TREF@ [format %.6e $tref] \
    @TREL0@ [format %.6e $t_rel] @TREL1@ [format %.6e [expr {$t_rel + 20e-12}]] \
    @TRELS@ [format %.6e [expr {$t_rel + 100e-12}]] \
    @PFD@ $pfd @PUMP@ $pump @FILTER@ $filter @PHASES@ $phases @DIVIDER@ $divider \
    @TSTEP@ [format %.3e [expr {min($tmax, 1e-12)}]] @TSTOP@ [format %.6e $t_stop] @TMAX@ [format %.3e $tmax] \
    @LISTING@ [file tail $listing] @WR@ [file tail $wr]]
set f [open [file join $here swap.sp.tpl]]; set tpl [read $f]; close $f
set text [string map $map $tpl]
if {[regexp {@[A-Z0-9_]+@} $text left]} { puts stderr "swap: template field $left unfilled"; exit 1 }
set f [open $deck w]; puts -nonewline $f $text; close $f
jarlo::write_spiceinit $dir

# ---- run ------------------------------------------------------------------------------------------------------
set t0 [clock milliseconds]
if {[catch {jarlo::ngspice $dir $deck} log]} { puts stderr "swap: $log"; exit 1 }
set wall [expr {([clock milliseconds] - $t0)/1000.0}]

# ---- figures --------------------------------------------------------------------------------------------------
if {[catch {exec $python [file join $here swap_post.py] $wr --vdd $vdd --release $t_rel \
        --kvco $kvco --f-vm $fvm --n $n --lock-csv [file join $dir ${tag}_lock.csv]} post]} {
    puts stderr "swap: measurement failed: $post"; exit 1
}
puts "stage = $level ($stage)"
puts "deck = $deck"
puts $post
puts "lock_csv = [file join $dir ${tag}_lock.csv]"
puts "trim = $trim"
puts "icp_nominal_ua = [format %.1f [expr {$icp*1e6}]]"
puts "f_vm_ghz = [format %.4f [expr {$fvm/1e9}]]"
puts "tmax_ps = [format %.3g [expr {$tmax*1e12}]]"
puts "tsim_ns = $tsim_ns"
puts "cg_ref_ff = [format %.3g [expr {$cg_ref*1e15}]]"
puts "transistors = [jarlo::count_devices $listing]"
puts "timepoints = [jarlo::log_value $log {Transient timepoints}]"
puts "run_wall_s = [format %.1f $wall]"
