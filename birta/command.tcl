# ---------------------------------------------------------------------------
# command.tcl : command line of BIRTA
# ---------------------------------------------------------------------------

namespace eval ::birta::command {
    variable usage {usage: birta COMMAND ARGS

commands:
  fit FILE -rl OHM   fit P0 and R0 of Eq. 11 to the code powers in FILE
                     (CSV 'code,pout_dbm', codes 0 to 7) for a load RL
  measure            run the unit bench on the extracted birta_unit and the
                     balance and drain benches on the extracted birta_array,
                     and write design/figures.csv, arraycap.csv, outadm.csv
                     and gatecap.csv
  size               write design/sizes.tcl from design/targets.tcl and
                     design/figures.csv
  trim               run the spstage bench on the extracted birta_array at every
                     corner and band point and write cal/trim.csv}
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

# Options as -name value pairs, each at most once.
proc ::birta::command::options {command arguments defaults} {
    set values $defaults
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-" || ![dict exists $defaults $name]} {
            error "birta: $command: unknown argument '$word'"
        }
        if {$name in $given} {
            error "birta: $command: -$name is given twice"
        }
        if {![llength $arguments]} {
            error "birta: $command: -$name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
        lappend given $name
    }
    return $values
}

proc ::birta::command::measure {arguments} {
    set values [options measure $arguments {
        config signoff/birta_tx.toml limits signoff/birta_tx.limits.toml targets design/targets.tcl
        sizes design/sizes.tcl out design/figures.csv outadm design/outadm.csv arraycap design/arraycap.csv
        gatecap design/gatecap.csv}]
    set corners [::birta::measure::corners [dict get $values limits]]
    set side [::birta::measure::unit_cc_side [dict get $values sizes]]
    set rows {}
    set ratios {}
    foreach {corner cap} $corners {
        set figures [::birta::measure::unitcap [dict get $values config] $corner]
        lappend rows [join [list $corner $cap $side {*}[lmap name {cgd_ff cc_ff cdrain_ff} {dict get $figures $name}]] ,]
        puts "birta: measure $corner: [join [lrange [split [lindex $rows end] ,] 3 end] {, }] fF"
        set figures [::birta::measure::arraycap [dict get $values config] $corner]
        lappend ratios [join [list $corner {*}[dict values $figures]] ,]
        puts "birta: measure arraycap $corner: [join [dict values $figures] {, }]"
    }
    lassign [::birta::size::read_targets [dict get $values targets]] targets
    lassign [::birta::measure::match [dict get $values sizes] $targets] c1 c2
    set drains [::birta::measure::outadm [dict get $values config]]
    puts [format "birta: measure outadm tt: C1 %.4f pF, C2 %.4f pF, Gout %s mS, Cout %s fF" \
        $c1 $c2 [dict get $drains gout_ms] [dict get $drains cout_ff]]

    set channel [open [dict get $values out] w]
    puts $channel "# written by bin/birta measure: signoff sim unitcap on the extracted birta_unit"
    puts $channel [join $::birta::size::figure_columns ,]
    puts $channel [join $rows \n]
    close $channel
    set cs [::birta::measure::cs [dict get $values sizes] $targets]
    set gate [::birta::measure::bench [dict get $values config] gatecap tt {cin_ff}]
    puts [format "birta: measure gatecap tt: Cs %.1f fF, in series with the gate net %s fF" $cs [dict get $gate cin_ff]]

    set channel [open [dict get $values gatecap] w]
    puts $channel "# written by bin/birta measure: signoff sim gatecap on the extracted birta_array at tt"
    puts $channel "cs_ff,cin_ff"
    puts $channel [format "%.2f,%s" $cs [dict get $gate cin_ff]]
    close $channel
    set channel [open [dict get $values arraycap] w]
    puts $channel "# written by bin/birta measure: signoff sim arraycap on the extracted birta_array"
    puts $channel [join $::birta::size::arraycap_columns ,]
    puts $channel [join $ratios \n]
    close $channel
    set channel [open [dict get $values outadm] w]
    puts $channel "# written by bin/birta measure: signoff sim outadm on the extracted birta_array at tt"
    puts $channel "c1_pf,c2_pf,gout_ms,cout_ff"
    puts $channel [format "%.4f,%.4f,%s,%s" $c1 $c2 [dict get $drains gout_ms] [dict get $drains cout_ff]]
    close $channel
}

proc ::birta::command::size {arguments} {
    set values [options size $arguments {
        targets design/targets.tcl figures design/figures.csv outadm design/outadm.csv
        arraycap design/arraycap.csv gatecap design/gatecap.csv out design/sizes.tcl}]
    lassign [::birta::size::read_targets [dict get $values targets]] targets chosen
    set figures [::birta::size::read_figures [dict get $values figures]]
    set outadm [::birta::size::read_outadm [dict get $values outadm]]
    set arraycap [::birta::size::read_arraycap [dict get $values arraycap] [dict keys $figures]]
    set gatecap [::birta::size::read_gatecap [dict get $values gatecap]]
    set result [::birta::size::compute $targets $figures $outadm $arraycap $gatecap]
    set text [::birta::size::format_sizes $targets $chosen $result \
        [dict get $values figures] [dict get $values targets] [dict get $values outadm] \
        [dict get $values arraycap] [dict get $values gatecap]]
    set channel [open [dict get $values out] w]
    puts -nonewline $channel $text
    close $channel
    puts [format "birta: size: unit Cc %.2f um, trim %s um, C1 %s, C2 %s" [dict get $result unit_side] \
        [dict get $result trim_sides] [dict get $result c1] [dict get $result c2]]
}

proc ::birta::command::trim {arguments} {
    set values [options trim $arguments {
        config signoff/birta_tx.toml limits signoff/birta_tx.limits.toml
        targets design/targets.tcl out cal/trim.csv}]
    lassign [::birta::size::read_targets [dict get $values targets]] targets
    set report [::birta::trim::run [dict get $values config] [dict get $values limits] \
        [dict get $values out] [dict get $targets trim.default]]
    puts [join $report \n]
}

proc ::birta::command::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        fit - measure - size - trim {
            $command $arguments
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
