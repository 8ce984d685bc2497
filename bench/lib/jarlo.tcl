# Shared procedures of Jarlo's Tcl bench generators: corner set-up, sources for the logic's codes,
# running ngspice and calling the measurement module. Sourced by bench/*/*.tcl.
namespace eval jarlo {
    # Step control of every deck that runs the ring near N x 250 MHz and must integrate it alike: the
    # calibration's ring runs (jarlo::ring_freq), the whole-loop deck (bench/loop/loop.tcl) and the cal bench
    # (bench/cal/cal.tcl). Trap at trtol 0.1 shortens the steps at the ring's edges, so the steps follow the
    # ring and not a grid fixed in time; at the default trtol every step sat at the cap and the ring was
    # pulled by the grid (notes/failures.md, whole loop).
    variable RING_CAP 2.9p
    variable RING_TRTOL 0.1
}

# Constants of rtl/jarlo_pkg.sv as a dict (each `localparam int NAME = VALUE;` on its own line).
proc jarlo::read_pkg {path} {
    set f [open $path]; set text [read $f]; close $f
    set d [dict create]
    foreach {- name value} [regexp -all -inline {localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;} $text] {
        dict set d $name $value
    }
    foreach need {M_B M_G BAND_RST TRIM_RST TRIM_MIN TRIM_MAX TRIM_K_X16} {
        if {![dict exists $d $need]} { error "rtl/jarlo_pkg.sv has no localparam $need" }
    }
    return $d
}

# Program and swallow counts of the pulse-swallow divider: N = 4P + S, S <= P, P 3-4.
proc jarlo::ps_of_n {n} {
    if {$n < 14 || $n > 18} { error "divide ratio $n is outside 14-18" }
    set p [expr {$n >= 16 ? 4 : 3}]
    return [list $p [expr {$n - 4*$p}]]
}

# The project's root (this file is bench/lib/jarlo.tcl) and the BSIM-CMG model that every bench loads: the
# kit's model evaluated with Newton voltage limiting and instance bypass (sim/osdi_limit.c, built by `make`
# into build/osdi; design review of the first whole loop, WL-1). Its converged answers equal the kit model's
# (bench/test_osdi_limit.py).
set jarlo::root [file normalize [file join [file dirname [info script]] .. ..]]
set jarlo::osdi [file join $jarlo::root build osdi bsimcmg_lim.osdi]

# The command prefix of the benches' many short ngspice runs (osc, drift, model, quad): nice 19, so that the
# whole-loop and cal runs (nice 0, the sign-off run's longest path) keep their cores, and one of N slots
# (bench/lib/slot.sh; N = JARLO_SLOTS, else the machine's online cores from getconf: not nproc, which counts
# OMP_NUM_THREADS, and the sign-off tool runs the benches with it at 1), shared by every bench of this
# repository's build folder, so that at most N of them are on the cores at once: with every bench run of the
# sign-off run started together, the benches' own JOBS put over a hundred runs on eight cores, where each
# ran in short slices (notes/failures.md, whole loop).
proc jarlo::bulk_prefix {} {
    if {[info exists ::env(JARLO_SLOTS)]} {
        set n $::env(JARLO_SLOTS)
    } elseif {[catch {exec getconf _NPROCESSORS_ONLN} n]} {
        error "jarlo::bulk_prefix: getconf _NPROCESSORS_ONLN failed: $n"
    }
    if {![string is integer -strict $n] || $n < 1} { error "jarlo::bulk_prefix: slot count '$n' is not a whole number >= 1" }
    return [list nice -n 19 sh [file join $jarlo::root bench lib slot.sh] [file join $jarlo::root build slots] $n]
}

# ngspice start-up file of a run folder: one thread, the limited BSIM-CMG. ngspice reads the .spiceinit of
# its working folder before the one that SPICE_USERINIT_DIR names, so every deck run in `dir` uses it.
proc jarlo::write_spiceinit {dir} {
    if {![file exists $jarlo::osdi]} { error "$jarlo::osdi is missing: run `make osdi` (or `make`) first" }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ngbehavior=hsa"
    puts $f "osdi $jarlo::osdi"
    close $f
}

