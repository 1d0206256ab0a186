package require Tcl 8.6
package provide ondquad::command 1.0

namespace eval command {}

# FILE --key value ...: every key given once, every value a number
proc command::options {argv keys usage} {
    if {[llength $argv] != 2 * [llength $keys] + 1} {
        error $usage
    }
    set options [lassign $argv path]
    set given [dict create]
    foreach {option value} $options {
        if {$option ni $keys} {
            error "unknown option '$option'\n$usage"
        }
        if {![string is double -strict $value]} {
            error "option $option needs a number, got '$value'"
        }
        dict set given $option $value
    }
    foreach option $keys {
        if {![dict exists $given $option]} {
            error "missing $option\n$usage"
        }
    }
    list $path $given
}

# one "name = value" line a figure, as signoff reads them
proc command::lines {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    join $lines \n
}

# a fit window must hold whole periods, or the other tones leak into the fit
proc command::wholePeriods {who frequency t0 t1} {
    set periods [expr {$frequency * ($t1 - $t0)}]
    if {abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 1} {
        error "$who: window \[$t0, $t1\] is not a whole number of periods of\
            [format %.6g $frequency] Hz"
    }
}
