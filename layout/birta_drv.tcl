# ---------------------------------------------------------------------------
# birta_drv.tcl : Magic layout of the limiting input driver
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/draw.tcl

namespace eval drv {}

# ---------------------------------------------------------------------------
# Mirrored sides
# ---------------------------------------------------------------------------

# x of stripe k of a P-side device at x, as draw::mos places it
proc drv::stripe {x k pitch} {
    return [expr {$x + 0.15 + $k * $pitch}]
}

# Generator MOS of one side, placed by its P-side diffusion corner. The N
# side is the mirror image about x = mid, and its stripes are listed from
# the outer end as well, so stripe 0 faces the cell's side on both.
proc drv::mos {name model width fingers length x y gates side mid} {
    set span [expr {0.3 + $fingers * ($length + 0.38)}]
    if {$side eq "N"} {
        set x [expr {2 * $mid - $x - $span}]
    }
    set device [draw::mos $name $model $width $fingers $length $x $y $gates]
    if {$side eq "N"} {
        dict set device stripes [lreverse [dict get $device stripes]]
    }
    return $device
}

# Vertical rppd centred on x from y (its lower end); returns the centres of
# the two metal2 heads as y1 y2.
proc drv::rppd {name width length x y} {
    set params [dict merge [sg13g2::rppd_defaults] [list \
        w $width l $length bar 0 guard 0 doports 0]]
    draw::area $x $y $x $y
    magic::gencell sg13g2::rppd $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [draw::snap [expr {$x - ($x2 - $x1) / 2.0}]] [draw::snap $y]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$y1 + 0.19}] [expr {$y2 - 0.19}]]
}

# Metal5 from a stack at x y into a plate given as x1 y1 x2 y2. The
# horizontal run covers the vertical one's foot from either side, so that
# the two do not meet at a corner alone where the stack lies off the plate
# both ways (the N side's resistor beside small plates).
proc drv::plate_tab {x y plate} {
    lassign $plate x1 y1 x2 y2
    set to_x [expr {min(max($x, $x1 + 0.3), $x2 - 0.3)}]
    set to_y [expr {min(max($y, $y1 + 0.3), $y2 - 0.3)}]
    draw::rect metal5 [expr {min($x, $to_x) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $to_x) + 0.3}] [expr {$y + 0.3}]
    draw::rect metal5 [expr {$to_x - 0.3}] [expr {$y - 0.3}] [expr {$to_x + 0.3}] [expr {$to_y + 0.3}]
}

# Stripe tied to a horizontal metal2 rail given as low high
proc drv::tie {device x rail} {
    lassign $rail low high
    draw::stretch $device $x [expr {$low < [dict get $device m1] ? $low : $high}]
    draw::via 1 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]
}

# Stripe x in a list, within a nanometre
proc drv::holds {stripes x} {
    foreach other $stripes {
        if {abs($other - $x) < 0.001} {return 1}
    }
    return 0
}

# Drains of an inverter column on metal2: a column through both devices
# where their stripes coincide, otherwise a drop to the jumper line at y.
# Returns the drain stripes from the outer end.
proc drv::drains {nmos pmos y} {
    set n_odd [draw::stripes $nmos 1]
    set p_odd [draw::stripes $pmos 1]
    set all [expr {[llength $p_odd] >= [llength $n_odd] ? $p_odd : $n_odd}]
    foreach x $all {
        set in_n [drv::holds $n_odd $x]
        set in_p [drv::holds $p_odd $x]
        set low  [expr {$y - 0.2}]
        set high [expr {$y + 0.2}]
        if {$in_n} {
            draw::stripe_via $nmos $x
            set low [dict get $nmos m1]
        }
        if {$in_p} {
            draw::stripe_via $pmos $x
            set high [dict get $pmos m2]
        }
        draw::rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
    if {[llength $all] > 1} {
        set x1 [tcl::mathfunc::min {*}$all]
        set x2 [tcl::mathfunc::max {*}$all]
        draw::rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.2}] [expr {$x2 + 0.13}] [expr {$y + 0.2}]
    }
    return $all
}

