package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] command.tcl]
package provide ondquad::limiter 1.0

namespace eval limiter {
    variable lanes {0 45 90 135}
    variable nodes {gate out}
}

# a differential voltage from the first pair of names that the raw file holds
proc limiter::Difference {raw pairs} {
    set names [rawfile::names $raw]
    foreach {positive negative} $pairs {
        if {[rawfile::Find $names $positive] >= 0 && [rawfile::Find $names $negative] >= 0} {
            return [lmap p [rawfile::vector $raw $positive] n [rawfile::vector $raw $negative] {expr {$p - $n}}]
        }
    }
    error "limiter: no pair of [join $pairs {, }] in [dict get $raw file]"
}

# the gates under their schematic names, or the flat names of an extracted core
proc limiter::Pairs {node lane} {
    if {$node eq "gate"} {
        return [list xdut.xcore.xl$lane.glp xdut.xcore.xl$lane.gln \
            xdut.xcore.xl${lane}_glp xdut.xcore.xl${lane}_gln]
    }
    list xdut.p${lane}p xdut.p${lane}n
}

# 2 f_lo amplitude at the limiter gates and the output of each lane, in mV
proc limiter::amplitudes {raw fLo t0 t1} {
    variable lanes
    variable nodes
    set frequency [expr {2 * $fLo}]
    command::wholePeriods limiter $frequency $t0 $t1
    set time [rawfile::vector $raw time]
    set amplitudes [dict create]
    foreach lane $lanes {
        foreach node $nodes {
            set fit [sinefit::fit $time [Difference $raw [Pairs $node $lane]] $frequency $t0 $t1]
            set amplitude [expr {[dict get $fit amplitude] * 1e3}]
            if {!($amplitude > 1e-3)} {
                error "limiter: no 2 f_lo tone on $node$lane in [dict get $raw file]"
            }
            dict set amplitudes $node$lane $amplitude
        }
    }
    return $amplitudes
}

# amplitudes of both runs, the drop from the first to the second, and the worst lane of each drop
proc limiter::figures {full low} {
    variable lanes
    variable nodes
    set figures [dict create]
    foreach lane $lanes {
        foreach node $nodes {
            set before [dict get $full $node$lane]
            set after [dict get $low $node$lane]
            set drop($node,$lane) [expr {20 * log10($before / $after)}]
            dict set figures l${lane}_${node}_full_mv $before
            dict set figures l${lane}_${node}_low_mv $after
            dict set figures l${lane}_${node}_drop_db $drop($node,$lane)
        }
    }

    # the gates must fall by the test's margin in every lane, so their worst is the least drop,
    # and the outputs should hold, so theirs is the largest
    foreach node $nodes sign {1 -1} name {gate_drop_min out_drop_max} {
        set worst [lindex $lanes 0]
        foreach lane $lanes {
            if {$sign * $drop($node,$lane) < $sign * $drop($node,$worst)} {
                set worst $lane
            }
        }
        dict set figures ${name}_db $drop($node,$worst)
        dict set figures ${name}_lane $worst
    }
    return $figures
}

proc limiter::main {argv} {
    set usage "usage: limiter.tcl FULL LOW --f-lo HZ --t0 S --t1 S"
    if {[llength $argv] < 2} {
        error $usage
    }
    set rest [lassign $argv fullPath]
    lassign [command::options $rest {--f-lo --t0 --t1} $usage] lowPath given
    set runs {}
    foreach path [list $fullPath $lowPath] {
        set raw [rawfile::read $path]
        lappend runs [amplitudes $raw [dict get $given --f-lo] [dict get $given --t0] [dict get $given --t1]]
    }
    command::lines [figures {*}$runs]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {limiter::main $::argv} result]} {
        puts stderr "limiter.tcl: $result"
        exit 1
    }
    puts $result
}
