# ---------------------------------------------------------------------------
# draw.tcl : shared Magic drawing procedures for BIRTA cells
# ---------------------------------------------------------------------------

namespace eval draw {
    variable grid       0.005
    variable gate_ext   0.18
    variable pad_reach  0.37
    variable well_edge  0.31
    variable diff_edge  0.15
    variable cut_edge   0.07
    variable contact    0.16
    variable tap_width  0.30

    # Limits of the kit's generators, which clamp a value outside them to
    # the limit without an error: sg13_lv lengths from 0.13 um, rppd widths
    # and lengths from 0.5 um. The cap_cmim generator takes sides of 2.0 to
    # 30.0 um, and birta size keeps to mim.side_min and mim.side_max of
    # design/targets.tcl, 2.0 to 28.8 um, for which the floor plans are drawn.
    variable lmin       0.13
    variable rppd_min   0.5
    variable mim_min    2.0
    variable mim_max    28.8

    # Generated cells of this run, by name: the instance and parameters.
    variable generated  [dict create]
}

# ---------------------------------------------------------------------------
# Grid and paint
# ---------------------------------------------------------------------------

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Not named box: Magic's own box command must stay reachable from here.
proc draw::area {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# ---------------------------------------------------------------------------
# Size checks
# ---------------------------------------------------------------------------

# Text of a size of design/sizes.tcl, which must be set
proc draw::size_value {key} {
    global size
    if {![info exists size($key)]} {
        error "$key is not set in design/sizes.tcl"
    }
    return $size($key)
}

# A size of design/sizes.tcl as a number. Tcl's expr would take hex, Inf and
# NaN, and its own error would not name the size.
proc draw::number {key value} {
    set text [string trim $value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$key = '$value' is not a number"
    }
    set x [expr {double($text)}]
    if {$x == Inf || $x == -Inf} {
        error "$key = '$value' is out of the range of a number"
    }
    return $x
}

# A count of design/sizes.tcl, written as a whole number as the generators
# take it: Magic's generator draws one finger for an nf of 4.0.
proc draw::count {key value {least 1}} {
    set text [string trim $value]
    if {![regexp {^[0-9]+$} $text]} {
        error "$key = '$value' is not a whole number"
    }
    scan $text %d n
    if {$n < $least} {
        error "$key = $n is under $least"
    }
    return $n
}

# A length on the 10 nm grid, which birta size writes and on which the
# halves of a centred device stay on the kit's 5 nm grid.
proc draw::on_grid {key value} {
    if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
        error "$key = $value um is off the 10 nm grid"
    }
    return $value
}

# Text of sizes of design/sizes.tcl, for messages
proc draw::sizes {args} {
    global size
    set parts {}
    foreach key $args {
        lappend parts "$key = $size($key)"
    }
    return [join $parts ", "]
}

# Length of a sg13_lv device, or a width on the grid whose least is given
# with its reason
proc draw::length {key value {least ""} {why ""}} {
    variable lmin
    if {$least eq ""} {
        set least $lmin
        set why   "least length of sg13_lv_nmos and sg13_lv_pmos"
    }
    set x [on_grid $key [number $key $value]]
    if {$x < $least - 1e-9} {
        error "$key = $value um is under the $least um $why"
    }
    return $x
}

# Side of a cap_cmim from its w and l keys (prefix.w, prefix.l). Every
# cap_cmim is drawn square and centred on its place. A cell whose floor
# plan holds larger sides gives its own most with the reason.
proc draw::mim_side {prefix w l {most ""} {why ""}} {
    variable mim_min
    variable mim_max
    if {$most eq ""} {
        set most $mim_max
        set why  "of a cap_cmim side (mim.side_min and mim.side_max of design/targets.tcl)"
    }
    set x [number $prefix.w $w]
    set y [number $prefix.l $l]
    if {$x != $y} {
        error "$prefix.w = $w um and $prefix.l = $l um: the cap_cmim is drawn square, and its place, plates and\
            bridges are those of a square"
    }
    on_grid $prefix.w $x
    if {$x < $mim_min - 1e-9 || $x > $most + 1e-9} {
        error "$prefix.w = $w um is outside the $mim_min to $most um $why"
    }
    return $x
}

# Width or length of an rppd, with a most and its reason where a cell
# sets one
proc draw::rppd_size {key value {most ""} {why ""}} {
    variable rppd_min
    set x [on_grid $key [number $key $value]]
    if {$x < $rppd_min - 1e-9} {
        error "$key = $value um is under the $rppd_min um least of the rppd generator"
    }
    if {$most ne "" && $x > $most + 1e-9} {
        error "$key = $value um is over the $most um $why"
    }
    return $x
}