# Gate column between the NMOS and PMOS gate vias; returns the NMOS via's
# lower and upper edges.
proc drv::gates {nmos pmos x} {
    lassign [draw::gate_via $nmos $x] low high
    set top [lindex [draw::gate_via $pmos $x] 1]
    draw::rect metal2 [expr {$x - 0.13}] [expr {$low - 0.05}] [expr {$x + 0.13}] [expr {$top + 0.05}]
    return [list $low $high]
}

proc build {root} {
    global size
    source $root/design/sizes.tcl
    set cell birta_drv

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    # Each refusal is a Tcl error that names the size key and its value, and
    # all come before anything is drawn. The limits below were found by
    # drawing past them: the kit's generators clamp a value out of their
    # range and round one off their 10 nm grid without a word, and LVS or
    # DRC fails.
    set devices {n1 p1 n2 p2 ns1 ps1 ns2 ps2 cl}
    set read {drv.l drv.cin.w drv.cin.l drv.rfb.w drv.rfb.l}
    foreach key $devices {
        lappend read drv.$key.w drv.$key.nf
    }
    foreach key $read {
        draw::number $key [draw::size_value $key]
    }

    # Other lengths draw as well, on the generator's grid. The generators
    # get the sizes as written: Magic names a generated cell by a hash of
    # the text of its parameters.
    draw::length drv.l $size(drv.l)
    set length $size(drv.l)
    set pitch  [expr {$length + 0.38}]

    # A drain of the inverters and the clamps is a via on the generator's
    # contact column alone, whose Metal1 (0.26 um by the finger less
    # 0.14 um) meets the 0.09 um2 least area from 0.49 um. A switch's
    # stripes all run out to a rail, but below 0.30 um the generator
    # widens the diffusion round the contacts, which the routing does not
    # allow for.
    foreach key $devices {
        set fingers($key) [draw::count drv.$key.nf $size(drv.$key.nf)]
        if {$key in {ns1 ps1 ns2 ps2}} {
            set least 0.30
            set why   "that hold a source and drain contact"
        } else {
            set least 0.49
            set why   "whose drain contacts' Metal1 meets the 0.09 um2 least area"
        }
        set finger($key) [draw::finger drv.$key $size(drv.$key.w) $fingers($key) $least $why]
    }

    # Each switch is drawn as two halves, one in each side's rows, which
    # LVS merges back into the schematic's one device.
    foreach key {ns1 ps1 ns2 ps2} {
        if {$fingers($key) % 2} {
            error "drv.$key.nf = $fingers($key) cannot be split between the two sides"
        }
        set fingers($key) [expr {$fingers($key) / 2}]
    }

    # The input caps are drawn square, in the generator's whole range.
    draw::mim_side drv.cin $size(drv.cin.w) $size(drv.cin.l) 30.0 "of the cap_cmim generator"

    # From 1.44 um wide the generator's rppd breaks Rppd.c (SalBlock to
    # Cont, 0.20 um at least and most).
    draw::rppd_size drv.rfb.w $size(drv.rfb.w) 1.43 "up to which the generator's rppd keeps Rppd.c"
    set rfb_l [draw::rppd_size drv.rfb.l $size(drv.rfb.l)]

    set fingers(dn) 1
    set fingers(dp) 1
    set finger(dn)  $finger(n1)
    set finger(dp)  $finger(p1)
    set plate [expr {max($size(drv.cin.w), $size(drv.cin.l)) + 1.2}]

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------

    set margin      0.5
    set plate_gap   3.0
    set strap       2.0
    set rail        1.0
    set band        0.9
    set inner       0.6
    set clear       0.8
    set gap         0.4
    set centre_gap  0.8
    set res_gap     1.0
    set track       0.5
    set track_gap   0.3
    set channel     0.8

    # Columns from the cell's side inward, the switches at the centre
    set columns {D I1 I2 S1 S2}
    array set keys {D {dn dp} I1 {n1 p1} I2 {n2 p2} S1 {ns1 ps1} S2 {ns2 ps2}}
    set inside [expr {$centre_gap / 2.0}]
    foreach column [lreverse $columns] {
        lassign $keys($column) n p
        set span($column) [expr {0.3 + max($fingers($n), $fingers($p)) * $pitch}]
        set depth($column) [expr {$inside + $span($column)}]
        set inside [expr {$depth($column) + $gap}]
    }
    set ring_half [expr {$depth(D) + $clear + $band}]
    set res_half  [expr {$ring_half + $res_gap}]
    set half_w    [expr {max($plate_gap / 2.0 + $plate, $res_half + 0.5)}]
    set width     [expr {2 * [draw::snap $half_w]}]
    set mid       [expr {$width / 2.0}]

    set nmos_max 0
    set pmos_max 0
    foreach column $columns {
        lassign $keys($column) n p
        set nmos_max [expr {max($nmos_max, $finger($n))}]
        set pmos_max [expr {max($pmos_max, $finger($p))}]
    }
    set plate_y1    $margin
    set plate_y2    [expr {$plate_y1 + $plate}]
    set ring_y      [expr {$plate_y2 + 0.8}]
    set sn_low(2)   [expr {$ring_y + $rail + $track_gap}]
    set sn_low(1)   [expr {$sn_low(2) + $track + $track_gap}]
    set nmos_low    [expr {$sn_low(1) + $track + 0.17}]
    set nmos_top    [expr {$nmos_low + $nmos_max}]
    set nmos_ring   [expr {$nmos_top + 1.57}]
    set pmos_ring   [expr {$nmos_ring + $channel}]
    set pmos_bottom [expr {$pmos_ring + $inner + 0.6 + 0.37}]
    set pmos_high   [expr {$pmos_bottom + $pmos_max}]
    set sp_low(1)   [expr {$pmos_high + 0.17}]
    set sp_low(2)   [expr {$sp_low(1) + $track + $track_gap}]
    set height      [expr {$sp_low(2) + $track + 0.5 + $rail}]
    foreach k {1 2} {
        set sn($k) [list $sn_low($k) [expr {$sn_low($k) + $track}]]
        set sp($k) [list $sp_low($k) [expr {$sp_low($k) + $track}]]
    }

    # The clamps lie under the input plates, with their leads at the height
    # of the A tower and their ring no lower than the plates.
    set lead_y      [expr {$plate_y2 - 0.3}]
    set clamp_gate  [expr {$lead_y - 0.84}]
    set clamp_top   [expr {$clamp_gate - 0.22}]
    set clamp_low   [expr {$clamp_top - $finger(cl)}]
    set clamp_ring  [expr {$clamp_low - $clear - $inner}]
    if {$clamp_ring < $plate_y1 - 0.001} {
        set most [expr {$clamp_top - $clear - $inner - $plate_y1}]
        error "drv.cl.w = $size(drv.cl.w) um (drv.cl.nf = $fingers(cl)): its $finger(cl) um fingers take the clamp ring\
            below the input plates, which allow [format %.2f $most] um with drv.cin.w = $size(drv.cin.w) um"
    }

    # The clamps of a side sit between the A and DO leads, the B clamp's
    # drain on the B rail, which runs from the first inverter's outer drain
    # to the second one's gate. Stripes as draw::mos places them on side P.
    set x_i1    [expr {$mid - $depth(I1)}]
    set x_i2    [expr {$mid - $depth(I2)}]
    set last    [expr {max($fingers(n2), $fingers(p2))}]
    set last    [expr {$last % 2 ? $last : $last - 1}]
    set lead_a  [drv::stripe $x_i1 0 $pitch]
    set lead_do [draw::snap [expr {([drv::stripe $x_i2 1 $pitch] + [drv::stripe $x_i2 $last $pitch]) / 2.0}]]
    set b_span  [list [expr {[drv::stripe $x_i1 1 $pitch] - 0.15}] [expr {[drv::stripe $x_i2 0 $pitch] + 0.15}]]
    set leads   "drv.n1.nf = $size(drv.n1.nf), drv.p1.nf = $size(drv.p1.nf), drv.n2.nf = $size(drv.n2.nf),\
        drv.p2.nf = $size(drv.p2.nf) and drv.l = $length um"
    set clamp_span [expr {0.3 + $fingers(cl) * $pitch}]
    set reach      [expr {0.15 + $pitch}]
    set room       [expr {$lead_do - $lead_a + $clamp_span}]
    set need       [expr {3 * $clamp_span + 2 * $gap}]
    if {$room < $need - 0.001} {
        error "drv.cl.nf = $fingers(cl): the three clamps of a side need [format %.2f $need] um,\
            and the A and DO leads leave [format %.2f $room] um, set by $leads"
    }
    set b_lead [expr {[draw::snap [expr {($lead_a + $lead_do) / 2.0 - $reach}]] + $reach}]
    lassign $b_span b_low b_high
    if {$b_lead < $b_low + 0.15 || $b_lead > $b_high - 0.15} {
        error "the B clamp's drain at x = [format %.2f $b_lead] um, midway between the A and DO leads, is off the B rail\
            from [format %.2f $b_low] to [format %.2f $b_high] um, set by $leads"
    }

    # The feedback resistor rises from the plates' foot, and its B head
    # lands on the first inverter's PMOS drain. The generator's rppd is
    # 0.86 um longer than drawn, the heads' centres 0.19 um in from its ends.
    set rfb_y  [draw::snap [expr {$plate_y1 + 0.1}]]
    set most   [expr {$pmos_bottom + $finger(p1) - 0.4 - ($rfb_y + 0.67)}]
    if {$rfb_l > $most + 0.001} {
        error "drv.rfb.l = $size(drv.rfb.l) um takes the feedback resistor's B head above the first PMOS row, which\
            allows [format %.2f $most] um with drv.cin.w = $size(drv.cin.w) um, NMOS fingers of up to $nmos_max um\
            and the [format %.2f $finger(p1)] um fingers of drv.p1"
    }

    # B rail over the NMOS ring's inner band, drain jumpers over the PMOS ring's
    set b_rail  [list [expr {$nmos_ring - $inner + 0.05}] [expr {$nmos_ring - 0.05}]]
    set jumper  [expr {$pmos_ring + $inner / 2.0}]
    set vss_y   [expr {$ring_y + $rail - 0.1}]
    set vdd_y   [expr {$height - $rail + 0.1}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    array set names {D {DN DP} I1 {MN1 MP1} I2 {MN2 MP2} S1 {MNS1 MPS1} S2 {MNS2 MPS2}}
    foreach side {P N} {
        foreach column $columns {
            lassign $keys($column) n p
            lassign $names($column) n_name p_name
            set x [expr {$mid - $depth($column)}]
            set nmos($side,$column) [drv::mos $n_name$side sg13_lv_nmos $finger($n) $fingers($n) $length \
                $x [expr {$nmos_top - $finger($n)}] top $side $mid]
            set pmos($side,$column) [drv::mos $p_name$side sg13_lv_pmos $finger($p) $fingers($p) $length \
                $x $pmos_bottom bottom $side $mid]
        }
    }

    # -----------------------------------------------------------------------
    # Rings and dummies
    # -----------------------------------------------------------------------

    set ring_x1 [expr {$mid - $ring_half}]
    set ring_x2 [expr {$mid + $ring_half}]
    draw::tap_ring psub  $ring_x1 $ring_y $ring_x2 $nmos_ring [list $rail $band $inner $band]
    draw::tap_ring nwell $ring_x1 $pmos_ring $ring_x2 $height [list $inner $band $rail $band]
    draw::rect nwell $ring_x1 [expr {$pmos_ring + $inner / 2.0 - 0.45}] $ring_x2 $height

    foreach side {P N} {
        draw::dummy $nmos($side,D) $vss_y
        draw::dummy $pmos($side,D) $vdd_y
    }

    # -----------------------------------------------------------------------
    # Virtual grounds SN1, SN2, SP1 and SP2
    # -----------------------------------------------------------------------

    foreach side {P N} {
        foreach column {I1 I2} k {1 2} {
            foreach x [draw::stripes $nmos($side,$column) 0] {drv::tie $nmos($side,$column) $x $sn($k)}
            foreach x [draw::stripes $pmos($side,$column) 0] {drv::tie $pmos($side,$column) $x $sp($k)}
        }
        foreach column {S1 S2} k {1 2} {
            foreach x [draw::stripes $nmos($side,$column) 1] {drv::tie $nmos($side,$column) $x $sn($k)}
            foreach x [draw::stripes $pmos($side,$column) 1] {drv::tie $pmos($side,$column) $x $sp($k)}
            foreach x [draw::stripes $nmos($side,$column) 0] {draw::stretch $nmos($side,$column) $x $vss_y}
            foreach x [draw::stripes $pmos($side,$column) 0] {draw::stretch $pmos($side,$column) $x $vdd_y}
        }
    }
    foreach k {1 2} column {I1 I2} {
        set left  [lindex [dict get $nmos(P,$column) stripes] 0]
        set right [lindex [dict get $nmos(N,$column) stripes] 0]
        draw::rect metal2 [expr {$left - 0.15}] [lindex $sn($k) 0] [expr {$right + 0.15}] [lindex $sn($k) 1]
        set left  [lindex [dict get $pmos(P,$column) stripes] 0]
        set right [lindex [dict get $pmos(N,$column) stripes] 0]
        draw::rect metal2 [expr {$left - 0.15}] [lindex $sp($k) 0] [expr {$right + 0.15}] [lindex $sp($k) 1]
    }

    # -----------------------------------------------------------------------
    # Inverters
    # -----------------------------------------------------------------------

    foreach side {P N} {
        set g1 [lindex [dict get $nmos($side,I1) stripes] 0]
        set g2 [lindex [dict get $nmos($side,I2) stripes] 0]
        set a_via($side) [drv::gates $nmos($side,I1) $pmos($side,I1) $g1]
        drv::gates $nmos($side,I2) $pmos($side,I2) $g2
        set gate_x($side) $g1

        set b_drains($side)  [drv::drains $nmos($side,I1) $pmos($side,I1) $jumper]
        set do_drains($side) [drv::drains $nmos($side,I2) $pmos($side,I2) $jumper]
        set do_x($side) [draw::snap [expr {([lindex $do_drains($side) 0] + [lindex $do_drains($side) end]) / 2.0}]]

        # B from the first inverter's outer drain, which both devices
        # share, to the second one's gate
        set x [lindex $b_drains($side) 0]
        lassign $b_rail low high
        set b_ends($side) [list [expr {min($x, $g2) - 0.15}] [expr {max($x, $g2) + 0.15}]]
        draw::rect metal3 [lindex $b_ends($side) 0] $low [lindex $b_ends($side) 1] $high
        foreach x [list $x $g2] {
            draw::rect via2 [expr {$x - 0.1}] [expr {($low + $high) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($low + $high) / 2.0 + 0.1}]
        }
    }

    # -----------------------------------------------------------------------
    # Enables
    # -----------------------------------------------------------------------

    foreach device {nmos pmos} net {EN ENB} {
        set xs {}
        foreach side {P N} {
            foreach column {S1 S2} {
                set dev [set ${device}($side,$column)]
                set x [lindex [dict get $dev stripes] 0]
                lassign [draw::gate_via $dev $x] low high
                if {$device eq "nmos"} {
                    draw::rect metal2 [expr {$x - 0.13}] [expr {$low - 0.05}] [expr {$x + 0.13}] [expr {$low + 0.6}]
                } else {
                    draw::rect metal2 [expr {$x - 0.13}] [expr {$high - 0.6}] [expr {$x + 0.13}] [expr {$high + 0.05}]
                }
                draw::rect via2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        set line($net) [list [expr {$low - 0.1}] [expr {$high + 0.1}]]
        draw::rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$low - 0.1}] [expr {[lindex $xs end] + 0.2}] [expr {$high + 0.1}]
    }

    # -----------------------------------------------------------------------
    # Input capacitors and feedback resistors
    # -----------------------------------------------------------------------

    # The resistors run under the outer part of the input plates, which
    # keeps the B lead short and shields the resistor from RFIN.
    foreach side {P N} sign {-1 1} {
        set cap_x [expr {$mid + $sign * ($plate_gap / 2.0 + $plate / 2.0)}]
        set cap_y [expr {($plate_y1 + $plate_y2) / 2.0}]
        draw::mim CIN$side $size(drv.cin.w) $size(drv.cin.l) $cap_x $cap_y
        set box [list [expr {$cap_x - $plate / 2.0}] $plate_y1 [expr {$cap_x + $plate / 2.0}] $plate_y2]
        set cap($side) $cap_x

        # A from the plate up to the first inverter's gate
        set x $gate_x($side)
        set y [expr {$plate_y2 - 0.3}]
        draw::tower 3 5 $x $y
        drv::plate_tab $x $y $box
        lassign $a_via($side) low high
        draw::rect via2   [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        draw::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.05}]

        # The resistor's B head lands on the first inverter's PMOS drain.
        set res_x [expr {$mid + $sign * $res_half}]
        set drain_x [lindex $b_drains($side) 0]
        set pmos_b [dict get $pmos($side,I1) y1]
        lassign [drv::rppd RF1$side $size(drv.rfb.w) $size(drv.rfb.l) $res_x [expr {$plate_y1 + 0.1}]] a_y b_y
        if {abs($b_y - ($rfb_y + $rfb_l + 0.67)) > 0.003} {
            error "drv.rfb.l = $size(drv.rfb.l) um: the generator drew the B head at y = $b_y um, not at the\
                [expr {$rfb_y + $rfb_l + 0.67}] um that the floor plan took"
        }
        if {$b_y < $pmos_b + 0.4} {
            set shift [expr {$pmos_b + 0.4 - $b_y}]
            select cell RF1$side
            move n [draw::snap $shift]
            select clear
            set a_y [expr {$a_y + $shift}]
            set b_y [expr {$b_y + $shift}]
        }
        draw::tower 2 5 $res_x $a_y
        drv::plate_tab $res_x $a_y $box
        draw::rect metal2 [expr {$res_x + $sign * 0.2}] [expr {$b_y - 0.2}] [expr {$drain_x - $sign * 0.13}] [expr {$b_y + 0.2}]
    }

    # -----------------------------------------------------------------------
    # Power-down clamps
    # -----------------------------------------------------------------------

    # Each clamp's first drain lies under its net's lead: the A tower, a
    # Metal4 drop from the B rail and one from DO. The B clamp takes the
    # middle of the room between the other two.
    set clamp_x(A)  [expr {$gate_x(P) - $reach}]
    set clamp_x(DO) [expr {$do_x(P) - $reach}]
    set clamp_x(B)  [draw::snap [expr {($clamp_x(A) + $clamp_x(DO)) / 2.0}]]

    # ring on the VSS strap
    set clamp_x1    [expr {$clamp_x(A) - $clear - $inner}]
    set clamp_x2    [expr {$mid - $strap / 2.0 + $inner}]
    set clamp_bands [list $inner $inner $inner $inner]
    draw::tap_ring psub $clamp_x1 $clamp_ring $clamp_x2 $plate_y2 $clamp_bands
    draw::tap_ring psub [expr {$width - $clamp_x2}] $clamp_ring [expr {$width - $clamp_x1}] $plate_y2 $clamp_bands

    set gates {}
    foreach side {P N} {
        foreach net {A B DO} {
            set name MC[string index $net 0]$side
            set device [drv::mos $name sg13_lv_nmos $finger(cl) $fingers(cl) $length \
                $clamp_x($net) $clamp_low top $side $mid]

            foreach x [draw::stripes $device 0] {
                draw::stretch $device $x [expr {$clamp_ring + $inner / 2.0}]
            }
            set drains [draw::stripes $device 1]
            foreach x $drains {
                draw::stripe_via $device $x
                draw::rect metal2 [expr {$x - 0.13}] [dict get $device m1] [expr {$x + 0.13}] [expr {$lead_y + 0.15}]
            }
            set x1 [tcl::mathfunc::min {*}$drains]
            set x2 [tcl::mathfunc::max {*}$drains]
            draw::rect metal2 [expr {$x1 - 0.13}] [expr {$lead_y - 0.15}] [expr {$x2 + 0.13}] [expr {$lead_y + 0.15}]

            # A lands on the tower's Metal3, B and DO climb on Metal4.
            set x [lindex [dict get $device stripes] 1]
            draw::via 2 [expr {$x - 0.1}] [expr {$lead_y - 0.1}] [expr {$x + 0.1}] [expr {$lead_y + 0.1}] 0.05 0.2
            if {$net ne "A"} {
                draw::via 3 [expr {$x - 0.1}] [expr {$lead_y - 0.1}] [expr {$x + 0.1}] [expr {$lead_y + 0.1}]
                set top [expr {$net eq "B" ? [lindex $b_rail 0] + 0.25 : $jumper}]
                draw::rect metal4 [expr {$x - 0.15}] [expr {$lead_y - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
                if {$net eq "B"} {
                    draw::via 3 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.1}]
                }
            }

            set x [lindex [dict get $device stripes] 0]
            lassign [draw::gate_via $device $x] low high
            draw::rect metal2 [expr {$x - 0.13}] [expr {$low - 0.4}] [expr {$x + 0.13}] [expr {$high + 0.05}]
            draw::rect via2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            lappend gates $x
        }
    }

    # ENB line under the leads, fed by a drop from the ENB pin
    set enb_y [expr {($low + $high) / 2.0}]
    set gates [lsort -real $gates]
    draw::rect metal3 [expr {[lindex $gates 0] - 0.2}] [expr {$low - 0.1}] [expr {[lindex $gates end] + 0.2}] [expr {$high + 0.1}]
    set x [expr {$mid + 0.6}]
    lassign $line(ENB) low high
    draw::rect metal4 [expr {$x - 0.2}] [expr {$enb_y - 0.15}] [expr {$x + 0.2}] [expr {($low + $high) / 2.0}]
    draw::via 3 [expr {$x - 0.1}] [expr {$enb_y - 0.1}] [expr {$x + 0.1}] [expr {$enb_y + 0.1}] 0.1 0.05

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------

    set index 1
    foreach side {P N} {
        set x $cap($side)
        draw::rect metal6 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] [expr {($plate_y1 + $plate_y2) / 2.0}]
        draw::pin metal6 RFIN_$side $index [expr {$x - 1.5}] 0 [expr {$x + 1.5}] 1.0
        incr index
    }

    # DO climbs on metal4 from the drain jumper over the PMOS row. Via2
    # along the whole jumper and a Via3 field under the wide part of the
    # lead carry the stage's RF current into Cs. The lead narrows to 0.8 um
    # at the cell's edge, where the top's VDD feeds pass it.
    foreach side {P N} {
        set x  $do_x($side)
        set x1 [tcl::mathfunc::min {*}$do_drains($side)]
        set x2 [tcl::mathfunc::max {*}$do_drains($side)]
        draw::via 2 [expr {$x1 - 0.1}] [expr {$jumper - 0.1}] [expr {$x2 + 0.1}] [expr {$jumper + 0.1}] 0.03 0.1
        draw::via 3 [expr {$x - 0.6}] [expr {$jumper - 0.1}] [expr {$x + 0.6}] [expr {$jumper + 0.1}] 0.1 0.1
        draw::rect metal4 [expr {$x - 0.8}] [expr {$jumper - 0.2}] [expr {$x + 0.8}] [expr {$height - 2.0}]
        draw::rect metal4 [expr {$x - 0.4}] [expr {$jumper - 0.2}] [expr {$x + 0.4}] $height
        draw::pin metal4 DO_$side $index [expr {$x - 0.4}] [expr {$height - 0.5}] [expr {$x + 0.4}] $height
        incr index
    }

    foreach net {EN ENB} sign {-1 1} {
        set x [expr {$mid + $sign * 0.6}]
        lassign $line($net) low high
        set y [expr {($low + $high) / 2.0}]
        draw::via 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.1 0.05
        draw::rect metal4 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] $height
        draw::pin metal4 $net $index [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
        incr index
    }

    draw::rect metal1 [expr {$mid - $strap / 2.0}] 0 [expr {$mid + $strap / 2.0}] [expr {$ring_y + $rail}]
    draw::pin metal1 VDD $index $ring_x1 [expr {$height - $rail}] $ring_x2 $height power
    incr index
    draw::pin metal1 VSS $index [expr {$mid - $strap / 2.0}] 0 [expr {$mid + $strap / 2.0}] 1.0 ground
    puts "$cell: [draw::snap $width] x [draw::snap $height] um"

    draw::views $root $cell
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

draw::run $root birta_drv {build $root}
