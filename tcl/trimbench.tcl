package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] phasors.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
package require fileutil
package provide ondquad::trimbench 1.0

namespace eval trimbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fLo 600e6

    # the tester trims at 1.20 V and 27 C
    variable testVdd 1.20
    variable testTemp 27

    # code pairs and windows of benches/characterise.sp
    variable characterisation {
        fIf 40e6
        states {{4 1} {4 9} {4 4} {12 14} {12 6}}
        starts {20.4e-9 33.3e-9 46.2e-9 64.1e-9 77e-9}
        window 10e-9
    }

    # code pairs of the model check, none of them characterised
    variable checkPairs {{3 12} {12 3} {5 5} {14 14} {0 15} {15 0}}

    # production tone on the model, and the transistor check of benches/confirm.sp
    variable tone {fIf 5e6 t0 0 t1 200e-9}
    variable confirm {fIf 40e6 t0 25e-9 t1 50e-9}

    # transistor runs settle for 25 ns after the codes load
    variable settle 25e-9

    # A sample's shift is the difference of two runs on the schematic core, so
    # both run at reltol 1e-3, which halves their time; at slow the shift of
    # one sample read 0.08 degree less at code 8 than at 1e-4.
    variable deltaOptions [list {^(\.options .*)reltol=\S+} {\1reltol=1e-3}]

    # drawn cells whose samples run on the schematic (--schematic-deltas), and
    # the polls of 5 s that a run waits for a shared nominal characterisation
    variable drawn {}
    variable polls 720
}

proc trimbench::Env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trimbench: $name is not set (run as a signoff command bench)"
    }
    return $::env($name)
}

# the corner's header with its supply and temperature replaced, process and seed kept
proc trimbench::header {text vdd temp} {
    set lines {}
    set found {temp 0 vdd 0}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            dict incr found temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            dict incr found vdd
        }
        lappend lines $line
    }
    dict for {name count} $found {
        if {$count != 1} {
            error "trimbench: the header sets $name $count times, expected once"
        }
    }
    join $lines \n
}

# subcircuit names that a netlist and the files it includes define
proc trimbench::subcircuits {path} {
    if {![file isfile $path]} {
        error "trimbench: netlist $path does not exist"
    }
    set names {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            if {[file isfile $included]} {
                lappend names {*}[subcircuits $included]
            }
        }
    }
    return $names
}

# a deck with every .include $ROOT/... written in place and $ROOT resolved;
# a file whose subcircuits the netlist already defines is left out, so a
# drawn cell's extracted netlist is the one simulated
proc trimbench::expand {path {given {}}} {
    variable root
    set lines {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            set included [file join $root $relative]
            if {![file isfile $included]} {
                error "trimbench: $path includes $included, which does not exist"
            }
            set defines [subcircuits $included]
            set missing [lmap name $defines {
                if {$name in $given} continue
                set name
            }]
            if {[llength $defines] > 0 && [llength $missing] == 0} {
                lappend lines "* $relative left out: the netlist defines [join $defines {, }]"
            } else {
                lappend lines "* from $relative" [expand $included $given]
            }
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    join $lines \n
}

# title line of the template, then header, cells and the rest of the template
proc trimbench::deck {template headerText netlist {replace {}}} {
    set body [expand $template [subcircuits $netlist]]
    foreach {pattern line} $replace {
        set count [regsub -line -- $pattern $body $line body]
        if {$count != 1} {
            error "trimbench: $template has $count lines matching '$pattern', expected one"
        }
    }
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    return "$title\n$headerText\n.include \"$netlist\"\n$rest\n"
}

# one ngspice run in its own folder; a failed run raises
proc trimbench::ngspice {folder deckText raw} {
    file mkdir $folder
    set init [fileutil::cat [file join [Env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]]
    fileutil::writeFile [file join $folder .spiceinit] "set num_threads=1\n$init"
    fileutil::writeFile [file join $folder run.sp] $deckText
    file delete -force [file join $folder $raw]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    set log [fileutil::cat [file join $folder run.log]]
    if {$status} {
        error "trimbench: ngspice failed in $folder: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\b} $line]} {
            error "trimbench: ngspice in $folder: [string trim $line]"
        }
    }
    if {![file isfile [file join $folder $raw]]} {
        error "trimbench: ngspice wrote no $raw in $folder"
    }
    file join $folder $raw
}

# characterise the macro at one supply and temperature, write the model's parameters
proc trimbench::characterise {folder vdd temp {netlist ""} {cornerHeader ""} {replace {}}} {
    variable root
    variable fLo
    variable characterisation
    if {$netlist eq ""} {
        set netlist [Env SIGNOFF_NETLIST]
    }
    if {$cornerHeader eq ""} {
        set cornerHeader [fileutil::cat [Env SIGNOFF_HEADER]]
    }
    set headerText [header $cornerHeader $vdd $temp]
    set deckText [deck [file join $root benches characterise.sp] $headerText $netlist $replace]
    set path [ngspice $folder $deckText characterise.raw]
    set raw [rawfile::read $path]
    set measured [phasors::parameters $raw $fLo [dict get $characterisation fIf] \
        [dict get $characterisation states] [dict get $characterisation starts] \
        [dict get $characterisation window]]
    set file [file join $folder parameters.txt]
    phasors::write $file [phasors::law $measured]
    return $file
}

# the corner's header without mismatch, and whether it had any
proc trimbench::nominal {text} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            incr changed [regsub -all {_mismatch\M} $line {} line]
        }
        lappend lines $line
    }
    list [join $lines \n] [expr {$changed > 0}]
}

