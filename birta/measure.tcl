# ---------------------------------------------------------------------------
# measure.tcl : figures of the extracted cells from signoff
# ---------------------------------------------------------------------------

namespace eval ::birta::measure {}

# Corner names and cap corners of the locked limits, in file order.
proc ::birta::measure::corners {path} {
    if {[catch {open $path r} channel]} {
        error "birta: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match {corner]]*} $block]} {
            continue
        }
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            error "birta: $path: a corner has no name"
        }
        set cap typ
        regexp -line {^\s*cap\s*=\s*"([^"]+)"} $block -> cap
        lappend result $name $cap
    }
    if {![llength $result]} {
        error "birta: $path holds no corner"
    }
    return $result
}

proc ::birta::measure::unit_cc_side {path} {
    if {[catch {open $path r} channel]} {
        error "birta: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^set size\(unit\.cc\.w\)\s+(\S+)\s*$} $text -> side]} {
        error "birta: $path sets no size(unit.cc.w)"
    }
    ::birta::positive unit.cc.w $side um
}

# signoff prints one line "BENCH CORNER: name=value, ..." for the run.
proc ::birta::measure::bench {config bench corner names} {
    if {[catch {exec signoff sim $config $bench --corner $corner 2>@1} output]} {
        error "birta: signoff sim $bench at $corner failed:\n$output"
    }
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> line]} {
        error "birta: signoff sim $bench at $corner printed no figures:\n$output"
    }
    set figures [::birta::figure_pairs $line "$bench at $corner"]
    dict for {name value} $figures {
        ::birta::positive $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "birta: $bench at $corner printed no $name"
        }
    }
    return $figures
}

proc ::birta::measure::unitcap {config corner} {
    bench $config unitcap $corner {cgd_ff cc_ff cdrain_ff}
}

proc ::birta::measure::arraycap {config corner} {
    set names {}
    foreach acw {0 7} {
        foreach trim {0 1 2 3} {
            lappend names ratio_acw${acw}_trim$trim
        }
    }
    bench $config arraycap $corner $names
}

proc ::birta::measure::outadm {config} {
    bench $config outadm tt {gout_ms cout_ff}
}

# Cs as drawn, in fF, from sizes.tcl.
proc ::birta::measure::cs {path targets} {
    if {[catch {open $path r} channel]} {
        error "birta: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^set size\(array\.cs\.w\)\s+(\S+)\s*$} $text -> side]} {
        error "birta: $path sets no size(array.cs.w)"
    }
    ::birta::size::mim_ff $targets [::birta::positive array.cs.w $side um] typ
}

# C1 and C2 a side as drawn, in pF, from sizes.tcl.
proc ::birta::measure::match {path targets} {
    if {[catch {open $path r} channel]} {
        error "birta: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach name {c1 c2} {
        foreach key {w m} {
            if {![regexp -line "^set size\\(array\\.$name\\.$key\\)\\s+(\\S+)\\s*\$" $text -> value($key)]} {
                error "birta: $path sets no size(array.$name.$key)"
            }
        }
        lappend result [expr {$value(m) * [::birta::size::mim_ff $targets $value(w) typ] / 1000.0}]
    }
    return $result
}