# Finger width on the 10 nm grid, and no less than least where a reason
# is given
proc draw::finger {name width fingers {least ""} {why ""}} {
    if {![regexp {^[0-9]+$} [string trim $fingers]] || [scan [string trim $fingers] %d] < 1} {
        error "$name: finger count $fingers is not a whole number of at least 1"
    }
    if {[catch {number $name $width}]} {
        error "$name: width '$width' is not a number"
    }
    set fingers [scan [string trim $fingers] %d]
    set exact   [expr {double($width) / $fingers}]
    set rounded [expr {round($exact * 100.0) / 100.0}]
    if {abs($exact - $rounded) > 1e-6} {
        error "$name: finger width $width/$fingers = $exact um is off the 10 nm grid (nearest $rounded um)"
    }
    if {$least ne "" && $rounded < $least - 1e-9} {
        error "$name.w = $width um ($name.nf = $fingers): its $rounded um fingers are under the $least um $why"
    }
    return $rounded
}

# ---------------------------------------------------------------------------
# Generated devices
# ---------------------------------------------------------------------------

# Magic names a generated cell by a 30-bit hash of its parameters, and it
# draws a device into the cell of that name even when an unlike device of
# the same hash holds it already, which merges the two. A device whose cell
# name an unlike device of this run took first is refused; sizes, the text
# of the sizes that the device is drawn from, goes into the message.
proc draw::generate {model name params {sizes ""}} {
    variable generated
    set full [dict merge [sg13g2::${model}_defaults] $params]
    if {[catch {sg13g2::${model}_check $full} checked]} {
        set checked $full
    }
    set cell ${model}_[magic::get_gencell_hash $checked]
    if {[dict exists $generated $cell] && [lindex [dict get $generated $cell] 1] ne $checked} {
        set other [lindex [dict get $generated $cell] 0]
        set with  [expr {$sizes eq "" ? "" : " ($sizes)"}]
        error "$name$with: Magic would name its generated cell $cell, the name of the unlike $other drawn before,\
            and draw both devices into it"
    }
    magic::gencell sg13g2::$model $name {*}$params
    set made [instance list celldef $name]
    if {$made ne $cell} {
        error "$name: Magic named its generated cell $made, not $cell as foreseen"
    }
    dict set generated $cell [list $name $checked]
}

# ---------------------------------------------------------------------------
# Vias and stacks
# ---------------------------------------------------------------------------

# Via with both metal pads
proc draw::via {level x1 y1 x2 y2 {over_x 0.05} {over_y 0.05}} {
    set px1 [expr {$x1 - $over_x}]
    set py1 [expr {$y1 - $over_y}]
    set px2 [expr {$x2 + $over_x}]
    set py2 [expr {$y2 + $over_y}]
    rect metal$level               $px1 $py1 $px2 $py2
    rect metal[expr {$level + 1}]  $px1 $py1 $px2 $py2
    rect via$level $x1 $y1 $x2 $y2
}

# Via field between metal levels up to Metal5 over a rectangle, for
# supply feeds that carry the row's whole current
proc draw::field {bottom top x1 y1 x2 y2} {
    if {$top > 5} {
        error "a via field reaches Metal5 at most, not metal $top"
    }
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x1 $y1 $x2 $y2 0.1 0.1
    }
}

# Square stack between metal levels
proc draw::stack {bottom top x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            # TopVia1 (via5) is a 0.42 cut that TopMetal1 must overlap by
            # 0.42, and TopMetal1 is at least 1.64 wide.
            rect metal5 [expr {$x - 0.4}]  [expr {$y - 0.4}]  [expr {$x + 0.4}]  [expr {$y + 0.4}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 0.1 0.1
        }
    }
}

# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

