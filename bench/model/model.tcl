#!/usr/bin/env tclsh
# Model bench `model` of Jarlo (a command bench of the sign-off tool).
#
# At the tool's corner (header $SIGNOFF_HEADER: models, temperature, vdd, rscale, cscale, wire; netlist
# $SIGNOFF_NETLIST: the leaves) it measures every block the model needs, then runs the model once for all
# points (python3 -m model.run). Every figure printed comes from the simulations of this run.
#  1. Band search for every ratio 14-18 as the logic does it (rtl/README.md): binary search at V_M over the
#     6-bit code from BAND_RST, the count C = f * M_B * T_ref against N * M_B, the closest measured code on
#     each side kept, band 0 measured when every trial was too fast. The points of a ratio: the nearer of the
#     two (nearest), and the other one too (neighbour) when a +-1/4 count error on each count could make
#     band search pick it (the two distances differ by at most 1/2 count).
#  2. For each point, the ring at V_A and V_B: the gain count dC = (f_B - f_A) * M_G * T_ref and the trim the
#     logic computes, trim = round(TRIM_K_X16 * N / (16 * dC)) clamped to TRIM_MIN..TRIM_MAX; the lock point
#     vlock (f = N * f_ref, quadratic through V_A, V_M, V_B), then the ring at vlock +- 20 mV: the local Kvco.
#     The logic reads each of its two gain counts within +-1 quarter (the counter's quadrant latch, design
#     review DR-8), so it may pick any code that a count within +-2 quarters of 4*dC gives (jarlo::trim_range):
#     those codes go to the pump too, and the model carries them into its bandwidth and phase-margin rows.
#  3. The pump at each point's trim, and at the other codes of its DR-8 range, with vcp at vlock: up and dn
#     current (1 ns pulses, averaged).
#  4. Reference spur: detector and pump at each point's trim, vcp held at vlock, the reference through
#     200 ohm with 20 ps edges and fdiv at two offsets; the model takes the f_ref component of the pump
#     current at the offset where the net charge a cycle is zero (the locked static offset) through the
#     filter's Z(j*2*pi*f_ref) to vctrl (the filter is ideal and linear: the same as simulating it).
#  5. Noise (at ss, or when JARLO_MODEL_NOISE=1): `.noise` of the band DAC and the PTAT with their outputs
#     held at the ring tail's voltage in lock, the ring's df/dI at vlock (+2 uA into the tail), `.noise` of
#     the pump with up and dn both on (the reset overlap) times the overlap's share of the period; the filter
#     resistors' thermal noise in the model; the ring's impulse sensitivity from 24 small charge kicks in one
#     transient against the same run without them, and `.noise` of the current into the kicked node with the
#     four ring nodes and the tail held at each kick's bias point, read from the run without kicks where the kick
#     landed on its cycle (model.kick_bias) and weighted by its phase in the model (the tail's holder takes the band DAC's and
#     the PTAT's noise, their own sources in the model; the four nodes' noise currents taken as independent); the reference's 200 ohm: `.noise` of the detector's
#     input node (kT/C of its input) over the edge's slope, as a timing noise a reference edge; the divider's and
#     the detector's own timing noise: every gate on the compared edges' paths, `.noise` of its output at its
#     switching point over its edge's slope in one transient (an upper estimate, see section 5), every node
#     outside the stage and its load held at its state in the transient at the stage's edge.
# Ring runs: trap with trtol 0.1 under a 2.5 ps step cap not tied to the period (>= 80 steps a period up to 5 GHz, WL-2), each
# phase loaded by one INVx4_ASAP7_75t_R, frequency from ngspice `meas` over rising edges 21 to 41 of the
# buffered 0-degree phase (20 periods after 20 of settling, as the specification defines a frequency), edges
# interpolated; each run ends 1.5 periods after its 41st edge (jarlo::ring_tran: ngspice stops at 0.35 of the
# length proc ring_tstop allows, takes the period from edges 5-10 and runs on only that far).
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER, SIGNOFF_TEMP,
# SIGNOFF_RSCALE, SIGNOFF_CSCALE (set by the tool); JOBS (ngspice runs at once, default 2); PYTHON;
# JARLO_MODEL_NOISE (1: measure the noise at any corner; 0: never). Exits non-zero when a run fails.

set root [pwd]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_RSCALE SIGNOFF_CSCALE} {
    if {![info exists env($v)]} { puts stderr "model: $v is not set"; exit 2 }
}
set hdr    $env(SIGNOFF_HEADER)
set nl     $env(SIGNOFF_NETLIST)
set dir    [file normalize $env(SIGNOFF_DIR)]
set vdd    $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set temp   $env(SIGNOFF_TEMP)
set rscale $env(SIGNOFF_RSCALE)
set cscale $env(SIGNOFF_CSCALE)
set jobs   [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set do_noise [expr {[info exists env(JARLO_MODEL_NOISE)] ? $env(JARLO_MODEL_NOISE) : ($corner eq "ss")}]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "model: JOBS = $jobs"; exit 2 }
file mkdir $dir
source [file join $root bench lib jarlo.tcl]
set pkg [jarlo::read_pkg [file join $root rtl jarlo_pkg.sv]]
jarlo::write_spiceinit $dir
set t_start [clock milliseconds]

set fref 250e6
set tref [expr {1.0/$fref}]
set vm [expr {0.5*$vdd}]
set va [expr {0.35*$vdd}]
set vb [expr {0.65*$vdd}]
set vc_lo 0.20
set vc_hi [expr {$vdd - 0.20}]
set ratios {14 15 16 17 18}
set mb [dict get $pkg M_B]
# the pump's trim width, as the package states it
if {![dict exists $pkg TRIM_BITS]} { puts stderr "model: rtl/jarlo_pkg.sv has no localparam TRIM_BITS (the pump's trim width)"; exit 2 }
set tbits [dict get $pkg TRIM_BITS]
if {$tbits < 1 || $tbits > 10} { puts stderr "model: TRIM_BITS = $tbits"; exit 2 }
set trim_ports {}
for {set i 0} {$i < $tbits} {incr i} { lappend trim_ports trim$i }
set trim_ports [join $trim_ports " "]
set mg [dict get $pkg M_G]
set ncount 0
# CPU seconds of every ngspice run of this bench (user + system)
set cpu_s 0.0

proc fail {msg} { puts stderr "model: $msg"; exit 1 }
proc vtag {v} { return [format %04d [expr {int(round($v*10000))}]] }
proc json_num {v} { return [format %.10g $v] }

