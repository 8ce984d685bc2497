# Jarlo ring quick sweep: the frequency of jarlo_ring's 0-degree output (after its buffer, every phase loaded
# by one INVx4_ASAP7_75t_R) at a list of points, for design work on the band bias (band DAC, PTAT, control).
# Not a sign-off bench: the osc bench judges the rows. Each point is one ngspice deck written here.
#
#   tclsh bench/ring/ringsweep.tcl -dir build/ring/NAME [-jobs 1..3] [-nl LEAFDIR] POINT ...
# (-nl: the folder of the leaves' netlists, build/xschem unless given: trial sizes netlisted elsewhere)
#
# POINT = corner,temp,rscale,band,vc[,dvdd[,di]]   corner tt|ss|ff (the process, supply and cscale of the
#   specification's corner table), temp in C, rscale, band 0..63, vc a voltage or one of lo mid hi a b
#   (VC_LO = 0.20 V, V_M = VDD/2, VC_HI = VDD - 0.20 V, V_A = 0.35 VDD, V_B = 0.65 VDD) or mid+X / mid-X
#   (V_M +- X volts); dvdd moves the supply by that many volts with vc held at its value (supply pushing);
#   di sinks that many amps more from the ring's tail node, beside the band DAC (df/dI of the ring).
# Prints one line a point: `point CORNER TEMP RSCALE BAND VC DVDD DI f_ghz F tail_v V steps_per_period S`.
# Exits 1 when a deck fails or a frequency is missing (a point that does not oscillate prints f_ghz nan
# and fails too).
#
# Frequency: mean of 20 periods of p0 after 20 periods of settling (rising VDD/2 crossings, linear
# interpolation, ngspice .meas), trap, a fixed step cap of 2.3 ps below band 32 and 1.5 ps from band 32 (at
# least 80 steps a period up to 5.4 and 8.3 GHz; not derived from the period: the design review's WL-2),
# checked on the points written.
# The ring's tap outputs (t0..t270, the divider's and counter's buffers) are left unloaded.
# Netlist: the leaves netlisted by `make netlist` (build/xschem) and INVx4_ASAP7_75t_R from the kit's
# netlist, with its M cards renamed N for the OSDI model; BSIM-CMG through bench/lib/jarlo.tcl's .spiceinit.

set root [pwd]
if {![file exists [file join $root spice jarlo_ring.sp]]} { puts stderr "ringsweep: run from the repository root"; exit 1 }
source [file join $root bench lib jarlo.tcl]
set dir build/ring/sweep
set jobs 2
set nldir [file join $root build xschem]
set points {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -dir  { set dir [lindex $argv [incr i]] }
        -jobs { set jobs [lindex $argv [incr i]] }
        -nl   { set nldir [file normalize [lindex $argv [incr i]]] }
        default { lappend points $a }
    }
}
if {![llength $points]} { puts stderr "ringsweep: no points"; exit 1 }
if {$jobs < 1 || $jobs > 3} { puts stderr "ringsweep: -jobs is 1 to 3 (the machine is shared)"; exit 1 }
file mkdir $dir
set dir [file normalize $dir]
jarlo::write_spiceinit $dir
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# The corner table of the specification (process, VDD, cscale); temperature and rscale come with each point.
set corner_tab {tt {TT 0.700 1.0} ss {SS 0.665 1.2} ff {FF 0.735 0.8}}

# INVx4_ASAP7_75t_R and its parasitic subcircuits from the kit's netlist, M cards as N (OSDI devices)
proc kit_inv {pdk out} {
    set f [open [file join $pdk asap7 netlist asap7sc7p5t_28_R.sp]]; set text [read $f]; close $f
    set keep {}
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} { set on [string match "*INVx4_ASAP7_75t_R*" $name] }
        if {!$on} { continue }
        if {[regexp {^M(\S+)\s+(.*)$} $line -> n rest]} {
            regsub -all {\s+W=\S+} $rest {} rest
            set line "NM$n $rest"
        }
        lappend keep $line
        if {[regexp {^\.ends} $line]} { set on 0 }
    }
    if {[llength $keep] < 10} { error "no INVx4_ASAP7_75t_R in the kit's netlist" }
    set f [open $out w]; puts $f [join $keep \n]; close $f
}
set cells [file join $dir cells.spice]
set f [open $cells w]
puts $f "* leaves of jarlo_ring (build/xschem) and the kit's INVx4_ASAP7_75t_R; written by bench/ring/ringsweep.tcl"
foreach leaf {jarlo_vcell jarlo_banddac jarlo_ptat jarlo_obuf jarlo_tbuf} {
    set p [file join $nldir $leaf.spice]
    if {![file exists $p]} { puts stderr "ringsweep: $p missing (make netlist)"; exit 1 }
    puts $f ".include $p"
}
close $f
kit_inv $pdk [file join $dir invx4.spice]

proc vc_of {name vdd} {
    switch -regexp -matchvar m -- $name {
        {^lo$}  { return 0.20 }
        {^hi$}  { return [expr {$vdd - 0.20}] }
        {^mid$} { return [expr {0.5*$vdd}] }
        {^a$}   { return [expr {0.35*$vdd}] }
        {^b$}   { return [expr {0.65*$vdd}] }
        {^mid([+-][0-9.]+)$} { return [expr {0.5*$vdd + [lindex $m 1]}] }
        default {
            if {![string is double -strict $name]} { error "bad vc '$name'" }
            return $name
        }
    }
}