# the netlist with the drawn cells' extractions replaced by their schematics
proc trimbench::schematic {folder netlist cells} {
    variable root
    set lines {}
    set dropped {}
    set skip 0
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] \
                && [string tolower $name] in $cells} {
            set skip 1
            lappend dropped [string tolower $name]
        }
        if {!$skip} {
            lappend lines $line
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set skip 0
        }
    }
    foreach cell $cells {
        if {$cell ni $dropped} {
            error "trimbench: the netlist holds no drawn cell $cell"
        }
        set path [file join $root cir $cell.sp]
        if {![file isfile $path]} {
            error "trimbench: no schematic $path for drawn cell $cell"
        }
        lappend lines ".include \"$path\""
    }
    file mkdir $folder
    set path [file join $folder schematic.spice]
    fileutil::writeFile $path "[join $lines \n]\n"
    return $path
}

# What makes two headers give the same nominal run: every line but the
# comments, with the seed taken out of the .option lines
proc trimbench::headerKey {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.options?\M} $line]} {
            set line [string trim [regsub -all -nocase {\s+seed\s*=\s*\S+} $line {}]]
            if {[regexp -nocase {^\.options?$} $line]} {
                continue
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# A nominal characterisation that every sample and bench of the run shares:
# the first caller runs it under a lock file, the others wait for its
# parameters, polling a fixed number of times.
proc trimbench::SharedFolder {key} {
    file join [file dirname [file dirname [Env SIGNOFF_DIR]]] nominal $key
}

# the lock names the process that holds it
proc trimbench::Claim {key} {
    set folder [SharedFolder $key]
    file mkdir [file dirname $folder]
    if {[catch {open $folder.lock {WRONLY CREAT EXCL}} chan]} {
        return 0
    }
    puts -nonewline $chan [pid]
    close $chan
    return 1
}

# A holder stopped by its time-out leaves no failure behind, so its waiters
# check that it still runs rather than wait out their own time-outs.
proc trimbench::Gone {key} {
    set holder [string trim [fileutil::cat [SharedFolder $key].lock]]
    expr {[string is integer -strict $holder] && ![file exists /proc/$holder]}
}

proc trimbench::RunShared {key headerText command} {
    set folder [SharedFolder $key]
    file mkdir $folder
    fileutil::writeFile [file join $folder header.spice] [headerKey $headerText]
    if {[catch {{*}$command $folder} path]} {
        fileutil::writeFile [file join $folder failed] $path
        error "trimbench: nominal characterisation $key failed: $path"
    }
    return $path
}

proc trimbench::Await {key headerText} {
    variable polls
    set folder [SharedFolder $key]
    set seedless [headerKey $headerText]
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file exists [file join $folder failed]]} {
            error "trimbench: nominal characterisation $key failed in another run"
        }
        set gone [Gone $key]
        if {[file isfile [file join $folder parameters.txt]]} {
            if {[fileutil::cat [file join $folder header.spice]] ne $seedless} {
                error "trimbench: nominal characterisation $key was run with another header"
            }
            return [file join $folder parameters.txt]
        }
        if {$gone} {
            error "trimbench: nominal characterisation $key: the run that held it ended without parameters"
        }
        after 5000
    }
    error "trimbench: nominal characterisation $key not ready after $polls polls"
}

