# ---------------------------------------------------------------------------
# command.tcl : command line of BIRTA
# ---------------------------------------------------------------------------

namespace eval ::birta::command {
    variable usage {usage: birta COMMAND ARGS

commands:
  fit FILE -rl OHM   fit P0 and R0 of Eq. 11 to the code powers in FILE
                     (CSV 'code,pout_dbm', codes 0 to 7) for a load RL}
}

proc ::birta::command::fit {arguments} {
    set rl ""
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -rl {
                if {$rl ne ""} {
                    error "birta: fit: -rl is given twice"
                }
                if {![llength $arguments]} {
                    error "birta: fit: -rl needs a value in ohm"
                }
                set arguments [lassign $arguments rl]
            }
            -?* {
                error "birta: fit: unknown option '$word'"
            }
            default {
                lappend files $word
            }
        }
    }
    if {[llength $files] != 1} {
        error "birta: fit takes one CSV file, got [llength $files]"
    }
    if {$rl eq ""} {
        error "birta: fit needs -rl, the load resistance in ohm"
    }

    set powers [::birta::fit::read_powers [lindex $files 0]]
    set result [::birta::fit::fit $powers $rl]
    foreach name {p0_dbm r0_ohm fit_err_db} {
        puts [format "%-12s = %.9g" $name [dict get $result $name]]
    }
    puts [format "%-12s = %d" fit_err_code [dict get $result fit_err_code]]
}

proc ::birta::command::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        fit {
            fit $arguments
        }
        "" - help - -h - --help {
            puts $usage
            return [expr {$command eq "" ? 2 : 0}]
        }
        default {
            error "birta: unknown command '$command'\n$usage"
        }
    }
    return 0
}
