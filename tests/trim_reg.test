source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root tcl rawfile.tcl]
package require fileutil

# The xspice view of the register that the whole-macro decks run, against the
# RTL in Icarus, on one sequence of inputs. Each step is {time_ns rst_n load
# phase gain}; the codes are read 0.5 ns before the next step.
set steps {
    {0 1 0 0 0}
    {1 0 0 0 0}
    {2 1 0 0 0}
    {4 1 0 5 10}
    {6 1 1 5 10}
    {8 1 1 3 12}
    {9 1 0 3 12}
    {11 1 1 3 12}
    {13 0 1 3 12}
    {15 1 1 14 1}
    {16 1 0 14 1}
    {17 1 1 14 1}
    {19 1 1 14 1}
}

# the register's codes, by its definition: reset to 8, captured on a rising load
proc expectedCodes {steps} {
    set codes {}
    set state {}
    set load 0
    foreach step [lrange $steps 0 end-1] {
        lassign $step time rst_n strobe phase gain
        if {!$rst_n} {
            set state {8 8}
        } elseif {$strobe && !$load} {
            set state [list $phase $gain]
        }
        set load $strobe
        lappend codes [expr {$state eq {} ? {x x} : $state}]
    }
    return $codes
}

proc sampleTimes {steps} {
    lmap step [lrange $steps 1 end] {expr {([lindex $step 0] - 0.5) * 1e-9}}
}

# piecewise-linear source of one input, 100 ps edges
proc pwlSource {name node steps level} {
    set points {}
    set last ""
    foreach step $steps {
        set time [expr {[lindex $step 0] * 1e-9}]
        set value [expr {[{*}$level $step] * 1.2}]
        if {$last eq ""} {
            lappend points 0 $value
        } elseif {$value != $last} {
            lappend points $time $last [expr {$time + 100e-12}] $value
        }
        set last $value
    }
    return "$name $node 0 pwl($points)"
}

proc stepField {index step} {
    lindex $step $index
}

proc stepBit {index bit step} {
    expr {([lindex $step $index] >> $bit) & 1}
}

proc viewDeck {steps raw} {
    set lines [list "trim register view against its vectors" \
        ".include \"[file join $::root cir trim_reg_xspice.sp]\"" \
        ".param vdd=1.2" "Vdd vdd 0 1.2"]
    lappend lines [pwlSource Vrst rst_n $steps {stepField 1}] [pwlSource Vload load $steps {stepField 2}]
    foreach name {ph gn} index {3 4} {
        for {set k 0} {$k < 4} {incr k} {
            lappend lines [pwlSource V$name$k $name$k $steps [list stepBit $index $k]]
        }
    }
    lappend lines "Xreg load rst_n ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vdd 0 trim_reg" \
        ".control" "tran 10p [lindex $steps end 0]n" \
        "write $raw v(pc0) v(pc1) v(pc2) v(pc3) v(gc0) v(gc1) v(gc2) v(gc3)" ".endc" ".end"
    join $lines \n
}

# codes of the view's outputs at the sample times, x where an output sits between the rails
proc viewCodes {raw times} {
    set time [rawfile::vector $raw time]
    set codes {}
    foreach t $times {
        set index 0
        while {[lindex $time $index] < $t} {
            incr index
        }
        set pair {}
        foreach name {pc gc} {
            set code 0
            for {set k 0} {$k < 4} {incr k} {
                set v [lindex [rawfile::vector $raw v($name$k)] $index]
                if {$v > 1.0} {
                    incr code [expr {1 << $k}]
                } elseif {$v > 0.2} {
                    set code x
                    break
                }
            }
            lappend pair $code
        }
        lappend codes $pair
    }
    return $codes
}

proc runView {steps name} {
    set raw [scratchfile $name.raw]
    set deck [scratchfile $name.sp]
    set chan [open $deck w]
    puts $chan [viewDeck $steps $raw]
    close $chan
    exec ngspice -b $deck > [scratchfile $name.log] 2>@1
    viewCodes [rawfile::read $raw] [sampleTimes $steps]
}

