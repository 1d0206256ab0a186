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

# Least-squares fit of an offset and one cosine and sine pair for each of
# frequencies at once. The window need not hold whole periods, so tones
# that would leak into a short window are fitted beside the wanted one.
# Returns a dict with offset, rms and, under tones, one dict of amplitude
# and phase (degrees, as for fit) for each frequency in order.
proc sinefit::tones {times values frequencies t0 t1} {
    variable pi
    if {[llength $frequencies] == 0} {
        error "sinefit: no frequency given"
    }
    foreach frequency $frequencies {
        if {!([string is double -strict $frequency] && $frequency > 0)} {
            error "sinefit: frequency must be positive, got '$frequency'"
        }
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "sinefit: a frequency is given twice in '$frequencies'"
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
    set first [Bisect $times $t0]
    set stop [Bisect $times $t1]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set periods [expr {$highest * ($t1 - $t0)}]
    if {$stop - $first < max(16, 8 * $periods)} {
        error "sinefit: too few points, [expr {$stop - $first}] samples in window\
            \[$t0, $t1\] for [format %.4g $periods] periods of [format %.6g $highest] Hz"
    }

    # samples and weights as in fit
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
    set weights {}
    set last [expr {[llength $ts] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set before [lindex $ts [expr {max(0, $k - 1)}]]
        set after [lindex $ts [expr {min($last, $k + 1)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }

    # weighted normal equations, column by column
    set omegas [lmap frequency $frequencies {expr {2 * $pi * $frequency}}]
    set columns [list [lrepeat [llength $ts] 1.0]]
    foreach omega $omegas {
        lappend columns [lmap t $ts {expr {cos($omega * $t)}}] [lmap t $ts {expr {sin($omega * $t)}}]
    }
    set size [llength $columns]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right {}
    if {[catch {
        for {set i 0} {$i < $size} {incr i} {
            set weighted [lmap value [lindex $columns $i] w $weights {expr {$w * $value}}]
            set sum 0.0
            foreach a $weighted x $xs {
                set sum [expr {$sum + $a * $x}]
            }
            lappend right $sum
            for {set j $i} {$j < $size} {incr j} {
                set sum 0.0
                foreach a $weighted b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lset normal $i $j $sum
                lset normal $j $i $sum
            }
        }
    }]} {
        error "sinefit: non-numeric sample in window \[$t0, $t1\]"
    }
    set solution [Solve $normal $right]

    set squares 0.0
    foreach t $ts x $xs w $weights {
        set residual [expr {$x - [lindex $solution 0]}]
        foreach omega $omegas {a b} [lrange $solution 1 end] {
            set residual [expr {$residual - $a * cos($omega * $t) - $b * sin($omega * $t)}]
        }
        set squares [expr {$squares + $w * $residual * $residual}]
    }
    set fits {}
    foreach {a b} [lrange $solution 1 end] {
        lappend fits [dict create amplitude [expr {hypot($a, $b)}] \
            phase [expr {atan2(-$b, $a) * 180 / $pi}] a $a b $b]
    }
    dict create offset [lindex $solution 0] tones $fits \
        rms [expr {sqrt($squares / ($t1 - $t0))}] points [expr {$stop - $first}]
}

# linear system by Gaussian elimination with partial pivoting
proc sinefit::Solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {!(abs([lindex $matrix $pivot $column]) > 1e-12 * $scale)} {
            error "sinefit: singular fit, the tones cannot be told apart in the window"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}
