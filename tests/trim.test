source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tests cases plant.tcl]

set fIf 5e6
set trimTimes [rawgen::times 400e-9 20e-12]

# lo ripple at 1.2 and 2.4 GHz rides on both outputs and must drop out over whole common periods
proc ripple {phase} {
    set first [rawgen::tone $::trimTimes 3e-3 1.2e9 $phase]
    set second [rawgen::tone $::trimTimes 2e-3 2.4e9 [expr {$phase + 40.0}]]
    lmap a $first b $second {expr {$a + $b}}
}

# I at 4 mV and Q at ratio times that, Q leading by lead degrees, both with ripple
proc trimFile {name format lead ratio {swap 0}} {
    set inphase [lmap x [rawgen::tone $::trimTimes 4e-3 $::fIf 30.0] r [ripple 10.0] {expr {$x + $r}}]
    set quadrature [lmap x [rawgen::tone $::trimTimes [expr {4e-3 * $ratio}] $::fIf [expr {30.0 + $lead}]] \
        r [ripple 70.0] {expr {$x + $r}}]
    if {$swap} {
        lassign [list $quadrature $inphase] inphase quadrature
    }
    writeIq [scratchfile $name] $format $::trimTimes $inphase $quadrature
}

set gain [expr {20 * log10(1.02)}]

# known phase and gain
test trim-1.1 {q leading by 91.3 degrees, 1.02 times larger} -body {
    set figures [trim::figures [trimFile lead.raw binary 91.3 1.02] $fIf 100e-9 300e-9]
    list [within [dict get $figures phase_error_signed_deg] 1.3 0.01] \
        [within [dict get $figures gain_error_signed_db] $gain 0.005] \
        [within [dict get $figures amplitude_i] 4e-3 4e-6] \
        [within [dict get $figures amplitude_q] 4.08e-3 4e-6]
} -result {ok ok ok ok}

test trim-1.2 {q leading by 88.7 degrees} -body {
    set figures [trim::figures [trimFile lag.raw binary 88.7 1.02] $fIf 100e-9 300e-9]
    list [within [dict get $figures phase_error_signed_deg] -1.3 0.01] \
        [within [dict get $figures gain_error_signed_db] $gain 0.005]
} -result {ok ok}

test trim-1.3 {ascii file reads the same} -body {
    set figures [trim::figures [trimFile lead.ascii.raw ascii 91.3 1.02] $fIf 100e-9 300e-9]
    list [within [dict get $figures phase_error_signed_deg] 1.3 0.01] \
        [within [dict get $figures gain_error_signed_db] $gain 0.005]
} -result {ok ok}

test trim-1.4 {swapped I and Q, q lagging by 91.3 degrees} -body {
    set figures [trim::figures [trimFile swap.raw binary 91.3 1.02 1] $fIf 100e-9 300e-9]
    list [within [dict get $figures phase_error_signed_deg] [iq::wrap -181.3] 0.01] \
        [within [dict get $figures phase_error_signed_deg] 178.7 0.01] \
        [within [dict get $figures gain_error_signed_db] [expr {-$gain}] 0.005]
} -result {ok ok ok}

# window
test trim-2.1 {window of three quarters of a tone period} -body {
    trim::figures [scratchfile lead.raw] $fIf 100e-9 250e-9
} -returnCodes error -result {trim: window [100e-9, 250e-9] is not a whole number of periods of 5e+06 Hz}

test trim-2.2 {whole tone periods that split an lo period} -body {
    trim::figures [scratchfile lead.raw] 7e6 100e-9 [expr {100e-9 + 1 / 7e6}]
} -returnCodes error -match glob -result {trim: window * is not a whole number of periods of 6e+08 Hz}

test trim-2.3 {window past the data} -body {
    trim::figures [scratchfile lead.raw] $fIf 300e-9 500e-9
} -returnCodes error -match glob -result {sinefit: window * lies outside the data *}

# faulty raw files
proc spoil {source target point column} {
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    set start [expr {[string first "Binary:\n" $data] + 8}]
    set offset [expr {$start + ($point * 5 + $column) * 8}]
    set data [string replace $data $offset [expr {$offset + 7}] [binary format q NaN]]
    set chan [open $target wb]
    puts -nonewline $chan $data
    close $chan
    return $target
}