proc jarlo::supplies {} {
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n* the lane driver's first stages (loads) have their own supply: not the PLL's power\nVddl vddl 0 {vdd}"
}

# Static sources for a bus NAME0..NAME(w-1), LSB first, holding the code.
proc jarlo::bus {name code width} {
    set out {}
    for {set i 0} {$i < $width} {incr i} {
        set lvl [expr {($code >> $i) & 1 ? "{vdd}" : "0"}]
        lappend out "V$name$i $name$i 0 $lvl"
    }
    return [join $out \n]
}

# One INVx4_ASAP7_75t_R (the lane driver's first stage) on each phase.
proc jarlo::phase_loads {nets} {
    set out {}
    foreach n $nets { lappend out "Xload_$n vss vddl $n y_$n INVx4_ASAP7_75t_R" }
    return [join $out \n]
}

# One such short run in the background: ngspice on `deck`, its output to `log`, behind jarlo::bulk_prefix.
# Returns the read end of a pipe that gives "rc=N" (ngspice's exit status) when the run ends; the caller
# reads it with a fileevent (bench/osc/ring.tcl, bench/quad/quad.tcl).
proc jarlo::bulk_open {deck log} {
    return [open [list | sh -c {d=$1; l=$2; shift 2; "$@" ngspice -b "$d" > "$l" 2>&1; echo "rc=$?"} sh $deck $log \
                      {*}[jarlo::bulk_prefix]] r]
}

# The .control lines that run a ring's transient to `tstop` (s) at step cap `cap` (s) and end it early: ngspice
# stops at `tchk` (s, `stop when`), takes the period from rising crossings e1..e2 of `node` at `vh`, and runs
# on only to 1.5 of those periods after crossing `b` (`stop when` again, `resume`), so that a run's length
# no longer rests on an estimate of its frequency. When crossing e2 has not come by tchk (a ring far slower
# than its estimate, or one that starts late) the run goes on to tstop; its measure of e2 then prints
# "Error: measure  chk_e2 ...", which the benches read as the early stop's own message, not a failure
# (jarlo::log_errors). The vector osc_stop holds where the run ends. With tchk "" or not below tstop the
# transient simply runs to tstop.
proc jarlo::ring_tran {tstop cap node vh e1 e2 b {tchk ""}} {
    if {$tchk ne "" && ![string is double -strict $tchk]} { error "jarlo::ring_tran: check time '$tchk' is not a number" }
    set ts [format %.6g $tstop]
    set tran [format "tran 1p %.6gn 0 %.6gp" [expr {$tstop*1e9}] [expr {$cap*1e12}]]
    if {$tchk eq "" || $tchk >= $tstop} { return [join [list $tran "let osc_stop = $ts"] \n] }
    set l {}
    lappend l [format "stop when time > %.6g" $tchk]
    lappend l $tran
    lappend l "let osc_stop = $ts"
    lappend l "let chk_e1 = 0"
    lappend l "let chk_e2 = 0"
    lappend l "meas tran chk_e1 when v($node)=$vh rise=$e1"
    lappend l "meas tran chk_e2 when v($node)=$vh rise=$e2"
    lappend l "if chk_e2 > chk_e1"
    lappend l "  let osc_stop = chk_e2 + [expr {$b - $e2 + 1.5}] * (chk_e2 - chk_e1) / [expr {$e2 - $e1}]"
    lappend l "end"
    lappend l "delete all"
    lappend l "if osc_stop < $ts"
    lappend l "  stop when time > \$&osc_stop"
    lappend l "end"
    lappend l "resume"
    return [join $l \n]
}
# An ngspice log's text with the early stop's own messages (jarlo::ring_tran) taken out, for the benches'
# search for error words: its measure of crossing e2 when that has not come by the check, and the
# "doAnalyses: ..." line that ngspice prints between a `stop when` that is met and "simulation interrupted"
# (usually "pause requested"; after a time point that it had to retry earlier in the run, the retry's
# "Too many iterations without convergence", though the run goes on: tt -40 C rscale 0.8, band 63 at VC_HI).
# The same line anywhere else stays, as does every other error.
proc jarlo::log_errors {text} {
    set text [regsub -all -line {^Error: measure\s+chk_e[12]\s.*$} $text {}]
    return [regsub -all {(condition met: stop[^\n]*\n)doAnalyses: [^\n]*\n((?:[ \t]*\n)*(?:tran )?simulation interrupted)} $text {\1\2}]
}

