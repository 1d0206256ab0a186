package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
package provide ondquad::tails 1.0

namespace eval tails {
    variable names {tail_ia tail_ib tail_qa tail_qb}
}

# 4 f_lo amplitude and mean of each mixer tail current, in uA
proc tails::figures {raw fLo t0 t1} {
    variable names
    set frequency [expr {4 * $fLo}]
    set periods [expr {$frequency * ($t1 - $t0)}]
    if {abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 1} {
        error "tails: window \[$t0, $t1\] is not a whole number of periods of\
            [format %.6g $frequency] Hz"
    }
    set time [rawfile::vector $raw time]
    set figures [dict create]
    set amplitudes {}
    foreach name $names {
        set fit [sinefit::fit $time [rawfile::vector $raw $name] $frequency $t0 $t1]
        set amplitude [expr {[dict get $fit amplitude] * 1e6}]
        set mean [expr {[dict get $fit offset] * 1e6}]
        if {!($mean > 0)} {
            error "tails: $name carries no current (mean [format %.4g $mean] uA)"
        }
        dict set figures ${name}_2g4_ua $amplitude
        dict set figures ${name}_dc_ua $mean
        lappend amplitudes $amplitude
    }
    set low [tcl::mathfunc::min {*}$amplitudes]
    set high [tcl::mathfunc::max {*}$amplitudes]
    if {!($low > 0)} {
        error "tails: no 4 f_lo current in a tail"
    }
    dict set figures tail_2g4_min_ua $low
    dict set figures tail_2g4_max_ua $high
    dict set figures tail_2g4_spread_db [expr {20 * log10($high / $low)}]
    return $figures
}

proc tails::main {argv} {
    set usage "usage: tails.tcl FILE --f-lo HZ --t0 S --t1 S"
    if {[llength $argv] != 7} {
        error $usage
    }
    set options [lassign $argv path]
    foreach {option value} $options {
        if {$option ni {--f-lo --t0 --t1}} {
            error "unknown option '$option'\n$usage"
        }
        if {![string is double -strict $value]} {
            error "option $option needs a number, got '$value'"
        }
        dict set given $option $value
    }
    foreach option {--f-lo --t0 --t1} {
        if {![dict exists $given $option]} {
            error "missing $option\n$usage"
        }
    }
    variable names
    set raw [rawfile::read $path -vars $names]
    set figures [figures $raw [dict get $given --f-lo] [dict get $given --t0] [dict get $given --t1]]
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    join $lines \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tails::main $::argv} result]} {
        puts stderr "tails.tcl: $result"
        exit 1
    }
    puts $result
}
