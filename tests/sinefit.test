source [file join [file dirname [file normalize [info script]]] cases common.tcl]

set times [rawgen::times 1e-6 1e-9]

test sinefit-1.1 {amplitude, phase and offset on uneven steps} -body {
    set fit [sinefit::fit $times [rawgen::tone $times 0.7 5e6 -130.0 0.25] 5e6 0.2e-6 0.8e-6]
    list [within [dict get $fit amplitude] 0.7 1e-6] \
        [within [dict get $fit phase] -130.0 1e-4] \
        [within [dict get $fit offset] 0.25 1e-6] \
        [expr {[dict get $fit rms] < 1e-5}]
} -result {ok ok ok 1}

test sinefit-1.2 {phase convention, cosine leads sine by 90 degrees} -body {
    set sine [lmap t $times {expr {sin(2 * acos(-1) * 5e6 * $t)}}]
    set fit [sinefit::fit $times $sine 5e6 0.2e-6 0.6e-6]
    list [within [dict get $fit phase] -90.0 1e-5] [within [dict get $fit amplitude] 1.0 1e-6]
} -result {ok ok}

test sinefit-1.3 {harmonic and second tone rejected, residual reported} -body {
    set first [rawgen::tone $times 1.0 5e6 30.0]
    set third [rawgen::tone $times 0.2 15e6 0.0]
    set other [rawgen::tone $times 0.1 20e6 70.0]
    set sum [lmap a $first b $third c $other {expr {$a + $b + $c}}]
    set fit [sinefit::fit $times $sum 5e6 0.2e-6 0.8e-6]
    list [within [dict get $fit amplitude] 1.0 1e-4] \
        [within [dict get $fit phase] 30.0 0.01] \
        [within [dict get $fit rms] [expr {hypot(0.2, 0.1) / sqrt(2)}] 1e-3]
} -result {ok ok ok}

test sinefit-1.4 {window edges between samples} -body {
    set fit [sinefit::fit $times [rawgen::tone $times 0.4 5e6 12.0] 5e6 0.2003e-6 0.6003e-6]
    list [within [dict get $fit amplitude] 0.4 1e-6] [within [dict get $fit phase] 12.0 1e-4]
} -result {ok ok}

test sinefit-2.1 {window past the data} -body {
    sinefit::fit $times [rawgen::tone $times 1.0 5e6 0.0] 5e6 0.6e-6 1.2e-6
} -returnCodes error -match glob -result {sinefit: window \[0.6e-6, 1.2e-6\] lies outside the data \[0.0, 1e-6\]}

test sinefit-2.2 {window before the data} -body {
    sinefit::fit $times [rawgen::tone $times 1.0 5e6 0.0] 5e6 -0.2e-6 0.2e-6
} -returnCodes error -match glob -result {sinefit: window * lies outside the data *}

test sinefit-2.3 {too few points for the tone} -body {
    set coarse [rawgen::times 1e-6 40e-9]
    sinefit::fit $coarse [rawgen::tone $coarse 1.0 5e6 0.0] 5e6 0.2e-6 0.8e-6
} -returnCodes error -match glob -result {sinefit: too few points, * samples in window *}

test sinefit-2.4 {empty window} -body {
    sinefit::fit $times [rawgen::tone $times 1.0 5e6 0.0] 5e6 0.5e-6 0.5e-6
} -returnCodes error -match glob -result {sinefit: empty window *}

# several tones at once in a window that holds none of them whole
set fine [rawgen::times 20e-9 5e-12]

proc mixture {times parts} {
    set sum [lrepeat [llength $times] 0.0]
    foreach part $parts {
        set sum [lmap a $sum b [rawgen::tone $times {*}$part] {expr {$a + $b}}]
    }
    return $sum
}

test sinefit-3.1 {a 40 MHz tone over 0.4 period beside a 4.84 GHz tone} -body {
    set values [mixture $fine {{3e-3 40e6 25.0 0.01} {2.6e-4 4.84e9 -70.0}}]
    set fit [sinefit::tones $fine $values {40e6 4.84e9} 5e-9 15e-9]
    lassign [dict get $fit tones] wanted other
    list [within [dict get $wanted amplitude] 3e-3 1e-8] [within [dict get $wanted phase] 25.0 1e-3] \
        [within [dict get $other amplitude] 2.6e-4 1e-8] [within [dict get $other phase] -70.0 1e-2] \
        [within [dict get $fit offset] 0.01 1e-8]
} -result {ok ok ok ok ok}

test sinefit-3.2 {the same window fitted for 40 MHz alone is moved by the other tone} -body {
    set values [mixture $fine {{3e-3 40e6 25.0 0.01} {2.6e-4 4.84e9 -70.0}}]
    set fit [sinefit::fit $fine $values 40e6 5e-9 15e-9]
    within [dict get $fit phase] 25.0 1e-3
} -match glob -result {* is not 25.0 +- 1e-3}

test sinefit-3.3 {a tone given twice fails} -body {
    sinefit::tones $fine [rawgen::tone $fine 1.0 40e6 0.0] {40e6 4.84e9 40e6} 5e-9 15e-9
} -returnCodes error -match glob -result {*given twice*}

test sinefit-3.4 {tones that the window cannot tell apart fail} -body {
    sinefit::tones $fine [rawgen::tone $fine 1.0 40e6 0.0] {40e6 40.0000001e6} 5e-9 15e-9
} -returnCodes error -match glob -result {*singular fit*}

test sinefit-3.5 {too few points for the highest tone} -body {
    set coarse [rawgen::times 20e-9 40e-12]
    sinefit::tones $coarse [rawgen::tone $coarse 1.0 40e6 0.0] {40e6 9.64e9} 5e-9 15e-9
} -returnCodes error -match glob -result {sinefit: too few points, * of 9.64e+09 Hz}

test sinefit-3.6 {no frequency at all} -body {
    sinefit::tones $fine [rawgen::tone $fine 1.0 40e6 0.0] {} 5e-9 15e-9
} -returnCodes error -result {sinefit: no frequency given}

file delete -force $scratch
cleanupTests
