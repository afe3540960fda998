# ---------------------------------------------------------------------------
# equations.tcl : evaluates BIRTA's equations line by line
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root birta]]
package require birta

while {[gets stdin line] >= 0} {
    set arguments [lassign $line name]
    if {[catch {::birta::eq::$name {*}$arguments} result]} {
        puts "error: [string map {\n { }} $result]"
    } else {
        puts [join [lmap value $result {format %.17g $value}]]
    }
}
