package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] iq.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package require fileutil
package provide ondquad::phasors 1.0

namespace eval phasors {
    variable pi [expr {acos(-1)}]

    # highest product of the rf tone and f_lo that the fit takes
    variable highest 6e9

    # differential gate pair of each mixer tail, in the order of the model's phases
    variable tails {
        p0 {xdut.xmi.tap xdut.xmi.tan}
        p45 {xdut.xmq.tap xdut.xmq.tan}
        p90 {xdut.xmi.tbp xdut.xmi.tbn}
        p135 {xdut.xmq.tbp xdut.xmq.tbn}
    }
}

# complex numbers as {re im}
proc phasors::polar {amplitude degrees} {
    variable pi
    set angle [expr {$degrees * $pi / 180}]
    list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]
}

proc phasors::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc phasors::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {!($norm > 0)} {
        error "phasors: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc phasors::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc phasors::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc phasors::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc phasors::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc phasors::fit {time values frequency t0 t1} {
    set fit [sinefit::fit $time $values $frequency $t0 $t1]
    polar [dict get $fit amplitude] [dict get $fit phase]
}

# tone at frequency in a window that need not hold its whole periods, fitted
# with the tones beside it
proc phasors::partial {time values frequency others t0 t1} {
    set fit [lindex [dict get [sinefit::tones $time $values [list $frequency {*}$others] $t0 $t1] tones] 0]
    polar [dict get $fit amplitude] [dict get $fit phase]
}

proc phasors::logarithm {a} {
    lassign $a re im
    if {!(hypot($re, $im) > 0)} {
        error "phasors: logarithm of a zero phasor"
    }
    list [expr {log(hypot($re, $im))}] [expr {atan2($im, $re)}]
}

proc phasors::exponential {a} {
    lassign $a re im
    list [expr {exp($re) * cos($im)}] [expr {exp($re) * sin($im)}]
}

# The rf tone times each harmonic of f_lo in the tail currents lands on the
# baseband outputs at these frequencies, which a 10 ns window does not hold
# whole; each is fitted beside the baseband tone. Besides the 2.4 GHz tail
# current and its harmonics, the 600 MHz that leaks past the doubler puts
# the odd harmonics in the tails: on the extracted core the rf tone times
# 3 f_lo and 5 f_lo gives 94 and 70 uV at 640 and 560 MHz against 3.7 mV of
# baseband, which turned a 10 ns fit by up to 0.8 degree. Products above
# 6 GHz are left out, so that a run with 20 ps steps resolves every fitted
# tone; with them the characterised phases moved by less than 0.006 degree.
proc phasors::products {fLo fRf fIf} {
    variable highest
    set result {}
    for {set harmonic 0} {$harmonic <= 12} {incr harmonic} {
        foreach frequency [list [expr {$fRf + $harmonic * $fLo}] [expr {abs($harmonic * $fLo - $fRf)}]] {
            if {abs($frequency - $fIf) > 1e-6 * $fIf && $frequency <= $highest && $frequency ni $result} {
                lappend result $frequency
            }
        }
    }
    return $result
}

# Measured phasors of a run that holds each code pair of states for one window:
# the lo phasors at the mixer tail gates (2 f_lo) and each mixer's conversion,
# baseband over rf times the conjugate of its tail-current difference.
proc phasors::parameters {raw fLo fIf states starts window} {
    variable tails
    set fLo2 [expr {2 * $fLo}]
    set fRf [expr {4 * $fLo + $fIf}]
    command::wholePeriods phasors $fLo2 0 $window
    if {[llength $starts] != [llength $states]} {
        error "phasors: [llength $states] code pairs against [llength $starts] windows"
    }
    foreach pair $states {
        if {[llength $pair] != 2 || ![string is integer -strict [lindex $pair 0]] \
                || ![string is integer -strict [lindex $pair 1]] \
                || [lindex $pair 0] < 0 || [lindex $pair 0] > 15 \
                || [lindex $pair 1] < 0 || [lindex $pair 1] > 15} {
            error "phasors: '$pair' is not a pair of codes from 0 to 15"
        }
    }
    set others [products $fLo $fRf $fIf]

    set time [rawfile::vector $raw time]
    set rf [iq::differential $raw rf_p rf_n]
    lassign [iq::baseband $raw] inphase quadrature
    foreach {name pair} $tails {
        set gate($name) [iq::differential $raw {*}$pair]
    }

    set result [dict create states $states lo {} mixer_i {} mixer_q {}]
    set state 0
    foreach t0 $starts {
        set t1 [expr {$t0 + $window}]
        foreach {name pair} $tails {
            set p($name) [fit $time $gate($name) $fLo2 $t0 $t1]
            if {!([magnitude $p($name)] > 1e-3)} {
                error "phasors: no 2 f_lo tone at the $name tail gates in window $state"
            }
            dict lappend result lo $name $state {*}$p($name)

            # 4 f_lo part of v^2
            set tail($name) [lmap part [mul $p($name) $p($name)] {expr {$part / 2}}]
        }
        set r [partial $time $rf $fRf {} $t0 $t1]
        if {!([magnitude $r] > 1e-4)} {
            error "phasors: no rf tone in window $state"
        }
        set differenceI [sub $tail(p0) $tail(p90)]
        set differenceQ [sub $tail(p45) $tail(p135)]
        set basebandI [partial $time $inphase $fIf $others $t0 $t1]
        set basebandQ [partial $time $quadrature $fIf $others $t0 $t1]
        dict lappend result mixer_i $state {*}[div $basebandI [mul $r [conj $differenceI]]]
        dict lappend result mixer_q $state {*}[div $basebandQ [mul $r [conj $differenceQ]]]
        incr state
    }
    return $result
}

