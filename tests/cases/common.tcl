package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl iq.tcl]
source [file join $root tests cases rawgen.tcl]

# generated waveforms stay outside the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ondquad-tests-[pid]]
file mkdir $scratch

proc scratchfile {name} {
    file join $::scratch $name
}

# "ok" when value is within tolerance of expected, else a readable miss
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not $expected +- $tolerance"
}

# ngspice run of a deck template in the scratch folder, returns the raw file
proc ngspiceRaw {template filetype name} {
    set chan [open [file join $::root tests cases $template]]
    set deck [read $chan]
    close $chan
    set raw [scratchfile $name.raw]
    set deck [string map [list @FILETYPE@ $filetype @RAWFILE@ $raw] $deck]
    set deckFile [scratchfile $name.cir]
    set chan [open $deckFile w]
    puts -nonewline $chan $deck
    close $chan
    set here [pwd]
    cd $::scratch
    try {
        exec -ignorestderr ngspice -b $deckFile > [scratchfile $name.log]
    } finally {
        cd $here
    }
    return $raw
}

# an I/Q pair and optional rf differential written as ngspice would
proc writeIq {path format times inphase quadrature {rf {}}} {
    set columns [list $times \
        [lmap x $inphase {expr {0.6 + $x / 2}}] [lmap x $inphase {expr {0.6 - $x / 2}}] \
        [lmap x $quadrature {expr {0.6 + $x / 2}}] [lmap x $quadrature {expr {0.6 - $x / 2}}]]
    set names {time v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)}
    if {[llength $rf]} {
        lappend columns [lmap x $rf {expr {0.3 + $x / 2}}] [lmap x $rf {expr {0.3 - $x / 2}}]
        lappend names v(rf_p) v(rf_n)
    }
    rawgen::write $path $format $names $columns
}
