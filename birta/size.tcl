# ---------------------------------------------------------------------------
# size.tcl : sizes of the unit Cc, the trim and the match
# ---------------------------------------------------------------------------

namespace eval ::birta::size {
    variable cap_scale {typ 1.0 wcs 1.1 bcs 0.9}
    variable figure_columns {corner cap cc_w_um cgd_ff cc_ff cdrain_ff}
    variable arraycap_columns {corner ratio_acw0_trim0 ratio_acw0_trim1 ratio_acw0_trim2 ratio_acw0_trim3
        ratio_acw7_trim0 ratio_acw7_trim1 ratio_acw7_trim2 ratio_acw7_trim3}
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc ::birta::size::read_targets {path} {
    if {![file readable $path]} {
        error "birta: cannot read $path"
    }
    set interp [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "birta: $path: $message"
    }
    set targets [dict create]
    set chosen [dict create]
    foreach {name array} {targets target chosen chosen} {
        if {[$interp eval [list array exists $array]]} {
            set $name [$interp eval [list array get $array]]
        }
    }
    interp delete $interp
    foreach key {freq vdd vknee pout_max_dbm rload ltank units gate_swing drv_out trim.lsb trim.default cct
                 mim.area mim.edge mim.side_min mim.side_max} {
        if {![dict exists $targets $key]} {
            error "birta: $path sets no target($key)"
        }
    }
    list $targets $chosen
}

# One row a corner, as birta measure writes it.
proc ::birta::size::read_figures {path} {
    variable figure_columns
    variable cap_scale
    set figures [dict create]
    foreach {number fields} [::birta::read_table $path $figure_columns] {
        set fields [lassign $fields corner cap]
        if {![dict exists $cap_scale $cap]} {
            error "birta: $path:$number: unknown cap corner '$cap'"
        }
        set row [dict create cap $cap]
        foreach name [lrange $figure_columns 2 end] value $fields {
            if {[catch {::birta::positive $name $value} value]} {
                error "birta: $path:$number: $value"
            }
            dict set row $name $value
        }
        if {[dict exists $figures $corner]} {
            error "birta: $path:$number: corner $corner is given twice"
        }
        dict set figures $corner $row
    }
    if {![dict exists $figures tt]} {
        error "birta: $path: no figures at the corner tt"
    }
    return $figures
}

# The drains of the extracted birta_array at tt, as birta measure writes
# them, with the match that was drawn then.
proc ::birta::size::read_outadm {path} {
    set columns {c1_pf c2_pf gout_ms cout_ff}
    set rows [::birta::read_table $path $columns]
    if {[llength $rows] != 2} {
        error "birta: $path must hold one row under its header"
    }
    lassign $rows number fields
    set row [dict create]
    foreach name $columns value $fields {
        if {[catch {::birta::positive $name $value} value]} {
            error "birta: $path:$number: $value"
        }
        dict set row $name $value
    }
    return $row
}

# Cs as drawn and Cs in series with the gate net of the extracted array.
proc ::birta::size::read_gatecap {path} {
    set columns {cs_ff cin_ff}
    set rows [::birta::read_table $path $columns]
    if {[llength $rows] != 2} {
        error "birta: $path must hold one row under its header"
    }
    lassign $rows number fields
    set row [dict create]
    foreach name $columns value $fields {
        if {[catch {::birta::positive $name $value} value]} {
            error "birta: $path:$number: $value"
        }
        dict set row $name $value
    }
    if {[dict get $row cin_ff] >= [dict get $row cs_ff]} {
        error "birta: $path:$number: Cs in series with the gate net cannot exceed Cs"
    }
    return $row
}

# Cross over same-side coupling of the extracted array at codes 000 and 111,
# one row a corner, for every corner of the unit figures.
proc ::birta::size::read_arraycap {path corners} {
    variable arraycap_columns
    set result [dict create]
    foreach {number fields} [::birta::read_table $path $arraycap_columns] {
        set values [lassign $fields corner]
        if {[dict exists $result $corner]} {
            error "birta: $path:$number: corner $corner is given twice"
        }
        set ratios {}
        foreach name [lrange $arraycap_columns 1 end] value $values {
            if {[catch {::birta::positive $name $value} value]} {
                error "birta: $path:$number: $value"
            }
            lappend ratios $value
        }
        dict set result $corner $ratios
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "birta: $path has no row for the corner $corner"
        }
    }
    return $result
}

