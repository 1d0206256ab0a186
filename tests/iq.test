source [file join [file dirname [file normalize [info script]]] cases common.tcl]

set fIf 40e6
set times [rawgen::times 100e-9 20e-12]

# I and Q fitted over two periods of the if tone
proc pairFigures {inphase quadrature} {
    set fitI [sinefit::fit $::times $inphase $::fIf 25e-9 75e-9]
    set fitQ [sinefit::fit $::times $quadrature $::fIf 25e-9 75e-9]
    dict merge [iq::figures $fitI $fitQ] \
        [dict create amplitude_i [dict get $fitI amplitude] amplitude_q [dict get $fitQ amplitude]]
}

proc exactSrr {ratio degrees} {
    set c [expr {cos($degrees / 180.0 * acos(-1))}]
    expr {10 * log10((1 + 2 * $ratio * $c + $ratio ** 2) / (1 - 2 * $ratio * $c + $ratio ** 2))}
}

# phase and sideband
test iq-1.1 {q leading by 91 degrees reads +1} -body {
    set figures [pairFigures [rawgen::tone $times 0.2 $fIf 10.0] [rawgen::tone $times 0.2 $fIf 101.0]]
    list [within [dict get $figures phase_error_signed_deg] 1.0 0.01] \
        [within [dict get $figures phase_error_deg] 1.0 0.01] \
        [within [dict get $figures amplitude_i] 0.2 2e-4] \
        [within [dict get $figures amplitude_q] 0.2 2e-4] \
        [within [dict get $figures srr_db] [exactSrr 1.0 1.0] 0.01]
} -result {ok ok ok ok ok}

test iq-1.2 {swapped I and Q wrap to +179} -body {
    set figures [pairFigures [rawgen::tone $times 0.2 $fIf 101.0] [rawgen::tone $times 0.2 $fIf 10.0]]
    list [within [dict get $figures phase_error_signed_deg] 179.0 0.01] \
        [within [dict get $figures phase_error_deg] 179.0 0.01] \
        [within [dict get $figures srr_db] [exactSrr 1.0 179.0] 0.05] \
        [expr {[dict get $figures srr_db] < -40}]
} -result {ok ok ok 1}

test iq-1.3 {image tone, q lagging by 90} -body {
    set figures [pairFigures [rawgen::tone $times 0.2 $fIf 0.0] [rawgen::tone $times 0.19 $fIf -90.0]]
    list [within [dict get $figures phase_error_deg] 180.0 0.01] \
        [expr {[dict get $figures srr_db] < -20}]
} -result {ok 1}

# gain imbalance
test iq-2.1 {q larger by 0.2 dB} -body {
    set figures [pairFigures [rawgen::tone $times 0.2 $fIf 0.0] [rawgen::tone $times 0.20466 $fIf 90.0]]
    list [within [dict get $figures gain_error_signed_db] 0.2 0.001] \
        [within [dict get $figures gain_error_db] 0.2 0.001]
} -result {ok ok}

test iq-2.2 {i larger by 0.2 dB, same magnitude, opposite sign} -body {
    set figures [pairFigures [rawgen::tone $times 0.20466 $fIf 0.0] [rawgen::tone $times 0.2 $fIf 90.0]]
    list [within [dict get $figures gain_error_signed_db] -0.2 0.001] \
        [within [dict get $figures gain_error_db] 0.2 0.001]
} -result {ok ok}

test iq-2.3 {sideband rejection for 1 degree and 0.2 dB} -body {
    set ratio [expr {10 ** (0.2 / 20)}]
    set figures [pairFigures [rawgen::tone $times 0.2 $fIf 0.0] \
        [rawgen::tone $times [expr {0.2 * $ratio}] $fIf 91.0]]
    list [within [dict get $figures srr_db] [exactSrr $ratio 1.0] 0.01] \
        [within [dict get $figures srr_db] 36.7 0.3]
} -result {ok ok}

test iq-2.4 {sideband rejection formula direct} -body {
    list [within [iq::srr 1.0233 1.0] [exactSrr 1.0233 1.0] 1e-9] \
        [within [iq::srr 1.0233 -1.0] [exactSrr 1.0233 1.0] 1e-9] \
        [within [iq::srr 1.0 0.0] 200.0 1e-6] \
        [within [iq::srr 1.0 180.0] -200.0 1e-6]
} -result {ok ok ok ok}

# helpers
test iq-3.1 {worst case picks by magnitude} -body {
    list [iq::worst {0.5 -4}] [iq::worst {-4 0.5}] [iq::worst {-0.5 0.25}]
} -result {4.0 4.0 0.5}

test iq-3.2 {wrap into (-180, 180]} -body {
    lmap degrees {0 180 -180 181 -181 359 540 -540} {iq::wrap $degrees}
} -result {0.0 180.0 180.0 -179.0 179.0 -1.0 180.0 180.0}