# Initial conditions that start the ring from one side (a differential ring at rest is metastable). Used
# without uic: the operating point is solved with these nodes held, so every bias starts settled. The nodes are
# held 0.42 VDD apart about mid-supply (0.29 and 0.71 VDD) with the polarity of a kick to the rails (n0 and n270
# low). A kick to the rails latches the cells' cross-coupled loads, and at -40 C the low bands took 3-4 ns to
# leave that state (ss -40 C rscale 1.2, band 0 at VC_LO: fifth rising crossing of p0 at 6.59 ns; 1.75 ns from
# this kick, the period over crossings 21-41 the same, 402.7 ps). The opposite polarity at mid-supply (n0 and
# n270 high) also started the nominal rings at once, but with the quad bench's mismatch seed jarlo-quad-13 at ss
# the ring stayed latched from it; from this kick seeds jarlo-quad-01 to -13 start within 1.2 ns (one-off runs
# of 2026-12-21; notes/failures.md, whole loop).
proc jarlo::ring_kick {inst vdd} {
    set hi [format %.4g [expr {0.71*$vdd}]]; set lo [format %.4g [expr {0.29*$vdd}]]
    return "v($inst.n0)=$lo v($inst.n180)=$hi v($inst.n90)=$hi v($inst.n270)=$lo"
}

# Lock point: the control voltage where the quadratic through (va, fa), (vm, fm), (vb, fb) meets target (Hz),
# the root nearer vm; va, vm, vb evenly spaced. Fails (error) when the curve never reaches the target.
proc jarlo::lock_point {va vm vb fa fm fb target} {
    set h [expr {$vm - $va}]
    set c2 [expr {($fa - 2*$fm + $fb)/(2*$h*$h)}]
    set c1 [expr {($fb - $fa)/(2*$h)}]
    set c0 [expr {$fm - $target}]
    if {abs($c2) < 1e-3*abs($c1)/$h} { return [expr {$vm - $c0/$c1}] }
    set disc [expr {$c1*$c1 - 4*$c2*$c0}]
    if {$disc < 0} { error "the ring's curve never reaches $target Hz" }
    set x1 [expr {(-$c1 + sqrt($disc))/(2*$c2)}]; set x2 [expr {(-$c1 - sqrt($disc))/(2*$c2)}]
    return [expr {$vm + (abs($x1) < abs($x2) ? $x1 : $x2)}]
}

