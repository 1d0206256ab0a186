set out_dir build/layout
file mkdir $out_dir

# device sizes: transistors {w l ng}, one finger w/ng wide; resistors {w l};
# caps by side, all in um
set sizes {
    sc_input      {8 0.2 4}
    sc_tail       {32 0.5 8}
    sc_footer     {16 0.13 4}
    sc_load       {1 7.4}
    sch_input     {8 0.2 4}
    sch_tail      {16 0.5 4}
    sch_footer    {8 0.13 2}
    sch_load      {1 15}
    lane_input    {6 0.13 4}
    lane_tail     {12 0.5 3}
    lane_footer   {6 0.13 2}
    lane_load     {1 20.07}
    lane_bias     {0.5 38}
    lane_coupling 14
    limiter_input  {48 0.26 24}
    limiter_tail   {16 0.5 4}
    limiter_footer {8 0.13 2}
    limiter_load   {1 5.88}
    doubler_gain   5.4
    doubler_sum    5.7
    doubler_pair   11
    doubler_bias   {0.5 76}
    comb_input     {1.41 0.35}
    comb_tail      {2.66 1}
    comb_tails     {a 12 b 5 c 7}
    comb_footer    {16 0.13 4}
    comb_load      {1 3.6}
    core_coupling  {c 11.3 s 11.85}
    core_bias      {0.5 19}
}

# combiner input rows, source and drain strips left to right; the upper and
# lower rows are each symmetric and hold ap, an, cp and cn, the middle row
# the odd remainder of b and c, so the six devices share one centroid
set comb_rows {
    upper  {sa op sa op sc on sa on sa on sa on sc op sa op sa}
    middle {sb on sb op sb op sc on sc sc op sc on sb on sb op sb}
    lower  {sa on sa on sc op sa op sa op sa op sc on sa on sa}
}

set pins {}
set arches {}

proc size {key} {
    return [dict get $::sizes $key]
}

# drawing primitives, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a straight wire, its ends grown by half its width
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal level "from" up to "to", with landings of the minimum area
proc via {x y from to {landing 0.4} {first 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            continue
        }
        foreach metal [list $level [expr {$level + 1}]] {
            set half [expr {($metal == 1 ? $first : $landing) / 2.0}]
            if {$half > 0} {
                rect metal$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {net layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

# a kit device with the lower left corner of its bounding box at (x, y)
proc device {generator name x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um $x] [um $y]
    select clear
}

# nMOS of nf fingers with gate contacts on the given side (top, bottom or
# both); returns its strip and gate centres, diffusion edges and pad centres
proc mos {name w l nf x y side {joined 0}} {
    set top [expr {$side ne "bottom"}]
    set bottom [expr {$side ne "top"}]
    device sg13_lv_nmos $name $x $y [list w $w l $l nf $nf guard 0 conn_gates $joined \
        viagate 0 topc $top botc $bottom viasrc 0 viadrn 0]
    set pitch [expr {$l + 0.38}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.15 + $k * $pitch}]
        if {$k < $nf} {
            lappend gates [expr {$x + 0.15 + ($k + 0.5) * $pitch}]
        }
    }
    set low [expr {$y + ($bottom ? 0.37 : 0.18)}]
    set high [expr {$low + $w}]
    return [dict create strips $strips gates $gates low $low high $high pitch $pitch \
        top [expr {$high + 0.22}] bottom [expr {$low - 0.22}] right [expr {$x + 0.3 + $nf * $pitch}] \
        height [expr {$w + 0.37 + ($top ? 0.37 : 0.18)}]]
}

# rppd with bar contacts off; returns the centres of its end contacts
proc rppd {name w l x y} {
    device rppd $name $x $y [list w $w l $l bar 0 guard 0]
    set centre [expr {$x + $w / 2.0}]
    return [list $centre [expr {$y + 0.15}] [expr {$y + $l + 0.71}]]
}

# rppd without vias on its contacts, upright or turned to lie along x; returns
# its two contact centres as {x y x y}, lower or left one first
proc resistor {name w l x y {turned 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    if {$turned} {
        rotate 90
    }
    move to [um $x] [um $y]
    select clear
    set length [expr {$l + 0.86}]
    if {$turned} {
        set yc [expr {$y + $w / 2.0}]
        return [list [expr {$x + 0.15}] $yc [expr {$x + $length - 0.15}] $yc]
    }
    set xc [expr {$x + $w / 2.0}]
    return [list $xc [expr {$y + 0.15}] $xc [expr {$y + $length - 0.15}]]
}

# contact of a resistor up to metal2
proc tap {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via $x $y 1 2
}

proc ptap {x1 x2 y} {
    rect ptap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    wire metal1 [expr {$x1 + 0.2}] $y [expr {$x2 - 0.2}] $y 0.4
}

# end fingers of a row, gate and both sides on the neighbouring source strip
proc dummies {row {side top}} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set high [dict get $row [expr {$side eq "top" ? "high" : "low"}]]
    set pad [dict get $row $side]
    foreach finger {0 end} outer {0 end} inner {1 end-1} {
        set x [lindex [dict get $row gates] $finger]
        set edge [strip $row $outer]
        set next [strip $row $inner]
        rect metal1 [expr {min($edge, $next) - 0.13}] [expr {$high - $sign * 0.27}] \
            [expr {max($edge, $next) + 0.13}] [expr {$high - $sign * 0.07}]
        rect metal1 [expr {min($edge, $x) - 0.13}] [expr {$high - $sign * 0.27}] \
            [expr {max($edge, $x) + 0.13}] [expr {$pad + $sign * 0.08}]
    }
}

# tail strips onto their source and shared lines, even strips on the source
proc strip_vias {device source shared} {
    set k 0
    foreach x [dict get $device strips] {
        via $x [expr {$k % 2 ? $shared : $source}] 1 2
        incr k
    }
}

# footer drains onto the shared line, sources down or up to the tie
proc footer_vias {footer shared tie_from tie_to} {
    set k 0
    foreach x [dict get $footer strips] {
        if {$k % 2} {
            via $x $shared 1 2
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {min($tie_from, $tie_to)}] [expr {$x + 0.13}] [expr {max($tie_from, $tie_to)}]
        }
        incr k
    }
}

proc strip {device k} {
    return [lindex [dict get $device strips] $k]
}

proc gate {device k} {
    return [lindex [dict get $device gates] $k]
}