# wake-up
set tPd 100e-9
set wakeTimes [rawgen::times 600e-9 50e-12]

# phase error decays as 20 exp(-t/25 ns), so window averages read 1.71 degrees in 50..75 ns
# and 0.63 degrees in 75..100 ns after pd falls
proc settling {t} {
    if {$t < $::tPd} {
        return 90.0
    }
    expr {90.0 + 20.0 * exp(-($t - $::tPd) / 25e-9)}
}

proc drifting {t} {
    expr {90.0 + 3.0 * ($t - $::tPd) / 25e-9}
}

proc wakeFile {name quadraturePhase {amplitudeQ 0.1}} {
    set inphase [rawgen::tone $::wakeTimes 0.1 $::fIf 0.0]
    set quadrature [rawgen::tone $::wakeTimes $amplitudeQ $::fIf $quadraturePhase]
    writeIq [scratchfile $name] binary $::wakeTimes $inphase $quadrature
}

test iq-4.1 {phase settles in the fourth window} -body {
    set raw [rawfile::read [wakeFile settling.raw settling]]
    set figures [iq::wakeup $raw $fIf $tPd 25e-9 1e-3]
    list [within [dict get $figures wake_ns] 100.0 1e-6] [dict get $figures windows] \
        [within [dict get $figures final_phase_error_signed_deg] 0.0 0.01]
} -result {ok 20 ok}

test iq-4.2 {phase that keeps drifting fails} -body {
    iq::wakeup [rawfile::read [wakeFile drifting.raw drifting]] $fIf $tPd 25e-9 1e-3
} -returnCodes error -match glob -result {iq: phase error never settles within 1.0 deg *}

test iq-4.3 {dead q channel fails} -body {
    iq::wakeup [rawfile::read [wakeFile dead.raw 90.0 1e-5]] $fIf $tPd 25e-9 1e-3
} -returnCodes error -result {iq: last window has no usable I/Q amplitude (floor 1e-3)}

# q leads by 60 degrees more until 62 ns after pd falls, so the first clean window
# on a 5 ns grid starts at 65 ns and ends at 90 ns, and on the 25 ns grid ends at 100 ns
proc stepping {t} {
    expr {$t < $::tPd + 62e-9 ? 150.0 : 90.0}
}

test iq-4.4 {phase step settles on a 5 ns grid} -body {
    set raw [rawfile::read [wakeFile stepping.raw stepping]]
    set fine [iq::wakeup $raw $fIf $tPd 25e-9 1e-3 1.0 5e-9]
    set coarse [iq::wakeup $raw $fIf $tPd 25e-9 1e-3 1.0 25e-9]
    list [within [dict get $fine wake_ns] 90.0 1e-6] [dict get $fine windows] \
        [within [dict get $coarse wake_ns] 100.0 1e-6]
} -result {ok 96 ok}

# 12.64 exp(-a / 25 ns) is the window mean from start a, below 1 degree from 63.4 ns
test iq-4.5 {exponential settling on a 5 ns grid} -body {
    set raw [rawfile::read [scratchfile settling.raw]]
    within [dict get [iq::wakeup $raw $fIf $tPd 25e-9 1e-3 1.0 5e-9] wake_ns] 90.0 1e-6
} -result ok

test iq-4.6 {drift still fails with overlapping windows} -body {
    iq::wakeup [rawfile::read [scratchfile drifting.raw]] $fIf $tPd 25e-9 1e-3 1.0 5e-9
} -returnCodes error -match glob -result {iq: phase error never settles within 1.0 deg *}

test iq-4.7 {too short for two windows after pd} -body {
    iq::wakeup [rawfile::read [scratchfile settling.raw]] $fIf 560e-9 25e-9 1e-3 1.0 5e-9
} -returnCodes error -result {iq: fewer than two windows of 25e-9 s after t_pd = 560e-9}

test iq-4.8 {step longer than the window} -body {
    iq::wakeup [rawfile::read [scratchfile settling.raw]] $fIf $tPd 25e-9 1e-3 1.0 30e-9
} -returnCodes error -result {iq: step 30e-9 must be positive and no longer than the window 25e-9}

# command line
set script [file join $root tcl iq.tcl]