# One deck; tstop from a low guess of the frequency (2 GHz unless a retry says otherwise).
proc write_deck {key fguess} {
    global dir corner_tab pdk root
    lassign [split $key ,] corner temp rscale band vcn dvdd di
    if {$dvdd eq ""} { set dvdd 0 }
    if {$di eq ""} { set di 0 }
    if {![dict exists $corner_tab $corner]} { error "bad corner '$corner'" }
    lassign [dict get $corner_tab $corner] proc vdd cscale
    set vc [vc_of $vcn $vdd]
    set vs [expr {$vdd + $dvdd}]
    set name [string map {, _ + p - m . d} $key]
    set tstop [expr {44.0 / $fguess}]
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f "* Jarlo ring at $key (generated by bench/ring/ringsweep.tcl; do not edit)"
    puts $f ".include $pdk/asap7/models/ngspice/7nm_$proc.pm"
    puts $f ".temp $temp"
    puts $f ".param vdd=$vs rscale=$rscale cscale=$cscale wire=1"
    puts $f ".include [file join $dir cells.spice]"
    puts $f ".include [file join $dir invx4.spice]"
    puts $f ".include [file join $root spice jarlo_ring.sp]"
    puts $f [jarlo::supplies]
    puts $f [jarlo::bus b $band 6]
    puts $f "Vvc vc 0 $vc"
    if {$di != 0} { puts $f "Idi xring.ib 0 dc $di" }
    puts $f "Xring vdd vss vc b0 b1 b2 b3 b4 b5 ck0 ck90 ck180 ck270 tp0 tp90 tp180 tp270 jarlo_ring"
    puts $f [jarlo::phase_loads {ck0 ck90 ck180 ck270}]
    puts $f ".ic [jarlo::ring_kick xring $vs]"
    puts $f "* rshunt 10 Gohm: the stacked latch nodes float at the kick (as in the osc bench's deck)"
    puts $f ".options method=trap rshunt=1e10"
    puts $f ".save v(ck0) v(xring.ib)"
    puts $f ".tran 1p [format %.4gn [expr {$tstop*1e9}]] 0 [expr {$band >= 32 ? {1.5p} : {2.3p}}]"
    puts $f ".meas tran ta when v(ck0)=[expr {0.5*$vs}] rise=21"
    puts $f ".meas tran tb when v(ck0)=[expr {0.5*$vs}] rise=41"
    puts $f ".meas tran tail avg v(xring.ib) from=[format %.4gn [expr {0.5*$tstop*1e9}]] to=[format %.4gn [expr {$tstop*1e9}]]"
    puts $f ".control"
    puts $f "run"
    puts $f "let npts = length(time)"
    puts $f "echo npts \$&npts"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return [list $deck $tstop]
}

set running 0
set results [dict create]
set bad {}
proc launch {key fguess} {
    global running
    lassign [write_deck $key $fguess] deck tstop
    set log [file rootname $deck].log
    file delete -force $log
    set ch [open [list | sh -c {cd "$(dirname "$1")" && ngspice -b "$1" > "$2" 2>&1; echo "rc=$?"} sh $deck $log] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list finished $ch $key $log $tstop $fguess]
    incr running
}
proc finished {ch key log tstop fguess} {
    global running results bad queue
    if {![eof $ch]} { read $ch; return }
    catch {close $ch}
    incr running -1
    set f [open $log]; set text [read $f]; close $f
    # a .meas that finds too few edges prints "Error: measure ..."; that is a short run, handled below
    regsub -all -line {^Error: measure .*$} $text {} text
    set err ""
    foreach b {{Timestep too small} {simulation(s) aborted} {Fatal} {Error:}} {
        if {[string first $b $text] >= 0} { set err "'$b' in $log" }
    }
    set ok [expr {$err eq "" && [regexp -line {^ta\s*=\s*(\S+)} $text -> ta] && [regexp -line {^tb\s*=\s*(\S+)} $text -> tb]}]
    if {$err eq "" && !$ok} {
        # too few rising edges: rerun once, longer (a slower band than guessed), else it does not oscillate
        if {$fguess > 1.5e9} { lappend queue [list $key [expr {$fguess/2.0}]]; set ::tick 1; return }
        set err "fewer than 41 rising edges of ck0 in [format %.1f [expr {$tstop*1e9}]] ns"
    }
    if {$err ne ""} { lappend bad "$key: $err"; dict set results $key [list nan nan 0]; set ::tick 1; return }
    regexp -line {^tail\s*=\s*(\S+)} $text -> tail
    regexp -line {^npts\s+(\S+)} $text -> npts
    set fr [expr {20.0 / ($tb - $ta)}]
    set spp [expr {$npts / ($tstop * $fr)}]
    if {$spp < 80} { lappend bad "$key: [format %.0f $spp] steps a period (< 80)" }
    dict set results $key [list $fr $tail $spp]
    set ::tick 1
}
set queue {}
# a low guess of each band's frequency sets the run's length (44 guessed periods); a retry halves it
foreach p $points { lappend queue [list $p [expr {(1.9 + 0.04*[lindex [split $p ,] 3]) * 1e9}]] }
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] key fg
        set queue [lrange $queue 1 end]
        if {[catch {launch $key $fg} msg]} { lappend bad "$key: $msg"; dict set results $key {nan nan 0} }
    }
    vwait ::tick
}
foreach p $points {
    lassign [dict get $results $p] fr tail spp
    lassign [split $p ,] corner temp rscale band vcn dvdd di
    if {$dvdd eq ""} { set dvdd 0 }
    if {$di eq ""} { set di 0 }
    if {[string equal $fr nan]} { set fs nan } else { set fs [format %.5f [expr {$fr*1e-9}]] }
    if {[string equal $tail nan]} { set ts nan } else { set ts [format %.4f $tail] }
    puts "point $corner $temp $rscale $band $vcn $dvdd $di f_ghz $fs tail_v $ts steps_per_period [format %.0f $spp]"
}
foreach b $bad { puts stderr "ringsweep: $b" }
exit [expr {[llength $bad] ? 1 : 0}]