proc trimbench::shared {key headerText command} {
    dict get [sharedEach [list [list $key $headerText $command]]] $key
}

# Several shared runs, each {key header command}: every one still free is
# run here before any is waited for, so that a run never idles while a
# shared characterisation is left to start.
proc trimbench::sharedEach {jobs} {
    set paths [dict create]
    foreach job $jobs {
        lassign $job key headerText command
        if {[Claim $key]} {
            dict set paths $key [RunShared $key $headerText $command]
        }
    }
    foreach job $jobs {
        lassign $job key headerText
        if {![dict exists $paths $key]} {
            dict set paths $key [Await $key $headerText]
        }
    }
    return $paths
}

proc trimbench::nominalRun {vdd temp netlist headerText replace folder} {
    characterise $folder $vdd $temp $netlist $headerText $replace
}

# The model's parameters at each condition {name vdd temp}, in folder/name.
# With drawn cells named, the nominal laws come from their extraction and a
# mismatch sample adds what it moves on their schematic, so the samples run
# on the schematic. A sample's own characterisations run first and the shared
# nominal ones after them, to keep every job of the run busy.
proc trimbench::laws {folder conditions} {
    variable drawn
    variable deltaOptions
    set cornerHeader [fileutil::cat [Env SIGNOFF_HEADER]]
    set paths [dict create]
    if {[llength $drawn] == 0} {
        foreach condition $conditions {
            lassign $condition name vdd temp
            dict set paths $name [characterise [file join $folder $name] $vdd $temp]
        }
        return $paths
    }
    lassign [nominal $cornerHeader] nominalHeader sample

    # the sample on the schematic
    if {$sample} {
        set netlist [schematic $folder [Env SIGNOFF_NETLIST] $drawn]
        foreach condition $conditions {
            lassign $condition name vdd temp
            set moved($name) [characterise [file join $folder $name sample] $vdd $temp $netlist \
                $cornerHeader $deltaOptions]
        }
    }

    # nominal laws, shared by the run
    set jobs {}
    foreach condition $conditions {
        lassign $condition name vdd temp
        set key($name) [Env SIGNOFF_CORNER]_${vdd}_$temp
        lappend jobs [list $key($name)_drawn $nominalHeader [list [namespace current]::nominalRun \
            $vdd $temp [Env SIGNOFF_NETLIST] $nominalHeader {}]]
        if {$sample} {
            lappend jobs [list $key($name)_schematic $nominalHeader [list [namespace current]::nominalRun \
                $vdd $temp $netlist $nominalHeader $deltaOptions]]
        }
    }
    set shared [sharedEach $jobs]

    foreach condition $conditions {
        set name [lindex $condition 0]
        set path [file join $folder $name parameters.txt]
        file mkdir [file dirname $path]
        if {$sample} {
            phasors::write $path [phasors::shift [phasors::read [dict get $shared $key($name)_drawn]] \
                [phasors::read [dict get $shared $key($name)_schematic]] [phasors::read $moved($name)]]
        } else {
            file copy -force [dict get $shared $key($name)_drawn] $path
        }
        dict set paths $name $path
    }
    return $paths
}

# the laws at the tester's conditions (test) and at the corner's own
# (corner), one run serving both where the corner is the test condition
proc trimbench::conditionLaws {folder} {
    variable testVdd
    variable testTemp
    set vdd [Env SIGNOFF_VDD]
    set temp [Env SIGNOFF_TEMP]
    if {$vdd == $testVdd && $temp == $testTemp} {
        set paths [laws $folder [list [list test $testVdd $testTemp]]]
        dict set paths corner [dict get $paths test]
        return $paths
    }
    laws $folder [list [list test $testVdd $testTemp] [list corner $vdd $temp]]
}

