source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl limiter.tcl]

set limiterTimes [rawgen::times 50e-9 10e-12]

# 1.2 GHz across the four limiter gates and outputs, in mV, each with a third harmonic that
# whole periods reject; gate names as in the schematic or, with style flat, as extracted
proc limiterFile {name gates outputs {style schematic}} {
    set columns [list $::limiterTimes]
    set names {time}
    set phase 0.0
    foreach amplitude [concat $gates $outputs] net [concat $::gateNets($style) $::outputNets] {
        set main [rawgen::tone $::limiterTimes [expr {$amplitude * 1e-3}] 1.2e9 $phase]
        set third [rawgen::tone $::limiterTimes [expr {0.2 * $amplitude * 1e-3}] 3.6e9 [expr {3 * $phase}]]
        set difference [lmap x $main y $third {expr {$x + $y}}]
        lappend columns [lmap x $difference {expr {0.6 + $x / 2}}] [lmap x $difference {expr {0.6 - $x / 2}}]
        lappend names v(${net}p) v(${net}n)
        set phase [expr {$phase + 45.0}]
    }
    rawgen::write [scratchfile $name] binary $names $columns
    scratchfile $name
}

set gateNets(schematic) {xdut.xcore.xl0.gl xdut.xcore.xl45.gl xdut.xcore.xl90.gl xdut.xcore.xl135.gl}
set gateNets(flat) {xdut.xcore.xl0_gl xdut.xcore.xl45_gl xdut.xcore.xl90_gl xdut.xcore.xl135_gl}
set gateNets(wrong) {xdut.xcore.xl0.g3 xdut.xcore.xl45.g3 xdut.xcore.xl90.g3 xdut.xcore.xl135.g3}
set outputNets {xdut.p0 xdut.p45 xdut.p90 xdut.p135}

proc figuresOf {full low} {
    limiter::figures [limiter::amplitudes [rawfile::read $full] 600e6 25e-9 50e-9] \
        [limiter::amplitudes [rawfile::read $low] 600e6 25e-9 50e-9]
}