proc benchText {steps} {
    set lines [list {`timescale 1ns / 1ps} "module trim_reg_vectors;" \
        "  logic load, rst_n;" "  logic \[3:0\] ph, gn, ph_q, gn_q;" \
        "  trim_reg dut (.load(load), .rst_n(rst_n), .ph(ph), .gn(gn), .ph_q(ph_q), .gn_q(gn_q));" \
        "  initial begin"]
    set now 0
    set samples [sampleTimes $steps]
    foreach step $steps sample [concat {{}} $samples] {
        lassign $step time rst_n strobe phase gain
        if {$sample ne ""} {
            set at [expr {$sample * 1e9}]
            lappend lines "    #[expr {$at - $now}] \$display(\"%0d %0d\", ph_q, gn_q);"
            set now $at
        }
        lappend lines "    #[expr {$time - $now}] rst_n = $rst_n; load = $strobe; ph = $phase; gn = $gain;"
        set now $time
    }
    lappend lines "    \$finish(0);" "  end" "endmodule"
    join $lines \n
}

proc runRtl {steps name} {
    set bench [scratchfile $name.sv]
    set chan [open $bench w]
    puts $chan [benchText $steps]
    close $chan
    exec iverilog -g2012 -o [scratchfile $name.vvp] [file join $::root rtl trim_reg.sv] $bench
    set output [exec vvp -n [scratchfile $name.vvp]]
    lmap line [split [string trim $output] \n] {
        regsub -all {\mx+\M} $line x line
        set line
    }
}

test trim_reg-1.1 {the codes that the sequence must give} -body {
    expectedCodes $steps
} -result {{x x} {8 8} {8 8} {8 8} {5 10} {5 10} {5 10} {3 12} {8 8} {8 8} {8 8} {14 1}}

test trim_reg-1.2 {the xspice view gives the register's codes} -body {
    runView $steps view
} -result [expectedCodes $steps]

test trim_reg-1.3 {the RTL gives the same codes} -body {
    runRtl $steps rtl
} -result [expectedCodes $steps]

test trim_reg-1.4 {a view with the phase and gain inputs swapped fails the sequence} -body {
    set lines {}
    foreach line [split [fileutil::cat [file join $root cir trim_reg_xspice.sp]] \n] {
        if {[string match aph* $line]} {
            set line [string map {d_ph d_gn} $line]
        } elseif {[string match agn* $line]} {
            set line [string map {d_gn d_ph} $line]
        }
        lappend lines $line
    }
    set saved $root
    set root [scratchfile swapped]
    file mkdir [file join $root cir]
    fileutil::writeFile [file join $root cir trim_reg_xspice.sp] [join $lines \n]
    try {
        set codes [runView $steps swapped]
    } finally {
        set root $saved
    }
    list [lindex $codes 4] [expr {$codes eq [expectedCodes $steps]}]
} -result {{10 5} 0}

test trim_reg-1.6 {a load reaches the code outputs within 200 ps} -body {
    runView $steps delay
    set raw [rawfile::read [scratchfile delay.raw]]
    set time [rawfile::vector $raw time]
    set pc0 [rawfile::vector $raw v(pc0)]
    set edge 6.05e-9
    set crossing ""
    foreach t $time v $pc0 {
        if {$t > $edge && $v > 0.6} {
            set crossing $t
            break
        }
    }
    expr {$crossing ne "" && $crossing - $edge > 0 && $crossing - $edge < 200e-12}
} -result 1

test trim_reg-1.5 {a deck that ngspice cannot run fails} -body {
    set saved $root
    set root [scratchfile absent]
    try {
        runView $steps absent
    } finally {
        set root $saved
    }
} -returnCodes error -match glob -result *

cleanupTests
