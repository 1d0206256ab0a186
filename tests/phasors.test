source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl trimbench.tcl]

set pi [expr {acos(-1)}]
set fLo 600e6
set characterisation $trimbench::characterisation
set fIf [dict get $characterisation fIf]
set states [dict get $characterisation states]
set starts [dict get $characterisation starts]
set window [dict get $characterisation window]

# A plant with known laws, as {amplitude degrees} pairs for phasors and
# {log-amplitude radians} pairs for the terms a code step.
set plantLo {
    p0 {{0.33 -2} {0 0.0005} {0 0}}
    p45 {{0.31 -40} {0.001 -0.0096} {-0.0002 -0.0002}}
    p90 {{0.32 -93} {0 0.0001} {0 0}}
    p135 {{0.30 -139} {0 -0.0004} {-0.0002 -0.0002}}
}
set plantRf {0.014 20}
set plantI {1.5 54}
set plantQ {base {1.3 55} bit0 {0.02 60} bit1 {0.04 58} upper {0.021 52} square {2e-4 100}}

proc cpolar {pair} {
    lassign $pair amplitude degrees
    phasors::polar $amplitude $degrees
}

proc angle {z} {
    lassign $z re im
    expr {atan2($im, $re) * 180 / $::pi}
}

proc plus {a b} {
    phasors::sub $a [phasors::sub {0 0} $b]
}

proc times {a k} {
    lmap part $a {expr {$part * $k}}
}

# the plant's laws, written apart from the model's source
proc loOf {name phaseCode gainCode} {
    lassign [dict get $::plantLo $name] base phase gain
    lassign $phase phaseLog phaseRad
    lassign $gain gainLog gainRad
    set logAmplitude [expr {$phaseLog * $phaseCode + $gainLog * $gainCode}]
    set radians [expr {$phaseRad * $phaseCode + $gainRad * $gainCode}]
    phasors::mul [cpolar $base] [list [expr {exp($logAmplitude) * cos($radians)}] [expr {exp($logAmplitude) * sin($radians)}]]
}

proc conversionQ {gainCode} {
    set q [cpolar [dict get $::plantQ base]]
    if {$gainCode & 1} {set q [plus $q [cpolar [dict get $::plantQ bit0]]]}
    if {$gainCode & 2} {set q [plus $q [cpolar [dict get $::plantQ bit1]]]}
    set units [expr {4 * (($gainCode >> 2) & 1) + 8 * (($gainCode >> 3) & 1)}]
    set q [plus $q [times [cpolar [dict get $::plantQ upper]] $units]]
    plus $q [times [cpolar [dict get $::plantQ square]] [expr {$gainCode * $gainCode}]]
}

proc plantBaseband {phaseCode gainCode {sideband lower}} {
    foreach name {p0 p45 p90 p135} {
        set p [loOf $name $phaseCode $gainCode]
        set tail($name) [times [phasors::mul $p $p] 0.5]
    }
    set r [cpolar $::plantRf]
    set dI [phasors::sub $tail(p0) $tail(p90)]
    set dQ [phasors::sub $tail(p45) $tail(p135)]
    if {$sideband eq "lower"} {
        set dI [phasors::conj $dI]
        set dQ [phasors::conj $dQ]
    }
    list [phasors::mul [cpolar $::plantI] [phasors::mul $r $dI]] \
        [phasors::mul [conversionQ $gainCode] [phasors::mul $r $dQ]]
}

# the code pair held at time t; a pair holds from 2 ns before its window
proc pairAt {t} {
    set pair [lindex $::states 0]
    foreach start [lrange $::starts 1 end] next [lrange $::states 1 end] {
        if {$t >= $start - 2e-9} {
            set pair $next
        }
    }
    return $pair
}

proc wave {times frequency phasorOf} {
    lmap t $times {
        lassign [{*}$phasorOf {*}[pairAt $t]] re im
        expr {$re * cos(2 * $::pi * $frequency * $t) - $im * sin(2 * $::pi * $frequency * $t)}
    }
}

