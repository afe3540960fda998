# ---------------------------------------------------------------------------
# birta_array.tcl : Magic layout of the eight-unit output stage
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/draw.tcl

# ---------------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------------

# Rails, pins and upper metal of the built unit, in its own coordinates
proc unit_shapes {} {
    set shapes [dict create]
    select top cell
    select clear
    load birta_unit
    select top cell
    dict set shapes bbox [box values]
    foreach net {G_P G_N D_P D_N EN ENB VDD VSS} {
        findlabel $net
        dict set shapes $net [box values]
    }
    lassign [dict get $shapes bbox] x1 y1 x2 y2
    foreach layer {metal6 nwell} {
        box values $x1 $y1 $x2 $y2
        select area $layer
        dict set shapes $layer [select bbox]
        select clear
    }
    return $shapes
}

# First x at or right of want whose span of half width clears every
# blocked interval
proc clear_x {want half blocked} {
    set x $want
    set moved 1
    while {$moved} {
        set moved 0
        foreach {low high} $blocked {
            if {$x + $half > $low && $x - $half < $high} {
                set x [expr {$high + $half}]
                set moved 1
            }
        }
    }
    return $x
}

# Gate lead on metal2 from a gate via to its TRIM or TRIMB line
proc gate_lead {x from line} {
    lassign $line a b
    draw::rect metal2 [expr {$x - 0.13}] [expr {min($from, $a)}] [expr {$x + 0.13}] [expr {max($from, $b)}]
    draw::via 2 [expr {$x - 0.1}] [expr {($a + $b) / 2.0 - 0.1}] [expr {$x + 0.1}] [expr {($a + $b) / 2.0 + 0.1}] 0.03 0.05
}

# ---------------------------------------------------------------------------
# Capacitor grid
# ---------------------------------------------------------------------------

# Kinds of the slots of one half, as the slot order and a list of slot and
# kind. Slots run outward from the channel, left before right, row by row
# away from the tree. C1 comes first, then C2 where a C1 plate lies toward
# the tree (outer left first), then CCT from the right edge leftward, so
# that every tank plate joins its neighbour.
proc cap_kinds {rows sides c1 c2 cct} {
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set j 1} {$j <= $sides} {incr j} {
            lappend order "$row [expr {-$j}]" "$row $j"
        }
    }
    set left $c1
    foreach slot $order {
        if {$left > 0} {
            set kind($slot) c1
            incr left -1
        }
    }
    set left $c2
    for {set row 1} {$row < $rows && $left > 0} {incr row} {
        set columns {}
        for {set j $sides} {$j >= 1} {incr j -1} {lappend columns [expr {-$j}]}
        for {set j $sides} {$j >= 1} {incr j -1} {lappend columns $j}
        foreach j $columns {
            set up "[expr {$row - 1}] $j"
            if {$left > 0 && ![info exists kind($row\ $j)] && [info exists kind($up)] && $kind($up) eq "c1"} {
                set kind($row\ $j) c2
                incr left -1
            }
        }
    }
    set left $cct
    for {set row 0} {$row < $rows} {incr row} {
        set columns {}
        for {set j $sides} {$j >= 1} {incr j -1} {lappend columns $j}
        for {set j 1} {$j <= $sides} {incr j} {lappend columns [expr {-$j}]}
        foreach j $columns {
            if {$left > 0 && ![info exists kind($row\ $j)]} {
                set kind($row\ $j) cct
                incr left -1
            }
        }
    }
    return [list $order [array get kind]]
}

# Neighbours of a slot that a bridge may join: the next slot outward in its
# row, the slot beyond it away from the tree, and across the channel.
proc cap_pairs {slot} {
    lassign $slot row j
    set out [expr {$j < 0 ? -1 : 1}]
    set pairs [list "$row [expr {$j + $out}]" "[expr {$row + 1}] $j"]
    if {$j == -1} {lappend pairs "$row 1"}
    return $pairs
}

# Lower and upper edge of a bridge along a row between plates centred at y
# and half high. Beside Cs the bridge keeps to the far part of the row.
proc cap_span {slot other y half edge sign clear_cs} {
    lassign $slot row j
    set lower [expr {$y - $half}]
    set upper [expr {$y + $half}]
    if {$row == 0 && $j == -1 && $other eq "0 1"} {
        set clear [expr {$edge + $sign * $clear_cs}]
        if {$sign < 0} {set upper [expr {min($upper, $clear)}]} else {set lower [expr {max($lower, $clear)}]}
    }
    return [list $lower $upper]
}

proc uf_find {parents x} {
    upvar $parents parent
    while {$parent($x) ne $x} {set x $parent($x)}
    return $x
}

proc uf_join {parents a b} {
    upvar $parents parent
    set ra [uf_find parent $a]
    set rb [uf_find parent $b]
    if {$ra ne $rb} {set parent($ra) $rb}
}

