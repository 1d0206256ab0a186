package require Tcl 8.6
package provide ondquad::sinefit 1.0

namespace eval sinefit {
    variable pi [expr {acos(-1)}]
}

# first index with times(index) >= t, by bisection
proc sinefit::Bisect {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc sinefit::Interpolate {times values index t} {
    set ta [lindex $times $index-1]
    set tb [lindex $times $index]
    set xa [lindex $values $index-1]
    set xb [lindex $values $index]
    if {$tb > $ta} {
        return [expr {$xa + ($xb - $xa) * ($t - $ta) / ($tb - $ta)}]
    }
    expr {double($xb)}
}

# least-squares fit of offset + a cos(wt) + b sin(wt) at a known frequency;
# returns a dict with amplitude, phase (degrees, x = offset + A cos(wt + phase)),
# offset, a, b, rms (residual) and points (raw samples in the window)
proc sinefit::fit {times values frequency t0 t1} {
    variable pi
    if {!($frequency > 0)} {
        error "sinefit: frequency must be positive, got '$frequency'"
    }
    if {!($t1 > $t0)} {
        error "sinefit: empty window \[$t0, $t1\]"
    }
    if {[llength $times] != [llength $values]} {
        error "sinefit: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "sinefit: window \[$t0, $t1\] lies outside the data\
            \[[lindex $times 0], [lindex $times end]\]"
    }

    # the raw data must resolve the tone
    set first [Bisect $times $t0]
    set stop [Bisect $times $t1]
    set periods [expr {$frequency * ($t1 - $t0)}]
    if {$stop - $first < max(16, 8 * $periods)} {
        error "sinefit: too few points, [expr {$stop - $first}] samples in window\
            \[$t0, $t1\] for [format %.4g $periods] periods of [format %.6g $frequency] Hz"
    }

    # raw samples inside, window edges interpolated
    set ts [list $t0]
    set xs [list [Interpolate $times $values [expr {max(1, $first)}] $t0]]
    for {set index $first} {$index < $stop} {incr index} {
        if {[lindex $times $index] > $t0} {
            lappend ts [lindex $times $index]
            lappend xs [lindex $values $index]
        }
    }
    lappend ts $t1
    lappend xs [Interpolate $times $values $stop $t1]

    # the samples are not uniform in time, so weight each by its share of the window
    set weights {}
    set last [expr {[llength $ts] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set before [lindex $ts [expr {max(0, $k - 1)}]]
        set after [lindex $ts [expr {min($last, $k + 1)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }

    # weighted normal equations, basis 1, cos, sin
    set omega [expr {2 * $pi * $frequency}]
    foreach name {n c s cc ss cs x xc xs} {
        set sum($name) 0.0
    }
    if {[catch {
        foreach t $ts x $xs w $weights {
            set c [expr {cos($omega * $t)}]
            set s [expr {sin($omega * $t)}]
            set sum(n) [expr {$sum(n) + $w}]
            set sum(c) [expr {$sum(c) + $w * $c}]
            set sum(s) [expr {$sum(s) + $w * $s}]
            set sum(cc) [expr {$sum(cc) + $w * $c * $c}]
            set sum(ss) [expr {$sum(ss) + $w * $s * $s}]
            set sum(cs) [expr {$sum(cs) + $w * $c * $s}]
            set sum(x) [expr {$sum(x) + $w * $x}]
            set sum(xc) [expr {$sum(xc) + $w * $x * $c}]
            set sum(xs) [expr {$sum(xs) + $w * $x * $s}]
        }
    }]} {
        error "sinefit: non-numeric sample in window \[$t0, $t1\]"
    }
    lassign [Solve3 \
        [list $sum(n) $sum(c) $sum(s)] \
        [list $sum(c) $sum(cc) $sum(cs)] \
        [list $sum(s) $sum(cs) $sum(ss)] \
        [list $sum(x) $sum(xc) $sum(xs)]] offset a b

    # residual
    set squares 0.0
    foreach t $ts x $xs w $weights {
        set residual [expr {$x - $offset - $a * cos($omega * $t) - $b * sin($omega * $t)}]
        set squares [expr {$squares + $w * $residual * $residual}]
    }

    dict create amplitude [expr {hypot($a, $b)}] \
        phase [expr {atan2(-$b, $a) * 180 / $pi}] \
        offset $offset a $a b $b \
        rms [expr {sqrt($squares / ($t1 - $t0))}] points [expr {$stop - $first}]
}

# 3x3 linear system by Cramer's rule, rows r0..r2 and right-hand side y
proc sinefit::Solve3 {r0 r1 r2 y} {
    set det [Det3 $r0 $r1 $r2]
    if {$det == 0} {
        error "sinefit: singular fit, window too short for the frequency"
    }
    set result {}
    foreach column {0 1 2} {
        set rows {}
        foreach row [list $r0 $r1 $r2] value $y {
            lappend rows [lreplace $row $column $column $value]
        }
        lappend result [expr {[Det3 {*}$rows] / $det}]
    }
    return $result
}

proc sinefit::Det3 {r0 r1 r2} {
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}