# The same test as the model's on the measured ratios: at each corner, and at
# codes 000 and 111 alike, some trim within half the measured step of the
# null. Returns whether all corners pass and corner -> {best residual limit}.
proc ::birta::size::measured_coverage {arraycap} {
    set covered 1
    set table [dict create]
    dict for {corner ratios} $arraycap {
        set worst {}
        foreach acw {0 1} {
            set codes [lrange $ratios [expr {4 * $acw}] [expr {4 * $acw + 3}]]
            set step [expr {([lindex $codes 3] - [lindex $codes 0]) / 3.0}]
            set best 0
            for {set code 1} {$code < 4} {incr code} {
                if {abs([lindex $codes $code] - 1.0) < abs([lindex $codes $best] - 1.0)} {
                    set best $code
                }
            }
            set residual [expr {abs([lindex $codes $best] - 1.0)}]
            set limit [expr {$step / 2.0}]
            if {$step <= 0 || $residual > $limit} {
                set covered 0
            }
            if {![llength $worst] || $residual - $limit > [lindex $worst 1] - [lindex $worst 2]} {
                set worst [list $best $residual $limit]
            }
        }
        dict set table $corner $worst
    }
    list $covered $table
}

# ---------------------------------------------------------------------------
# cap_cmim
# ---------------------------------------------------------------------------

proc ::birta::size::mim_ff {targets side cap} {
    variable cap_scale
    expr {[dict get $cap_scale $cap] * [dict get $targets mim.area] * $side**2
          + [dict get $targets mim.edge] * 4.0 * $side}
}

# Side of a square cap_cmim of the given capacitance at cap_typ, on the 10 nm
# grid.
proc ::birta::size::mim_side {targets capacitance_ff} {
    set area [dict get $targets mim.area]
    set edge [expr {4.0 * [dict get $targets mim.edge]}]
    set side [expr {(-$edge + sqrt($edge**2 + 4.0 * $area * $capacitance_ff)) / (2.0 * $area)}]
    set side [expr {round($side * 100.0) / 100.0}]
    if {$side < [dict get $targets mim.side_min]} {
        error "birta: a cap_cmim of $capacitance_ff fF would be $side um wide, under the\
            [dict get $targets mim.side_min] um of the kit"
    }
    return $side
}

# Equal squares, as few as the largest side allows.
proc ::birta::size::mim_split {targets capacitance_ff} {
    set largest [mim_ff $targets [dict get $targets mim.side_max] typ]
    set count [expr {int(ceil($capacitance_ff / $largest - 1e-9))}]
    list [mim_side $targets [expr {$capacitance_ff / $count}]] $count
}

# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

proc ::birta::size::trim_ff {targets sides code cap} {
    set total 0.0
    foreach bit {0 1} side $sides {
        if {($code >> $bit) & 1} {
            set total [expr {$total + [mim_ff $targets $side $cap]}]
        }
    }
    return $total
}

# Cross over same-side coupling of one side of the array, from the unit's
# figures at each corner. The unit's wiring is what its extracted cross
# coupling holds beyond its own cap_cmim, and stays when that cap is resized.
# array_ff is what the extracted array couples across beyond its units and
# its trim (fF a side, either sign).
proc ::birta::size::ratios {targets figures unit_side trim_sides {array_ff 0.0}} {
    set units [dict get $targets units]
    set result [dict create]
    dict for {corner row} $figures {
        set cap [dict get $row cap]
        set wiring [expr {[dict get $row cc_ff] - [mim_ff $targets [dict get $row cc_w_um] $cap]}]
        set cross [expr {$units * ([mim_ff $targets $unit_side $cap] + $wiring) + $array_ff}]
        set same [expr {$units * [dict get $row cgd_ff]}]
        set codes {}
        for {set code 0} {$code < 4} {incr code} {
            lappend codes [expr {($cross + [trim_ff $targets $trim_sides $code $cap]) / $same}]
        }
        dict set result $corner $codes
    }
    return $result
}

