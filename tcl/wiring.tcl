package require Tcl 8.6
package provide ondquad::wiring 1.0

namespace eval wiring {
    variable phases {0 45 90 135}
    variable laneNodes {g1 d1 g2 d2 g3 d3 gl}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable pairLimit 1.0
    variable spreadLimit 0.5
}

# a SPICE number in farads, where a unit F may follow the scale (15fF)
proc wiring::value {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$}
    if {![regexp -nocase $pattern $text -> number scale]} {
        error "unreadable value '$text'"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    set farads [expr {$number * $factor}]
    if {$farads < 0} {
        error "negative capacitance '$text'"
    }
    return $farads
}

# capacitance of every net of a flat netlist in fF, with the pieces NET__* of an rc extraction counted as NET
proc wiring::read {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set chan [open $path]
    set text [::read $chan]
    close $chan

    # join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set totals [dict create]
    set subcircuits 0
    foreach entry $lines {
        lassign $entry number line
        set line [string tolower $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path:$number: unparsed line '$line'"
        }
        switch -glob -- $line {
            .subckt* {
                if {[incr subcircuits] > 1} {
                    error "$path:$number: a second subcircuit, the netlist is not flat"
                }
            }
            .ends* - .end {}
            c* {
                if {$count != 4} {
                    error "$path:$number: unparsed capacitor '$line'"
                }
                lassign $line name first second text
                if {[catch {value $text} farads]} {
                    error "$path:$number: $farads"
                }
                set femtofarads [expr {$farads * 1e15}]
                set first [Net $first]
                set second [Net $second]
                foreach net [lsort -unique [list $first $second]] {
                    set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
                    dict set totals $net [expr {$sum + $femtofarads}]
                }
            }
            x* - r* - m* - d* {
                if {$count < 3} {
                    error "$path:$number: unparsed line '$line'"
                }
            }
            default {
                error "$path:$number: unparsed line '$line'"
            }
        }
    }
    return $totals
}

proc wiring::Net {name} {
    regsub {__.*$} $name {} name
    return $name
}

# node groups in table order: name, p net, n net, budget in fF, group of four phases
proc wiring::groups {} {
    variable phases
    variable laneNodes
    set groups {}
    foreach name {kc ks} {
        lappend groups [list $name ${name}p ${name}n 15.0 ""]
    }
    foreach name {oc os} {
        lappend groups [list $name ${name}p ${name}n 10.0 ""]
    }
    foreach phase $phases {
        lappend groups [list p$phase p${phase}p p${phase}n 10.0 combiner]
    }
    foreach node $laneNodes {
        foreach phase $phases {
            lappend groups [list xl${phase}_$node xl${phase}_${node}p xl${phase}_${node}n 10.0 $node]
        }
    }
    foreach phase $phases {
        lappend groups [list l$phase l${phase}p l${phase}n 10.0 lane]
    }
    return $groups
}

proc wiring::Status {value limit} {
    expr {$value <= $limit + 1e-9 ? "met" : "unmet"}
}

# rows of the record: node group, p and n in fF, budget, p - n, spread of its group of four phases
proc wiring::rows {totals {groups ""}} {
    if {$groups eq ""} {
        set groups [groups]
    }
    set missing {}
    foreach group $groups {
        foreach net [lrange $group 1 2] {
            if {![dict exists $totals $net]} {
                lappend missing $net
            }
        }
    }
    if {[llength $missing]} {
        error "no capacitor on [llength $missing] listed nets: [join $missing {, }]"
    }

    set rows {}
    set members [dict create]
    foreach group $groups {
        lassign $group name positive negative budget phaseGroup
        set p [dict get $totals $positive]
        set n [dict get $totals $negative]
        lappend rows [dict create name $name p $p n $n budget $budget phases $phaseGroup]
        if {$phaseGroup ne ""} {
            dict lappend members $phaseGroup $p $n
        }
    }

    # the spread is taken over the p nets and over the n nets apart, the larger of the two
    set spreads [dict create]
    dict for {phaseGroup values} $members {
        set ps [lmap {p n} $values {set p}]
        set ns [lmap {p n} $values {set n}]
        dict set spreads $phaseGroup [expr {max([tcl::mathfunc::max {*}$ps] - [tcl::mathfunc::min {*}$ps],
            [tcl::mathfunc::max {*}$ns] - [tcl::mathfunc::min {*}$ns])}]
    }
    lmap row $rows {
        set phaseGroup [dict get $row phases]
        dict set row spread [expr {$phaseGroup eq "" ? "" : [dict get $spreads $phaseGroup]}]
    }
}

proc wiring::table {rows} {
    variable pairLimit
    variable spreadLimit
    set lines [list \
        "| Node group | p (fF) | n (fF) | Budget (fF) | Budget | p - n (fF) | Within [format %g $pairLimit] fF | Spread of four phases (fF) | Within [format %g $spreadLimit] fF |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            set largest [expr {max($p, $n)}]
            set difference [expr {$p - $n}]
            set cells [list $name [format %.2f $p] [format %.2f $n] [format %.0f $budget] \
                [Status $largest $budget] [format %.2f $difference] [Status [expr {abs($difference)}] $pairLimit]]
            if {$spread eq ""} {
                lappend cells "" ""
            } else {
                lappend cells [format %.2f $spread] [Status $spread $spreadLimit]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

proc wiring::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: wiring.tcl NETLIST"
    }
    table [rows [read [lindex $argv 0]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $::argv} result]} {
        puts stderr "wiring.tcl: $result"
        exit 1
    }
    puts $result
}