proc basebandOf {which sideband phaseCode gainCode} {
    lindex [plantBaseband $phaseCode $gainCode $sideband] [expr {$which eq "i" ? 0 : 1}]
}

proc rfOf {phaseCode gainCode} {
    cpolar $::plantRf
}

proc half {values sign} {
    lmap x $values {expr {$sign * $x / 2}}
}

# A characterisation raw file of the plant, each differential pair split
# about zero. The baseband also carries the rf tone times the 2.4 GHz tail
# current, 4.84 GHz at 8% of the wanted tone, and the rf tone times 3 f_lo
# and 5 f_lo, 640 and 560 MHz at 2.5% and 1.9%, as the macro's outputs do.
proc plantFile {name {sideband lower} {drop ""} {step 4e-12}} {
    set times [rawgen::times 87e-9 $step]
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
    set fRf [expr {4 * $::fLo + $::fIf}]
    set rf [wave $times $fRf rfOf]
    foreach node {rf_p rf_n} sign {1 -1} {
        lappend names v($node)
        lappend columns [half $rf $sign]
    }
    foreach which {i q} leak {17.0 -61.0} {
        set bb [wave $times $::fIf [list basebandOf $which $sideband]]
        set product [rawgen::tone $times 2.6e-4 [expr {$fRf + 4 * $::fLo}] $leak]
        set third [rawgen::tone $times 8e-5 [expr {$fRf - 3 * $::fLo}] [expr {$leak + 40}]]
        set fifth [rawgen::tone $times 6e-5 [expr {5 * $::fLo - $fRf}] [expr {$leak - 70}]]
        set bb [lmap x $bb y $product z $third w $fifth {expr {$x + $y + $z + $w}}]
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

# "ok" when a complex number is within tolerance of expected
proc sameComplex {got expected tolerance} {
    if {[phasors::magnitude [phasors::sub $got $expected]] <= $tolerance} {
        return ok
    }
    return "$got is not $expected +- $tolerance"
}

set plantRaw [plantFile plant.raw]
set measured [phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $states $starts $window]
set law [phasors::law $measured]

test phasors-1.1 {lo phasors at the tail gates come back in every window} -body {
    set result {}
    foreach {name state re im} [dict get $measured lo] {
        lappend result [samePolar [polarOf $re $im] [polarOf {*}[loOf $name {*}[lindex $states $state]]] 1e-4 0.01]
    }
    lsort -unique $result
} -result ok

test phasors-1.2 {both conversions come back in every window, past the 4.84 GHz product} -body {
    set result {}
    foreach {state re im} [dict get $measured mixer_i] {
        lappend result [samePolar [polarOf $re $im] $plantI 1e-3 0.02]
    }
    foreach {state re im} [dict get $measured mixer_q] {
        set gainCode [lindex $states $state 1]
        lappend result [samePolar [polarOf $re $im] [polarOf {*}[conversionQ $gainCode]] 1e-3 0.02]
    }
    lsort -unique $result
} -result ok

# rf times lo instead of rf times its conjugate is the other sideband
test phasors-1.3 {a plant on the wrong sideband gives other conversions} -body {
    set raw [rawfile::read [plantFile upper.raw upper]]
    set other [phasors::parameters $raw $fLo $fIf $states $starts $window]
    lassign [dict get $other mixer_i] state re im
    samePolar [polarOf $re $im] $plantI 1e-3 0.02
} -match glob -result {* is not *}

test phasors-1.4 {the lo laws come back: base, phase step and gain step} -body {
    set result {}
    dict for {name terms} $plantLo {
        lassign $terms base phase gain
        lappend result [samePolar [polarOf {*}[dict get $law lo $name base]] $base 2e-4 0.01] \
            [sameComplex [dict get $law lo $name phase] $phase 2e-6] \
            [sameComplex [dict get $law lo $name gain] $gain 2e-6]
    }
    lsort -unique $result
} -result ok

test phasors-1.5 {the Q conversion terms and the I conversion come back} -body {
    set result [list [samePolar [polarOf {*}[dict get $law mixer_i]] $plantI 1e-3 0.02]]
    dict for {term value} $plantQ {
        lappend result [sameComplex [dict get $law mixer_q $term] [cpolar $value] 2e-3]
    }
    lsort -unique $result
} -result ok

test phasors-1.6 {the 4.84 GHz product moves a plain fit of the baseband tone} -body {
    set raw [rawfile::read $plantRaw]
    lassign [iq::baseband $raw] inphase
    set t0 [lindex $starts 0]
    set plain [sinefit::fit [rawfile::vector $raw time] $inphase $fIf $t0 [expr {$t0 + $window}]]
    set expected [polarOf {*}[lindex [plantBaseband {*}[lindex $states 0]] 0]]
    samePolar [list [dict get $plain amplitude] [dict get $plain phase]] $expected 1e-3 0.02
} -match glob -result {* is not *}

# the products of the 2.4 GHz tail current alone, as the fit took them before
test phasors-1.7 {a fit that leaves out the odd harmonics of f_lo misses the baseband tone} -body {
    set raw [rawfile::read $plantRaw]
    lassign [iq::baseband $raw] inphase
    set fRf [expr {4 * $fLo + $fIf}]
    set even {}
    foreach k {0 1 2 3} {
        foreach f [list [expr {$fRf + 4 * $k * $fLo}] [expr {abs(4 * $k * $fLo - $fRf)}]] {
            if {abs($f - $fIf) > 1 && $f ni $even} {
                lappend even $f
            }
        }
    }
    set t0 [lindex $starts 2]
    set fit [phasors::partial [rawfile::vector $raw time] $inphase $fIf $even $t0 [expr {$t0 + $window}]]
    set expected [polarOf {*}[lindex [plantBaseband {*}[lindex $states 2]] 0]]
    samePolar [polarOf {*}$fit] $expected 1e-3 0.02
} -match glob -result {* is not *}

test phasors-1.8 {the products hold each harmonic of f_lo once on either side of the rf tone, never the baseband tone} -body {
    set products [phasors::products 600e6 2.44e9 40e6]
    lmap f {640e6 560e6 4.84e9 40e6} {
        llength [lmap p $products {if {abs($p - $f) < 1} {set p} else continue}]
    }
} -result {1 1 1 0}

test phasors-1.9 {the products stop at the highest fitted frequency} -body {
    set products [phasors::products 600e6 2.44e9 40e6]
    list [lmap f {5.44e9 6.04e9 9.64e9} {
        llength [lmap p $products {if {abs($p - $f) < 1} {set p} else continue}]
    }] [expr {[tcl::mathfunc::max {*}$products] <= $phasors::highest}]
} -result {{1 0 0} 1}

test phasors-1.10 {a characterisation at 20 ps steps gives the laws of one at 4 ps} -body {
    set coarse [phasors::law [phasors::parameters [rawfile::read [plantFile step20.raw lower "" 20e-12]] \
        $fLo $fIf $states $starts $window]]
    list [sameComplex [dict get $coarse lo p45 base] [dict get $law lo p45 base] 1e-3] \
        [sameComplex [dict get $coarse lo p45 phase] [dict get $law lo p45 phase] 1e-4] \
        [sameComplex [dict get $coarse mixer_q base] [dict get $law mixer_q base] 1e-3]
} -result {ok ok ok}

test phasors-1.11 {a characterisation at 25 ps steps is refused} -body {
    phasors::parameters [rawfile::read [plantFile step25.raw lower "" 25e-12]] $fLo $fIf $states $starts $window
} -returnCodes error -match glob -result {*too few points*}

test phasors-2.1 {a missing tail gate fails} -body {
    phasors::parameters [rawfile::read [plantFile drop.raw lower xdut.xmq.tbn]] $fLo $fIf $states $starts $window
} -returnCodes error -match glob -result {*no variable 'xdut.xmq.tbn'*}

test phasors-2.2 {windows that are not whole lo periods fail} -body {
    phasors::parameters [rawfile::read $plantRaw] $fLo $fIf $states $starts 7e-9
} -returnCodes error -match glob -result {*not a whole number of periods*}

test phasors-2.3 {more code pairs than windows fail} -body {
    phasors::parameters [rawfile::read $plantRaw] $fLo $fIf [concat $states {{8 8}}] $starts $window
} -returnCodes error -match glob -result {*6 code pairs against 5 windows*}

test phasors-2.4 {a truncated characterisation fails} -body {
    rawfile::read [rawgen::truncate $plantRaw [scratchfile cut.raw] 1000]
} -returnCodes error -match glob -result {*cut short*}

test phasors-2.5 {a code out of range fails} -body {
    phasors::parameters [rawfile::read $plantRaw] $fLo $fIf [lreplace $states 0 0 {4 16}] $starts $window
} -returnCodes error -match glob -result {*'4 16' is not a pair of codes*}

# laws that the code pairs cannot fix
proc withStates {pairs} {
    dict replace $::measured states $pairs
}

test phasors-2.6 {four gain codes do not fix the Q conversion} -body {
    phasors::law [withStates {{4 1} {4 9} {4 4} {12 14} {12 9}}]
} -returnCodes error -match glob -result {*4 gain codes (1 4 9 14), five are needed*}

test phasors-2.7 {one phase code does not fix the phase step} -body {
    phasors::law [withStates {{4 1} {4 9} {4 4} {4 14} {4 6}}]
} -returnCodes error -match glob -result {*one phase code (4)*}

test phasors-2.8 {no phase code at two gain codes leaves the gain load open} -body {
    phasors::law [withStates {{4 1} {5 9} {6 4} {12 14} {13 6}}]
} -returnCodes error -match glob -result {*gain load on P45 and P135 is unknown*}

test phasors-2.9 {gain codes whose terms are dependent fail} -body {
    phasors::law [withStates {{4 0} {4 4} {4 8} {12 12} {12 1}}]
} -returnCodes error -match glob -result {*do not fix the terms of the Q conversion*}

# the deck's pins against the code pairs and windows above
proc pinLevel {text name t} {
    if {![regexp -line "^V$name $name 0 (.*)\$" $text -> source]} {
        error "no source for pin $name"
    }
    if {$source eq "0"} {
        return 0
    }
    if {$source eq "{vdd}"} {
        return 1
    }
    if {![regexp {^pwl\((.*)\)$} $source -> points]} {
        error "pin $name: unread source '$source'"
    }
    set level 0
    foreach {time value} [string map {n e-9} $points] {
        if {$time <= $t} {
            set level [expr {$value eq "0" ? 0 : 1}]
        }
    }
    return $level
}

proc loadEdges {text} {
    regexp -line {^Vload load 0 pwl\((.*)$} $text -> first
    set points $first
    foreach line [split $text \n] {
        if {[string match "+ *" $line] && [info exists points]} {
            append points " " [string range $line 2 end]
        }
    }
    set points [string map {n e-9 ( "" ) ""} $points]
    set edges {}
    set last 0
    foreach {time value} $points {
        set level [expr {$value eq "0" ? 0 : 1}]
        if {$level && !$last} {
            lappend edges $time
        }
        set last $level
    }
    return $edges
}

test phasors-3.8 {benches/characterise.sp holds each code pair over its window, loaded before it} -body {
    set text [fileutil::cat [file join $root benches characterise.sp]]
    set result {}
    set edges [loadEdges $text]
    foreach pair $states start $starts edge $edges next [lrange $edges 1 end] {
        set phaseCode 0
        set gainCode 0
        foreach bit {0 1 2 3} {
            incr phaseCode [expr {[pinLevel $text ph$bit $edge] << $bit}]
            incr gainCode [expr {[pinLevel $text gn$bit $edge] << $bit}]
        }
        lappend result [expr {[list $phaseCode $gainCode] eq $pair && $edge < $start
            && ($next eq "" || $next > $start + $window)}]
    }
    list [llength $edges] [lsort -unique $result] \
        [regexp -line {^\.param f_rf=([0-9.]+)g} $text -> frf] [expr {$frf * 1e9 == 4 * $fLo + $fIf}]
} -result {5 1 1 1}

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

set cells [templateFile cells.spice [list "* cells" ".subckt ppf a b" ".ends ppf"]]

test phasors-3.6 {a replaced line is put in once, after the header and the cells} -body {
    set template [templateFile codes.sp [list "title" {.param f_rf=2.44g} {tran 10p 50n}]]
    set text [trimbench::deck $template "* header" $cells \
        [list {^\.param f_rf=.*$} ".param f_rf=2405000000" {^tran .*$} "tran 10p 225n"]]
    split [string trim $text] \n
} -result [list title {* header} ".include \"$cells\"" {.param f_rf=2405000000} {tran 10p 225n}]

test phasors-3.7 {a line to replace that the template lacks fails} -body {
    trimbench::deck [templateFile nofrf.sp [list "title" {tran 10p 50n}]] "* header" $cells \
        [list {^\.param f_rf=.*$} ".param f_rf=2405000000"]
} -returnCodes error -match glob -result {*has 0 lines matching*}

test phasors-3.7a {a sample's characterisation deck runs at the looser tolerance, a nominal one at its own} -body {
    set template [file join $root benches characterise.sp]
    set sample [trimbench::deck $template "* header" $cells $trimbench::deltaOptions]
    set nominal [trimbench::deck $template "* header" $cells]
    list [regexp -all -line {^\.options .*reltol=1e-3} $sample] [regexp -all -line {^\.options .*reltol=1e-4} $sample] \
        [regexp -all -line {^\.options .*reltol=1e-4} $nominal] [regexp -all -line {^\.options .*reltol=1e-3} $nominal]
} -result {1 0 1 0}

# a drawn cell's extracted netlist stands in for its schematic
set extracted [templateFile extracted.spice [list "* drawn" ".include \"$cells\"" \
    ".SUBCKT lo_core cp cn" ".ends"]]

test phasors-3.8 {a schematic that the netlist defines is left out, the others stay} -body {
    set template [templateFile harness.sp [list "title" {.include $ROOT/cir/lo_core.sp} \
        {.include $ROOT/cir/doubler.sp}]]
    set text [trimbench::deck $template "* header" $extracted]
    list [regexp -line {^\.subckt lo_core } $text] [regexp -line {^\.subckt doubler } $text] \
        [regexp -line {^\* cir/lo_core.sp left out: the netlist defines lo_core$} $text]
} -result {0 1 1}

test phasors-3.9 {subcircuits of a netlist include those of its own includes, in lower case} -body {
    lsort [trimbench::subcircuits $extracted]
} -result {lo_core ppf}

test phasors-3.10 {a netlist that does not exist fails} -body {
    trimbench::deck [templateFile plain.sp [list "title"]] "* header" [scratchfile absent.spice]
} -returnCodes error -match glob -result {*absent.spice does not exist}

# the model in Icarus against the plant's own arithmetic
set modelFolder [scratchfile model]
set modelParameters [scratchfile plant_parameters.txt]
phasors::write $modelParameters $law

proc expectedError {phaseCode gainCode} {
    lassign [plantBaseband $phaseCode $gainCode] bI bQ
    list [iq::wrap [expr {[angle $bQ] - [angle $bI] - 90}]] \
        [expr {20 * log10([phasors::magnitude $bQ] / [phasors::magnitude $bI])}]
}

test phasors-4.1 {model errors at codes 0, 3, 8, 15 and two crossed pairs match the plant} -body {
    set vvp [trimbench::compile $modelFolder]
    set result {}
    foreach {phaseCode gainCode} {0 0 3 5 8 8 15 15 3 12 12 3} {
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

test phasors-4.3 {a parameter file with a term missing stops the model} -body {
    set lines [lsearch -all -inline -not [split [fileutil::cat $modelParameters] \n] {mixer_q upper *}]
    set broken [scratchfile broken_parameters.txt]
    fileutil::writeFile $broken [join $lines \n]
    trimbench::model [trimbench::compile $modelFolder] $broken $modelFolder 8 8
} -returnCodes error -match glob -result {*Q mixer conversion term 3 not given*}

test phasors-4.4 {a parameter file with an unknown term stops the model} -body {
    set broken [scratchfile unknown_parameters.txt]
    fileutil::writeFile $broken [string map {"lo 1 gain" "lo 1 gian"} [fileutil::cat $modelParameters]]
    trimbench::model [trimbench::compile $modelFolder] $broken $modelFolder 8 8
} -returnCodes error -match glob -result {*bad line 'lo 1 gian*}

test phasors-4.5 {the model check refuses a characterised code pair} -setup {
    set saved $trimbench::checkPairs
    set trimbench::checkPairs [list {3 12} [lindex $states 2]]
} -body {
    trimbench::modelCheck [scratchfile check]
} -cleanup {
    set trimbench::checkPairs $saved
} -returnCodes error -match glob -result {*code pair 4 4 of the model check is characterised*}

# the laws of a sample on the drawn core
test phasors-6.1 {a parameter file reads back as the laws it was written from} -body {
    set path [scratchfile roundtrip_parameters.txt]
    phasors::write $path $law
    set back [phasors::read $path]
    set result {}
    foreach name {p0 p45 p90 p135} {
        foreach term {base phase gain} {
            foreach a [dict get $law lo $name $term] b [dict get $back lo $name $term] {
                lappend result [expr {abs($a - $b) <= 1e-9 * max(abs($a), 1e-12)}]
            }
        }
    }
    foreach term {base bit0 bit1 upper square} {
        foreach a [dict get $law mixer_q $term] b [dict get $back mixer_q $term] {
            lappend result [expr {abs($a - $b) <= 1e-9 * max(abs($a), 1e-12)}]
        }
    }
    lsort -unique $result
} -result 1

test phasors-6.2 {a garbled parameter line fails} -body {
    set path [scratchfile garbled_parameters.txt]
    phasors::write $path $law
    fileutil::writeFile $path [string map {"mixer_i " "mixer_i x "} [fileutil::cat $path]]
    phasors::read $path
} -returnCodes error -match glob -result {*cannot read 'mixer_i x *}

test phasors-6.3 {a parameter file without a term fails} -body {
    set path [scratchfile short_parameters.txt]
    phasors::write $path $law
    set lines [lsearch -all -inline -not [split [fileutil::cat $path] \n] {lo 2 gain *}]
    fileutil::writeFile $path [join $lines \n]
    phasors::read $path
} -returnCodes error -match glob -result {*gives no gain of p90}

test phasors-6.4 {a missing parameter file fails} -body {
    phasors::read [scratchfile absent_parameters.txt]
} -returnCodes error -match glob -result {*does not exist}

# nominal 1 at 0 deg, schematic 2 at 10 deg, sample 2.2 at 12 deg: the sample
# moves by 1.1 at 2 deg, and its code terms by (0.02, 0.04)
proc lawOf {base term} {
    set result [dict create]
    foreach name {p0 p45 p90 p135} {
        dict set result lo $name base $base
        dict set result lo $name phase $term
        dict set result lo $name gain $term
    }
    dict set result mixer_i $base
    foreach name {base bit0 bit1 upper square} {
        dict set result mixer_q $name $term
    }
    return $result
}

test phasors-6.5 {a sample moves the nominal laws by its ratio and its difference to the schematic} -body {
    set shifted [phasors::shift [lawOf {1 0} {0.01 0.02}] [lawOf [phasors::polar 2 10] {0.01 0.01}] \
        [lawOf [phasors::polar 2.2 12] {0.03 0.05}]]
    set base [dict get $shifted lo p45 base]
    list [format %.6f [phasors::magnitude $base]] \
        [format %.6f [expr {atan2([lindex $base 1], [lindex $base 0]) * 180 / $pi}]] \
        [lmap x [dict get $shifted lo p45 phase] {format %.6f $x}] \
        [lmap x [dict get $shifted mixer_q square] {format %.6f $x}] \
        [format %.6f [phasors::magnitude [dict get $shifted mixer_i]]]
} -result {1.100000 2.000000 {0.030000 0.060000} {0.030000 0.060000} 1.100000}

test phasors-6.6 {sample and schematic taken the other way round turn the shift over} -body {
    set shifted [phasors::shift [lawOf {1 0} {0.01 0.02}] [lawOf [phasors::polar 2.2 12] {0.03 0.05}] \
        [lawOf [phasors::polar 2 10] {0.01 0.01}]]
    set base [dict get $shifted lo p0 base]
    list [format %.4f [phasors::magnitude $base]] \
        [format %.4f [expr {atan2([lindex $base 1], [lindex $base 0]) * 180 / $pi}]] \
        [lmap x [dict get $shifted lo p0 gain] {format %.6f $x}]
} -result {0.9091 -2.0000 {-0.010000 -0.020000}}

# the schematic and nominal variants of a drawn run
test phasors-7.1 {the nominal header loses the mismatch libraries, and says that it had them} -body {
    set header "* run\n.lib /m/cornerMOSlv.lib mos_tt_mismatch\n.lib /m/cornerDIO.lib dio_tt\n.option seed=3\n* x_mismatch stays\n"
    lassign [trimbench::nominal $header] text had
    list [regexp -all {_mismatch} $text] [regexp -line {^\.lib /m/cornerMOSlv.lib mos_tt$} $text] $had \
        [lindex [trimbench::nominal $text] 1]
} -result {1 1 1 0}

test phasors-7.2 {the schematic netlist drops the drawn cells and includes their schematics} -body {
    set folder [scratchfile schematic_run]
    set path [trimbench::schematic $folder $extracted {lo_core}]
    set text [fileutil::cat $path]
    list [regexp -nocase -line {^\.subckt lo_core} $text] [regexp -line "^\\.include \"$cells\"\$" $text] \
        [regexp -line "^\\.include \"[file join $root cir lo_core.sp]\"\$" $text]
} -result {0 1 1}

test phasors-7.3 {a drawn cell that the netlist lacks fails} -body {
    trimbench::schematic [scratchfile schematic_missing] $extracted {lo_core comb}
} -returnCodes error -match glob -result {*holds no drawn cell comb}

# a shared nominal run: the first caller runs it, a later one takes its parameters
proc fakeRun {count folder} {
    incr ::fakeRuns
    file mkdir $folder
    fileutil::writeFile [file join $folder parameters.txt] "run $count\n"
    file join $folder parameters.txt
}
proc failingRun {folder} {
    error "no raw file"
}

test phasors-7.4 {a shared run is run once and read by the next caller} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_spec] model_trim typical_sample_1]
    set ::fakeRuns 0
} -body {
    set first [trimbench::shared typical_1.2_27_drawn "* h\n.option seed=1\n" {fakeRun 1}]
    set second [trimbench::shared typical_1.2_27_drawn "* h\n.option seed=2\n" {fakeRun 2}]
    list $::fakeRuns [expr {$first eq $second}] [string trim [fileutil::cat $second]]
} -cleanup {
    array set ::env $saved
} -result {1 1 {run 1}}

test phasors-7.5 {a shared run made with another header fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_spec] model_trim typical_sample_2]
} -body {
    trimbench::shared typical_1.2_27_drawn "* h\n.temp 85\n" {fakeRun 3}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*was run with another header}

test phasors-7.5a {headers that differ in their comments and seeds alone are one header} -body {
    list [expr {[trimbench::headerKey "* typical sample 1\n.temp 27\n.option seed=1 rshunt=1e12\n"] \
            eq [trimbench::headerKey "* typical\n.temp 27\n.option rshunt=1e12\n"]}] \
        [expr {[trimbench::headerKey "* a\n.option seed=3\n.temp 27\n"] \
            eq [trimbench::headerKey "* b\n.temp 27\n"]}] \
        [expr {[trimbench::headerKey ".option seed=1 rshunt=1e12\n"] \
            eq [trimbench::headerKey ".option seed=1\n"]}]
} -result {1 1 0}

test phasors-7.6 {a shared run that failed fails its waiting callers too} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_failed] model_trim fast_sample_1]
} -body {
    set first [catch {trimbench::shared fast_1.32_85_drawn "* h\n" failingRun} message]
    list $first [string match {*failed: no raw file} $message] \
        [catch {trimbench::shared fast_1.32_85_drawn "* h\n" {fakeRun 4}} again] \
        [string match {*failed in another run} $again]
} -cleanup {
    array set ::env $saved
} -result {1 1 1 1}

