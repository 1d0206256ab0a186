source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl wiring.tcl]

set netlist [file join $root tests cases wiring.spice]

proc readText {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# the case netlist with one line replaced
proc garbled {name from to} {
    set path [scratchfile $name]
    set chan [open $path w]
    puts -nonewline $chan [string map [list $from $to] [readText $::netlist]]
    close $chan
    return $path
}

# every listed net with one capacitor to vss, 8 fF unless given
proc fullNetlist {name values} {
    set lines [list "* generated" ".subckt lo_core vdd vss"]
    set index 0
    foreach group [wiring::groups] {
        foreach net [lrange $group 1 2] {
            set value [expr {[dict exists $values $net] ? [dict get $values $net] : 8.0}]
            lappend lines "Cw$index $net vss ${value}f"
            incr index
        }
    }
    lappend lines ".ends lo_core"
    set path [scratchfile $name]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}

proc row {table name} {
    foreach line [split $table \n] {
        if {[string match "| $name |*" $line]} {
            return $line
        }
    }
    return "no row $name"
}

test wiring-1.1 {sums with coupling, pieces and unit suffixes} -body {
    set totals [wiring::read $netlist]
    lmap net {kcp kcn ksp ksn xl0_g1p xl0_g1n l0p ocp l0n} {
        within [dict get $totals $net] [dict get {kcp 12.5 kcn 6.5 ksp 2.25 ksn 1.25 xl0_g1p 4.25
            xl0_g1n 4.25 l0p 2.0 ocp 2.0 l0n 6.0} $net] 1e-9
    }
} -result {ok ok ok ok ok ok ok ok ok}

test wiring-1.2 {devices and the designed mim capacitor add nothing} -body {
    set totals [wiring::read $netlist]
    list [dict exists $totals vcm] [dict exists $totals xl0_g1p__1] [within [dict get $totals vss] 30.5 1e-9]
} -result {0 0 ok}

test wiring-1.3 {values} -body {
    lmap text {10f 2.5e-15 0.004p 1.5fF 500a 6F 1meg 3} {format %.6g [wiring::value $text]}
} -result {1e-14 2.5e-15 4e-15 1.5e-15 5e-16 6e-15 1e+06 3}

test wiring-2.1 {garbled value} -body {
    wiring::read [garbled value.spice "ksn 0.75f" "ksn 0.75x"]
} -returnCodes error -match glob -result {*value.spice:12: unreadable value '0.75x'}

test wiring-2.2 {capacitor with a node missing} -body {
    wiring::read [garbled short.spice "Cw4 ksp ksn 0.75f" "Cw4 ksp 0.75f"]
} -returnCodes error -match glob -result {*short.spice:12: unparsed capacitor 'cw4 ksp 0.75f'}

test wiring-2.3 {a line of no known kind} -body {
    wiring::read [garbled stray.spice "Cw5 ksn vss 500a" "Cw5 ksn vss 500a\n#wrapped 12.5f"]
} -returnCodes error -match glob -result {*stray.spice:14: unparsed line '#wrapped 12.5f'}

test wiring-2.4 {negative capacitance} -body {
    wiring::read [garbled negative.spice "kcn vss 0.004p" "kcn vss -0.004p"]
} -returnCodes error -match glob -result {*negative.spice:10: negative capacitance '-0.004p'}

test wiring-2.5 {missing file} -body {
    wiring::read [scratchfile none.spice]
} -returnCodes error -match glob -result {no netlist */none.spice}

test wiring-2.6 {a listed net with no capacitor} -body {
    wiring::rows [wiring::read $netlist] {{kc kcp kcn 15.0 ""} {os osp osn 10.0 ""}}
} -returnCodes error -result {no capacitor on 2 listed nets: osp, osn}

test wiring-3.1 {budget, p - n in both signs and the spread of each polarity} -body {
    set path [fullNetlist full.spice {
        kcp 14.9 kcn 15.2
        p0p 8.0 p0n 9.2 p45p 9.2 p45n 8.0
        xl90_g1p 8.4
        xl135_d1n 8.6
        l0p 9.4 l45p 9.4 l90p 9.4 l135p 9.4 l0n 8.6 l45n 8.6 l90n 8.6 l135n 8.6
    }]
    set table [wiring::table [wiring::rows [wiring::read $path]]]
    join [lmap name {kc ks p0 p45 xl0_g1 xl90_g1 xl0_d1 l135} {row $table $name}] \n
} -result {| kc | 14.90 | 15.20 | 15 | unmet | -0.30 | met |  |  |
| ks | 8.00 | 8.00 | 15 | met | 0.00 | met |  |  |
| p0 | 8.00 | 9.20 | 10 | met | -1.20 | unmet | 1.20 | unmet |
| p45 | 9.20 | 8.00 | 10 | met | 1.20 | unmet | 1.20 | unmet |
| xl0_g1 | 8.00 | 8.00 | 10 | met | 0.00 | met | 0.40 | met |
| xl90_g1 | 8.40 | 8.00 | 10 | met | 0.40 | met | 0.40 | met |
| xl0_d1 | 8.00 | 8.00 | 10 | met | 0.00 | met | 0.60 | unmet |
| l135 | 9.40 | 8.60 | 10 | met | 0.80 | met | 0.00 | met |}

test wiring-3.2 {a row for every node group} -body {
    set table [wiring::table [wiring::rows [wiring::read [scratchfile full.spice]]]]
    list [llength [split $table \n]] [lindex [split $table \n] 0]
} -result {42 {| Node group | p (fF) | n (fF) | Budget (fF) | Budget | p - n (fF) | Within 1 fF | Spread of four phases (fF) | Within 0.5 fF |}}

set script [file join $root tcl wiring.tcl]

test wiring-4.1 {command line prints the table and passes with unmet rows} -body {
    list [catch {exec [info nameofexecutable] $script [scratchfile full.spice]} output] \
        [string match "| Node group |*| kc | 14.90 | 15.20 | 15 | unmet |*" $output]
} -result {0 1}

test wiring-4.2 {command line fails on missing nets} -body {
    list [catch {exec [info nameofexecutable] $script $netlist} output] \
        [string match "wiring.tcl: no capacitor on 71 listed nets: ocn, osp, osn, p0p,*" $output]
} -result {1 1}

test wiring-4.3 {command line fails on a missing file} -body {
    catch {exec [info nameofexecutable] $script [scratchfile none.spice]} output
    set output
} -match glob -result {wiring.tcl: no netlist */none.spice}

file delete -force $scratch
cleanupTests
