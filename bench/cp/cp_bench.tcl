#!/usr/bin/env tclsh
# Charge pump, loop filter and calibration tap bench: writes one ngspice deck per corner and test from the templates
# beside this script, runs it, and prints `name = value` figures. Usage:
#   tclsh cp_bench.tcl ?corner ...?          (tt ss ff; default all three)
# Environment: JARLO_RUN (run folder, default build/run/cp), JARLO_NETDIR (leaf netlists, default build/xschem),
# SIGNOFF_HEADER / SIGNOFF_CORNER (sign-off: one corner, its header file), JARLO_PARTS (default "cp caltap": the pump's
# benches, the tap's benches).
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
set run [file normalize [expr {[info exists env(JARLO_RUN)] ? $env(JARLO_RUN) : [file join $root build run cp]}]]
set netdir [expr {[info exists env(JARLO_NETDIR)] ? $env(JARLO_NETDIR) : "$root/build/xschem"}]
file mkdir $run
source [file join $root bench lib jarlo.tcl]
jarlo::write_spiceinit $run

# corner: model file, temperature, vdd, rscale, cscale
set corners {
  tt {TT 25 0.700 1.0 1.0}
  ss {SS 125 0.665 1.2 1.2}
  ff {FF -40 0.735 0.8 0.8}
}
set rref 35.8e3 ;# R_ref of jarlo_cp before rscale
set cfilt [expr {17e-12 + 0.22e-12 + 0.11e-12}] ;# C2 + C1 + C3 before cscale

proc header {c} {
  global corners env
  if {[info exists env(SIGNOFF_HEADER)]} { set f [open $env(SIGNOFF_HEADER)]; set h [read $f]; close $f; return $h }
  lassign [dict get $corners $c] m t v r k
  return ".include /opt/pdk/asap7/models/ngspice/7nm_$m.pm\n.temp $t\n.param vdd=$v\n.param rscale=$r\n.param cscale=$k\n.param wire=1.0"
}
proc trim {code vdd} {
  set s ""
  for {set i 0} {$i < 7} {incr i} { append s "vt$i trim$i 0 [expr {($code >> $i) & 1 ? $vdd : 0}]\n" }
  return $s
}
proc deck {tpl name map} {
  global here run
  set f [open $here/$tpl]; set t [read $f]; close $f
  set f [open $run/$name.sp w]; puts $f [string map $map $t]; close $f
  # ngspice may exit 0 after an abort: the caller checks that every expected line is there.
  set rc [catch {exec sh -c "cd $run && ngspice -b $name.sp > $name.log 2>&1"} msg]
  set f [open $run/$name.log]; set log [read $f]; close $f
  return $log
}
proc lines {log tag} {
  set out {}
  foreach l [split $log \n] { if {[string match "$tag *" $l]} { lappend out [lrange [regexp -all -inline {\S+} $l] 1 end] } }
  return $out
}
proc fig {name val {fmt %.3f}} { puts [format "%-34s = $fmt" $name $val] }
proc fail {msg} { puts stderr "cp_bench: $msg"; exit 1 }