# Source-coupled quad: the four inputs in one row as A B C D D C B A, two
# fingers sharing a drain a unit, so each pair nests its gate and drain
# arches inside those of the outer pairs. The drains the parent joins (dxp
# with dxn or with dyp) are neighbouring arches, the outer two for on and the
# inner two for op, and the loads below are split in halves, A B B A, with
# their tops at op, on, vdd, vdd.
proc quad {cell kind order} {
    load $cell
    lassign [size ${kind}_input] width l ng
    set w [expr {$width / $ng}]
    set nets {M1 {xp dxp} M2 {xn dxn} M3 {yp dyp} M4 {yn dyn}}
    set sequence [concat $order [lreverse $order]]

    # input row, dummies at both ends tied to the common source
    set row [mos input $w $l [expr {2 * [llength $sequence] + 2}] 0 0 top]
    set low [dict get $row low]
    set high [dict get $row high]
    set pad [dict get $row top]
    dummies $row
    set right [dict get $row right]

    # gate and drain arches, level 1 innermost
    set count [llength $sequence]
    for {set u 0} {$u < $count} {incr u} {
        lassign [dict get $nets [lindex $sequence $u]] gate drain
        set level [expr {$count / 2 - min($u, $count - 1 - $u)}]
        set first [gate $row [expr {2 * $u + 1}]]
        set second [gate $row [expr {2 * $u + 2}]]
        set x [strip $row [expr {2 * $u + 2}]]
        set gate_y [expr {$high + 0.58 + ($level - 1) * 0.6}]
        set drain_y [expr {$low - 0.4 - ($level - 1) * 0.6}]
        rect metal1 [expr {$first - 0.13}] [expr {$pad - 0.08}] [expr {$second + 0.13}] [expr {$pad + 0.08}]
        wire metal1 $x $pad $x $gate_y
        rect metal1 [expr {$x - 0.13}] [expr {$low + 0.07}] [expr {$x + 0.13}] [expr {$drain_y + 0.1}]
        if {$u < $count / 2} {
            set mirror [strip $row [expr {2 * ($count - 1 - $u) + 2}]]
            wire metal1 $x $gate_y $mirror $gate_y
            wire metal1 $x $drain_y $mirror $drain_y
            dict set ::pins $cell $gate [list metal1 [expr {($x + $mirror) / 2.0}] $gate_y]
            dict set ::pins $cell $drain [list metal1 [expr {($x + $mirror) / 2.0}] $drain_y]
            dict set ::arches $cell $gate $gate_y
            dict set ::arches $cell $drain $drain_y
        }
    }
    set arch_low [expr {$low - 0.4 - ($count / 2 - 1) * 0.6}]

    # common source over the row
    set source_y [expr {$low + 0.35}]
    for {set k 1} {$k < [llength [dict get $row strips]]} {incr k 2} {
        via [strip $row $k] $source_y 1 2
    }
    wire metal2 [strip $row 1] $source_y [strip $row end-1] $source_y 0.3

    # loads, A B B A under the arches
    lassign [size ${kind}_load] load_w load_l
    set half [expr {$load_l / 2.0}]
    set load_top [expr {$arch_low - 0.5}]
    set load_y [expr {$load_top - $half - 0.86}]
    set middle [expr {$right / 2.0}]
    set load_pitch [expr {$load_w + 0.7}]
    set ends {}
    foreach k {0 1 2 3} {
        set x [expr {$middle + ($k - 1.5) * $load_pitch - $load_w / 2.0}]
        lappend ends [rppd R$k $load_w $half $x $load_y]
    }
    lassign [lindex $ends 0] x0 bottom top
    set x1 [lindex $ends 1 0]
    set x2 [lindex $ends 2 0]
    set x3 [lindex $ends 3 0]
    rect metal1 $x2 [expr {$top - 0.145}] $x3 [expr {$top + 0.145}]
    rect metal1 $x1 [expr {$bottom - 0.145}] $x2 [expr {$bottom + 0.145}]
    set link [expr {$bottom - 0.7}]
    wire metal1 $x0 $bottom $x0 $link
    wire metal1 $x3 $bottom $x3 $link
    wire metal1 $x0 $link $x3 $link
    dict set ::pins $cell vdd [list metal1 [expr {($x2 + $x3) / 2.0}] $top]
    dict set ::pins $cell op [list metal2 $x0 $top]
    dict set ::pins $cell on [list metal2 $x1 $top]
    dict set ::arches $cell centre $middle
    dict set ::arches $cell loads $top

    # tail and footer, gates up, over a substrate tie
    lassign [size ${kind}_tail] tail_w tail_l tail_ng
    lassign [size ${kind}_footer] footer_w footer_l footer_ng
    set tail_w [expr {$tail_w / $tail_ng}]
    set footer_w [expr {$footer_w / $footer_ng}]
    set tail_top [expr {$link - 0.6}]
    set tail_y [expr {$tail_top - max($tail_w, $footer_w) - 0.55}]
    set tail [mos tail $tail_w $tail_l $tail_ng 0 $tail_y top 1]
    set footer [mos footer $footer_w $footer_l $footer_ng [expr {[dict get $tail right] + 0.6}] $tail_y top 1]
    set cs_y [expr {[dict get $tail high] - 0.4}]
    set cf_y [expr {[dict get $tail low] + 0.4}]
    strip_vias $tail $cs_y $cf_y
    footer_vias $footer $cf_y [expr {$tail_y - 0.6}] [expr {[dict get $footer low] + 0.2}]
    wire metal2 [strip $tail 0] $cs_y [strip $tail end] $cs_y 0.3
    wire metal2 [strip $tail 1] $cf_y [strip $footer end-1] $cf_y 0.3
    set tie_y [expr {$tail_y - 0.6}]
    ptap -0.2 [expr {[dict get $footer right] + 0.2}] $tie_y
    dict set ::pins $cell vss [list metal1 0.5 $tie_y]
    dict set ::pins $cell vbn [list metal1 [gate $tail 0] [dict get $tail top]]
    dict set ::pins $cell en [list metal1 [gate $footer 0] [dict get $footer top]]

    # common source down the right side to the tail
    set column [expr {$right + 0.6}]
    wire metal2 [strip $row end-1] $source_y $column $source_y 0.3
    wire metal2 $column $source_y $column $cs_y 0.3
    wire metal2 [strip $tail end] $cs_y $column $cs_y 0.3
}

