package require Tcl 8.6
package provide ondquad::reduce 1.0

# Magic extracts each finger of a kit transistor as a device of its own, and
# ngspice takes four times as long over the lo core's fingers as over the same
# devices written with ng. Fingers on the same four nets, model and length are
# written back as one device; every capacitor and resistor stays as extracted.

namespace eval reduce {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable summed {w as ad ps pd}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc reduce::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> number suffix]} {
        error "reduce: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# one transistor line as {name drain gate source bulk model parameters}
proc reduce::transistor {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [string tolower [lindex $words 5]] ni $models} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key text]} {
            error "reduce: cannot read '$word' in: $line"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "reduce: transistor without $key: $line"
        }
    }
    list {*}[lrange $words 0 5] $parameters
}

# fingers of one subcircuit merged; lines are kept in their order, a merged
# device standing where its first finger stood
proc reduce::subcircuit {lines} {
    variable summed
    set order {}
    set groups [dict create]
    foreach line $lines {
        set device [transistor $line]
        if {$device eq ""} {
            lappend order [list line $line]
            continue
        }
        lassign $device name drain gate source bulk model parameters
        set fixed [dict remove $parameters {*}$summed ng]
        set key [list [string tolower $model] $gate $bulk [lsort [list $drain $source]] \
            [lsort -stride 2 -index 0 $fixed]]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
            dict set groups $key [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model fixed $fixed ng 0 \
                w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        }
        set group [dict get $groups $key]
        set reversed [expr {$drain ne [dict get $group drain]}]
        foreach quantity $summed {
            set from $quantity
            if {$reversed} {
                set from [string map {as ad ad as ps pd pd ps} $quantity]
            }
            if {[dict exists $parameters $from]} {
                dict set group $quantity [expr {[dict get $group $quantity] \
                    + [value [dict get $parameters $from]]}]
            }
        }
        set fingers 1
        if {[dict exists $parameters ng]} {
            set fingers [value [dict get $parameters ng]]
        }
        dict set group ng [expr {[dict get $group ng] + int(round($fingers))}]
        dict set groups $key $group
    }
    set result {}
    foreach item $order {
        lassign $item kind content
        if {$kind eq "line"} {
            lappend result $content
            continue
        }
        set group [dict get $groups $content]
        set words [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk] [dict get $group model]]
        foreach quantity {w l ng as ad ps pd} {
            if {$quantity eq "l"} {
                lappend words l=[dict get $group fixed l]
            } elseif {$quantity eq "ng"} {
                lappend words ng=[dict get $group ng]
            } else {
                lappend words $quantity=[format %.6g [dict get $group $quantity]]
            }
        }
        dict for {key text} [dict remove [dict get $group fixed] l] {
            lappend words $key=$text
        }
        lappend result [join $words]
    }
    return $result
}

proc reduce::netlist {text} {
    set result {}
    set body {}
    set inside 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\+} $line]} {
            error "reduce: continuation lines are not read: $line"
        }
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            if {$inside} {
                error "reduce: .subckt inside a subcircuit: $line"
            }
            set inside 1
            incr count
            lappend result $line
            set body {}
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            if {!$inside} {
                error "reduce: .ends outside a subcircuit"
            }
            lappend result {*}[subcircuit $body] $line
            set inside 0
        } elseif {$inside} {
            lappend body $line
        } else {
            lappend result $line
        }
    }
    if {$inside} {
        error "reduce: the last subcircuit has no .ends"
    }
    if {$count == 0} {
        error "reduce: no subcircuit in the netlist"
    }
    join $result \n
}

proc reduce::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: reduce.tcl EXTRACTED.spice OUT.spice"
    }
    lassign $argv input output
    if {![file isfile $input]} {
        error "$input does not exist"
    }
    set chan [open $input]
    set text [read $chan]
    close $chan
    set reduced [reduce::netlist $text]
    set chan [open $output.tmp w]
    puts $chan "* written by tools/reduce.tcl from $input: fingers merged, wiring as extracted"
    puts -nonewline $chan $reduced
    close $chan
    file rename -force $output.tmp $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {reduce::main $::argv} message]} {
        puts stderr "reduce.tcl: $message"
        exit 1
    }
}
