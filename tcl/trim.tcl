package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] iq.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::trim 1.0

namespace eval trim {
    variable last 15
    variable figure {phase phase_error_signed_deg gain gain_error_signed_db}
}

# true for a number that is neither NaN nor infinite
proc trim::Finite {value} {
    expr {![catch {expr {abs($value) < Inf}} finite] && $finite}
}

# I/Q figures of the trim tone at fIf in one raw file, over whole common periods of tone and lo
proc trim::figures {path fIf t0 t1 {fLo 600e6} {floor 1e-4}} {
    command::wholePeriods trim $fIf $t0 $t1
    command::wholePeriods trim $fLo $t0 $t1

    set nodes {bb_ip bb_in bb_qp bb_qn}
    set raw [rawfile::read $path -vars $nodes]

    # the binary reader takes any eight bytes as a number, NaN and Inf included
    foreach node $nodes {
        set point 0
        foreach value [rawfile::vector $raw $node] {
            if {![Finite $value]} {
                error "trim: raw file $path: value '$value' at point $point of $node is not a finite number"
            }
            incr point
        }
    }

    set time [rawfile::vector $raw time]
    lassign [iq::baseband $raw] inphase quadrature
    set fitI [sinefit::fit $time $inphase $fIf $t0 $t1]
    set fitQ [sinefit::fit $time $quadrature $fIf $t0 $t1]
    foreach channel {I Q} fit [list $fitI $fitQ] {
        set amplitude [dict get $fit amplitude]
        if {!($amplitude >= $floor)} {
            error "trim: no tone at [format %.6g $fIf] Hz on $channel in $path\
                ([format %.3g $amplitude] V against a floor of $floor V)"
        }
    }

    set figures [iq::figures $fitI $fitQ]
    dict set figures amplitude_i [dict get $fitI amplitude]
    dict set figures amplitude_q [dict get $fitQ amplitude]
    dict set figures phase_i_deg [dict get $fitI phase]
    dict set figures phase_q_deg [dict get $fitQ phase]
    return $figures
}

# phase and gain codes from at most -max calls of {*}$measure phaseCode gainCode,
# each returning phase_error_signed_deg and gain_error_signed_db
proc trim::search {measure args} {
    variable last
    variable figure
    set max 12
    if {[llength $args] % 2} {
        error "trim::search: options come in pairs, got '$args'"
    }
    foreach {option value} $args {
        switch -- $option {
            -max {set max $value}
            default {error "trim::search: unknown option $option"}
        }
    }
    if {![string is integer -strict $max] || $max < 6} {
        error "trim::search: -max must be an integer of at least 6, got '$max'"
    }
    set state [dict create measure $measure max $max cache {} order {}]

    # phase at gain code 8, then gain, then phase again because the gain code moves the phase
    set phaseLine [Line state phase 8 8 [expr {round($max * 5 / 12.0)}] {}]
    set gainLine [Line state gain [dict get $phaseLine code] 8 [expr {round($max * 9 / 12.0)}] {}]
    set gainCode [dict get $gainLine code]
    set finalLine [Line state phase [dict get $phaseLine code] $gainCode $max \
        [dict remove $phaseLine code]]
    set phaseCode [dict get $finalLine code]

    # a trim that ends on a range end more than half a step from zero is out of range
    set figures [dict get $state cache [list $phaseCode $gainCode]]
    set limits {}
    foreach name {phase gain} code [list $phaseCode $gainCode] outcome [list $finalLine $gainLine] {
        set error [dict get $figures [dict get $figure $name]]
        set slope [dict get $outcome slope]
        set outward [expr {$error * $slope < 0 ? $last : 0}]
        if {$code == $outward && abs($error) > abs($slope) / 2} {
            lappend limits [list $name [expr {$code == 0 ? "low" : "high"}] $error]
        }
    }

    set measurements {}
    foreach pair [dict get $state order] {
        lassign $pair p g
        lappend measurements [dict merge [dict create phase_code $p gain_code $g] \
            [dict get $state cache $pair]]
    }
    dict create phase_code $phaseCode gain_code $gainCode figures $figures \
        count [llength $measurements] measurements $measurements limits $limits
}

