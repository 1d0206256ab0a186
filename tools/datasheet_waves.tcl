# baseband waveforms of a mixdown run as csv, for the datasheet plot
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ondquad::rawfile

lassign $argv path t0 t1 out
set raw [rawfile::read $path -vars {bb_ip bb_in bb_qp bb_qn}]
set time [rawfile::vector $raw time]
set ip [rawfile::vector $raw bb_ip]
set in [rawfile::vector $raw bb_in]
set qp [rawfile::vector $raw bb_qp]
set qn [rawfile::vector $raw bb_qn]

set chan [open $out w]
puts $chan "time_ns,i_mv,q_mv"
foreach t $time a $ip b $in c $qp d $qn {
    if {$t >= $t0 && $t <= $t1} {
        puts $chan [format "%.4f,%.5f,%.5f" [expr {$t * 1e9}] [expr {($a - $b) * 1e3}] [expr {($c - $d) * 1e3}]]
    }
}
close $chan
