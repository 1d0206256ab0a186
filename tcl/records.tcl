package require Tcl 8.6
package provide ondquad::records 1.0

namespace eval records {
    # model against transistors away from the characterised codes
    variable modelLimits {phase 0.2 gain 0.05}
}

# figures of one bench from the output of signoff sim, as a dict of run name to
# a dict of figure to value; a run is a corner, or a corner and sample
proc records::parse {text bench} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp "^[string map {. \\.} $bench] (\\S+): (.*)\$" $line -> run pairs]} {
            continue
        }
        set figures [dict create]
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                error "records: unreadable figure '[string trim $pair]' of $bench $run"
            }
            dict set figures $name $value
        }
        dict set runs $run $figures
    }
    return $runs
}

proc records::readFile {path} {
    if {![file isfile $path]} {
        return ""
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# figures of a run, or "" when the log holds a failure or no figures for it
proc records::figuresOf {path bench run} {
    set text [readFile $path]
    if {[regexp -line {^run failed} $text]} {
        return ""
    }

    # signoff reports a bench that printed no figures on the same line, as words
    if {[catch {parse $text $bench} runs]} {
        return ""
    }
    if {![dict exists $runs $run]} {
        return ""
    }
    dict get $runs $run
}

# mean, sample standard deviation, largest magnitude and highest value
proc records::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "records: statistics need two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    set worst 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        set worst [expr {max($worst, abs($value))}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst \
        highest [tcl::mathfunc::max {*}$values]
}

proc records::cell {value {format %.3f}} {
    if {$value eq ""} {
        return "failed"
    }
    format $format $value
}

# corners table from folder/BENCH/CORNER.log; returns the table and the failed runs
proc records::crossings {folder corners} {
    set columns {phase_error_signed_deg gain_error_signed_db gain_db srr_db tail_2g4_min_ua tail_2g4_max_ua}
    set lines [list "| Corner | [join $columns { | }] | Phase drift (deg) |" \
        "|[string repeat ---| [expr {[llength $columns] + 2}]]"]
    set failed {}
    set phase [dict create]
    foreach corner $corners {
        set mixdown [figuresOf [file join $folder mixdown $corner.log] mixdown $corner]
        set tails [figuresOf [file join $folder tails $corner.log] tails $corner]
        if {$mixdown eq ""} {
            lappend failed "mixdown $corner"
        } else {
            dict set phase $corner [dict get $mixdown phase_error_signed_deg]
        }
        if {$tails eq ""} {
            lappend failed "tails $corner"
        }
        set row($corner) [list]
        foreach name $columns {
            set figures [expr {[string match tail_* $name] ? $tails : $mixdown}]
            lappend row($corner) [cell [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]]
        }
    }

    # drift against the same transistor corner at 1.20 V and 27 C
    foreach corner $corners {
        set reference [lindex [split $corner _] 0]_1v20_27
        if {![dict exists $phase $corner]} {
            set drift failed
        } elseif {![dict exists $phase $reference]} {
            set drift "no $reference run"
        } else {
            set drift [format %.3f [expr {[dict get $phase $corner] - [dict get $phase $reference]}]]
        }
        lappend lines "| $corner | [join $row($corner) { | }] | $drift |"
    }
    list [join $lines \n] $failed
}

# samples of the rows in values.csv of one run folder, as a dict of row to a dict of sample to value
proc records::samples {path} {
    set result [dict create]
    foreach line [lrange [split [readFile $path] \n] 1 end] {
        if {[regexp {^(\w+),[^,]* sample (\d+),([^,]+),} $line -> row sample value]} {
            dict set result $row $sample $value
        }
    }
    return $result
}

# mismatch table from the nominal run in folder/CORNER.log and the samples in folder/CORNER
proc records::mismatch {folder corners count} {
    set names {phase_error_signed_deg gain_error_signed_db lo_leak_dbm}
    set rows {mismatch_phase mismatch_gain mismatch_lo_leak}
    set lines [list "| Corner | Figure | Nominal | Mean | Sigma | Worst | Samples |" "|---|---|---|---|---|---|---|"]
    set failed {}
    set spreads [dict create]
    foreach corner $corners {
        set text [readFile [file join $folder $corner.log]]
        if {[catch {parse $text mixdown} runs]} {
            set runs [dict create]
        }
        if {[dict exists $runs $corner] && ![regexp -line {^run failed} $text]} {
            set nominal [dict get $runs $corner]
        } else {
            set nominal ""
            lappend failed "mixdown $corner"
        }
        set samples [samples [file join $folder $corner spec values.csv]]
        set values [dict create]
        set got 0
        for {set sample 1} {$sample <= $count} {incr sample} {
            set complete 1
            foreach row $rows {
                set complete [expr {$complete && [dict exists $samples $row $sample]}]
            }
            if {!$complete} {
                lappend failed "mixdown $corner sample $sample"
                continue
            }
            incr got
            foreach name $names row $rows {
                dict lappend values $name [dict get $samples $row $sample]
            }
        }
        foreach name $names {
            set centre [expr {$nominal eq "" ? "" : [dict get $nominal $name]}]
            if {$got < 2} {
                lappend lines "| $corner | $name | [cell $centre] | failed | failed | failed | $got of $count |"
                continue
            }

            # the worst leakage is the highest power, the worst error the largest magnitude
            set stats [stats [dict get $values $name]]
            set worst [dict get $stats [expr {$name eq "lo_leak_dbm" ? "highest" : "worst"}]]
            lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3f | %d of %d |" $corner $name \
                [cell $centre] [dict get $stats mean] [dict get $stats sigma] $worst $got $count]
            if {$centre ne ""} {
                dict set spreads $corner $name [dict merge $stats [dict create nominal $centre]]
            }
        }
    }

    # the correction that the nominal error plus 4 sigma asks of each trim, against its range
    lappend lines "" "| Corner | Phase correction (deg) | Within -4.8 to +4.2 | Gain correction (dB) | Within -1.2 to +1.05 |" \
        "|---|---|---|---|---|"
    foreach corner $corners {
        if {![dict exists $spreads $corner phase_error_signed_deg] || ![dict exists $spreads $corner gain_error_signed_db]} {
            lappend lines "| $corner | failed | failed | failed | failed |"
            continue
        }
        set figures [dict get $spreads $corner]
        set row [list $corner]
        foreach {name low high} {phase_error_signed_deg -4.8 4.2 gain_error_signed_db -1.2 1.05} {
            set nominal [dict get $figures $name nominal]
            set sigma [dict get $figures $name sigma]
            set lower [expr {-$nominal - 4 * $sigma}]
            set upper [expr {-$nominal + 4 * $sigma}]
            lappend row [format "%.3f to %.3f" $lower $upper] \
                [expr {$lower >= $low && $upper <= $high ? "yes" : "no"}]
        }
        lappend lines "| [join $row { | }] |"
    }
    list [join $lines \n] $failed
}

# "name = value" lines of a command bench's output, as a dict
proc records::figureLines {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "records: unreadable line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Model check table from one model_check run: its signoff log, for a failed
# run, and the command's own output, which holds every figure. Returns the
# table, the failed runs and the code pairs whose difference exceeds a limit.
proc records::modelCheck {log output} {
    variable modelLimits
    if {[regexp -line {^run failed} [readFile $log]] || ![file isfile $output]} {
        return [list "" [list "model_check"] {}]
    }
    if {[catch {figureLines [readFile $output]} figures]} {
        return [list "" [list "model_check: $figures"] {}]
    }
    set pairs {}
    dict for {name value} $figures {
        if {[regexp {^phase_delta_(\d+)_(\d+)_deg$} $name -> phase gain]} {
            lappend pairs [list $phase $gain]
        }
    }
    if {[llength $pairs] == 0} {
        return [list "" [list "model_check: no code pair"] {}]
    }
    set phaseLimit [dict get $modelLimits phase]
    set gainLimit [dict get $modelLimits gain]
    set lines [list "| Phase code | Gain code | Phase error, model (deg) | Phase error, transistors (deg) | Difference (deg) | Gain error, model (dB) | Gain error, transistors (dB) | Difference (dB) | Within $phaseLimit deg and $gainLimit dB |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set failed {}
    set misses {}
    set worst {phase 0.0 gain 0.0}
    foreach pair $pairs {
        lassign $pair phase gain
        set row [list $phase $gain]
        set complete 1
        foreach name {phase gain} unit {deg db} {
            foreach part {model transistors delta} {
                set key ${name}_${part}_${phase}_${gain}_$unit
                if {[dict exists $figures $key]} {
                    lappend row [format %.3f [dict get $figures $key]]
                } else {
                    lappend row failed
                    set complete 0
                }
            }
        }
        if {!$complete} {
            lappend failed "model_check codes $phase, $gain"
            lappend row failed
        } else {
            set phaseDelta [dict get $figures phase_delta_${phase}_${gain}_deg]
            set gainDelta [dict get $figures gain_delta_${phase}_${gain}_db]
            foreach name {phase gain} delta [list $phaseDelta $gainDelta] {
                dict set worst $name [expr {max([dict get $worst $name], abs($delta))}]
            }
            if {abs($phaseDelta) <= $phaseLimit && abs($gainDelta) <= $gainLimit} {
                lappend row yes
            } else {
                lappend row no
                lappend misses "$phase, $gain"
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "" [format "Largest difference: %.3f deg of phase and %.3f dB of gain, against %s deg and %s dB." \
        [dict get $worst phase] [dict get $worst gain] $phaseLimit $gainLimit]
    list [join $lines \n] $failed $misses
}

proc records::main {argv} {
    set usage "usage: records.tcl crossings FOLDER CORNER...\n       records.tcl mismatch FOLDER SAMPLES CORNER...\n       records.tcl model_check LOG OUTPUT"
    set corners [lassign $argv command folder]
    set misses {}
    switch -- $command {
        crossings {
            lassign [crossings $folder $corners] table failed
        }
        mismatch {
            set corners [lassign $corners count]
            if {![string is integer -strict $count] || $count < 2} {
                error "mismatch needs a sample count of 2 or more, got '$count'\n$usage"
            }
            lassign [mismatch $folder $corners $count] table failed
        }
        model_check {
            if {[llength $corners] != 1} {
                error "model_check needs the run's log and the command's output\n$usage"
            }
            lassign [modelCheck $folder [lindex $corners 0]] table failed misses
        }
        default {
            error $usage
        }
    }
    if {[llength $corners] == 0} {
        error "no corners given\n$usage"
    }
    list $table $failed $misses
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $::argv} result]} {
        puts stderr "records.tcl: $result"
        exit 1
    }
    lassign $result table failed misses
    puts $table
    if {[llength $failed]} {
        puts stderr "records.tcl: failed runs: [join $failed {, }]"
        exit 1
    }
    if {[llength $misses]} {
        puts stderr "records.tcl: outside the limits at codes [join $misses {; }]"
        exit 1
    }
}