# Run a deck in its folder; return the log text; fail on any ngspice error (it can exit 0 on an abort).
# The run's CPU seconds (user + system, from bash's `time`) are left in jarlo::last_cpu_s.
set jarlo::last_cpu_s 0
proc jarlo::ngspice {dir deck} {
    jarlo::ngspice_start $dir $deck
    return [jarlo::ngspice_wait $dir $deck]
}
# The same in two halves, so that a bench can do other work while a deck runs: ngspice_start launches the
# deck in the background (its log, its CPU record and, at the end, its exit code in DECK.rc);
# ngspice_wait polls for the exit code once a second and reads the run as jarlo::ngspice does.
proc jarlo::ngspice_start {dir deck} {
    set base [file rootname $deck]
    file delete -force $base.log $base.cpu $base.rc
    set here [pwd]
    cd $dir
    exec bash -c {TIMEFORMAT='%U %S'; { time ngspice -b "$0" > "$1" 2>&1 ; } 2> "$2"; echo $? > "$3"} \
        [file tail $deck] [file tail $base.log] [file tail $base.cpu] [file tail $base.rc] &
    cd $here
}
proc jarlo::ngspice_wait {dir deck} {
    set base [file rootname $deck]
    while {![file exists $base.rc] || [file size $base.rc] == 0} { after 1000 }
    set f [open $base.rc]; set rc [string trim [read $f]]; close $f
    set jarlo::last_cpu_s 0
    if {![catch {open $base.cpu} fc]} {
        set words [split [string trim [read $fc]]]; close $fc
        if {[llength $words] == 2 && [string is double -strict [lindex $words 0]]} {
            set jarlo::last_cpu_s [expr {[lindex $words 0] + [lindex $words 1]}]
        }
    }
    if {[catch {open $base.log} f]} { error "ngspice left no log for $deck" }
    set text [read $f]; close $f
    set errs [jarlo::log_errors $text]
    foreach bad {{Error} {error:} {Timestep too small} {simulation(s) aborted} {doAnalyses: } {Fatal}} {
        if {[string first $bad $errs] >= 0} { error "ngspice failed on $deck: '$bad' in $base.log" }
    }
    if {$rc ne "0"} { error "ngspice failed on $deck: exit code '$rc'" }
    return $text
}

# Call the measurement module's CLI; returns its one printed number.
proc jarlo::measure {python args} {
    set vs [jarlo::measure_list $python {*}$args]
    if {[llength $vs] != 1} { error "measurement printed no single number: $args: $vs" }
    return [lindex $vs 0]
}

# The same for a command that prints several numbers on one line; returns them as a list.
proc jarlo::measure_list {python args} {
    global root
    if {[catch {exec $python [file join $root bench measure.py] {*}$args} out]} {
        error "measurement failed: $args: $out"
    }
    set vs [split [string trim $out]]
    if {![llength $vs]} { error "measurement printed no number: $args" }
    foreach v $vs { if {![string is double -strict $v]} { error "measurement printed no number: $args: $out" } }
    return $vs
}

proc jarlo::log_value {text label} {
    if {![regexp -line "(?:^|\\s)$label\\s*=\\s*(\[0-9.eE+-\]+)" $text -> v]} { error "ngspice log has no '$label'" }
    return $v
}

# Transistor instances of the expanded deck (ngspice `listing e`), m counted once.
proc jarlo::count_devices {listing} {
    set f [open $listing]; set text [read $f]; close $f
    return [regexp -all -line {^\s*\d+\s*:\s*n\.} $text]
}

