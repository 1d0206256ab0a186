package require Tcl 8.6
package provide ondquad::rawfile 1.0

namespace eval rawfile {}

proc rawfile::Fail {path message} {
    return -code error -errorcode RAWFILE "raw file $path: $message"
}

# usage: rawfile::read path ?-plot pattern? ?-vars names?
# returns a dict with keys file, title, plot, names and values, where
# values holds one list of numbers per name
proc rawfile::read {path args} {
    set pattern ""
    set wanted {}
    foreach {option value} $args {
        switch -- $option {
            -plot {set pattern $value}
            -vars {set wanted $value}
            default {error "rawfile::read: unknown option $option"}
        }
    }
    if {![file isfile $path]} {
        Fail $path "no such file"
    }
    set chan [open $path rb]
    try {
        set plots [Scan $chan $path]
        if {$pattern eq ""} {
            set header [lindex $plots end]
        } else {
            set header ""
            foreach candidate $plots {
                if {[string match -nocase $pattern [dict get $candidate plot]]} {
                    set header $candidate
                }
            }
            if {$header eq ""} {
                set names [lmap candidate $plots {dict get $candidate plot}]
                Fail $path "no plot matches '$pattern' (plots: [join $names {, }])"
            }
        }
        if {[dict get $header complex]} {
            Fail $path "plot '[dict get $header plot]' holds complex data, only real data are read"
        }

        # columns to keep
        set names [dict get $header names]
        set columns {}
        if {[llength $wanted] == 0} {
            for {set index 0} {$index < [llength $names]} {incr index} {
                lappend columns $index
            }
        } else {
            lappend columns 0
            foreach name $wanted {
                set index [Find $names $name]
                if {$index < 0} {
                    Fail $path "no variable '$name' in plot '[dict get $header plot]'"
                }
                if {$index ni $columns} {
                    lappend columns $index
                }
            }
        }

        if {[dict get $header format] eq "binary"} {
            set values [DecodeBinary $chan $path $header $columns]
        } else {
            set values [DecodeAscii $path $header $columns]
        }
    } finally {
        close $chan
    }

    # time must rise
    if {[string equal -nocase [lindex $names 0] time]} {
        set previous -Inf
        set point 0
        foreach t [lindex $values 0] {
            if {!($t >= $previous) || $t == Inf} {
                Fail $path "time value '$t' at point $point is not finite or not rising"
            }
            set previous $t
            incr point
        }
    }

    dict create file $path title [dict get $header title] \
        plot [dict get $header plot] \
        names [lmap index $columns {lindex $names $index}] values $values
}

# walk every plot header and note where its data start
proc rawfile::Scan {chan path} {
    set size [file size $path]
    set plots {}
    while {1} {
        set header [dict create title "" plot "" flags "" names {} \
            nvars "" npoints "" complex 0]
        set format ""
        set seen 0
        while {[gets $chan line] >= 0} {
            set line [string trimright $line]
            if {$line eq "" && !$seen} {
                continue
            }
            set seen 1
            if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
                Fail $path "garbled header line '$line'"
            }
            switch -- [string tolower $key] {
                title {dict set header title $value}
                plotname {dict set header plot $value}
                flags {dict set header flags $value}
                "no. variables" {dict set header nvars $value}
                "no. points" {dict set header npoints $value}
                variables {
                    set nvars [dict get $header nvars]
                    if {![string is integer -strict $nvars] || $nvars < 1} {
                        Fail $path "garbled header, bad variable count '$nvars'"
                    }
                    for {set index 0} {$index < $nvars} {incr index} {
                        if {[gets $chan line] < 0} {
                            Fail $path "header ends inside the variable list"
                        }
                        set fields [split [string trim $line] \t]
                        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
                            Fail $path "garbled variable line '[string trim $line]'"
                        }
                        dict lappend header names [lindex $fields 1]
                    }
                }
                binary {set format binary; break}
                values {set format ascii; break}
            }
        }
        if {!$seen} {
            break
        }
        if {$format eq ""} {
            Fail $path "header of plot [expr {[llength $plots] + 1}] has no Binary: or Values: line"
        }
        foreach key {plot flags} {
            if {[dict get $header $key] eq ""} {
                Fail $path "garbled header, no $key"
            }
        }
        set npoints [dict get $header npoints]
        if {![string is integer -strict $npoints] || $npoints < 1} {
            Fail $path "garbled header, bad point count '$npoints'"
        }
        if {[llength [dict get $header names]] == 0} {
            Fail $path "garbled header, no variable list"
        }
        set complex [expr {[string match -nocase *complex* [dict get $header flags]]}]
        dict set header complex $complex
        dict set header format $format
        dict set header offset [tell $chan]
        lappend plots $header

        # skip the data block
        if {$format eq "binary"} {
            set length [expr {$npoints * [dict get $header nvars] * ($complex ? 16 : 8)}]
            set next [expr {[tell $chan] + $length}]
            if {$next >= $size} {
                break
            }
            seek $chan $next
        } else {
            set offset [tell $chan]
            set text [::read $chan]
            set index [string first "\nTitle:" $text]
            if {$index < 0} {
                dict set header text $text
                lset plots end $header
                break
            }
            dict set header text [string range $text 0 $index]
            lset plots end $header
            seek $chan [expr {$offset + $index + 1}]
        }
    }
    if {[llength $plots] == 0} {
        Fail $path "empty file, no plot header"
    }
    return $plots
}

