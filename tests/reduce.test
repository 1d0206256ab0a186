package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools reduce.tcl]

proc caseText {name} {
    set chan [open [file join $::root tests cases $name]]
    set text [read $chan]
    close $chan
    return $text
}

# devices of a reduced netlist as name -> {nets parameters}
proc devices {text} {
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]]} {
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set parameters $key $value
            }
            dict set result [lindex $words 0] [list [lrange $words 1 5] $parameters]
        }
    }
    return $result
}

proc near {text expected} {
    expr {abs([reduce::value $text] - $expected) <= 1e-6 * abs($expected)}
}

set reduced [reduce::netlist [caseText reduce_fingers.spice]]
set found [devices $reduced]

test reduce-1.1 {three fingers on one gate become one device of their summed width} -body {
    lassign [dict get $found X0] nets parameters
    list $nets [near [dict get $parameters w] 4.23e-6] [dict get $parameters ng] \
        [dict get $parameters l] [dict get $parameters pre_layout]
} -result {{sa ap on vss sg13_lv_nmos} 1 3 0.35u 0}

test reduce-1.2 {a finger drawn the other way round gives its drain area to the source side} -body {
    lassign [dict get $found X0] nets parameters
    list [near [dict get $parameters ad] 0.7e-12] [near [dict get $parameters as] 0.9e-12] \
        [near [dict get $parameters pd] 4.2e-6] [near [dict get $parameters ps] 5.4e-6]
} -result {1 1 1 1}

test reduce-1.3 {another gate, another length and a given ng stay apart or count their fingers} -body {
    list [lsort [dict keys $found]] [dict get [lindex [dict get $found X3] 1] ng] \
        [near [dict get [lindex [dict get $found X3] 1] w] 4.23e-6] \
        [dict get [lindex [dict get $found X4] 1] ng]
} -result {{X0 X3 X4 X5 X8} 3 1 1}

test reduce-1.4 {shorted dummies merge with their areas kept} -body {
    lassign [dict get $found X5] nets parameters
    list [dict get $parameters ng] [near [dict get $parameters as] 5.3e-12] \
        [near [dict get $parameters ps] 44.3e-6]
} -result {2 1 1}

test reduce-1.5 {resistors and capacitors pass unchanged, in order} -body {
    lsearch -all -inline -regexp [split $reduced \n] {^(X8|C[0-9])}
} -result {{X8 vss op vss vss rppd l=9.5u w=0.5u} {C0 op on 4.6e-16} {C1 ap vss 1.2e-15}}

test reduce-2.1 {values with suffixes} -body {
    lmap {text expected} {1.41u 1.41e-6 2meg 2e6 5 5 0.38p 0.38e-12 3.2e-6 3.2e-6 10fF 10e-15 1m 1e-3} {
        near $text $expected
    }
} -result {1 1 1 1 1 1 1}

test reduce-3.1 {a transistor without its width fails} -body {
    reduce::netlist ".subckt a x y\nX0 x y x 0 sg13_lv_nmos l=0.13u\n.ends"
} -returnCodes error -match glob -result {*without w*}

test reduce-3.2 {a garbled width fails} -body {
    reduce::netlist ".subckt a x y\nX0 x y x 0 sg13_lv_nmos w=abc l=0.13u\n.ends"
} -returnCodes error -match glob -result {*'abc' is not a number*}

test reduce-3.3 {a subcircuit without its end fails} -body {
    reduce::netlist ".subckt a x y\nX0 x y x 0 sg13_lv_nmos w=1u l=0.13u\n"
} -returnCodes error -match glob -result {*no .ends*}

test reduce-3.4 {a netlist with no subcircuit fails} -body {
    reduce::netlist "* empty\n"
} -returnCodes error -match glob -result {*no subcircuit*}

test reduce-3.5 {a missing input file fails and writes nothing} -body {
    set output [file join [temporaryDirectory] reduce_out.spice]
    file delete -force $output
    list [catch {reduce::main [list [file join $root tests cases absent.spice] $output]} message] \
        [string match {*does not exist} $message] [file exists $output]
} -result {1 1 0}

cleanupTests
