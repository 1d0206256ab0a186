source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl records.tcl]

proc writeText {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc mixdownLine {run phase gain} {
    format "mixdown %s: phase_error_deg=%g, phase_error_signed_deg=%g, gain_error_db=%g, gain_error_signed_db=%g, srr_db=27.9, gain_db=-23.5, lo_leak_dbm=%g\n" \
        $run [expr {abs($phase)}] $phase [expr {abs($gain)}] $gain [expr {-120.0 + $phase}]
}

test records-1.1 {figures of each run} -body {
    set runs [records::parse "[mixdownLine typical 1.32 0.67]row function, met\nNot a sign-off.\n" mixdown]
    list [dict keys $runs] [dict get $runs typical gain_error_signed_db] [dict get $runs typical gain_db]
} -result {typical 0.67 -23.5}

test records-1.2 {another bench's line is not taken} -body {
    records::parse "tails typical: tail_2g4_min_ua=27.3\n" mixdown
} -result {}

test records-1.3 {garbled figure} -body {
    records::parse "mixdown typical: phase_error_deg=1.3x, gain_db=-23.5\n" mixdown
} -returnCodes error -result {records: unreadable figure 'phase_error_deg=1.3x' of mixdown typical}

test records-2.1 {mean, sigma and worst} -body {
    set stats [records::stats {1.0 -3.0 2.0 4.0}]
    list [within [dict get $stats mean] 1.0 1e-12] \
        [within [dict get $stats sigma] [expr {sqrt(26.0 / 3)}] 1e-12] \
        [dict get $stats worst] [dict get $stats highest]
} -result {ok ok 4.0 4.0}

test records-2.2 {one value has no sigma} -body {
    records::stats {1.0}
} -returnCodes error -result {records: statistics need two values or more, got 1}

# crossings: tt at 1.20 V and 27 C is the reference of tt_1v32_85, whose tails run failed
set crossings [scratchfile crossings]
writeText [file join $crossings mixdown tt_1v20_27.log] [mixdownLine tt_1v20_27 1.30 0.60]
writeText [file join $crossings mixdown tt_1v32_85.log] [mixdownLine tt_1v32_85 2.70 0.65]
writeText [file join $crossings tails tt_1v20_27.log] \
    "tails tt_1v20_27: tail_2g4_min_ua=27.3, tail_2g4_max_ua=31.0\n"
writeText [file join $crossings tails tt_1v32_85.log] "ngspice stopped\nrun failed, exit 1\n"

test records-3.1 {crossing table with drift and a failed run} -body {
    lassign [records::crossings $crossings {tt_1v20_27 tt_1v32_85}] table failed
    list [lindex [split $table \n] 2] [lindex [split $table \n] 3] $failed
} -result {{| tt_1v20_27 | 1.300 | 0.600 | -23.500 | 27.900 | 27.300 | 31.000 | 0.000 |} {| tt_1v32_85 | 2.700 | 0.650 | -23.500 | 27.900 | failed | failed | 1.400 |} {{tails tt_1v32_85}}}

test records-3.2 {a corner with no log at all} -body {
    lassign [records::crossings $crossings {ff_1v08_85}] table failed
    list [lindex [split $table \n] 2] $failed
} -result {{| ff_1v08_85 | failed | failed | failed | failed | failed | failed | failed |} {{mixdown ff_1v08_85} {tails ff_1v08_85}}}

test records-3.3 {a bench that printed no figures} -setup {
    writeText [file join $crossings mixdown ff_1v32_85.log] \
        "mixdown ff_1v32_85: no line 'name = number' was printed\nrun failed, exit 1\n"
    writeText [file join $crossings tails ff_1v32_85.log] \
        "tails ff_1v32_85: no line 'name = number' was printed\n"
} -body {
    lassign [records::crossings $crossings {ff_1v32_85}] table failed
    set failed
} -result {{mixdown ff_1v32_85} {tails ff_1v32_85}}

# mismatch: three samples at typical, the nominal run and the second sample missing at slow
proc valuesFile {path corner samples} {
    set lines {row,where,value,unit,netlist function,typical,27.9,dB,schematic}
    foreach {sample phase gain} $samples {
        lappend lines "mismatch_phase,$corner sample $sample,$phase,deg,schematic" \
            "mismatch_gain,$corner sample $sample,$gain,dB,schematic" \
            "mismatch_lo_leak,$corner sample $sample,[expr {-120.0 + $phase}],dBm,schematic"
    }
    writeText $path [join $lines \n]\n
}

set mismatch [scratchfile mismatch]
writeText [file join $mismatch typical.log] "[mixdownLine typical 1.3 0.6]row function, met\n"
valuesFile [file join $mismatch typical spec values.csv] typical {1 1.0 0.5 2 2.0 0.7 3 3.0 0.9}
writeText [file join $mismatch slow.log] "ngspice stopped\nrun failed, exit 1\n"
valuesFile [file join $mismatch slow spec values.csv] slow {1 1.0 0.5 3 2.0 0.7}

test records-4.1 {mismatch statistics and trim cover} -body {
    lassign [records::mismatch $mismatch {typical} 3] table failed
    set lines [split $table \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines end] $failed
} -result {{| typical | phase_error_signed_deg | 1.300 | 2.000 | 1.000 | 3.000 | 3 of 3 |} {| typical | gain_error_signed_db | 0.600 | 0.700 | 0.200 | 0.900 | 3 of 3 |} {| typical | lo_leak_dbm | -118.700 | -118.000 | 1.000 | -117.000 | 3 of 3 |} {| typical | -5.300 to 2.700 | no | -1.400 to 0.200 | no |} {}}

test records-4.2 {a missing sample fails} -body {
    lassign [records::mismatch $mismatch {slow} 3] table failed
    list [lindex [split $table \n] 2] [lindex [split $table \n] end] $failed
} -result {{| slow | phase_error_signed_deg | failed | 1.500 | 0.707 | 2.000 | 2 of 3 |} {| slow | failed | failed | failed | failed |} {{mixdown slow} {mixdown slow sample 2}}}

set script [file join $root tcl records.tcl]

test records-5.1 {command line fails on a failed run and still prints the table} -body {
    list [catch {exec [info nameofexecutable] $script crossings $crossings tt_1v20_27 tt_1v32_85} output] \
        [string match "| Corner |*| tt_1v32_85 |*records.tcl: failed runs: tails tt_1v32_85" $output]
} -result {1 1}

test records-5.2 {command line passes when every run has figures} -body {
    catch {exec [info nameofexecutable] $script crossings $crossings tt_1v20_27}
} -result 0

# model check: two pairs within the limits, one outside on gain only
proc checkLine {pairs} {
    set parts {}
    foreach {phase gain model transistors modelDb transistorsDb} $pairs {
        lappend parts "phase_model_${phase}_${gain}_deg=$model" "phase_transistors_${phase}_${gain}_deg=$transistors" \
            "phase_delta_${phase}_${gain}_deg=[expr {$model - $transistors}]" \
            "gain_model_${phase}_${gain}_db=$modelDb" "gain_transistors_${phase}_${gain}_db=$transistorsDb" \
            "gain_delta_${phase}_${gain}_db=[expr {$modelDb - $transistorsDb}]"
    }
    return "[join [lmap part $parts {string map {= { = }} $part}] \n]\n"
}

set checkLog [scratchfile model_check.log]
writeText $checkLog "model_check typical: phase_model_3_12_deg=-2.7 and 17 more\nNot a sign-off.\n"
set checkOutput [scratchfile command.log]
writeText $checkOutput [checkLine {3 12 -2.70 -2.64 0.57 0.55 12 3 3.22 3.07 -0.90 -0.88 0 15 -3.93 -3.97 0.98 0.92}]

test records-6.1 {model check rows, worst differences and the pair outside} -body {
    lassign [records::modelCheck $checkLog $checkOutput] table failed misses
    set lines [split $table \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines end] $failed $misses
} -result {{| 3 | 12 | -2.700 | -2.640 | -0.060 | 0.570 | 0.550 | 0.020 | yes |} {| 12 | 3 | 3.220 | 3.070 | 0.150 | -0.900 | -0.880 | -0.020 | yes |} {| 0 | 15 | -3.930 | -3.970 | 0.040 | 0.980 | 0.920 | 0.060 | no |} {Largest difference: 0.150 deg of phase and 0.060 dB of gain, against 0.2 deg and 0.05 dB.} {} {{0, 15}}}

test records-6.2 {the worst is taken by magnitude, a negative difference first} -body {
    writeText [scratchfile order.log] [checkLine {5 5 -1.70 -1.39 -0.50 -0.55 14 14 4.41 4.40 0.86 0.85}]
    lassign [records::modelCheck $checkLog [scratchfile order.log]] table failed misses
    list [lindex [split $table \n] end] $misses
} -result {{Largest difference: 0.310 deg of phase and 0.050 dB of gain, against 0.2 deg and 0.05 dB.} {{5, 5}}}

test records-6.3 {a pair with a figure missing is a failed run} -body {
    set lines [lsearch -all -inline -not [split [checkLine {3 12 -2.70 -2.64 0.57 0.55 12 3 3.22 3.07 -0.90 -0.88}] \n] gain_delta_12_3_db*]
    writeText [scratchfile missing.log] [join $lines \n]
    lassign [records::modelCheck $checkLog [scratchfile missing.log]] table failed misses
    list [lindex [split $table \n] 3] $failed
} -result {{| 12 | 3 | 3.220 | 3.070 | 0.150 | -0.900 | -0.880 | failed | failed |} {{model_check codes 12, 3}}}

test records-6.4 {a run that failed gives no table} -body {
    writeText [scratchfile crashed.log] "trimbench.tcl: ngspice failed\nrun failed, exit 1\n"
    records::modelCheck [scratchfile crashed.log] $checkOutput
} -result {{} model_check {}}

test records-6.5 {a garbled figure gives no table} -body {
    writeText [scratchfile garbled.log] "phase_model_3_12_deg = -2.7x\n"
    records::modelCheck $checkLog [scratchfile garbled.log]
} -result {{} {{model_check: records: unreadable line 'phase_model_3_12_deg = -2.7x'}} {}}

test records-6.7 {no command output gives no table} -body {
    records::modelCheck $checkLog [scratchfile absent.log]
} -result {{} model_check {}}

test records-6.6 {command line fails on a pair outside the limits} -body {
    list [catch {exec [info nameofexecutable] $script model_check $checkLog $checkOutput} output] \
        [string match "*outside the limits at codes 0, 15" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
