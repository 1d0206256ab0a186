package require Tcl 8.6

# A part is a dict of offset, slope, cross (degrees) and goffset, gslope (dB), errors at
# code 8 and per code. Optional keys: below and gbelow for the steps under code 8, wobble
# and gwobble for a step spread relative to the nominal step.
namespace eval plant {
    variable calls {}
}

# distance from code 8, summed over uneven steps
proc plant::Travel {above below wobble code} {
    set total 0.0
    for {set k 8} {$k < $code} {incr k} {
        set total [expr {$total + $above * (1 + $wobble * sin(2.7 * $k))}]
    }
    for {set k $code} {$k < 8} {incr k} {
        set total [expr {$total - $below * (1 + $wobble * sin(2.7 * $k))}]
    }
    return $total
}

proc plant::errors {part phaseCode gainCode} {
    set part [dict merge {cross 0.0 wobble 0.0 gwobble 0.0} $part]
    dict with part {
        if {![info exists below]} {
            set below $slope
        }
        if {![info exists gbelow]} {
            set gbelow $gslope
        }
        set phase [expr {$offset + [Travel $slope $below $wobble $phaseCode] + $cross * ($gainCode - 8)}]
        set gain [expr {$goffset + [Travel $gslope $gbelow $gwobble $gainCode]}]
    }
    dict create phase_error_signed_deg $phase gain_error_signed_db $gain
}

# one measurement of a part, logged
proc plant::measure {part phaseCode gainCode} {
    variable calls
    lappend calls [list $phaseCode $gainCode]
    errors $part $phaseCode $gainCode
}

# best gain code, then the best phase code at that gain code, by trying every code
proc plant::best {part} {
    set gainBest 0
    for {set code 0} {$code < 16} {incr code} {
        if {abs([dict get [errors $part 8 $code] gain_error_signed_db]) <
                abs([dict get [errors $part 8 $gainBest] gain_error_signed_db])} {
            set gainBest $code
        }
    }
    set phaseBest 0
    for {set code 0} {$code < 16} {incr code} {
        if {abs([dict get [errors $part $code $gainBest] phase_error_signed_deg]) <
                abs([dict get [errors $part $phaseBest $gainBest] phase_error_signed_deg])} {
            set phaseBest $code
        }
    }
    list $phaseBest $gainBest
}
