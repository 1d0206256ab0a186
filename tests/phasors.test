source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl trimbench.tcl]

set pi [expr {acos(-1)}]
set fLo 600e6
set fIf 100e6
set starts {25e-9 38e-9 51e-9 64e-9 77e-9}
set window 10e-9

# a plant with known phasors: lo at the four tail gates per state, rf, and the two conversions
set plantLo {
    p0 {{0.33 -2} {0.33 -2} {0.33 -2} {0.33 -2} {0.33 -2}}
    p45 {{0.31 -40} {0.31 -40.5} {0.31 -41} {0.31 -42} {0.31 -44}}
    p90 {{0.32 -93} {0.32 -93} {0.32 -93} {0.32 -93} {0.32 -93}}
    p135 {{0.30 -139} {0.30 -139} {0.30 -139} {0.30 -139} {0.30 -139}}
}
set plantRf {0.014 20}
set plantI {1.5 54}
set plantQ {{1.3 55} {1.32 55.1} {1.34 55.2} {1.39 55.0} {1.48 54.7}}

proc cpolar {pair} {
    lassign $pair amplitude degrees
    phasors::polar $amplitude $degrees
}

proc angle {z} {
    lassign $z re im
    expr {atan2($im, $re) * 180 / $::pi}
}

# baseband phasors of a state, from the plant's own numbers
proc plantBaseband {state {sideband lower}} {
    foreach name {p0 p45 p90 p135} {
        set p [cpolar [lindex [dict get $::plantLo $name] $state]]
        set tail($name) [lmap x [phasors::mul $p $p] {expr {$x / 2}}]
    }
    set r [cpolar $::plantRf]
    set dI [phasors::sub $tail(p0) $tail(p90)]
    set dQ [phasors::sub $tail(p45) $tail(p135)]
    if {$sideband eq "lower"} {
        set dI [phasors::conj $dI]
        set dQ [phasors::conj $dQ]
    }
    list [phasors::mul [cpolar $::plantI] [phasors::mul $r $dI]] \
        [phasors::mul [cpolar [lindex $::plantQ $state]] [phasors::mul $r $dQ]]
}

proc stateAt {t} {
    set state 0
    foreach start [lrange $::starts 1 end] {
        if {$t >= $start - 2e-9} {
            incr state
        }
    }
    return $state
}

proc wave {times frequency phasorOf} {
    lmap t $times {
        lassign [{*}$phasorOf [stateAt $t]] re im
        expr {$re * cos(2 * $::pi * $frequency * $t) - $im * sin(2 * $::pi * $frequency * $t)}
    }
}

proc loOf {name state} {
    cpolar [lindex [dict get $::plantLo $name] $state]
}

proc basebandOf {which sideband state} {
    lindex [plantBaseband $state $sideband] [expr {$which eq "i" ? 0 : 1}]
}

proc rfOf {state} {
    cpolar $::plantRf
}

proc half {values sign} {
    lmap x $values {expr {$sign * $x / 2}}
}

# a characterisation raw file of the plant, each differential pair split about zero
proc plantFile {name {sideband lower} {drop ""}} {
    set times [rawgen::times 87e-9 4e-12]
    set names {time}
    set columns [list $times]
    set pairs {
        p0 {xdut.xmi.tap xdut.xmi.tan}
        p45 {xdut.xmq.tap xdut.xmq.tan}
        p90 {xdut.xmi.tbp xdut.xmi.tbn}
        p135 {xdut.xmq.tbp xdut.xmq.tbn}
    }
    foreach {tone pair} $pairs {
        set wave [wave $times [expr {2 * $::fLo}] [list loOf $tone]]
        foreach node $pair sign {1 -1} {
            lappend names v($node)
            lappend columns [half $wave $sign]
        }
    }
    set rf [wave $times [expr {4 * $::fLo + $::fIf}] rfOf]
    foreach node {rf_p rf_n} sign {1 -1} {
        lappend names v($node)
        lappend columns [half $rf $sign]
    }
    foreach which {i q} {
        set bb [wave $times $::fIf [list basebandOf $which $sideband]]
        foreach node [list bb_${which}p bb_${which}n] sign {1 -1} {
            lappend names v($node)
            lappend columns [half $bb $sign]
        }
    }
    if {$drop ne ""} {
        set index [lsearch -exact $names v($drop)]
        set names [lreplace $names $index $index]
        set columns [lreplace $columns $index $index]
    }
    rawgen::write [scratchfile $name] binary $names $columns
}