# one measurement, each code pair only once
proc trim::Measure {stateVar phase gain} {
    upvar 1 $stateVar state
    variable figure
    set pair [list $phase $gain]
    if {[dict exists $state cache $pair]} {
        return [dict get $state cache $pair]
    }
    if {[llength [dict get $state order]] >= [dict get $state max]} {
        error "trim: no measurement left for phase code $phase, gain code $gain"
    }

    try {
        set figures [uplevel #0 [list {*}[dict get $state measure] $phase $gain]]
    } on error {message options} {
        return -code error -errorcode [dict get $options -errorcode] \
            "trim: measurement at phase code $phase, gain code $gain failed: $message"
    }
    foreach key [dict values $figure] {
        if {[catch {dict get $figures $key} value] || ![Finite $value]} {
            error "trim: measurement at phase code $phase, gain code $gain gave no number for $key"
        }
    }

    dict set state cache $pair $figures
    dict lappend state order $pair
    return $figures
}

# error along one trim with the other code held, for every code measured so far
proc trim::Points {stateVar axis phase gain} {
    upvar 1 $stateVar state
    variable figure
    set key [dict get $figure $axis]
    set points {}
    foreach pair [dict get $state order] {
        lassign $pair p g
        if {($axis eq "phase" && $g == $gain) || ($axis eq "gain" && $p == $phase)} {
            lappend points [expr {$axis eq "phase" ? $p : $g}] \
                [dict get $state cache $pair $key]
        }
    }
    return $points
}

# error per code between the two codes furthest apart, or the earlier line's if that spans more
proc trim::Slope {points prior} {
    set codes [lsort -integer [dict keys $points]]
    set span [expr {[lindex $codes end] - [lindex $codes 0]}]
    if {$span > 0 && ($prior eq "" || $span >= [dict get $prior span])} {
        set rise [expr {[dict get $points [lindex $codes end]] - [dict get $points [lindex $codes 0]]}]
        return [dict create slope [expr {double($rise) / $span}] span $span]
    }
    return $prior
}

# code of smallest measured error magnitude, the earlier on a tie
proc trim::Best {points} {
    set best ""
    dict for {code error} $points {
        if {$best eq "" || abs($error) < abs([dict get $points $best])} {
            set best $code
        }
    }
    return $best
}

# the code pair with one trim moved to code
proc trim::Pair {axis phase gain code} {
    expr {$axis eq "phase" ? [list $code $gain] : [list $phase $code]}
}

# best code of one trim from the pair (phase, gain), with its slope, within cap measurements in all
proc trim::Line {stateVar axis phase gain cap prior} {
    upvar 1 $stateVar state
    variable last
    set start [expr {$axis eq "phase" ? $phase : $gain}]
    Measure state {*}[Pair $axis $phase $gain $start]
    set latest [list $start]

    # without a slope from an earlier line, probe four codes away
    if {$prior eq "" && [llength [dict get $state order]] < $cap} {
        set probe [expr {$start + 4 <= $last ? $start + 4 : $start - 4}]
        Measure state {*}[Pair $axis $phase $gain $probe]
        lappend latest $probe
    }

    # secant steps from the two latest codes
    for {set step 0} {$step < 2 && [llength [dict get $state order]] < $cap} {incr step} {
        set points [Points state $axis $phase $gain]
        set slope 0.0
        if {[llength $latest] >= 2} {
            lassign [lrange $latest end-1 end] a b
            set slope [expr {([dict get $points $b] - [dict get $points $a]) / double($b - $a)}]
        }
        if {$slope == 0} {
            set estimate [Slope $points $prior]
            if {$estimate eq "" || [dict get $estimate slope] == 0} {
                error "trim: the $axis error does not move with its code\
                    (codes and errors: $points)"
            }
            set slope [dict get $estimate slope]
        }
        set code [lindex $latest end]
        set target [expr {round(max(0, min($last, $code - [dict get $points $code] / $slope)))}]
        if {[dict exists $points $target]} {
            break
        }
        Measure state {*}[Pair $axis $phase $gain $target]
        lappend latest $target
    }

    # then the neighbour of the best code toward zero, while that improves
    while {[llength [dict get $state order]] < $cap} {
        set points [Points state $axis $phase $gain]
        set best [Best $points]
        set slope [dict get [Slope $points $prior] slope]
        set error [dict get $points $best]
        if {$error == 0 || $slope == 0} {
            break
        }
        set next [expr {$error * $slope > 0 ? $best - 1 : $best + 1}]
        if {$next < 0 || $next > $last || [dict exists $points $next]} {
            break
        }
        Measure state {*}[Pair $axis $phase $gain $next]
    }

    set points [Points state $axis $phase $gain]
    dict merge [dict create code [Best $points]] [Slope $points $prior]
}
