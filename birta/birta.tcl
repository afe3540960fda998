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

source [file join $::birta::home equations.tcl]
source [file join $::birta::home fit.tcl]
source [file join $::birta::home size.tcl]
source [file join $::birta::home measure.tcl]
source [file join $::birta::home trim.tcl]
source [file join $::birta::home command.tcl]

package provide birta 0.1