# ---- running decks --------------------------------------------------------------------------------------------
# Run decks (paths) JOBS at a time; every log is read and checked for ngspice errors.
proc exec_decks {decks} {
    global dir jobs
    set list [file join $dir batch.txt]
    set f [open $list w]; puts $f [join [lmap d $decks {file tail $d}] \n]; close $f
    set here [pwd]; cd $dir
    # at nice 19 and in one of the shared slots, as the osc bench's runs (jarlo::bulk_prefix): the long
    # whole-loop and cal runs go first; the CPU record counts ngspice's time and the slot script's polling while
    # it waits (its flock calls, about a second a run when the queue is long), not the idle wait itself
    set pre [jarlo::bulk_prefix]
    foreach w $pre { if {![regexp {^[A-Za-z0-9_./+-]+$} $w]} { fail "the run prefix word '$w' cannot go into the shell line" } }
    set pre [join $pre " "]
    catch {exec sh -c "xargs -P $jobs -I{} sh -c '/usr/bin/time -f \"%U %S\" -o {}.cpu $pre ngspice -b {} > {}.log 2>&1' < batch.txt"}
    cd $here
}
proc check_decks {decks} {
    global ncount
    foreach d $decks {
        incr ncount
        check_cpu_only $d
        set f [open $d.log]; set text [read $f]; close $f
        # (the ring decks' early stop prints its own messages: jarlo::log_errors takes out only those)
        set text [jarlo::log_errors $text]
        foreach bad {{Error} {error:} {Timestep too small} {simulation(s) aborted} {doAnalyses: } {Fatal}} {
            if {[string first $bad $text] >= 0} { fail "ngspice failed on $d: '$bad' in $d.log" }
        }
    }
}
proc run_decks {decks} {
    if {![llength $decks]} return
    exec_decks $decks
    check_decks $decks
}
# The noise decks (the bias and reference decks, the ring-noise decks, and the divider's and detector's edge
# decks): run as run_decks does; a deck whose operating point ngspice does not find (gmin and source stepping
# fail) is written again with gshunt 1e-9 S (in place of its 1e-10 S, or beside its 10 Gohm rshunt) and rerun,
# and counted (noise_gshunt_reruns). 1e-9 S is 1 Gohm from every node, noiseless. Seen at ss -40 C: the bias
# deck of N = 18's band 22 at rscale 0.8 (sign-off run of commit ad9a9ae) and the ring-noise deck of N = 18's
# band 45 at rscale 1.2 (sign-off run of commit ed1442e) solve so (one-off runs of 2026-12-21). Any other
# failure, or a failure at 1e-9 S, fails the bench. (The divider's edge decks, which solved the whole circuit
# at a mid-level clock, did not solve at ss -40 C at 1e-9 or 1e-8 S nor with a 1 or 10 Gohm rshunt; they now
# hold what lies outside the stage and its load, section 5.)
proc run_noise_decks {decks} {
    if {![llength $decks]} return
    exec_decks $decks
    set todo $decks
    # Escalate gshunt 1e-10 -> 1e-9 -> 1e-8 S on a deck whose operating point fails. The tripled ring's
    # ring-noise deck of N = 14, band 20 at ss -40 C rscale 1.2 solved only at 1e-8 S (one-off run, 2026-12-22).
    foreach {from to} {1e-10 1e-9 1e-9 1e-8} {
        set again {}
        foreach d $todo {
            set text [log_of $d]
            set nop 0
            foreach w {{operating point failed} {op failed} {source stepping failed} {DC solution failed}} {
                if {[string first $w $text] >= 0} { set nop 1 }
            }
            if {!$nop || [string first rror $text] < 0} { continue }
            set f [open $d]; set deck [read $f]; close $f
            if {[regexp -line "^\\.options gshunt=$from\$" $deck]} {
                set deck [regsub -line "^\\.options gshunt=$from\$" $deck ".options gshunt=$to"]
            } elseif {$from eq "1e-10" && [regexp -line {^\.options rshunt=1e10$} $deck]} {
                set deck [regsub -line {^\.options rshunt=1e10$} $deck ".options rshunt=1e10 gshunt=$to"]
            } elseif {[regexp -line "^\\.options rshunt=1e10 gshunt=$from\$" $deck]} {
                set deck [regsub -line "^\\.options rshunt=1e10 gshunt=$from\$" $deck ".options rshunt=1e10 gshunt=$to"]
            } else {
                fail "ngspice found no operating point for $d (see $d.log)"
            }
            set f [open $d w]; puts -nonewline $f $deck; close $f
            puts stderr "model: [file tail $d]: no operating point; run again with gshunt $to S"
            # the failed run's CPU counts too
            check_cpu_only $d
            lappend again $d
        }
        incr ::noise_gshunt_reruns [llength $again]
        if {![llength $again]} break
        exec_decks $again
        set todo $again
    }
    check_decks $decks
}
# the run's CPU seconds (user + system) from /usr/bin/time, added to the total: a missing or garbled record fails
proc check_cpu_only {d} {
    if {[catch {set f [open $d.cpu]; set ct [read $f]; close $f}]} { fail "no CPU time record for $d" }
    if {![regexp {(?:^|\n)([0-9.]+) ([0-9.]+)\s*$} $ct -> cu cs]} { fail "$d.cpu: no user and system seconds in '$ct'" }
    set ::cpu_s [expr {$::cpu_s + $cu + $cs}]
}
set noise_gshunt_reruns 0
proc log_of {deck} { set f [open $deck.log]; set t [read $f]; close $f; return $t }
# The numbers after TAG on its line in a log; fails when the line is missing or holds a non-number.
proc result {deck tag n} {
    set text [log_of $deck]
    if {![regexp -line "^$tag (.*)\$" $text -> rest]} { fail "$deck: no '$tag' line (see $deck.log)" }
    set vals [regexp -all -inline {\S+} $rest]
    if {[llength $vals] != $n} { fail "$deck: '$tag' has [llength $vals] values, not $n" }
    foreach v $vals { if {![string is double -strict $v]} { fail "$deck: '$tag' value '$v' is not a number" } }
    return $vals
}