test phasors-7.7 {a shared run that never ends stops its callers after the polls} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_stuck] model_trim slow_sample_1]
    set nominal [file join [scratchfile shared_stuck] nominal]
    file mkdir $nominal
    close [open [file join $nominal slow_1.08_-20_drawn.lock] w]
    set polls $trimbench::polls
    set trimbench::polls 1
} -body {
    trimbench::shared slow_1.08_-20_drawn "* h\n" {fakeRun 5}
} -cleanup {
    array set ::env $saved
    set trimbench::polls $polls
} -returnCodes error -match glob -result {*not ready after 1 polls}

test phasors-7.8 {a shared run whose holder has ended fails its callers at once} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_gone] model_trim slow_sample_2]
    set nominal [file join [scratchfile shared_gone] nominal]
    file mkdir $nominal
    set ended [exec sh -c {echo $$}]
    fileutil::writeFile [file join $nominal slow_1.20_27_drawn.lock] $ended
} -body {
    set start [clock seconds]
    set code [catch {trimbench::shared slow_1.20_27_drawn "* h\n" {fakeRun 6}} message]
    list $code [string match {*ended without parameters} $message] [expr {[clock seconds] - $start < 5}]
} -cleanup {
    array set ::env $saved
} -result {1 1 1}

test phasors-7.9 {several shared runs: the free ones run here, a held one is read when done} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [scratchfile shared_each] model_trim fast_sample_3]
    set nominal [file join [scratchfile shared_each] nominal]
    file mkdir [file join $nominal fast_1.20_27_schematic]
    fileutil::writeFile [file join $nominal fast_1.20_27_schematic.lock] [pid]
    fileutil::writeFile [file join $nominal fast_1.20_27_schematic header.spice] [trimbench::headerKey "* h\n"]
    fileutil::writeFile [file join $nominal fast_1.20_27_schematic parameters.txt] "run held\n"
    set ::fakeRuns 0
} -body {
    set paths [trimbench::sharedEach [list \
        [list fast_1.20_27_drawn "* h\n" {fakeRun 7}] \
        [list fast_1.20_27_schematic "* h\n" {fakeRun 8}] \
        [list fast_1.32_85_drawn "* h\n" {fakeRun 9}]]]
    list $::fakeRuns [lmap key {fast_1.20_27_drawn fast_1.20_27_schematic fast_1.32_85_drawn} {
        string trim [fileutil::cat [dict get $paths $key]]
    }]
} -cleanup {
    array set ::env $saved
} -result {2 {{run 7} {run held} {run 9}}}

cleanupTests