# Every corner needs a code within half an LSB of the null. Returns a dict
# of corner -> {best_code residual limit default_residual} and whether all
# corners are covered.
proc ::birta::size::coverage {targets figures unit_side trim_sides {array_ff 0.0}} {
    set default [dict get $targets trim.default]
    set units [dict get $targets units]
    set covered 1
    set table [dict create]
    dict for {corner codes} [ratios $targets $figures $unit_side $trim_sides $array_ff] {
        set row [dict get $figures $corner]
        set same [expr {$units * [dict get $row cgd_ff]}]
        set limit [expr {[mim_ff $targets [lindex $trim_sides 0] [dict get $row cap]] / $same / 2.0}]
        set best 0
        for {set code 1} {$code < 4} {incr code} {
            if {abs([lindex $codes $code] - 1.0) < abs([lindex $codes $best] - 1.0)} {
                set best $code
            }
        }
        set residual [expr {abs([lindex $codes $best] - 1.0)}]
        if {$residual > $limit} {
            set covered 0
        }
        dict set table $corner [list $best $residual $limit [expr {[lindex $codes $default] - 1.0}]]
    }
    list $covered $table
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

proc ::birta::size::compute {targets figures outadm arraycap gatecap} {
    set units   [dict get $targets units]
    set default [dict get $targets trim.default]
    if {$default < 0 || $default > 3 || $default != int($default)} {
        error "birta: target(trim.default) must be a code from 0 to 3, got $default"
    }
    set tt [dict get $figures tt]

    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * [dict get $targets freq]}]

    # trim bits of one and two LSB, and the unit Cc that puts the default
    # code on the null of the extracted array at tt
    set same_tt [expr {$units * [dict get $tt cgd_ff]}]
    set lsb [expr {[dict get $targets trim.lsb] * $same_tt}]
    set trim_sides [list [mim_side $targets $lsb] [mim_side $targets [expr {2.0 * $lsb}]]]
    set wiring [expr {[dict get $tt cc_ff] - [mim_ff $targets [dict get $tt cc_w_um] typ]}]

    # The array's own cross coupling is arraycap's ratio at tt and the default
    # code, the mean of codes 000 and 111, less the units' and the trim's
    # with the unit as it was drawn for those figures.
    set drawn [ratios $targets [dict create tt $tt] [dict get $tt cc_w_um] $trim_sides]
    set measured [dict get $arraycap tt]
    set ratio_tt [expr {([lindex $measured $default] + [lindex $measured [expr {4 + $default}]]) / 2.0}]
    set array_ff [expr {($ratio_tt - [lindex [dict get $drawn tt] $default]) * $same_tt}]

    set unit_cc [expr {[dict get $tt cgd_ff] - $wiring
                       - ([trim_ff $targets $trim_sides $default typ] + $array_ff) / $units}]
    set unit_side [mim_side $targets $unit_cc]

    lassign [coverage $targets $figures $unit_side $trim_sides $array_ff] covered table
    if {!$covered} {
        set lines {}
        dict for {corner row} $table {
            lassign $row best residual limit
            lappend lines [format "%s: best code %d leaves %.1f %% against %.1f %%" \
                $corner $best [expr {100 * $residual}] [expr {100 * $limit}]]
        }
        error "birta: the trim does not reach every corner within half an LSB\n[join $lines \n]"
    }

    # The measured ratios are moved by the change of the unit Cc from the one
    # drawn for them, so a pass that resizes the unit is judged on the array
    # it will draw. Once the sizes stop changing the move is zero.
    set measured {}
    if {$arraycap ne ""} {
        set moved [dict create]
        dict for {corner codes} $arraycap {
            set row [dict get $figures $corner]
            set cap [dict get $row cap]
            set shift [expr {([mim_ff $targets $unit_side $cap] - [mim_ff $targets [dict get $row cc_w_um] $cap])
                             / [dict get $row cgd_ff]}]
            set shifted {}
            foreach ratio $codes {lappend shifted [expr {$ratio + $shift}]}
            dict set moved $corner $shifted
        }
        lassign [measured_coverage $moved] covered measured
        if {!$covered} {
            set lines {}
            dict for {corner row} $measured {
                lassign $row best residual limit
                lappend lines [format "%s: best code %d leaves %.1f %% against %.1f %%" \
                    $corner $best [expr {100 * $residual}] [expr {100 * $limit}]]
            }
            error "birta: on the extracted array the trim does not reach every corner within half a step\n[join $lines \n]"
        }
    }

    # match from the exact Eqs. 6 and 7, with Rin from Eq. 4 on each side
    set drains [expr {$units * [dict get $tt cdrain_ff] + [trim_ff $targets $trim_sides $default typ]}]

    # What the extracted array holds at its drains beyond the units, the trim
    # and the match of Eq. 6 is its own wiring, and counts like the drains.
    set wiring_out 0.0
    if {1} {
        lassign [::birta::eq::tapped_admittance [dict get $targets freq] [dict get $targets rload] \
            [expr {[dict get $outadm c1_pf] * 1e-12}] [expr {[dict get $outadm c2_pf] * 1e-12}]] - match
        set wiring_out [expr {[dict get $outadm cout_ff] - $drains - $match / $w * 1e15}]
    }
    set cout [expr {($drains + $wiring_out) * 1e-15}]
    set susceptance [expr {1.0 / ($w * [dict get $targets ltank]) - $w * $cout}]
    set pside [expr {10.0 ** ([dict get $targets pout_max_dbm] / 10.0) * 1e-3 / 2.0}]
    set rin [::birta::eq::ropt [expr {[dict get $targets vdd] / 2.0}] [dict get $targets vknee] $pside]
    if {$susceptance <= 0} {
        error "birta: the drains ([format %.3g [expr {$cout * 1e12}]] pF a side) already tune the tank below\
            [dict get $targets freq] Hz"
    }
    lassign [::birta::eq::tapped_caps_exact [dict get $targets freq] [dict get $targets rload] $rin $susceptance] c1 c2

    # Cs against the gate net of the extracted array, for the gate swing
    set cs_drawn [dict get $gatecap cs_ff]
    set gate [expr {$cs_drawn * [dict get $gatecap cin_ff] / ($cs_drawn - [dict get $gatecap cin_ff])}]
    set swing [dict get $targets gate_swing]
    if {$swing >= [dict get $targets drv_out]} {
        error "birta: target(gate_swing) must lie below target(drv_out)"
    }
    set cs [expr {$gate * $swing / ([dict get $targets drv_out] - $swing)}]

    dict create unit_side $unit_side trim_sides $trim_sides lsb $lsb wiring $wiring array_ff $array_ff \
        cout $cout wiring_out $wiring_out susceptance $susceptance rin $rin \
        gate $gate cs_ff $cs cs_side [mim_side $targets $cs] \
        c1 [mim_split $targets [expr {$c1 * 1e15}]] c2 [mim_split $targets [expr {$c2 * 1e15}]] \
        c1_f $c1 c2_f $c2 cct [mim_split $targets [expr {[dict get $targets cct] * 1e15}]] \
        coverage $table measured $measured
}

