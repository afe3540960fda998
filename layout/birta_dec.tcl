# ---------------------------------------------------------------------------
# birta_dec.tcl : Magic layout of the unit enable decoder
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/draw.tcl

namespace eval dec {
    variable units       8
    variable via_gap     0.33
    variable device_gap  0.37
    variable track_pitch 0.52
    variable track_half  0.15
    variable stub_pitch  0.47
    variable end_gap     0.5
    variable min_track   0.5
    variable lead_half   0.2
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# NMOS and PMOS of the logic gate that drives SELB of slice k, as gate
# input and the nets of the left and right stripes, one device a column.
proc dec::gate {k} {
    set pairs {
        1 {{PDB N1_1 SELB1} {ACW2 VSS N1_1} {ACW1 VSS N1_1}  {ACW0 VSS N1_1}}
          {{PDB VDD SELB1}  {ACW2 VDD P1_1} {ACW1 P1_1 P1_2} {ACW0 P1_2 SELB1}}
        2 {{PDB N2_1 SELB2} {ACW2 VSS N2_1} {ACW1 VSS N2_1}}
          {{PDB VDD SELB2}  {ACW2 VDD P2_1} {ACW1 P2_1 SELB2}}
        3 {{PDB N3_1 SELB3} {ACW2 VSS N3_1} {ACW1 N3_2 N3_1} {ACW0 VSS N3_2}}
          {{PDB VDD SELB3}  {ACW2 VDD P3_1} {ACW1 P3_1 SELB3} {ACW0 P3_1 SELB3}}
        4 {{PDB N4_1 SELB4} {ACW2 VSS N4_1}}
          {{PDB VDD SELB4}  {ACW2 VDD SELB4}}
        5 {{PDB N5_1 SELB5} {ACW2 N5_2 N5_1} {ACW1 VSS N5_2} {ACW0 VSS N5_2}}
          {{PDB VDD SELB5}  {ACW2 VDD SELB5} {ACW1 VDD P5_1} {ACW0 P5_1 SELB5}}
        6 {{PDB N6_1 SELB6} {ACW2 N6_2 N6_1} {ACW1 VSS N6_2}}
          {{PDB VDD SELB6}  {ACW2 VDD SELB6} {ACW1 VDD SELB6}}
        7 {{PDB N7_1 SELB7} {ACW2 N7_2 N7_1} {ACW1 N7_3 N7_2} {ACW0 VSS N7_3}}
          {{PDB VDD SELB7}  {ACW2 VDD SELB7} {ACW1 VDD SELB7} {ACW0 VDD SELB7}}
    }
    foreach {slice nmos pmos} $pairs {
        if {$slice == $k} {return [list $nmos $pmos]}
    }
    error "no logic gate for slice $k"
}

# Inverter stripes: rail, output, rail and so on
proc dec::inverter {rail out fingers} {
    set stripes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [expr {$j % 2 ? $out : $rail}]
    }
    return $stripes
}

# Columns of slice k, each {name class gate nmos_stripes pmos_stripes}
proc dec::columns {k counts} {
    array set fingers $counts
    set columns {}
    if {$k == 0} {
        set stages {DEN en PD DENB enb PDB PDB logic PD EN0 en PD ENB0 enb PDB}
    } else {
        lassign [gate $k] nmos pmos
        foreach n $nmos p $pmos {
            set input [lindex $n 0]
            lappend columns [list $k[string map {ACW A} $input] logic $input [lrange $n 1 2] [lrange $p 1 2]]
        }
        set stages [list SEL$k logic SELB$k EN$k en SELB$k ENB$k enb SEL$k]
    }
    foreach {out class input} $stages {
        lappend columns [list $out $class $input \
            [inverter VSS $out $fingers($class.n)] [inverter VDD $out $fingers($class.p)]]
    }
    return $columns
}

# ---------------------------------------------------------------------------
# Unit pitch
# ---------------------------------------------------------------------------

