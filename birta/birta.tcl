# ---------------------------------------------------------------------------
# birta.tcl : BIRTA package and its argument checks
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::birta {
    variable home [file dirname [file normalize [info script]]]
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

# Tcl's own "string is double" takes hex, NaN and Inf, none of which is a
# size, so numbers are matched as decimal literals and then checked finite.
proc ::birta::number {name value} {
    set text [string trim $value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "birta: $name must be a number, got '$value'"
    }
    set x [expr {double($text)}]
    if {$x == Inf || $x == -Inf} {
        error "birta: $name is out of the range of a double, got '$value'"
    }
    return $x
}

proc ::birta::positive {name value {unit ""}} {
    set x [number $name $value]
    if {$x <= 0} {
        error "birta: $name must be positive[expr {$unit eq "" ? "" : " ($unit)"}], got $value"
    }
    return $x
}

proc ::birta::nonnegative {name value {unit ""}} {
    set x [number $name $value]
    if {$x < 0} {
        error "birta: $name must not be negative[expr {$unit eq "" ? "" : " ($unit)"}], got $value"
    }
    return $x
}

proc ::birta::count {name value} {
    set text [string trim $value]
    if {![regexp {^[0-9]+$} $text]} {
        error "birta: $name must be a whole number from 0 up, got '$value'"
    }
    return [scan $text %d]
}

# ---------------------------------------------------------------------------
# Tables and figures
# ---------------------------------------------------------------------------

# Rows of a CSV file under a fixed header, as {line fields} pairs. Blank
# lines and lines that begin with # are skipped.
proc ::birta::read_table {path columns} {
    if {[catch {open $path r} channel]} {
        error "birta: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {!$header} {
            if {[join $fields ,] ne [join $columns ,]} {
                error "birta: $path:$number: the header must be '[join $columns ,]', got '$line'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "birta: $path:$number: expected [llength $columns] fields, got '$line'"
        }
        lappend rows $number $fields
    }
    if {!$header} {
        error "birta: $path: no '[join $columns ,]' header"
    }
    return $rows
}

# Figures as signoff sim prints them, "name=value, ...".
proc ::birta::figure_pairs {text where} {
    set values [dict create]
    foreach pair [split $text ,] {
        if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            error "birta: $where: unparsed figure '$pair'"
        }
        dict set values $name [number $name $value]
    }
    return $values
}

source [file join $::birta::home equations.tcl]
source [file join $::birta::home fit.tcl]
source [file join $::birta::home size.tcl]
source [file join $::birta::home measure.tcl]
source [file join $::birta::home trim.tcl]
source [file join $::birta::home command.tcl]

package provide birta 0.1