# Frequency (Hz) of the ring's 0-degree output after its buffer, at band code `band` and control voltage
# `vc`, each phase loaded by one INVx4_ASAP7_75t_R: mean of 20 periods after 20 periods of settling,
# trap, at most 2.9 ps a step (>= 80 steps a period up to 4.3 GHz, 69 at 5 GHz; near 4 GHz 250 ps is not a whole
# number of steps over a few periods: see the whole-loop deck's cap in bench/loop/loop.tcl).
proc jarlo::ring_freq_deck {dir hdr nl root vdd band vc tag {probe ""}} {
    set name [format "%s_b%02d_v%03d" $tag $band [expr {int(round($vc*1000))}]]
    set deck [file join $dir $name.sp]
    set dat  [file join $dir $name.dat]
    set f [open $deck w]
    puts $f "* Jarlo ring at band $band, vc = $vc V (generated by bench/lib/jarlo.tcl; do not edit)"
    puts $f ".include $hdr"
    puts $f ".include $nl"
    puts $f ".include [file join $root spice jarlo_ring.sp]"
    puts $f [jarlo::supplies]
    puts $f [jarlo::bus b $band 6]
    puts $f "Vvc vc 0 $vc"
    puts $f "Xring vdd vss vc b0 b1 b2 b3 b4 b5 ck0 ck90 ck180 ck270 t0 t90 t180 t270 jarlo_ring"
    puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
    puts $f ".ic [jarlo::ring_kick xring $vdd]"
    # rshunt: 10 Gohm from every node; without a shunt the operating point of the ring with its tap buffers
    # fails at ff -40 C (gmin and source stepping fail), and with the third-pass band bias 100 Gohm fails there
    # too (bench/osc/osc.sp.in). With the third-pass band bias, 10 Gohm reads -0.077 % against 1 Tohm and
    # 1 Gohm -0.81 % (tt, band 20 at V_M): the whole-loop and cal decks use the same 10 Gohm.
    puts $f ".options method=trap rshunt=1e10 trtol=$jarlo::RING_TRTOL"
    puts $f ".save v(ck0)[expr {$probe eq "" ? "" : " v(xring.$probe)"}]"
    puts $f ".control"
    # at most 20 ns (41 edges down to 2.05 GHz); the run ends 1.5 periods after edge 41 (jarlo::ring_tran,
    # checked at 7 ns: edge 10 has come by then above 1.5 GHz)
    puts $f [jarlo::ring_tran 20e-9 [expr {[string map {p e-12} $jarlo::RING_CAP]}] ck0 [expr {0.5*$vdd}] 5 10 41 7e-9]
    if {$probe ne ""} {
        # mean of the probed ring node over the measured periods
        puts $f "meas tran probe_e21 when v(ck0)=[expr {0.5*$vdd}] rise=21"
        puts $f "meas tran probe_e41 when v(ck0)=[expr {0.5*$vdd}] rise=41"
        puts $f "meas tran probe_mean avg v(xring.$probe) from=\$&probe_e21 to=\$&probe_e41"
    }
    puts $f "set numdgt=15"
    puts $f "wrdata $dat v(ck0)"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $deck
}
proc jarlo::ring_freq {dir hdr nl root vdd band vc python {tag cal}} {
    return [dict get [jarlo::ring_freqs $dir $hdr $nl $root $vdd $python [list [list $band $vc]] $tag] "$band,$vc"]
}
# Several such runs at once (`pairs`: a list of {band vc}), each its own ngspice process; returns a dict
# "band,vc" -> frequency (Hz). With `probe` (a node of the ring, e.g. ib) also "band,vc,probe" -> that
# node's mean voltage over the measured periods.
proc jarlo::ring_freqs {dir hdr nl root vdd python pairs {tag cal} {probe ""}} {
    set decks {}
    foreach pr $pairs {
        lassign $pr band vc
        set deck [jarlo::ring_freq_deck $dir $hdr $nl $root $vdd $band $vc $tag $probe]
        jarlo::ngspice_start $dir $deck
        lappend decks $band $vc $deck
    }
    set out [dict create]
    set err ""
    foreach {band vc deck} $decks {
        # every run is waited for, even after one failed, so none is left running
        if {[catch {jarlo::ngspice_wait $dir $deck} msg]} { if {$err eq ""} { set err $msg }; continue }
        if {$err ne ""} continue
        dict set out "$band,$vc" [jarlo::measure $python freq [file rootname $deck].dat --col ck0 \
                                      --level [expr {0.5*$vdd}] --settle 20 --periods 20]
        if {$probe ne ""} { dict set out "$band,$vc,probe" [jarlo::log_value $msg probe_mean] }
    }
    if {$err ne ""} { error $err }
    return $out
}