# Generator MOS at diffusion corner
proc draw::mos {name model width fingers length x y gates {sizes ""}} {
    variable gate_ext
    variable pad_reach
    variable well_edge
    variable diff_edge
    variable cut_edge

    set pitch  [expr {$length + 0.38}]
    set params [dict merge [sg13g2::${model}_defaults] [list \
        w $width l $length nf $fingers m 1 guard 0 conn_gates 1 \
        topc [expr {$gates eq "top"}] botc [expr {$gates eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]]

    set below [expr {$gates eq "bottom" ? $pad_reach : $gate_ext}]
    set above [expr {$gates eq "top"    ? $pad_reach : $gate_ext}]
    set side  0.0
    if {[string match *pmos $model]} {
        set below [expr {max($below, $well_edge)}]
        set above [expr {max($above, $well_edge)}]
        set side  $well_edge
    }
    set left   [expr {$x - $side}]
    set bottom [expr {$y - $below}]
    set right  [expr {$x + 2 * $diff_edge + $fingers * $pitch}]
    area $left $bottom $left $bottom
    generate $model $name $params $sizes

    # The routing below relies on this outline, so stop if it moved.
    select cell $name
    set drawn [box values]
    select clear
    set expected [list $left $bottom [expr {$right + $side}] [expr {$y + $width + $above}]]
    foreach got $drawn want $expected {
        if {abs($got - $want) > 0.003} {
            error "$name[expr {$sizes eq "" ? "" : " ($sizes)"}]: the generator drew {$drawn}, not {$expected}"
        }
    }

    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$x + $diff_edge + $k * $pitch}]
    }
    set gate_y [expr {$gates eq "top" ? $y + $width + 0.22 : $y - 0.22}]
    return [dict create name $name stripes $stripes gates $gates gate_y $gate_y \
        x1 $x x2 $right y1 $y y2 [expr {$y + $width}] \
        m1 [expr {$y + $cut_edge}] m2 [expr {$y + $width - $cut_edge}]]
}

# Even or odd stripes
proc draw::stripes {device parity} {
    set picked {}
    set k 0
    foreach x [dict get $device stripes] {
        if {$k % 2 == $parity} {lappend picked $x}
        incr k
    }
    return $picked
}

# Stripe Metal1 out to y
proc draw::stretch {device x y} {
    set y1 [expr {min($y, [dict get $device m1])}]
    set y2 [expr {max($y, [dict get $device m2])}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Via1 along a stripe
proc draw::stripe_via {device x} {
    set y1 [expr {[dict get $device m1] + 0.05}]
    set y2 [expr {[dict get $device m2] - 0.05}]
    via 1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 0.03 0.05
}

# The gate bar is 0.16 high and sits 0.21 from the stripe ends, so the via
# is pushed away from the diffusion to keep its Metal1 pad clear of the
# stripe below. Returns the via's lower and upper edges.
proc draw::gate_via {device x} {
    set gate_y [dict get $device gate_y]
    set sign   [expr {[dict get $device gates] eq "top" ? 1 : -1}]
    set near   [expr {$gate_y - $sign * 0.08}]
    rect metal1 [expr {$x - 0.15}] $near                                [expr {$x + 0.15}] [expr {$gate_y + $sign * 0.15}]
    rect via1   [expr {$x - 0.1}]  [expr {$gate_y - $sign * 0.06}]     [expr {$x + 0.1}]  [expr {$gate_y + $sign * 0.14}]
    rect metal2 [expr {$x - 0.13}] [expr {$gate_y - $sign * 0.11}]     [expr {$x + 0.13}] [expr {$gate_y + $sign * 0.19}]
    return [lsort -real [list [expr {$gate_y - $sign * 0.06}] [expr {$gate_y + $sign * 0.14}]]]
}

# Shorted dummy on its rail
proc draw::dummy {device y} {
    lassign [dict get $device stripes] xa xb
    set gate_y [dict get $device gate_y]
    if {[dict get $device gates] eq "top"} {
        rect metal1 [expr {$xa - 0.13}] [expr {[dict get $device m2] - 0.2}] [expr {$xb + 0.13}] [expr {$gate_y + 0.08}]
    } else {
        rect metal1 [expr {$xa - 0.13}] [expr {$gate_y - 0.08}] [expr {$xb + 0.13}] [expr {[dict get $device m1] + 0.2}]
    }
    stretch $device $xa $y
    stretch $device $xb $y
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# MIM centred on x y; returns the Metal5 plate's half size.
proc draw::mim {name width length x y {sizes ""}} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length doports 0]]
    area $x $y $x $y
    generate cap_cmim $name $params $sizes
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half [expr {($x2 - $x1) / 2.0}]
    move to [snap [expr {$x - $half}]] [snap [expr {$y - $half}]]
    select clear
    return $half
}

# ---------------------------------------------------------------------------
# Taps and pins
# ---------------------------------------------------------------------------