# Pitch and the EN and ENB pin centres of the unit, from its built LEF
proc dec::unit_pins {path} {
    if {![file exists $path]} {
        error "$path is missing: build birta_unit first"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set pins [dict create]
    set pin   ""
    set layer ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SIZE  {dict set pins pitch [lindex $words 1]}
            PIN   {set pin [lindex $words 1]}
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$pin in {EN ENB} && $layer eq "Metal3" && ![dict exists $pins $pin]} {
                    lassign $words - x1 - x2
                    dict set pins $pin [expr {($x1 + $x2) / 2.0}]
                }
            }
        }
    }
    foreach key {pitch EN ENB} {
        if {![dict exists $pins $key]} {
            error "$path: no [expr {$key eq "pitch" ? "SIZE" : "Metal3 pin $key"}]"
        }
    }
    return $pins
}

# ---------------------------------------------------------------------------
# Channel routing
# ---------------------------------------------------------------------------

# Tracks by constrained left edge. spans holds each net's x1 x2 and below
# the nets that each net's track must lie above. Returns net to track.
proc dec::assign {spans below} {
    variable end_gap
    set track  [dict create]
    set level  0
    set left   [dict keys $spans]
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set clear 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {![dict exists $track $other]} {set clear 0}
                }
            }
            if {$clear} {lappend ready [list $net {*}[dict get $spans $net]]}
        }
        set edge -1e9
        set placed {}
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 >= $edge + $end_gap} {
                lappend placed $net
                set edge $x2
            }
        }
        if {![llength $placed]} {
            error "the stubs of nets {$left} cross in a cycle"
        }
        foreach net $placed {
            dict set track $net $level
            set left [lsearch -all -inline -not -exact $left $net]
        }
        incr level
    }
    return $track
}

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