# Lane of one phase. Each stage lies under its own couplings, p over n about
# the centre line, which carries the supplies on metal4. The pair sits on the
# centre line with the p gates up and the n gates down, and each drain line
# rises to a topvia in the 2.4 um between the coupling columns, onto the
# next stage's top plate. The tail and footer lie under the p plate and the
# bias resistors under their own plates. The loads lie along x, A B A B, so
# the p and n lines see the same wiring.
proc lane {cell} {
    load $cell
    set side [size lane_coupling]
    set plate [expr {$side + 1.2}]
    set column [expr {$plate + 3.0}]
    set edge 2.0
    set lines {vdd 1.2 vbn 0.6 vcm 0 en -0.6 vss -1.2}
    set riser_y 3.8
    dict for {net y} $lines {
        dict set ::pins $cell $net [list metal4 0.3 $y]
    }

    # input risers onto the first top plates
    set input [expr {1.6 - 0.78}]
    foreach net {ip in} sign {1 -1} {
        riser $input [expr {$sign * $riser_y}] [expr {1.6 + 1.0}]
        dict set ::pins $cell $net [list metal2 $input [expr {$sign * $riser_y}]]
    }

    foreach stage {1 2 3 4} {
        set x [expr {1.6 + ($stage - 1) * $column}]
        set kind [expr {$stage == 4 ? "limiter" : "lane"}]
        foreach s {p n} sign {1 -1} {
            device cap_cmim C$stage$s $x [expr {$sign > 0 ? $edge : -$edge - $plate}] [list w $side l $side]
        }

        # pair: units p n n p, the limiter's twice as wide as the others
        lassign [size ${kind}_input] width l ng
        set w [expr {double($width) / $ng}]
        set unit [expr {$ng / 2}]
        lassign [size ${kind}_load] load_w load_l
        set load_length [expr {$load_l / 2.0 + 0.86}]
        if {$stage < 4} {
            set load_x [expr {$x + 0.35}]
            set pair_x [expr {$load_x + $load_length + 0.85}]
            set tail_x $pair_x
            set bias_x [expr {$x + 0.5}]
        } else {
            set pair_x [expr {$x + 0.5}]
            set load_x [expr {$pair_x + 0.3 + (2 * $ng + 2) * ($l + 0.38) + 0.85}]
            set tail_x $load_x
            set bias_x [expr {$x + 9.0}]
        }
        set row [mos P$stage $w $l [expr {2 * $ng + 2}] $pair_x [expr {-$w / 2.0 - 0.37}] both]
        dummies $row
        set high [dict get $row high]
        set low [dict get $row low]
        set top [dict get $row top]
        set bottom [dict get $row bottom]
        set centres {}
        set drains {p {} n {}}
        foreach j {0 1 2 3} device {p n n p} {
            set first [expr {1 + $j * $unit}]
            set last [expr {($j + 1) * $unit}]
            lappend centres [strip $row [expr {$first + $unit / 2}]]
            for {set k [expr {$first + 1}]} {$k <= $last} {incr k 2} {
                dict lappend drains $device [strip $row $k]
            }
            if {$device eq "p"} {
                rect metal1 [expr {[gate $row $first] - 0.13}] [expr {$top - 0.08}] \
                    [expr {[gate $row $last] + 0.13}] [expr {$top + 0.08}]
            }
        }
        rect metal1 [expr {[gate $row [expr {1 + $unit}]] - 0.13}] [expr {$bottom - 0.08}] \
            [expr {[gate $row [expr {3 * $unit}]] + 0.13}] [expr {$bottom + 0.08}]

        # unused gate contacts, grown away from the diffusion to the minimum area
        set k 0
        foreach xg [dict get $row gates] {
            set j [expr {($k - 1) / $unit}]
            if {$k == 0 || $k == [llength [dict get $row gates]] - 1 || $j == 0 || $j == 3} {
                rect metal1 [expr {$xg - 0.13}] [expr {$bottom - 0.27}] [expr {$xg + 0.13}] [expr {$bottom + 0.08}]
            } else {
                rect metal1 [expr {$xg - 0.13}] [expr {$top - 0.08}] [expr {$xg + 0.13}] [expr {$top + 0.27}]
            }
            incr k
        }
        set first [lindex $centres 0]
        set middle [strip $row [expr {1 + 2 * $unit}]]
        # the pair reaches past its plates, so both gates go to them near its
        # left end, the n gate beside the p drain that runs down there
        set bar [expr {$high + 0.8}]
        set outer [strip $row 0]
        foreach k {0 3} {
            wire metal1 [lindex $centres $k] $top [lindex $centres $k] $bar
        }
        wire metal1 $first $bar [lindex $centres 3] $bar
        wire metal1 $first $bar $first 2.3
        wire metal1 $middle $bottom $middle -$bar
        wire metal1 $middle -$bar $outer -$bar
        wire metal1 $outer -$bar $outer -2.3
        via $first 2.3 1 5
        via $outer -2.3 1 5

        # the n device drains up to the p line, the p device drains down
        foreach device {n p} sign {1 -1} {
            foreach xd [dict get $drains $device] {
                via $xd [expr {$sign * 0.55}] 1 2
                wire metal2 $xd [expr {$sign * 0.55}] $xd [expr {$sign * $riser_y}] 0.3
            }
        }

        # sources along the centre line, up to the tail on metal3
        set strips [dict get $row strips]
        for {set k 1} {$k < [llength $strips]} {incr k 2} {
            via [strip $row $k] 0 1 2 0
        }
        set link [expr {$stage < 4 ? $pair_x - 0.3 : $load_x - 0.45}]
        set xs [list $link [expr {[strip $row 1] - 0.1}] [expr {[strip $row end-1] + 0.1}]]
        wire metal2 [tcl::mathfunc::min {*}$xs] 0 [tcl::mathfunc::max {*}$xs] 0 0.2
        via $link 0 2 3

        # loads along x, A B A B from the top; right ends d p, vdd, vdd, d n
        set ends {}
        foreach yc {2.55 0.85 -0.85 -2.55} k {0 1 2 3} {
            lappend ends [resistor L$stage$k $load_w [expr {$load_l / 2.0}] $load_x [expr {$yc - $load_w / 2.0}] 1]
        }
        set left [lindex $ends 0 0]
        set right [lindex $ends 0 2]
        wire metal1 [expr {$left - 0.5}] 2.55 $left 2.55
        wire metal1 [expr {$left - 0.5}] -0.85 $left -0.85
        wire metal1 [expr {$left - 0.5}] 2.55 [expr {$left - 0.5}] -0.85
        foreach yc {0.85 -2.55 2.55 0.85 -0.85 -2.55} xc [list $left $left $right $right $right $right] {
            tap $xc $yc
        }
        wire metal2 $left 0.85 $left -2.55 0.3
        wire metal2 $right 0.85 $right -0.85 0.3
        via $right 1.2 2 4
        wire metal2 $right 0.85 $right 1.2 0.3
        set outputs [expr {$stage < 4 ? $x + $plate + 2.0 : $right}]
        foreach device {n p} sign {1 -1} {
            set ys [expr {$sign * 2.55}]
            set yr [expr {$sign * $riser_y}]
            wire metal2 $right $ys $right $yr 0.3
            set xs [concat [dict get $drains $device] [list $right $outputs]]
            wire metal2 [tcl::mathfunc::min {*}$xs] $yr [tcl::mathfunc::max {*}$xs] $yr 0.3
            if {$stage < 4} {
                riser $outputs $yr [expr {$x + $column + 1.0}]
            }
        }
        if {$stage == 4} {
            dict set ::pins $cell op [list metal2 $right $riser_y]
            dict set ::pins $cell on [list metal2 $right -$riser_y]
        }

        # tail and footer under the p plate, gates down, with their substrate tie
        lassign [size ${kind}_tail] tail_w tail_l tail_ng
        lassign [size ${kind}_footer] footer_w footer_l footer_ng
        set tail [mos T$stage [expr {double($tail_w) / $tail_ng}] $tail_l $tail_ng $tail_x 4.6 bottom 1]
        set footer [mos F$stage [expr {double($footer_w) / $footer_ng}] $footer_l $footer_ng \
            [expr {[dict get $tail right] + 0.6}] 4.6 bottom 1]
        set source_y [expr {[dict get $tail low] + 0.35}]
        set shared_y [expr {min([dict get $tail high], [dict get $footer high]) - 0.35}]
        set tie_y [expr {max([dict get $tail high], [dict get $footer high]) + 0.7}]
        strip_vias $tail $source_y $shared_y
        footer_vias $footer $shared_y [expr {[dict get $footer high] - 0.2}] $tie_y
        wire metal2 $link $source_y [strip $tail end] $source_y 0.4
        wire metal2 [strip $tail 1] $shared_y [strip $footer 1] $shared_y 0.4
        via $link $source_y 2 3
        wire metal3 $link 0 $link $source_y
        set tie_right [expr {[dict get $footer right] + 0.2}]
        ptap [expr {$tail_x - 0.2}] $tie_right $tie_y

        # gates and tie down to their lines on metal3
        # the drops keep clear of the gate stacks
        set vbn_x [gate $tail 0]
        set vss_x [expr {$tail_x + 2.0}]
        if {$stage < 4} {
            set en_x [expr {[strip $footer 0] - 0.19}]
            wire metal1 $en_x [dict get $footer bottom] [gate $footer 0] [dict get $footer bottom] 0.16
        } else {
            set en_x [gate $footer 0]
        }
        set vbn_y [expr {[dict get $tail bottom] - 0.23}]
        set en_y [expr {[dict get $footer bottom] - 0.23}]
        wire metal1 $vbn_x [dict get $tail bottom] $vbn_x $vbn_y
        wire metal1 $en_x [dict get $footer bottom] $en_x $en_y
        foreach net {vbn en vss} xs [list $vbn_x $en_x $vss_x] ys [list $vbn_y $en_y $tie_y] {
            via $xs $ys 1 3
            wire metal3 $xs $ys $xs [dict get $lines $net]
            via $xs [dict get $lines $net] 3 4
        }

        # bias resistors, four segments in a meander under each plate
        lassign [size lane_bias] bias_w bias_l
        set segment [expr {$bias_l / 4.0}]
        foreach sign {1 -1} {
            set xs {}
            set base [expr {$sign > 0 ? 4.3 : -4.3 - $segment - 0.86}]
            for {set k 0} {$k < 4} {incr k} {
                lappend xs [resistor B$stage$sign$k $bias_w $segment [expr {$bias_x + $k * 1.2}] $base]
            }
            set near [expr {$sign > 0 ? 1 : 3}]
            set far [expr {$sign > 0 ? 3 : 1}]
            foreach pair {{0 1} {2 3}} {
                lassign $pair a b
                wire metal1 [lindex $xs $a 0] [lindex $xs $a $far] [lindex $xs $b 0] [lindex $xs $b $far] 0.16
            }
            wire metal1 [lindex $xs 1 0] [lindex $xs 1 $near] [lindex $xs 2 0] [lindex $xs 2 $near] 0.16
            set gx [lindex $xs 0 0]
            set gy [lindex $xs 0 $near]
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
            via $gx $gy 1 5
            set vx [lindex $xs 3 0]
            set vy [lindex $xs 3 $near]
            rect metal1 [expr {$vx - 0.15}] [expr {$vy - 0.15}] [expr {$vx + 0.15}] [expr {$vy + 0.15}]
            via $vx $vy 1 3
            wire metal3 $vx $vy $vx 0
        }
        via $vx 0 3 4
    }
    set end [expr {max($right, [dict get $footer right]) + 0.3}]
    dict for {net y} $lines {
        wire metal4 0 $y $end $y 0.3
    }
}