# ---- ring ---------------------------------------------------------------------------------------------------
# One ring deck: band code, control voltage, extra current sunk from the tail (A). Prints RING f vib.
proc ring_deck {band vc {isink 0} {tstop 20e-9}} {
    global dir hdr nl root vdd
    set name [format "ring_b%02d_v%s_i%d" $band [vtag $vc] [expr {int(round($isink*1e9))}]]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f "* Jarlo ring, band $band, vc = $vc V, $isink A sunk from the tail (generated by bench/model/model.tcl)"
    puts $f ".include $hdr"
    puts $f ".include $nl"
    puts $f ".include [file join $root spice jarlo_ring.sp]"
    puts $f [jarlo::supplies]
    puts $f [jarlo::bus b $band 6]
    puts $f "Vvc vc 0 $vc"
    puts $f "Xring vdd vss vc b0 b1 b2 b3 b4 b5 ck0 ck90 ck180 ck270 t0 t90 t180 t270 jarlo_ring"
    puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
    if {$isink != 0} { puts $f "Isink xring.ib 0 DC $isink" }
    puts $f ".ic [jarlo::ring_kick xring $vdd]"
    # rshunt 10 Gohm from every node, as the loop bench's calibration runs (jarlo::ring_freq): the operating
    # point of the ring with its tap buffers fails at ff -40 C without it
    # trtol 0.1: the steps follow the ring's own edges (truncation error), not a uniform grid at the cap. With
    # every step at the 2.5 ps cap, 250 ps (N = 16) is exactly 100 steps and the ring was pulled onto the grid
    # near 4 GHz: its local gain at N = 16's lock point read 0.219 GHz/V against 0.41-0.52 at N = 14-18's other
    # points (ff -40 C rscale 1.2, signoff sim on commit 1b06687; notes/failures.md, whole loop)
    puts $f ".options method=trap rshunt=1e10 trtol=0.1"
    puts $f ".save v(ck0) v(xring.ib)"
    puts $f ".control"
    # the run ends 1.5 periods after edge 41 (jarlo::ring_tran's early stop, checked at 0.35 of tstop), or
    # runs to tstop when edge 10 has not come by the check
    puts $f [jarlo::ring_tran $tstop 2.5e-12 ck0 [expr {0.5*$vdd}] 5 10 41 [expr {0.35*$tstop}]]
    puts $f "meas tran ta when v(ck0)=[expr {0.5*$vdd}] rise=21"
    puts $f "meas tran tb when v(ck0)=[expr {0.5*$vdd}] rise=41"
    puts $f "meas tran vib avg v(xring.ib) from=ta to=tb"
    puts $f "let fr = 20/(tb - ta)"
    puts $f "echo RING \$&fr \$&vib"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $deck
}
set ring [dict create]
# The run's length: 41 rising edges (20 periods of settling, then 20 measured: the specification's
# frequency) at a lower bound of the
# ring's frequency, with 20 % to spare: the frequency at V_M of the highest band code at or below this one
# that was measured already (the band DAC's current rises with the code), less 15 % when vc is not V_M (the
# control moves f by about 1 % over V_A-V_M); 20 ns (41 edges down to 2.05 GHz) when no such code was
# measured.
proc ring_tstop {band vc} {
    global ring vm
    set fl 0
    dict for {k v} $ring {
        lassign [split $k ,] b c i
        if {$c == $vm && $i == 0 && $b <= $band} {
            if {$fl == 0 || $b > [lindex $fl 0]} { set fl [list $b [lindex $v 0]] }
        }
    }
    if {$fl == 0} { return 20e-9 }
    set f [lindex $fl 1]
    if {$vc != $vm} { set f [expr {0.85*$f}] }
    return [expr {min(20e-9, 1.2*41/$f + 0.3e-9)}]
}
# Measure every (band vc isink) of the list not yet measured, JOBS at a time.
proc ring_batch {items} {
    global ring
    set decks {}; set keys {}
    foreach it $items {
        lassign $it band vc isink
        if {$isink eq ""} { set isink 0 }
        set key "$band,$vc,$isink"
        if {[dict exists $ring $key] || $key in $keys} continue
        lappend decks [ring_deck $band $vc $isink [ring_tstop $band $vc]]; lappend keys $key
    }
    run_decks $decks
    foreach d $decks k $keys { dict set ring $k [result $d RING 2] }
}
proc fring {band vc {isink 0}} { global ring; return [lindex [dict get $ring "$band,$vc,$isink"] 0] }
proc vib {band vc {isink 0}} { global ring; return [lindex [dict get $ring "$band,$vc,$isink"] 1] }

# ---- 1. band search for every ratio ---------------------------------------------------------------------------
foreach n $ratios { dict set st $n [dict create lo 0 hi 63 below -1 above -1 done 0] }
for {set step 0} {$step < 6} {incr step} {
    set want {}
    foreach n $ratios {
        if {[dict get $st $n done]} continue
        set code [expr {$step == 0 ? [dict get $pkg BAND_RST] : ([dict get $st $n lo] + [dict get $st $n hi] + 1)/2}]
        dict set st $n code $code
        lappend want [list $code $vm]
    }
    ring_batch $want
    foreach n $ratios {
        if {[dict get $st $n done]} continue
        set code [dict get $st $n code]
        set c [expr {[fring $code $vm]*$mb*$tref}]
        if {$c > $n*$mb} {
            set a [dict get $st $n above]
            if {$a < 0 || $code < $a} { dict set st $n above $code }
            dict set st $n hi [expr {$code - 1}]
        } else {
            set b [dict get $st $n below]
            if {$b < 0 || $code > $b} { dict set st $n below $code }
            dict set st $n lo [expr {$code + 1}]
        }
        if {[dict get $st $n lo] > [dict get $st $n hi]} { dict set st $n done 1 }
    }
}
# every trial too fast: band 0 measured
set want {}
foreach n $ratios { if {[dict get $st $n below] < 0 && [dict get $st $n above] == 1} { lappend want [list 0 $vm] } }
ring_batch $want
set points {}
# what stops a point from being modelled: printed, the other points modelled, and the bench then fails
set problems {}
foreach n $ratios {
    set below [dict get $st $n below]; set above [dict get $st $n above]
    if {$below < 0 && $above == 1} {
        if {[fring 0 $vm]*$mb*$tref > $n*$mb} { set above 0 } else { set below 0 }
    }
    set target [expr {$n*$mb}]
    if {$below < 0 || $above < 0} {
        lappend problems "band search fails at N = $n (below $below, above $above): no band brackets [expr {$n*$fref/1e9}] GHz at V_M"
        puts "cal_fail_n$n = 1"
        continue
    }
    set da [expr {[fring $above $vm]*$mb*$tref - $target}]
    set db [expr {$target - [fring $below $vm]*$mb*$tref}]
    set near [expr {$da < $db ? $above : $below}]
    set other [expr {$da < $db ? $below : $above}]
    lappend points [list $n $near nearest]
    puts "search_n${n}_below = $below"
    puts "search_n${n}_above = $above"
    puts "search_n${n}_count_gap = [format %.3f [expr {abs($da - $db)}]]"
    if {abs($da - $db) <= 0.5} { lappend points [list $n $other neighbour] }
}

if {![llength $points]} { fail "no ratio calibrated: [join $problems {; }]" }

