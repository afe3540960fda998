# ---------------------------------------------------------------------------
# trim.tcl : per-corner trim code from the spstage bench
# ---------------------------------------------------------------------------

namespace eval ::birta::trim {
    variable band {2.4e9 2.4425e9 2.485e9}
}

# Figures of the spstage lines as signoff sim prints them, "spstage CORNER
# freq=F: name=value, ...". Returns the S12 of the worst code at each trim,
# one list a band point, and fails unless every band point is there once.
proc ::birta::trim::parse {corner output} {
    variable band
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp "^spstage $corner freq=(\[^:\\s\]+): (.*)\$" $line -> freq figures]} {
            continue
        }
        if {[catch {::birta::number freq $freq} freq]} {
            error "birta: spstage at $corner: $freq"
        }
        if {[dict exists $found $freq]} {
            error "birta: spstage at $corner printed $freq Hz twice"
        }
        set values [::birta::figure_pairs $figures "spstage at $corner"]
        set trims {}
        for {set trim 0} {$trim < 4} {incr trim} {
            if {![dict exists $values s12_trim${trim}_db]} {
                error "birta: spstage at $corner, $freq Hz printed no s12_trim${trim}_db"
            }
            lappend trims [dict get $values s12_trim${trim}_db]
        }
        dict set found $freq $trims
    }
    set result {}
    foreach freq $band {
        set key [expr {double($freq)}]
        if {![dict exists $found $key]} {
            error "birta: spstage printed no figures at $corner, $freq Hz"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

# The code with the lowest S12 over the band, each band point taking its
# worst code. Ties go to the lower code.
proc ::birta::trim::choose {by_point} {
    set worst {}
    for {set trim 0} {$trim < 4} {incr trim} {
        set value -Inf
        foreach point $by_point {
            set value [expr {max($value, [lindex $point $trim])}]
        }
        lappend worst $value
    }
    set best 0
    for {set trim 1} {$trim < 4} {incr trim} {
        if {[lindex $worst $trim] < [lindex $worst $best]} {
            set best $trim
        }
    }
    list $best $worst
}

proc ::birta::trim::write_table {path rows} {
    set channel [open $path w]
    puts $channel "# written by bin/birta trim: the trim of the lowest worst-code S12 over the band, spstage on the extracted birta_array"
    puts $channel "corner,trim"
    foreach {corner trim} $rows {
        puts $channel "$corner,$trim"
    }
    close $channel
}

# The post script of spstage needs a row for the run's corner before it
# prints anything, so every corner missing from the table gets the default
# code while the runs last, and the old table is put back on failure.
proc ::birta::trim::run {config limits table default} {
    variable band
    set corners [dict keys [::birta::measure::corners $limits]]
    set old ""
    if {[file exists $table]} {
        set channel [open $table r]
        set old [read $channel]
        close $channel
    }
    file mkdir [file dirname $table]
    write_table $table [concat {*}[lmap corner $corners {list $corner $default}]]

    set rows {}
    set report {}
    if {[catch {
        if {[catch {exec signoff sim $config spstage --samples 0 2>@1} output]} {
            error "birta: signoff sim spstage failed:\n$output"
        }
        foreach corner $corners {
            lassign [choose [parse $corner $output]] best worst
            lappend rows $corner $best
            lappend report [format "birta: trim %-8s code %d, worst S12 by code %s dB" $corner $best \
                [join [lmap value $worst {format %.1f $value}] " "]]
        }
    } message]} {
        set channel [open $table w]
        puts -nonewline $channel $old
        close $channel
        if {$old eq ""} {
            file delete $table
        }
        error $message
    }
    write_table $table $rows
    return $report
}
