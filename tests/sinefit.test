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

file delete -force $scratch
cleanupTests
