package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::tails 1.0

namespace eval tails {
    variable names {tail_ia tail_ib tail_qa tail_qb}
}

# 4 f_lo amplitude and mean of each mixer tail current, in uA
proc tails::figures {raw fLo t0 t1} {
    variable names
    set frequency [expr {4 * $fLo}]
    command::wholePeriods tails $frequency $t0 $t1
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
    variable names
    lassign [command::options $argv {--f-lo --t0 --t1} "usage: tails.tcl FILE --f-lo HZ --t0 S --t1 S"] path given
    set raw [rawfile::read $path -vars $names]
    command::lines [figures $raw [dict get $given --f-lo] [dict get $given --t0] [dict get $given --t1]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tails::main $::argv} result]} {
        puts stderr "tails.tcl: $result"
        exit 1
    }
    puts $result
}