# Pump current (A) at trim code `code` with vcp held at `vc`: a 1 ns up pulse, then a 1 ns dn pulse, each
# current averaged over its last 0.6 ns (the pump's servo holds its dummy at vcp; the same drive as the
# pump's block bench, bench/cp/cp_block.tcl). Returns {I_up I_dn}, both positive; fails when either is not.
proc jarlo::pump_current {dir hdr nl vdd code vc {tag pump}} {
    set name [format "%s_c%03d_v%03d" $tag $code [expr {int(round($vc*1000))}]]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f "* Jarlo pump at code $code, vcp = $vc V (generated by bench/lib/jarlo.tcl; do not edit)"
    puts $f ".include $hdr"
    puts $f ".include $nl"
    puts $f "Vdd vdd 0 {vdd}"
    puts $f "Vss vss 0 0"
    puts $f "Vup up 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)"
    puts $f "Vupb upb 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})"
    puts $f "Vdn dn 0 pwl(0 0 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)"
    puts $f "Vdnb dnb 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 6n 0 6.02n {vdd})"
    puts $f "Ven en 0 {vdd}"
    puts $f [jarlo::bus trim $code 7]
    puts $f "Vcp vcp 0 $vc"
    puts $f "X1 vdd vss up upb dn dnb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp"
    puts $f ".options method=trap gshunt=1e-9"
    puts $f ".tran 2p 6.5n"
    puts $f ".control"
    puts $f "run"
    puts $f "meas tran iup avg i(vcp) from=1.4n to=2.0n"
    puts $f "meas tran idn avg i(vcp) from=5.4n to=6.0n"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set log [jarlo::ngspice $dir $deck]
    # current into vcp: positive while up sources, negative while dn sinks
    set iup [jarlo::log_value $log iup]
    set idn [expr {-[jarlo::log_value $log idn]}]
    if {!($iup > 0) || !($idn > 0)} { error "pump_current: code $code at $vc V: up $iup A, dn $idn A" }
    return [list $iup $idn]
}

# The trim the logic computes from a gain count dq (quarter cycles over M_G, an integer): its restoring
# division, trim = floor((N*TRIM_K_X16 + 2*dq)/(4*dq)) = round(TRIM_K_X16*N/(4*dq)), 128 or more full scale,
# clamped to TRIM_MIN..TRIM_MAX (rtl/jarlo_ctrl.sv, S_GRD and S_VM). dq outside DC_MIN_Q..DC_MAX_Q is a
# calibration failure in the logic; this returns the clamped code all the same (the caller judges dq).
proc jarlo::trim_of_dq {pkg N dq} {
    if {![string is integer -strict $dq] || $dq < 1} { error "trim_of_dq: gain count $dq quarters is not a positive integer" }
    set q [expr {($N*[dict get $pkg TRIM_K_X16] + 2*$dq)/(4*$dq)}]
    return [expr {max([dict get $pkg TRIM_MIN], min([dict get $pkg TRIM_MAX], $q))}]
}
# The trims the logic can pick from an exact gain count dC (cycles over M_G): each of its two counts reads
# the ring's elapsed quarter cycles within +-1 quarter (the calibration counter's quadrant latch at both
# window edges, design review DR-8; rtl/README.md), so its dq = C_B - C_A lies within +-2 quarters of 4*dC.
# Returns a dict: dq_lo, dq_hi (the integer counts in [4*dC - 2, 4*dC + 2]), trim_lo (from dq_hi), trim_hi
# (from dq_lo); the trim falls as dq rises.
proc jarlo::trim_range {pkg N dC} {
    set x [expr {4.0*$dC}]
    set dq_lo [expr {max(1, int(ceil($x - 2.0)))}]
    set dq_hi [expr {int(floor($x + 2.0))}]
    if {$dq_hi < $dq_lo} { error "trim_range: gain count dC = $dC cycles is not positive" }
    return [dict create dq_lo $dq_lo dq_hi $dq_hi trim_lo [jarlo::trim_of_dq $pkg $N $dq_hi] \
                trim_hi [jarlo::trim_of_dq $pkg $N $dq_lo]]
}

