package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
package provide ondquad::iq 1.0

namespace eval iq {}

# into (-180, 180]
proc iq::wrap {degrees} {
    expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}
}

# sideband rejection from gain ratio and phase error (degrees)
proc iq::srr {ratio phaseError} {
    set cosine [expr {cos($phaseError * acos(-1) / 180.0)}]
    set wanted [expr {1 + 2 * $ratio * $cosine + $ratio * $ratio}]
    set image [expr {1 - 2 * $ratio * $cosine + $ratio * $ratio}]

    # a perfect match or a perfect image would divide by zero, so clamp at 200 dB
    set floor [expr {1e-20 * ($wanted + $image)}]
    expr {10 * log10(max($wanted, $floor) / max($image, $floor))}
}

# largest magnitude of several values
proc iq::worst {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs(double($value)))}]
    }
    return $result
}

# figures of an I/Q pair from its two fits
proc iq::figures {fitI fitQ} {
    set ampI [dict get $fitI amplitude]
    set ampQ [dict get $fitQ amplitude]
    if {!($ampI > 0 && $ampQ > 0)} {
        error "iq: no tone on I or Q (amplitudes $ampI, $ampQ)"
    }
    set phaseError [wrap [expr {[dict get $fitQ phase] - [dict get $fitI phase] - 90.0}]]
    set ratio [expr {$ampQ / $ampI}]
    set gain [expr {20 * log10($ratio)}]
    dict create \
        phase_error_deg [expr {abs($phaseError)}] \
        phase_error_signed_deg $phaseError \
        gain_error_db [expr {abs($gain)}] \
        gain_error_signed_db $gain \
        srr_db [srr $ratio $phaseError]
}

# difference of two node voltages; node 0 is ground
proc iq::differential {raw positive negative} {
    set plus [rawfile::vector $raw $positive]
    if {$negative in {0 gnd}} {
        return $plus
    }
    lmap p $plus n [rawfile::vector $raw $negative] {expr {$p - $n}}
}

proc iq::baseband {raw} {
    list [differential $raw bb_ip bb_in] [differential $raw bb_qp bb_qn]
}

# phase and gain figures plus conversion gain against the rf input
proc iq::mixdown {raw fLo fIf t0 t1 {fRf ""}} {
    if {$fRf eq ""} {
        set fRf [expr {4 * $fLo + $fIf}]
    }
    set time [rawfile::vector $raw time]
    lassign [baseband $raw] inphase quadrature
    set fitI [sinefit::fit $time $inphase $fIf $t0 $t1]
    set fitQ [sinefit::fit $time $quadrature $fIf $t0 $t1]
    set fitRf [sinefit::fit $time [differential $raw rf_p rf_n] $fRf $t0 $t1]
    set figures [figures $fitI $fitQ]

    set ampI [dict get $fitI amplitude]
    set ampQ [dict get $fitQ amplitude]
    set ampRf [dict get $fitRf amplitude]
    if {!($ampRf > 0)} {
        error "iq: no rf tone at $fRf Hz"
    }
    dict set figures gain_db [expr {20 * log10(min($ampI, $ampQ) / $ampRf)}]
    dict set figures amplitude_i $ampI
    dict set figures amplitude_q $ampQ
    dict set figures amplitude_rf $ampRf
    dict set figures phase_i_deg [dict get $fitI phase]
    dict set figures phase_q_deg [dict get $fitQ phase]

    # The lo leak at 4 f_LO and the rf tone at 4 f_LO + f_IF are orthogonal over
    # whole common periods, so both come from the same run.
    return [dict merge $figures [leakage $raw $fLo $t0 $t1]]
}

# lo tone at the rf port, as power into 100 ohm
proc iq::leakage {raw fLo t0 t1} {
    set time [rawfile::vector $raw time]
    set fit [sinefit::fit $time [differential $raw rf_p rf_n] [expr {4 * $fLo}] $t0 $t1]
    set amplitude [dict get $fit amplitude]
    if {!($amplitude > 0)} {
        error "iq: no lo tone found at the rf port"
    }
    dict create amplitude_lo $amplitude \
        lo_leak_dbm [expr {10 * log10($amplitude ** 2 / 200.0 / 1e-3)}]
}

