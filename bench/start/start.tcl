# Ring start-up bench of Jarlo

set root [pwd]
# Tool's environment; JOBS, PYTHON and START_ONLY are optional
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_RSCALE} {
    if {![info exists env($v)]} { puts stderr "start: $v is not set"; exit 2 }
}
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "start: run from the repository root"; exit 2 }
source [file join $root bench lib jarlo.tcl]
set hdr    $env(SIGNOFF_HEADER)
set nl     $env(SIGNOFF_NETLIST)
set dir    [file normalize $env(SIGNOFF_DIR)]
set vdd    $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set rscale $env(SIGNOFF_RSCALE)
set jobs   [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
file mkdir $dir
jarlo::write_spiceinit $dir

proc fail {msg} { puts stderr "start: $msg"; exit 1 }
proc write_file {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# Limits of the judgement
# The first full-swing edge of p0 must come within the logic's bias wait (M_BIAS reference cycles after VDD
# is up), before band search counts the ring. A long run goes on until both power-on timers have released
# the bias bypass and 10 ns past that; a short run stops 0.5 ns after the 30th rising crossing of p0.
set pkg [jarlo::read_pkg [file join $root rtl jarlo_pkg.sv]]
if {![dict exists $pkg M_BIAS]} { fail "rtl/jarlo_pkg.sv has no M_BIAS" }
set t_vdd 1e-9
set limit [expr {[dict get $pkg M_BIAS] * 4e-9}]
set vc_lo 0.20
set half [format %.6g [expr {0.5*$vdd}]]
# A long run ends 10 ns after the later release; 400 ns bounds it where a timer never releases.
set t_long 400e-9
set t_short [expr {$t_vdd + $limit + 15e-9}]
# Step control trtol 1 with a 20 ps cap, not the frequency benches' 5 ps or finer: the judgement reads
# swing and edges, not a frequency. Trap's steps then lengthen the period by about 7 % and move single
# periods by up to 10 % (band 0 at VC_LO, ss -40 C), and leave the first edge where a 5 ps cap puts it
# (ss -40 C, seed jarlo-quad-13, band 32: 17.10 ns both, 12.5 against 32.2 CPU s). A 10 or 20 ps cap with
# ngspice's default trtol is coarser still: its periods jump by up to 20 % from one to the next.
set cap 20e-12
set cap_fine 5e-12

# Points of this corner: name band vc kind group seed
# Band 32 at V_M is what the logic applies after reset, band 0 at VC_LO the least current. The seeds are the
# quadrature bench's, one collapsed 15 mV draw an instance (bench/quad/mismatch.py). At ff with the far
# resistor end only band 0 at VC_LO runs, nominal and under eight seeds.
set points {}
set seeds {}
if {$corner eq "ff" && $rscale > 1.0} {
    lappend points [list b00_vclo 0 $vc_lo short lowband ""]
    # eight seeds ending with jarlo-quad-13, the one that stayed latched from the kick at ss
    for {set i 6} {$i <= 13} {incr i} { lappend seeds [format "jarlo-quad-%02d" $i] }
    set seed_points [list [list b00_vclo 0 $vc_lo]]
    set seed_group seed8
} else {
    lappend points [list b32_vm 32 [expr {0.5*$vdd}] long nominal ""]
    lappend points [list b00_vclo 0 $vc_lo long nominal ""]
    if {$corner eq "ss"} {
        for {set i 1} {$i <= 32} {incr i} { lappend seeds [format "jarlo-quad-%02d" $i] }
    }
    set seed_points [list [list b32_vm 32 [expr {0.5*$vdd}]] [list b00_vclo 0 $vc_lo]]
    set seed_group seed
}
foreach s $seeds {
    foreach sp $seed_points {
        lassign $sp name band vc
        lappend points [list ${name}_[string range $s end-1 end] $band $vc short $seed_group $s]
    }
}

# START_ONLY (point names) runs a few points while working; the bench then exits 3
if {[info exists env(START_ONLY)]} {
    set points [lmap p $points { expr {[lindex $p 0] in $env(START_ONLY) ? $p : [continue]} }]
    if {![llength $points]} { fail "START_ONLY names no point of this corner" }
}

# Netlists: the ring and its four loads, nominal or with one seed's draws
set top [file join $dir start.top]
write_file $top "Xring vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 t0 t90 t180 t270 jarlo_ring
[jarlo::phase_loads {p0 p90 p180 p270}]
"
set made {}
proc netlist {seed} {
    global python root nl top dir made
    set tag [expr {$seed eq "" ? "nominal" : $seed}]
    set out [file join $dir $tag.net.sp]
    if {$tag in $made} { return $out }
    lappend made $tag
    set cmd [list $python [file join $root bench quad mismatch.py] --lib $nl --lib [file join $root spice jarlo_ring.sp] \
                 --top $top --out $out]
    if {$seed eq ""} { lappend cmd --mode none } else { lappend cmd --mode collapsed --seed $seed }
    if {[catch {exec {*}$cmd} msg]} { fail "mismatch.py failed for $tag: $msg" }
    return $out
}

# Transient control of a long run: stop at the later release, then 10 ns on
proc long_control {cap} {
    global t_long half
    set l {}
    lappend l "stop when time > 2e-9"
    lappend l [format "tran 1p %.6gn 0 %.6gp" [expr {$t_long*1e9}] [expr {$cap*1e12}]]
    # each resume is guarded, because a resume after the run has ended starts it again from t = 0
    foreach pn {xring.xdac.pn xring.xptat.pn} {
        lappend l "let st_now = time\[length(time)-1\]"
        lappend l "if st_now < [format %.6g [expr {0.999*$t_long}]]"
        lappend l "  delete all"
        lappend l "  stop when v($pn) < $half"
        lappend l "  resume"
        lappend l "end"
    }
    lappend l "let st_rel_dac = 0"
    lappend l "let st_rel_ptat = 0"
    lappend l "meas tran st_rel_dac when v(xring.xdac.pn)=$half fall=1"
    lappend l "meas tran st_rel_ptat when v(xring.xptat.pn)=$half fall=1"
    lappend l "let st_end = st_rel_dac + 10e-9"
    lappend l "if st_rel_ptat > st_rel_dac"
    lappend l "  let st_end = st_rel_ptat + 10e-9"
    lappend l "end"
    lappend l "let st_now = time\[length(time)-1\]"
    lappend l "if st_now < [format %.6g [expr {0.999*$t_long}]]"
    lappend l "  delete all"
    lappend l "  stop when time > \$&st_end"
    lappend l "  resume"
    lappend l "end"
    return [join $l \n]
}

# Transient control of a short run: look every 4 ns for the 30th rising crossing of p0
proc short_control {cap} {
    global t_short half
    set end [format %.6g [expr {0.999*$t_short}]]
    set l {}
    lappend l "let st_going = 1"
    lappend l "let st_chk = 4e-9"
    lappend l "stop when time > 4e-9"
    lappend l [format "tran 1p %.6gn 0 %.6gp" [expr {$t_short*1e9}] [expr {$cap*1e12}]]
    lappend l "while st_going > 0"
    lappend l "  let st_now = time\[length(time)-1\]"
    lappend l "  if st_now >= $end"
    lappend l "    let st_going = 0"
    lappend l "  else"
    lappend l "    let st_n = 0"
    lappend l "    meas tran st_n when v(p0)=$half rise=30"
    lappend l "    delete all"
    lappend l "    if st_n > 0"
    lappend l "      let st_end = st_n + 0.5e-9"
    lappend l "      stop when time > \$&st_end"
    lappend l "      let st_going = 0"
    lappend l "    else"
    lappend l "      let st_chk = st_chk + 4e-9"
    lappend l "      stop when time > \$&st_chk"
    lappend l "    end"
    lappend l "    resume"
    lappend l "  end"
    lappend l "end"
    return [join $l \n]
}

# One deck
# Every source rises with VDD in 1 ns as its driver would: a high band bit is VDD, and vc ramps in proportion
# to VDD because after reset the filter is precharged from a resistor-divider tap of the supply (VC_LO gets
# the same ramp). No .ic and no kick: the operating point at t = 0 has every source at 0 V, so every node
# starts from 0 V, and uic is not needed.
proc start_deck {name band vc kind seed step} {
    global hdr dir cap cap_fine
    set net [netlist $seed]
    if {$step eq "fine"} {
        set name ${name}_fine
        set options "method=trap rshunt=1e10"
        set c $cap_fine
    } else {
        set options "method=trap rshunt=1e10 trtol=1"
        set c $cap
    }
    set bits {}
    for {set i 0} {$i < 6} {incr i} {
        lappend bits [expr {($band >> $i) & 1 ? "Vb$i b$i 0 PWL(0 0 1n {vdd})" : "Vb$i b$i 0 0"}]
    }
    set control [expr {$kind eq "long" ? [long_control $c] : [short_control $c]}]
    write_file [file join $dir $name.sp] "* Jarlo ring start from VDD rising: $name, band $band, vc $vc V, seed [expr {$seed eq "" ? "none" : $seed}]
.include $hdr
.include $net
Vdd vdd 0 PWL(0 0 1n {vdd})
Vss vss 0 0
* the lane driver's first stages (loads) have their own supply, which rises with VDD
Vddl vddl 0 PWL(0 0 1n {vdd})
[join $bits \n]
Vvc vc 0 PWL(0 0 1n $vc)
* rshunt as in the oscillator bench's decks
.options $options
.save v(p0) v(xring.n0) v(xring.n90) v(xring.n180) v(xring.n270) v(xring.xdac.pn) v(xring.xptat.pn)
.control
$control
set numdgt=15
wrdata $name.dat v(p0) v(xring.n0) v(xring.n90) v(xring.n180) v(xring.n270) v(xring.xdac.pn) v(xring.xptat.pn)
.endc
.end
"
}

# Pool of runs, each in one of the shared slots, its CPU time from bash's time
set running 0
proc launch {name} {
    global dir running
    foreach ext {log cpu dat} { file delete -force [file join $dir $name.$ext] }
    set here [pwd]; cd $dir
    set ch [open [list | {*}[jarlo::bulk_prefix] bash -c \
        {TIMEFORMAT='%U %S'; { time ngspice -b "$0" > "$1" 2>&1 ; } 2> "$2"; echo "rc=$?"} \
        $name.sp $name.log $name.cpu] r]
    cd $here
    fconfigure $ch -blocking 0
    incr running
    fileevent $ch readable [list finished $ch $name]
}
proc finished {ch name} {
    global running out status
    append out($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    set status($name) [expr {[regexp {rc=0\y} $out($ch)] ? 0 : 1}]
    unset out($ch)
    incr running -1
    puts "start: $name done"
    flush stdout
    set ::tick 1
}

# Run decks by name, at most JOBS at once
proc run_decks {names} {
    global jobs running
    set queue $names
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            launch [lindex $queue 0]; set queue [lrange $queue 1 end]
        }
        vwait ::tick
    }
}

# Check a run's log; return its CPU seconds
proc read_run {name} {
    global dir status
    set f [open [file join $dir $name.log]]; set text [read $f]; close $f
    # failed looks for the release and the crossing count are the control's own, not errors
    set text [regsub -all -line {^Error: measure\s+st_(rel_dac|rel_ptat|n)\s.*$} $text {}]
    set text [jarlo::log_errors $text]
    foreach bad {{Error} {error:} {Timestep too small} {simulation(s) aborted} {doAnalyses: } {Fatal}} {
        if {[string first $bad $text] >= 0} { fail "ngspice failed on $name: '$bad' in $name.log" }
    }
    if {$status($name) != 0} { fail "ngspice exited non-zero on $name (see $name.log)" }
    set f [open [file join $dir $name.cpu]]; set words [string trim [read $f]]; close $f
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} { fail "no CPU time for $name" }
    return [expr {[lindex $words 0] + [lindex $words 1]}]
}