proc dec::build {root cell} {
    global size
    variable units
    variable via_gap
    variable device_gap
    variable track_pitch
    variable track_half
    variable stub_pitch
    variable min_track
    variable lead_half
    source $root/design/sizes.tcl

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    # Each refusal is a Tcl error that names the size key and its value, and
    # all come before anything is drawn. The limits below were found by
    # drawing past them: the kit's generator rounds a value off its 10 nm
    # grid and clamps one under its least without a word, and LVS or DRC
    # fails.
    foreach key {dec.l dec.n.w dec.p.w dec.en.n.w dec.en.p.w dec.enb.n.w dec.enb.p.w} {
        draw::number $key [draw::size_value $key]
    }

    # Other lengths draw as well, on the generator's grid, as far as the
    # slices fit the unit pitch (below). The generator gets the sizes as
    # written: Magic names a generated cell by a hash of the text of its
    # parameters.
    draw::length dec.l $size(dec.l)
    set length $size(dec.l)
    set pitch  [expr {$length + 0.38}]

    # Output stages are drawn as fingers of the logic gates' width, so each
    # row keeps one height. Each output stripe is a via on the generator's
    # contact column alone, whose Metal1 (0.26 um by the finger less
    # 0.14 um) meets the 0.09 um2 least area from 0.49 um.
    foreach side {n p} {
        draw::length dec.$side.w $size(dec.$side.w) 0.49 "whose output contacts' Metal1 meets the 0.09 um2 least area"
        set finger($side) $size(dec.$side.w)
        set fingers(logic.$side) 1
        foreach class {en enb} {
            set ratio [expr {double($size(dec.$class.$side.w)) / $finger($side)}]
            if {abs($ratio - round($ratio)) > 1e-6 || round($ratio) < 1} {
                error "dec.$class.$side.w = $size(dec.$class.$side.w) is no whole number of dec.$side.w fingers"
            }
            set fingers($class.$side) [expr {int(round($ratio))}]
            draw::finger dec.$class.$side.w $size(dec.$class.$side.w) $fingers($class.$side)
        }
    }

    # An inverter's NMOS and PMOS share their stripes, so each stage has
    # as many fingers in both rows.
    foreach class {en enb} {
        if {$fingers($class.n) != $fingers($class.p)} {
            error "dec.$class.n.w = $size(dec.$class.n.w) um gives $fingers($class.n) fingers of dec.n.w = $size(dec.n.w) um,\
                and dec.$class.p.w = $size(dec.$class.p.w) um $fingers($class.p) of dec.p.w = $size(dec.p.w) um:\
                the NMOS and PMOS of a stage share their stripes"
        }
    }
    set unit [unit_pins $root/build/lef/birta_unit.lef]
    set unit_pitch [dict get $unit pitch]

    # -----------------------------------------------------------------------
    # Columns and stubs
    # -----------------------------------------------------------------------

    set rail   1.0
    set band   0.9
    set inner  0.6
    set clear  0.8
    set width  [expr {$units * $unit_pitch}]

    # A stub is {net x row}, the row being n, p, lead (a Metal4 lead up to
    # a pin on the top edge) or edge (a Metal3 pin on the left edge).
    set stubs {}
    set placed {}
    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$k * $unit_pitch + $band + $clear}]
        foreach column [columns $k [array get fingers]] {
            lassign $column name class input nets(n) nets(p)
            set count [expr {[llength $nets(n)] - 1}]
            if {$count != [llength $nets(p)] - 1} {
                error "column $name: the NMOS and PMOS have unequal finger counts"
            }
            set x2 [expr {$x + 0.3 + $count * $pitch}]
            set gate_x [draw::snap [expr {$x2 + $via_gap}]]
            foreach side {n p} {
                set j 0
                foreach net $nets($side) {
                    if {$net ni {VDD VSS}} {
                        lappend stubs [list $net [draw::snap [expr {$x + 0.15 + $j * $pitch}]] $side]
                    }
                    incr j
                }
                lappend stubs [list $input $gate_x $side]
            }
            lappend placed [list $name $class $x $gate_x $nets(n) $nets(p)]
            set x [draw::snap [expr {$gate_x + $device_gap}]]
        }
        if {$x > $k * $unit_pitch + [dict get $unit EN] - $lead_half} {
            error "dec.l = $size(dec.l) um with $fingers(en.n) fingers an EN stage (dec.en.n.w = $size(dec.en.n.w) um)\
                and $fingers(enb.n) an ENB stage (dec.enb.n.w = $size(dec.enb.n.w) um): slice $k runs to x = $x um,\
                past its EN lead at [format %.3f [expr {$k * $unit_pitch + [dict get $unit EN]}]] um"
        }
        lappend stubs [list EN$k  [expr {$k * $unit_pitch + [dict get $unit EN]}]  lead]
        lappend stubs [list ENB$k [expr {$k * $unit_pitch + [dict get $unit ENB]}] lead]
    }
    foreach net {ACW0 ACW1 ACW2 PD DEN DENB} {
        lappend stubs [list $net 0 edge]
    }

    # Spans
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span x1 x2
        dict set spans $net [list $x1 [expr {max($x2, $x1 + $min_track)}]]
    }

    # An NMOS stub rises to its track and a PMOS stub drops to its own, so
    # where the two would meet on Metal2 the NMOS net takes the lower track.
    set below [dict create]
    foreach low $stubs {
        lassign $low net_n x_n row_n
        if {$row_n ne "n"} continue
        foreach high $stubs {
            lassign $high net_p x_p row_p
            if {$row_p eq "p" && $net_p ne $net_n && abs($x_p - $x_n) < $stub_pitch} {
                dict lappend below $net_p $net_n
            }
        }
    }
    set track [assign $spans $below]
    set tracks [expr {1 + [tcl::mathfunc::max {*}[dict values $track]]}]

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------

    set nmos_bottom [expr {$rail + $clear}]
    set nmos_top    [expr {$nmos_bottom + $finger(n)}]
    set nmos_ring   [expr {$nmos_top + 1.57}]
    set track_low   [expr {$nmos_top + 0.8}]
    set track_high  [expr {$track_low + ($tracks - 1) * $track_pitch}]
    set pmos_bottom [draw::snap [expr {max($track_high + 0.8, $nmos_ring + 0.6 + 1.57)}]]
    set pmos_ring   [expr {$pmos_bottom - $inner - 0.97}]
    set pmos_top    [expr {$pmos_bottom + $finger(p)}]
    set height      [expr {$pmos_top + 0.78 + $rail}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    set rows [dict create n [list sg13_lv_nmos $nmos_bottom top] p [list sg13_lv_pmos $pmos_bottom bottom]]
    foreach item $placed {
        lassign $item name class x gate_x nets(n) nets(p)
        foreach side {n p} {
            lassign [dict get $rows $side] model y gates
            set count [expr {[llength $nets($side)] - 1}]
            set device [draw::mos M$name[string toupper $side] $model $finger($side) $count $length $x $y $gates]
            set last [lindex [dict get $device stripes] end]
            set gate_y [dict get $device gate_y]
            draw::rect metal1 $last [expr {$gate_y - 0.08}] $gate_x [expr {$gate_y + 0.08}]
            lassign [draw::gate_via $device $gate_x] via_low via_high
            set pad($side,[draw::snap $gate_x]) [expr {$side eq "n" ? $via_low - 0.05 : $via_high + 0.05}]

            foreach net $nets($side) stripe [dict get $device stripes] {
                if {$net eq "VSS"} {
                    draw::stretch $device $stripe [expr {$rail - 0.1}]
                } elseif {$net eq "VDD"} {
                    draw::stretch $device $stripe [expr {$height - $rail + 0.1}]
                } else {
                    draw::stripe_via $device $stripe
                    set pad($side,[draw::snap $stripe]) [dict get $device [expr {$side eq "n" ? "m1" : "m2"}]]
                }
            }
        }
    }

    # -----------------------------------------------------------------------
    # Channel
    # -----------------------------------------------------------------------

    dict for {net span} $spans {
        lassign $span x1 x2
        set y [expr {$track_low + [dict get $track $net] * $track_pitch}]
        set ty($net) $y
        set x1 [expr {$x1 == 0 ? 0 : $x1 - 0.13}]
        draw::rect metal3 $x1 [expr {$y - $track_half}] [expr {$x2 + 0.13}] [expr {$y + $track_half}]
    }

    foreach stub $stubs {
        lassign $stub net x row
        set y $ty($net)
        switch $row {
            n {
                draw::rect metal2 [expr {$x - 0.13}] $pad(n,$x) [expr {$x + 0.13}] [expr {$y + $track_half}]
                draw::via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.03 0.05
            }
            p {
                draw::rect metal2 [expr {$x - 0.13}] [expr {$y - $track_half}] [expr {$x + 0.13}] $pad(p,$x)
                draw::via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.03 0.05
            }
            lead {
                draw::via 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05 0.05
                draw::rect metal4 [expr {$x - $lead_half}] [expr {$y - $track_half}] [expr {$x + $lead_half}] $height
            }
        }
    }

    # -----------------------------------------------------------------------
    # Rings
    # -----------------------------------------------------------------------

    draw::tap_ring psub  0 0 $width $nmos_ring [list $rail $band $inner $band]
    draw::tap_ring nwell 0 $pmos_ring $width $height [list $inner $band $rail $band]
    draw::rect nwell 0 [expr {$pmos_ring + $inner / 2.0 - 0.45}] $width $height

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------

    set index 1
    foreach net {ACW0 ACW1 ACW2 PD} {
        draw::pin metal3 $net $index 0 [expr {$ty($net) - $track_half}] 0.4 [expr {$ty($net) + $track_half}]
        incr index
    }
    foreach prefix {EN ENB} {
        for {set k 0} {$k < $units} {incr k} {
            set x [expr {$k * $unit_pitch + [dict get $unit $prefix]}]
            draw::pin metal4 $prefix$k $index [expr {$x - $lead_half}] [expr {$height - 0.4}] [expr {$x + $lead_half}] $height
            incr index
        }
    }
    foreach net {DEN DENB} {
        draw::pin metal3 $net $index 0 [expr {$ty($net) - $track_half}] 0.4 [expr {$ty($net) + $track_half}]
        incr index
    }
    draw::pin metal1 VDD $index 0 [expr {$height - $rail}] $width $height power
    draw::pin metal1 VSS [incr index] 0 0 $width $rail ground
    puts "$cell: [draw::snap $width] x [draw::snap $height] um, $tracks tracks"

    draw::views $root $cell
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

draw::run $root birta_dec {dec::build $root birta_dec}