# ---------------------------------------------------------------------------
# sizes.tcl
# ---------------------------------------------------------------------------

proc ::birta::size::format_sizes {targets chosen result figures_path targets_path outadm_path arraycap_path gatecap_path} {
    set lines {}
    set rule "# [string repeat - 75]"
    lappend lines $rule "# sizes.tcl : device sizes of the BIRTA cells" $rule "#" \
        "# Written by bin/birta size from $targets_path, $figures_path," \
        "# $arraycap_path, $outadm_path and $gatecap_path. Edit the" \
        "# targets and run birta size again. Make never reruns BIRTA, so the" \
        "# schematic netlists and the layout scripts read these values as they" \
        "# stand. Widths and lengths are in um, w is the total width of one device" \
        "# and nf its number of fingers."

    lappend lines "" $rule "# birta_unit" $rule ""
    foreach key {unit.l unit.nin.w unit.nin.nf unit.nsw.w unit.nsw.nf unit.pin.w unit.pin.nf unit.psw.w unit.psw.nf} {
        lappend lines [format "set size(%s)%s %s" $key [string repeat " " [expr {16 - [string length $key]}]] \
            [dict get $chosen $key]]
    }
    lappend lines ""
    set side [dict get $result unit_side]
    lappend lines [format "set size(unit.cc.w)%s %.2f" [string repeat " " 7] $side] \
                  [format "set size(unit.cc.l)%s %.2f" [string repeat " " 7] $side]

    lappend lines "" $rule "# birta_array" $rule ""
    set values [list \
        array.cs.w  [format %.2f [dict get $result cs_side]] array.cs.l [format %.2f [dict get $result cs_side]] \
        array.rfb.w [dict get $chosen array.rfb.w] array.rfb.l [dict get $chosen array.rfb.l]]
    foreach name {c1 c2 cct} {
        lassign [dict get $result $name] side count
        lappend values array.$name.w [format %.2f $side] array.$name.l [format %.2f $side] array.$name.m $count
    }
    foreach bit {0 1} side [dict get $result trim_sides] {
        lappend values array.trim$bit.w [format %.2f $side] array.trim$bit.l [format %.2f $side]
    }
    lappend values array.trim.default [dict get $targets trim.default]
    foreach key {array.tgn.w array.tgn.nf array.tgp.w array.tgp.nf array.invn.w array.invn.nf array.invp.w array.invp.nf
                 array.clg.w array.clg.nf array.clt.w array.clt.nf} {
        lappend values $key [dict get $chosen $key]
    }
    foreach {key value} $values {
        lappend lines [format "set size(%s)%s %s" $key [string repeat " " [expr {18 - [string length $key]}]] $value]
    }

    foreach {cell prefix} {birta_drv drv birta_dec dec} {
        lappend lines "" $rule "# $cell" $rule ""
        set keys [lsort [dict keys $chosen $prefix.*]]
        if {$prefix eq "drv"} {
            lappend keys drv.cin.l
        }
        foreach key [lsort $keys] {
            set value [expr {$key eq "drv.cin.l" ? [dict get $chosen drv.cin.w] : [dict get $chosen $key]}]
            lappend lines [format "set size(%s)%s %s" $key [string repeat " " [expr {18 - [string length $key]}]] $value]
        }
    }

    lappend lines "" $rule "# Figures of the sizing" $rule "#"
    lappend lines [format "# Rin a side %.1f ohm (Eq. 4), tank B less the drains %.2f mS, drains %.3f pF a side" \
        [dict get $result rin] [expr {1e3 * [dict get $result susceptance]}] [expr {1e12 * [dict get $result cout]}]]
    lappend lines [format "# of which the array's own wiring %.1f fF (outadm)" [dict get $result wiring_out]]
    lappend lines [format "# gate net %.1f fF a side (gatecap), Cs %.1f fF for %.2f V at the gates from %.2f V" \
        [dict get $result gate] [dict get $result cs_ff] [dict get $targets gate_swing] [dict get $targets drv_out]]
    lappend lines [format "# C1 %.3f pF and C2 %.3f pF a side (Eqs. 6 and 7), trim LSB %.2f fF, unit wiring %.2f fF" \
        [expr {1e12 * [dict get $result c1_f]}] [expr {1e12 * [dict get $result c2_f]}] \
        [dict get $result lsb] [dict get $result wiring]]
    lappend lines [format "# array cross coupling beyond the units and the trim %+.2f fF a side (arraycap at tt)" \
        [dict get $result array_ff]]
    lappend lines "#" "# corner     best code   residual   half LSB   default code"
    dict for {corner row} [dict get $result coverage] {
        lassign $row best residual limit default
        lappend lines [format "# %-10s %9d %9.1f %% %8.1f %% %+12.1f %%" $corner $best \
            [expr {100 * $residual}] [expr {100 * $limit}] [expr {100 * $default}]]
    }
    if {[llength [dict get $result measured]]} {
        lappend lines "#" "# measured on the extracted array (arraycap), worst of codes 000 and 111" \
            "# corner     best code   residual   half step"
        dict for {corner row} [dict get $result measured] {
            lassign $row best residual limit
            lappend lines [format "# %-10s %9d %9.1f %% %8.1f %%" $corner $best \
                [expr {100 * $residual}] [expr {100 * $limit}]]
        }
    }
    return "[join $lines \n]\n"
}
