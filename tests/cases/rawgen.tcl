package require Tcl 8.6

namespace eval rawgen {
    variable pi [expr {acos(-1)}]
}

# time points from 0 to stop with a step that wanders between 0.4 and 1.6 of nominal,
# as ngspice steps do
proc rawgen::times {stop step} {
    set result {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend result $t
        set t [expr {$t + $step * (1 + 0.6 * sin(0.7 * $k) * cos(0.13 * $k))}]
        incr k
    }
    lappend result $stop
}

# offset + amplitude cos(2 pi f t + phase), phase in degrees or a command prefix
# that maps t to degrees
proc rawgen::tone {times amplitude frequency phase {offset 0.0}} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    lmap t $times {
        if {[string is double -strict $phase]} {
            set degrees $phase
        } else {
            set degrees [{*}$phase $t]
        }
        expr {$offset + $amplitude * cos($omega * $t + $degrees * $pi / 180)}
    }
}

# a real plot in ngspice layout; names and columns in the same order, time first
proc rawgen::write {path format names columns {plot "Transient Analysis"} {mode w}} {
    set npoints [llength [lindex $columns 0]]
    set chan [open $path ${mode}b]
    puts $chan "Title: synthetic waveforms"
    puts $chan "Date: Thu Jan  1 00:00:00  1970"
    puts $chan "Plotname: $plot"
    puts $chan "Flags: real"
    puts $chan "No. Variables: [llength $names]"
    puts $chan "No. Points: $npoints"
    puts $chan "Variables:"
    set index 0
    foreach name $names {
        set type [expr {$index == 0 ? "time" : [string match -nocase i(*) $name] ? "current" : "voltage"}]
        puts $chan "\t$index\t$name\t$type"
        incr index
    }

    if {$format eq "binary"} {
        puts $chan "Binary:"
        for {set point 0} {$point < $npoints} {incr point} {
            set row [lmap column $columns {lindex $column $point}]
            puts -nonewline $chan [binary format q* $row]
        }
    } else {
        puts $chan "Values:"
        for {set point 0} {$point < $npoints} {incr point} {
            set separator " $point"
            foreach column $columns {
                puts $chan "$separator\t[format %.15e [lindex $column $point]]"
                set separator ""
            }
            puts $chan ""
        }
    }
    close $chan
    return $path
}

# a copy of a file with its last count bytes cut off
proc rawgen::truncate {source target count} {
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    set chan [open $target wb]
    puts -nonewline $chan [string range $data 0 end-$count]
    close $chan
    return $target
}

# a copy of a file with the first match of a pattern replaced
proc rawgen::garble {source target pattern replacement} {
    set chan [open $source rb]
    set data [read $chan]
    close $chan
    if {![regsub -- $pattern $data $replacement data]} {
        error "rawgen::garble: '$pattern' not found in $source"
    }
    set chan [open $target wb]
    puts -nonewline $chan $data
    close $chan
    return $target
}