proc trimbench::compile {folder} {
    variable root
    file mkdir $folder
    set vvp [file join $folder model.vvp]
    exec iverilog -g2012 -Wall -o $vvp \
        [file join $root model ondquad_model.sv] [file join $root model model_tone.sv] 2>@1
    return $vvp
}

# one trim measurement on the model: the production tone, fitted like a tester's
proc trimbench::model {vvp parameters folder phase gain} {
    variable tone
    file mkdir $folder
    set raw [file join $folder model_${phase}_${gain}.raw]
    set log [file rootname $raw].log
    if {[catch {exec vvp -n $vvp +parameters=$parameters +ph=$phase +gn=$gain \
            +raw=$raw +f_if=[dict get $tone fIf] > $log 2>@1}]} {
        error "trimbench: model run at codes $phase, $gain failed: [string trim [fileutil::cat $log]]"
    }
    trim::figures $raw [dict get $tone fIf] [dict get $tone t0] [dict get $tone t1]
}

# one whole-macro transistor run at the corner and the given codes, with the
# rf tone fIf above 4 f_lo and the run ending at stop
proc trimbench::codes {folder phase gain fIf stop} {
    variable root
    variable fLo
    set bits {}
    foreach name {ph gn} code [list $phase $gain] {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend bits "${name}_$bit=[expr {($code >> $bit) & 1}]"
        }
    }
    set headerText [fileutil::cat [Env SIGNOFF_HEADER]]
    set deckText [deck [file join $root benches confirm.sp] $headerText [Env SIGNOFF_NETLIST] [list \
        {^\.param ph_0=.*$} ".param [join $bits]" \
        {^\.param f_rf=.*$} ".param f_rf=[expr {4 * $fLo + $fIf}]" \
        {^tran .*$} "tran 20p $stop"]]
    ngspice $folder $deckText confirm.raw
}

# the transistor check of trim_confirm
proc trimbench::transistors {folder phase gain} {
    variable fLo
    variable confirm
    set path [codes $folder $phase $gain [dict get $confirm fIf] [dict get $confirm t1]]
    set raw [rawfile::read $path -vars {bb_ip bb_in bb_qp bb_qn rf_p rf_n}]
    iq::mixdown $raw $fLo [dict get $confirm fIf] [dict get $confirm t0] [dict get $confirm t1]
}

# one trim measurement on the transistors: the production tone over one common
# period after the codes settle, fitted like the model's
proc trimbench::tone {folder phase gain} {
    variable tone
    variable settle
    set t0 $settle
    set t1 [expr {$settle + [dict get $tone t1] - [dict get $tone t0]}]
    set path [codes [file join $folder ${phase}_$gain] $phase $gain [dict get $tone fIf] $t1]
    trim::figures $path [dict get $tone fIf] $t0 $t1
}

# a trim that ended on a range end, said plainly in the bench's output
proc trimbench::Limits {result} {
    foreach limit [dict get $result limits] {
        puts "note: [lindex $limit 0] trim ends at its [lindex $limit 1] end,\
            [format %.3f [lindex $limit 2]] left"
    }
}

# codes from the search on the model characterised at the tester's conditions
proc trimbench::search {folder vvp parameters} {
    set result [trim::search [list [namespace current]::model $vvp $parameters \
        [file join $folder search]]]
    Limits $result
    return $result
}

proc trimbench::modelTrim {folder} {
    set vvp [compile [file join $folder model]]
    set laws [conditionLaws $folder]
    set result [search $folder $vvp [dict get $laws test]]
    set phase [dict get $result phase_code]
    set gain [dict get $result gain_code]
    set parameters [dict get $laws corner]
    set trimmed [model $vvp $parameters [file join $folder held] $phase $gain]
    set untrimmed [model $vvp $parameters [file join $folder held] 8 8]
    dict create \
        phase_error_deg [expr {abs([dict get $trimmed phase_error_signed_deg])}] \
        gain_error_db [expr {abs([dict get $trimmed gain_error_signed_db])}] \
        untrimmed_phase_deg [expr {abs([dict get $untrimmed phase_error_signed_deg])}] \
        phase_error_signed_deg [dict get $trimmed phase_error_signed_deg] \
        gain_error_signed_db [dict get $trimmed gain_error_signed_db] \
        phase_code $phase gain_code $gain measurements [dict get $result count] \
        limits [llength [dict get $result limits]]
}

