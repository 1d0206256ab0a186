# phase and gain error of the model against each code, as csv, for the datasheet plot
source [file join [file dirname [file normalize [info script]]] .. tcl trimbench.tcl]

lassign $argv parameters folder out
if {![file isfile $parameters]} {
    puts stderr "datasheet_codes.tcl: no parameter file $parameters"
    exit 1
}
set vvp [trimbench::compile $folder]

set chan [open $out w]
puts $chan "trim,code,phase_error_deg,gain_error_db"
for {set code 0} {$code < 16} {incr code} {
    foreach trim {phase gain} pair [list [list $code 8] [list 8 $code]] {
        set figures [trimbench::model $vvp $parameters $folder {*}$pair]
        puts $chan [format "%s,%d,%.4f,%.4f" $trim $code \
            [dict get $figures phase_error_signed_deg] [dict get $figures gain_error_signed_db]]
    }
}
close $chan
