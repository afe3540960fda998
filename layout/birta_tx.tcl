# ---------------------------------------------------------------------------
# birta_tx.tcl : Magic layout of the transmit driver top
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/draw.tcl

namespace eval top {}

# ---------------------------------------------------------------------------
# Leaf geometry
# ---------------------------------------------------------------------------

# Size and port boxes of a built leaf cell, in its own coordinates
proc top::shapes {cell nets} {
    set shapes [dict create]
    select top cell
    select clear
    load $cell
    select top cell
    dict set shapes bbox [box values]
    foreach net $nets {
        findlabel $net
        dict set shapes $net [box values]
    }
    return $shapes
}

# Width and height of a leaf
proc top::size {shapes} {
    lassign [dict get $shapes bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# A box of a leaf, given in its own coordinates, once the leaf is placed
# with the lower left corner of its extent at x y, turned by orient (0 or
# 270). A leaf's extent need not start at its origin: the driver's does
# not when its resistors set its width.
proc top::moved {shapes box x y orient} {
    lassign [dict get $shapes bbox] x1 y1 x2 y2
    lassign $box a b c d
    if {$orient == 0} {
        return [list [expr {$x + $a - $x1}] [expr {$y + $b - $y1}] [expr {$x + $c - $x1}] [expr {$y + $d - $y1}]]
    }
    return [list [expr {$x + $y2 - $d}] [expr {$y + $a - $x1}] [expr {$x + $y2 - $b}] [expr {$y + $c - $x1}]]
}

# A port box of a leaf placed as above
proc top::placed {shapes name x y orient} {
    return [moved $shapes [dict get $shapes $name] $x $y $orient]
}

proc top::centre {box} {
    lassign $box a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# Metal1 stubs past both ends of a cell's rail, each with a stack up to
# metal top at reach beyond the end; returns the rail's centre line.
proc top::rail_ends {rail x1 x2 reach top} {
    lassign $rail - b - d
    set y [expr {($b + $d) / 2.0}]
    draw::rect metal1 [expr {$x1 - $reach - 0.6}] $b [expr {$x1 + 0.5}] $d
    draw::rect metal1 [expr {$x2 - 0.5}] $b [expr {$x2 + $reach + 0.6}] $d
    draw::tower 1 $top [expr {$x1 - $reach}] $y 0.6
    draw::tower 1 $top [expr {$x2 + $reach}] $y 0.6
    return $y
}

proc top::place {cell instance x y orient} {
    draw::area $x $y $x $y
    getcell $cell
    identify $instance
    if {$orient != 0} {
        select cell $instance
        rotate $orient
        select cell $instance
        lassign [box values] x1 y1
        move by [draw::snap [expr {$x - $x1}]] [draw::snap [expr {$y - $y1}]]
    }
    select clear
}

proc build {root cell} {
    global size
    source $root/design/sizes.tcl

    # -----------------------------------------------------------------------
    # Leaf cells
    # -----------------------------------------------------------------------

    set array [top::shapes birta_array {IN_P IN_N OUT_P OUT_N RFOUT_P RFOUT_N LCT VDD
        EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 TRIM0 TRIM1 PD}]

    # The array's VDD tab at the row's right end is the only Metal4 on its
    # right edge.
    lassign [dict get $array bbox] x1 y1 x2 y2
    box values [draw::snap [expr {$x2 - 0.1}]] [draw::snap $y1] [draw::snap $x2] [draw::snap $y2]
    select area metal4
    dict set array tab [select bbox]
    select clear
    if {[lindex [dict get $array tab] 2] - [lindex [dict get $array tab] 0] <= 0} {
        error "birta_array has no Metal4 VDD tab on its right edge"
    }
    set drv   [top::shapes birta_drv {RFIN_P RFIN_N DO_P DO_N EN ENB VDD VSS}]
    set dec   [top::shapes birta_dec {ACW0 ACW1 ACW2 PD DEN DENB VDD VSS
        EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7}]
    load $cell

    lassign [top::size $array] array_w array_h
    lassign [top::size $drv]   drv_w drv_h
    lassign [top::size $dec]   dec_w dec_h

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------

    set ring_w      1.0
    set strap_w     3.0
    set dec_gap     6.0
    set do_w        3.0
    set do_clear    2.5
    set strap_gap   1.0

    # The decoder's EN and ENB pins sit at the unit pitch, so its x follows
    # from the first unit's EN pin.
    set array_x     0.0
    set array_y     0.0
    set dec_x       [expr {[lindex [dict get $array EN0] 0] - [lindex [dict get $dec EN0] 0]}]
    set dec_y       [expr {$array_y - $dec_gap - $dec_h}]
    set array_r     [expr {$array_x + $array_w}]
    set array_t     [expr {$array_y + $array_h}]
    set axis        [expr {$array_y + $array_h / 2.0}]

    # Right of the array: trim lines, the VDD riser, the driver enables and
    # the DO risers, then the driver turned so that DO faces the array and
    # its own axis lies on the array's.
    set trim_x(1)   [expr {$array_r + 0.8}]
    set trim_x(0)   [expr {$array_r + 1.4}]
    set vdd_r1      [expr {$array_r + 0.5}]
    set vdd_r2      [expr {$array_r + 4.0}]
    set den_x       [expr {$array_r + 2.8}]
    set denb_x      [expr {$array_r + 2.0}]
    set riser_x     [expr {$array_r + 6.5}]
    set drv_x       [expr {$array_r + 10.5}]
    set drv_y       [expr {$axis - $drv_w / 2.0}]
    set drv_r       [expr {$drv_x + $drv_h}]
    set vss_r1      [expr {$drv_r + 0.9}]
    set vss_r2      [expr {$vss_r1 + $strap_w}]

    # Left of the array: the VDD strap. The array's own Metal5 strip is
    # the VSS strap on that side.
    set vdd_l2      [expr {$array_x - 2.5}]
    set vdd_l1      [expr {$vdd_l2 - $strap_w}]

    # DO bars below and above the array, mirrored about its axis
    set do_p_y      [expr {$array_y - $do_clear - $do_w / 2.0}]
    set do_n_y      [expr {$array_t + $do_clear + $do_w / 2.0}]

    # Straps below the decoder and above the array
    set vss_b2      [expr {$dec_y + 1.5}]
    set vss_b1      [expr {$vss_b2 - 5.5}]
    set top_1       [expr {$array_t + $strap_gap}]
    set top_2       [expr {$top_1 + 6.0}]

    set ring_x1     [expr {$vdd_l1 - 1.0 - $ring_w}]
    set ring_x2     [expr {$vss_r2 + 0.5 + $ring_w}]
    set ring_y1     [expr {$vss_b1 - 0.5 - $ring_w}]
    set ring_y2     [expr {$top_2 + 0.5 + $ring_w}]

    # -----------------------------------------------------------------------
    # What the floor plan takes of the leaves
    # -----------------------------------------------------------------------

    # The driver's Metal5 plates lie along its turned length, so the whole
    # of it must lie between the VSS straps below the decoder and above the
    # array, a Metal5 space (0.21 um) clear of both.
    set drv_keys {drv.l drv.cin.w drv.n1.nf drv.p1.nf drv.n2.nf drv.p2.nf drv.ns1.nf drv.ps1.nf drv.ns2.nf drv.ps2.nf}
    set most [expr {2 * min($axis - $vss_b2, $top_1 - $axis) - 2 * 0.21}]
    if {$drv_w > $most + 0.001} {
        error "birta_drv is [format %.2f $drv_w] um wide, over the [format %.2f $most] um that the top allows it: centred on\
            the array's axis, it must clear the VSS straps below the decoder and above the array by a Metal5 space.\
            Its width is set by [draw::sizes {*}$drv_keys]"
    }

    # The VDD feeds on the driver's near edge cross the DO leads' Metal4
    # on their way in, so each keeps a Metal4 space (0.21 um) from both,
    # the feed 1.2 um wide and the lead 0.8 um.
    lassign [top::placed $drv VDD $drv_x $drv_y 270] - b - d
    lassign [top::centre [top::placed $drv DO_P $drv_x $drv_y 270]] - do_p
    lassign [top::centre [top::placed $drv DO_N $drv_x $drv_y 270]] - do_n
    foreach y [list [expr {$b + 1.5}] [expr {($do_n + $do_p) / 2.0 + 5.0}] [expr {$d - 1.5}]] {
        foreach net {DO_P DO_N} lead [list $do_p $do_n] {
            if {abs($y - $lead) < 0.6 + 0.4 + 0.21 - 0.001} {
                error "the top's VDD feed at y = [format %.3f $y] um comes within [format %.3f [expr {abs($y - $lead)}]] um\
                    of the lead of $net at y = [format %.3f $lead] um, under the 1.21 um it needs: birta_drv's DO leads lie\
                    [format %.3f [expr {($do_n - $do_p) / 2.0}]] um off its axis, set by\
                    [draw::sizes drv.l drv.n2.nf drv.p2.nf drv.ns1.nf drv.ps1.nf drv.ns2.nf drv.ps2.nf]"
            }
        }
    }

    # -----------------------------------------------------------------------
    # Cells
    # -----------------------------------------------------------------------

    top::place birta_array XARRAY $array_x $array_y 0
    top::place birta_dec   XDEC   $dec_x   $dec_y   0
    top::place birta_drv   XDRV   $drv_x   $drv_y   270

    # -----------------------------------------------------------------------
    # Enables
    # -----------------------------------------------------------------------

    # Each EN and ENB runs straight down from the array's pin to the
    # decoder's Metal4 pin below it.
    foreach net {EN ENB} {
        for {set k 0} {$k < 8} {incr k} {
            lassign [top::placed $array $net$k $array_x $array_y 0] a - c -
            lassign [top::placed $dec   $net$k $dec_x   $dec_y   0] p q r s
            if {abs($a - $p) > 0.003 || abs($c - $r) > 0.003} {
                error "$net$k of the decoder ($p $r) is not under the array's ($a $c)"
            }
            set x [expr {($a + $c) / 2.0}]
            draw::rect metal3 $a [expr {($q + $s) / 2.0 - 0.2}] $c [expr {$array_y + 0.4}]
            draw::via 3 [expr {$x - 0.1}] [expr {($q + $s) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($q + $s) / 2.0 + 0.1}] 0.05 0.05
        }
    }

    # -----------------------------------------------------------------------
    # RF input leads
    # -----------------------------------------------------------------------

    # DO_P and DO_N climb to TopMetal2 beside the driver and run as mirror
    # images about the axis to the array's IN_P and IN_N pins.
    foreach net {DO_P DO_N} in {IN_P IN_N} bar {do_p_y do_n_y} {
        lassign [top::centre [top::placed $drv $net $drv_x $drv_y 270]] x y
        set bar_y [set $bar]
        draw::rect metal4 [expr {$riser_x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
        draw::field 4 5 [expr {$riser_x - 0.2}] [expr {$y - 0.2}] [expr {$riser_x + 2.2}] [expr {$y + 0.2}]
        draw::tower 5 7 $riser_x $y
        set half [expr {$do_w / 2.0}]
        draw::rect metal7 [expr {$riser_x - $half}] [expr {min($y, $bar_y) - $half}] \
                          [expr {$riser_x + $half}] [expr {max($y, $bar_y) + $half}]
        lassign [top::centre [top::placed $array $in $array_x $array_y 0]] in_x in_y
        draw::rect metal7 [expr {$in_x - $half}] [expr {$bar_y - $half}] [expr {$riser_x + $half}] [expr {$bar_y + $half}]
        draw::rect metal7 [expr {$in_x - $half}] [expr {min($in_y, $bar_y) - $half}] \
                          [expr {$in_x + $half}] [expr {max($in_y, $bar_y) + $half}]
    }

    # -----------------------------------------------------------------------
    # Driver enables
    # -----------------------------------------------------------------------

    # DEN and DENB leave the decoder's left edge, drop below it and run
    # east under the VSS strap, then climb beside the array to the driver.
    set under(DEN)  [expr {$dec_y - 2.3}]
    set under(DENB) [expr {$dec_y - 1.5}]
    set west(DEN)   [expr {$dec_x - 3.8}]
    set west(DENB)  [expr {$dec_x - 3.0}]
    set east(DEN)   $den_x
    set east(DENB)  $denb_x
    foreach net {DEN DENB} pin {EN ENB} {
        lassign [top::placed $dec $net $dec_x $dec_y 0] a b c d
        set y [expr {($b + $d) / 2.0}]
        draw::rect metal3 [expr {$west($net) - 0.2}] $b $c $d
        draw::via 2 [expr {$west($net) - 0.1}] [expr {$y - 0.1}] [expr {$west($net) + 0.1}] [expr {$y + 0.1}] 0.05 0.05
        draw::rect metal2 [expr {$west($net) - 0.15}] [expr {$under($net) - 0.2}] [expr {$west($net) + 0.15}] [expr {$y + 0.15}]
        draw::via 2 [expr {$west($net) - 0.1}] [expr {$under($net) - 0.1}] [expr {$west($net) + 0.1}] [expr {$under($net) + 0.1}] 0.05 0.05
        draw::rect metal3 [expr {$west($net) - 0.2}] [expr {$under($net) - 0.15}] [expr {$east($net) + 0.15}] [expr {$under($net) + 0.15}]
        lassign [top::placed $drv $pin $drv_x $drv_y 270] p q r s
        set pin_y [expr {($q + $s) / 2.0}]
        draw::rect metal3 [expr {$east($net) - 0.15}] [expr {$under($net) - 0.15}] [expr {$east($net) + 0.15}] [expr {$pin_y + 0.15}]
        draw::rect metal3 [expr {$east($net) - 0.15}] [expr {$pin_y - 0.15}] [expr {($p + $r) / 2.0 + 0.15}] [expr {$pin_y + 0.15}]
        set x [expr {($p + $r) / 2.0}]
        draw::via 3 [expr {$x - 0.1}] [expr {$pin_y - 0.1}] [expr {$x + 0.1}] [expr {$pin_y + 0.1}] 0.05 0.05
    }

    # The array's PD clamps take DENB where it climbs past the array's edge.
    lassign [top::placed $array PD $array_x $array_y 0] a b c d
    lassign [top::placed $drv ENB $drv_x $drv_y 270] - q - s
    if {$d > ($q + $s) / 2.0 - 0.5 || $b < $under(DENB) + 0.5} {
        error "the array's PD pin ($b $d) lies outside the climb of DENB ($under(DENB) to [expr {($q + $s) / 2.0}])"
    }
    draw::rect metal3 $a $b [expr {$denb_x + 0.15}] $d

    # -----------------------------------------------------------------------
    # Trim lines
    # -----------------------------------------------------------------------

    foreach bit {1 0} {
        lassign [top::placed $array TRIM$bit $array_x $array_y 0] a b c d
        set y [expr {($b + $d) / 2.0}]
        set x $trim_x($bit)
        draw::rect metal3 $a $b [expr {$x + 0.15}] $d
        draw::via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05 0.05
        draw::rect metal2 [expr {$x - 0.15}] $ring_y1 [expr {$x + 0.15}] [expr {$y + 0.15}]
        set trim_pin($bit) [list [expr {$x - 0.15}] $ring_y1 [expr {$x + 0.15}] [expr {$ring_y1 + 0.4}]]
    }

    # -----------------------------------------------------------------------
    # VSS
    # -----------------------------------------------------------------------

    # Metal5 straps below the decoder and above the array, out over the
    # ring's corners, and beyond the driver. The array's side strips carry
    # VSS between them.
    draw::rect metal5 $ring_x1 $ring_y1 $ring_x2 $vss_b2
    draw::rect metal5 $ring_x1 $top_1 $ring_x2 $ring_y2
    draw::rect metal5 $vss_r1 $vss_b1 $vss_r2 $top_2
    draw::rect metal5 $array_x $vss_b1 [expr {$array_x + $strap_w}] $top_2
    draw::rect metal5 [expr {$array_r - $strap_w}] $vss_b1 $array_r $top_2

    # Metal4 under the strap below the decoder and under the side strips
    # up to the decoder's VDD rail ends, tied to Metal5 along their length
    set under_top [expr {$dec_y + $dec_h - 1.5}]
    set under_low [expr {$dec_y - 2.9}]
    draw::field 4 5 [expr {$array_x + 0.3}] [expr {$vss_b1 + 0.3}] [expr {$vss_r2 - 0.3}] $under_low
    foreach x [list $array_x [expr {$array_r - $strap_w}]] {
        draw::field 4 5 [expr {$x + 0.3}] [expr {$under_low + 0.6}] [expr {$x + $strap_w - 0.3}] $under_top
        draw::rect metal4 [expr {$x + 0.2}] $under_low [expr {$x + $strap_w - 0.2}] [expr {$under_top + 0.1}]
    }

    # Both top metals over the strap below the decoder, tied to it every 5 um
    set low  [expr {$vss_b1 + 0.2}]
    set high [expr {$dec_y - 0.2}]
    draw::rect metal6 $array_x $low $vss_r2 $high
    draw::rect metal7 $array_x $low $vss_r2 $high
    for {set x [expr {$array_x + 1.5}]} {$x < $vss_r2 - 1.4} {set x [expr {$x + 5.0}]} {
        draw::tower 5 7 $x [expr {($low + $high) / 2.0}]
    }

    # decoder rail ends
    top::rail_ends [top::placed $dec VSS $dec_x $dec_y 0] $dec_x [expr {$dec_x + $dec_w}] 1.2 5

    # driver tab on its far edge
    lassign [top::placed $drv VSS $drv_x $drv_y 270] a b c d
    set y [expr {($b + $d) / 2.0}]
    set x [expr {$vss_r1 + 1.0}]
    draw::rect metal1 [expr {$a + 0.2}] $b [expr {$x + 0.8}] $d
    draw::tower 1 5 $x $y 1.0

    # -----------------------------------------------------------------------
    # VDD
    # -----------------------------------------------------------------------

    # Metal4 straps on both sides of the array, joined above it, feed the
    # unit row from both ends, the decoder rail from both ends and the
    # driver along its near edge.
    draw::rect metal4 $vdd_l1 [expr {$dec_y + $dec_h - 1.0}] $vdd_l2 $top_2
    draw::rect metal4 $vdd_l1 $top_1 $vdd_r2 $top_2
    draw::rect metal4 $vdd_r1 [expr {$dec_y + $dec_h - 1.0}] $vdd_r2 $top_2

    # Metal2 and Metal3 under the strap above the array and the left strap,
    # tied to Metal4 along their length. Beside the array the trim lines
    # take Metal2 and Metal3, so the right strap is Metal4 alone.
    draw::field 2 4 [expr {$vdd_l1 + 0.3}] [expr {$top_1 + 0.3}] [expr {$vdd_r1 - 0.3}] [expr {$top_2 - 0.3}]
    draw::field 2 4 [expr {$vdd_l1 + 0.3}] [expr {$array_y - 4.5}] [expr {$vdd_l2 - 0.3}] [expr {$top_2 - 0.3}]

    # array left pin and right tab
    lassign [top::placed $array VDD $array_x $array_y 0] a b c d
    draw::rect metal4 $vdd_l1 [expr {$b + 0.1}] [expr {$a + 1.0}] [expr {$d - 0.1}]
    lassign [top::moved $array [dict get $array tab] $array_x $array_y 0] - a - b
    draw::rect metal4 [expr {$array_r - 0.3}] $a $vdd_r2 $b

    # decoder rail ends
    set y [top::rail_ends [top::placed $dec VDD $dec_x $dec_y 0] $dec_x [expr {$dec_x + $dec_w}] 1.5 4]
    draw::rect metal4 $vdd_l1 [expr {$y - 0.5}] [expr {$dec_x - 1.2}] [expr {$y + 0.5}]
    draw::rect metal4 [expr {$dec_x + $dec_w + 1.2}] [expr {$y - 0.5}] $vdd_r2 [expr {$y + 0.5}]

    # driver near edge, between the DO leads and at both ends
    lassign [top::placed $drv VDD $drv_x $drv_y 270] a b c d
    lassign [top::centre [top::placed $drv DO_P $drv_x $drv_y 270]] - do_p
    lassign [top::centre [top::placed $drv DO_N $drv_x $drv_y 270]] - do_n
    set feeds [list [expr {$b + 1.5}] [expr {($do_n + $do_p) / 2.0 + 5.0}] [expr {$d - 1.5}]]
    foreach y $feeds {
        set x [expr {$drv_x - 1.2}]
        draw::rect metal1 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$a + 0.6}] [expr {$y + 0.6}]
        draw::tower 1 4 $x $y 0.8
        draw::rect metal4 $vdd_r1 [expr {$y - 0.6}] [expr {$x + 0.5}] [expr {$y + 0.6}]
    }

    # -----------------------------------------------------------------------
    # Block ring
    # -----------------------------------------------------------------------

    draw::tap_ring psub $ring_x1 $ring_y1 $ring_x2 $ring_y2 [list $ring_w $ring_w $ring_w $ring_w]
    foreach x [list [expr {$ring_x1 + $ring_w / 2.0}] [expr {$ring_x2 - $ring_w / 2.0}]] {
        foreach y [list [expr {$ring_y1 + $ring_w / 2.0}] [expr {$ring_y2 - $ring_w / 2.0}]] {
            draw::tower 1 5 $x $y 0.6
        }
    }

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------

    set index 1
    foreach net {RFIN_P RFIN_N} {
        lassign [top::placed $drv $net $drv_x $drv_y 270] a b c d
        draw::rect metal6 $a $b $ring_x2 $d
        draw::pin metal6 $net $index [expr {$ring_x2 - 1.0}] $b $ring_x2 $d
        incr index
    }
    foreach net {ACW0 ACW1 ACW2} {
        lassign [top::placed $dec $net $dec_x $dec_y 0] a b c d
        draw::rect metal3 $ring_x1 $b $c $d
        draw::pin metal3 $net $index $ring_x1 $b [expr {$ring_x1 + 0.4}] $d
        incr index
    }
    foreach bit {0 1} {
        draw::pin metal2 TRIM$bit $index {*}$trim_pin($bit)
        incr index
    }
    lassign [top::placed $dec PD $dec_x $dec_y 0] a b c d
    draw::rect metal3 $ring_x1 $b $c $d
    draw::pin metal3 PD $index $ring_x1 $b [expr {$ring_x1 + 0.4}] $d
    incr index
    foreach net {RFOUT_P RFOUT_N} {
        lassign [top::placed $array $net $array_x $array_y 0] a b c d
        draw::rect metal6 $ring_x1 $b $c $d
        draw::pin metal6 $net $index $ring_x1 $b [expr {$ring_x1 + 2.0}] $d
        incr index
    }
    foreach net {OUT_P OUT_N} {
        lassign [top::placed $array $net $array_x $array_y 0] a b c d
        draw::rect metal7 $ring_x1 $b $c $d
        draw::pin metal7 $net $index $ring_x1 $b [expr {$ring_x1 + 2.0}] $d
        incr index
    }
    lassign [top::placed $array LCT $array_x $array_y 0] a b c d
    draw::pin metal7 LCT $index $a $b $c $d
    incr index
    draw::pin metal4 VDD $index $vdd_l1 $top_1 $vdd_r2 $top_2 power
    incr index
    draw::pin metal5 VSS $index $array_x $vss_b1 $vss_r2 $vss_b2 ground

    set width  [expr {$ring_x2 - $ring_x1}]
    set height [expr {$ring_y2 - $ring_y1}]
    puts "$cell: [draw::snap $width] x [draw::snap $height] um"

    # Only the top is saved. Writing the leaf cells back would renew their
    # timestamps, and a later build of a leaf alone then drew broken devices.
    select top cell
    save $cell
    gds write $root/build/gds/$cell.gds
    lef write $root/build/lef/$cell.lef
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

draw::run $root birta_tx {build $root birta_tx}
