source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl tails.tcl]

set tailTimes [rawgen::times 50e-9 10e-12]

# dc plus a 2.4 GHz term, with a 1.2 GHz and a 2.44 GHz term that whole periods reject
proc tailCurrent {dc amplitude phase} {
    set main [rawgen::tone $::tailTimes $amplitude 2.4e9 $phase $dc]
    set half [rawgen::tone $::tailTimes [expr {0.3 * $amplitude}] 1.2e9 17.0]
    set rf [rawgen::tone $::tailTimes 2e-6 2.44e9 -40.0]
    lmap x $main y $half z $rf {expr {$x + $y + $z}}
}

proc tailFile {name amplitudes} {
    set columns [list $::tailTimes]
    foreach amplitude $amplitudes phase {0 180 90 270} {
        lappend columns [tailCurrent 400e-6 $amplitude $phase]
    }
    rawgen::write [scratchfile $name] binary {time tail_ia tail_ib tail_qa tail_qb} $columns
    scratchfile $name
}

set script [file join $root tcl tails.tcl]
proc runTails {args} {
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

test tails-1.1 {amplitudes and dc of four tails} -body {
    set raw [rawfile::read [tailFile tails.raw {120e-6 100e-6 90e-6 60e-6}]]
    set figures [tails::figures $raw 600e6 25e-9 50e-9]
    list [within [dict get $figures tail_ia_2g4_ua] 120.0 0.05] \
        [within [dict get $figures tail_qb_2g4_ua] 60.0 0.05] \
        [within [dict get $figures tail_ib_dc_ua] 400.0 0.05] \
        [within [dict get $figures tail_2g4_min_ua] 60.0 0.05] \
        [within [dict get $figures tail_2g4_max_ua] 120.0 0.05] \
        [within [dict get $figures tail_2g4_spread_db] [expr {20 * log10(2.0)}] 0.01]
} -result {ok ok ok ok ok ok}

test tails-1.2 {window of part of a period} -body {
    tails::figures [rawfile::read [scratchfile tails.raw]] 600e6 25e-9 49.9e-9
} -returnCodes error -match glob -result {tails: window * is not a whole number of periods of 2.4e+09 Hz}

test tails-1.3 {a dead tail fails} -body {
    set columns [list $tailTimes]
    foreach dc {400e-6 400e-6 0.0 400e-6} {
        lappend columns [lrepeat [llength $tailTimes] $dc]
    }
    rawgen::write [scratchfile dead.raw] binary {time tail_ia tail_ib tail_qa tail_qb} $columns
    tails::figures [rawfile::read [scratchfile dead.raw]] 600e6 25e-9 50e-9
} -returnCodes error -result {tails: tail_qa carries no current (mean 0 uA)}

test tails-2.1 {command line} -body {
    set figures [runTails [scratchfile tails.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9]
    list [within [dict get $figures tail_2g4_min_ua] 60.0 0.05] \
        [within [dict get $figures tail_qa_dc_ua] 400.0 0.05]
} -result {ok ok}

test tails-2.2 {garbled file} -body {
    runTails [rawgen::garble [scratchfile tails.raw] [scratchfile garbled.raw] \
        {No\. Points: \d+} {No. Points: x}] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {tails.tcl: raw file */garbled.raw: garbled header, bad point count 'x'}}

test tails-2.3 {missing tail vector} -body {
    set columns [list $tailTimes]
    foreach amplitude {100e-6 100e-6 100e-6} {
        lappend columns [tailCurrent 400e-6 $amplitude 0.0]
    }
    rawgen::write [scratchfile three.raw] binary {time tail_ia tail_ib tail_qa} $columns
    runTails [scratchfile three.raw] --f-lo 600e6 --t0 25e-9 --t1 50e-9
} -match glob -result {failed {tails.tcl: raw file */three.raw: no variable 'tail_qb' in plot 'Transient Analysis'}}

file delete -force $scratch
cleanupTests
