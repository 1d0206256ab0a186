package require Tcl 8.6
package require json
package require fileutil

namespace eval flowfigures {
    variable corners {slow fast}

    # The kit deck's global density and coverage rules are judged on the
    # filled chip, and a bare block of this size breaks every one of them.
    # Their markers are counted apart and left out of the violations.
    variable densityRules {
        AFil.g/g1 AFil.g2/g3 GFil.g LBE.i TM1.c/d TM2.c/d
        M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
        M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
    }
}

# worst of setup and hold at each corner, from lines "CORNER setup|hold SLACK"
proc flowfigures::slacks {path} {
    variable corners
    set found [dict create]
    foreach line [split [fileutil::cat $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(setup|hold)\s+(\S+)\s*$} $line -> corner check value]} {
            error "$path: unparsed line '$line'"
        }
        if {![string is double -strict $value]} {
            error "$path: $corner $check slack '$value' is not a number"
        }
        # OpenSTA reports a huge slack where no path is constrained
        if {abs($value) >= 1e6} {
            error "$path: $corner $check has no constrained path (slack $value)"
        }
        dict set found $corner $check $value
    }
    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $found $corner $check]} {
                error "$path: no $check slack at the $corner corner"
            }
        }
        dict set worst $corner [expr {min([dict get $found $corner setup], [dict get $found $corner hold])}]
    }
    return $worst
}

# violations left by the detailed router, from its stage metrics
proc flowfigures::routeErrors {path} {
    if {[catch {json::json2dict [fileutil::cat $path]} metrics]} {
        error "$path: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "$path: $key is '$count'"
    }
    return $count
}

# markers of the KLayout deck, as {counted N density N}
proc flowfigures::drcMarkers {path} {
    variable densityRules
    set text [fileutil::cat $path]
    if {![regexp {<report-database>.*<items(/>|>.*</items>)} $text]} {
        error "$path: not a KLayout marker database"
    }
    set counted 0
    set density 0
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "$path: marker without a rule"
        }
        set weight 1
        regexp {<multiplicity>(\d+)</multiplicity>} $item -> weight
        if {$rule in $densityRules} {
            incr density $weight
        } else {
            incr counted $weight
        }
    }
    return [dict create counted $counted density $density]
}

proc flowfigures::lines {logDir reportDir} {
    set worst [slacks [file join $reportDir 6_corner_slack.rpt]]
    set routed [routeErrors [file join $logDir 5_2_route.json]]
    set markers [drcMarkers [file join $reportDir 6_drc.lyrdb]]
    set lines {}
    foreach corner {slow fast} {
        lappend lines [format "slack_%s_ns = %.4f" $corner [dict get $worst $corner]]
    }
    lappend lines "violations = [expr {$routed + [dict get $markers counted]}]"
    return [list [join $lines "\n"] [dict get $markers density]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: figures.tcl LOG_DIR REPORTS_DIR"
        exit 2
    }
    if {[catch {flowfigures::lines {*}$::argv} result]} {
        puts stderr "figures.tcl: $result"
        exit 1
    }
    lassign $result lines density
    puts stderr "density markers left out: $density"
    puts $lines
}
