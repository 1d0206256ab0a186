source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl core.tcl]

set coreTimes [rawgen::times 50e-9 10e-12]

# four 1.2 GHz outputs lagging P0 by the given angles, with a 3.6 GHz term that the fit rejects
proc coreFile {name lags amplitudes} {
    set columns [list $::coreTimes]
    foreach lag $lags amplitude $amplitudes {
        set main [rawgen::tone $::coreTimes $amplitude 1.2e9 [expr {30.0 - $lag}] 0.8]
        set third [rawgen::tone $::coreTimes [expr {0.1 * $amplitude}] 3.6e9 11.0]
        lappend columns [lmap x $main y $third {expr {$x + $y}}]
    }
    rawgen::write [scratchfile $name] binary {time p0 p45 p90 p135} $columns
    scratchfile $name
}

test core-1.1 {excess lags and the i/q error they give, equal amplitudes} -body {
    set raw [rawfile::read [coreFile core.raw {0 45.5 91.0 135.8} {0.30 0.30 0.30 0.30}]]
    set figures [core::figures $raw 600e6 25e-9 50e-9]
    list [within [dict get $figures p45_excess_lag_deg] 0.5 0.01] \
        [within [dict get $figures p90_excess_lag_deg] 1.0 0.01] \
        [within [dict get $figures p135_excess_lag_deg] 0.8 0.01] \
        [within [dict get $figures iq_error_signed_deg] 0.3 0.01] \
        [within [dict get $figures iq_error_deg] 0.3 0.01]
} -result {ok ok ok ok ok}

test core-1.2 {a lead reads negative, and the magnitude is positive} -body {
    set raw [rawfile::read [coreFile lead.raw {0 44.0 90.0 134.0} {0.30 0.30 0.30 0.30}]]
    set figures [core::figures $raw 600e6 25e-9 50e-9]
    list [within [dict get $figures iq_error_signed_deg] -2.0 0.01] \
        [within [dict get $figures iq_error_deg] 2.0 0.01]
} -result {ok ok}

test core-1.3 {P45 and P135 swapped reads as half a turn} -body {
    set raw [rawfile::read [coreFile swap.raw {0 135.0 90.0 45.0} {0.30 0.30 0.30 0.30}]]
    set figures [core::figures $raw 600e6 25e-9 50e-9]
    within [dict get $figures iq_error_deg] 180.0 0.01
} -result ok

test core-1.4 {amplitude spread, largest first and last} -body {
    set first [core::figures [rawfile::read [coreFile a.raw {0 45 90 135} {0.40 0.30 0.30 0.20}]] \
        600e6 25e-9 50e-9]
    set last [core::figures [rawfile::read [coreFile b.raw {0 45 90 135} {0.20 0.30 0.30 0.40}]] \
        600e6 25e-9 50e-9]
    list [within [dict get $first amplitude_spread_db] [expr {20 * log10(2.0)}] 0.01] \
        [within [dict get $last amplitude_spread_db] [expr {20 * log10(2.0)}] 0.01] \
        [within [dict get $first amplitude_min_mv] 200.0 0.5] \
        [within [dict get $last amplitude_min_mv] 200.0 0.5]
} -result {ok ok ok ok}

test core-1.5 {window of part of a period} -body {
    core::figures [rawfile::read [scratchfile core.raw]] 600e6 25e-9 49.9e-9
} -returnCodes error -match glob -result {core: window * is not a whole number of periods of 1.2e+09 Hz}

test core-1.6 {a dead output fails} -body {
    set columns [list $coreTimes]
    foreach level {0.8 0.8 0.8 0.8} {
        lappend columns [lrepeat [llength $coreTimes] $level]
    }
    rawgen::write [scratchfile dead.raw] binary {time p0 p45 p90 p135} $columns
    core::figures [rawfile::read [scratchfile dead.raw]] 600e6 25e-9 50e-9
} -returnCodes error -match glob -result {core: no 2 f_lo tone on p*}

test core-1.7 {a truncated raw file fails} -body {
    rawgen::truncate [scratchfile core.raw] [scratchfile short.raw] 1000
    rawfile::read [scratchfile short.raw]
} -returnCodes error -match glob -result *

test core-1.8 {a missing output fails} -body {
    set columns [list $coreTimes [rawgen::tone $coreTimes 0.3 1.2e9 0.0]]
    rawgen::write [scratchfile one.raw] binary {time p0} $columns
    core::main [list [scratchfile one.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9]
} -returnCodes error -match glob -result *p45*

cleanupTests