set parts [expr {[info exists env(JARLO_PARTS)] ? $env(JARLO_PARTS) : "cp caltap"}]
set codes [expr {[info exists env(JARLO_CODES)] ? $env(JARLO_CODES) : "8 44 59 84 127"}]
set sel_corners [expr {[llength $argv] ? $argv : [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt ss ff"}]}]
foreach c $sel_corners {
  lassign [dict get $corners $c] m t vdd rs cs
  set lo 0.20; set hi [expr {$vdd - 0.20}]; set mid [expr {$vdd / 2}]
  set vcl {}
  for {set i 0} {$i <= 6} {incr i} { lappend vcl [format %.4f [expr {$lo + $i * ($hi - $lo) / 6.0}]] }
  set base [list @HEADER@ [header $c] @NET_CP@ $netdir/jarlo_cp.spice @NET_CT@ $netdir/jarlo_caltap.spice \
            @NET_LPF@ $netdir/jarlo_lpf.spice @CORNER@ $c]
  set cp_lk 0
  if {"cp" in $parts} {
  # --- pump current against vcp at each code of JARLO_CODES (default: the trim range's ends and the codes the
  #     corners' N = 16 trims use) ---
  foreach code $codes {
    set log [deck cp_iv.sp.tpl cp_iv_${c}_$code [concat $base [list @CODE@ $code @TRIM@ [trim $code $vdd] @VCLIST@ $vcl]]]
    set pts [lines $log PT]
    if {[llength $pts] != 7} { fail "cp_iv $c code $code: [llength $pts] of 7 points (see $run/cp_iv_${c}_$code.log)" }
    set imid_u [lindex $pts 3 1]; set imid_d [expr {-[lindex $pts 3 2]}]
    set du 0; set dd 0; set mm 0
    foreach p $pts {
      lassign $p v iu idn
      set idn [expr {-$idn}]
      set du [expr {max($du, abs($iu / $imid_u - 1))}]
      set dd [expr {max($dd, abs($idn / $imid_d - 1))}]
      set mm [expr {max($mm, abs($iu - $idn) / (0.5 * ($imid_u + $imid_d)))}]
    }
    fig cp.$c.code$code.iup_mid_ua [expr {$imid_u * 1e6}] %.2f
    fig cp.$c.code$code.idn_mid_ua [expr {$imid_d * 1e6}] %.2f
    fig cp.$c.code$code.iup_dev_pct [expr {100 * $du}] %.2f
    fig cp.$c.code$code.idn_dev_pct [expr {100 * $dd}] %.2f
    fig cp.$c.code$code.mismatch_pct [expr {100 * $mm}] %.2f
    set iu_code [expr {0.5 * ($imid_u + $imid_d) / $code}]
    fig cp.$c.code$code.iu_ua [expr {$iu_code * 1e6}] %.4f
    fig cp.$c.code$code.iu_rref_over_vdd [expr {$iu_code * $rref * $rs / $vdd}] %.5f
    if {$code == [lindex $codes 2]} { fig cp.$c.idle_power_uw [expr {-[lindex $pts 3 3] * $vdd * 1e6}] %.1f }
  }
  # --- charge per 50 ps pulse at the typical trim (N = 16) ---
  set log [deck cp_pulse.sp.tpl cp_pulse_$c [concat $base [list @TRIM@ [trim [lindex $codes 2] $vdd] @VCLIST@ [list $lo $mid $hi]]]]
  set pts [lines $log PQ]
  if {[llength $pts] != 3} { fail "cp_pulse $c: [llength $pts] of 3 points" }
  foreach p $pts tag {lo mid hi} {
    lassign $p v i0 qu qd qb
    set w 4e-9
    set qu [expr {$qu - $i0 * $w}]; set qd [expr {-($qd - $i0 * $w)}]; set qb [expr {$qb - $i0 * $w}]
    fig cp.$c.q_up_fc_$tag [expr {$qu * 1e15}]
    fig cp.$c.q_dn_fc_$tag [expr {$qd * 1e15}]
    fig cp.$c.q_mismatch_pct_$tag [expr {100 * ($qu - $qd) / (0.5 * ($qu + $qd))}] %.2f
    fig cp.$c.q_pair_net_fc_$tag [expr {$qb * 1e15}] %.4f
  }
  # --- en low: leakage into vcp ---
  set log [deck cp_off.sp.tpl cp_off_$c [concat $base [list @TRIM@ [trim 127 $vdd] @VCLIST@ [list $lo $mid $hi]]]]
  set pts [lines $log PO]
  if {[llength $pts] != 3} { fail "cp_off $c: [llength $pts] of 3 points" }
  set lk 0
  foreach p $pts { set lk [expr {max($lk, abs([lindex $p 1]), abs([lindex $p 2]))}] }
  fig cp.$c.off_leak_na [expr {$lk * 1e9}] %.3f
  set cp_lk $lk
  }
  if {"caltap" ni $parts} continue
  # --- calibration tap: settling from 0 and from VDD at each sel ---
  set worst 0
  foreach sel {1 2 3} name {a m b} {
    foreach v0 [list 0 $vdd] from {0 vdd} {
      set map [concat $base [list @SEL@ $sel @V0@ $v0 @S0@ [expr {$sel & 1 ? $vdd : 0}] @S1@ [expr {$sel & 2 ? $vdd : 0}]]]
      set log [deck caltap_settle.sp.tpl ct_${c}_${sel}_$from $map]
      set pts [lines $log PS]
      if {[llength $pts] != 1} { fail "caltap $c sel $sel from $from: no result" }
      lassign [lindex $pts 0] vfin t2 tc pwr
      # a failed `when` leaves no number: the node never came within 1 %, printed as the run's length
      if {![string is double -strict $t2]} { set t2 120e-9 }
      if {![string is double -strict $tc]} { set tc 120e-9 }
      set t2 [expr {$t2 - 1e-9}]; set tc [expr {$tc - 1e-9}]
      fig caltap.$c.v_${name}_over_vdd [expr {$vfin / $vdd}] %.4f
      fig caltap.$c.settle_vc2_ns_${name}_from_$from [expr {$t2 * 1e9}] %.2f
      fig caltap.$c.settle_vctrl_ns_${name}_from_$from [expr {$tc * 1e9}] %.2f
      set worst [expr {max($worst, $t2, $tc)}]
      if {$from eq "0"} { fig caltap.$c.power_uw_$name [expr {-$pwr * $vdd * 1e6}] %.1f }
    }
  }
  fig caltap.$c.settle_worst_ns [expr {$worst * 1e9}] %.2f
  # --- calibration tap off: leakage, and the drift it and the disabled pump give vctrl ---
  set log [deck caltap_off.sp.tpl ct_off_$c [concat $base [list @VCLIST@ [list $lo $mid $hi]]]]
  set pts [lines $log PL]
  if {[llength $pts] != 3} { fail "caltap_off $c: [llength $pts] of 3 points" }
  set lk 0
  # magnitudes added: a current out of one node does not excuse one into the other
  foreach p $pts {
    lassign $p v icp ic2
    fig caltap.$c.off_leak_na_at_[format %.3f $v] [expr {(abs($icp) + abs($ic2)) * 1e9}] %.4f
    set lk [expr {max($lk, abs($icp) + abs($ic2))}]
  }
  fig caltap.$c.off_leak_na [expr {$lk * 1e9}] %.4f
  fig caltap.$c.off_drift_mv_per_us [expr {$lk / ($cfilt * $cs) * 1e-3}] %.4f
  fig tap_and_pump.$c.off_drift_mv_per_us [expr {($lk + $cp_lk) / ($cfilt * $cs) * 1e-3}] %.4f
}