# Tap line with one contact row
proc draw::tap_line {kind x1 y1 x2 y2} {
    variable tap_width
    variable contact
    variable cut_edge
    set diff [expr {$kind eq "nwell" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "nwell" ? "nsc" : "psc"}]
    set half [expr {$tap_width / 2.0}]
    set cut  [expr {$contact / 2.0}]
    set in   [expr {$half - $cut_edge}]
    if {$y1 == $y2} {
        rect $diff [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $cont [expr {$x1 - $in}]   [expr {$y1 - $cut}]  [expr {$x2 + $in}]   [expr {$y1 + $cut}]
    } else {
        rect $diff [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $cont [expr {$x1 - $cut}]  [expr {$y1 - $in}]   [expr {$x1 + $cut}]  [expr {$y2 + $in}]
    }
}

# Tap ring, bands as bottom left top right
proc draw::tap_ring {kind x1 y1 x2 y2 bands} {
    lassign $bands bottom left top right
    rect metal1 $x1 $y1 $x2 [expr {$y1 + $bottom}]
    rect metal1 $x1 [expr {$y2 - $top}] $x2 $y2
    rect metal1 $x1 $y1 [expr {$x1 + $left}] $y2
    rect metal1 [expr {$x2 - $right}] $y1 $x2 $y2

    # The diffusion runs on the band centres, so a band at the cell's side
    # keeps it clear of the edge that the well must overlap.
    set low   [expr {$y1 + $bottom / 2.0}]
    set high  [expr {$y2 - $top / 2.0}]
    set west  [expr {$x1 + $left / 2.0}]
    set east  [expr {$x2 - $right / 2.0}]
    tap_line $kind $west $low  $east $low
    tap_line $kind $west $high $east $high
    tap_line $kind $west $low  $west $high
    tap_line $kind $east $low  $east $high
}

# Labelled port
proc draw::pin {layer net index x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    port $net use $use
    port $net class inout
}

# ---------------------------------------------------------------------------
# Towers and resistors
# ---------------------------------------------------------------------------

# Stack from metal bottom up to metal top (7 is TopMetal2), centred on x y
proc draw::tower {bottom top x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    if {$bottom < 5} {
        set upper [expr {min($top, 5)}]
        for {set level $bottom} {$level < $upper} {incr level} {
            via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 0.1 0.1
        }
    }
    if {$bottom <= 5 && $top >= 6} {
        stack 5 6 $x $y
    }
    if {$top >= 7} {
        # TopVia2 is a 0.9 cut inside 0.5 of both top metals.
        rect metal6 [expr {$x - 1.0}]  [expr {$y - 1.0}]  [expr {$x + 1.0}]  [expr {$y + 1.0}]
        rect metal7 [expr {$x - 1.0}]  [expr {$y - 1.0}]  [expr {$x + 1.0}]  [expr {$y + 1.0}]
        rect via6   [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# Straight rppd along x from x y (its left end, centre line); returns the
# centres of the two metal2 heads as x1 x2.
proc draw::rppd {name width length x y {sizes ""}} {
    set params [dict merge [sg13g2::rppd_defaults] [list \
        w $width l $length bar 0 guard 0 doports 0]]
    area $x $y $x $y
    generate rppd $name $params $sizes
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap $x] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 0.19}] [expr {$x2 - 0.19}]]
}

# ---------------------------------------------------------------------------
# Views and run
# ---------------------------------------------------------------------------

# Generated devices are named by a hash of their parameters, and unequal
# devices of two cells can share a name (the decoder's 1 um, 4-finger NMOS
# hashes like the unit's 4 um, 8-finger switch). Each is renamed after its
# cell, so that neither build/mag nor a merged GDS holds two cells of one name.
#
# Only the cell and the devices it generated are saved. writeall also wrote
# back the cells placed from build/mag, and the array wrote the unit's PMOS
# cells at 10 nm, which cut their fingers to 4.99 um in the top.
proc draw::views {root cell} {
    set own {}
    foreach child [cellname list children $cell] {
        if {![string match birta_* $child]} {
            cellname rename $child ${cell}_$child
            lappend own ${cell}_$child
        }
    }
    foreach child $own {
        load $child
        save $child
    }
    load $cell
    select top cell
    save $cell
    gds write $root/build/gds/$cell.gds
    lef write $root/build/lef/$cell.lef
}

# A Tcl error would leave Magic at its prompt and exit 0, so the build is
# caught, its views are dropped and Magic exits 1.
proc draw::run {root cell command} {
    cellname rename (UNNAMED) $cell
    load $cell
    if {[catch {uplevel #0 $command} message]} {
        puts stderr "$cell: $message\n$::errorInfo"
        file delete -force $root/build/gds/$cell.gds $root/build/lef/$cell.lef
        exit 1
    }
    quit -noprompt
}

