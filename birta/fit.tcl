# ---------------------------------------------------------------------------
# fit.tcl : P0 and R0 fit of Eq. 11 to code powers
# ---------------------------------------------------------------------------

namespace eval ::birta::fit {
    variable codes  {0 1 2 3 4 5 6 7}
    variable x_max  1e6
    variable grid   1000
}

# ---------------------------------------------------------------------------
# Code powers
# ---------------------------------------------------------------------------

proc ::birta::fit::read_powers {path} {
    variable codes
    set powers [dict create]
    foreach {number fields} [::birta::read_table $path {code pout_dbm}] {
        lassign $fields code power
        if {[catch {::birta::count code $code} code] || $code > 7} {
            error "birta: $path:$number: the code must be 0 to 7, got '[lindex $fields 0]'"
        }
        if {[catch {::birta::number pout_dbm $power} power]} {
            error "birta: $path:$number: $power"
        }
        if {[dict exists $powers $code]} {
            error "birta: $path:$number: code $code is given twice"
        }
        dict set powers $code $power
    }
    foreach code $codes {
        if {![dict exists $powers $code]} {
            error "birta: $path: code $code has no power"
        }
    }
    lmap code $codes {dict get $powers $code}
}

# ---------------------------------------------------------------------------
# Least-squares fit
# ---------------------------------------------------------------------------

# With u = R0 / (R0 + RL) the curve of Eq. 11 is 20 lg[(k + 1) / (1 + k u)]
# for code k, so u runs over [0, 1) where R0 runs over [0, inf).
proc ::birta::fit::shape {code u} {
    expr {20.0 * log10(($code + 1.0) / (1.0 + $code * $u))}
}

# Returns the offset (the best P0 in dBm for this u) and the squared error.
proc ::birta::fit::residual {powers u} {
    variable codes
    set offsets [lmap code $codes power $powers {expr {$power - [shape $code $u]}}]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}]
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + ($offset - $mean)**2}]
    }
    list $mean $sum
}

# A coarse grid finds the basin, and a golden-section search inside the two
# grid cells around the best point finds the minimum.
proc ::birta::fit::fit {powers rl} {
    variable codes
    variable x_max
    variable grid
    set rl [::birta::positive rl $rl ohm]
    if {[llength $powers] != [llength $codes]} {
        error "birta: the fit needs [llength $codes] code powers, got [llength $powers]"
    }

    set u_max [expr {$x_max / (1.0 + $x_max)}]
    set best 0
    set best_sum Inf
    for {set i 0} {$i <= $grid} {incr i} {
        set sum [lindex [residual $powers [expr {$u_max * $i / $grid}]] 1]
        if {$sum < $best_sum} {
            set best $i
            set best_sum $sum
        }
    }

    set low  [expr {$u_max * max($best - 1, 0) / $grid}]
    set high [expr {$u_max * min($best + 1, $grid) / $grid}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [lindex [residual $powers $a] 1]
    set fb [lindex [residual $powers $b] 1]
    while {$high - $low > 1e-14} {
        if {$fa <= $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [lindex [residual $powers $a] 1]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [lindex [residual $powers $b] 1]
        }
    }
    set u [expr {($low + $high) / 2.0}]
    foreach edge [list [expr {$u_max * max($best - 1, 0) / $grid}] \
                      [expr {$u_max * min($best + 1, $grid) / $grid}]] {
        if {[lindex [residual $powers $edge] 1] < [lindex [residual $powers $u] 1]} {
            set u $edge
        }
    }

    lassign [residual $powers $u] p0 sum
    set errors [lmap code $codes power $powers {expr {$power - $p0 - [shape $code $u]}}]
    set worst 0
    foreach code $codes error $errors {
        if {abs($error) > abs([lindex $errors $worst])} {
            set worst $code
        }
    }
    dict create p0_dbm $p0 r0_ohm [expr {$rl * $u / (1.0 - $u)}] \
        fit_err_db [expr {abs([lindex $errors $worst])}] fit_err_code $worst errors $errors
}