# real least squares by the normal equations, one right-hand side a column
proc phasors::LeastSquares {rows columns} {
    set size [llength [lindex $rows 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat [llength $columns] [lrepeat $size 0.0]]
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set row [lindex $rows $k]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            set c 0
            foreach column $columns {
                lset right $c $i [expr {[lindex $right $c $i] + [lindex $row $i] * [lindex $column $k]}]
                incr c
            }
        }
    }
    lmap vector $right {sinefit::Solve $normal $vector}
}

# Complex least squares with a real design: the real and imaginary parts
# separately, returned as {re im} pairs.
proc phasors::ComplexFit {rows values} {
    set res [lmap value $values {lindex $value 0}]
    set ims [lmap value $values {lindex $value 1}]
    lassign [LeastSquares $rows [list $res $ims]] re im
    lmap a $re b $im {list $a $b}
}

proc phasors::Bits {code} {
    lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}
}

# terms of the Q conversion in the gain code: base, bit 0, bit 1, a unit of
# bits 2 and 3, and the square of the code
proc phasors::gainTerms {code} {
    lassign [Bits $code] b0 b1 b2 b3
    list 1 $b0 $b1 [expr {4 * $b2 + 8 * $b3}] [expr {$code * $code}]
}

# The laws of the model from the measured phasors. Each lo phasor is
# exp(base + phase p + gain g): the phase code p sets a current ratio, so the
# angle moves linearly with it, and the gain code loads P45 and P135 alike.
# The Q conversion is linear in the gain-code terms above. The I conversion
# is the mean over the windows, since no code reaches it.
proc phasors::law {parameters} {
    set states [dict get $parameters states]
    set phases [lsort -unique -integer [lmap pair $states {lindex $pair 0}]]
    set gains [lsort -unique -integer [lmap pair $states {lindex $pair 1}]]
    if {[llength $phases] < 2} {
        error "phasors: the states hold one phase code ($phases), two are needed"
    }
    if {[llength $gains] < 5} {
        error "phasors: the states hold [llength $gains] gain codes ($gains), five are needed"
    }
    set spread 0
    foreach phase $phases {
        set seen {}
        foreach pair $states {
            if {[lindex $pair 0] == $phase} {
                lappend seen [lindex $pair 1]
            }
        }
        if {[llength [lsort -unique $seen]] >= 2} {
            set spread 1
        }
    }
    if {!$spread} {
        error "phasors: no phase code is held at two gain codes, so the gain load on P45 and P135 is unknown"
    }

    # lo phasors against those of the first window
    foreach {name state re im} [dict get $parameters lo] {
        dict lappend measured $name [list $re $im]
    }
    foreach name {p0 p90} {
        set reference [lindex [dict get $measured $name] 0]
        set rows [lmap pair $states {list 1 [lindex $pair 0]}]
        set values [lmap value [dict get $measured $name] {logarithm [div $value $reference]}]
        lassign [ComplexFit $rows $values] offset phase
        dict set result lo $name [dict create base [mul $reference [exponential $offset]] phase $phase gain {0.0 0.0}]
    }
    set rows {}
    set values {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lassign [lindex $states $k] phaseCode gainCode
        lappend rows [list 1 0 $phaseCode 0 $gainCode] [list 0 1 0 $phaseCode $gainCode]
        foreach name {p45 p135} {
            lappend values [logarithm [div [lindex [dict get $measured $name] $k] [lindex [dict get $measured $name] 0]]]
        }
    }
    lassign [ComplexFit $rows $values] offset45 offset135 phase45 phase135 gain
    foreach name {p45 p135} offset [list $offset45 $offset135] phase [list $phase45 $phase135] {
        set reference [lindex [dict get $measured $name] 0]
        dict set result lo $name [dict create base [mul $reference [exponential $offset]] phase $phase gain $gain]
    }

    set sumRe 0.0
    set sumIm 0.0
    set count 0
    foreach {state re im} [dict get $parameters mixer_i] {
        set sumRe [expr {$sumRe + $re}]
        set sumIm [expr {$sumIm + $im}]
        incr count
    }
    dict set result mixer_i [list [expr {$sumRe / $count}] [expr {$sumIm / $count}]]

    set rows [lmap pair $states {gainTerms [lindex $pair 1]}]
    set values {}
    foreach {state re im} [dict get $parameters mixer_q] {
        lappend values [list $re $im]
    }
    if {[catch {ComplexFit $rows $values} terms]} {
        error "phasors: the gain codes $gains do not fix the terms of the Q conversion ($terms)"
    }
    dict set result mixer_q [dict create {*}[concat {*}[lmap name {base bit0 bit1 upper square} term $terms {
        list $name $term
    }]]]
    return $result
}

