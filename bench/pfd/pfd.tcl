#!/usr/bin/env tclsh
# Bench `pfd` of Jarlo: the phase-frequency detector jarlo_pfd at transistor level.
#
# Usage (from the repository root, after `make netlist`):
#   tclsh bench/pfd/pfd.tcl ?corner ...?        corners of tt ss ff (default: all three)
# Environment: JARLO_PFD_DIR run folder (default build/run/pfd), JARLO_WIRE wire-load factor (default 1).
# The detector drives the real pump (jarlo_cp at the typical trim, vcp at mid-window); ref and fdiv toggle together
# for 58 ns while rst is held, so the reference-locked bias of the reset delay and of late has settled.
# Under the sign-off tool (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER set) it runs that one
# corner through the tool's header and netlist.
#
# Runs at each corner, every figure from a simulation made here:
#   lock   zero phase error: minimum up and dn width at VDD/2 and their peak (full swing), ref->up and
#          fdiv->dn delays, up/upb and dn/dnb edge skew, supply power (detector and its pump load share one
#          supply), late staying low;
#   gain   the phase error stepped each reference cycle over -200..+200 ps: the average (up - dn) width
#          (integral of v(up) - v(dn) over the cycle, over VDD) against the error, its slope (the detector
#          gain, ideally 1 ps/ps), the slope within +-20 ps (no dead zone), the largest residual from the
#          straight line and the error at which (up - dn) is zero (the detector's static offset);
#   late   leads and lags of 0.5, 1.2, 2 and 2.8 ns, with 0.5 ns divider pulses (the shortest the divider
#          makes): late read at the reference edge after the fifth erroneous cycle, its worst value over that
#          cycle (`_swing_v`: the minimum when high, the maximum when low), and the internal delay
#          (output rising to its delayed copy crossing VDD/2) on each side;
#   rst    rst held for five cycles at a 2 ns lag (late would be high): up, dn and late stay low; after
#          release late rises.
# Prints `corner.name = value` lines. Exits non-zero when a simulation or a measurement fails.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root bench lib jarlo.tcl]

set tref 4e-9
set tedge 20e-12
set t0 64e-9         ;# first measured reference rising edge (after rst, and after the first divider edge of a 2.8 ns lead)
set trel 60e-9       ;# rst released (except in the rst run)
set tsettle 2e-9     ;# ref and fdiv run together from here while rst is held: the reference-locked bias settles

array set corner_def {
    tt {TT 0.700 25 1.0}
    ss {SS 0.665 125 1.2}
    ff {FF 0.735 -40 0.8}
}

proc header {dir corner wire} {
    global corner_def env
    lassign $corner_def($corner) proc vdd temp sc
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set h [file join $dir header_$corner.spice]
    set f [open $h w]
    puts $f "* $corner"
    puts $f ".include $pdk/asap7/models/ngspice/7nm_$proc.pm"
    puts $f ".temp $temp"
    puts $f ".param vdd=$vdd"
    puts $f ".param rscale=$sc"
    puts $f ".param cscale=$sc"
    puts $f ".param wire=$wire"
    close $f
    return $h
}

# PWL text of a clock: rising edges at the times in `rises`, each high for `high` s, 20 ps edges.
proc pwl_clock {rises high vdd} {
    global tedge
    set pts [list 0 0]
    foreach t $rises {
        lappend pts [format %.6e $t] 0 [format %.6e [expr {$t + $tedge}]] $vdd
        lappend pts [format %.6e [expr {$t + $high}]] $vdd [format %.6e [expr {$t + $high + $tedge}]] 0
    }
    return [join $pts " "]
}

proc pwl_rst {trel vdd} {
    global tedge
    return "0 $vdd [format %.6e $trel] $vdd [format %.6e [expr {$trel + $tedge}]] 0"
}

proc ref_edges {n} {
    global t0 tref
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$t0 + $k*$tref}] }
    return $out
}

# Edges of both inputs while rst is held (the detector's bias is locked to the reference and settles on them).
proc settle_edges {} {
    global tsettle tref trel
    set out {}
    for {set t $tsettle} {$t < $trel - 1e-9} {set t [expr {$t + $tref}]} { lappend out $t }
    return $out
}

