# Temperature hold figures

namespace eval hold {}

# Read a finite number
proc hold::number {what x} {
    if {![string is double -strict $x] || [catch {expr {double($x)}} v] || $v != $v || abs($v) == Inf} {
        error "hold: $what '$x' is not a finite number"
    }
    return $v
}

# Take the local slope of f against vc
proc hold::slope {v0 f0 v1 f1} {
    foreach {what x} [list v0 $v0 f0 $f0 v1 $v1 f1 $f1] { set $what [hold::number $what $x] }
    if {$v0 == $v1} { error "hold: slope points at the same control voltage ($v0 V)" }
    set k [expr {($f1 - $f0) / ($v1 - $v0)}]
    if {$k <= 0} { error [format "hold: f does not rise with vc between %.5f and %.5f V (%.4g Hz/V)" $v0 $v1 $k] }
    return $k
}

# Pick the second point of the local slope
# A control voltage measured already is reused when it lies dmin to dmax from vc on the side of the move
# (below vc when down is set), the one nearest d away first. With none there, a new point d away is asked for.
proc hold::partner {measured vc down d dmin dmax} {
    foreach {what x} [list vc $vc d $d dmin $dmin dmax $dmax] { set $what [hold::number $what $x] }
    if {$dmin <= 0 || $dmin > $d || $d > $dmax} { error "hold: slope spans $dmin <= $d <= $dmax V are out of order" }
    set best {}
    foreach v $measured {
        set v [hold::number "measured control voltage" $v]
        set dv [expr {$down ? $vc - $v : $v - $vc}]
        if {$dv < $dmin - 1e-9 || $dv > $dmax + 1e-9} continue
        if {$best eq {} || abs($dv - $d) < abs([lindex $best 0] - $d)} { set best [list $dv $v] }
    }
    if {$best ne {}} { return [lindex $best 1] }
    return [expr {$down ? $vc - $d : $vc + $d}]
}

# Find the lock point by secant steps
# The search stops when the next estimate leaves the window, because a lock point outside it cannot hold
# the loop and no pair may be judged from it.
proc hold::lock_point {freq target vstart vlo vhi tol {steps_max 8}} {
    foreach {what x} [list target $target vstart $vstart vlo $vlo vhi $vhi tol $tol] { set $what [hold::number $what $x] }
    if {$vlo >= $vhi} { error "hold: control window $vlo..$vhi V is empty" }
    set v0 $vstart; set f0 [hold::number f [{*}$freq $v0]]
    set v1 [expr {$v0 + ($f0 < $target ? 0.03 : -0.03)}]
    set f1 [hold::number f [{*}$freq $v1]]
    set steps 0
    while {abs($f1 - $target) > $tol * $target} {
        if {[incr steps] > $steps_max} { error "hold: the lock point did not converge in $steps_max secant steps" }
        if {$f1 == $f0} { error "hold: f does not move with vc ($v0, $v1 V)" }
        set v2 [expr {$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
        if {$v2 < $vlo || $v2 > $vhi} {
            error [format "hold: the lock point (%.4f V) is outside the control window %.2f..%.3f V" $v2 $vlo $vhi]
        }
        set v0 $v1; set f0 $f1
        set v1 $v2; set f1 [hold::number f [{*}$freq $v1]]
    }
    return [list $v1 $f1]
}

# Judge one pair
# The move brings the frozen ring back to the target at the local slope. The room is measured from the
# calibrated lock point to the end of the window that the move goes towards.
proc hold::pair {vlock ffrozen kvco target vlo vhi} {
    foreach {what x} [list vlock $vlock ffrozen $ffrozen kvco $kvco target $target vlo $vlo vhi $vhi] {
        set $what [hold::number $what $x]
    }
    if {$vlo >= $vhi} { error "hold: control window $vlo..$vhi V is empty" }
    if {$target <= 0 || $ffrozen <= 0} { error "hold: frequencies must be positive ($ffrozen, $target Hz)" }
    if {$kvco <= 0} { error "hold: local Kvco $kvco Hz/V is not positive" }
    if {$vlock < $vlo || $vlock > $vhi} {
        error [format "hold: lock point %.5f V is outside the control window %.3f..%.3f V" $vlock $vlo $vhi]
    }
    set move [expr {abs($target - $ffrozen) / $kvco}]
    if {$ffrozen > $target} {
        set side lo; set room [expr {$vlock - $vlo}]; set need [expr {$vlock - $move}]
    } else {
        set side hi; set room [expr {$vhi - $vlock}]; set need [expr {$vlock + $move}]
    }
    if {$move == 0} {
        set ratio 0.0
    } elseif {$room <= 0} {
        error [format "hold: lock point %.5f V leaves no room on the %s side for a move of %.5f V" $vlock $side $move]
    } else {
        set ratio [expr {$move / $room}]
    }
    return [dict create move $move room $room ratio $ratio side $side need $need]
}

# Pick the worst pair
proc hold::worst {ratios} {
    if {[catch {dict size $ratios} n] || $n == 0} { error "hold: no pair to judge" }
    set worst {}
    dict for {name r} $ratios {
        set r [hold::number "ratio of $name" $r]
        if {$r < 0} { error "hold: ratio of $name is negative ($r)" }
        if {$worst eq {} || $r > [lindex $worst 0]} { set worst [list $r $name] }
    }
    return $worst
}