# the run at code 8 goes first, since it needs no characterisation
proc trimbench::trimConfirm {folder} {
    set vvp [compile [file join $folder model]]
    set untrimmed [transistors [file join $folder code8] 8 8]
    set laws [conditionLaws $folder]
    set result [search $folder $vvp [dict get $laws test]]
    set phase [dict get $result phase_code]
    set gain [dict get $result gain_code]
    set untrimmedModel [model $vvp [dict get $laws corner] [file join $folder held] 8 8]
    set trimmed [transistors [file join $folder picked] $phase $gain]
    set delta [expr {[dict get $untrimmedModel phase_error_signed_deg] \
        - [dict get $untrimmed phase_error_signed_deg]}]
    dict create \
        phase_error_deg [expr {abs([dict get $trimmed phase_error_signed_deg])}] \
        model_delta_deg [expr {abs($delta)}] \
        phase_error_signed_deg [dict get $trimmed phase_error_signed_deg] \
        gain_error_signed_db [dict get $trimmed gain_error_signed_db] \
        untrimmed_phase_signed_deg [dict get $untrimmed phase_error_signed_deg] \
        untrimmed_model_signed_deg [dict get $untrimmedModel phase_error_signed_deg] \
        phase_code $phase gain_code $gain
}

# the production search run on the transistors at the corner, as a tester would
proc trimbench::trimTransistors {folder} {
    set result [trim::search [list [namespace current]::tone [file join $folder search]]]
    Limits $result
    set figures [dict get $result figures]
    dict create \
        phase_error_deg [expr {abs([dict get $figures phase_error_signed_deg])}] \
        gain_error_db [expr {abs([dict get $figures gain_error_signed_db])}] \
        phase_code [dict get $result phase_code] gain_code [dict get $result gain_code] \
        measurements [dict get $result count]
}

# the model characterised at the corner against the transistors at code pairs
# that the characterisation does not hold
proc trimbench::modelCheck {folder} {
    variable characterisation
    variable checkPairs
    foreach pair $checkPairs {
        if {$pair in [dict get $characterisation states]} {
            error "trimbench: code pair $pair of the model check is characterised"
        }
    }
    set vvp [compile [file join $folder model]]
    set parameters [characterise [file join $folder corner] [Env SIGNOFF_VDD] [Env SIGNOFF_TEMP]]
    set figures [dict create]
    foreach pair $checkPairs {
        lassign $pair phase gain
        set model [model $vvp $parameters [file join $folder held] $phase $gain]
        set transistors [transistors [file join $folder pairs ${phase}_$gain] $phase $gain]
        foreach name {phase gain} key {phase_error_signed_deg gain_error_signed_db} unit {deg db} {
            set m [dict get $model $key]
            set t [dict get $transistors $key]
            dict set figures ${name}_model_${phase}_${gain}_$unit $m
            dict set figures ${name}_transistors_${phase}_${gain}_$unit $t
            dict set figures ${name}_delta_${phase}_${gain}_$unit [expr {$m - $t}]
        }
    }
    return $figures
}

proc trimbench::main {argv} {
    variable drawn
    set commands {model_trim trim_confirm trim_transistors model_check}
    set usage "usage: trimbench.tcl [join $commands |] ?--schematic-deltas CELL,...?"
    if {[llength $argv] == 3 && [lindex $argv 1] eq "--schematic-deltas"} {
        set drawn [lmap cell [split [lindex $argv 2] ,] {string tolower $cell}]
        set argv [lrange $argv 0 0]
    }
    if {[llength $argv] != 1 || [lindex $argv 0] ni $commands} {
        error $usage
    }
    set folder [Env SIGNOFF_DIR]
    switch -- [lindex $argv 0] {
        model_trim {set figures [modelTrim $folder]}
        trim_confirm {set figures [trimConfirm $folder]}
        trim_transistors {set figures [trimTransistors $folder]}
        model_check {set figures [modelCheck $folder]}
    }
    command::lines $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimbench::main $::argv} result]} {
        puts stderr "trimbench.tcl: $result"
        exit 1
    }
    puts $result
}
