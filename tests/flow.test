source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root flow figures.tcl]

set cases [file join $root tests cases flow]

proc writeCase {name text} {
    set path [scratchfile $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# corner slack: setup is the worse at slow, hold at fast
test flow-1.1 {worst of setup and hold at each corner} -body {
    set worst [flowfigures::slacks [file join $cases 6_corner_slack.rpt]]
    list [within [dict get $worst slow] 0.4 1e-12] [within [dict get $worst fast] 0.08 1e-12]
} -result {ok ok}

test flow-1.2 {lines in any order, a negative slack keeps its sign} -body {
    set path [writeCase order.rpt "fast hold -0.125\nslow hold 2.0\n\nfast setup 3\nslow setup 1.5\n"]
    set worst [flowfigures::slacks $path]
    list [within [dict get $worst slow] 1.5 1e-12] [within [dict get $worst fast] -0.125 1e-12]
} -result {ok ok}

test flow-1.3 {a corner without its hold line} -body {
    flowfigures::slacks [writeCase nohold.rpt "slow setup 1\nslow hold 1\nfast setup 1\n"]
} -returnCodes error -match glob -result {*no hold slack at the fast corner}

test flow-1.4 {a slack that is not a number} -body {
    flowfigures::slacks [writeCase garbled.rpt "slow setup 1\nslow hold 0.2x\nfast setup 1\nfast hold 1\n"]
} -returnCodes error -match glob -result {*slow hold slack '0.2x' is not a number}

test flow-1.5 {no constrained path} -body {
    flowfigures::slacks [writeCase unconstrained.rpt "slow setup 1e+30\nslow hold 1\nfast setup 1\nfast hold 1\n"]
} -returnCodes error -match glob -result {*slow setup has no constrained path*}

test flow-1.6 {an unparsed line} -body {
    flowfigures::slacks [writeCase extra.rpt "slow setup 1\nslow hold 1\nfast setup 1\nfast hold 1\nworst slack 1\n"]
} -returnCodes error -match glob -result {*unparsed line 'worst slack 1'}

test flow-1.7 {no report} -body {
    flowfigures::slacks [scratchfile absent.rpt]
} -returnCodes error -match glob -result {Cannot read file *absent.rpt*}

test flow-2.1 {router violations after the last iteration} -body {
    flowfigures::routeErrors [file join $cases 5_2_route.json]
} -result 3

test flow-2.2 {metrics without the router count} -body {
    flowfigures::routeErrors [writeCase nokey.json "{\"detailedroute__antenna__violating__nets\": 0}"]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test flow-2.3 {a count that is not a whole number} -body {
    flowfigures::routeErrors [writeCase fraction.json "{\"detailedroute__route__drc_errors\": 2.5}"]
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is '2.5'}

test flow-2.4 {truncated metrics} -body {
    flowfigures::routeErrors [writeCase truncated.json "\{\"detailedroute__route__drc_errors\": "]
} -returnCodes error -match glob -result {*truncated.json: *}

test flow-3.1 {markers by rule, with multiplicity, density apart} -body {
    flowfigures::drcMarkers [file join $cases 6_drc.lyrdb]
} -result {counted 4 density 2}

test flow-3.2 {a clean layout} -body {
    flowfigures::drcMarkers [writeCase clean.lyrdb "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n </items>\n</report-database>\n"]
} -result {counted 0 density 0}

test flow-3.3 {a report that is no marker database} -body {
    flowfigures::drcMarkers [writeCase unsupported.lyrdb "DRC not supported on this platform\n"]
} -returnCodes error -match glob -result {*not a KLayout marker database}

test flow-3.4 {a marker without its rule} -body {
    flowfigures::drcMarkers [writeCase norule.lyrdb "<report-database>\n <items>\n  <item>\n   <cell>trim_reg</cell>\n  </item>\n </items>\n</report-database>\n"]
} -returnCodes error -match glob -result {*marker without a rule}

# a flow folder laid out as the flow leaves it
proc flowTree {name {skip {}}} {
    set logs [scratchfile $name/logs]
    set reports [scratchfile $name/reports]
    file mkdir $logs $reports
    foreach {file folder} [list 6_corner_slack.rpt $reports 5_2_route.json $logs 6_drc.lyrdb $reports] {
        if {$file ne $skip} {
            file copy -force [file join $::cases $file] $folder
        }
    }
    list $logs $reports
}

proc runFigures {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root flow figures.tcl] {*}$args \
        2> [scratchfile figures.err]} output]
    set chan [open [scratchfile figures.err]]
    set message [read -nonewline $chan]
    close $chan
    list $status $output $message
}

test flow-4.1 {command line} -body {
    runFigures {*}[flowTree whole]
} -result [list 0 "slack_slow_ns = 0.4000\nslack_fast_ns = 0.0800\nviolations = 7" "density markers left out: 2"]

test flow-4.2 {command line without the DRC report prints no figure} -body {
    lassign [runFigures {*}[flowTree nodrc 6_drc.lyrdb]] status output message
    list $status [string match {*slack*} $output] [string match {figures.tcl: Cannot read file *6_drc.lyrdb*} $message]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
