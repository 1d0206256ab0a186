source [file join [file dirname [file normalize [info script]]] cases common.tcl]

# ngspice output
proc sineFigures {raw} {
    set time [rawfile::vector $raw time]
    set fit [sinefit::fit $time [rawfile::vector $raw v(a)] 1e6 1e-6 3e-6]
    list [within [dict get $fit amplitude] 0.5 5e-4] \
        [within [dict get $fit phase] -60.0 0.05] \
        [within [dict get $fit offset] 0.1 1e-4]
}

test rawfile-1.1 {binary file written by ngspice} -body {
    sineFigures [rawfile::read [ngspiceRaw sine.cir binary sine_binary]]
} -result {ok ok ok}

test rawfile-1.2 {ascii file written by ngspice} -body {
    sineFigures [rawfile::read [ngspiceRaw sine.cir ascii sine_ascii]]
} -result {ok ok ok}

test rawfile-1.3 {names and branch current lookup} -body {
    set raw [rawfile::read [ngspiceRaw sine.cir binary sine_lookup]]
    set fit [sinefit::fit [rawfile::vector $raw time] [rawfile::vector $raw v1#branch] 1e6 1e-6 3e-6]
    list [rawfile::names $raw] \
        [expr {[rawfile::vector $raw A] eq [rawfile::vector $raw v(a)]}] \
        [within [dict get $fit amplitude] 2.5e-4 2.5e-7] \
        [within [dict get $fit phase] 120.0 0.05]
} -result {{time v(a) v(b) i(v1)} 1 ok ok}

# synthetic files
set times [rawgen::times 200e-9 50e-12]
set tone [rawgen::tone $times 0.3 10e6 25.0 0.05]
set ramp [lmap t $times {expr {$t * 1e6}}]
rawgen::write [scratchfile tone.bin.raw] binary {time v(out) i(vdd)} [list $times $tone $ramp]
rawgen::write [scratchfile tone.ascii.raw] ascii {time v(out) i(vdd)} [list $times $tone $ramp]

proc toneFigures {path} {
    set raw [rawfile::read $path]
    set fit [sinefit::fit [rawfile::vector $raw time] [rawfile::vector $raw out] 10e6 50e-9 150e-9]
    list [within [dict get $fit amplitude] 0.3 1e-6] \
        [within [dict get $fit phase] 25.0 1e-4] \
        [within [dict get $fit offset] 0.05 1e-6]
}

test rawfile-2.1 {synthetic binary file} -body {
    toneFigures [scratchfile tone.bin.raw]
} -result {ok ok ok}

test rawfile-2.2 {synthetic ascii file} -body {
    toneFigures [scratchfile tone.ascii.raw]
} -result {ok ok ok}

test rawfile-2.3 {binary and ascii agree} -body {
    set binary [rawfile::read [scratchfile tone.bin.raw]]
    set ascii [rawfile::read [scratchfile tone.ascii.raw]]
    set worst 0.0
    foreach a [rawfile::vector $binary i(vdd)] b [rawfile::vector $ascii i(vdd)] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [llength [rawfile::vector $ascii time]] [llength $times] [expr {$worst < 1e-12}]
} -result [list [llength $times] [llength $times] 1]

test rawfile-2.4 {last plot by default, another by name} -setup {
    set path [scratchfile plots.raw]
    rawgen::write $path binary {time v(out)} [list $times $tone]
    rawgen::write $path binary {v-sweep v(out)} {{0 1 2} {0.0 0.5 1.0}} \
        "DC transfer characteristic" a
} -body {
    set last [rawfile::read $path]
    set first [rawfile::read $path -plot transient*]
    list [dict get $last plot] [rawfile::vector $last out] \
        [dict get $first plot] [expr {[rawfile::vector $first out] eq $tone}]
} -result {{DC transfer characteristic} {0.0 0.5 1.0} {Transient Analysis} 1}

test rawfile-2.5 {selected variables only} -body {
    set raw [rawfile::read [scratchfile tone.bin.raw] -vars {I(VDD)}]
    rawfile::names $raw
} -result {time i(vdd)}

# faults
test rawfile-3.1 {missing file} -body {
    rawfile::read [scratchfile nothere.raw]
} -returnCodes error -match glob -result {raw file */nothere.raw: no such file}

test rawfile-3.2 {truncated binary file} -body {
    rawfile::read [rawgen::truncate [scratchfile tone.bin.raw] [scratchfile cut.bin.raw] 100]
} -returnCodes error -match glob \
    -result "raw file */cut.bin.raw: binary block of plot 'Transient Analysis' cut short, [expr {[llength $times] - 5}] of [llength $times] points"

test rawfile-3.3 {truncated ascii file} -body {
    rawfile::read [rawgen::truncate [scratchfile tone.ascii.raw] [scratchfile cut.ascii.raw] 150]
} -returnCodes error -match glob \
    -result "raw file */cut.ascii.raw: value block of plot 'Transient Analysis' cut short, [expr {[llength $times] - 2}] of [llength $times] points"

test rawfile-3.4 {garbled point count} -body {
    rawfile::read [rawgen::garble [scratchfile tone.bin.raw] [scratchfile count.raw] \
        {No\. Points: \d+} {No. Points: 4x7}]
} -returnCodes error -match glob -result {raw file */count.raw: garbled header, bad point count '4x7'}

test rawfile-3.5 {garbled header line} -body {
    rawfile::read [rawgen::garble [scratchfile tone.ascii.raw] [scratchfile line.raw] \
        {Flags: real} {Flags real}]
} -returnCodes error -match glob -result {raw file */line.raw: garbled header line 'Flags real'}

test rawfile-3.6 {garbled ascii value} -body {
    rawfile::read [rawgen::garble [scratchfile tone.ascii.raw] [scratchfile value.raw] \
        {\n 7\t([^\n]*)\n\t[^\n]*\n} "\n 7\t\\1\n\t1.2.3e-01\n"]
} -returnCodes error -match glob -result {raw file */value.raw: garbled value '1.2.3e-01' at point 7 of v(out)}

test rawfile-3.7 {time that does not rise} -setup {
    set path [scratchfile backwards.raw]
    rawgen::write $path binary {time v(out)} [list [lreplace $times 9 9 -1.0] $tone]
} -body {
    rawfile::read $path
} -returnCodes error -match glob -result {raw file */backwards.raw: time value '-1.0' at point 9 is not finite or not rising}

test rawfile-3.8 {missing variable} -body {
    rawfile::vector [rawfile::read [scratchfile tone.bin.raw]] v(bb_ip)
} -returnCodes error -match glob -result {raw file */tone.bin.raw: no variable 'v(bb_ip)' in plot 'Transient Analysis'}

test rawfile-3.9 {missing variable asked at read time} -body {
    rawfile::read [scratchfile tone.ascii.raw] -vars {out rf_p}
} -returnCodes error -match glob -result {raw file */tone.ascii.raw: no variable 'rf_p' in plot 'Transient Analysis'}

test rawfile-3.10 {complex data refused} -body {
    rawfile::read [rawgen::garble [scratchfile tone.bin.raw] [scratchfile complex.raw] \
        {Flags: real} {Flags: complex}]
} -returnCodes error -match glob -result {raw file */complex.raw: plot 'Transient Analysis' holds complex data, only real data are read}

test rawfile-3.11 {missing plot} -body {
    rawfile::read [scratchfile tone.bin.raw] -plot {AC Analysis}
} -returnCodes error -match glob -result {raw file */tone.bin.raw: no plot matches 'AC Analysis' (plots: Transient Analysis)}

file delete -force $scratch
cleanupTests