# finger classes of a row of strips: the group from its source strip, p where
# the drain strip is on; a finger between two strips of one net is a dummy
proc classes {strips} {
    set out {}
    foreach a [lrange $strips 0 end-1] b [lrange $strips 1 end] {
        if {$a eq $b} {
            lappend out dummy
            continue
        }
        if {[string index $a 0] eq "s"} {
            lassign [list $a $b] source drain
        } else {
            lassign [list $b $a] source drain
        }
        lappend out [string index $source 1][expr {$drain eq "on" ? "p" : "n"}]
    }
    return $out
}

# Gate contacts of the given classes on one side of a row, each class joined
# at its own level (0 on the contacts themselves), with a stack at its column
# for the metal4 column of the class; unused contacts grow to the minimum area.
proc gate_side {row fingers side routes columns base stacks_name} {
    upvar $stacks_name stacks
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [dict get $row $side]
    set edge [dict get $row [expr {$side eq "top" ? "high" : "low"}]]
    set used {}
    foreach {class level} $routes {
        lappend used $class
        set clusters {}
        set start -1
        for {set f 0} {$f <= [llength $fingers]} {incr f} {
            set here [expr {$f < [llength $fingers] && [lindex $fingers $f] eq $class}]
            if {$here && $start < 0} {
                set start $f
            } elseif {!$here && $start >= 0} {
                lappend clusters [list $start [expr {$f - 1}]]
                set start -1
            }
        }
        set column [dict get $columns $class]
        set xs [list $column]
        foreach cluster $clusters {
            lassign $cluster first last
            set x1 [gate $row [expr {$first + 1}]]
            set x2 [gate $row [expr {$last + 1}]]
            rect metal1 [expr {$x1 - 0.155}] [expr {$pad - 0.08}] [expr {$x2 + 0.155}] [expr {$pad + 0.08}]
            lappend xs [expr {($x1 + $x2) / 2.0}]
        }
        if {$level == 0} {
            set y [expr {$pad + $sign * 0.23}]
            rect metal1 [expr {$column - 0.1}] $pad [expr {$column + 0.1}] $y
            via $column $y 1 4
        } else {
            set y [expr {$edge + $sign * ($base + ($level - 1) * 0.8)}]
            foreach x [lrange $xs 1 end] {
                rect metal1 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] [expr {$y - $sign * 0.11}]
            }
            wire metal1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.22
            via $column $y 1 4 0.4 0
        }
        dict lappend stacks $class $y
    }
    set f 0
    foreach class $fingers {
        if {[lsearch $used $class] < 0} {
            set x [gate $row [expr {$f + 1}]]
            rect metal1 [expr {$x - 0.155}] [expr {$pad - $sign * 0.08}] [expr {$x + 0.155}] [expr {$pad + $sign * 0.27}]
        }
        incr f
    }
}

