set out_dir build/layout
file mkdir $out_dir

# drawing primitives, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A landing of 0.3 x 0.5 um meets the minimum metal area of 0.144 um2 where
# nothing else joins the pad.
proc via {cut x y {length 0.3}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set half [expr {$length / 2.0}]
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    }
    pad $cut $x $y 0.2
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# every port leaves its cell on a metal4 column down to the lower edge
proc drop {net x y {cut {}}} {
    if {$cut ne ""} {
        via $cut $x $y
    }
    vwire metal4 $x $y $::pin_edge
    set positions {}
    if {[dict exists $::pins $::cell $net]} {
        set positions [dict get $::pins $::cell $net]
    }
    dict set ::pins $::cell $net [linsert $positions end [list $x $::pin_edge]]
    box values [um [expr {$x - 0.1}]] [um [expr {$::pin_edge - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$::pin_edge + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c metal4
    port make
}

# cells and their pins

proc begin {cell edge} {
    load $cell
    set ::cell $cell
    set ::pin_edge $edge
    dict set ::pins $cell {}
}

proc finish {} {
    select top cell
    set ::bbox($::cell) [box values]
    set ::edge($::cell) $::pin_edge
    select clear
}

# labels of a cell that is used below a level go, so only the top cell names nets
proc unlabel {cell} {
    load $cell
    box values {*}[lmap value $::bbox($cell) {um $value}]
    erase labels
}

# a drawn cell with its origin at (x, y), flipped by "sideways" (left to
# right) or "upsidedown"; returns its pins by port name
proc child {cell name x y {flip {}}} {
    lassign $::bbox($cell) x1 y1 x2 y2
    box values [um [expr {$x + $x1}]] [um [expr {$y + $y1}]] [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    getcell $cell
    identify $name
    if {$flip ne ""} {
        select cell $name
        $flip
        move to [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    }
    select clear
    set placed {}
    dict for {port positions} [dict get $::pins $cell] {
        foreach position $positions {
            lassign $position px py
            if {$flip eq "sideways"} {
                set px [expr {$x1 + $x2 - $px}]
            } elseif {$flip eq "upsidedown"} {
                set py [expr {$y1 + $y2 - $py}]
            }
            dict lappend placed $port [list [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
    return $placed
}

proc size {key} {
    return [dict get $::sizes $key]
}

# kit generators, placed by centre

proc place {generator name cx cy parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# offset of the diffusion from the generated cell's centre, away from its gate contact
proc contact_offset {w nf} {
    return [expr {$nf == 1 && $w < 0.3 ? 0.0 : 0.095}]
}

# nMOS with its gate contacts on one side, "down" or "up"
proc nmos {name cx cy w l nf gate {strip_vias 100}} {
    set top [expr {$gate eq "up"}]
    set own [expr {$nf == 1 && $w < 0.3}]
    set offset [contact_offset $w $nf]
    place sg13_lv_nmos $name $cx $cy [list w $w l $l nf $nf guard 0 conn_gates [expr {$nf > 1}] \
        viagate 0 topc [expr {$top && !$own}] botc [expr {!$top && !$own}] \
        viasrc $strip_vias viadrn $strip_vias]
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    if {$top} {
        set low [expr {$cy - $offset - $w / 2.0}]
        set high [expr {$cy - $offset + $w / 2.0}]
        set bar [list [expr {$high + 0.14}] [expr {$high + 0.30}]]
    } else {
        set low [expr {$cy + $offset - $w / 2.0}]
        set high [expr {$cy + $offset + $w / 2.0}]
        set bar [list [expr {$low - 0.30}] [expr {$low - 0.14}]]
    }

    # Under 0.3 um the kit's gate contact comes within 0.18 um of the drain and
    # source metal, so the gate is contacted here, 0.37 um off the diffusion.
    if {$own} {
        set half [expr {$l / 2.0}]
        if {$top} {
            set bar [list [expr {$high + 0.37}] [expr {$high + 0.53}]]
            rect poly [expr {$cx - $half}] $high [expr {$cx + $half}] [expr {$high + 0.6}]
        } else {
            set bar [list [expr {$low - 0.53}] [expr {$low - 0.37}]]
            rect poly [expr {$cx - $half}] [expr {$low - 0.6}] [expr {$cx + $half}] $low
        }
        set y [expr {[tcl::mathfunc::double [lindex $bar 0]] + 0.08}]
        rect metal1 [expr {$cx - 0.15}] [expr {$y - 0.18}] [expr {$cx + 0.15}] [expr {$y + 0.18}]
        pad pc $cx $y 0.16
    }
    return [dict create strips $strips diffusion [list $low $high] bar $bar side $gate w $w]
}

# The gate runs straight away from its first contact and then sideways to a
# via1 at x, since a bar carried past the strips would come within 0.18 um of
# a narrow device's contacts.
proc gate_tap {device x} {
    lassign [dict get $device bar] y1 y2
    set strips [dict get $device strips]
    set finger [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
    if {[dict get $device side] eq "up"} {
        set y [expr {$y2 + 0.32}]
    } else {
        set y [expr {$y1 - 0.32}]
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$finger - 0.15}] [expr {min($middle, $y)}] [expr {$finger + 0.15}] [expr {max($middle, $y)}]
    hwire metal1 $x $finger $y 0.2
    via via1 $x $y
    return $y
}

# metal1 on the strips of a narrow device, away from the gate, for the minimum area
proc strip_metal {device} {
    lassign [dict get $device diffusion] low high
    foreach x [dict get $device strips] {
        if {[dict get $device side] eq "up"} {
            rect metal1 [expr {$x - 0.1}] [expr {$low - 0.45}] [expr {$x + 0.1}] [expr {$low + 0.1}]
        } else {
            rect metal1 [expr {$x - 0.1}] [expr {$high - 0.1}] [expr {$x + 0.1}] [expr {$high + 0.45}]
        }
    }
}

# via2 onto the strips picked by parity (0 even, 1 odd), joined by a metal3 strap at y
proc strap {device parity y {extend {}}} {
    set xs {}
    set k 0
    foreach x [dict get $device strips] {
        if {$k % 2 == $parity} {
            via via2 $x $y
            lappend xs $x
        }
        incr k
    }
    lappend xs {*}$extend
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

proc ptap_band {x1 x2 y} {
    rect ptap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    hwire metal1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.4
}

# a row of {name size gate strip-nets}, gates toward the channel; returns taps and last strip
proc device_row {devices x edge side} {
    set taps {}
    set last $x
    foreach {name key gate nets} $devices {
        lassign [dict values [size $key]] w l nf
        set pitch [expr {$l + 0.38}]
        set first [expr {$x + 0.6}]
        set centre_x [expr {$first + $nf / 2.0 * $pitch}]
        set offset [contact_offset $w $nf]
        if {$side eq "down"} {
            set centre_y [expr {$edge + $w / 2.0 - $offset}]
            set middle [expr {$edge + $w / 2.0}]
        } else {
            set centre_y [expr {$edge - $w / 2.0 + $offset}]
            set middle [expr {$edge - $w / 2.0}]
        }
        # Metal2 along every strip coupled each drain to its source strips,
        # so a wide device takes its via1 at the strip end next to the channel.
        # The generator reads +1 as one via at the south end and -1 as one at
        # the north end; passed through expr, +1 loses its sign.
        if {$w < 0.6} {
            set device [nmos $name $centre_x $centre_y $w $l $nf $side]
            strip_metal $device
        } elseif {$side eq "down"} {
            set device [nmos $name $centre_x $centre_y $w $l $nf $side +1]
            set middle [expr {[lindex [dict get $device diffusion] 0] + 0.2}]
        } else {
            set device [nmos $name $centre_x $centre_y $w $l $nf $side -1]
            set middle [expr {[lindex [dict get $device diffusion] 1] - 0.2}]
        }
        if {[llength $nets] != $nf + 1} {
            error "$name: [llength $nets] strip nets for $nf fingers"
        }
        lappend taps $gate $x [gate_tap $device $x]
        foreach strip [dict get $device strips] net $nets {
            lappend taps $net $strip $middle
            set last $strip
        }
        set x [expr {$last + 0.7}]
    }
    return [list $taps $last]
}

# Metal3 tracks from the top down; an entry may hold short nets side by side.
# Risers are metal2 of 0.2 um, because wider parallel lines need 0.24 um of space.
proc channel {taps tracks top reach} {
    set y $top
    set rows {}
    foreach entry $tracks {
        foreach net $entry {
            dict set rows $net $y
        }
        set y [expr {$y - 0.6}]
    }
    set spans {}
    foreach {net x tap_y} $taps {
        if {![dict exists $rows $net]} {
            error "$::cell: no track for $net"
        }
        set track_y [dict get $rows $net]
        vwire metal2 $x $tap_y $track_y 0.2
        via via2 $x $track_y
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[dict exists $reach $net]} {
            lappend xs [dict get $reach $net]
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.3)}]
        hwire metal3 $low $high [dict get $rows $net]
    }
    return [dict filter $rows script {net y} {dict exists $spans $net}]
}

# Source-coupled cell. The lower channel takes its tracks in reverse, so the
# drains of both rows lie on the tracks next to them. Each input device is split in halves on the diagonals
# of two rows (A B C D over D C B A), so the four share one centroid, and each
# load is two parallel rppd fingers in the order A B B A. Nets that leave the
# cell or join the two channels run on metal4 columns, at the left or, for the
# nets in "inner", among the devices.
proc draw_pair_cell {cell spec} {
    begin $cell 0
    set columns [dict get $spec columns]
    set ports $::ports($cell)
    set reach {}
    set k 0
    foreach net $columns {
        if {$net ne "-"} {
            dict set reach $net [expr {0.6 * $k}]
        }
        incr k
    }
    set x0 [expr {0.6 * $k + 0.6}]
    set top [dict get $spec top]
    set bottom [dict get $spec bottom]
    set upper [dict get $spec upper]
    set lower [lreverse [dict get $spec lower]]

    # rows and channels
    set first_track -1.0
    set lower_top [expr {$first_track - 0.6 * [llength $upper]}]
    set last_track [expr {$lower_top - 0.6 * ([llength $lower] - 1)}]
    set bottom_edge [expr {$last_track - 0.8}]
    lassign [device_row $top $x0 0 down] top_taps top_right
    lassign [device_row $bottom $x0 $bottom_edge up] bottom_taps bottom_right
    if {[dict exists $spec inner]} {
        set order {}
        if {[dict exists $spec order]} {
            set order [dict get $spec order]
        }
        set reach [inner_columns $reach [dict get $spec inner] [concat $top_taps $bottom_taps] $order]
    }
    set upper_rows [channel $top_taps $upper $first_track $reach]
    set lower_rows [channel $bottom_taps $lower $lower_top $reach]

    # tail and footer above the top row
    set tallest 0
    foreach {name key gate nets} $top {
        set tallest [expr {max($tallest, [dict get [size $key] w])}]
    }
    set tail_size [size [dict get $spec tail]]
    set tail_w [dict get $tail_size w]
    set tail_edge [expr {$tallest + 2.4}]
    set tail_y [expr {$tail_edge + $tail_w / 2.0 - [contact_offset $tail_w 2]}]
    set low_strap [expr {$tail_edge + 0.75}]
    set high_strap [expr {$tail_edge + $tail_w - 0.75}]
    set tail_first [expr {$x0 + 0.6}]
    set tail_nf [dict get $tail_size nf]
    set tail_pitch [expr {[dict get $tail_size l] + 0.38}]
    set tail [nmos M5 [expr {$tail_first + $tail_nf / 2.0 * $tail_pitch}] $tail_y {*}[dict values $tail_size] down]
    set footer_size [size [dict get $spec footer]]
    set footer_first [expr {[lindex [dict get $tail strips] end] + 1.3}]
    set footer_nf [dict get $footer_size nf]
    set footer_pitch [expr {[dict get $footer_size l] + 0.38}]
    set footer_x [expr {$footer_first + $footer_nf / 2.0 * $footer_pitch}]
    set footer_y [expr {$tail_edge + [dict get $footer_size w] / 2.0 - [contact_offset [dict get $footer_size w] 2]}]
    set footer [nmos M6 $footer_x $footer_y {*}[dict values $footer_size] down]
    strap $tail 1 $low_strap [dict get $reach cs]
    strap $tail 0 $high_strap [lindex [dict get $footer strips] end-1]
    strap $footer 1 $high_strap
    strap $footer 0 $low_strap
    via via3 [dict get $reach cs] $low_strap
    set bar_y [gate_tap $tail $x0]
    via via2 $x0 $bar_y 0.5
    hwire metal3 [dict get $reach vbn] $x0 $bar_y
    set footer_tap [expr {$footer_first - 0.6}]
    gate_tap $footer $footer_tap
    set en_y [expr {$bar_y - 0.7}]
    vwire metal2 $footer_tap $bar_y $en_y
    via via2 $footer_tap $en_y 0.5
    hwire metal3 [dict get $reach en] $footer_tap $en_y

    # substrate tap and ground
    set footer_right [lindex [dict get $footer strips] end]
    set tap_y [expr {$tail_edge + max($tail_w, [dict get $footer_size w]) + 1.0}]
    set band_right [expr {max($top_right, $bottom_right, $footer_right) + 0.6}]
    ptap_band [expr {[dict get $reach vss] - 0.4}] $band_right $tap_y
    vwire metal2 $footer_right $footer_y $tap_y 0.2
    via via1 $footer_right $tap_y
    via via1 [dict get $reach vss] $tap_y 0.5
    via via2 [dict get $reach vss] $tap_y 0.5

    # loads, A B B A
    set load [size [dict get $spec load]]
    set head [expr {[dict get $load l] / 2.0 + 0.24}]
    set right [expr {max($top_right, $bottom_right, $footer_right, [tcl::mathfunc::max {*}[dict values $reach]]) + 2.0}]
    set centre_y [expr {($first_track + $last_track) / 2.0}]
    set xs {}
    foreach k {0 1 2 3} name {R1a R2a R2b R1b} {
        set x [expr {$right + 1.5 * $k}]
        lappend xs $x
        place rppd $name $x $centre_y [list {*}$load bar 0 guard 0]
        foreach y [list [expr {$centre_y + $head}] [expr {$centre_y - $head}]] {
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
        }
        via via2 $x [expr {$centre_y + $head}]
    }
    set load_top [expr {$centre_y + $head}]
    set load_low [expr {$centre_y - $head}]
    set load_lower [expr {$load_low - 0.76}]
    hwire metal3 [lindex $xs 0] [expr {[lindex $xs end] + 0.6}] $load_top
    foreach x [list [lindex $xs 0] [lindex $xs 3]] {
        via via2 $x $load_low
    }
    hwire metal3 [lindex $xs 0] [lindex $xs 3] $load_low
    foreach x [list [lindex $xs 1] [lindex $xs 2]] {
        vwire metal2 $x $load_low $load_lower
        via via2 $x $load_lower
    }
    hwire metal3 [lindex $xs 1] [lindex $xs 2] $load_lower

    # columns and pins
    set deepest 0
    foreach {name key gate nets} $bottom {
        set deepest [expr {max($deepest, [dict get [size $key] w])}]
    }
    set low_tap [expr {$bottom_edge - $deepest - 1.0}]
    ptap_band [expr {[dict get $reach vss] - 0.4}] $band_right $low_tap
    via via1 [dict get $reach vss] $low_tap 0.5
    via via2 [dict get $reach vss] $low_tap 0.5
    via via3 [dict get $reach vss] $low_tap 0.5
    set ::pin_edge [expr {min($low_tap - 1.0, $load_lower - 1.0)}]
    set tied {}
    if {[dict exists $spec tied]} {
        set ::pin_edge [expr {$::pin_edge - 2.4}]
        foreach net [dict get $spec tied] offset {0.6 1.8} {
            dict set tied $net [expr {$::pin_edge + $offset}]
        }
    }
    set starts [dict create cs $low_strap vbn $bar_y en $en_y vss $tap_y]
    set joint [expr {$tap_y + 1.2}]
    if {[lsearch $columns vdd] >= 0} {
        dict set starts vdd $joint
    }
    foreach net [dict keys $reach] {
        set x [dict get $reach $net]
        set ys {}
        foreach rows [list $upper_rows $lower_rows] {
            if {[dict exists $rows $net]} {
                lappend ys [dict get $rows $net]
                via via3 $x [dict get $rows $net]
            }
        }
        if {[dict exists $starts $net]} {
            lappend ys [dict get $starts $net]
            switch $net {
                cs {}
                vdd {via via4 $x $joint}
                vss {via via3 $x $tap_y 0.5}
                default {via via3 $x [dict get $starts $net]}
            }
        }
        if {[dict exists $tied $net]} {
            lappend ys [dict get $tied $net]
            via via4 $x [dict get $tied $net]
            vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        } elseif {[lsearch $ports $net] >= 0} {
            drop $net $x [tcl::mathfunc::max {*}$ys]
        } else {
            vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
    }
    set supply [expr {[lindex $xs end] + 0.6}]
    via via3 $supply $load_top
    drop vdd $supply $load_top

    # a second vdd column, for the trim switches, joins on metal5 over the top
    if {[dict exists $starts vdd]} {
        vwire metal4 $supply $load_top $joint
        via via4 $supply $joint
        hwire metal5 [dict get $reach vdd] $supply $joint
    }
    via via3 [expr {[lindex $xs 0] + 0.75}] $load_low
    drop op [expr {[lindex $xs 0] + 0.75}] $load_low
    via via3 [expr {[lindex $xs 1] + 0.75}] $load_lower
    drop on [expr {[lindex $xs 1] + 0.75}] $load_lower

    # drains that are the outputs meet the load drops on metal5 near the edge
    foreach net {op on} k {0 1} {
        if {[dict exists $tied $net]} {
            set x [expr {[lindex $xs $k] + 0.75}]
            set y [dict get $tied $net]
            via via4 $x $y
            hwire metal5 [dict get $reach $net] $x $y
        }
    }
    finish
}

# Columns among the devices: each net's column stands at the lowest, mean or
# highest x of its taps, moved right where it would come within 1.8 um of the
# one before, since a differential pair on neighbouring columns sees their
# coupling doubled. Nets named in "order" take their places in that order, so
# the nets that the parent joins stand side by side, and a "-" there leaves
# one more slot free before the next.
proc inner_columns {reach nets taps {order {}}} {
    set named {}
    set apart {}
    set wide 0
    foreach net $order {
        if {$net eq "-"} {
            set wide 1
            continue
        }
        lappend named $net
        if {$wide} {
            lappend apart $net
        }
        set wide 0
    }
    set places {}
    dict for {net place} $nets {
        set xs {}
        foreach {tap x y} $taps {
            if {$tap eq $net} {
                lappend xs $x
            }
        }
        switch $place {
            low {set x [tcl::mathfunc::min {*}$xs]}
            high {set x [tcl::mathfunc::max {*}$xs]}
            mean {set x [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]}
        }
        lappend places [list $net [expr {round($x / 0.6) * 0.6}]]
    }
    set places [lsort -real -index 1 $places]
    set next 0
    set k 0
    foreach place $places {
        if {[lsearch $named [lindex $place 0]] >= 0} {
            lset places $k 0 [lindex $named $next]
            incr next
        }
        incr k
    }
    set last -100.0
    foreach place $places {
        lassign $place net x
        set step [expr {[lsearch $apart $net] >= 0 ? 3.6 : 1.8}]
        set x [expr {max($x, $last + $step)}]
        dict set reach $net $x
        set last $x
    }
    return $reach
}

# the four input halves of a cross-quad in one row, sized by pair
proc quad_row {x_pair y_pair order {prefix d}} {
    set nets [list M1 [list xp ${prefix}xp $x_pair] M2 [list xn ${prefix}xn $x_pair] \
        M3 [list yp ${prefix}yp $y_pair] M4 [list yn ${prefix}yn $y_pair]]
    set row {}
    foreach name $order {
        lassign [dict get $nets [string range $name 0 1]] gate drain key
        set fingers [dict get [size $key] nf]
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {$k % 2 ? $drain : "cs"}]
        }
        lappend row $name $key $gate $strips
    }
    return $row
}

# the two input halves of a pair in one row; each drain is an output
proc pair_row {key order} {
    set nets {M1 {xp on} M2 {xn op}}
    set row {}
    foreach name $order {
        lassign [dict get $nets [string range $name 0 1]] gate drain
        set strips {}
        for {set k 0} {$k <= [dict get [size $key] nf]} {incr k} {
            lappend strips [expr {$k % 2 ? $drain : "cs"}]
        }
        lappend row $name $key $gate $strips
    }
    return $row
}

# strips of a multi-finger switch, source and drain in turn
proc alternate {source drain key} {
    set strips {}
    for {set k 0} {$k <= [dict get [size $key] nf]} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# A gate node of an AC-coupled stage: its coupling cap (top plate "in", bottom
# plate "node"), an optional shunt to ground (top "node", bottom "vss") below it,
# and its rppd bias to vcm folded into an even number of series segments beside
# them. Top plates leave on TopMetal1 and drop through TopVia1 beside the plates,
# since no via may land on a plate.
proc draw_divider {cell series shunt length segments} {
    set bias [size bias]
    set segment [expr {$length / double($segments)}]
    set head [expr {$segment / 2.0 + 0.24}]
    set widest [expr {max($series, $shunt eq "" ? 0 : $shunt)}]
    set side [expr {$widest / 2.0 + 1.8}]
    if {$shunt eq ""} {
        # the meander under a lone cap must clear the input column
        set side [expr {max($side, 0.6 * ($segments + 1))}]
        set node_y -1.0
        set bottom [expr {-$series / 2.0 - 1.4 - 2.0 * $head}]
    } else {
        set drop [expr {$series / 2.0 + $shunt / 2.0 + 2.0}]
        set node_y [expr {-$drop - 1.0}]
        set bottom [expr {-$drop - $shunt / 2.0 - 1.6}]
        set bottom [expr {min($bottom, $series / 2.0 + 0.6 - 2.0 * $head - 1.0)}]
    }
    begin $cell [expr {$bottom - 1.0}]
    place cap_cmim C1 0 0 [list w $series l $series]

    # input, from the top plate on the left
    hwire metal6 -$side 0 0 1.64
    landing -$side 0 -1.0
    drop in -$side -1.0

    # node, from the bottom plate on the right
    set plate [expr {$series / 2.0 + 0.6}]
    hwire metal5 $plate $side 0 1.0
    vwire metal5 $side 0 $node_y 1.0
    via via4 $side $node_y
    drop node $side $node_y
    if {$shunt ne ""} {
        place cap_cmim C2 0 -$drop [list w $shunt l $shunt]
        hwire metal6 0 $side -$drop 1.64
        pad via5 $side -$drop 0.62

        # ground, from the shunt's bottom plate
        set ground_y [expr {-$drop - $shunt / 2.0 - 1.1}]
        vwire metal5 0 [expr {-$drop - $shunt / 2.0}] $ground_y 1.0
        via via4 0 $ground_y
        drop vss 0 $ground_y
    }

    # bias, node to vcm through the segments in a meander, beside the
    # divider or under a lone coupling cap
    set low [expr {$bottom + 0.2}]
    set centre [expr {$low + $head}]
    set high [expr {$centre + $head}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        if {$shunt eq ""} {
            set x [expr {$side - 1.2 * ($k + 1)}]
        } else {
            set x [expr {$side + 1.6 + 1.2 * $k}]
        }
        lappend xs $x
        place rppd R$k $x $centre [list w [dict get $bias w] l $segment bar 0 guard 0]
        foreach y [list $high $low] {
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
        }
        if {$k > 0} {
            hwire metal2 [lindex $xs $k-1] $x [expr {$k % 2 ? $high : $low}]
        }
    }
    via via2 [lindex $xs 0] $low 0.5
    via via3 [lindex $xs 0] $low 0.5
    hwire metal4 $side [lindex $xs 0] $low
    via via2 [lindex $xs end] $low 0.5
    via via3 [lindex $xs end] $low 0.5
    drop vcm [lindex $xs end] $low
    finish
}

# TopVia1 onto an island of metal5 that reaches down to a via4 at y
proc landing {x y via_y} {
    vwire metal5 $x $y $via_y 1.0
    pad via5 $x $y 0.62
    via via4 $x $via_y
}

# append to a list two keys down in a dict
proc extend {name outer inner value} {
    upvar $name table
    set values {}
    if {[dict exists $table $outer $inner]} {
        set values [dict get $table $outer $inner]
    }
    dict set table $outer $inner [linsert $values end $value]
}

# width that one row entry takes
proc advance {kind nets} {
    switch $kind {
        port {return 1.2}
        joint {return [expr {0.6 * [llength $nets] + 0.6}]}
        align - flush {return 0}
        gap {return $nets}
        default {
            lassign $::bbox($kind) x1 y1 x2 y2
            return [expr {$x2 - $x1 + 1.8}]
        }
    }
}

proc widths {row} {
    set x 0
    set marks {}
    foreach {kind name nets} [dict get $row children] {
        if {$kind eq "align"} {
            lappend marks $x
        }
        set x [expr {$x + [advance $kind $nets]}]
    }
    return $marks
}

# width of the children from an entry up to the next align mark
proc stretch {children from} {
    set x 0
    foreach {kind name nets} [lrange $children $from end] {
        if {$kind eq "align"} {
            return $x
        }
        set x [expr {$x + [advance $kind $nets]}]
    }
    return $x
}

# A level: rows of children 1.8 um apart (TopMetal1 spacing is 1.64 um), each
# with a channel of metal5 tracks below it that the child pins reach on metal4.
# Past the last child, one metal4 column a net joins its tracks and, for a port,
# leaves through the lower edge. In a row, "port NET" and "joint {NETS}" put
# such columns in place, at the same x in every row they pass, from the row
# just below the net's first track down; "align" starts the next child at one
# x in every row, "flush" moves the children up to the next mark right against
# it, "gap - WIDTH" leaves WIDTH um free, and "-" leaves a track empty between
# two signal tracks, or a column empty in a joint. A track entry may hold
# several nets whose spans do not overlap. Children named in "mirrored" are
# flipped left to right; those named in "inverted" are flipped upside down and
# reach the channel above their row. Ports in "labelled" are named on their
# track instead of leaving through the lower edge, at their marked column or
# else over their first pin.
proc draw_level {cell table} {
    begin $cell 0
    set pitch 0.6
    set rows [dict get $table rows]
    set ports $::ports($cell)
    set mirrored {}
    set inverted {}
    set labelled {}
    foreach key {mirrored inverted labelled} {
        if {[dict exists $table $key]} {
            set $key [dict get $table $key]
        }
    }

    # alignment marks over all rows
    set marks {}
    foreach row $rows {
        set k 0
        foreach mark [widths $row] {
            if {[llength $marks] <= $k} {
                lappend marks $mark
            } else {
                lset marks $k [expr {max([lindex $marks $k], $mark)}]
            }
            incr k
        }
    }

    # children and their channels
    set y 0
    set channel 0
    set taps {}
    set placed {}
    set right 0
    foreach row $rows {
        set height 0
        foreach {kind name nets} [dict get $row children] {
            if {[info exists ::bbox($kind)]} {
                set height [expr {max($height, [lindex $::bbox($kind) 3] - $::edge($kind))}]
            }
        }
        if {$channel > 0} {
            set y [expr {$bottom - 1.8 - $height}]
        }
        set x 0
        set k 0
        set index 0
        foreach {kind name nets} [dict get $row children] {
            incr index 3
            switch $kind {
                port - joint {
                    if {$kind eq "port"} {
                        set nets [list $name]
                    }
                    foreach net $nets {
                        if {$net eq "-"} {
                            set x [expr {$x + 0.6}]
                            continue
                        }
                        if {[dict exists $placed $net] && [lindex [dict get $placed $net] 0] != $x} {
                            error "$cell: column of $net marked at two places"
                        }
                        if {![dict exists $placed $net]} {
                            dict set placed $net [list $x $channel]
                        }
                        set x [expr {$x + 0.6}]
                    }
                    set x [expr {$x + 0.6}]
                }
                align {
                    set x [lindex $marks $k]
                    incr k
                }
                flush {
                    set x [expr {max($x, [lindex $marks $k] - [stretch [dict get $row children] $index])}]
                }
                gap {
                    set x [expr {$x + $nets}]
                }
                default {
                    lassign $::bbox($kind) x1 y1 x2 y2
                    set flip {}
                    set reach $channel
                    if {[lsearch $mirrored $name] >= 0} {
                        set flip sideways
                    } elseif {[lsearch $inverted $name] >= 0} {
                        set flip upsidedown
                        set reach [expr {$channel - 1}]
                    }
                    set pins [child $kind $name [expr {$x - $x1}] [expr {$y - $::edge($kind)}] $flip]
                    foreach port $::ports($kind) net $nets {
                        foreach position [dict get $pins $port] {
                            lappend taps $reach $net {*}$position
                        }
                    }
                    set x [expr {$x + $x2 - $x1 + 1.8}]
                    set right [expr {max($right, $x)}]
                }
            }
        }
        set k 0
        foreach entry [dict get $row tracks] {
            foreach net $entry {
                if {$net ne "-"} {
                    dict set track $channel $net [expr {$y - 0.8 - $pitch * $k}]
                    dict set span $channel $net {}
                }
            }
            incr k
        }
        set bottom [expr {$y - 0.8 - $pitch * ($k - 1)}]
        incr channel
    }
    set ::pin_edge [expr {$bottom - 0.9}]

    # child pins down to their tracks
    foreach {channel net x tap_y} $taps {
        if {![dict exists $track $channel $net]} {
            error "$cell: no track for $net in channel $channel"
        }
        set track_y [dict get $track $channel $net]
        vwire metal4 $x $tap_y $track_y
        via via4 $x $track_y
        extend span $channel $net $x
    }

    # joining and port columns past the children
    set x $right
    dict for {net place} $placed {
        set x [expr {max($x, [lindex $place 0] + 1.2)}]
    }
    set nets {}
    dict for {channel tracks} $track {
        foreach net [dict keys $tracks] {
            dict lappend nets $net $channel
        }
    }
    dict for {net channels} $nets {
        set port [expr {[lsearch $ports $net] >= 0}]
        if {!$port && [llength $channels] < 2} {
            continue
        }
        if {[dict exists $placed $net]} {
            lassign [dict get $placed $net] column row
            if {[tcl::mathfunc::min {*}$channels] < $row - 1} {
                error "$cell: $net is marked from row $row but has tracks in $channels"
            }
        } elseif {$port && [lsearch $labelled $net] >= 0 && [llength $channels] == 1} {
            set column [lindex [dict get $span [lindex $channels 0] $net] 0]
        } else {
            set column $x
            set x [expr {$x + 2 * $pitch}]
        }
        set ys {}
        foreach channel $channels {
            set track_y [dict get $track $channel $net]
            lappend ys $track_y
            via via4 $column $track_y
            extend span $channel $net $column
        }
        set high [tcl::mathfunc::max {*}$ys]
        if {$port && [lsearch $labelled $net] >= 0} {
            box values [um [expr {$column - 0.1}]] [um [expr {$high - 0.1}]] [um [expr {$column + 0.1}]] [um [expr {$high + 0.1}]]
            via via4 $column $high 0.5
            label $net FreeSans 0.2 0 0 0 c metal4
            port make
        } elseif {$port} {
            drop $net $column $high
        } else {
            set low [tcl::mathfunc::min {*}$ys]
            vwire metal4 $column $high $low
        }
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell: port $port has no track"
        }
    }

    # tracks
    set ends {}
    dict for {channel tracks} $span {
        dict for {net xs} $tracks {
            if {[llength $xs] < 2} {
                error "$cell: $net reaches one pin only in channel $channel"
            }
            dict set ends [list $channel $net] [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # nets that share a track must not meet on it
    set shared {}
    dict for {key end} $ends {
        lassign $key channel net
        dict lappend shared [list $channel [dict get $track $channel $net]] [list {*}$end $net]
    }
    dict for {key spans} $shared {
        set spans [lsort -real -index 0 $spans]
        for {set k 1} {$k < [llength $spans]} {incr k} {
            lassign [lindex $spans $k-1] low high net
            lassign [lindex $spans $k] next_low next_high next_net
            if {$next_low - $high < 0.6} {
                error "$cell: $net and $next_net meet on their shared track"
            }
        }
    }
    dict for {key end} $ends {
        lassign $key channel net
        lassign $end low high
        if {$high - $low < 0.2} {
            set low [expr {$low - 0.1}]
            set high [expr {$high + 0.1}]
        }
        hwire metal5 $low $high [dict get $track $channel $net]
    }
    finish
}

# device sizes, one entry a device kind; caps as {series shunt bias segments},
# with the series and shunt sides and the bias length in um
set sizes {
    sc_input         {w 2.0 l 0.2 nf 2}
    sc_tail          {w 4.0 l 0.5 nf 8}
    sc_footer        {w 4.0 l 0.13 nf 4}
    sc_load          {w 0.5 l 7.4}
    sch_tail         {w 4.0 l 0.5 nf 4}
    sch_footer       {w 4.0 l 0.13 nf 2}
    sch_load         {w 0.5 l 15}
    sct_x_input      {w 8.485 l 0.35 nf 1}
    sct_y_input      {w 8.485 l 0.35 nf 1}
    sct_x_switch     {w 3.0 l 0.13 nf 9}
    sct_y_switch     {w 3.0 l 0.13 nf 9}
    sct_unit         {w 3.06 l 0.45 nf 1}
    sct_unit_switch  {w 3.83 l 0.13 nf 1}
    scw_x_input      {w 11.455 l 0.35 nf 1}
    scw_y_input      {w 5.515 l 0.35 nf 1}
    scw_x_switch     {w 2.43 l 0.13 nf 15}
    scw_y_switch     {w 3.51 l 0.13 nf 5}
    scw_unit         {w 0.29 l 0.45 nf 1}
    scw_unit_switch  {w 0.36 l 0.13 nf 1}
    dummy            {w 8.485 l 0.35 nf 1}
    segment0         {w 0.29 l 0.45 nf 1}
    segment1         {w 0.6 l 0.45 nf 1}
    segment2         {w 1.15 l 0.45 nf 1}
    segment3         {w 2.06 l 0.45 nf 1}
    switch0          {w 0.36 l 0.13 nf 1}
    switch1          {w 0.72 l 0.13 nf 1}
    switch2          {w 1.44 l 0.13 nf 1}
    switch3          {w 2.88 l 0.13 nf 1}
    amp_input        {w 2.0 l 0.2 nf 4}
    lim_input        {w 2.0 l 0.13 nf 6}
    lim_load         {w 0.5 l 6}
    bias             {w 0.5}
    doubler_sum      {5.7 {} 76 8}
    doubler_gain     {5.4 {} 76 8}
    doubler_pair     {11 {} 76 8}
    combiner_pair    {16 {} 19 2}
    driver_pair      {10 {} 38 4}
}

# port order of the drawn cells, as in their subcircuits
set ports(sc) {xp xn yp yn dxp dxn dyp dyn op on vbn en vdd vss}
set ports(sch) $ports(sc)
set ports(sct) {xp xn yp yn dxp dxn dyp dyn op on vbn en b0 b1 b2 b3 b0b b1b b2b b3b vdd vss}
set ports(scw) $ports(sct)
set ports(amp) {xp xn op on vbn en vdd vss}
set ports(lim) $ports(amp)
set ports(divider_sum) {in node vcm}
set ports(divider_gain) {in node vcm}
set ports(coupling_pair) {in node vcm}
set ports(coupling_comb) {in node vcm}
set ports(coupling_drive) {in node vcm}
set ports(doubler) {cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss}
set ports(lo_core) {cp cn sp sn l0p l0n l45p l45n l90p l90n l135p l135n vcm vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss}

# Source-coupled cells. The drain and gate tracks stand one slot apart,
# because a differential pair on neighbouring tracks sees their coupling
# doubled, and the drains are grouped as the parent joins them: by input in
# the squarer, by polarity in the first rank. The source track lies next to
# each row, so its risers stay short and no drain or gate track runs beside
# it. The drain columns stand at the end toward the loads in the same groups,
# a slot apart from each other and from the gates, whose columns stand at the
# end toward the dividers, positive pair first.
proc sc_spec {kind} {
    if {$kind eq "sc"} {
        set drains {dxp - dxn - - dyp - dyn}
        set order {xp yp xn yn - dxp dxn - dyp dyn}
    } else {
        set drains {dxp - dyp - - dxn - dyn}
        set order {xp yp xn yn - dxp dyp - dxn dyn}
    }
    set channel [list cs - - {*}$drains - - xp - xn - yp - yn]
    return [dict create \
        top [quad_row sc_input sc_input {M1a M2a M3a M4a}] \
        bottom [quad_row sc_input sc_input {M4b M3b M2b M1b}] \
        upper $channel lower $channel \
        tail ${kind}_tail footer ${kind}_footer load ${kind}_load \
        columns {vss vbn en cs} \
        inner {dxp high dxn high dyp high dyn high xp low xn low yp low yn low} \
        order $order]
}

# driver and limiter cells: one pair, crossed over the two rows
proc pair_spec {input tail footer load} {
    set channel {op - on - - - cs - xp - xn}
    return [dict create \
        top [pair_row $input {M1a M2a}] bottom [pair_row $input {M2b M1b}] \
        upper $channel lower $channel \
        tail $tail footer $footer load $load \
        columns {vss vbn en cs - op - on - xp - xn} tied {op on}]
}

# A trim segment on one input: bit k moves 2^k units between the x and y
# pairs by steering the segment's drain to the pair or to vdd.
proc trim_group {input drain pair} {
    set devices {}
    for {set k 0} {$k < 4} {incr k} {
        set node s$input$k
        if {$pair eq "x"} {
            lassign [list b${k}b b$k] steer spill
        } else {
            lassign [list b$k b${k}b] steer spill
        }
        lappend devices S$input$k segment$k $input [list cs $node]
        lappend devices Wa$input$k switch$k $steer [list $node $drain]
        lappend devices Wb$input$k switch$k $spill [list $node vdd]
    }
    return $devices
}

# The combiner cells: the quad behind its always-on switches, with shorted
# dummies at both ends of its halves in each row, so every half sees the same
# neighbours. An x input's trim segments, fixed unit and switch stand
# left of the quad and a y input's right of it, so each drain and gate net
# spans about half a row. Its column stands among its devices, a gate's at
# the quad, so the row that holds only the gate's quad half keeps a short
# track, and a drain's at the end toward the load and the lane, which keeps
# the routes of the level short. Each row drains
# into both outputs (dxp with dyn, dxn with dyp), so the two output lines see
# the same wiring.
proc combiner_spec {kind} {
    set bits {vdd b0 b1 b2 b3 b0b b1b b2b b3b}
    set mains {kdxp - kdyp - kdxn - kdyn - cs - xp - xn - yp - yn -}
    set rows {}
    foreach {order dummies x y unit fixed drain_x drain_y x_switch y_switch} {
        {M1a M2a M3a M4a} {DMa DMb} xp yn {MF1 KF1} fdxp dxp dyn K1 K4
        {M4b M3b M2b M1b} {DMc DMd} xn yp {MF2 KF2} fdxn dxn dyp K2 K3
    } {
        set row [trim_group $x $drain_x x]
        lappend row [lindex $unit 0] ${kind}_unit $x [list cs $fixed]
        lappend row [lindex $unit 1] ${kind}_unit_switch vdd [list $fixed $drain_x]
        lappend row $x_switch ${kind}_x_switch vdd [alternate k$drain_x $drain_x ${kind}_x_switch]
        lappend row [lindex $dummies 0] dummy vss {vss vss}
        lappend row {*}[quad_row ${kind}_x_input ${kind}_y_input $order kd]
        lappend row [lindex $dummies 1] dummy vss {vss vss}
        lappend row $y_switch ${kind}_y_switch vdd [alternate k$drain_y $drain_y ${kind}_y_switch]
        lappend row {*}[trim_group $y $drain_y y]
        lappend rows $row
    }
    return [dict create \
        top [lindex $rows 0] bottom [lindex $rows 1] \
        upper [list dxp - dyn - {*}$mains fdxp {*}$bits {sxp0 sxp1 sxp2 sxp3 syn0 syn1 syn2 syn3} vss] \
        lower [list dxn - dyp - {*}$mains fdxn {*}$bits {sxn0 sxn1 sxn2 sxn3 syp0 syp1 syp2 syp3} vss] \
        tail sc_tail footer sc_footer load sc_load \
        columns {vss vbn en cs - vdd b0 b1 b2 b3 b0b b1b b2b b3b} \
        inner {dxp high dyp high dxn high dyn high kdxp mean kdyp mean kdxn mean kdyn mean
            xp high xn high yp low yn low}]
}

# doubler: first rank, squarers, dividers, couplings and bias, as in its
# subcircuit; the sum and difference paths above, the gain paths below. Each
# squarer stands between its four couplings, each first-rank cell beside its
# two, and the outputs leave next to the squarers, with the C inputs on one
# side and the S inputs on the other, so both pairs reach their gain cells
# over the same length. The x and y dividers of the
# sum and difference cells take the outer and inner places in turn, so both
# pairs see about the same wiring.
set doubler {
    mirrored {Q7 Q8 Xdif D1 D2 D3 D4 Q3 Q4 Xgs G3 G4}
    rows {
        {
            children {
                divider_sum S1 {cp asxp vcm}
                divider_sum S3 {sp asyp vcm}
                divider_sum S4 {sn asyn vcm}
                divider_sum S2 {cn asxn vcm}
                sch Xsum {asxp asxn asyp asyn a1n a1p a1n a1p a1p a1n vbn en vdd vss}
                coupling_pair Q5 {a1p qsxp vcm}
                coupling_pair Q6 {a1n qsxn vcm}
                align - {}
                port cp {}
                port cn {}
                port ocp {}
                port ocn {}
                port osp {}
                gap - 1.2
                port osn {}
                gap - 1.2
                sc Xsqs {qsxp qsxn qsyp qsyn osn osn osp osp osp osn vbn en vdd vss}
                port sp {}
                port sn {}
                coupling_pair Q7 {d1p qsyp vcm}
                coupling_pair Q8 {d1n qsyn vcm}
                sch Xdif {adxp adxn adyp adyn d1n d1p d1n d1p d1p d1n vbn en vdd vss}
                divider_sum D1 {cp adxp vcm}
                divider_sum D3 {sn adyp vcm}
                divider_sum D4 {sp adyn vcm}
                divider_sum D2 {cn adxn vcm}
            }
            tracks {
                qsxp - qsxn - qsyp - qsyn - a1p - a1n - d1p - d1n - osp - osn -
                asxp - asxn - asyp - asyn - adxp - adxn - adyp - adyn -
                cp - - cn - - sp - - sn - - vcm vbn en vdd vss
            }
        }
        {
            children {
                flush - {}
                divider_gain G1 {cp agcp vcm}
                divider_gain G2 {cn agcn vcm}
                sch Xgc {agcp agcn agcp agcn c1n c1p c1n c1p c1p c1n vbn en vdd vss}
                coupling_pair Q1 {c1p qcxp vcm}
                coupling_pair Q2 {c1n qcxn vcm}
                align - {}
                port cp {}
                port cn {}
                port ocp {}
                port ocn {}
                port osp {}
                gap - 1.2
                port osn {}
                gap - 1.2
                sc Xsqc {qcxp qcxn qcyp qcyn ocn ocn ocp ocp ocp ocn vbn en vdd vss}
                port sp {}
                port sn {}
                coupling_pair Q3 {s1p qcyp vcm}
                coupling_pair Q4 {s1n qcyn vcm}
                sch Xgs {agsp agsn agsp agsn s1n s1p s1n s1p s1p s1n vbn en vdd vss}
                divider_gain G3 {sp agsp vcm}
                divider_gain G4 {sn agsn vcm}
            }
            tracks {
                qcxp - qcxn - qcyp - qcyn - c1p - c1n - s1p - s1n - ocp - ocn -
                agcp - agcn - agsp - agsn - cp - - cn - - sp - - sn - - vcm vbn en vdd vss
            }
        }
    }
}

# One lane a phase, from its combiner cell through the two driver ranks and
# the limiter, each stage beside its coupling caps; the lane's output columns
# stand at its far end.
proc lane {phase input} {
    set children {}
    set from $input
    foreach {pair node kind name output} {C1 k amp Xd e C2 j amp Xe d C3 g lim Xl l} {
        foreach side {p n} {
            lappend children coupling_drive $pair$side$phase [list $from$side $node$phase$side vcm]
        }
        lappend children $kind $name$phase [list $node${phase}p $node${phase}n $output${phase}p $output${phase}n vbn en vdd vss]
        set from $output$phase
    }
    lappend children port l${phase}p {} port l${phase}n {}
    return $children
}

# a lane for the left side, in reverse order; its children are mirrored
proc reversed {children} {
    set out {}
    foreach {kind name nets} $children {
        set out [linsert $out 0 $kind $name $nets]
    }
    return $out
}

# names of the drawn children
proc names {children} {
    set out {}
    foreach {kind name nets} $children {
        if {[info exists ::bbox($kind)]} {
            lappend out $name
        }
    }
    return $out
}

# Each stage's span ends before the next one's begins, so the p nets of a
# lane share one track with the line from its cell, and so do the two lanes
# of a row.
proc lane_track {side args} {
    set nets {}
    foreach phase $args {
        foreach node {k e j d g l} {
            lappend nets $node$phase$side
        }
    }
    return $nets
}

# lo core: the combiner cells in their 2 x 2 group, each cell beside the lane
# of its phase, the left cells' lanes running left and the right cells' lanes
# right. The coupling caps stand between the lower cells, C to the left of the
# doubler's outputs and S to the right, each pair beside the column that joins
# its nodes to the upper row. The doubler stands upside down below, its
# outputs right under the caps, and its inputs are named over its pins.
proc core_table {} {
    set left0 [reversed [lane 0 p0]]
    set left1 [reversed [lane 135 p135]]
    set quiet {vbn en vss vss vss vdd vdd vdd vdd vss vdd vss}
    set trim {vbn en ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vdd vss}
    set feeds {port ocp {} port ocn {} port osp {} gap - 1.2 port osn {} gap - 1.2 joint - {- kcp - - - - kcn -}}
    set joint {joint - {ksp - - - - ksn}}
    set row0 [list {*}$left0 align - {} \
        scw Xp0 [list kcp kcn vcm vcm p0n p0p p0n p0p p0p p0n {*}$quiet] align - {} align - {} \
        {*}$feeds align - {} \
        {*}$joint align - {} \
        sct Xp45 [list kcp kcn ksp ksn p45n p45p p45n p45p p45p p45n {*}$trim] {*}[lane 45 p45]]
    set row1 [list {*}$left1 align - {} \
        sct Xp135 [list ksp ksn kcn kcp p135n p135p p135n p135p p135p p135n {*}$quiet] align - {} \
        coupling_comb K2 {ocn kcn vcm} coupling_comb K1 {ocp kcp vcm} align - {} \
        {*}$feeds coupling_comb K3 {osp ksp vcm} coupling_comb K4 {osn ksn vcm} align - {} \
        {*}$joint align - {} \
        scw Xp90 [list ksp ksn vcm vcm p90n p90p p90n p90p p90p p90n {*}$quiet] {*}[lane 90 p90]]

    # The shared nodes run side by side across the whole group, so their
    # tracks stand 4.2 um apart and their joining columns 3 um.
    set tracks0 [list [list p0n p45n {*}[lane_track n 0 45]] - - [list p0p p45p {*}[lane_track p 0 45]] - \
        kcp - - - - - - kcn - - - - - - ksp - - - - - - ksn - - ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b vcm vbn en vdd vss]
    set tracks1 [list [list p135n p90n {*}[lane_track n 135 90]] - - [list p135p p90p {*}[lane_track p 135 90]] - \
        kcp - - - - - - kcn - - - - - - ksp - - - - - - ksn - - vcm vbn en vdd vss - ocp - - ocn - - osp - - osn - cp - cn - sp - sn]

    # the doubler's outputs under their columns
    set feed_x [expr {max([lindex [widths [dict create children $row0]] 2], [lindex [widths [dict create children $row1]] 2])}]
    set doubler_x [expr {$feed_x - ([lindex [dict get $::pins doubler ocp] 0 0] - [lindex $::bbox(doubler) 0])}]
    set row2 [list gap - $doubler_x doubler Xdbl {cp cn sp sn ocp ocn osp osn vcm vbn en vdd vss}]

    return [dict create \
        mirrored [list {*}[names $left0] {*}[names $left1] Xp0 Xp135 K1 K2] \
        inverted {Xdbl} \
        labelled {cp cn sp sn l0p l0n l45p l45n l90p l90n l135p l135n} \
        rows [list [dict create children $row0 tracks $tracks0] [dict create children $row1 tracks $tracks1] \
            [dict create children $row2 tracks {}]]]
}

proc write_cell {cell} {
    load $cell
    gds write $::out_dir/$cell.gds
}

if {[catch {
    foreach kind {sc sch} {
        draw_pair_cell $kind [sc_spec $kind]
        write_cell $kind
        unlabel $kind
    }
    foreach kind {sct scw} {
        draw_pair_cell $kind [combiner_spec $kind]
        write_cell $kind
        unlabel $kind
    }
    draw_pair_cell amp [pair_spec amp_input sch_tail sch_footer sch_load]
    write_cell amp
    unlabel amp
    draw_pair_cell lim [pair_spec lim_input sch_tail sch_footer lim_load]
    write_cell lim
    unlabel lim
    draw_divider divider_sum {*}[size doubler_sum]
    draw_divider divider_gain {*}[size doubler_gain]
    draw_divider coupling_pair {*}[size doubler_pair]
    draw_divider coupling_comb {*}[size combiner_pair]
    draw_divider coupling_drive {*}[size driver_pair]
    draw_level doubler $doubler
    write_cell doubler
    unlabel doubler
    draw_level lo_core [core_table]
    write_cell lo_core
} message]} {
    puts stderr "lo_core.tcl: $message"
    exit 1
}
quit -noprompt
