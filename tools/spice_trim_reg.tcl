yosys -import
package require fileutil

set cell_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set netlist build/trim_reg.v
set stubs build/trim_reg_stubs.v
set output build/trim_reg_cells.sp
set parent cir/ondquad.sp

# pin order of each kit cell, continuation lines joined
set pin_order [dict create]
foreach line [split [regsub -all {\n\+} [fileutil::cat $cell_spice] " "] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string trim $pins]
    }
}
if {[dict size $pin_order] == 0} {
    error "no subcircuits in $cell_spice"
}

# ports of the instance that the macro places
set instance_ports {}
foreach line [split [fileutil::cat $parent] "\n"] {
    if {[regexp -nocase {^\s*xreg\s+(.*\S)\s+trim_reg\s*$} $line -> ports]} {
        set instance_ports $ports
    }
}
if {$instance_ports eq ""} {
    error "no trim_reg instance in $parent"
}

# Each kit cell becomes an empty module with the subcircuit's pin order, so
# write_spice lists its nodes in that order. The supply pins are inputs, which
# lets add -global_input join them to new ports of trim_reg.
set handle [open $stubs w]
dict for {cell pins} $pin_order {
    if {"VDD" ni $pins || "VSS" ni $pins} {
        continue
    }
    set signals [lsearch -all -inline -not -regexp $pins {^VDD$|^VSS$}]
    puts $handle "module $cell ([join $pins {, }]);"
    if {[llength $signals]} {
        puts $handle "  inout [join $signals {, }];"
    }
    puts $handle "  input VDD, VSS;"
    puts $handle "endmodule"
}
close $handle

read_verilog -noblackbox $stubs
read_verilog $netlist
hierarchy -check -top trim_reg

# supplies
add -global_input VDD 1
add -global_input VSS 1
setattr -mod -set blackbox 1 sg13g2_*
setattr -mod -unset top trim_reg

# scalar ports with the macro's node names
splitnets -ports -format _
yosys cd trim_reg
yosys rename VDD vdd
yosys rename VSS vss
foreach {bus node} {ph ph gn gn ph_q pc gn_q gc} {
    foreach bit {0 1 2 3} {
        yosys rename ${bus}_$bit $node$bit
    }
}
yosys cd

write_spice -pos vdd -neg vss $output.tmp

# the subcircuit must take the instance's nodes in the same order
set header ""
foreach line [split [fileutil::cat $output.tmp] "\n"] {
    if {[regexp -nocase {^\.subckt\s+trim_reg\s+(.*\S)\s*$} $line -> ports]} {
        set header $ports
    } elseif {[regexp -nocase {^x\S+\s+(.*\S)\s+(\S+)$} $line -> nodes cell]} {
        if {![dict exists $pin_order $cell]} {
            error "cell $cell is not in $cell_spice"
        }
        if {[llength $nodes] != [llength [dict get $pin_order $cell]]} {
            error "$cell has [llength $nodes] nodes against [llength [dict get $pin_order $cell]] pins: $line"
        }
    }
}
if {$header ne $instance_ports} {
    error "subcircuit ports '$header' differ from the instance in $parent: '$instance_ports'"
}
file rename -force $output.tmp $output