# figures printed by the command line, or the exit status and message
proc runIq {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2> [scratchfile stderr.txt]} output]
    set chan [open [scratchfile stderr.txt]]
    set message [read -nonewline $chan]
    close $chan
    if {$status} {
        return [list failed $output $message]
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

test iq-5.1 {mixdown from a raw file} -setup {
    set fRf [expr {4 * 600e6 + $fIf}]
    set ripple [rawgen::tone $times 0.005 2.4e9 0.0]
    set inphase [lmap x [rawgen::tone $times 0.05 $fIf 20.0] r $ripple {expr {$x + $r}}]
    set quadrature [lmap x [rawgen::tone $times [expr {0.05 / 1.0233}] $fIf 109.0] r $ripple {expr {$x - $r}}]
    set leak [rawgen::tone $times 2e-4 2.4e9 -50.0]
    set rf [lmap x [rawgen::tone $times 0.01 $fRf 0.0] y $leak {expr {$x + $y}}]
    writeIq [scratchfile mixdown.raw] binary $times $inphase $quadrature $rf
} -body {
    set figures [runIq mixdown [scratchfile mixdown.raw] --f-lo 600e6 --f-if 40e6 --t0 25e-9 --t1 75e-9]
    list [within [dict get $figures phase_error_signed_deg] -1.0 0.01] \
        [within [dict get $figures phase_error_deg] 1.0 0.01] \
        [within [dict get $figures gain_error_signed_db] -0.2 0.002] \
        [within [dict get $figures gain_error_db] 0.2 0.002] \
        [within [dict get $figures srr_db] [exactSrr [expr {1 / 1.0233}] -1.0] 0.05] \
        [within [dict get $figures gain_db] [expr {20 * log10(0.05 / 1.0233 / 0.01)}] 0.01] \
        [within [dict get $figures lo_leak_dbm] [expr {10 * log10(4e-8 / 200 / 1e-3)}] 0.05]
} -result {ok ok ok ok ok ok ok}

test iq-5.2 {lo leakage from a raw file} -setup {
    set rf [rawgen::tone $times 1e-3 2.4e9 33.0]
    set quiet [lrepeat [llength $times] 0.0]
    writeIq [scratchfile leakage.raw] ascii $times $quiet $quiet $rf
} -body {
    set figures [runIq leakage [scratchfile leakage.raw] --f-lo 600e6 --t0 25e-9 --t1 75e-9]
    list [within [dict get $figures lo_leak_dbm] [expr {10 * log10(1e-6 / 200 / 1e-3)}] 0.01] \
        [within [dict get $figures amplitude_lo] 1e-3 1e-6]
} -result {ok ok}

test iq-5.3 {wake-up from a raw file} -body {
    set figures [runIq wakeup [scratchfile settling.raw] --f-if 40e6 --t-pd 100e-9 --window 25e-9]
    within [dict get $figures wake_ns] 100.0 1e-6
} -result ok

test iq-5.4 {mixdown of a file written by ngspice} -body {
    set path [ngspiceRaw iq_sources.cir binary iq_sources]
    set figures [runIq mixdown $path --f-lo 600e6 --f-if 40e6 --t0 25e-9 --t1 75e-9]
    list [within [dict get $figures phase_error_signed_deg] 1.0 0.01] \
        [within [dict get $figures gain_error_db] 0.0 0.001] \
        [within [dict get $figures srr_db] [exactSrr 1.0 1.0] 0.05] \
        [within [dict get $figures gain_db] [expr {20 * log10(0.05 / 0.01)}] 0.01]
} -result {ok ok ok ok}

test iq-5.5 {missing file exits with a message and no figure} -body {
    runIq mixdown [scratchfile nothere.raw] --f-lo 600e6 --f-if 40e6 --t0 25e-9 --t1 75e-9
} -match glob -result {failed {child process exited abnormally} {iq.tcl: raw file */nothere.raw: no such file}}

test iq-5.6 {missing rf nodes} -body {
    runIq mixdown [scratchfile settling.raw] --f-lo 600e6 --f-if 40e6 --t0 25e-9 --t1 75e-9
} -match glob -result {failed {child process exited abnormally} {iq.tcl: raw file */settling.raw: no variable 'rf_p' in plot 'Transient Analysis'}}

test iq-5.7 {window outside the data} -body {
    runIq mixdown [scratchfile mixdown.raw] --f-lo 600e6 --f-if 40e6 --t0 75e-9 --t1 125e-9
} -match glob -result {failed {child process exited abnormally} {iq.tcl: sinefit: window * lies outside the data *}}

test iq-5.8 {bad option value} -body {
    runIq mixdown [scratchfile mixdown.raw] --f-lo 600MHz --f-if 40e6 --t0 25e-9 --t1 75e-9
} -result {failed {child process exited abnormally} {iq.tcl: option --f-lo needs a number, got '600MHz'}}

test iq-5.9 {wake-up with a step from the command line} -body {
    set figures [runIq wakeup [scratchfile stepping.raw] --f-if 40e6 --t-pd 100e-9 \
        --window 25e-9 --step 5e-9 --floor 1e-4]
    list [within [dict get $figures wake_ns] 90.0 1e-6] [dict get $figures windows]
} -result {ok 96}

test iq-5.10 {wake-up of a truncated file} -body {
    runIq wakeup [rawgen::truncate [scratchfile stepping.raw] [scratchfile cut.raw] 100] \
        --f-if 40e6 --t-pd 100e-9 --step 5e-9
} -match glob -result {failed {child process exited abnormally} {iq.tcl: raw file */cut.raw: binary block * cut short, *}}

file delete -force $scratch
cleanupTests
