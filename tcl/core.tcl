package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] iq.tcl]
package provide ondquad::core 1.0

namespace eval core {
    variable names {p0 p45 p90 p135}
}

# phases of the four 2 f_lo outputs of the lo core against 45 degree steps
proc core::figures {raw fLo t0 t1} {
    variable names
    set frequency [expr {2 * $fLo}]
    set periods [expr {$frequency * ($t1 - $t0)}]
    if {abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 1} {
        error "core: window \[$t0, $t1\] is not a whole number of periods of\
            [format %.6g $frequency] Hz"
    }
    set time [rawfile::vector $raw time]
    foreach name $names {
        set fit [sinefit::fit $time [rawfile::vector $raw $name] $frequency $t0 $t1]
        set amplitude($name) [dict get $fit amplitude]
        set phase($name) [dict get $fit phase]
        if {!($amplitude($name) > 1e-6)} {
            error "core: no 2 f_lo tone on $name"
        }
    }

    # lag of each output beyond its 45 degree step, against P0
    set figures [dict create]
    foreach name {p45 p90 p135} step {45 90 135} {
        set excess($name) [iq::wrap [expr {$phase(p0) - $phase($name) - $step}]]
        dict set figures ${name}_excess_lag_deg $excess($name)
    }

    # 4 f_lo phasors of the squares: the I mixer takes P0^2 - P90^2, the Q mixer P45^2 - P135^2
    set pi [expr {acos(-1)}]
    foreach name $names {
        set magnitude [expr {$amplitude($name) ** 2 / 2}]
        set angle [expr {2 * $phase($name) * $pi / 180}]
        set re($name) [expr {$magnitude * cos($angle)}]
        set im($name) [expr {$magnitude * sin($angle)}]
    }
    set loI [expr {atan2($im(p0) - $im(p90), $re(p0) - $re(p90)) * 180 / $pi}]
    set loQ [expr {atan2($im(p45) - $im(p135), $re(p45) - $re(p135)) * 180 / $pi}]

    # Q lags I by 90 degrees at 4 f_lo when every output sits on its step
    set error [iq::wrap [expr {$loI - $loQ - 90}]]
    dict set figures iq_error_signed_deg $error
    dict set figures iq_error_deg [expr {abs($error)}]

    set amplitudes [lmap name $names {set amplitude($name)}]
    set low [tcl::mathfunc::min {*}$amplitudes]
    set high [tcl::mathfunc::max {*}$amplitudes]
    dict set figures amplitude_min_mv [expr {$low * 1e3}]
    dict set figures amplitude_spread_db [expr {20 * log10($high / $low)}]
    return $figures
}

proc core::main {argv} {
    set usage "usage: core.tcl FILE --f-lo HZ --t0 S --t1 S"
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
    if {[catch {core::main $::argv} result]} {
        puts stderr "core.tcl: $result"
        exit 1
    }
    puts $result
}