# ---- 2. gain, trim, lock point, local Kvco ---------------------------------------------------------------------
set want {}
foreach p $points { lassign $p n band; lappend want [list $band $va] [list $band $vb] }
ring_batch $want
set dv 0.02
set want {}
set pt [dict create]
foreach p $points {
    lassign $p n band pick
    set fa [fring $band $va]; set fm [fring $band $vm]; set fb [fring $band $vb]
    set dC [expr {($fb - $fa)*$mg*$tref}]
    if {$dC <= 0} { fail "N = $n band $band: gain count dC = $dC is not positive" }
    set trim [expr {int(round([dict get $pkg TRIM_K_X16]*$n/(16.0*$dC)))}]
    set trim_raw $trim
    set trim [expr {max([dict get $pkg TRIM_MIN], min([dict get $pkg TRIM_MAX], $trim))}]
    # the codes that the logic's gain count, within +-2 quarters of 4*dC, gives (DR-8)
    set tr [jarlo::trim_range $pkg $n $dC]
    set dr8_codes {}
    for {set c [dict get $tr trim_lo]} {$c <= [dict get $tr trim_hi]} {incr c} { if {$c != $trim} { lappend dr8_codes $c } }
    # lock point where the quadratic through V_A, V_M, V_B meets N*f_ref
    if {[catch {jarlo::lock_point $va $vm $vb $fa $fm $fb [expr {$n*$fref}]} x]} { fail "N = $n band $band: $x" }
    set vlock [format %.4f $x]
    if {$vlock < $vc_lo || $vlock > $vc_hi} {
        lappend problems "N = $n band $band ($pick): lock point $vlock V is outside the control window $vc_lo-$vc_hi V"
        puts [format "vlock_outside_window_n%d_b%02d = %s" $n $band $vlock]
        continue
    }
    dict set pt "$n,$band" [dict create n $n band $band pick $pick trim $trim trim_raw $trim_raw vlock $vlock \
        f_va $fa f_vm $fm f_vb $fb dr8_codes $dr8_codes]
    lappend want [list $band [format %.4f [expr {$vlock - $dv}]]] [list $band [format %.4f [expr {$vlock + $dv}]]]
    if {$do_noise && $pick eq "nearest"} {
        lappend want [list $band $vlock] [list $band $vlock 2e-6]
    }
}
if {![dict size $pt]} { fail "no point has its lock point in the control window: [join $problems {; }]" }
ring_batch $want
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    set band [dict get $q band]; set vl [dict get $q vlock]
    set lo [format %.4f [expr {$vl - $dv}]]; set hi [format %.4f [expr {$vl + $dv}]]
    set kv [expr {([fring $band $hi] - [fring $band $lo])/($hi - $lo)}]
    if {$kv <= 0} { fail "N = [dict get $q n] band $band: local Kvco $kv is not positive" }
    dict set pt $key kvco $kv
}

# ---- 3. pump current at each point's trim, vcp at the lock point ------------------------------------------------
proc trim_alters {code} {
    set out {}
    for {set i 0} {$i < $::tbits} {incr i} { lappend out "alter vtrim$i dc = [expr {($code >> $i) & 1 ? $::vdd : 0}]" }
    return [join $out \n]
}
set deck [file join $dir pump_iv.sp]
set f [open $deck w]
puts $f "* Jarlo pump: up and dn current at each point's trim, vcp at its lock point (generated by bench/model/model.tcl)"
puts $f ".include $hdr"
puts $f ".include $nl"
puts $f [jarlo::supplies]
puts $f "Vup up 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)"
puts $f "Vupb upb 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})"
puts $f "Vdn dn 0 PWL(0 0 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)"
puts $f "Vdnb dnb 0 PWL(0 {vdd} 5n {vdd} 5.02n 0 6n 0 6.02n {vdd})"
puts $f "Ven en 0 {vdd}"
puts $f [jarlo::bus trim [dict get $pkg TRIM_RST] $tbits]
puts $f "Vvcp vcp 0 $vm"
puts $f "Xcp vdd vss up upb dn dnb en $trim_ports vcp jarlo_cp"
# gshunt 1e-10 S from every node (35 pA at mid-window against the pump's 50-250 uA), as the detector
# bench: without it the operating point at tt -40 C rscale 1.2 is not found (source stepping fails)
puts $f ".options method=trap gshunt=1e-10"
puts $f ".control"
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    # the point's trim, then the other codes of its DR-8 range
    foreach {code tag} [concat [list [dict get $q trim] ""] [concat {*}[lmap c [dict get $q dr8_codes] {list $c _c$c}]]] {
        puts $f [trim_alters $code]
        puts $f "alter vvcp dc = [dict get $q vlock]"
        puts $f "tran 2p 6.5n"
        puts $f "meas tran iup avg i(vvcp) from=1.4n to=2.0n"
        puts $f "meas tran idn avg i(vvcp) from=5.4n to=6.0n"
        puts $f "meas tran i0 avg i(vvcp) from=0.4n to=0.9n"
        puts $f "echo PUMP_[dict get $q n]_[dict get $q band]$tag \$&iup \$&idn \$&i0"
    }
}
puts $f ".endc"
puts $f ".end"
close $f
run_decks [list $deck]
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    lassign [result $deck PUMP_[dict get $q n]_[dict get $q band] 3] iup idn i0
    # i(vvcp): current into the source's + node; the pump's up current flows into vcp, out of the source
    dict set pt $key icp_up [expr {abs($iup - $i0)}]
    dict set pt $key icp_dn [expr {abs($idn - $i0)}]
    if {[dict get $pt $key icp_up] < 1e-7 || [dict get $pt $key icp_dn] < 1e-7} {
        fail "pump at $key: no current (up $iup, dn $idn A)"
    }
    set it {}
    foreach c [dict get $q dr8_codes] {
        lassign [result $deck PUMP_[dict get $q n]_[dict get $q band]_c$c 3] iup idn i0
        set u [expr {abs($iup - $i0)}]; set d [expr {abs($idn - $i0)}]
        if {$u < 1e-7 || $d < 1e-7} { fail "pump at $key, code $c: no current (up $iup, dn $idn A)" }
        lappend it $c [list $u $d]
    }
    dict set pt $key icp_trims $it
}

# ---- 4. detector and pump at the lock point: the reference spur's current ---------------------------------------
set tdel 1e-9
set tstop [expr {$tdel + 2.5*$tref}]
set spur_decks {}
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    foreach off {0 5e-12} {
        set name "spur_[dict get $q n]_[dict get $q band]_[expr {int($off*1e12)}]"
        set deck [file join $dir $name.sp]
        set f [open $deck w]
        puts $f "* Jarlo detector and pump at N [dict get $q n] band [dict get $q band], fdiv $off s after the reference (generated by bench/model/model.tcl)"
        puts $f ".include $hdr"
        puts $f ".include $nl"
        puts $f [jarlo::supplies]
        puts $f "Vrefs refs 0 PULSE(0 {vdd} $tdel 20p 20p [expr {0.5*$tref - 20e-12}] $tref)"
        puts $f "Rrefs refs ref {200}"
        puts $f "Vfdiv fdiv 0 PULSE(0 {vdd} [expr {$tdel + $off}] 20p 20p [expr {0.5*$tref - 20e-12}] $tref)"
        puts $f "* the detector held in reset for its operating point (its flip-flops have no DC state), released at 0.5 ns"
        puts $f "Vrst rst 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)"
        puts $f "Ven en 0 {vdd}"
        puts $f [jarlo::bus trim [dict get $q trim] $tbits]
        puts $f "Vvcp vcp 0 [dict get $q vlock]"
        puts $f "Xpfd vdd vss ref fdiv rst up upb dn dnb late jarlo_pfd"
        puts $f "Xcp vdd vss up upb dn dnb en $trim_ports vcp jarlo_cp"
        puts $f "Cwu up vss {0.15f*wire}\nCwd dn vss {0.15f*wire}\nCwub upb vss {0.15f*wire}\nCwdb dnb vss {0.15f*wire}"
        puts $f ".options method=trap gshunt=1e-10"
        puts $f ".save i(vvcp) v(up) v(dn)"
        puts $f ".tran 0.5p $tstop 0 5p"
        puts $f ".control"
        puts $f "run"
        puts $f "set numdgt=15"
        puts $f "meas tran uw trig v(up) val=[expr {0.5*$vdd}] rise=2 targ v(up) val=[expr {0.5*$vdd}] fall=2"
        puts $f "meas tran dw trig v(dn) val=[expr {0.5*$vdd}] rise=2 targ v(dn) val=[expr {0.5*$vdd}] fall=2"
        puts $f "echo SPUR \$&uw \$&dw"
        puts $f "linearize i(vvcp)"
        puts $f "wrdata $name.dat i(vvcp)"
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend spur_decks $deck
        dict set pt $key spur_$off [file join $dir $name.dat]
    }
}
run_decks $spur_decks
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    lassign [result [file join $dir "spur_[dict get $q n]_[dict get $q band]_0.sp"] SPUR 2] uw dw
    dict set pt $key pulse_up_ps [expr {$uw*1e12}]
    dict set pt $key pulse_dn_ps [expr {$dw*1e12}]
}