# the model's parameter file from the laws
proc phasors::write {path law} {
    set index [dict create p0 0 p45 1 p90 2 p135 3]
    set lines {}
    foreach name {p0 p45 p90 p135} {
        foreach term {base phase gain} {
            lassign [dict get $law lo $name $term] re im
            lappend lines [format "lo %d %s %.12g %.12g" [dict get $index $name] $term $re $im]
        }
    }
    lappend lines [format "mixer_i %.12g %.12g" {*}[dict get $law mixer_i]]
    foreach term {base bit0 bit1 upper square} {
        lappend lines [format "mixer_q %s %.12g %.12g" $term {*}[dict get $law mixer_q $term]]
    }
    fileutil::writeFile $path "[join $lines \n]\n"
}

# the laws back from a parameter file of phasors::write
proc phasors::read {path} {
    if {![file isfile $path]} {
        error "phasors: parameter file $path does not exist"
    }
    set names {0 p0 1 p45 2 p90 3 p135}
    set law [dict create]
    foreach line [split [fileutil::cat $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set numbers [lrange $words end-1 end]
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "phasors: cannot read '$line' in $path"
            }
        }
        switch -- [lindex $words 0]/[llength $words] {
            lo/5 {
                lassign $words - index term
                if {![dict exists $names $index] || $term ni {base phase gain}} {
                    error "phasors: cannot read '$line' in $path"
                }
                dict set law lo [dict get $names $index] $term $numbers
            }
            mixer_i/3 {
                dict set law mixer_i $numbers
            }
            mixer_q/4 {
                set term [lindex $words 1]
                if {$term ni {base bit0 bit1 upper square}} {
                    error "phasors: cannot read '$line' in $path"
                }
                dict set law mixer_q $term $numbers
            }
            default {
                error "phasors: cannot read '$line' in $path"
            }
        }
    }
    foreach name {p0 p45 p90 p135} {
        foreach term {base phase gain} {
            if {![dict exists $law lo $name $term]} {
                error "phasors: $path gives no $term of $name"
            }
        }
    }
    if {![dict exists $law mixer_i]} {
        error "phasors: $path gives no I conversion"
    }
    foreach term {base bit0 bit1 upper square} {
        if {![dict exists $law mixer_q $term]} {
            error "phasors: $path gives no Q conversion term $term"
        }
    }
    return $law
}

# The laws of one mismatch sample on the drawn core: the nominal laws of the
# drawn core moved by what the sample moves on the schematic core, as ratios
# for the base phasors and the I conversion, as differences for the code
# terms and the Q conversion terms.
proc phasors::shift {nominal reference sample} {
    set result [dict create]
    foreach name {p0 p45 p90 p135} {
        dict set result lo $name base [mul [dict get $nominal lo $name base] \
            [div [dict get $sample lo $name base] [dict get $reference lo $name base]]]
        foreach term {phase gain} {
            dict set result lo $name $term [add [dict get $nominal lo $name $term] \
                [sub [dict get $sample lo $name $term] [dict get $reference lo $name $term]]]
        }
    }
    dict set result mixer_i [mul [dict get $nominal mixer_i] \
        [div [dict get $sample mixer_i] [dict get $reference mixer_i]]]
    foreach term {base bit0 bit1 upper square} {
        dict set result mixer_q $term [add [dict get $nominal mixer_q $term] \
            [sub [dict get $sample mixer_q $term] [dict get $reference mixer_q $term]]]
    }
    return $result
}
