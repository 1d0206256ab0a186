package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] iq.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::core 1.0

namespace eval core {
    variable names {p0 p45 p90 p135}
}

# phases of the four 2 f_lo outputs of the lo core against 45 degree steps
proc core::figures {raw fLo t0 t1} {
    variable names
    set frequency [expr {2 * $fLo}]
    command::wholePeriods core $frequency $t0 $t1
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
    variable names
    lassign [command::options $argv {--f-lo --t0 --t1} "usage: core.tcl FILE --f-lo HZ --t0 S --t1 S"] path given
    set raw [rawfile::read $path -vars $names]
    command::lines [figures $raw [dict get $given --f-lo] [dict get $given --t0] [dict get $given --t1]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {core::main $::argv} result]} {
        puts stderr "core.tcl: $result"
        exit 1
    }
    puts $result
}