# ---- 5. noise ---------------------------------------------------------------------------------------------------
set noise_missing [list "ring devices" "band DAC" "PTAT" "pump" "filter resistors" "reference source resistance" "divider" "detector"]
if {$do_noise} {
    set ndecks {}
    foreach key [dict keys $pt] {
        set q [dict get $pt $key]
        if {[dict get $q pick] ne "nearest"} continue
        set n [dict get $q n]; set band [dict get $q band]; set vl [dict get $q vlock]
        set vibl [vib $band $vl]
        set name "noise_${n}_$band"
        set deck [file join $dir $name.sp]
        set f [open $deck w]
        puts $f "* Jarlo bias noise at N $n band $band: band DAC and PTAT into the tail held at $vibl V, and the pump"
        puts $f "* with up and dn on at trim [dict get $q trim], vcp at $vl V (generated by bench/model/model.tcl)"
        puts $f ".include $hdr"
        puts $f ".include $nl"
        puts $f [jarlo::supplies]
        puts $f [jarlo::bus b $band 6]
        puts $f "Xdac vdd vss b0 b1 b2 b3 b4 b5 ibd jarlo_banddac"
        puts $f "Xptat vdd vss ibp jarlo_ptat"
        puts $f "Vhd ibd 0 DC $vibl"
        puts $f "Vhp ibp 0 DC $vibl"
        puts $f "* the held outputs' currents as voltages (1 V per A, noiseless controlled sources)"
        puts $f "Hd nd 0 Vhd 1"
        puts $f "Hp np 0 Vhp 1"
        puts $f "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 {vdd}\nVdnb dnb 0 0\nVen en 0 {vdd}"
        puts $f [jarlo::bus trim [dict get $q trim] $tbits]
        puts $f "Vvcp vcp 0 DC $vl"
        puts $f "Hc nc 0 Vvcp 1"
        puts $f "Xcp vdd vss up upb dn dnb en $trim_ports vcp jarlo_cp"
        puts $f "* the noise analyses' input (its gain is not used)"
        puts $f "Vnin nin 0 DC 0 AC 1\nRnin nin 0 1k"
        puts $f "* gshunt 1e-10 S (noiseless) from every node: without it the operating point at ss -40 C is not"
        puts $f "* found (source stepping fails; the pump's off trim legs), as in the pump's own deck; where even"
        puts $f "* that fails, the deck is run again at 1e-9 S (run_noise_decks)"
        puts $f ".options gshunt=1e-10"
        puts $f ".control"
        puts $f "set numdgt=15"
        set k 1
        foreach {tag node} {DAC nd PTAT np PUMP nc} {
            puts $f "noise v($node) Vnin dec 5 1e6 1e8"
            puts $f "wrdata ${name}_$tag.dat noise$k.onoise_spectrum"
            incr k 2
        }
        puts $f "echo NOISE done 1"
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend ndecks $deck
        # the reference's 200 ohm into the detector's input, in a deck of its own: the detector held in reset
        # has no operating point at ss -40 C without a shunt (1e-10 S: nothing beside 200 ohm)
        set name "refnoise_${n}_$band"
        set deck [file join $dir $name.sp]
        set f [open $deck w]
        puts $f "* Jarlo reference source resistance into the detector's input at mid-swing (generated by bench/model/model.tcl)"
        puts $f ".include $hdr"
        puts $f ".include $nl"
        puts $f [jarlo::supplies]
        puts $f "Vrefm refm 0 DC [expr {0.5*$vdd}]\nRrefs refm ref 200\nVfd fdiv 0 0\nVrst rst 0 {vdd}"
        puts $f "Xpfd vdd vss ref fdiv rst up2 upb2 dn2 dnb2 late jarlo_pfd"
        puts $f "Vnin nin 0 DC 0 AC 1\nRnin nin 0 1k"
        puts $f ".options gshunt=1e-10"
        puts $f ".control"
        puts $f "noise v(ref) Vnin dec 5 1e6 1e12"
        puts $f "echo REFN \$&noise2.onoise_total"
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend ndecks $deck
    }
    run_noise_decks $ndecks
    foreach key [dict keys $pt] {
        set q [dict get $pt $key]
        if {[dict get $q pick] ne "nearest"} continue
        set vn [result [file join $dir "refnoise_[dict get $q n]_[dict get $q band].sp"] REFN 1]
        # timing noise of a reference edge: the node's noise voltage over the edge's slope (VDD in 20 ps)
        dict set pt $key ref_sigma_t [expr {$vn/($vdd/20e-12)}]
    }

    # The ring's impulse sensitivity at each ratio's nearest band, vcp at the lock point: K small charge kicks
    # into node n0 of one transient, each kick_cycles cycles after the last and a 1/K cycle later in phase,
    # against the same transient without kicks; the ring's node voltages where each kick landed (the cycle's
    # bias points) from the run without kicks. Step cap 1.25 ps: 200 steps a period at 4 GHz (specification).
    set K 24
    # 4 cycles from a kick to the next (the delay is read 3.5 cycles after it; the ring's amplitude settles
    # within a cycle or two), after 20 cycles of settling (as the ring runs for the frequency)
    set kick_cycles 4
    # 0.45 fC: about 2 ps of edge shift a kick on the tripled ring nodes, 1 % of a period (linear), so that the
    # step error of the edge times stays small beside it; 0.05 fC on the tripled nodes scattered the readings by a
    # fifth of their size and inflated the ring term
    set qkick 0.45e-15
    # the kicks' charge is centred 2 ps after each kick time (triangles of 4 ps)
    set kick_centroid 2e-12
    set idecks {}
    foreach key [dict keys $pt] {
        set q [dict get $pt $key]
        if {[dict get $q pick] ne "nearest"} continue
        set n [dict get $q n]; set band [dict get $q band]; set vl [dict get $q vlock]
        set tosc [expr {1.0/[fring $band $vl]}]
        set t0 [expr {20*$tosc}]
        set kt {}
        for {set j 0} {$j < $K} {incr j} { lappend kt [expr {$t0 + $j*($kick_cycles + 1.0/$K)*$tosc}] }
        set tend [expr {[lindex $kt end] + ($kick_cycles + 2)*$tosc}]
        dict set pt $key isf_times $kt
        foreach kind {ref kick} {
            set name "isf_${kind}_${n}_$band"
            set deck [file join $dir $name.sp]
            set f [open $deck w]
            puts $f "* Jarlo ring impulse sensitivity, N $n band $band, vc = $vl V: $kind run (generated by bench/model/model.tcl)"
            puts $f ".include $hdr"
            puts $f ".include $nl"
            puts $f ".include [file join $root spice jarlo_ring.sp]"
            puts $f [jarlo::supplies]
            puts $f [jarlo::bus b $band 6]
            puts $f "Vvc vc 0 $vl"
            puts $f "Xring vdd vss vc b0 b1 b2 b3 b4 b5 ck0 ck90 ck180 ck270 t0 t90 t180 t270 jarlo_ring"
            puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
            if {$kind eq "kick"} {
                # triangular pulses of 4 ps, peak qkick/2 ps: qkick each, into n0
                set pwl "0 0"
                foreach t $kt {
                    append pwl [format " %.6e 0 %.6e %.6e %.6e 0" $t [expr {$t + 2e-12}] [expr {$qkick/2e-12}] [expr {$t + 4e-12}]]
                }
                puts $f "Ikick 0 xring.n0 PWL($pwl)"
            }
            puts $f ".ic [jarlo::ring_kick xring $vdd]"
            # rshunt 10 Gohm as the ring's own runs: without it the operating point at ss -40 C falls back to
            # a transient op that ran 10 CPU minutes without ending
            puts $f ".options method=trap reltol=1e-4 rshunt=1e10"
            puts $f ".save v(ck0) v(xring.n0) v(xring.n90) v(xring.n180) v(xring.n270) v(xring.ib)"
            puts $f ".tran 0.5p [format %.6e $tend] 0 1.25p"
            puts $f ".control"
            puts $f "run"
            puts $f "set numdgt=15"
            puts $f "wrdata $name.dat v(ck0)"
            if {$kind eq "ref"} {
                puts $f "wrdata ${name}_bias.dat v(xring.n0) v(xring.n90) v(xring.n180) v(xring.n270) v(xring.ib)"
            }
            puts $f ".endc"
            puts $f ".end"
            close $f
            lappend idecks $deck
        }
    }
    run_decks $idecks
    # Take each bias point from the run without kicks where its kick landed. The kicked run drifts from that run
    # by the delay its earlier kicks left (up to 18 ps, 1.5 kick spacings, at ss -40 C), and read at the kick
    # times the bias points slid off the kicks' phases where the sensitivity and the noise both change fastest.
    foreach key [dict keys $pt] {
        set q [dict get $pt $key]
        if {[dict get $q pick] ne "nearest"} continue
        set n [dict get $q n]; set band [dict get $q band]
        set spec [file join $dir "isf_bias_${n}_$band.json"]
        set f [open $spec w]
        puts $f "{\"ref\": \"[file join $dir isf_ref_${n}_$band.dat]\", \"kick\": \"[file join $dir isf_kick_${n}_$band.dat]\","
        puts $f " \"bias\": \"[file join $dir isf_ref_${n}_${band}_bias.dat]\", \"level\": [json_num $vm],"
        puts $f " \"centroid\": [json_num $kick_centroid], \"times\": \[[join [lmap t [dict get $q isf_times] {json_num $t}] {, }]\]}"
        close $f
        set here [pwd]; cd $root
        set rc [catch {exec $python -m model.kick_bias $spec > [file rootname $spec].log 2>@1}]
        cd $here
        if {$rc} { fail "model.kick_bias on $spec: [log_of [file rootname $spec]]" }
        # pass the phases on as printed, so that the model weights the points by exactly these landings
        dict set pt $key isf_phases [result [file rootname $spec] PHASES $K]
    }
    # .noise at each bias point: the four ring nodes held at the cycle's voltages, the current into n0 sensed
    set rdecks {}
    foreach key [dict keys $pt] {
        set q [dict get $pt $key]
        if {[dict get $q pick] ne "nearest"} continue
        set n [dict get $q n]; set band [dict get $q band]; set vl [dict get $q vlock]
        set ref [file join $dir "isf_bias_${n}_$band"]
        set name "ringnoise_${n}_$band"
        set deck [file join $dir $name.sp]
        set f [open $deck w]
        puts $f "* Jarlo ring noise at the cycle's bias points, N $n band $band, vc = $vl V (generated by bench/model/model.tcl)"
        puts $f ".include $hdr"
        puts $f ".include $nl"
        puts $f ".include [file join $root spice jarlo_ring.sp]"
        puts $f [jarlo::supplies]
        puts $f [jarlo::bus b $band 6]
        puts $f "Vvc vc 0 $vl"
        puts $f "Xring vdd vss vc b0 b1 b2 b3 b4 b5 ck0 ck90 ck180 ck270 t0 t90 t180 t270 jarlo_ring"
        puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
        # the tail ib is held too, so that the band DAC's and the PTAT's noise (their own sources in the
        # model) flows into its holder and is not counted again as the ring's
        lassign [result $ref BIAS0 5] b0 b90 b180 b270 bib
        puts $f "Vh0 xring.n0 0 DC $b0\nVh90 xring.n90 0 DC $b90\nVh180 xring.n180 0 DC $b180\nVh270 xring.n270 0 DC $b270"
        puts $f "Vhib xring.ib 0 DC $bib"
        puts $f "* the current into n0 as a voltage (1 V per A, a noiseless controlled source)"
        puts $f "Hs0 s0 0 Vh0 1"
        puts $f "Vnin nin 0 DC 0 AC 1\nRnin nin 0 1k"
        puts $f ".options rshunt=1e10"
        puts $f ".control"
        puts $f "set numdgt=15"
        for {set j 0} {$j < $K} {incr j} {
            lassign [result $ref BIAS$j 5] b0 b90 b180 b270 bib
            puts $f "alter vh0 dc = $b0\nalter vh90 dc = $b90\nalter vh180 dc = $b180\nalter vh270 dc = $b270\nalter vhib dc = $bib"
            puts $f "noise v(s0) Vnin dec 5 1e6 1e8"
            puts $f "wrdata ${name}_$j.dat noise[expr {2*$j + 1}].onoise_spectrum"
        }
        puts $f "echo RNOISE done 1"
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend rdecks $deck
    }
    run_noise_decks $rdecks

    # The divider's and the detector's own timing noise (design review, model-noise): each gate on the path of
    # the edge that the loop compares, its output's noise at its switching point over the slope of its edge.
    # One transient: jarlo_div at N = 16 on an ideal 4 GHz clock (15 ps edges; the ring's tap noise is the
    # ring's), jarlo_pfd with the reference through 200 ohm and the real pump at TRIM_RST as its load; the
    # times and slopes (20 %-80 % of VDD around the 50 % crossing) of every stage's output on the path to the
    # first fdiv rising edge and of the detector's up and dn paths after it. Then one deck a stage: its
    # switching input held by a source swept for the 50 % point of its output, its other inputs held at the
    # level they have during the edge, every other node of the circuit but the stage's and its load's held at
    # its value in the transient at the instant the stage's output crosses 50 % (bench/model/edge_hold.py:
    # the charge on it holds it during the edge; solved whole at a mid-level clock, the TSPC stages' dynamic
    # nodes have nothing holding them and ngspice finds no operating point at ss -40 C), `.noise` of the
    # output from 1 MHz to 1 THz (the stage's own noise; the held input takes the stages before it). The
    # total over the band is the noise the stage's output settles to at its switching point, more than the
    # share an edge of a few ps integrates: an upper estimate. The stages' timing noises are taken as
    # independent; divider and detector each a white timing noise a reference cycle at the detector's input,
    # as the reference's 200 ohm.
    # stage: name, output, switching input, {held node level} (levels during the edge), path
    set stages {
        {y2   xdiv.xpre.y2  ck            {xdiv.xpre.x2 vdd}  div}
        {q2b  xdiv.xpre.q2b xdiv.xpre.y2  {ck vdd}            div}
        {ckp  xdiv.ckp      xdiv.xpre.q2b {}                  div}
        {ckb  xdiv.xcnt.ckb xdiv.ckp      {}                  div}
        {yf   xdiv.xcnt.yf  xdiv.xcnt.ckb {xdiv.xcnt.xf vdd}  div}
        {f    xdiv.xcnt.f   xdiv.xcnt.yf  {xdiv.xcnt.ckb vdd} div}
        {fb   xdiv.xcnt.fb  xdiv.xcnt.f   {}                  div}
        {fdiv fdiv          xdiv.xcnt.fb  {}                  div}
        {yd   xpfd.yd       xpfd.xd       {fdiv vdd}          pfd}
        {dn   dn            xpfd.ya_d     {}                  pfd}
        {yu   xpfd.yu       xpfd.xu       {ref vdd}           pfd}
        {up   up            xpfd.ya_u     {}                  pfd}
    }
    # the path's fixed parts of a deck: clock, reset and divider ratio (P = 4, S = 0), detector, pump
    proc edge_bench {tran} {
        global hdr nl root pkg tbits trim_ports vm
        set o {}
        lappend o ".include $hdr" ".include $nl" ".include [file join $root spice jarlo_div.sp]" [jarlo::supplies]
        if {$tran} {
            lappend o "Vck ck 0 PULSE(0 {vdd} 0.3n 15p 15p 110p 250p)" "Vrst rst 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)"
            lappend o "Vrefs refs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)" "Vprst prst 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)"
        } else {
            lappend o "Vrst rst 0 0" "Vrefs refs 0 0" "Vprst prst 0 0"
        }
        lappend o "Vp0 p0 0 0\nVp1 p1 0 0\nVp2 p2 0 {vdd}\nVs0 s0 0 0\nVs1 s1 0 0"
        lappend o "Xdiv vdd vss ck rst p0 p1 p2 s0 s1 fdiv jarlo_div" "Rrefs refs ref 200"
        lappend o "Xpfd vdd vss ref fdiv prst up upb dn dnb late jarlo_pfd"
        lappend o "Ven en 0 {vdd}" [jarlo::bus trim [dict get $pkg TRIM_RST] $tbits] "Vvcp vcp 0 $vm"
        lappend o "Xcp vdd vss up upb dn dnb en $trim_ports vcp jarlo_cp"
        lappend o "Cwu up vss {0.15f*wire}\nCwd dn vss {0.15f*wire}\nCwub upb vss {0.15f*wire}\nCwdb dnb vss {0.15f*wire}"
        return [join $o \n]
    }
    set deck [file join $dir edge_tran.sp]
    set f [open $deck w]
    puts $f "* Jarlo divider and detector edges: times and slopes of every stage on the compared edges' paths (generated by bench/model/model.tcl)"
    puts $f [edge_bench 1]
    puts $f ".options method=trap gshunt=1e-10"
    puts $f "* every node saved: the edge-noise decks hold the circuit at its state at each stage's edge"
    puts $f ".tran 0.5p 5.5n 0 1p"
    puts $f ".control"
    puts $f "run"
    puts $f "set filetype=binary"
    puts $f "write edge_tran.raw"
    puts $f "set numdgt=15"
    set lo [expr {0.2*$vdd}]; set mid [expr {0.5*$vdd}]; set hi [expr {0.8*$vdd}]
    puts $f "meas tran tfd when v(fdiv)=$mid rise=1"
    puts $f "meas tran tref when v(ref)=$mid rise=1"
    puts $f "let tw = tfd - 500p"
    puts $f "let te = tfd + 20p"
    foreach st $stages {
        lassign $st nm out sw held path
        # the divider's stages: their last crossing in the 500 ps before fdiv rises; the detector's: their
        # first after fdiv (dn path) or the reference (up path) rises
        if {$path eq "div"} {
            set win "cross=LAST from=\$&tw to=\$&te"
        } else {
            set win "cross=1 from=\$&[expr {$nm in {yu up} ? "tref" : "tfd"}]"
        }
        puts $f "meas tran t_$nm when v($out)=$mid $win"
        puts $f "meas tran l_$nm when v($out)=$lo $win"
        puts $f "meas tran h_$nm when v($out)=$hi $win"
        puts $f "let s_$nm = [expr {$hi - $lo}]/abs(h_$nm - l_$nm)"
        puts $f "echo EDGE_$nm \$&t_$nm \$&s_$nm"
    }
    puts $f "echo EDGE_ref \$&tfd \$&tref"
    puts $f ".endc"
    puts $f ".end"
    close $f
    # the transient first: the edge decks hold the circuit at its state at each stage's edge
    set tr $deck
    run_decks [list $tr]
    set edecks {}
    foreach st $stages {
        lassign $st nm out sw held path
        set t_edge [lindex [result $tr EDGE_$nm 2] 0]
        set deck [file join $dir edge_noise_$nm.sp]
        set f [open $deck w]
        puts $f "* Jarlo $path stage $nm: noise of $out at its switching point, $sw swept (generated by bench/model/model.tcl)"
        set body [edge_bench 0]
        # the clock: swept when it is the stage's input, held at its level during the edge, else low
        if {$sw ne "ck" && ![dict exists $held ck]} { append body "\nVck ck 0 0" }
        puts $f $body
        puts $f "Vsw $sw 0 DC 0"
        set k 0
        dict for {node lvl} $held { puts $f "Vh$k $node 0 DC {$lvl}"; incr k }
        puts $f "Vnin nin 0 DC 0 AC 1\nRnin nin 0 1k"
        close $f
        # every node outside the stage and its load held at its value in the transient at the instant the
        # stage's output crosses 50 % (the charge on it holds it during the edge), the free nodes started
        # there: the whole circuit solved at a mid-level clock has no operating point at ss -40 C (its TSPC
        # stages' dynamic nodes held by nothing; bench/model/edge_hold.py, notes/failures.md); an instance with
        # every node held (the pump in all but the detector's output stages' decks) is left out
        if {[catch {exec $python [file join $root bench model edge_hold.py] $deck --raw [file join $dir edge_tran.raw] \
                        --time $t_edge --out $out} hdeck]} { fail "edge_hold.py on $deck: $hdeck" }
        set f [open $deck w]
        puts $f $hdeck
        puts $f ".options gshunt=1e-10"
        puts $f ".control"
        puts $f "set numdgt=15"
        puts $f "dc Vsw $vdd 0 -0.01"
        puts $f "meas dc vt when v($out)=$mid"
        puts $f "set vts = \$&vt"
        puts $f "alter Vsw dc = \$vts"
        puts $f "op"
        puts $f "let vo = v($out)"
        puts $f "echo EDGEOP \$vts \$&vo"
        puts $f "noise v($out) Vnin dec 10 1e6 1e12"
        puts $f "echo EDGEN \$&noise2.onoise_total"
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend edecks $deck
    }
    run_noise_decks $edecks
    # (the edges' times are checked for presence only: the reference period tref is not theirs)
    lassign [result $tr EDGE_ref 2] edge_t_fdiv edge_t_ref
    set prev 0
    set edge_div {}; set edge_pfd {}
    foreach st $stages {
        lassign $st nm out sw held path
        lassign [result $tr EDGE_$nm 2] t sl
        # the divider's path must cross in order (each stage after the one that drives it)
        if {$path eq "div"} {
            if {$t < $prev} { fail "edge_tran: stage $nm crosses at $t s, before the stage that drives it ($prev s)" }
            set prev $t
        }
        if {!($sl > 0)} { fail "edge_tran: stage $nm has slope $sl V/s" }
        set nd [file join $dir edge_noise_$nm.sp]
        lassign [result $nd EDGEOP 2] vt vo
        if {abs($vo - $mid) > 0.1*$vdd} { fail "$nd: the stage's output sits at $vo V, not near $mid V" }
        set vn [result $nd EDGEN 1]
        puts [format "edge_%s_slope_mv_per_ps = %.2f" $nm [expr {$sl*1e-9}]]
        puts [format "edge_%s_noise_mv = %.3f" $nm [expr {$vn*1e3}]]
        lappend edge_$path [list $vn $sl]
    }
    set noise_missing {}
}