# Combiner: the three input rows 4 um apart, the upper one gated from above,
# the lower one from below and the middle one from both sides. Each gate class
# has one metal4 column down to the lower edge, where the core joins the cells.
# The drains of the outer rows nest in the gaps towards the middle row, whose
# drains reach them on metal3, and the outer arches carry op and on to the
# loads on the left. Sources run along the rows to columns on the left, up to
# the tails above.
proc comb {cell} {
    load $cell
    lassign [size comb_input] w l
    set pitch [expr {$l + 0.38}]
    set columns {ap -0.6 an 0.6 cp 1.8 cn -1.8 bp -3.3 bn 3.3}
    set source_x {sa -8.8 sb -8.2 sc -7.6}
    set row_pitch 4.7
    set top_level [expr {$row_pitch + 0.705 + 1.045 + 2 * 0.8}]
    set bottom_edge [expr {-$top_level - 0.3}]
    set stacks {}
    set sources {}
    set middle_drains {}

    # input rows: name, centre, gate side, source nets along and across it
    foreach {name centre side along across} [list \
        upper $row_pitch top sa sc \
        middle 0 both sb sc \
        lower -$row_pitch bottom sa sc] {
        set strips [dict get $::comb_rows $name]
        set fingers [classes $strips]
        set count [expr {[llength $fingers] + 2}]
        set width [expr {$count * $pitch + 0.3}]
        set y [expr {$centre - $w / 2.0 - ($side eq "top" ? 0.18 : 0.37)}]
        set row [mos $name $w $l $count [expr {-$width / 2.0}] $y $side]
        set high [dict get $row high]
        set low [dict get $row low]

        # gates
        switch $side {
            top {
                dummies $row top
                gate_side $row $fingers top {ap 0 cp 1 cn 2 an 3} $columns 1.045 stacks
            }
            bottom {
                dummies $row bottom
                gate_side $row $fingers bottom {an 0 cn 1 cp 2 ap 3} $columns 1.045 stacks
            }
            both {
                dummies $row top
                set centre_finger [lsearch $fingers dummy]
                set x [gate $row [expr {$centre_finger + 1}]]
                set left [strip $row [expr {$centre_finger + 1}]]
                set right [strip $row [expr {$centre_finger + 2}]]
                rect metal1 [expr {$left - 0.13}] [expr {$high - 0.27}] [expr {$right + 0.13}] [expr {$high - 0.07}]
                rect metal1 [expr {$x - 0.155}] [expr {$high - 0.27}] [expr {$x + 0.155}] [expr {[dict get $row top] + 0.08}]
                foreach f [list 0 [expr {$centre_finger + 1}] [expr {$count - 1}]] {
                    set xg [gate $row $f]
                    rect metal1 [expr {$xg - 0.155}] [expr {[dict get $row bottom] - 0.27}] \
                        [expr {$xg + 0.155}] [expr {[dict get $row bottom] + 0.08}]
                }
                set inner [lreplace $fingers $centre_finger $centre_finger centre]
                gate_side $row $inner top {cp 1 bp 2} $columns 0.795 stacks
                gate_side $row $inner bottom {cn 1 bn 2} $columns 0.795 stacks
            }
        }

        # sources: one net along the row on metal2, the other on metal2 too in
        # the middle row and on metal3 across the drain side of the outer rows
        set away [expr {$side eq "bottom" ? -1 : 1}]
        foreach net [list $along $across] k {0 1} {
            if {$side eq "both"} {
                set y [expr {$centre + ($k ? 0.02 : 0.45)}]
                set layer 2
            } elseif {$k == 0} {
                set y [expr {$centre + $away * 0.3}]
                set layer 2
            } else {
                set y [expr {$centre - $away * 0.3}]
                set layer 3
            }
            set xs [list [dict get $source_x $net]]
            set i 0
            foreach strip_net $strips {
                if {$strip_net eq $net} {
                    set x [strip $row [expr {$i + 1}]]
                    lappend xs $x
                    if {$layer == 2} {
                        via $x $y 1 2 0
                    } else {
                        via $x $y 1 3 0.38
                    }
                }
                incr i
            }
            wire metal$layer [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.05}] $y
            dict lappend sources $net [list [dict get $source_x $net] $y $layer]
        }

        # drains: the middle row's on metal3, the outer rows' nested towards it
        set i 0
        foreach strip_net $strips {
            if {[string index $strip_net 0] eq "o"} {
                set x [strip $row [expr {$i + 1}]]
                if {$side eq "both"} {
                    via $x [expr {$centre - 0.5}] 1 3 0.38
                    lappend middle_drains $strip_net $x
                } else {
                    set level [dict get [expr {$side eq "top" ? {op 2 on 1} : {on 2 op 1}}] $strip_net]
                    set edge [expr {$side eq "top" ? $low : $high}]
                    set y [expr {$edge - $away * (0.145 + ($level - 1) * 0.9)}]
                    set via_y [expr {$centre - $away * 0.47}]
                    via $x $via_y 1 2 0
                    wire metal2 $x [expr {$via_y + $away * 0.1}] $x $y
                    set arch_y($name,$strip_net) $y
                    lappend arch_xs($name,$strip_net) $x
                }
            }
            incr i
        }
    }

    # middle drains up to the upper arch of their net, down to the lower, or
    # both for the one that joins the two
    set loads_x [expr {[dict get $source_x sa] - 0.75}]
    foreach {net x} $middle_drains {
        set up $arch_y(upper,$net)
        set down $arch_y(lower,$net)
        set upper_outer [expr {$net eq "op"}]
        set reach_up [expr {abs($x) <= 1.2 || $upper_outer}]
        set reach_down [expr {abs($x) <= 1.2 || !$upper_outer}]
        set ends {}
        if {$reach_up} {
            lappend ends $up
            lappend arch_xs(upper,$net) $x
            via $x $up 2 3 0
        }
        if {$reach_down} {
            lappend ends $down
            lappend arch_xs(lower,$net) $x
            via $x $down 2 3 0
        }
        wire metal3 $x [expr {[tcl::mathfunc::min -0.5 {*}$ends] - 0.05}] $x [expr {[tcl::mathfunc::max -0.5 {*}$ends] + 0.05}]
    }

    # arches, the outer ones on to the loads
    foreach name {upper lower} {
        foreach net {op on} {
            set xs $arch_xs($name,$net)
            set y $arch_y($name,$net)
            if {($name eq "upper") == ($net eq "op")} {
                lappend xs $loads_x
                set output($net) $y
            }
            wire metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.3
        }
    }

    # gate columns down to the lower edge
    dict for {class ys} $stacks {
        set x [dict get $columns $class]
        wire metal4 $x [tcl::mathfunc::max {*}$ys] $x $bottom_edge 0.2
        dict set ::pins $cell $class [list metal4 $x [expr {$bottom_edge + 0.1}]]
    }

    # a second substrate tie under the lower row, which lies too far from the upper one
    ptap -7.0 7.0 [expr {$bottom_edge - 0.6}]

    # tails over the upper row, the a group with the footer, b and c above
    lassign [size comb_tail] tail_w tail_l
    lassign [size comb_footer] footer_width footer_l footer_ng
    set footer_w [expr {double($footer_width) / $footer_ng}]
    set tails [size comb_tails]
    set first_y [expr {$top_level + 0.55}]
    set second_y [expr {$first_y + $tail_w + 0.55 + 0.75}]
    set ta [mos Ta $tail_w $tail_l [dict get $tails a] -5.6 $first_y bottom 1]
    set footer [mos F $footer_w $footer_l $footer_ng [expr {[dict get $ta right] + 0.6}] $first_y bottom 1]
    set tb [mos Tb $tail_w $tail_l [dict get $tails b] -8.5 $second_y top 1]
    set tc [mos Tc $tail_w $tail_l [dict get $tails c] [expr {[dict get $tb right] + 0.6}] $second_y top 1]
    set first_source [expr {[dict get $ta low] + 0.3}]
    set first_shared [expr {[dict get $ta high] - 0.3}]
    set second_source [expr {[dict get $tb low] + 0.3}]
    set second_shared [expr {[dict get $tb high] - 0.3}]
    strip_vias $ta $first_source $first_shared
    strip_vias $tb $second_source $second_shared
    strip_vias $tc $second_source $second_shared
    set tie_y [expr {max([dict get $footer high], [dict get $tb top]) + 0.75}]
    footer_vias $footer $first_shared [expr {[dict get $footer high] - 0.2}] $tie_y
    wire metal2 [dict get $source_x sa] $first_source [strip $ta end] $first_source 0.3
    wire metal2 [strip $ta 1] $first_shared [strip $footer end-1] $first_shared 0.3
    wire metal2 [dict get $source_x sb] $second_source [strip $tb end] $second_source 0.3
    wire metal2 [strip $tc 0] $second_source [strip $tc end] $second_source 0.3
    set last [expr {[llength [dict get $tc strips]] % 2 ? "end-1" : "end"}]
    wire metal2 [strip $tb 1] $second_shared [strip $tc $last] $second_shared 0.3
    set join [strip $tc 3]
    via $join $first_shared 2 3
    via $join $second_shared 2 3
    wire metal3 $join $first_shared $join $second_shared
    ptap [expr {[dict get $source_x sa] - 0.2}] [expr {[dict get $footer right] + 0.2}] $tie_y

    # source columns up from the lowest row of each net
    foreach net {sa sb sc} top [list $first_source $second_source $second_source] {
        set x [dict get $source_x $net]
        set ys [list $top]
        foreach place [dict get $sources $net] {
            lassign $place px py layer
            lappend ys $py
            if {$layer == 2} {
                via $x $py 2 3 0
            }
        }
        if {$net ne "sc"} {
            via $x $top 2 3 0
        }
        wire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.1}] $x [expr {$top + 0.1}]
        dict set ::pins $cell $net [list metal3 $x $top]
    }
    wire metal3 [dict get $source_x sc] $second_source [strip $tc 0] $second_source
    via [strip $tc 0] $second_source 2 3

    dict set ::pins $cell vba [list metal1 [gate $ta 0] [dict get $ta bottom]]
    dict set ::pins $cell en [list metal1 [gate $footer 0] [dict get $footer bottom]]
    dict set ::pins $cell vbb [list metal1 [gate $tb 0] [dict get $tb top]]
    dict set ::pins $cell vbc [list metal1 [gate $tc 0] [dict get $tc top]]
    dict set ::pins $cell vss [list metal1 0 $tie_y]

    # loads, A B A B from the top, level with the outputs: op, vdd, vdd and
    # on at the right ends
    lassign [size comb_load] load_w load_l
    set length [expr {$load_l / 2.0 + 0.86}]
    set x0 [expr {$loads_x + 0.15 - $length}]
    set top $output(op)
    set ys [list $top [expr {$top - 1.7}] [expr {1.7 - $top}] [expr {-$top}]]
    set ends {}
    foreach yc $ys k {0 1 2 3} {
        lappend ends [resistor L$k $load_w [expr {$load_l / 2.0}] $x0 [expr {$yc - $load_w / 2.0}] 1]
    }
    lassign $ys y0 y1 y2 y3
    set left [lindex $ends 0 0]
    set right [lindex $ends 0 2]
    wire metal1 [expr {$left - 0.5}] $y0 $left $y0
    wire metal1 [expr {$left - 0.5}] $y2 $left $y2
    wire metal1 [expr {$left - 0.5}] $y0 [expr {$left - 0.5}] $y2
    foreach yc [list $y1 $y3 $y0 $y1 $y2 $y3] xc [list $left $left $right $right $right $right] {
        tap $xc $yc
    }
    wire metal2 $left $y1 $left $y3 0.3
    wire metal2 $right $y1 $right $y2 0.3
    dict set ::pins $cell op [list metal2 $right $y0]
    dict set ::pins $cell on [list metal2 $right $y3]
    dict set ::pins $cell vdd [list metal2 $right 0]
}