proc build {root cell} {
    global size
    source $root/design/sizes.tcl
    set shapes [unit_shapes]
    load $cell

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    lassign [dict get $shapes bbox] - - unit_w unit_h
    foreach net {G_P G_N D_P D_N EN ENB VDD VSS} {
        lassign [dict get $shapes $net] - low($net) - high($net)
        set mid($net) [expr {($low($net) + $high($net)) / 2.0}]
    }
    lassign [dict get $shapes EN]  en_x1  - en_x2  -
    lassign [dict get $shapes ENB] enb_x1 - enb_x2 -
    lassign [dict get $shapes metal6] plate_x1 plate_y1 plate_x2 plate_y2
    set nwell_low [lindex [dict get $shapes nwell] 1]
    set units 8

    # Every size is checked before anything is drawn, but for the two that
    # the drawn resistors give (section Feedback resistors).
    # The generators get the sizes as written: Magic names a generated
    # cell by a hash of the text of its parameters.
    draw::length unit.l $size(unit.l)
    set length $size(unit.l)
    foreach key {tgn tgp invn invp clg clt} {
        set fingers($key) [draw::count array.$key.nf $size(array.$key.nf)]
        draw::number array.$key.w $size(array.$key.w)
        set finger($key)  [draw::finger array.$key $size(array.$key.w) $fingers($key)]
    }
    foreach key {cs c1 c2 cct trim0 trim1} {
        set mim_w($key) [draw::mim_side array.$key $size(array.$key.w) $size(array.$key.l)]
        set plate($key) [expr {$mim_w($key) + 1.2}]
    }

    # CCT is split between the halves, the larger share on the N side.
    set count(c1)    [draw::count array.c1.m $size(array.c1.m)]
    set count(c2)    [draw::count array.c2.m $size(array.c2.m)]
    set cct_m        [draw::count array.cct.m $size(array.cct.m)]
    if {$cct_m < 2} {
        error "array.cct.m = $cct_m: each half needs a CCT for its tank lead, so at least 2"
    }
    set count(cct_p) [expr {$cct_m / 2}]
    set count(cct_n) [expr {$cct_m - $count(cct_p)}]
    set rfb_w [draw::rppd_size array.rfb.w $size(array.rfb.w)]
    set rfb_l [draw::rppd_size array.rfb.l $size(array.rfb.l)]

    # The least fingers of the trim bank. A Via1 column of a switch or of the
    # inverter's NMOS runs from 0.3 um past the diffusion's edge to the
    # contact row, and holds a cut from 0.67 um. Every other drain is a
    # Metal1 pad of its via alone, 0.26 um wide and 0.14 um shorter than the
    # finger, which Metal1's least area (0.09 um2, M1.d) holds from 0.49 um.
    foreach key {tgn tgp invn invp clg clt} {
        set least [expr {$key in {tgn tgp invn} ? 0.67 : 0.49}]
        set why   [expr {$key in {tgn tgp invn} ? "whose Via1 columns hold a cut" \
                                                 : "whose drain pads hold Metal1's least area of 0.09 um2 (M1.d)"}]
        if {$finger($key) < $least - 1e-9} {
            error "array.$key.w = $size(array.$key.w) um (array.$key.nf = $fingers($key)): its $finger($key) um\
                fingers are under the $least um $why"
        }
    }
    # Each inverter's drains are joined on the NMOS's odd stripes, each of
    # which also meets the PMOS's stripe above it, so every drain of the
    # PMOS must lie over one of the NMOS.
    if {($fingers(invp) + 1) / 2 > ($fingers(invn) + 1) / 2} {
        error "array.invp.nf = $fingers(invp) gives the trim inverters' PMOS more drains than the NMOS of\
            array.invn.nf = $fingers(invn), and those beyond the NMOS's are left open"
    }

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------

    set strip       3.0
    set cap_gap     1.0
    set row_gap     2.8
    set tree_w      1.0
    set tree_pitch  2.0
    set feed_gap    2.0
    set res_gap     1.0
    set bus_edge    0.3
    set bus_w       6.0

    # The drop from the tree to each rail has the same length on both sides.
    set reach_n     3.0
    set reach_p     [expr {$reach_n + $unit_h - $mid(G_N) - $mid(G_P)}]

    # Output, shunt and tank capacitors share one grid of slots in each
    # half, split by a channel at the row's centre that holds Cs and the
    # input lead. The row gap is wide enough for the TopVia1 that joins a
    # C1 bottom plate to the C2 top plate beyond it.
    set big         [expr {max($plate(c1), $plate(c2), $plate(cct))}]
    set column_step [expr {$big + $cap_gap}]
    set row_step    [expr {$big + $row_gap}]
    set half_chan   [expr {$plate(cs) / 2.0 + $cap_gap}]
    set row_w       [expr {$units * $unit_w}]
    set needed      [expr {$count(c1) + $count(c2) + max($count(cct_p), $count(cct_n))}]

    # Columns a side: the whole number below or above the fit to the row's
    # half width, whichever gives the smaller cell. One column too few adds
    # a whole row of capacitors to each half.
    set ideal       [expr {($row_w / 2.0 - $half_chan) / $column_step}]
    set best        {}
    foreach candidate [lsort -unique -integer [list [expr {max(1, int(floor($ideal)))}] [expr {max(1, int(ceil($ideal)))}]]] {
        set rows      [expr {($needed + 2 * $candidate - 1) / (2 * $candidate)}]
        set block_h   [expr {max($rows * $row_step - $row_gap, $plate(cs) + 4.0)}]
        set grid_half [expr {$half_chan + ($candidate - 1) * $column_step + $big}]
        set area      [expr {max($cap_gap + $grid_half, 3.0 + $row_w / 2.0) * (2 * $block_h + $unit_h)}]
        if {$best eq {} || $area < $best} {
            set best  $area
            set sides $candidate
        }
    }
    set slots_half  [expr {2 * $sides}]
    set rows        [expr {($needed + $slots_half - 1) / $slots_half}]
    set block_h     [expr {max($rows * $row_step - $row_gap, $plate(cs) + 4.0)}]
    set grid_half   [expr {$half_chan + ($sides - 1) * $column_step + $big}]

    set x_mid       [expr {max($strip + $cap_gap + $grid_half, $strip + 3.0 + $row_w / 2.0)}]
    set x0          [expr {$x_mid - $row_w / 2.0}]

    set cap_top_p   $block_h
    set level_p(8)  [expr {$cap_top_p + $feed_gap}]
    set level_p(4)  [expr {$level_p(8) + $tree_pitch}]
    set level_p(2)  [expr {$level_p(4) + $tree_pitch}]
    set y0          [expr {$level_p(2) + $reach_p}]
    set y1          [expr {$y0 + $unit_h}]
    set level_n(2)  [expr {$y1 + $reach_n}]
    set level_n(4)  [expr {$level_n(2) + $tree_pitch}]
    set level_n(8)  [expr {$level_n(4) + $tree_pitch}]
    set cap_bot_n   [expr {$level_n(8) + $feed_gap}]
    set height      [expr {$cap_bot_n + $block_h}]

    # -----------------------------------------------------------------------
    # Checks of the floor plan
    # -----------------------------------------------------------------------

    # ENB crosses the row beside EN and comes back below it to its own x,
    # so EN must lie left of ENB with Metal3's space (M3.b) between them.
    if {$en_x2 + 0.21 > $enb_x1 + 1e-9} {
        error "unit.nsw.nf = $size(unit.nsw.nf) and unit.psw.nf = $size(unit.psw.nf) put birta_unit's EN\
            lead (x = $en_x1 to $en_x2 um) beside or right of its ENB lead ($enb_x1 to $enb_x2 um), where\
            the ENB jog below the row would cross EN: unit.nsw.nf must be under unit.psw.nf"
    }

    # The drain towers of neighbouring units face each other across the
    # ENB column, each 1.64 um wide on TopMetal1 (TM1.b: 1.64 um apart).
    set tower_gap [expr {$unit_w - ($plate_x2 - $plate_x1) - 2 * (1.64 + 0.1 + 1.0) - 1.64}]
    if {$tower_gap < 1.64 - 1e-9} {
        error "birta_unit is [draw::snap $unit_w] um wide and its Cc plates and pads span\
            [draw::snap [expr {$plate_x2 - $plate_x1}]] um of TopMetal1 (unit.cc.w = $size(unit.cc.w)): the D_P\
            and D_N towers of neighbouring units would lie [format %.2f $tower_gap] um apart on TopMetal1, under\
            the 1.64 um of rule TM1.b; widen the unit (unit.*.nf) or shrink unit.cc.w"
    }

    # The P side's tree runs below the row, by as much as the gate rails lie
    # below the unit's middle, and its Metal4 must clear the ENB columns
    # that reach 0.55 um below the row (M4.b).
    set tree_gap [expr {$reach_p - $tree_w / 2.0 - 0.55}]
    if {$tree_gap < 0.21 - 1e-9} {
        error "unit.nin.w = $size(unit.nin.w) um (unit.nin.nf = $size(unit.nin.nf)) and unit.nsw.w =\
            $size(unit.nsw.w) um (unit.nsw.nf = $size(unit.nsw.nf)) raise birta_unit's gate rails so far\
            ([format %.2f $mid(G_P)] and [format %.2f $mid(G_N)] um in a unit [format %.2f $unit_h] um high)\
            that the P side's tree would pass [format %.2f $tree_gap] um from the ENB columns on Metal4, under\
            the 0.21 um of rule M4.b"
    }

    # The resistors lie along the row, their pSD w/2 + 0.18 um from the
    # centre line. Magic's GDS output merges pSD shapes up to 0.37 um apart,
    # and the EXTBlock that layout/gds_fix.py draws over the resistor's pSD
    # would then spread over the unit row, whose tap ring's pSD reaches
    # 0.18 um past the VSS band's centre.
    set psd_gap [expr {$res_gap + 0.43 - ($rfb_w / 2.0 + 0.18) + $mid(VSS) - 0.18}]
    if {$psd_gap < 0.37 + 1e-6} {
        error "array.rfb.w = $size(array.rfb.w) um: the pSD of RFP would lie [format %.3f $psd_gap] um from that\
            of the unit row's tap ring, and Magic's GDS output merges pSD up to 0.37 um apart"
    }

    # -----------------------------------------------------------------------
    # Capacitor plan
    # -----------------------------------------------------------------------

    # Every plate must reach a pin of its net through the bridges, joints
    # and leads drawn below: C1's top plate the OUT bus, C1's bottom and
    # C2's top RFOUT, the VSS plates a side strip and CCT's top LCT.
    array set top_net    {c1 OUT c2 RFOUT cct LCT}
    array set bottom_net {c1 RFOUT c2 VSS cct VSS}
    set grid_text "a grid of $rows rows and $sides columns a side (array.c1.m = $count(c1), array.c2.m =\
        $count(c2), array.cct.m = $cct_m)"

    # The C1 leads are TopMetal2 (TM2.a: 2.0 um wide), and the TopMetal1 of
    # each C2's joint reaches 5.82 um either side of its centre, which the
    # next column's plates must clear by 1.64 um (TM1.b).
    set lead_w [expr {min(8.0, $plate(c1) - 4.0)}]
    if {$lead_w < 2.0 - 1e-9} {
        error "array.c1.w = $size(array.c1.w) um: the TopMetal2 lead from each C1 of the first row to its bus would\
            be [format %.2f $lead_w] um wide, under the 2.0 um of rule TM2.a"
    }
    if {$big / 2.0 + $cap_gap + 0.8 < 5.82 + 1.64 - 1e-9} {
        error "array.c1.w = $size(array.c1.w), array.c2.w = $size(array.c2.w) and array.cct.w =\
            $size(array.cct.w) um give slots [format %.2f $big] um wide, too narrow for the TopMetal1 joint of\
            each C2, 11.64 um wide, to clear the next column's plates (slots of at least 11.32 um)"
    }

    foreach side {p n} sign {-1 1} {
        set S [string toupper $side]
        set edge [expr {$side eq "p" ? $cap_top_p : $cap_bot_n}]
        lassign [cap_kinds $rows $sides $count(c1) $count(c2) $count(cct_$side)] order kinds
        array unset kind
        array set kind $kinds
        foreach k {c1 c2 cct} {
            set asked [expr {$k eq "cct" ? $count(cct_$side) : $count($k)}]
            set placed [llength [lsearch -all [dict values $kinds] $k]]
            if {$placed < $asked} {
                error "only $placed of the $asked [string toupper $k] of side $S find a slot on $grid_text:\
                    a C2 needs a C1 toward the tree"
            }
        }

        set rfout_slot {}
        set lct_slot {}
        array unset parent
        foreach slot $order {
            if {![info exists kind($slot)]} continue
            lassign $slot row j
            set parent($slot\ t) $slot\ t
            set parent($slot\ b) $slot\ b
            if {$kind($slot) eq "c2" && $j == -$sides} {set rfout_slot $slot}
            if {$kind($slot) eq "cct" && $j == $sides && $lct_slot eq ""} {set lct_slot $slot}
        }
        if {$rfout_slot eq ""} {
            error "no C2 of side $S lies at the left edge for the RFOUT_$S pin on $grid_text"
        }
        if {$lct_slot eq ""} {
            error "no CCT of side $S lies at the right edge for the tank lead on $grid_text"
        }
        foreach net {OUT RFOUT VSS LCT} {set parent($net) $net}

        # Bridges, as drawn below
        set skipped {}
        foreach slot $order {
            if {![info exists kind($slot)]} continue
            lassign $slot row j
            foreach other [cap_pairs $slot] {
                if {![info exists kind($other)]} continue
                set ka $kind($slot)
                set kb $kind($other)
                set small [expr {min($plate($ka), $plate($kb))}]
                foreach layer {metal5 metal6} nets {bottom_net top_net} shrink {2.0 3.6} end {b t} least {0.2 1.64} {
                    if {[set ${nets}($ka)] ne [set ${nets}($kb)]} continue
                    set half [expr {($small - $shrink) / 2.0}]
                    if {[lindex $other 0] == $row} {
                        set y [expr {$edge + $sign * ($row * $row_step + $big / 2.0)}]
                        lassign [cap_span $slot $other $y $half $edge $sign [expr {$plate(cs) + 1.0}]] lower upper
                        if {$row == 0 && $j == -1 && $other eq "0 1" && $upper - $lower < 1.64 - 1e-9} {
                            lappend skipped "$layer [format %.2f [expr {$upper - $lower}]]"
                            continue
                        }
                    }
                    if {2 * $half < $least - 1e-9} {
                        set key [expr {$plate($ka) <= $plate($kb) ? $ka : $kb}]
                        error "array.$key.w = $size(array.$key.w) um: the [expr {$layer eq "metal6" ? "TopMetal1" : "Metal5"}]\
                            bridge between the [expr {$end eq "t" ? "top" : "bottom"}] plates ([set ${nets}($ka)]) of\
                            [string toupper $ka] and [string toupper $kb] of side $S would be [format %.2f [expr {2 * $half}]]\
                            um wide, under the $least um of rule [expr {$layer eq "metal6" ? "TM1.a" : "M5.a"}]"
                    }
                    uf_join parent "$slot $end" "$other $end"
                }
            }
        }

        # Joints, leads, pins and strips
        foreach slot $order {
            if {![info exists kind($slot)]} continue
            lassign $slot row j
            set k $kind($slot)
            if {$k eq "c2"} {uf_join parent "$slot t" "[expr {$row - 1}] $j b"}
            if {$k eq "c1" && $row == 0} {uf_join parent "$slot t" OUT}
            if {$bottom_net($k) eq "VSS" && abs($j) == $sides} {uf_join parent "$slot b" VSS}
        }
        uf_join parent "$rfout_slot t" RFOUT
        uf_join parent "$lct_slot t" LCT

        foreach slot $order {
            if {![info exists kind($slot)]} continue
            set k $kind($slot)
            foreach end {t b} net [list $top_net($k) $bottom_net($k)] {
                if {[uf_find parent "$slot $end"] ne [uf_find parent $net]} {
                    set why ""
                    if {$skipped ne ""} {
                        set why " (the bridge across the channel beside Cs, array.cs.w = $size(array.cs.w) um, between\
                            plates of array.c1.w = $size(array.c1.w) um, is left out: it would be [lindex $skipped 0 1] um\
                            high, under 1.64 um)"
                    }
                    error "the [expr {$end eq "t" ? "top" : "bottom"}] plate ($net) of the [string toupper $k] at row\
                        [lindex $slot 0], column [lindex $slot 1] of side $S joins no $net pin on $grid_text$why"
                }
            }
        }
        set cap_order($side) $order
        set cap_kind($side)  $kinds
    }

    # -----------------------------------------------------------------------
    # Trim bank plan
    # -----------------------------------------------------------------------

    if {$fingers(tgn) != $fingers(tgp)} {
        error "array.tgn.nf ($fingers(tgn)) and array.tgp.nf ($fingers(tgp)) must match for the shared columns"
    }
    set bx      [expr {$x0 + $row_w}]
    set pitch   [expr {$length + 0.38}]
    set pring   [expr {$nwell_low + 0.15}]
    set nmos_y1 2.0
    set nmos_y2 [expr {$nmos_y1 + $finger(tgn)}]
    set nring   [expr {$nmos_y2 + 0.8}]
    set pmos_y2 [expr {$unit_h - 1.65}]
    set pmos_y1 [expr {$pmos_y2 - $finger(tgp)}]
    # Magic's GDS output draws pSD 0.3 um past a PMOS, which must keep
    # 0.03 um from the n+ taps of the PMOS ring, 0.45 um above pring
    # (pSD.d1), so the PMOS row starts 0.78 um above pring.
    if {$nring > $pring - 2.0 || $pmos_y1 < $pring + 0.78 - 1e-9} {
        error "array.tgn.w = $size(array.tgn.w) um and array.tgp.w = $size(array.tgp.w) um (array.tgn.nf =\
            $fingers(tgn)) give fingers of $finger(tgn) and $finger(tgp) um, too long for the unit's height\
            ([format %.2f $unit_h] um)"
    }
    # The trim inverters share the switches' rows.
    if {$finger(invn) > $finger(tgn)} {
        error "array.invn.w = $size(array.invn.w) um (array.invn.nf = $fingers(invn)) gives fingers of\
            $finger(invn) um, longer than the $finger(tgn) um of the trim switches' row"
    }
    if {$pmos_y2 - $finger(invp) < $pring + 0.78 - 1e-9} {
        error "array.invp.w = $size(array.invp.w) um (array.invp.nf = $fingers(invp)) gives fingers of\
            $finger(invp) um, too long for the unit's height ([format %.2f $unit_h] um)"
    }
    set trim_y(0)  [list [expr {$nmos_y1 - 1.0}] [expr {$nmos_y1 - 0.6}]]
    set trim_y(1)  [list [expr {$nmos_y1 - 1.65}] [expr {$nmos_y1 - 1.25}]]
    set trimb_y(0) [list [expr {$pmos_y2 + 0.6}] [expr {$pmos_y2 + 1.0}]]
    set trimb_y(1) [list [expr {$pmos_y2 + 1.25}] [expr {$pmos_y2 + 1.6}]]

    # The switch nodes run on a Metal3 island below the larger trim plate,
    # whose towers reach 0.3 um past it: it must clear the G_P rail above
    # and the PD line below by Metal3's space (M3.b).
    set cap_y     [expr {($low(D_N) + $high(D_P)) / 2.0}]
    set cap_max   [expr {max($plate(trim0), $plate(trim1))}]
    set island_y  [expr {$cap_y - $cap_max / 2.0 - 1.0}]
    if {$island_y + 0.51 > $low(G_P)} {
        error "array.trim0.w = $size(array.trim0.w) um and array.trim1.w = $size(array.trim1.w) um: the larger trim\
            plate is too small to bring the switch nodes' island below the G_P rail of the trim bank (a side of at\
            least [format %.2f [expr {2 * ($cap_y - 1.0 + 0.51 - $low(G_P)) - 1.2}]] um)"
    }
    if {$island_y - 0.51 < $nmos_y1 - 0.02} {
        error "array.trim0.w = $size(array.trim0.w) um and array.trim1.w = $size(array.trim1.w) um: the larger trim\
            plate is too large: it brings the switch nodes' island onto the PD line of the trim bank (a side of at\
            most [format %.2f [expr {2 * ($cap_y - 1.0 - 0.51 - $nmos_y1 + 0.02) - 1.2}]] um)"
    }

    set x [expr {$bx + 1.7}]
    foreach {bit S} {0 P 1 P 0 N 1 N} {
        set centre [expr {$x + $plate(trim$bit) / 2.0}]
        lappend slots [list $bit $S $centre]
        set x [expr {$x + $plate(trim$bit) + $cap_gap}]
    }
    set tg_w  [expr {0.3 + $fingers(tgn) * $pitch}]
    set inv_x(0) [expr {$x - $cap_gap + 0.8}]

    # Clamps beside each switch, under the same plate: the off plate's clamp
    # in every slot, and the gate net's clamp in the slots of bit 0.
    foreach key {clg clt} {
        if {$finger($key) > $finger(tgn)} {
            error "array.$key.w gives fingers of $finger($key) um, longer than the $finger(tgn) um of the trim switches' row"
        }
        set clamp_w($key) [expr {0.3 + $fingers($key) * $pitch}]
    }
    set clamp_gap 0.4
    set slot_count [llength $slots]
    for {set k 0} {$k < $slot_count} {incr k} {
        lassign [lindex $slots $k] bit S centre
        set at [expr {$centre + $tg_w / 2.0 + $clamp_gap}]
        set placed_clamps [list clt $at]
        set at [expr {$at + $clamp_w(clt) + $clamp_gap}]
        if {$bit == 0} {
            lappend placed_clamps clg $at
            set at [expr {$at + $clamp_w(clg) + $clamp_gap}]
        }
        if {$k + 1 < $slot_count} {
            set limit [expr {[lindex $slots [expr {$k + 1}] 2] - $tg_w / 2.0}]
        } else {
            set limit [expr {$inv_x(0) - 0.3}]
        }
        if {$at > $limit} {
            error "array.clt.w and array.clg.w give clamps [format %.2f [expr {$at - $limit}]] um too wide for the slot of\
                trim bit $bit $S (array.trim$bit.w = $size(array.trim$bit.w) um, array.tgn.nf = $fingers(tgn),\
                array.clt.nf = $fingers(clt), array.clg.nf = $fingers(clg), unit.l = $size(unit.l) um)"
        }
        set clamps($k) $placed_clamps
    }

    # -----------------------------------------------------------------------
    # Units
    # -----------------------------------------------------------------------

    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$x0 + $k * $unit_w}]
        draw::area $x $y0 $x $y0
        getcell birta_unit
        identify XU$k
        set unit_x($k) $x
    }
    select clear

    # -----------------------------------------------------------------------
    # Output buses
    # -----------------------------------------------------------------------

    # Each drain rail climbs to TopMetal1 beside the unit's own plates, and
    # TopMetal1 runs on to a TopVia2 clear of those plates: D_P down onto
    # the OUT_P bus in the lower half, D_N up onto OUT_N in the upper half.
    set clear_tm1   [expr {1.64 + 0.1}]
    set dn_x        [expr {$plate_x1 - $clear_tm1 - 1.0}]
    set dp_x        [expr {$plate_x2 + $clear_tm1 + 1.0}]
    set out_p_y1    [expr {$y0 + $bus_edge}]
    set out_p_y2    [expr {$out_p_y1 + $bus_w}]
    set out_n_y2    [expr {$y1 - $bus_edge}]
    set out_n_y1    [expr {$out_n_y2 - $bus_w}]
    set tv2_p       [expr {min($y0 + $plate_y1 - $clear_tm1 - 1.0, $out_p_y2 - 1.0)}]
    set tv2_n       [expr {max($y0 + $plate_y2 + $clear_tm1 + 1.0, $out_n_y1 + 1.0)}]

    for {set k 0} {$k < $units} {incr k} {
        foreach {net x tv2} [list D_P $dp_x $tv2_p D_N $dn_x $tv2_n] {
            set x [expr {$unit_x($k) + $x}]
            set y [expr {$y0 + $mid($net)}]
            draw::via 3 [expr {$x - 0.6}] [expr {$y0 + $low($net) + 0.1}] \
                        [expr {$x + 0.6}] [expr {$y0 + $high($net) - 0.1}] 0.1 0.05
            draw::tower 4 6 $x $y
            draw::rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] $tv2
            draw::tower 6 7 $x $tv2
        }
    }
    set row_x2 [expr {$x0 + $row_w}]
    draw::rect metal7 0 $out_p_y1 $row_x2 $out_p_y2
    draw::rect metal7 0 $out_n_y1 $row_x2 $out_n_y2

    # -----------------------------------------------------------------------
    # Enable crossings
    # -----------------------------------------------------------------------

    # ENB leaves each unit at its top edge, but the decoder lies along the
    # bottom edge with EN. It crosses the row on Metal4 in the free column
    # between the unit's D_P tower and the next unit's D_N tower, and comes
    # back to its own x below the row, so EN and ENB reach the bottom edge
    # at the decoder's pitch.
    set enb_high [expr {$y1 + 0.35}]
    set enb_low  [expr {$y0 - 0.35}]
    for {set k 0} {$k < $units} {incr k} {
        set x_enb [expr {$unit_x($k) + ($enb_x1 + $enb_x2) / 2.0}]
        set x_col [expr {$unit_x($k) + ($dp_x + $unit_w + $dn_x) / 2.0}]
        foreach y [list $enb_high $enb_low] {
            draw::rect metal3 [expr {$x_enb - 0.2}] [expr {$y - 0.2}] [expr {$x_col + 0.3}] [expr {$y + 0.2}]
            draw::via 3 [expr {$x_col - 0.1}] [expr {$y - 0.1}] [expr {$x_col + 0.1}] [expr {$y + 0.1}] 0.1 0.1
        }
        draw::rect metal3 [expr {$x_enb - 0.2}] [expr {$y1 - 0.4}] [expr {$x_enb + 0.2}] [expr {$enb_high + 0.2}]
        draw::rect metal4 [expr {$x_col - 0.3}] [expr {$enb_low - 0.2}] [expr {$x_col + 0.3}] [expr {$enb_high + 0.2}]
        set enb_jog($k) [list [expr {$x_enb - 0.41}] [expr {$x_col + 0.51}]]
    }

    # -----------------------------------------------------------------------
    # Input trees
    # -----------------------------------------------------------------------

    set half_w [expr {$tree_w / 2.0}]
    foreach side {p n} net {G_P G_N} {
        array set level [array get level_$side]
        set rail_y [expr {$y0 + $mid($net)}]
        set spans [list 0 $units]
        while {[llength $spans]} {
            set next {}
            foreach {first span} $spans {
                set centre [expr {$x0 + ($first + $span / 2.0) * $unit_w}]
                if {$span == 1} {
                    draw::rect metal4 [expr {$centre - $half_w}] $level(2) [expr {$centre + $half_w}] $rail_y
                    draw::via 3 [expr {$centre - 0.3}] [expr {$y0 + $low($net) + 0.1}] \
                                [expr {$centre + 0.3}] [expr {$y0 + $high($net) - 0.1}] 0.1 0.05
                    continue
                }
                set y $level($span)
                set reach [expr {$span * $unit_w / 4.0}]
                draw::rect metal4 [expr {$centre - $reach - $half_w}] [expr {$y - $half_w}] \
                                  [expr {$centre + $reach + $half_w}] [expr {$y + $half_w}]
                set half [expr {$span / 2}]
                foreach branch [list $first [expr {$first + $half}]] {
                    set x [expr {$x0 + ($branch + $half / 2.0) * $unit_w}]
                    set to [expr {$half == 1 ? $y : $level($half)}]
                    draw::rect metal4 [expr {$x - $half_w}] $y [expr {$x + $half_w}] $to
                    lappend next $branch $half
                }
            }
            set spans $next
        }
    }

    # -----------------------------------------------------------------------
    # Input capacitors
    # -----------------------------------------------------------------------

    # The feed point is a via onto a Metal5 tab of the plate, where the root
    # of the tree sits.
    foreach side {p n} name {CSP CSN} sign {-1 1} {
        array set level [array get level_$side]
        set edge [expr {$side eq "p" ? $cap_top_p : $cap_bot_n}]
        set y [expr {$edge + $sign * $plate(cs) / 2.0}]
        draw::mim $name $size(array.cs.w) $size(array.cs.l) $x_mid $y [draw::sizes array.cs.w]
        draw::rect metal5 [expr {$x_mid - 0.5}] $edge [expr {$x_mid + 0.5}] [expr {$level(8) - $sign * 0.5}]
        draw::via 4 [expr {$x_mid - 0.3}] [expr {$level(8) - 0.3}] [expr {$x_mid + 0.3}] [expr {$level(8) + 0.3}] 0.1 0.1
        set cs_y($side) $y
    }

    # -----------------------------------------------------------------------
    # Output and tank capacitors
    # -----------------------------------------------------------------------

    # The slots and their kinds are those of the capacitor plan above
    # (cap_kinds).
    set right_vss {}
    foreach side {p n} sign {-1 1} {
        set S [string toupper $side]
        set edge [expr {$side eq "p" ? $cap_top_p : $cap_bot_n}]
        set order $cap_order($side)
        array unset kind
        array set kind $cap_kind($side)

        # Capacitors
        array unset spot
        set placed {}
        array set serial {c1 0 c2 0 cct 0}
        foreach slot $order {
            if {![info exists kind($slot)]} continue
            lassign $slot row j
            set k $kind($slot)
            set x [expr {$x_mid + ($j < 0 ? -1 : 1) * ($half_chan + (abs($j) - 1) * $column_step + $big / 2.0)}]
            set y [expr {$edge + $sign * ($row * $row_step + $big / 2.0)}]
            set spot($slot) [list $x $y]
            lappend placed $slot
            set name [string toupper $k]$S$serial($k)
            incr serial($k)
            draw::mim $name $size(array.$k.w) $size(array.$k.l) $x $y [draw::sizes array.$k.w]
        }

        # Bridges between neighbours that share a plate net
        foreach slot $placed {
            lassign $slot row j
            foreach other [cap_pairs $slot] {
                if {![info exists spot($other)]} continue
                set ka $kind($slot)
                set kb $kind($other)
                lassign $spot($slot)  x_a y_a
                lassign $spot($other) x_b y_b
                set small [expr {min($plate($ka), $plate($kb))}]
                foreach layer {metal5 metal6} nets {bottom_net top_net} shrink {2.0 3.6} {
                    if {[set ${nets}($ka)] ne [set ${nets}($kb)]} continue
                    set half [expr {($small - $shrink) / 2.0}]
                    if {$y_a == $y_b} {
                        lassign [cap_span $slot $other $y_a $half $edge $sign [expr {$plate(cs) + 1.0}]] lower upper
                        if {$row == 0 && $j == -1 && $other eq "0 1" && $upper - $lower < 1.64 - 1e-9} continue
                        draw::rect $layer $x_a $lower $x_b $upper
                    } else {
                        draw::rect $layer [expr {$x_a - $half}] $y_a [expr {$x_a + $half}] $y_b
                    }
                }
            }
        }

        # C2 top plate onto the C1 bottom plate toward the tree
        foreach slot $placed {
            if {$kind($slot) ne "c2"} continue
            lassign $slot row j
            lassign $spot($slot) x y
            set c1_y [lindex $spot([expr {$row - 1}]\ $j) 1]
            set plate_edge [expr {$c1_y + $sign * $plate(c1) / 2.0}]
            set via_y [expr {$plate_edge + $sign * 1.66}]

            # The side's whole load current passes here, and one TopVia1
            # cut (about 2.5 ohm) took 0.25 dB of the power, so the joint
            # is a row of cuts along the gap.
            set reach 5.0
            draw::rect metal5 [expr {$x - $reach - 0.4}] [expr {$plate_edge - $sign * 0.5}] \
                              [expr {$x + $reach + 0.4}] [expr {$via_y + $sign * 0.4}]
            draw::rect metal6 [expr {$x - $reach - 0.82}] [expr {$via_y - 0.82}] [expr {$x + $reach + 0.82}] [expr {$via_y + 0.82}]
            draw::rect via5   [expr {$x - $reach - 0.31}] [expr {$via_y - 0.31}] [expr {$x + $reach + 0.31}] [expr {$via_y + 0.31}]
            draw::rect metal6 [expr {$x - $reach - 0.82}] $via_y [expr {$x + $reach + 0.82}] $y
            if {$j == -$sides} {
                draw::rect metal6 0 [expr {$y - 1.0}] $x [expr {$y + 1.0}]
                set rfout_y($side) $y
            }
        }
        if {![info exists rfout_y($side)]} {
            error "no C2 of side $S lies at the left edge for the RFOUT_$S pin"
        }

        # Leads from the output bus to the C1 plates of the first row
        set bus_edge_y [expr {$side eq "p" ? $out_p_y1 : $out_n_y2}]
        set lead_w [expr {min(8.0, $plate(c1) - 4.0)}]
        foreach slot $placed {
            lassign $slot row j
            if {$row != 0 || $kind($slot) ne "c1"} continue
            lassign $spot($slot) x y
            lappend lead_x($side) [expr {$x - $lead_w / 2.0}] [expr {$x + $lead_w / 2.0}]
            set near [expr {$y - $sign * $plate(c1) / 2.0}]
            draw::rect metal7 [expr {$x - $lead_w / 2.0}] [expr {$near + $sign * 3.8}] [expr {$x + $lead_w / 2.0}] $bus_edge_y
            draw::rect via6 [expr {$x - $lead_w / 2.0 + 0.5}] [expr {$near + $sign * 1.3}] \
                            [expr {$x + $lead_w / 2.0 - 0.5}] [expr {$near + $sign * 3.3}]
        }

        # Ground plates at the outer columns reach the side strips.
        set lct_slot {}
        foreach slot $placed {
            lassign $slot row j
            set k $kind($slot)
            lassign $spot($slot) x y
            set half [expr {($plate($k) - 2.0) / 2.0}]
            if {$bottom_net($k) eq "VSS" && $j == -$sides} {
                draw::rect metal5 0 [expr {$y - $half}] $x [expr {$y + $half}]
            }
            if {$bottom_net($k) eq "VSS" && $j == $sides} {
                lappend right_vss $x [expr {$y - $half}] [expr {$y + $half}]
            }
            if {$k eq "cct" && $j == $sides && $lct_slot eq ""} {
                set lct_slot $slot
                set lct($side) $spot($slot)
            }
        }
        if {$lct_slot eq ""} {
            error "no CCT of side $S lies at the right edge for the tank lead"
        }

        # Input pin lead
        set y [expr {$side eq "p" ? 0 : $height}]
        draw::rect via6 [expr {$x_mid - 0.95}] [expr {$cs_y($side) - 0.95}] \
                        [expr {$x_mid + 0.95}] [expr {$cs_y($side) + 0.95}]
        draw::rect metal7 [expr {$x_mid - 1.5}] $y [expr {$x_mid + 1.5}] [expr {$cs_y($side) - $sign * 1.0}]
    }

    # -----------------------------------------------------------------------
    # Left strip
    # -----------------------------------------------------------------------

    # VSS reaches the capacitors of the top half only through the strips
    # at the two sides; the unit row carries it at its bottom edge alone.
    # The row's supplies enter at its ends through via fields, which the
    # empty corner beside the first unit holds: VSS up to Metal5 in the
    # row's lower 6 um, VDD up to Metal4 over its pin.
    if {$pring < 6.0 + 0.18 - 1e-9} {
        error "birta_unit's PMOS ring starts [format %.2f $pring] um above the row's foot, under the 6.18 um\
            that the VSS feed beside the first unit and Metal1's space (M1.b) need"
    }
    draw::rect metal5 0 0 $strip $height
    draw::rect metal1 0.5 $y0 [expr {$x0 + 0.1}] [expr {$y0 + $high(VSS)}]
    set feed_x1 [expr {$strip + 0.6}]
    set feed_x2 [expr {$x0 - 0.5}]
    draw::rect metal1 [expr {$strip + 0.4}] $y0 [expr {$x0 + 0.1}] [expr {$y0 + 6.0}]
    draw::field 1 5 $feed_x1 [expr {$y0 + 0.2}] $feed_x2 [expr {$y0 + 5.8}]
    draw::rect metal5 0 [expr {$y0 + 0.1}] [expr {$feed_x2 + 0.1}] [expr {$y0 + 5.9}]
    draw::field 4 5 0.3 0.3 [expr {$strip - 0.3}] [expr {$y0 + 5.8}]
    draw::rect metal4 0.2 [expr {$y0 + 0.1}] $feed_x1 [expr {$y0 + 5.9}]
    draw::field 1 4 $feed_x1 [expr {$y0 + $pring + 0.2}] $feed_x2 [expr {$y1 - 0.2}]
    draw::rect metal4 0 [expr {$y0 + $pring + 0.1}] [expr {$feed_x2 + 0.1}] [expr {$y1 - 0.1}]

    # -----------------------------------------------------------------------
    # Trim bank
    # -----------------------------------------------------------------------

    # The bank abuts the last unit like a ninth one: its rings meet the
    # unit's rings and the channel rails run on through it. Each switch
    # sits under its own capacitor, NMOS gates face down to the TRIM lines
    # and PMOS gates face up to the TRIMB lines.
    set inv_w [expr {0.3 + max($fingers(invn), $fingers(invp)) * $pitch}]
    set inv_x(1) [expr {$inv_x(0) + $inv_w + 1.2}]
    set bw    [expr {$inv_x(1) + $inv_w + 1.7 - $bx}]
    set bx2   [expr {$bx + $bw}]

    draw::tap_ring psub  $bx $y0 $bx2 [expr {$y0 + $nring}] [list $high(VSS) 0.9 0.6 0.9]
    draw::tap_ring nwell $bx [expr {$y0 + $pring}] $bx2 $y1 [list 0.6 0.9 [expr {$high(VDD) - $low(VDD)}] 0.9]
    draw::rect nwell $bx [expr {$y0 + $nwell_low}] $bx2 $y1

    foreach net {G_P G_N D_P D_N} {
        draw::rect metal3 $bx [expr {$y0 + $low($net)}] [expr {$inv_x(0) - 0.5}] [expr {$y0 + $high($net)}]
    }
    foreach bit {0 1} {
        lassign $trim_y($bit) a b
        draw::rect metal3 [expr {$bx + 1.2}] [expr {$y0 + $a}] $bx2 [expr {$y0 + $b}]
        lassign $trimb_y($bit) a b
        draw::rect metal3 [expr {$bx + 1.2}] [expr {$y0 + $a}] [expr {$bx2 - 1.2}] [expr {$y0 + $b}]
    }

    foreach bit {0 1} {
        set line_t($bit)  [list [expr {$y0 + [lindex $trim_y($bit) 0]}]  [expr {$y0 + [lindex $trim_y($bit) 1]}]]
        set line_tb($bit) [list [expr {$y0 + [lindex $trimb_y($bit) 0]}] [expr {$y0 + [lindex $trimb_y($bit) 1]}]]
    }
    set line_pd [list [expr {$y0 + $nmos_y1 - 0.36}] [expr {$y0 + $nmos_y1 - 0.02}]]

    # Transmission gates and their capacitors
    set k 0
    foreach slot $slots {
        lassign $slot bit S centre
        set net G_$S
        set x1 [expr {$centre - $tg_w / 2.0}]
        set nmos [draw::mos MSN$bit$S sg13_lv_nmos $finger(tgn) $fingers(tgn) $length $x1 [expr {$y0 + $nmos_y1}] bottom \
            [draw::sizes array.tgn.w array.tgn.nf unit.l]]
        set pmos [draw::mos MSP$bit$S sg13_lv_pmos $finger(tgp) $fingers(tgp) $length $x1 [expr {$y0 + $pmos_y1}] top \
            [draw::sizes array.tgp.w array.tgp.nf unit.l]]
        set low_y  [expr {$y0 + $nmos_y1 + 0.3}]
        set high_y [expr {$y0 + $pmos_y2 - 0.3}]
        set island [expr {$y0 + $island_y}]
        set drains [draw::stripes $nmos 1]
        foreach x [dict get $nmos stripes] {
            draw::via 1 [expr {$x - 0.1}] [expr {$low_y + 0.05}] [expr {$x + 0.1}] [expr {[dict get $nmos m2] - 0.05}] 0.03 0.05
            draw::via 1 [expr {$x - 0.1}] [expr {[dict get $pmos m1] + 0.05}] [expr {$x + 0.1}] [expr {$high_y - 0.05}] 0.03 0.05
            draw::rect metal2 [expr {$x - 0.13}] $low_y [expr {$x + 0.13}] $high_y
        }
        foreach x [draw::stripes $nmos 0] {
            draw::via 2 [expr {$x - 0.1}] [expr {$y0 + $low($net) + 0.1}] [expr {$x + 0.1}] [expr {$y0 + $high($net) - 0.1}] 0.03 0.05
        }
        foreach x $drains {
            draw::via 2 [expr {$x - 0.1}] [expr {$island - 0.1}] [expr {$x + 0.1}] [expr {$island + 0.1}] 0.03 0.05
        }
        set first [lindex $drains 0]
        set last  [lindex $drains end]
        draw::rect metal3 [expr {$first - 0.13}] [expr {$island - 0.15}] [expr {$last + 0.13}] [expr {$island + 0.15}]

        set x [lindex [dict get $nmos stripes] 0]
        set pad [lindex [draw::gate_via $nmos $x] 0]
        gate_lead $x [expr {$pad - 0.05}] $line_t($bit)
        set pad [lindex [draw::gate_via $pmos $x] 1]
        gate_lead $x [expr {$pad + 0.05}] $line_tb($bit)

        # The plate's bottom is the far output, its top the switch node.
        set out [expr {$S eq "P" ? "D_N" : "D_P"}]
        set cap_x [expr {($first + $last) / 2.0}]
        set half [draw::mim CT$bit$S $size(array.trim$bit.w) $size(array.trim$bit.l) $cap_x [expr {$y0 + $cap_y}] \
            [draw::sizes array.trim$bit.w]]
        draw::tower 3 5 [expr {$cap_x + $half - 0.6}] [expr {$y0 + $mid($out)}]
        draw::tower 3 6 $cap_x $island
        draw::rect metal6 [expr {$cap_x - 0.82}] $island [expr {$cap_x + 0.82}] [expr {$y0 + $cap_y}]

        # The off plate's clamp reaches TRIMB on a Metal2 column over its
        # source, and the gate net's clamp reaches PD on the line below.
        foreach {key x1} $clamps($k) {
            set name [expr {$key eq "clt" ? "MCT$bit$S" : "MCG$S"}]
            set clamp [draw::mos $name sg13_lv_nmos $finger($key) $fingers($key) $length $x1 [expr {$y0 + $nmos_y1}] bottom \
                [draw::sizes array.$key.w array.$key.nf unit.l]]
            foreach x [draw::stripes $clamp 0] {draw::stretch $clamp $x [expr {$y0 + $nring - 0.3}]}
            set x [lindex [dict get $clamp stripes] 0]
            set pad [lindex [draw::gate_via $clamp $x] 0]
            set drains [draw::stripes $clamp 1]
            foreach x $drains {draw::stripe_via $clamp $x}
            if {$key eq "clt"} {
                gate_lead [lindex [dict get $clamp stripes] 0] [expr {$pad - 0.05}] $line_tb($bit)
                foreach x $drains {
                    draw::rect metal2 [expr {$x - 0.13}] [dict get $clamp m1] [expr {$x + 0.13}] [expr {$island + 0.15}]
                    draw::via 2 [expr {$x - 0.1}] [expr {$island - 0.1}] [expr {$x + 0.1}] [expr {$island + 0.1}] 0.03 0.05
                }
                draw::rect metal3 [expr {$first - 0.13}] [expr {$island - 0.15}] [expr {[lindex $drains end] + 0.13}] [expr {$island + 0.15}]
            } else {
                # The lead is stretched down over the TRIM line to reach
                # Metal2's least area.
                gate_lead [lindex [dict get $clamp stripes] 0] [expr {$pad - 0.3}] $line_pd
                set rail $net
                foreach x $drains {
                    draw::rect metal2 [expr {$x - 0.13}] [dict get $clamp m1] [expr {$x + 0.13}] [expr {$y0 + $high($rail)}]
                    draw::via 2 [expr {$x - 0.1}] [expr {$y0 + $low($rail) + 0.1}] [expr {$x + 0.1}] [expr {$y0 + $high($rail) - 0.1}] 0.03 0.05
                }
                if {![info exists pd_x1]} {
                    set pd_x1 [expr {[lindex [dict get $clamp stripes] 0] - 0.3}]
                }
            }
        }
        incr k
    }

    # Inverters from TRIM to TRIMB
    foreach bit {0 1} {
        set nmos [draw::mos MIN$bit sg13_lv_nmos $finger(invn) $fingers(invn) $length $inv_x($bit) [expr {$y0 + $nmos_y1}] bottom \
            [draw::sizes array.invn.w array.invn.nf unit.l]]
        set pmos [draw::mos MIP$bit sg13_lv_pmos $finger(invp) $fingers(invp) $length $inv_x($bit) \
            [expr {$y0 + $pmos_y2 - $finger(invp)}] top [draw::sizes array.invp.w array.invp.nf unit.l]]
        foreach x [draw::stripes $nmos 0] {draw::stretch $nmos $x [expr {$y0 + $nring - 0.3}]}
        foreach x [draw::stripes $pmos 0] {draw::stretch $pmos $x [expr {$y0 + $pring + 0.3}]}
        set top [expr {[lindex $line_tb($bit) 1]}]
        foreach x [draw::stripes $nmos 1] {
            set low_y [expr {$y0 + $nmos_y1 + 0.3}]
            draw::via 1 [expr {$x - 0.1}] [expr {$low_y + 0.05}] [expr {$x + 0.1}] [expr {[dict get $nmos m2] - 0.05}] 0.03 0.05
            draw::via 1 [expr {$x - 0.1}] [expr {[dict get $pmos m1] + 0.05}] [expr {$x + 0.1}] [expr {[dict get $pmos m2] - 0.05}] 0.03 0.05
            gate_lead $x $low_y $line_tb($bit)
        }
        set x [lindex [dict get $nmos stripes] 0]
        set low_pad  [lindex [draw::gate_via $nmos $x] 0]
        set high_pad [lindex [draw::gate_via $pmos $x] 1]
        draw::rect metal2 [expr {$x - 0.13}] [expr {$low_pad - 0.05}] [expr {$x + 0.13}] [expr {$high_pad + 0.05}]
        gate_lead $x [expr {$low_pad - 0.05}] $line_t($bit)
    }

    # -----------------------------------------------------------------------
    # Right strip
    # -----------------------------------------------------------------------

    set xs    [expr {max($bx2 - 0.9, $x_mid + $grid_half + $cap_gap)}]
    set width [expr {$xs + $strip}]
    draw::rect metal5 $xs 0 $width $height
    draw::rect metal7 $xs 0 $width $height
    draw::field 1 5 [expr {$bx2 - 0.75}] [expr {$y0 + $nmos_y1 + 0.3}] [expr {$bx2 - 0.15}] [expr {$y0 + $nring - 0.3}]
    draw::rect metal5 [expr {$bx2 - 0.85}] [expr {$y0 + $nmos_y1 + 0.2}] $xs [expr {$y0 + $nring - 0.2}]
    draw::field 4 5 [expr {$xs + 0.3}] 0.3 [expr {$width - 0.3}] [expr {$y0 + $nring - 0.3}]
    draw::rect metal4 [expr {$bx2 - 0.85}] [expr {$y0 + $nmos_y1 + 0.2}] [expr {$xs + 0.4}] [expr {$y0 + $nring - 0.2}]
    foreach {x lower upper} $right_vss {
        draw::rect metal5 $x $lower $xs $upper
    }
    # VDD tab at the row's right end, so that the level above can feed the
    # unit row's supply from both ends
    draw::field 1 4 [expr {$bx2 - 0.75}] [expr {$y0 + $pring + 0.3}] [expr {$bx2 - 0.15}] [expr {$y1 - 0.3}]
    draw::rect metal4 [expr {$bx2 - 0.85}] [expr {$y0 + $pring + 0.2}] $width [expr {$y1 - 0.2}]
    foreach side {p n} {
        lassign $lct($side) x y
        draw::rect metal6 $x [expr {$y - 1.0}] [expr {$width - 0.5}] [expr {$y + 1.0}]
        draw::rect via6 [expr {$width - 2.45}] [expr {$y - 0.95}] [expr {$width - 0.55}] [expr {$y + 0.95}]
    }

    # -----------------------------------------------------------------------
    # Feedback resistors
    # -----------------------------------------------------------------------

    # The bias resistors lie along the row, outside the rings. The output
    # end climbs to its bus and the gate end drops onto the rail clear of
    # the enable lines.
    set blocked_p {}
    set blocked_n {}
    for {set k 0} {$k < $units} {incr k} {
        lappend blocked_p [expr {$unit_x($k) + $en_x1 - 0.21}] [expr {$unit_x($k) + $en_x2 + 0.21}]
        lappend blocked_p {*}$enb_jog($k)
        lappend blocked_n {*}$enb_jog($k)
    }
    foreach name {RFP RFN} net {G_P G_N} sign {-1 1} {
        set y [expr {$name eq "RFP" ? $y0 - $res_gap - 0.43 : $y1 + $res_gap + 0.43}]
        lassign [draw::rppd $name $size(array.rfb.w) $size(array.rfb.l) [expr {$x0 + 1.3}] $y \
            [draw::sizes array.rfb.w array.rfb.l]] out_x gate_x

        # The output end climbs on TopMetal2 beside the C1 leads of its
        # half, which join it or keep TopMetal2's space (TM2.b) from it.
        set side [expr {$name eq "RFP" ? "p" : "n"}]
        foreach {a b} $lead_x($side) {
            set gap [expr {max($a - ($out_x + 1.0), ($out_x - 1.0) - $b)}]
            if {$gap > 1e-9 && $gap < 2.0 - 1e-9} {
                error "a C1 lead of side [string toupper $side] (x = [format %.2f $a] to [format %.2f $b] um) would lie\
                    [format %.2f $gap] um from the TopMetal2 riser of $name at x = [format %.2f $out_x] um, under the\
                    2.0 um of rule TM2.b: the lead follows array.cs.w = $size(array.cs.w) um, array.c1.w =\
                    $size(array.c1.w) um and the columns, the riser the row of units\
                    [format %.2f $unit_w] um wide (unit.l = $size(unit.l) um and the unit's fingers)"
            }
        }
        draw::tower 2 7 $out_x $y
        set bus_y [expr {$name eq "RFP" ? $out_p_y1 : $out_n_y2}]
        draw::rect metal7 [expr {$out_x - 1.0}] [expr {$y - $sign * 1.0}] [expr {$out_x + 1.0}] $bus_y
        set blocked [expr {$name eq "RFP" ? $blocked_p : $blocked_n}]
        set riser_x [clear_x $gate_x 0.2 $blocked]

        # The riser climbs to its rail inside the unit row, or in the trim
        # bank short of its TRIM and TRIMB lines (M3.b).
        if {$riser_x + 0.2 + 0.21 > $bx + 1.2 + 1e-9} {
            error "array.rfb.l = $size(array.rfb.l) um: the gate end of $name lies at x = [format %.2f $gate_x] um,\
                and its Metal3 riser at x = [format %.2f $riser_x] um would meet the TRIM and TRIMB lines of the\
                trim bank, which start at x = [format %.2f [expr {$bx + 1.2}]] um"
        }
        set rail_y [expr {$y0 + $mid($net)}]
        draw::rect metal2 [expr {$gate_x - 0.25}] [expr {$y - 0.25}] [expr {$riser_x + 0.25}] [expr {$y + 0.25}]
        draw::via 2 [expr {$riser_x - 0.1}] [expr {$y - 0.1}] [expr {$riser_x + 0.1}] [expr {$y + 0.1}] 0.05 0.05
        draw::rect metal3 [expr {$riser_x - 0.2}] [expr {min($y - 0.2, $rail_y)}] [expr {$riser_x + 0.2}] [expr {max($y + 0.2, $rail_y)}]
    }

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------

    set index 1
    draw::pin metal7 IN_P $index [expr {$x_mid - 1.5}] 0 [expr {$x_mid + 1.5}] 2.0
    incr index
    draw::pin metal7 IN_N $index [expr {$x_mid - 1.5}] [expr {$height - 2.0}] [expr {$x_mid + 1.5}] $height
    incr index
    draw::pin metal7 OUT_P $index 0 $out_p_y1 2.0 $out_p_y2
    incr index
    draw::pin metal7 OUT_N $index 0 $out_n_y1 2.0 $out_n_y2
    incr index
    foreach side {p n} {
        set y $rfout_y($side)
        draw::pin metal6 RFOUT_[string toupper $side] $index 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
        incr index
    }
    draw::pin metal7 LCT $index [expr {$width - 2.0}] $y0 $width $y1
    incr index

    for {set k 0} {$k < $units} {incr k} {
        set x1 [expr {$unit_x($k) + $en_x1}]
        set x2 [expr {$unit_x($k) + $en_x2}]
        draw::rect metal3 $x1 0 $x2 [expr {$y0 + 0.4}]
        draw::pin metal3 EN$k [expr {$index + $k}] $x1 0 $x2 0.4
    }
    incr index $units
    for {set k 0} {$k < $units} {incr k} {
        set x1 [expr {$unit_x($k) + $enb_x1}]
        set x2 [expr {$unit_x($k) + $enb_x2}]
        draw::rect metal3 $x1 0 $x2 [expr {$enb_low + 0.2}]
        draw::pin metal3 ENB$k [expr {$index + $k}] $x1 0 $x2 0.4
    }
    incr index $units
    foreach bit {0 1} {
        lassign $line_t($bit) a b
        draw::rect metal3 $bx2 $a $width $b
        draw::pin metal3 TRIM$bit $index [expr {$width - 0.4}] $a $width $b
        incr index
    }
    lassign $line_pd a b
    draw::rect metal3 $pd_x1 $a $width $b
    draw::pin metal3 PD $index [expr {$width - 0.4}] $a $width $b
    incr index
    draw::rect metal1 0 [expr {$y0 + $pring}] [expr {$x0 + 0.1}] $y1
    draw::pin metal1 VDD $index 0 [expr {$y0 + $pring}] 2.0 $y1 power
    incr index
    draw::pin metal5 VSS $index 0 0 $strip $height ground
    puts "$cell: [draw::snap $width] x [draw::snap $height] um"

    draw::views $root $cell
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

draw::run $root birta_array {build $root birta_array}