proc polarOf {re im} {
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / $::pi}]
}

# "ok" when two polar pairs agree in relative amplitude and in degrees
proc samePolar {got expected amplitudeTolerance degreeTolerance} {
    lassign $got a1 d1
    lassign $expected a2 d2
    if {abs($a1 / $a2 - 1) <= $amplitudeTolerance \
            && abs([iq::wrap [expr {$d1 - $d2}]]) <= $degreeTolerance} {
        return ok
    }
    return "$got is not $expected"
}

set plantRaw [plantFile plant.raw]

test phasors-1.1 {lo phasors at the tail gates come back in every state} -body {
    set parameters [phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $starts $window]
    set result {}
    foreach {name state re im} [dict get $parameters lo] {
        lappend result [samePolar [polarOf $re $im] [lindex [dict get $plantLo $name] $state] 1e-4 0.01]
    }
    lsort -unique $result
} -result ok

test phasors-1.2 {both conversions come back, the Q one in every state} -body {
    set parameters [phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $starts $window]
    set result {}
    foreach {state re im} [dict get $parameters mixer_i] {
        lappend result [samePolar [polarOf $re $im] $plantI 1e-3 0.02]
    }
    foreach {state re im} [dict get $parameters mixer_q] {
        lappend result [samePolar [polarOf $re $im] [lindex $plantQ $state] 1e-3 0.02]
    }
    lsort -unique $result
} -result ok

# rf times lo instead of rf times its conjugate is the other sideband
test phasors-1.3 {a plant on the wrong sideband gives other conversions} -body {
    set raw [rawfile::read [plantFile upper.raw upper]]
    set parameters [phasors::parameters $raw $fLo $fIf $starts $window]
    lassign [dict get $parameters mixer_i] state re im
    samePolar [polarOf $re $im] $plantI 1e-3 0.02
} -match glob -result {* is not *}

test phasors-2.1 {a missing tail gate fails} -body {
    phasors::parameters [rawfile::read [plantFile drop.raw lower xdut.xmq.tbn]] $fLo $fIf $starts $window
} -returnCodes error -match glob -result {*no variable 'xdut.xmq.tbn'*}

test phasors-2.2 {windows that are not whole periods fail} -body {
    phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $starts 7e-9
} -returnCodes error -match glob -result {*not a whole number of periods*}

test phasors-2.3 {four windows are not enough} -body {
    phasors::parameters [rawfile::read $plantRaw] $fLo $fIf [lrange $starts 0 3] $window
} -returnCodes error -match glob -result {*five windows*}

test phasors-2.4 {a truncated characterisation fails} -body {
    rawfile::read [rawgen::truncate $plantRaw [scratchfile cut.raw] 1000]
} -returnCodes error -match glob -result {*cut short*}

# header of the corner, rewritten for the tester's conditions
set header "* slow\n.lib models.lib mos_ss\n.option seed=3\n.temp -20\n.param vdd=1.08\n"

test phasors-3.1 {supply and temperature are replaced, process and seed kept} -body {
    trimbench::header $header 1.2 27
} -result "* slow\n.lib models.lib mos_ss\n.option seed=3\n.temp 27\n.param vdd=1.2\n"

test phasors-3.2 {a header without its temperature fails} -body {
    trimbench::header [string map {".temp -20\n" ""} $header] 1.2 27
} -returnCodes error -match glob -result {*sets temp 0 times*}

test phasors-3.3 {a header with two supplies fails} -body {
    trimbench::header "$header.param vdd=1.32\n" 1.2 27
} -returnCodes error -match glob -result {*sets vdd 2 times*}

# decks for the bench commands, with their includes written in place
proc templateFile {name lines} {
    set path [scratchfile $name]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}

test phasors-3.4 {an include of the project is written in place and ROOT resolved} -body {
    set text [trimbench::expand [templateFile ok.sp [list "title" {.include $ROOT/benches/codes_idle.inc} {a $ROOT/b}]]]
    list [regexp -line {^Vload load 0 0$} $text] [string first {$ROOT} $text] \
        [regexp -line "^a [file join $root b]\$" $text]
} -result {1 -1 1}