test trim-3.1 {missing file} -body {
    trim::figures [scratchfile nothere.raw] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {raw file */nothere.raw: no such file}

test trim-3.2 {truncated binary file} -body {
    trim::figures [rawgen::truncate [scratchfile lead.raw] [scratchfile cut.raw] 100] $fIf 100e-9 300e-9
} -returnCodes error -match glob \
    -result {raw file */cut.raw: binary block of plot 'Transient Analysis' cut short, * of * points}

test trim-3.3 {truncated ascii file} -body {
    trim::figures [rawgen::truncate [scratchfile lead.ascii.raw] [scratchfile cut.ascii.raw] 100] \
        $fIf 100e-9 300e-9
} -returnCodes error -match glob \
    -result {raw file */cut.ascii.raw: value block of plot 'Transient Analysis' cut short, * of * points}

test trim-3.4 {garbled header} -body {
    trim::figures [rawgen::garble [scratchfile lead.raw] [scratchfile header.raw] \
        {No\. Variables: 5} {No. Variables: 5x}] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {raw file */header.raw: garbled header, bad variable count '5x'}

test trim-3.5 {garbled ascii value} -body {
    trim::figures [rawgen::garble [scratchfile lead.ascii.raw] [scratchfile value.raw] \
        {\n 700\t([^\n]*)\n\t[^\n]*\n} "\n 700\t\\1\n\t6.0.1e-01\n"] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {raw file */value.raw: garbled value '6.0.1e-01' at point 700 of v(bb_ip)}

test trim-3.6 {binary value that is not a number} -body {
    trim::figures [spoil [scratchfile lead.raw] [scratchfile nan.raw] 9000 4] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {trim: raw file */nan.raw: value 'NaN' at point 9000 of bb_qn is not a finite number}

test trim-3.7 {missing baseband node} -setup {
    rawgen::write [scratchfile three.raw] binary {time v(bb_ip) v(bb_in) v(bb_qp)} \
        [list $trimTimes {*}[lrepeat 3 [rawgen::tone $trimTimes 4e-3 $fIf 0.0]]]
} -body {
    trim::figures [scratchfile three.raw] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {raw file */three.raw: no variable 'bb_qn' in plot 'Transient Analysis'}

test trim-3.8 {no tone on q, lo ripple only} -setup {
    set inphase [rawgen::tone $trimTimes 4e-3 $fIf 0.0]
    writeIq [scratchfile dead.raw] binary $trimTimes $inphase [ripple 0.0]
} -body {
    trim::figures [scratchfile dead.raw] $fIf 100e-9 300e-9
} -returnCodes error -match glob -result {trim: no tone at 5e+06 Hz on Q in */dead.raw (* V against a floor of 1e-4 V)}

# searches on synthetic parts: picked codes, codes found by trying all 256, measurement
# count within twelve, repeated code pairs, and the notes on range ends
proc searchPart {part args} {
    set plant::calls {}
    set result [trim::search [list plant::measure $part] {*}$args]
    set count [dict get $result count]
    set logged [lmap entry [dict get $result measurements] {
        list [dict get $entry phase_code] [dict get $entry gain_code]
    }]
    if {$count != [llength $plant::calls] || $logged ne $plant::calls} {
        error "count $count and measurements $logged against calls $plant::calls"
    }
    set picked [list [dict get $result phase_code] [dict get $result gain_code]]
    if {[dict get $result figures] ne [plant::errors $part {*}$picked]} {
        error "figures [dict get $result figures] are not those at codes $picked"
    }
    list $picked [plant::best $part] [expr {$count <= 12}] \
        [expr {[llength $plant::calls] - [llength [lsort -unique $plant::calls]]}] \
        [lmap note [dict get $result limits] {lreplace $note 2 2 [format %.3f [lindex $note 2]]}]
}

# the gain code moves the best phase code from 10 at gain code 8 to 11 at gain code 6
test trim-4.1 {middle of both ranges, rising trims} -body {
    searchPart {offset -1.3 slope 0.55 cross 0.1 goffset 0.3 gslope 0.13}
} -result {{11 6} {11 6} 1 0 {}}

test trim-4.2 {middle of both ranges, falling trims} -body {
    searchPart {offset -1.3 slope -0.55 cross -0.1 goffset 0.3 gslope -0.13}
} -result {{5 10} {5 10} 1 0 {}}

test trim-4.3 {phase code 0 rising, gain code 15 falling} -body {
    searchPart {offset 3.59 slope 0.55 cross 0.1 goffset 0.936 gslope -0.13}
} -result {{0 15} {0 15} 1 0 {}}

test trim-4.4 {phase code 15 falling, gain code 0 rising} -body {
    searchPart {offset 4.54 slope -0.55 cross 0.1 goffset 1.014 gslope 0.13}
} -result {{15 0} {15 0} 1 0 {}}

test trim-4.5 {phase code 15 rising, gain code 0 falling} -body {
    searchPart {offset -2.94 slope 0.55 cross 0.1 goffset -1.014 gslope -0.13}
} -result {{15 0} {15 0} 1 0 {}}

test trim-4.6 {phase code 0 falling, gain code 15 rising} -body {
    searchPart {offset -3.59 slope -0.55 cross -0.1 goffset -0.936 gslope 0.13}
} -result {{0 15} {0 15} 1 0 {}}

test trim-4.7 {typical steps, wider below code 8 for gain and above for phase} -body {
    searchPart {offset 1.8 slope 0.557 below 0.5 cross 0.107 goffset -0.35 gslope 0.1086 gbelow 0.1325}
} -result {{4 11} {4 11} 1 0 {}}

test trim-4.8 {uneven steps, falling phase trim} -body {
    searchPart {offset 2.2 slope -0.55 wobble 0.3 cross -0.1 goffset -0.5 gslope 0.13 gwobble 0.3}
} -result {{11 12} {11 12} 1 0 {}}

test trim-4.9 {uneven steps over a sweep of offsets and both signs} -body {
    set misses {}
    foreach phaseSign {1 -1} {
        foreach gainSign {1 -1} {
            for {set k -20} {$k <= 20} {incr k} {
                foreach goffset {-0.9 -0.41 0.07 0.33 0.77} {
                    set part [list offset [expr {0.23 * $k}] slope [expr {0.55 * $phaseSign}] \
                        cross [expr {0.1 * $phaseSign * $gainSign}] wobble 0.2 \
                        goffset $goffset gslope [expr {0.13 * $gainSign}] gwobble 0.2]
                    lassign [searchPart $part] picked best within repeats
                    if {$picked ne $best || !$within || $repeats} {
                        lappend misses $part
                    }
                }
            }
        }
    }
    set misses
} -result {}

# range ends
test trim-5.1 {phase offset beyond the range} -body {
    searchPart {offset 6.0 slope 0.55 goffset 0.05 gslope 0.13}
} -result {{0 8} {0 8} 1 0 {{phase low 1.600}}}

test trim-5.2 {both trims beyond the range} -body {
    searchPart {offset -6.0 slope 0.55 goffset -1.5 gslope 0.13}
} -result {{15 15} {15 15} 1 0 {{phase high -2.150} {gain high -0.590}}}

test trim-5.3 {zero 0.3 step past code 15 is inside the range} -body {
    searchPart {offset -4.015 slope 0.55 goffset 0.05 gslope 0.13}
} -result {{15 8} {15 8} 1 0 {}}

test trim-5.4 {zero 0.7 step past code 15 is outside} -body {
    searchPart {offset -4.235 slope 0.55 goffset 0.05 gslope 0.13}
} -result {{15 8} {15 8} 1 0 {{phase high -0.385}}}

test trim-5.5 {gain beyond code 0, falling trim} -body {
    searchPart {offset 0.1 slope 0.55 goffset -1.4 gslope -0.13}
} -result {{8 0} {8 0} 1 0 {{gain low -0.360}}}

# any plant
proc tablePart {table phaseCode gainCode} {
    lappend plant::calls [list $phaseCode $gainCode]
    lassign [lindex $table $phaseCode $gainCode] phase gain
    dict create phase_error_signed_deg $phase gain_error_signed_db $gain
}

test trim-6.1 {errors without order stay within twelve measurements} -body {
    expr {srand(7)}
    set most 0
    set repeats 0
    for {set part 0} {$part < 50} {incr part} {
        set table [lmap p [lrepeat 16 {}] {
            lmap g [lrepeat 16 {}] {list [expr {8 * rand() - 4}] [expr {2 * rand() - 1}]}
        }]
        set plant::calls {}
        set result [trim::search [list tablePart $table]]
        set most [expr {max($most, [dict get $result count])}]
        incr repeats [expr {[llength $plant::calls] - [llength [lsort -unique $plant::calls]]}]
    }
    list [expr {$most <= 12}] $repeats
} -result {1 0}

test trim-6.2 {smaller budget} -body {
    set plant::calls {}
    set result [trim::search [list plant::measure {offset -2.2 slope 0.55 wobble 0.3 goffset 0.4 gslope -0.13}] -max 7]
    list [expr {[dict get $result count] <= 7}] [expr {[llength $plant::calls] == [dict get $result count]}]
} -result {1 1}

# faults
proc failing {after phaseCode gainCode} {
    lappend plant::calls [list $phaseCode $gainCode]
    if {[llength $plant::calls] > $after} {
        error "tester timed out"
    }
    plant::errors {offset -1.3 slope 0.55 goffset 0.3 gslope 0.13} $phaseCode $gainCode
}

test trim-7.1 {measurement that raises} -body {
    set plant::calls {}
    trim::search {failing 4}
} -returnCodes error -match glob -result {trim: measurement at phase code *, gain code * failed: tester timed out}

test trim-7.2 {measurement without a gain figure} -body {
    trim::search {apply {{phase gain} {dict create phase_error_signed_deg 0.5}}}
} -returnCodes error -result {trim: measurement at phase code 8, gain code 8 gave no number for gain_error_signed_db}

test trim-7.3 {phase trim that moves nothing} -body {
    trim::search {apply {{phase gain} {dict create phase_error_signed_deg 1.5 gain_error_signed_db 0.2}}}
} -returnCodes error -match glob -result {trim: the phase error does not move with its code *}

test trim-7.4 {budget below the three searches} -body {
    trim::search {plant::measure {}} -max 5
} -returnCodes error -result {trim::search: -max must be an integer of at least 6, got '5'}

file delete -force $scratch
cleanupTests