proc rawfile::DecodeBinary {chan path header columns} {
    set nvars [dict get $header nvars]
    set npoints [dict get $header npoints]
    set width [expr {8 * $nvars}]
    set rows [expr {max(1, 131072 / $nvars)}]
    set lists [lrepeat [llength $columns] {}]
    seek $chan [dict get $header offset]
    set done 0

    # read whole rows in chunks and deal them out to the columns
    while {$done < $npoints} {
        set count [expr {min($rows, $npoints - $done)}]
        set bytes [::read $chan [expr {$count * $width}]]
        set got [expr {[string length $bytes] / $width}]
        binary scan $bytes q[expr {$got * $nvars}] flat
        set slot 0
        foreach column $columns {
            set list [lindex $lists $slot]
            lset lists $slot {}
            set stop [llength $flat]
            for {set index $column} {$index < $stop} {incr index $nvars} {
                lappend list [lindex $flat $index]
            }
            lset lists $slot $list
            incr slot
        }
        incr done $got
        if {$got < $count} {
            Fail $path "binary block of plot '[dict get $header plot]' cut short, $done of $npoints points"
        }
    }
    return $lists
}

proc rawfile::DecodeAscii {path header columns} {
    set nvars [dict get $header nvars]
    set npoints [dict get $header npoints]
    set names [dict get $header names]
    set text [dict get $header text]

    # whitespace separated numbers form a valid list, anything else is garbled
    if {[catch {llength $text} count]} {
        Fail $path "garbled value block in plot '[dict get $header plot]'"
    }
    set expected [expr {$npoints * ($nvars + 1)}]
    if {$count < $expected} {
        set whole [expr {$count / ($nvars + 1)}]
        Fail $path "value block of plot '[dict get $header plot]' cut short, $whole of $npoints points"
    }
    if {$count > $expected} {
        Fail $path "value block of plot '[dict get $header plot]' holds more values than $npoints points"
    }

    set width [expr {$nvars + 1}]
    for {set point 0} {$point < $npoints} {incr point} {
        set index [lindex $text [expr {$point * $width}]]
        if {$index ne $point} {
            Fail $path "garbled point index '$index', expected $point"
        }
    }

    # summing a column is a quick check that every entry is a number
    set lists {}
    foreach column $columns {
        set list {}
        set stop [expr {$npoints * $width}]
        for {set index [expr {$column + 1}]} {$index < $stop} {incr index $width} {
            lappend list [lindex $text $index]
        }
        if {[catch {::tcl::mathop::+ {*}$list}]} {
            set point 0
            foreach value $list {
                if {![string is double -strict $value]} {
                    Fail $path "garbled value '$value' at point $point of [lindex $names $column]"
                }
                incr point
            }
            Fail $path "value of [lindex $names $column] not finite"
        }
        lappend lists $list
    }
    return $lists
}

# index of a variable, -1 if absent; v(x) matches x and i(v1) matches v1#branch
proc rawfile::Key {name} {
    set name [string tolower [string trim $name]]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    if {[regexp {^i\((.*)\)$} $name -> inner]} {
        return $inner#branch
    }
    return $name
}

proc rawfile::Find {names name} {
    set key [Key $name]
    set index 0
    foreach candidate $names {
        if {[Key $candidate] eq $key} {
            return $index
        }
        incr index
    }
    return -1
}

# values of one variable by name
proc rawfile::vector {raw name} {
    set index [Find [dict get $raw names] $name]
    if {$index < 0} {
        Fail [dict get $raw file] "no variable '$name' in plot '[dict get $raw plot]'"
    }
    lindex [dict get $raw values] $index
}

proc rawfile::names {raw} {
    dict get $raw names
}
