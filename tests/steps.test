source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl steps.tcl]

set fIf 40e6
set fRf [expr {4 * 600e6 + $fIf}]
set stepTimes [rawgen::times 250e-9 20e-12]

# q phase error (degrees) and gain (dB) held in 50 ns blocks, one a code:
# code 8, phase 0, phase 15, gain 0, gain 15
set blocks {{1.0 0.2} {-3.5 0.25} {4.0 0.1} {1.3 -0.8} {0.7 0.7}}

proc blockOf {t} {
    expr {min(4, int($t / 50e-9))}
}

proc stepFile {name} {
    set omega [expr {2 * acos(-1) * $::fIf}]
    set inphase {}
    set quadrature {}
    foreach t $::stepTimes {
        lassign [lindex $::blocks [blockOf $t]] phase gain
        lappend inphase [expr {0.05 * cos($omega * $t)}]
        lappend quadrature [expr {0.05 * 10 ** ($gain / 20.0) * cos($omega * $t + (90.0 + $phase) * acos(-1) / 180)}]
    }
    set rf [rawgen::tone $::stepTimes 0.01 $::fRf 0.0]
    writeIq [scratchfile $name] binary $::stepTimes $inphase $quadrature $rf
    scratchfile $name
}

set starts {code8 25e-9 phase0 75e-9 phase15 125e-9 gain0 175e-9 gain15 225e-9}

test steps-1.1 {figures at each code and the steps} -body {
    set figures [steps::figures [rawfile::read [stepFile steps.raw]] 600e6 $fIf 25e-9 $starts]
    list [within [dict get $figures phase_error_signed_deg_phase0] -3.5 0.01] \
        [within [dict get $figures gain_error_signed_db_gain15] 0.7 0.001] \
        [within [dict get $figures gain_db_code8] [expr {20 * log10(0.05 / 0.01)}] 0.01] \
        [within [dict get $figures phase_step_deg] 0.5 0.001] \
        [within [dict get $figures gain_step_db] 0.1 0.0001] \
        [within [dict get $figures phase_step_low_deg] 0.5625 0.001] \
        [within [dict get $figures phase_step_high_deg] [expr {3.0 / 7}] 0.001] \
        [within [dict get $figures gain_step_low_db] 0.125 0.0001] \
        [within [dict get $figures gain_step_high_db] [expr {0.5 / 7}] 0.0001] \
        [within [dict get $figures gain_moved_by_phase_db] 0.1 0.0001] \
        [within [dict get $figures phase_moved_by_gain_deg] 0.3 0.001]
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test steps-1.2 {a code without a window} -body {
    steps::figures [rawfile::read [scratchfile steps.raw]] 600e6 $fIf 25e-9 [dict remove $starts gain15]
} -returnCodes error -result {steps: no window start for gain15}

set script [file join $root tcl steps.tcl]
proc runSteps {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2> [scratchfile stderr.txt]} output]
    set chan [open [scratchfile stderr.txt]]
    set message [read -nonewline $chan]
    close $chan
    if {$status} {
        return [list failed $message]
    }
    set figures {}
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

set options {--f-lo 600e6 --f-if 40e6 --window 25e-9 --code8 25e-9 --phase0 75e-9 --phase15 125e-9 --gain0 175e-9 --gain15 225e-9}

test steps-2.1 {command line} -body {
    set figures [runSteps [scratchfile steps.raw] {*}$options]
    list [within [dict get $figures phase_step_deg] 0.5 0.001] \
        [within [dict get $figures gain_step_db] 0.1 0.0001]
} -result {ok ok}

test steps-2.2 {window past the end of the run} -body {
    runSteps [scratchfile steps.raw] {*}[lreplace $options end end 240e-9]
} -match glob -result {failed {steps.tcl: sinefit: window * lies outside the data *}}

test steps-2.3 {truncated file} -body {
    runSteps [rawgen::truncate [scratchfile steps.raw] [scratchfile cut.raw] 100] {*}$options
} -match glob -result {failed {steps.tcl: raw file */cut.raw: binary block * cut short, *}}

file delete -force $scratch
cleanupTests