proc write_deck {dir name title hdr nl ref fdiv rst tstop meas} {
    global here
    set f [open [file join $here pfd.sp.tpl]]; set tpl [read $f]; close $f
    set deck [string map [list @TITLE@ $title @HEADER@ $hdr @NETLIST@ $nl @REF@ $ref @FDIV@ $fdiv \
        @RST@ $rst @TSTOP@ [format %.4e $tstop] @MEAS@ [join $meas \n]] $tpl]
    set path [file join $dir $name.sp]
    set f [open $path w]; puts -nonewline $f $deck; close $f
    return $path
}

# Values of the log's `name = value` lines (ngspice meas output) as a dict.
proc meas_values {log} {
    set d [dict create]
    foreach {- k v} [regexp -all -line -inline {^(\w+)\s+=\s+([-+0-9.eE]+)} $log] { dict set d $k $v }
    return $d
}
proc need {d k} {
    if {![dict exists $d $k]} { error "measure $k missing from the log" }
    return [dict get $d $k]
}

proc run_corner {corner hdr nl dir vdd} {
    global tref t0 trel
    set h [expr {$vdd/2.0}]
    set res [list]
    set P [list]
    # ---- lock: zero phase error, 50 % divider duty ------------------------------------------------------
    set nc 8
    set rises [ref_edges $nc]
    set meas {}
    set widths_u {}; set widths_d {}
    for {set k 3} {$k < $nc} {incr k} {
        set tk [lindex $rises $k]
        set a [format %.6e [expr {$tk - 0.5e-9}]]
        foreach s {up dn} {
            lappend meas "meas tran w_${s}_$k trig v($s) val=$h rise=1 td=$a targ v($s) val=$h fall=1 td=$a"
            lappend meas "meas tran pk_${s}_$k max v($s) from=$a to=[format %.6e [expr {$tk + 0.5e-9}]]"
        }
    }
    set tk [lindex $rises 5]
    set a [format %.6e [expr {$tk - 0.5e-9}]]
    foreach {nm node edge} {ref_r ref rise fdiv_r fdiv rise up_r up rise up_f up fall upb_f upb fall upb_r upb rise
                            dn_r dn rise dn_f dn fall dnb_f dnb fall dnb_r dnb rise} {
        lappend meas "meas tran t_$nm when v($node)=$h $edge=1 td=$a"
    }
    set p0 [format %.6e [lindex $rises 3]]; set p1 [format %.6e [lindex $rises 7]]
    lappend meas "meas tran ivdd avg i(vdd) from=$p0 to=$p1"
    lappend meas "meas tran late_max max v(late) from=$p0 to=$p1"
    set pre [settle_edges]
    set deck [write_deck $dir lock_$corner "lock at $corner" $hdr $nl \
        [pwl_clock [concat $pre $rises] [expr {$tref/2 - 20e-12}] $vdd] [pwl_clock [concat $pre $rises] [expr {$tref/2 - 20e-12}] $vdd] \
        [pwl_rst $trel $vdd] [expr {$t0 + $nc*$tref}] $meas]
    set m [meas_values [jarlo::ngspice $dir $deck]]
    set wu {}; set wd {}; set pku {}; set pkd {}
    for {set k 3} {$k < $nc} {incr k} {
        lappend wu [need $m w_up_$k]; lappend wd [need $m w_dn_$k]
        lappend pku [need $m pk_up_$k]; lappend pkd [need $m pk_dn_$k]
    }
    set wmin_u [tcl::mathfunc::min {*}$wu]; set wmin_d [tcl::mathfunc::min {*}$wd]
    lappend res pulse_min_up_ps [expr {$wmin_u*1e12}] pulse_min_dn_ps [expr {$wmin_d*1e12}]
    lappend res pulse_peak_up_v [tcl::mathfunc::min {*}$pku] pulse_peak_dn_v [tcl::mathfunc::min {*}$pkd]
    foreach k {ref_r fdiv_r up_r up_f upb_f upb_r dn_r dn_f dnb_f dnb_r} { set T($k) [need $m t_$k] }
    set d_up [expr {($T(up_r) - $T(ref_r))*1e12}]
    set d_dn [expr {($T(dn_r) - $T(fdiv_r))*1e12}]
    lappend res delay_ref_up_ps $d_up delay_fdiv_dn_ps $d_dn delay_mismatch_ps [expr {$d_up - $d_dn}]
    lappend res skew_up_rise_ps [expr {($T(upb_f) - $T(up_r))*1e12}] skew_up_fall_ps [expr {($T(upb_r) - $T(up_f))*1e12}]
    lappend res skew_dn_rise_ps [expr {($T(dnb_f) - $T(dn_r))*1e12}] skew_dn_fall_ps [expr {($T(dnb_r) - $T(dn_f))*1e12}]
    lappend res power_uw [expr {-[need $m ivdd]*$vdd*1e6}]
    lappend res late_locked_max_v [need $m late_max]
    # ---- gain: one phase error a cycle ---------------------------------------------------------------
    set phis {-200 -150 -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 150 200}
    set nw 2
    set nc [expr {$nw + [llength $phis] + 1}]
    set rises [ref_edges $nc]
    set frises {}
    for {set k 0} {$k < $nc} {incr k} {
        set i [expr {$k - $nw}]
        set phi [expr {($i >= 0 && $i < [llength $phis]) ? [lindex $phis $i]*1e-12 : 0.0}]
        lappend frises [expr {[lindex $rises $k] + $phi}]
    }
    set meas {}
    for {set i 0} {$i < [llength $phis]} {incr i} {
        set tk [lindex $rises [expr {$i + $nw}]]
        set a [format %.6e [expr {$tk - 1.0e-9}]]; set b [format %.6e [expr {$tk + 1.5e-9}]]
        lappend meas "meas tran iu_$i integ v(up) from=$a to=$b" "meas tran id_$i integ v(dn) from=$a to=$b"
    }
    set deck [write_deck $dir gain_$corner "gain at $corner" $hdr $nl \
        [pwl_clock [concat $pre $rises] [expr {$tref/2 - 20e-12}] $vdd] [pwl_clock [concat $pre $frises] 1e-9 $vdd] \
        [pwl_rst $trel $vdd] [expr {$t0 + $nc*$tref}] $meas]
    set m [meas_values [jarlo::ngspice $dir $deck]]
    set xs {}; set ys {}
    for {set i 0} {$i < [llength $phis]} {incr i} {
        lappend xs [lindex $phis $i]
        set y [expr {([need $m iu_$i] - [need $m id_$i])/$vdd*1e12}]
        lappend ys $y
        lappend res [format "updn_ps_at_%+d" [lindex $phis $i]] $y
    }
    lassign [linfit $xs $ys] g c
    set rmax 0.0
    foreach x $xs y $ys { set rmax [expr {max($rmax, abs($y - ($g*$x + $c)))}] }
    set sx {}; set sy {}
    foreach x $xs y $ys { if {abs($x) <= 20} { lappend sx $x; lappend sy $y } }
    lassign [linfit $sx $sy] gs cs
    lappend res gain_ps_per_ps $g gain_small_ps_per_ps $gs linearity_max_err_ps $rmax offset_ps [expr {-$cs/$gs}]
    # ---- late: leads and lags, 0.5 ns divider pulses ----------------------------------------------------
    set nc 7
    set rises [ref_edges $nc]
    foreach phins {0.5 1.2 2.0 2.8 -0.5 -1.2 -2.0 -2.8} {
        set phi [expr {$phins*1e-9}]
        set frises {}
        foreach t $rises { lappend frises [expr {$t + $phi}] }
        set tag [expr {$phi > 0 ? "lag" : "lead"}]
        set nm [format "late_%s_%s" $tag [string map {- "" . p} $phins]]
        set t5 [lindex $rises 5]; set t6 [lindex $rises 6]
        set meas [list "meas tran late_at find v(late) at=[format %.6e $t6]" \
                       "meas tran late_lo min v(late) from=[format %.6e $t5] to=[format %.6e $t6]" \
                       "meas tran late_hi max v(late) from=[format %.6e $t5] to=[format %.6e $t6]"]
        set a [format %.6e [expr {min($t5, $t5 + $phi) - 0.2e-9}]]
        if {abs($phins) < 2.0} {
        } elseif {$phi > 0} {
            lappend meas "meas tran td_int trig v(up) val=$h rise=1 td=$a targ v(xpfd.bdu) val=$h fall=1 td=$a"
        } else {
            lappend meas "meas tran td_int trig v(dn) val=$h rise=1 td=$a targ v(xpfd.bdd) val=$h fall=1 td=$a"
        }
        set deck [write_deck $dir ${nm}_$corner "$nm at $corner" $hdr $nl \
            [pwl_clock [concat $pre $rises] [expr {$tref/2 - 20e-12}] $vdd] [pwl_clock [concat $pre $frises] 0.5e-9 $vdd] \
            [pwl_rst $trel $vdd] [expr {$t6 + 0.1e-9}] $meas]
        set log [jarlo::ngspice $dir $deck]
        set m [meas_values $log]
        set v [need $m late_at]
        lappend res $nm [expr {$v > $h ? 1 : 0}] ${nm}_v $v
        # held: over the whole last cycle late keeps one side of VDD/2 (no glitch at the sample instants)
        lappend res ${nm}_swing_v [expr {$v > $h ? [need $m late_lo] : [need $m late_hi]}]
        if {abs($phins) >= 2.0} {
            lappend res late_delay_${tag}_[string map {- "" . p} $phins]_ps [expr {[need $m td_int]*1e12}]
        }
    }
    # ---- rst held: five cycles at a 2 ns lag, then released -----------------------------------------------
    set nc 9
    set rises [ref_edges $nc]
    set frises {}
    foreach t $rises { lappend frises [expr {$t + 2.0e-9}] }
    set trst [expr {[lindex $rises 5] + 3.0e-9}]   ;# between a divider edge and the next reference edge
    set a [format %.6e [lindex $rises 0]]; set b [format %.6e $trst]
    set meas [list "meas tran rst_up_max max v(up) from=$a to=$b" "meas tran rst_dn_max max v(dn) from=$a to=$b" \
                   "meas tran rst_late_max max v(late) from=$a to=$b" \
                   "meas tran late_after find v(late) at=[format %.6e [lindex $rises 8]]"]
    set deck [write_deck $dir rst_$corner "rst at $corner" $hdr $nl \
        [pwl_clock [concat $pre $rises] [expr {$tref/2 - 20e-12}] $vdd] [pwl_clock [concat $pre $frises] 1e-9 $vdd] \
        [pwl_rst $trst $vdd] [expr {[lindex $rises 8] + 0.1e-9}] $meas]
    set m [meas_values [jarlo::ngspice $dir $deck]]
    lappend res rst_up_max_v [need $m rst_up_max] rst_dn_max_v [need $m rst_dn_max] rst_late_max_v [need $m rst_late_max]
    lappend res rst_release_late [expr {[need $m late_after] > $h ? 1 : 0}]
    return $res
}