# Judge every point from its data file (dict name -> file)
proc judge_all {files} {
    global points python root vdd t_vdd limit
    set runs {}
    foreach p $points {
        lassign $p name band vc kind group seed
        lappend runs --run $name [dict get $files $name] $kind $group
    }
    if {[catch {exec $python [file join $root bench start judge.py] --vdd $vdd --t-vdd $t_vdd --limit $limit {*}$runs} res]} {
        fail "judgement failed: $res"
    }
    return $res
}

# Decks at the bench's step
set names {}
foreach p $points {
    lassign $p name band vc kind group seed
    start_deck $name $band $vc $kind $seed coarse
    lappend names $name
}
puts "start: $corner, VDD $vdd V, rscale $rscale: [llength $names] runs, [llength $seeds] seeds"
flush stdout

# Run and judge
run_decks $names
set cpu_total 0.0
set files [dict create]
foreach name $names {
    set cpu [read_run $name]
    set cpu_total [expr {$cpu_total + $cpu}]
    puts "${name}_cpu_s = [format %.1f $cpu]"
    dict set files $name [file join $dir $name.dat]
}
set res [judge_all $files]

# Rerun what did not start at the 5 ps cap
# At ff 125 C rscale 1.2 the nominal band 0 at VC_LO swings its ring nodes over half of VDD only, and at the
# bench's step some of its p0 cycles spanned 0.80 VDD; at a 5 ps cap with ngspice's default trtol every
# cycle was full swing from 35.8 ns to 120 ns. So a point that does not start at the bench's step is run
# again at the finer step, and that run decides.
set redo [regexp -all -inline -line {^(\S+)_started = 0$} $res]
set redo [lmap {- name} $redo { set name }]
if {[llength $redo]} {
    puts "start: rerun at the 5 ps cap: $redo"
    flush stdout
    foreach p $points {
        lassign $p name band vc kind group seed
        if {$name in $redo} { start_deck $name $band $vc $kind $seed fine }
    }
    run_decks [lmap n $redo { set n ${n}_fine }]
    foreach name $redo {
        set cpu [read_run ${name}_fine]
        set cpu_total [expr {$cpu_total + $cpu}]
        puts "${name}_fine_cpu_s = [format %.1f $cpu]"
        dict set files $name [file join $dir ${name}_fine.dat]
    }
    set res [judge_all $files]
}

# Figures
puts $res
puts "rerun_fine = [llength $redo]"
puts "limit_ns = [format %.0f [expr {$limit*1e9}]]"
puts "runs = [expr {[llength $names] + [llength $redo]}]"
puts "run_cpu_s = [format %.1f $cpu_total]"
if {[info exists env(START_ONLY)]} { puts stderr "start: START_ONLY ran [llength $points] points only"; exit 3 }
