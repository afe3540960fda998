# ---------------------------------------------------------------------------
# birta_unit.tcl : Magic layout of one push-pull sub-PA unit
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/draw.tcl

proc build {root} {
    global size
    source $root/design/sizes.tcl
    set cell birta_unit

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    # Every size is checked before anything is drawn. The limits that the
    # array's floor plan sets on the unit are checked by birta_array.tcl.
    # The generators get the sizes as written: Magic names a generated
    # cell by a hash of the text of its parameters.
    draw::length unit.l $size(unit.l)
    set length $size(unit.l)
    set pitch  [expr {$length + 0.38}]
    foreach key {nin nsw pin psw} {
        set fingers($key) [draw::count unit.$key.nf $size(unit.$key.nf)]
        draw::number unit.$key.w $size(unit.$key.w)
        set finger($key)  [draw::finger unit.$key $size(unit.$key.w) $fingers($key)]
    }
    foreach key {nin pin} {
        if {$fingers($key) % 2} {
            error "unit.$key.nf = $fingers($key) cannot be split into the two halves of ABBA"
        }
    }
    # The NMOS and PMOS pairs share their drain and gate columns.
    if {$fingers(nin) != $fingers(pin)} {
        error "unit.nin.nf ($fingers(nin)) and unit.pin.nf ($fingers(pin)) must match for the shared columns"
    }
    set half [expr {$fingers(nin) / 2}]

    # Each drain of an input pair is a Metal1 pad of its via alone, 0.26 um
    # wide and 0.14 um shorter than the finger, which Metal1's least area
    # (0.09 um2, M1.d) holds from 0.49 um. Below 0.30 um the generator widens
    # the diffusion round the contacts, which the switches' routing does not
    # allow for.
    foreach key {nin pin nsw psw} least {0.49 0.49 0.30 0.30} why {
        "whose drain pads hold Metal1's least area of 0.09 um2 (M1.d)"
        "whose drain pads hold Metal1's least area of 0.09 um2 (M1.d)"
        "that hold a source and drain contact"
        "that hold a source and drain contact"
    } {
        if {$finger($key) < $least - 1e-9} {
            error "unit.$key.w = $size(unit.$key.w) um (unit.$key.nf = $fingers($key)): its $finger($key) um\
                fingers are under the $least um $why"
        }
    }

    # CCP and CCN lie 4.6 um apart, centre to centre, and each Metal5
    # plate is 1.2 um wider than its cap.
    set cc_side [draw::mim_side unit.cc $size(unit.cc.w) $size(unit.cc.l)]
    set cc_gap  [expr {4.6 - ($cc_side + 1.2)}]
    if {$cc_gap < 0.21 - 1e-9} {
        error "unit.cc.w = $size(unit.cc.w) um: the Metal5 plates of CCP and CCN, 4.6 um apart centre to centre,\
            would lie [format %.2f $cc_gap] um apart, under the 0.21 um of rule M5.b"
    }

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------

    set rail        1.0
    set band        0.9
    set inner       0.6
    set clear       0.8
    set gap         0.4
    set switch_gap  0.8
    set gate_rail   0.8
    set drain_rail  1.0
    set rail_gap    0.4

    set dummy_w     [expr {0.3 + $pitch}]
    set letter_w    [expr {0.3 + $half * $pitch}]
    set nsw_w       [expr {0.3 + 2 * $fingers(nsw) * $pitch}]
    set psw_w       [expr {0.3 + 2 * $fingers(psw) * $pitch}]

    set x_dummy(0)  [expr {$band + $clear}]
    for {set k 0} {$k < 4} {incr k} {
        set x_letter($k) [expr {$x_dummy(0) + $dummy_w + $gap + $k * ($letter_w + $gap)}]
    }
    set x_dummy(1)  [expr {$x_letter(3) + $letter_w + $gap}]
    set x_switch    [expr {$x_dummy(1) + $dummy_w + $switch_gap}]
    set width       [expr {$x_switch + max($nsw_w, $psw_w) + $clear + $band}]

    set nmos_top    [expr {max($rail + $clear + $finger(nsw), $rail + 1.17 + $finger(nin))}]
    set nmos_ring   [expr {$nmos_top + 1.57}]
    set rail_y(G_P) [expr {$nmos_ring + 0.3}]
    # Each gate rail lies beside the other side's drain rail. The coupling
    # of neighbouring rails then adds to Cc and not to Cgd, which in the
    # order G_P D_P D_N G_N had left Cc/Cgd at 0.71 after extraction.
    set rail_y(D_N) [expr {$rail_y(G_P) + $gate_rail + $rail_gap}]
    set rail_y(D_P) [expr {$rail_y(D_N) + $drain_rail + $rail_gap}]
    set rail_y(G_N) [expr {$rail_y(D_P) + $drain_rail + $rail_gap}]
    set channel_top [expr {$rail_y(G_N) + $gate_rail}]
    set pmos_ring   [expr {$channel_top + 0.3}]
    set pmos_bottom [expr {$pmos_ring + $inner + 0.6 + 0.37}]
    set height      [expr {max($pmos_bottom + $finger(pin) + 1.17, $pmos_bottom + $finger(psw) + 0.78) + $rail}]

    set rail_h(G_P) $gate_rail
    set rail_h(G_N) $gate_rail
    set rail_h(D_P) $drain_rail
    set rail_h(D_N) $drain_rail

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    set order       {P N N P}
    set nmos_bottom [expr {$nmos_top - $finger(nin)}]
    foreach k {0 1} {
        set dummy(n$k) [draw::mos DN$k sg13_lv_nmos $finger(nin) 1 $length $x_dummy($k) $nmos_bottom top \
            [draw::sizes unit.nin.w unit.nin.nf unit.l]]
        set dummy(p$k) [draw::mos DP$k sg13_lv_pmos $finger(pin) 1 $length $x_dummy($k) $pmos_bottom bottom \
            [draw::sizes unit.pin.w unit.pin.nf unit.l]]
    }
    for {set k 0} {$k < 4} {incr k} {
        set side [lindex $order $k]
        set nmos($k) [draw::mos MN$side$k sg13_lv_nmos $finger(nin) $half $length $x_letter($k) $nmos_bottom top \
            [draw::sizes unit.nin.w unit.nin.nf unit.l]]
        set pmos($k) [draw::mos MP$side$k sg13_lv_pmos $finger(pin) $half $length $x_letter($k) $pmos_bottom bottom \
            [draw::sizes unit.pin.w unit.pin.nf unit.l]]
    }
    set msn [draw::mos MSN sg13_lv_nmos $finger(nsw) [expr {2 * $fingers(nsw)}] $length \
        $x_switch [expr {$nmos_top - $finger(nsw)}] top [draw::sizes unit.nsw.w unit.nsw.nf unit.l]]
    set msp [draw::mos MSP sg13_lv_pmos $finger(psw) [expr {2 * $fingers(psw)}] $length \
        $x_switch $pmos_bottom bottom [draw::sizes unit.psw.w unit.psw.nf unit.l]]

    # -----------------------------------------------------------------------
    # Virtual grounds SN and SP
    # -----------------------------------------------------------------------

    set first   [lindex [dict get $nmos(0) stripes] 0]
    set last    [lindex [dict get $nmos(3) stripes] end]
    set pmos_top [expr {$pmos_bottom + $finger(pin)}]
    set sn_low  [expr {$nmos_bottom - 0.67}]
    set sn_high [expr {$nmos_bottom - 0.17}]
    set sp_low  [expr {$pmos_top + 0.17}]
    set sp_high [expr {$pmos_top + 0.67}]

    draw::rect metal1 [expr {$first - 0.13}] $sn_low [expr {$last + 0.13}] $sn_high
    draw::rect metal1 [expr {$first - 0.13}] $sp_low [expr {$last + 0.13}] $sp_high
    for {set k 0} {$k < 4} {incr k} {
        foreach x [draw::stripes $nmos($k) 0] {
            draw::stretch $nmos($k) $x $sn_high
            draw::via 1 [expr {$x - 0.1}] [expr {$sn_low + 0.05}] [expr {$x + 0.1}] [expr {$sn_high - 0.05}]
        }
        foreach x [draw::stripes $pmos($k) 0] {
            draw::stretch $pmos($k) $x $sp_low
            draw::via 1 [expr {$x - 0.1}] [expr {$sp_low + 0.05}] [expr {$x + 0.1}] [expr {$sp_high - 0.05}]
        }
    }

    foreach x [draw::stripes $msn 1] {
        draw::stretch $msn $x $sn_low
        draw::via 1 [expr {$x - 0.1}] [expr {$sn_low + 0.05}] [expr {$x + 0.1}] [expr {$sn_high - 0.05}]
    }
    foreach x [draw::stripes $msp 1] {
        draw::stretch $msp $x $sp_high
        draw::via 1 [expr {$x - 0.1}] [expr {$sp_low + 0.05}] [expr {$x + 0.1}] [expr {$sp_high - 0.05}]
    }
    set sn_end [expr {[lindex [draw::stripes $msn 1] end] + 0.15}]
    set sp_end [expr {[lindex [draw::stripes $msp 1] end] + 0.15}]
    draw::rect metal2 [expr {$first - 0.15}] $sn_low $sn_end $sn_high
    draw::rect metal2 [expr {$first - 0.15}] $sp_low $sp_end $sp_high

    # -----------------------------------------------------------------------
    # Rings, dummies and switch sources
    # -----------------------------------------------------------------------

    set vss_y [expr {$rail - 0.1}]
    set vdd_y [expr {$height - $rail + 0.1}]
    foreach k {0 1} {
        draw::dummy $dummy(n$k) $vss_y
        draw::dummy $dummy(p$k) $vdd_y
    }
    foreach x [draw::stripes $msn 0] {draw::stretch $msn $x $vss_y}
    foreach x [draw::stripes $msp 0] {draw::stretch $msp $x $vdd_y}

    draw::tap_ring psub  0 0 $width $nmos_ring [list $rail $band $inner $band]
    draw::tap_ring nwell 0 $pmos_ring $width $height [list $inner $band $rail $band]
    draw::rect nwell 0 [expr {$pmos_ring + $inner / 2.0 - 0.45}] $width $height

    # -----------------------------------------------------------------------
    # Drain and gate columns
    # -----------------------------------------------------------------------

    for {set k 0} {$k < 4} {incr k} {
        set side [lindex $order $k]
        foreach x [draw::stripes $nmos($k) 1] {
            draw::stripe_via $nmos($k) $x
            draw::stripe_via $pmos($k) $x
            draw::rect metal2 [expr {$x - 0.13}] [dict get $nmos($k) m1] \
                              [expr {$x + 0.13}] [dict get $pmos($k) m2]
            lappend columns(D_$side) $x
        }

        set x [lindex [dict get $nmos($k) stripes] 0]
        set low  [lindex [draw::gate_via $nmos($k) $x] 0]
        set high [lindex [draw::gate_via $pmos($k) $x] 1]
        draw::rect metal2 [expr {$x - 0.13}] [expr {$low - 0.05}] [expr {$x + 0.13}] [expr {$high + 0.05}]
        lappend columns(G_$side) $x
    }

    # -----------------------------------------------------------------------
    # Channel rails
    # -----------------------------------------------------------------------

    set index 1
    foreach net {G_P G_N D_P D_N} {
        set y1 $rail_y($net)
        set y2 [expr {$y1 + $rail_h($net)}]
        draw::pin metal3 $net $index 0 $y1 $width $y2
        foreach x $columns($net) {
            draw::via 2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}] 0.03 0.05
        }
        incr index
    }

    # -----------------------------------------------------------------------
    # Enables
    # -----------------------------------------------------------------------

    set x [lindex [dict get $msn stripes] end]
    lassign [draw::gate_via $msn $x] via_low via_high
    draw::rect metal2 [expr {$x - 0.13}] [expr {$via_low - 0.05}] [expr {$x + 0.13}] [expr {$via_low + 0.6}]
    draw::rect via2   [expr {$x - 0.1}]  $via_low                 [expr {$x + 0.1}]  $via_high
    draw::rect metal3 [expr {$x - 0.2}]  0                        [expr {$x + 0.2}]  [expr {$via_high + 0.05}]
    draw::pin metal3 EN 5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4

    set x [lindex [dict get $msp stripes] end]
    lassign [draw::gate_via $msp $x] via_low via_high
    draw::rect metal2 [expr {$x - 0.13}] [expr {$via_high - 0.6}] [expr {$x + 0.13}] [expr {$via_high + 0.05}]
    draw::rect via2   [expr {$x - 0.1}]  $via_low                  [expr {$x + 0.1}]  $via_high
    draw::rect metal3 [expr {$x - 0.2}]  [expr {$via_low - 0.05}]  [expr {$x + 0.2}]  $height
    draw::pin metal3 ENB 6 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height

    # -----------------------------------------------------------------------
    # Neutralization capacitors
    # -----------------------------------------------------------------------

    # CCP and CCN are point images of each other about the channel centre,
    # so each side sees the same plates, stacks and rail overlaps.
    set cap_y  [expr {($rail_y(G_P) + $channel_top) / 2.0}]
    set ccp_x  [expr {$width / 2.0 - 2.3}]
    set ccn_x  [expr {$width / 2.0 + 2.3}]
    set plate  [draw::mim CCP $size(unit.cc.w) $size(unit.cc.l) $ccp_x $cap_y]
    draw::mim CCN $size(unit.cc.w) $size(unit.cc.l) $ccn_x $cap_y

    draw::stack 3 5 $ccp_x [expr {$rail_y(D_N) + $drain_rail / 2.0}]
    draw::stack 3 5 $ccn_x [expr {$rail_y(D_P) + $drain_rail / 2.0}]

    set reach [expr {$plate + 1.0}]
    foreach {x y sign} [list $ccp_x [expr {$rail_y(G_P) + $gate_rail / 2.0}] -1 \
                             $ccn_x [expr {$rail_y(G_N) + $gate_rail / 2.0}]  1] {
        set pad_x [expr {$x + $sign * $reach}]
        draw::stack 3 6 $pad_x $y
        draw::rect metal6 [expr {$pad_x - $sign * 0.82}] [expr {min($y, $cap_y) - 0.82}] \
                          $x                             [expr {max($y, $cap_y) + 0.82}]
    }

    # -----------------------------------------------------------------------
    # Supply pins
    # -----------------------------------------------------------------------

    draw::pin metal1 VDD 7 0 [expr {$height - $rail}] $width $height power
    draw::pin metal1 VSS 8 0 0 $width $rail ground
    puts "birta_unit: [draw::snap $width] x [draw::snap $height] um"

    draw::views $root $cell
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

draw::run $root birta_unit {build $root}