# settling of the phase error after power-down falls, from windows of one common
# period whose starts are a step apart
proc iq::wakeup {raw fIf tPd window floor {tolerance 1.0} {step ""}} {
    if {$step eq ""} {
        set step $window
    }
    if {!($window > 0 && $step > 0 && $step <= $window * (1 + 1e-9))} {
        error "iq: step $step must be positive and no longer than the window $window"
    }
    set time [rawfile::vector $raw time]
    set span [expr {[lindex $time end] - $tPd - $window}]
    set count [expr {$span < 0 ? 0 : int($span / $step * (1 + 1e-9)) + 1}]
    if {$count < 2 || $span < $window * (1 - 1e-9)} {
        error "iq: fewer than two windows of $window s after t_pd = $tPd"
    }
    lassign [baseband $raw] inphase quadrature

    # fit every window
    set errors {}
    set usable {}
    for {set k 0} {$k < $count} {incr k} {
        set t0 [expr {$tPd + $k * $step}]
        set t1 [expr {min($t0 + $window, [lindex $time end])}]
        set fitI [sinefit::fit $time $inphase $fIf $t0 $t1]
        set fitQ [sinefit::fit $time $quadrature $fIf $t0 $t1]
        set ampI [dict get $fitI amplitude]
        set ampQ [dict get $fitQ amplitude]
        lappend usable [expr {$ampI >= $floor && $ampQ >= $floor}]
        lappend errors [wrap [expr {[dict get $fitQ phase] - [dict get $fitI phase] - 90.0}]]
    }
    if {![lindex $usable end]} {
        error "iq: last window has no usable I/Q amplitude (floor $floor)"
    }

    # walk back from the end while windows agree with the last one
    set final [lindex $errors end]
    set first [expr {$count - 1}]
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        set apart [expr {abs([wrap [expr {[lindex $errors $k] - $final}]])}]
        if {![lindex $usable $k] || $apart > $tolerance} {
            break
        }
        set first $k
    }

    # windows that overlap the last one agree with it by their overlap alone, so the
    # settled run must reach back to a window that ends before the last one starts
    if {$first * $step + $window > ($count - 1) * $step * (1 + 1e-9)} {
        error "iq: phase error never settles within $tolerance deg\
            (last two windows [format %.3f [lindex $errors end-1]], [format %.3f $final])"
    }
    dict create wake_ns [expr {($first * $step + $window) * 1e9}] \
        final_phase_error_signed_deg $final windows $count
}

proc iq::usage {} {
    return "usage: iq.tcl mixdown FILE --f-lo HZ --f-if HZ --t0 S --t1 S ?--f-rf HZ? ?--plot NAME?
       iq.tcl leakage FILE --f-lo HZ --t0 S --t1 S ?--plot NAME?
       iq.tcl wakeup FILE --f-if HZ --t-pd S ?--window S? ?--step S? ?--floor V? ?--tolerance DEG? ?--plot NAME?"
}

proc iq::main {argv} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        error [usage]
    }
    set argv [lassign $argv command path]
    set options [dict create --window 25e-9 --step "" --floor 1e-3 --tolerance 1.0 --plot "" --f-rf ""]
    switch -- $command {
        mixdown {set required {--f-lo --f-if --t0 --t1}}
        leakage {set required {--f-lo --t0 --t1}}
        wakeup {set required {--f-if --t-pd}}
        default {error "unknown command '$command'\n[usage]"}
    }
    foreach {option value} $argv {
        if {$option ni [concat $required [dict keys $options]]} {
            error "unknown option '$option' for $command"
        }
        if {$option ne "--plot" && $value ne "" && ![string is double -strict $value]} {
            error "option $option needs a number, got '$value'"
        }
        dict set options $option $value
    }
    foreach option $required {
        if {![dict exists $options $option]} {
            error "$command needs $option"
        }
    }

    set nodes [dict get {
        mixdown {bb_ip bb_in bb_qp bb_qn rf_p rf_n}
        leakage {rf_p rf_n}
        wakeup {bb_ip bb_in bb_qp bb_qn}
    } $command]
    set raw [rawfile::read $path -plot [dict get $options --plot] -vars $nodes]
    set get [list dict get $options]
    switch -- $command {
        mixdown {
            set figures [mixdown $raw [{*}$get --f-lo] [{*}$get --f-if] \
                [{*}$get --t0] [{*}$get --t1] [{*}$get --f-rf]]
        }
        leakage {
            set figures [leakage $raw [{*}$get --f-lo] [{*}$get --t0] [{*}$get --t1]]
        }
        wakeup {
            set figures [wakeup $raw [{*}$get --f-if] [{*}$get --t-pd] \
                [{*}$get --window] [{*}$get --floor] [{*}$get --tolerance] [{*}$get --step]]
        }
    }
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {iq::main $::argv} result]} {
        puts stderr "iq.tcl: $result"
        exit 1
    }
    puts $result
}