# Parent joins of a placed quad: the outer drain arches join on at
# centre + 1.7 on metal2, the inner ones op at centre - 0.3, whose line runs
# down on metal3 past the outer arches to the op load; returns the op line
# {x y} at the load tops and the on line {x y} 0.6 um under them.
proc quad_drains {cell dx dy} {
    set centre [expr {[dict get $::arches $cell centre] + $dx}]
    set loads [expr {[dict get $::arches $cell loads] + $dy}]
    set ys {}
    foreach net {dxp dxn dyp dyn} {
        lappend ys [expr {[dict get $::arches $cell $net] + $dy}]
    }
    lassign [lsort -real $ys] l4 l3 l2 l1
    set on_x [expr {$centre + 1.7}]
    set op_x [expr {$centre - 0.3}]
    foreach y [list $l3 $l4] {
        via $on_x $y 1 2 0.3
    }
    wire metal2 $on_x $l3 $on_x [expr {$loads - 0.6}]
    lassign [pin_at $cell [list $dx $dy 1 1] on] x y
    wire metal2 $on_x [expr {$loads - 0.6}] $x [expr {$loads - 0.6}]
    wire metal2 $x [expr {$loads - 0.6}] $x $y
    foreach y [list $l1 $l2] {
        via $op_x $y 1 2 0.3
    }
    wire metal2 $op_x $l1 $op_x $l2
    via $op_x $l1 2 3 0.4
    lassign [pin_at $cell [list $dx $dy 1 1] op] x y
    via $x $y 2 3 0.4
    wire metal3 $op_x $l1 $op_x $loads
    wire metal3 $op_x $loads $x $loads
    return [list $op_x $loads $on_x [expr {$loads - 0.6}] $l1 $l3]
}

# gate drop on metal2 from y down onto the arch of a placed quad's gate
# the pad grows away from the row, since the next arch in is 0.18 um off
proc quad_gate {cell net dx dy x y} {
    set arch [expr {[dict get $::arches $cell $net] + $dy}]
    rect metal1 [expr {$x - 0.2}] [expr {$arch - 0.1}] [expr {$x + 0.2}] [expr {$arch + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$arch - 0.07}] [expr {$x + 0.1}] [expr {$arch + 0.13}]
    wire metal2 $x [expr {$arch - 0.02}] $x $y
}

# Doubler: each half holds its squarer between the two first-rank cells that
# feed it, x on the left and y on the right, C on the left half and S on the
# right. Each first-rank cell lies under its pair of squarer couplings and
# under its input couplings above them; every bias resistor stands in a row
# under the cells and rises on metal3 to its node. The inputs run along the
# top on metal4, the supplies along the bottom, and the squarer outputs leave
# on top metal over the top edge.
proc doubler {cell} {
    load $cell
    set pair [size doubler_pair]
    set plate [expr {$pair + 1.2}]
    set upper_y [expr {$plate + 2.5}]
    set load_y [expr {$plate + 2.85}]
    set inputs_y [expr {$upper_y + $plate + 1.6}]
    set lines {vcm -28.0 vbn -28.8 en -29.6 vdd -30.4 vss -31.2}
    set input_lines {cp 45.0 cn 45.8 sp 46.6 sn 47.4}
    set out_y [expr {$inputs_y - 0.7}]
    lassign [size doubler_bias] bias_w bias_l
    set gain [size doubler_gain]
    set sum [size doubler_sum]
    set supply_drops {vss -3.0 vbn -3.8 en 3.5 vdd 0.6}

    # columns: first-rank cell, centre, x or y side of its squarer, the
    # couplings above it (name, top, node, gates), the couplings over it
    set columns [list \
        Xgc -45 x [list $gain {XCG1 cp agcp {xp yp}} {XCG2 cn agcn {xn yn}}] {XCQ1 c1p qcxp} {XCQ2 c1n qcxn} \
        Xgs -11.5 y [list $gain {XCG3 sp agsp {xp yp}} {XCG4 sn agsn {xn yn}}] {XCQ3 s1p qcyp} {XCQ4 s1n qcyn} \
        Xsum 11.5 x [list $sum {XCS1 cp asxp xp} {XCS2 cn asxn xn} {XCS3 sp asyp yp} {XCS4 sn asyn yn}] \
            {XCQ5 a1p qsxp} {XCQ6 a1n qsxn} \
        Xdif 45 y [list $sum {XCD1 cp adxp xp} {XCD2 cn adxn xn} {XCD3 sn adyp yp} {XCD4 sp adyn yn}] \
            {XCQ7 d1p qsyp} {XCQ8 d1n qsyn}]
    set squarers {Xsqc -28.25 ocp ocn Xsqs 28.25 osp osn}
    set qs {}
    set resistor 0

    foreach {name centre role inputs upper lower} $columns {
        set dx [expr {$centre - [dict get $::arches sch centre]}]
        set dy [expr {$load_y - [dict get $::arches sch loads]}]
        place sch $name $dx $dy
        set half [expr {$plate / 2.0}]
        device cap_cmim [lindex $upper 0] [expr {$centre - $half}] $upper_y [list w $pair l $pair]
        device cap_cmim [lindex $lower 0] [expr {$centre - $half}] 0 [list w $pair l $pair]
        lassign [quad_drains sch $dx $dy] op_x op_y on_x on_y

        # op onto the upper top plate, on onto the lower, through the gap
        set riser [expr {$upper_y - 0.8}]
        wire metal3 $op_x $op_y $op_x $riser
        via $op_x $riser 3 6
        rect metal6 [expr {$op_x - 0.82}] [expr {$riser - 0.82}] [expr {$op_x + 0.82}] [expr {$upper_y + 1.0}]
        set riser [expr {$plate + 0.8}]
        set on_riser [expr {$centre + 3.2}]
        wire metal2 $on_x $on_y $on_riser $on_y
        wire metal2 $on_riser $on_y $on_riser $riser
        via $on_riser $riser 2 6
        rect metal6 [expr {$on_riser - 0.82}] [expr {$plate - 1.0}] [expr {$on_riser + 0.82}] [expr {$riser + 0.82}]

        # squarer feeds from the plates' sides towards the squarer
        set toward [expr {$role eq "x" ? 1 : -1}]
        set edge [expr {$centre + $toward * 5.6}]
        dict set qs [expr {$centre < 0 ? "c" : "s"}] $role up [list [lindex $upper 2] $edge]
        dict set qs [expr {$centre < 0 ? "c" : "s"}] $role down [list [lindex $lower 2] $edge]

        # input couplings, the x gates' row first, and their drops
        set size [lindex $inputs 0]
        set side [expr {$size + 1.2}]
        set mirror [expr {$role eq "x" ? 1 : -1}]
        set nodes [list [lindex $upper 2] [expr {-9.5 * $mirror}] [expr {$upper_y + 5.0}] plate \
            [lindex $lower 2] [expr {$role eq "x" ? 8.5 : -10.0}] 5.0 plate]
        set row 0
        foreach {left right} [lrange $inputs 1 end] {
            set y [expr {$inputs_y + $row * ($side + 0.6)}]
            foreach cap [list $left $right] x [list [expr {$centre - 0.15 - $side}] [expr {$centre + 0.15}]] \
                sign {-1 1} {
                lassign $cap cap_name top node gates
                device cap_cmim $cap_name $x $y [list w $size l $size]
                foreach gate $gates {
                    set drop [expr {$centre + [dict get {xp -3.5 yp -2.3 xn 1.2 yn 0.45} $gate]}]
                    via $drop [expr {$y + 0.5}] 2 5
                    quad_gate sch $gate $dx $dy $drop [expr {$y + 0.5}]
                }
                if {[llength $inputs] == 3} {
                    set node_x [expr {$sign < 0 ? -5.9 : 4.9}]
                } else {
                    set node_x [dict get {-1 {-5.9 -2.3} 1 {1.3 4.9}} $sign]
                    set node_x [lindex $node_x $row]
                }
                set mode [expr {$sign < 0 && ($role eq "y" || $node_x > -5.0) ? "lifted" : "direct"}]
                if {$role eq "y" && $node_x == -5.9} {
                    set node_x -6.2
                }
                lappend nodes $node $node_x [expr {$y + $side - 1.0}] $mode

                # input top: straight up past the upper row, or out sideways
                set top_x [expr {$x + $side / 2.0}]
                if {$row == [llength $inputs] / 2 - 1} {
                    set via_y [expr {$y + $side + 0.6}]
                    set plate_top [expr {$y + $side - 0.8}]
                    via $top_x $via_y 4 6
                    rect metal6 [expr {$top_x - 0.82}] [expr {$plate_top - 0.2}] [expr {$top_x + 0.82}] [expr {$via_y + 0.82}]
                } else {
                    set top_x [expr {$centre + $sign * 8.6}]
                    set via_y [expr {$y + $side / 2.0}]
                    via $top_x $via_y 4 6
                    set inner [expr {$sign < 0 ? $x + 1.0 : $x + $side - 1.0}]
                    rect metal6 $top_x [expr {$via_y - 0.82}] $inner [expr {$via_y + 0.82}]
                }
                set line [dict get $input_lines $top]
                wire metal5 $top_x $via_y $top_x $line 0.4
                via $top_x $line 4 5
            }
            incr row
        }

        # Bias resistors in the row under the cells, up to their nodes. A riser
        # that would cross the squarer feeds or the op line goes on metal4 above 8 um.
        foreach {node offset reach mode} $nodes {
            set x [expr {$centre + $offset}]
            lassign [bias R$resistor $bias_w $bias_l [expr {$x - 2.65}] -27.2] vx vy nx ny
            incr resistor
            rect metal1 [expr {$nx - 0.15}] [expr {$ny - 0.15}] [expr {$nx + 0.15}] [expr {$ny + 0.15}]
            via $nx $ny 1 3
            if {$mode eq "plate"} {
                set inside [expr {$centre + ($offset < 0 ? -5.0 : 5.0)}]
                wire metal3 $nx $ny $nx $reach
                via $nx $reach 3 4
                wire metal4 $nx $reach $inside $reach 0.3
                via $inside $reach 4 5
            } elseif {$mode eq "lifted"} {
                wire metal3 $nx $ny $nx 8.0
                via $nx 8.0 3 4
                wire metal4 $nx 8.0 $nx $reach
                via $nx $reach 4 5
            } else {
                wire metal3 $nx $ny $nx $reach
                via $nx $reach 3 5
            }
            rect metal1 [expr {$vx - 0.15}] [expr {$vy - 0.15}] [expr {$vx + 0.15}] [expr {$vy + 0.15}]
            via $vx $vy 1 3
            wire metal3 $vx $vy $vx [dict get $lines vcm]
            via $vx [dict get $lines vcm] 3 4
        }

        # supplies down to their lines
        supplies sch $dx $dy $centre $supply_drops $lines
    }

    # squarers, x couplings on the left and y on the right
    foreach {name centre op_net on_net} $squarers {
        set side [expr {$centre < 0 ? "c" : "s"}]
        set dx [expr {$centre - [dict get $::arches sc centre]}]
        set dy [expr {$load_y - [dict get $::arches sc loads]}]
        place sc $name $dx $dy
        lassign [quad_drains sc $dx $dy] op_x op_y on_x on_y l1 l3
        set feeds [list x up xp -3.5 24.8 x down xn -1.2 24.0 y up yp 1.2 24.8 y down yn 0.45 24.0]
        foreach {role which gate offset y} $feeds {
            lassign [dict get $qs $side $role $which] net edge
            set drop [expr {$centre + $offset}]
            quad_gate sc $gate $dx $dy $drop $y
            via $drop $y 2 3
            if {$which eq "up"} {
                via $edge $y 3 5
                wire metal3 $edge $y $drop $y
            } else {
                set bend [expr {$centre + ($role eq "x" ? -7.0 : 6.6)}]
                via $edge 11.0 3 5
                wire metal3 $edge 11.0 $bend 11.0
                wire metal3 $bend 11.0 $bend $y
                wire metal3 $bend $y $drop $y
            }
        }

        # outputs up on metal4, then top metal over the top edge
        foreach x [list $op_x $on_x] y [list $l1 $l3] net [list $op_net $on_net] top_x [list [expr {$centre - 1.5}] [expr {$centre + 2.0}]] {
            via $x $y [expr {$x == $op_x ? 3 : 2}] 4
            wire metal4 $x $y $x $out_y 0.3
            wire metal4 $x $out_y $top_x $out_y 0.3
            via $top_x $out_y 4 6
            set top [expr {[dict get $input_lines sn] + 1.5}]
            wire metal6 $top_x $out_y $top_x $top 1.64
            dict set ::pins $cell $net [list metal6 $top_x $top]
        }
        supplies sc $dx $dy $centre $supply_drops $lines
    }

    # lines and their pins
    set left -58.0
    set right 58.0
    dict for {net y} [dict merge $lines $input_lines] {
        wire metal4 $left $y $right $y 0.3
        dict set ::pins $cell $net [list metal4 [expr {$left + 0.2}] $y]
    }
}