set script [file join $root tcl limiter.tcl]
proc runLimiter {args} {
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

# gates fall by 2, 1.6, 4 and 2.5 times, outputs by 1, 1.05, 1.25 and 1.1 times
limiterFile full.raw {160 176 160 200} {200 210 200 220}
limiterFile low.raw {80 110 40 80} {200 200 160 200}

test limiter-1.1 {amplitudes and drops of each lane} -body {
    set figures [figuresOf [scratchfile full.raw] [scratchfile low.raw]]
    list [within [dict get $figures l0_gate_full_mv] 160.0 0.05] \
        [within [dict get $figures l45_gate_low_mv] 110.0 0.05] \
        [within [dict get $figures l0_gate_drop_db] [expr {20 * log10(2.0)}] 0.01] \
        [within [dict get $figures l90_gate_drop_db] [expr {20 * log10(4.0)}] 0.01] \
        [within [dict get $figures l135_out_full_mv] 220.0 0.05] \
        [within [dict get $figures l90_out_low_mv] 160.0 0.05] \
        [within [dict get $figures l0_out_drop_db] 0.0 0.01] \
        [within [dict get $figures l90_out_drop_db] [expr {20 * log10(1.25)}] 0.01]
} -result {ok ok ok ok ok ok ok ok}

test limiter-1.2 {worst lanes: the least gate drop and the largest output drop} -body {
    set figures [figuresOf [scratchfile full.raw] [scratchfile low.raw]]
    list [within [dict get $figures gate_drop_min_db] [expr {20 * log10(1.6)}] 0.01] \
        [dict get $figures gate_drop_min_lane] \
        [within [dict get $figures out_drop_max_db] [expr {20 * log10(1.25)}] 0.01] \
        [dict get $figures out_drop_max_lane]
} -result {ok 45 ok 90}

test limiter-1.3 {worst lanes at the other ends} -body {
    limiterFile full2.raw {200 160 160 176} {220 200 200 210}
    limiterFile low2.raw {80 80 40 110} {160 200 200 200}
    set figures [figuresOf [scratchfile full2.raw] [scratchfile low2.raw]]
    list [dict get $figures gate_drop_min_lane] [dict get $figures out_drop_max_lane] \
        [within [dict get $figures out_drop_max_db] [expr {20 * log10(220.0 / 160)}] 0.01]
} -result {135 0 ok}

test limiter-1.4 {runs given the wrong way round give negative drops} -body {
    set figures [figuresOf [scratchfile low.raw] [scratchfile full.raw]]
    list [within [dict get $figures l90_gate_drop_db] [expr {-20 * log10(4.0)}] 0.01] \
        [dict get $figures gate_drop_min_lane]
} -result {ok 90}

test limiter-1.5 {window of part of a period} -body {
    limiter::amplitudes [rawfile::read [scratchfile full.raw]] 600e6 25e-9 49.9e-9
} -returnCodes error -match glob -result {limiter: window * is not a whole number of periods of 1.2e+09 Hz}

test limiter-1.6 {a dead lane output fails} -body {
    limiterFile dead.raw {160 176 160 200} {200 210 0 220}
    limiter::amplitudes [rawfile::read [scratchfile dead.raw]] 600e6 25e-9 50e-9
} -returnCodes error -match glob -result {limiter: no 2 f_lo tone on out90 in */dead.raw}

test limiter-2.1 {command line} -body {
    set figures [runLimiter [scratchfile full.raw] [scratchfile low.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9]
    list [within [dict get $figures gate_drop_min_db] [expr {20 * log10(1.6)}] 0.01] \
        [dict get $figures out_drop_max_lane] [dict size $figures]
} -result {ok 90 28}

test limiter-2.2 {gates under the flat names of an extracted core} -body {
    limiterFile flat.raw {80 110 40 80} {200 200 160 200} flat
    set figures [runLimiter [scratchfile full.raw] [scratchfile flat.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9]
    list [within [dict get $figures l45_gate_low_mv] 110.0 0.05] \
        [within [dict get $figures gate_drop_min_db] [expr {20 * log10(1.6)}] 0.01]
} -result {ok ok}

test limiter-2.3 {no limiter gates under either name} -body {
    limiterFile wrong.raw {80 110 40 80} {200 200 160 200} wrong
    runLimiter [scratchfile full.raw] [scratchfile wrong.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {limiter.tcl: limiter: no pair of xdut.xcore.xl0.glp, xdut.xcore.xl0.gln, xdut.xcore.xl0_glp, xdut.xcore.xl0_gln in */wrong.raw}}

test limiter-2.4 {a missing output} -body {
    set raw [rawfile::read [scratchfile full.raw]]
    set names [rawfile::names $raw]
    set keep [lsearch -all -not -exact $names v(xdut.p135n)]
    rawgen::write [scratchfile partial.raw] binary [lmap index $keep {lindex $names $index}] \
        [lmap index $keep {lindex [dict get $raw values] $index}]
    runLimiter [scratchfile full.raw] [scratchfile partial.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {limiter.tcl: limiter: no pair of xdut.p135p, xdut.p135n in */partial.raw}}

test limiter-2.5 {garbled file} -body {
    runLimiter [rawgen::garble [scratchfile full.raw] [scratchfile garbled.raw] \
        {No\. Points: \d+} {No. Points: x}] [scratchfile low.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {limiter.tcl: raw file */garbled.raw: garbled header, bad point count 'x'}}

test limiter-2.6 {missing second file} -body {
    runLimiter [scratchfile full.raw] [scratchfile none.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {limiter.tcl: raw file */none.raw: no such file}}

test limiter-2.7 {one file only} -body {
    runLimiter [scratchfile full.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {limiter.tcl: usage: limiter.tcl FULL LOW *}}

file delete -force $scratch
cleanupTests
