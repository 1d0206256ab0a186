package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] iq.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::steps 1.0

namespace eval steps {
    variable codes {code8 phase0 phase15 gain0 gain15}
}

# figures of each code from its own window, and the steps between codes 0 and 15
proc steps::figures {raw fLo fIf window starts} {
    variable codes
    set figures [dict create]
    foreach code $codes {
        if {![dict exists $starts $code]} {
            error "steps: no window start for $code"
        }
        set t0 [dict get $starts $code]
        set fit [iq::mixdown $raw $fLo $fIf $t0 [expr {$t0 + $window}]]
        foreach name {phase_error_signed_deg gain_error_signed_db gain_db srr_db} {
            dict set figures ${name}_$code [dict get $fit $name]
            set value($code,$name) [dict get $fit $name]
        }
    }

    # steps from the code ends, and on either side of code 8 where the trim is not uniform
    foreach {quantity figure code unit} {phase phase_error_signed_deg phase deg gain gain_error_signed_db gain db} {
        set low $value(${code}0,$figure)
        set middle $value(code8,$figure)
        set high $value(${code}15,$figure)
        dict set figures ${quantity}_step_$unit [expr {($high - $low) / 15.0}]
        dict set figures ${quantity}_step_low_$unit [expr {($middle - $low) / 8.0}]
        dict set figures ${quantity}_step_high_$unit [expr {($high - $middle) / 7.0}]
    }

    # each trim should leave the other figure where code 8 puts it
    set middle $value(code8,phase_error_signed_deg)
    dict set figures phase_moved_by_gain_deg [expr {max(abs($value(gain0,phase_error_signed_deg) - $middle),
        abs($value(gain15,phase_error_signed_deg) - $middle))}]
    set middle $value(code8,gain_error_signed_db)
    dict set figures gain_moved_by_phase_db [expr {max(abs($value(phase0,gain_error_signed_db) - $middle),
        abs($value(phase15,gain_error_signed_db) - $middle))}]
    return $figures
}

proc steps::main {argv} {
    variable codes
    set usage "usage: steps.tcl FILE --f-lo HZ --f-if HZ --window S --code8 S --phase0 S --phase15 S --gain0 S --gain15 S"
    set keys [concat {--f-lo --f-if --window} [lmap code $codes {string cat "--" $code}]]
    lassign [command::options $argv $keys $usage] path given

    set raw [rawfile::read $path -vars {bb_ip bb_in bb_qp bb_qn rf_p rf_n}]
    set starts [dict create]
    foreach code $codes {
        dict set starts $code [dict get $given --$code]
    }
    command::lines [figures $raw [dict get $given --f-lo] [dict get $given --f-if] \
        [dict get $given --window] $starts]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {steps::main $::argv} result]} {
        puts stderr "steps.tcl: $result"
        exit 1
    }
    puts $result
}
