#!/usr/bin/env tclsh
# usage: cells_to_spice.tcl netlist.v stdcell.spice out.sp

if {[llength $argv] != 3} {
    puts stderr "usage: cells_to_spice.tcl netlist.v stdcell.spice out.sp"
    exit 2
}
lassign $argv netlist_file cell_file out_file

# output buses take the short names used by the analog decks
set rename {ph_q pc gn_q gc}

proc fail {message} {
    puts stderr "cells_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# node name for one verilog net bit
proc node {net} {
    global rename
    set net [string trim $net]
    if {[regexp {^\\?([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $net -> base bit]} {
        if {[dict exists $rename $base]} {
            set base [dict get $rename $base]
        }
    } elseif {[regexp {^\\?([A-Za-z_][A-Za-z0-9_$]*)$} $net -> base]} {
        set bit ""
    } else {
        fail "unsupported net expression '$net'"
    }
    # yosys names internal nets _NN_
    if {[string index $base 0] eq "_"} {
        set base n$base
    }
    return $base$bit
}

# cell pin order from the kit netlist
set pin_order [dict create]
foreach line [split [read_text $cell_file] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string toupper [string trim $pins]]
    }
}
if {[dict size $pin_order] == 0} {
    fail "no subcircuits found in $cell_file"
}

# gate netlist, one statement at a time
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

set module ""
set ports {}
set widths [dict create]
set directions [dict create]
set instances {}
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
        if {$statement eq ""} {
            continue
        }
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name list]} {
        if {$module ne ""} {
            fail "more than one module in $netlist_file"
        }
        set module $name
        foreach port [split $list ","] {
            lappend ports [string trim $port]
        }
    } elseif {[regexp {^(input|output|inout)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\S+)$} $statement -> direction msb lsb name]} {
        if {$direction eq "inout"} {
            fail "inout port $name is not supported"
        }
        if {$msb eq ""} {
            dict set widths $name {}
        } else {
            dict set widths $name [list $msb $lsb]
        }
        dict set directions $name $direction
    } elseif {[regexp {^wire\s} $statement]} {
        continue
    } elseif {[regexp {^assign\s} $statement]} {
        fail "continuous assignment left in the netlist: $statement"
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name body]} {
        set connections [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
            dict set connections [string toupper $pin] [string trim $net]
        }
        lappend instances [list $cell $name $connections]
    } else {
        fail "unparsed statement: $statement"
    }
}
if {$module eq ""} {
    fail "no module found in $netlist_file"
}

# subcircuit ports: inputs, then outputs, lsb first
set header {}
foreach direction {input output} {
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
        if {[dict get $directions $port] ne $direction} {
            continue
        }
        set range [dict get $widths $port]
        if {$range eq ""} {
            lappend header [node $port]
        } else {
            lassign $range msb lsb
            set step [expr {$msb >= $lsb ? 1 : -1}]
            for {set bit $lsb} {$bit != $msb + $step} {incr bit $step} {
                lappend header [node "$port\[$bit\]"]
            }
        }
    }
}
lappend header vdd vss

set lines [list "* $module, gate netlist on the sg13g2 standard cells" ""]
lappend lines ".subckt $module [join $header]"
set open_count 0
foreach instance $instances {
    lassign $instance cell name connections
    if {![dict exists $pin_order $cell]} {
        fail "cell $cell is not in $cell_file"
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        if {$pin eq "VDD"} {
            lappend nodes vdd
        } elseif {$pin eq "VSS"} {
            lappend nodes vss
        } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
            lappend nodes [node [dict get $connections $pin]]
            dict unset connections $pin
        } else {
            # unconnected outputs get their own node
            lappend nodes open[incr open_count]
            dict unset connections $pin
        }
    }
    if {[dict size $connections] > 0} {
        fail "$cell $name has pins [dict keys $connections] that the kit cell lacks"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ label
    lappend lines "x$label [join $nodes] $cell"
}
lappend lines ".ends $module" ""

set handle [open $out_file w]
puts -nonewline $handle [join $lines "\n"]
close $handle