test phasors-3.5 {an include that does not exist fails} -body {
    trimbench::expand [templateFile missing.sp [list "title" {.include $ROOT/benches/absent.inc}]]
} -returnCodes error -match glob -result {*absent.inc, which does not exist}

test phasors-3.6 {a replaced line is put in once, after the header and the cells} -body {
    set template [templateFile codes.sp [list "title" {.param f_rf=2.44g} {tran 10p 50n}]]
    set text [trimbench::deck $template "* header" /cells.spice \
        [list {^\.param f_rf=.*$} ".param f_rf=2405000000" {^tran .*$} "tran 10p 225n"]]
    split [string trim $text] \n
} -result {title {* header} {.include "/cells.spice"} {.param f_rf=2405000000} {tran 10p 225n}}

test phasors-3.7 {a line to replace that the template lacks fails} -body {
    trimbench::deck [templateFile nofrf.sp [list "title" {tran 10p 50n}]] "* header" /cells.spice \
        [list {^\.param f_rf=.*$} ".param f_rf=2405000000"]
} -returnCodes error -match glob -result {*has 0 lines matching*}

# the model in Icarus against the plant's own arithmetic
set modelFolder [scratchfile model]
set modelParameters [scratchfile plant_parameters.txt]
phasors::write $modelParameters [phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $starts $window]

proc plus {a b} {
    phasors::sub $a [phasors::sub {0 0} $b]
}

# code bits add their own change to code 0, independently of the model's source
proc expectedError {phaseCode gainCode} {
    foreach name {p0 p45 p90 p135} {
        set lo($name) [loOf $name 0]
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($phaseCode >> $bit) & 1} {
                set lo($name) [plus $lo($name) [phasors::sub [loOf $name [expr {$bit + 1}]] [loOf $name 0]]]
            }
        }
        set tail($name) [phasors::mul $lo($name) $lo($name)]
    }
    set q [cpolar [lindex $::plantQ 0]]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($gainCode >> $bit) & 1} {
            set q [plus $q [phasors::sub [cpolar [lindex $::plantQ [expr {$bit + 1}]]] [cpolar [lindex $::plantQ 0]]]]
        }
    }
    set bI [phasors::mul [cpolar $::plantI] [phasors::conj [phasors::sub $tail(p0) $tail(p90)]]]
    set bQ [phasors::mul $q [phasors::conj [phasors::sub $tail(p45) $tail(p135)]]]
    list [iq::wrap [expr {[angle $bQ] - [angle $bI] - 90}]] \
        [expr {20 * log10([phasors::magnitude $bQ] / [phasors::magnitude $bI])}]
}

test phasors-4.1 {model errors at codes 0, 3, 8 and 15 match the plant} -body {
    set vvp [trimbench::compile $modelFolder]
    set result {}
    foreach {phaseCode gainCode} {0 0 3 5 8 8 15 15} {
        set figures [trimbench::model $vvp $modelParameters $modelFolder $phaseCode $gainCode]
        lassign [expectedError $phaseCode $gainCode] phase gain
        lappend result [within [dict get $figures phase_error_signed_deg] $phase 0.02] \
            [within [dict get $figures gain_error_signed_db] $gain 0.005]
    }
    lsort -unique $result
} -result ok

test phasors-4.2 {the phase error rises by several degrees from code 0 to 15} -body {
    set vvp [trimbench::compile $modelFolder]
    set low [dict get [trimbench::model $vvp $modelParameters $modelFolder 0 8] phase_error_signed_deg]
    set high [dict get [trimbench::model $vvp $modelParameters $modelFolder 15 8] phase_error_signed_deg]
    expr {$high - $low > 3}
} -result 1

test phasors-4.3 {a parameter file with a state missing stops the model} -body {
    set chan [open $modelParameters]
    set lines [lsearch -all -inline -not [split [read $chan] \n] {mixer_q 3 *}]
    close $chan
    set broken [scratchfile broken_parameters.txt]
    set chan [open $broken w]
    puts $chan [join $lines \n]
    close $chan
    trimbench::model [trimbench::compile $modelFolder] $broken $modelFolder 8 8
} -returnCodes error -match glob -result {*mixer*state 3*}

cleanupTests