# The logic's calibration rules in Tcl, on short ring runs: the whole-loop bench (bench/loop/loop.tcl,
# steps 1 and 2) starts from its codes, and the calibration bench (bench/cal/cal.tcl) compares the
# logic's codes with them:
#  band search at V_M on ring-only runs (jarlo::ring_freq): binary search from BAND_RST, keeping the
#  nearest measured code on each side of N*f_ref and choosing the nearer (band 0 measured too when band 1
#  is still too fast); gain at V_A and V_B for that band; trim = round(TRIM_K * N / dC) clamped, from the exact
#  gain count dC = (f_B - f_A) * M_G * T_ref of the ring's measured frequencies. The logic counts the same
#  windows with the counter's +-1 quarter at each count, so it may pick any code of trim_lo..trim_hi
#  (jarlo::trim_range; DR-8): the cal bench judges its trim against that range, the loop bench runs `trim`.
# Returns a dict: band, trim, trim_lo, trim_hi, dq_lo, dq_hi (quarters), cal_fail, dC (cycles over M_G),
# f_of (frequency by "band,vc").
proc jarlo::tcl_calibrate {dir hdr nl root vdd N pkg python} {
    set fref 250e6
    set ftarget [expr {$N*$fref}]
    set vm [expr {0.5*$vdd}]; set va [expr {0.35*$vdd}]; set vb [expr {0.65*$vdd}]
    set f_of [dict create]
    # f at {band vc}; `also` lists more {band vc} pairs to run beside it when it is not measured yet (the
    # search's two possible next codes: three ring runs at once, so the six steps take three runs' time)
    set freq_at {{band vc {also {}}} {
        upvar f_of f_of dir dir hdr hdr nl nl root root vdd vdd python python
        set key "$band,$vc"
        if {![dict exists $f_of $key]} {
            set pairs [list [list $band $vc]]
            foreach pr $also { if {![dict exists $f_of [join $pr ,]]} { lappend pairs $pr } }
            set f_of [dict merge $f_of [jarlo::ring_freqs $dir $hdr $nl $root $vdd $python $pairs]]
        }
        return [dict get $f_of $key]
    }}
    set lo 0; set hi 63
    set below -1; set above -1
    for {set step 0} {$step < 6} {incr step} {
        set code [expr {($lo + $hi + 1)/2}]
        if {$step == 0} { set code [dict get $pkg BAND_RST] }
        # the next code either way: below (f too high) or above (f too low)
        set next {}
        if {$lo <= $code - 1} { lappend next [list [expr {($lo + $code - 1 + 1)/2}] $vm] }
        if {$code + 1 <= $hi} { lappend next [list [expr {($code + 1 + $hi + 1)/2}] $vm] }
        set f [apply $freq_at $code $vm $next]
        if {$f > $ftarget} {
            if {$above < 0 || $code < $above} { set above $code }
            set hi [expr {$code - 1}]
        } else {
            if {$below < 0 || $code > $below} { set below $code }
            set lo [expr {$code + 1}]
        }
        if {$lo > $hi} break
    }
    if {$below < 0 && $above == 1} {
        set f [apply $freq_at 0 $vm]
        if {$f > $ftarget} { set above 0 } else { set below 0 }
    }
    if {$below < 0 && $above < 0} { error "tcl_calibrate: band search measured nothing" }
    if {$below < 0} {
        set band $above; set cal_fail [expr {$above == 0}]
    } elseif {$above < 0} {
        set band $below; set cal_fail [expr {$below == 63}]
    } else {
        set band [expr {abs([apply $freq_at $above $vm] - $ftarget) < abs($ftarget - [apply $freq_at $below $vm]) ? $above : $below}]
        set cal_fail 0
    }
    set fa [apply $freq_at $band $va [list [list $band $vb]]]
    set fb [apply $freq_at $band $vb]
    set dC [expr {($fb - $fa)*[dict get $pkg M_G]/$fref}]
    if {$dC <= 0} { error "tcl_calibrate: gain count dC = $dC is not positive" }
    set trim [expr {int(round([dict get $pkg TRIM_K_X16]*$N/(16.0*$dC)))}]
    set trim [expr {max([dict get $pkg TRIM_MIN], min([dict get $pkg TRIM_MAX], $trim))}]
    set r [dict merge [dict create band $band trim $trim cal_fail $cal_fail dC $dC f_of $f_of] \
               [jarlo::trim_range $pkg $N $dC]]
    return $r
}