# Least-squares line y = g x + c.
proc linfit {xs ys} {
    set n [llength $xs]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set g [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    return [list $g [expr {($sy - $g*$sx)/$n}]]
}

# ---- main ---------------------------------------------------------------------------------------------------
set wire [expr {[info exists env(JARLO_WIRE)] ? $env(JARLO_WIRE) : 1}]
if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_CORNER)]} {
    set dir $env(SIGNOFF_DIR); file mkdir $dir
    set jobs [list [list $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]]
} else {
    set dir [file normalize [expr {[info exists env(JARLO_PFD_DIR)] ? $env(JARLO_PFD_DIR) : [file join $root build run pfd]}]]
    file mkdir $dir
    set nl [file join $dir pfd_cells.spice]
    set f [open $nl w]
    foreach cell {jarlo_pfd jarlo_cp} {
        set c [file join $root build xschem $cell.spice]
        if {![file exists $c]} { puts stderr "pfd: $c is missing: run `make netlist` first"; exit 2 }
        puts $f ".include $c"
    }
    close $f
    set corners [expr {$argc ? $argv : {tt ss ff}}]
    set jobs {}
    foreach c $corners {
        if {![info exists corner_def($c)]} { puts stderr "pfd: unknown corner $c"; exit 2 }
        lappend jobs [list $c [header $dir $c $wire] $nl [lindex $corner_def($c) 1]]
    }
}
jarlo::write_spiceinit $dir
set fail 0
foreach job $jobs {
    lassign $job c hdr nl vdd
    if {[catch {run_corner $c $hdr $nl $dir $vdd} res]} {
        puts stderr "pfd: $c: $res"; set fail 1; continue
    }
    foreach {k v} $res {
        puts [format "%s.%s = %s" $c $k [expr {[string is integer -strict $v] ? $v : [format %.4g $v]}]]
    }
}
exit $fail
