package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] iq.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::phasors 1.0

namespace eval phasors {
    variable pi [expr {acos(-1)}]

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

# The model's parameters from one run that holds each code state for a window:
# the lo phasors at the mixer tail gates (2 f_lo) and each mixer's conversion,
# baseband over rf times the conjugate of its tail-current difference.
# starts: one window start per state (code 0, then each bit alone)
proc phasors::parameters {raw fLo fIf starts window} {
    variable tails
    set fLo2 [expr {2 * $fLo}]
    set fRf [expr {4 * $fLo + $fIf}]
    foreach frequency [list $fLo2 $fRf $fIf] {
        command::wholePeriods phasors $frequency 0 $window
    }
    if {[llength $starts] != 5} {
        error "phasors: five windows are needed (code 0 and four bits), got [llength $starts]"
    }

    set time [rawfile::vector $raw time]
    set rf [iq::differential $raw rf_p rf_n]
    lassign [iq::baseband $raw] inphase quadrature
    foreach {name pair} $tails {
        set gate($name) [iq::differential $raw {*}$pair]
    }

    set result [dict create lo {} mixer_i {} mixer_q {}]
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
        set r [fit $time $rf $fRf $t0 $t1]
        if {!([magnitude $r] > 1e-4)} {
            error "phasors: no rf tone in window $state"
        }
        set differenceI [sub $tail(p0) $tail(p90)]
        set differenceQ [sub $tail(p45) $tail(p135)]
        set basebandI [fit $time $inphase $fIf $t0 $t1]
        set basebandQ [fit $time $quadrature $fIf $t0 $t1]
        dict lappend result mixer_i $state {*}[div $basebandI [mul $r [conj $differenceI]]]
        dict lappend result mixer_q $state {*}[div $basebandQ [mul $r [conj $differenceQ]]]
        incr state
    }
    return $result
}

# the model's parameter file: the I conversion is the mean over the windows,
# since no code reaches it
proc phasors::write {path parameters} {
    set index [dict create p0 0 p45 1 p90 2 p135 3]
    set lines {}
    foreach {name state re im} [dict get $parameters lo] {
        lappend lines [format "lo %d %d %.12g %.12g" [dict get $index $name] $state $re $im]
    }
    set sumRe 0.0
    set sumIm 0.0
    set count 0
    foreach {state re im} [dict get $parameters mixer_i] {
        set sumRe [expr {$sumRe + $re}]
        set sumIm [expr {$sumIm + $im}]
        incr count
    }
    lappend lines [format "mixer_i %.12g %.12g" [expr {$sumRe / $count}] [expr {$sumIm / $count}]]
    foreach {state re im} [dict get $parameters mixer_q] {
        lappend lines [format "mixer_q %d %.12g %.12g" $state $re $im]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