# ---- the model --------------------------------------------------------------------------------------------------
set items {}
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    set n [dict get $q n]; set band [dict get $q band]
    set s "{\"n\": $n, \"band\": $band, \"pick\": \"[dict get $q pick]\", \"trim\": [dict get $q trim]"
    foreach k {f_va f_vm f_vb vlock kvco icp_up icp_dn} { append s ", \"$k\": [json_num [dict get $q $k]]" }
    append s ", \"icp_trims\": {[join [lmap {c ud} [dict get $q icp_trims] {format {"%d": [%s, %s]} $c [json_num [lindex $ud 0]] [json_num [lindex $ud 1]]}] {, }]}"
    append s ", \"spur_files\": \[\"[dict get $q spur_0]\", \"[dict get $q spur_5e-12]\"\], \"spur_offsets\": \[0, 5e-12\]"
    append s ", \"spur_window\": \[[json_num [expr {$tstop - $tref}]], [json_num $tstop]\]"
    if {$do_noise && [dict get $q pick] eq "nearest"} {
        set vl [dict get $q vlock]
        set ki [expr {abs([fring $band $vl 2e-6] - [fring $band $vl])/2e-6}]
        set duty [expr {0.5*([dict get $q pulse_up_ps] + [dict get $q pulse_dn_ps])*1e-12/$tref}]
        append s ", \"noise_files\": {\"dac\": \"[file join $dir noise_${n}_${band}_DAC.dat]\", \"ptat\": \"[file join $dir noise_${n}_${band}_PTAT.dat]\", \"pump\": \"[file join $dir noise_${n}_${band}_PUMP.dat]\"}"
        append s ", \"k_i\": [json_num $ki], \"pump_duty\": [json_num $duty], \"ref_sigma_t\": [json_num [dict get $q ref_sigma_t]]"
        append s ", \"edge_noise\": {\"divider\": \[[join [lmap e $edge_div {format {[%s, %s]} [json_num [lindex $e 0]] [json_num [lindex $e 1]]}] {, }]\]"
        append s ", \"detector\": \[[join [lmap e $edge_pfd {format {[%s, %s]} [json_num [lindex $e 0]] [json_num [lindex $e 1]]}] {, }]\]}"
        set rf {}
        for {set j 0} {$j < $K} {incr j} { lappend rf "\"[file join $dir ringnoise_${n}_${band}_$j.dat]\"" }
        append s ", \"isf\": {\"ref\": \"[file join $dir isf_ref_${n}_$band.dat]\", \"kick\": \"[file join $dir isf_kick_${n}_$band.dat]\""
        append s ", \"times\": \[[join [lmap t [dict get $q isf_times] {json_num $t}] {, }]\], \"q\": [json_num $qkick]"
        append s ", \"phases\": \[[join [dict get $q isf_phases] {, }]\]"
        append s ", \"level\": [json_num $vm], \"noise_files\": \[[join $rf {, }]\]}"
    }
    append s "}"
    lappend items $s
}
set js [file join $dir measured.json]
set f [open $js w]
puts $f "{\"corner\": \"$corner\", \"temp\": $temp, \"vdd\": $vdd, \"rscale\": $rscale, \"cscale\": $cscale,"
puts $f " \"netlist\": \"$nl\", \"pkg\": \"[file join $root rtl jarlo_pkg.sv]\","
puts $f " \"noise_missing\": \[[join [lmap m $noise_missing {format {"%s"} $m}] {, }]\],"
puts $f " \"points\": \[\n  [join $items ",\n  "]\n\]}"
close $f

set png [expr {[info exists env(JARLO_MODEL_PNG)] ? "--png $env(JARLO_MODEL_PNG)" : ""}]
if {[catch {exec $python -m model.run $js {*}$png 2>@1} out]} { puts $out; fail "the model failed (see above)" }
puts $out
foreach key [dict keys $pt] {
    set q [dict get $pt $key]
    set nm [format "n%d_b%02d" [dict get $q n] [dict get $q band]]
    puts "trim_unclamped_$nm = [dict get $q trim_raw]"
    puts "pulse_up_ps_$nm = [format %.2f [dict get $q pulse_up_ps]]"
    puts "pulse_dn_ps_$nm = [format %.2f [dict get $q pulse_dn_ps]]"
}
puts "noise_measured = $do_noise"
puts "points_not_modelled = [llength $problems]"
if {$do_noise} { puts "noise_gshunt_reruns = $noise_gshunt_reruns" }
puts "ngspice_runs = $ncount"
puts "ngspice_cpu_s = [format %.1f $cpu_s]"
puts "bench_wall_s = [format %.1f [expr {([clock milliseconds] - $t_start)/1000.0}]]"
if {[llength $problems]} { fail "[llength $problems] point(s) not modelled: [join $problems {; }]" }