# supply pins of a placed quad down to their lines on metal3
proc supplies {cell dx dy centre drops lines} {
    foreach {net offset} $drops {
        set x [expr {$centre + $offset}]
        lassign [dict get $::pins $cell $net] layer px py
        if {$net eq "en"} {
            set x [expr {$px + $dx}]
        }
        set y [expr {$py + $dy}]
        if {$net eq "vdd"} {
            set y [expr {[dict get $::arches $cell loads] + $dy}]
            via $x $y 2 3
        } else {
            # off the gate bar and tie rail towards the outside, clear of the strips
            set y [expr {$y + ($net eq "vss" ? -0.07 : 0.07)}]
            via $x $y 1 3
        }
        wire metal3 $x $y $x [dict get $lines $net]
        via $x [dict get $lines $net] 3 4
    }
}

# drain line up to a topvia beside a coupling, and the top metal onto its plate
proc riser {x y plate_x} {
    via $x $y 2 6
    rect metal6 $x [expr {$y - 0.82}] $plate_x [expr {$y + 0.82}]
}

# rppd of three segments in a meander; returns its two ends {x y x y}, lower first
proc bias {name w l x y} {
    set segment [expr {$l / 3.0}]
    set ends {}
    for {set k 0} {$k < 3} {incr k} {
        lappend ends [resistor $name$k $w $segment [expr {$x + $k * 1.2}] $y]
    }
    wire metal1 [lindex $ends 0 2] [lindex $ends 0 3] [lindex $ends 1 2] [lindex $ends 1 3] 0.16
    wire metal1 [lindex $ends 1 0] [lindex $ends 1 1] [lindex $ends 2 0] [lindex $ends 2 1] 0.16
    return [list [lindex $ends 0 0] [lindex $ends 0 1] [lindex $ends 2 2] [lindex $ends 2 3]]
}

# a drawn cell placed with its own point (0, 0) at (dx, dy), mirrored in x
# where fx is -1 and in y where fy is -1
proc place {cell name dx dy {fx 1} {fy 1}} {
    lassign $::bbox($cell) x1 y1 x2 y2
    box values 0 0 0 0
    getcell $cell
    identify $name
    if {$fx < 0} {
        sideways
    }
    if {$fy < 0} {
        upsidedown
    }
    set left [expr {$fx > 0 ? $x1 + $dx : $dx - $x2}]
    set low [expr {$fy > 0 ? $y1 + $dy : $dy - $y2}]
    move to [um $left] [um $low]
    select clear
}

# a point of a placed cell {dx dy fx fy}
proc at {placement x y} {
    lassign $placement dx dy fx fy
    return [list [expr {$dx + $fx * $x}] [expr {$dy + $fy * $y}]]
}

proc pin_at {cell placement net} {
    lassign [dict get $::pins $cell $net] layer x y
    return [at $placement $x $y]
}

# The supplies and biases stay in labelled pieces at the cells' own pins;
# the level above joins them.
proc piece {net layer x y} {
    dict lappend ::pieces $net [list $layer $x $y]
}

# Lo core: the combiner cells in a 2 x 2 group, P0 and P90 on one diagonal,
# each turned so that its gate columns face the channel across the middle and
# its outputs face its own lane, so the four phase routes are mirror images.
proc lo_core {cell} {
    load $cell
    set ::pieces {}
    # the lower row stands 0.6 um further out, so that its gate columns pass
    # between those of the upper row
    set upper 16.1
    set lower 16.7
    set row 10.95
    set cells [list \
        Xp0 [list -$upper $row 1 1] {kcp kcn kcp kcn vcm vcm} ab {vbk vbk vbk} Xl0 l0 \
        Xp45 [list $upper $row -1 1] {kcp kcn ksp ksn ksp ksn} bc {vb45c vb45s vb45s} Xl45 l45 \
        Xp135 [list -$lower -$row 1 -1] {kcn kcp ksp ksn ksp ksn} bc {vbk vbk vbk} Xl135 l135 \
        Xp90 [list $lower -$row -1 -1] {ksp ksn ksp ksn vcm vcm} ab {vbk vbk vbk} Xl90 l90]
    set lines {kcp 1.2 ksp 0.6 vcm 0 ksn -0.6 kcn -1.2}
    set risers {kcp -1.5 kcn -0.5 ksp 0.5 ksn 1.5}
    set levels {kcp -28.3 kcn -29.5 ksp -29.5 ksn -28.3}
    set reach {}

    # combiner group, gate columns down or up to their channel lines
    foreach {name placement gates join biases lane_name lane_out} $cells {
        place comb $name {*}$placement
        lassign $placement dx dy fx fy
        foreach class {ap an bp bn cp cn} net $gates {
            lassign [pin_at comb $placement $class] x y
            set y [expr {$y - $fy * 0.1}]
            set line [dict get $lines $net]
            wire metal4 $x $y $x $line
            via $x $line 3 4 0.3
            dict lappend reach $net $x
        }

        # group sources joined as the parent wants them
        if {$join eq "ab"} {
            lassign [pin_at comb $placement sa] x1 y1
            lassign [pin_at comb $placement sb] x2
        } else {
            lassign [pin_at comb $placement sb] x1 y1
            lassign [pin_at comb $placement sc] x2
        }
        wire metal3 $x1 $y1 $x2 $y1

        foreach class {vba vbb vbc} net $biases {
            piece $net metal1 {*}[pin_at comb $placement $class]
        }
        piece en metal1 {*}[pin_at comb $placement en]
        piece vss metal1 {*}[pin_at comb $placement vss]
        piece vdd metal2 {*}[pin_at comb $placement vdd]

        # lane beside the cell, level with its row, input end towards the group
        set edge [expr {$dx + $fx * [lindex $::bbox(comb) 0]}]
        set lane [list [expr {$edge - $fx * 2.15}] [expr {$fy * 18.1}] [expr {-$fx}] $fy]
        place lane $lane_name {*}$lane

        # phase route: p out, along and up onto the lane input, n straight out and up
        lassign [pin_at comb $placement op] px py
        lassign [pin_at comb $placement on] nx ny
        lassign [pin_at lane $lane ip] ix iy
        lassign [pin_at lane $lane in] jx jy
        set bend [expr {$edge - $fx * 1.0}]
        via $px $py 2 3
        via $nx $ny 2 3
        wire metal3 $px $py $bend $py
        wire metal3 $bend $py $bend $iy
        wire metal3 $bend $iy $ix $iy
        wire metal3 $nx $ny $jx $ny
        wire metal3 $jx $ny $jx $jy

        piece ${lane_out}p metal2 {*}[pin_at lane $lane op]
        piece ${lane_out}n metal2 {*}[pin_at lane $lane on]
        foreach net {vdd vbn vcm en vss} {
            piece $net metal4 {*}[pin_at lane $lane $net]
        }
    }

    # doubler under the couplings, its outputs straight up onto their plates
    set doubler [list 0 -99.72 1 1]
    place doubler Xdbl {*}$doubler
    foreach net {cp cn sp sn vcm vbn en vdd vss} {
        piece $net metal4 {*}[pin_at doubler $doubler $net]
    }
    # a p plate lies left of its doubler pin and an n plate right of it
    set plate_y -49.0
    foreach net {ocp ocn osp osn} node {kcp kcn ksp ksn} name {XCK1 XCK2 XCK3 XCK4} \
        side {p n p n} signal {c c s s} {
        lassign [pin_at doubler $doubler $net] x y
        set w [dict get [size core_coupling] $signal]
        set left [expr {$side eq "p" ? $w - 0.05 : 1.25}]
        set tap [expr {$side eq "p" ? $w + 0.9 : 0.3}]
        set top [expr {$plate_y + $w + 1.2}]
        set x0 [expr {$x - $left}]
        device cap_cmim $name $x0 $plate_y [list w $w l $w]
        wire metal6 $x $y $x [expr {$plate_y + 3.0}] 1.64

        # bottom plate from its corner up to the level of its riser
        set corner [expr {$x0 + $tap}]
        set level [dict get $levels $node]
        set riser [dict get $risers $node]
        via $corner [expr {$top - 0.3}] 4 5
        wire metal4 $corner [expr {$top - 0.3}] $corner $level
        wire metal4 $corner $level $riser $level
        wire metal4 $riser $level $riser [dict get $lines $node]
        via $riser [dict get $lines $node] 3 4
        dict lappend reach $node $riser
    }

    # channel lines over the columns that reach them
    dict for {net xs} $reach {
        set y [dict get $lines $net]
        wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
    piece vcm metal3 0 0

    # gate bias of the shared nodes, lying under their lines
    foreach node {kcp kcn ksp ksn} name {XRB1 XRB2 XRB3 XRB4} x {-26.0 -25.0 5.14 6.14} \
        y {-30.6 -32.2 -32.2 -30.6} {
        lassign [resistor $name {*}[size core_bias] $x $y 1] x1 y1 x2 y2
        set near [expr {$x < 0 ? $x1 : $x2}]
        set far [expr {$x < 0 ? $x2 : $x1}]
        set level [dict get $levels $node]
        rect metal1 [expr {$near - 0.15}] [expr {$y1 - 0.15}] [expr {$near + 0.15}] [expr {$y1 + 0.15}]
        rect metal1 [expr {$far - 0.15}] [expr {$y1 - 0.15}] [expr {$far + 0.15}] [expr {$y1 + 0.15}]
        via $near $y1 1 3
        wire metal3 $near $y1 $near $level
        via $near $level 3 4
        piece vcm metal1 $far $y1
    }

    dict for {net places} $::pieces {
        foreach place $places {
            pin $net {*}$place
        }
    }
}

proc label_pins {cell} {
    load $cell
    if {[dict exists $::pins $cell]} {
        dict for {net place} [dict get $::pins $cell] {
            pin $net {*}$place
        }
    }
}

proc write_cell {cell} {
    load $cell
    select top cell
    set ::bbox($cell) [box values]
    select clear
    label_pins $cell
    gds write $::out_dir/$cell.gds
}

# a cell used below a level loses its labels, so only the top cell names nets
proc unlabel {cell} {
    load $cell
    box values {*}[lmap value $::bbox($cell) {um $value}]
    erase labels
}

if {[catch {
    quad sc sc {M1 M2 M3 M4}
    write_cell sc
    unlabel sc
    quad sch sch {M1 M3 M2 M4}
    write_cell sch
    unlabel sch
    lane lane
    write_cell lane
    comb comb
    write_cell comb
    doubler doubler
    write_cell doubler
    foreach cell {comb lane doubler} {
        unlabel $cell
    }
    lo_core lo_core
    write_cell lo_core
} message]} {
    puts stderr "lo_core.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
