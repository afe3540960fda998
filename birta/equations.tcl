# ---------------------------------------------------------------------------
# equations.tcl : equations of the reference PA paper
# ---------------------------------------------------------------------------
#
# Equation numbers are those of "A digitally controlled power amplifier with
# neutralization capacitors for Zigbee applications". Every argument is in SI
# units (V, W, ohm, F, Hz, S, rad) and every result too, except the powers of
# Eq. 11, which are in dBm.

namespace eval ::birta::eq {
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Load line, Eq. 4
# ---------------------------------------------------------------------------

proc ::birta::eq::ropt {vdc vknee pout} {
    set vdc   [::birta::positive vdc $vdc V]
    set vknee [::birta::nonnegative vknee $vknee V]
    set pout  [::birta::positive pout $pout W]
    if {$vknee >= $vdc} {
        error "birta: vknee ($vknee V) must be below vdc ($vdc V)"
    }
    return [expr {($vdc - $vknee)**2 / (2.0 * $pout)}]
}

# ---------------------------------------------------------------------------
# Tapped-capacitor match, Eqs. 6 to 9
# ---------------------------------------------------------------------------

proc ::birta::eq::tapped_args {freq rload c1 c2} {
    list [::birta::positive freq $freq Hz] [::birta::positive rload $rload ohm] \
        [::birta::positive c1 $c1 F] [::birta::positive c2 $c2 F]
}

# Real and imaginary parts of Eq. 6, the first being Eq. 7.
proc ::birta::eq::tapped_admittance {freq rload c1 c2} {
    variable pi
    lassign [tapped_args $freq $rload $c1 $c2] freq rload c1 c2
    set w [expr {2.0 * $pi * $freq}]
    set a [expr {$w * $rload * ($c1 + $c2)}]
    set g [expr {$w**2 * $rload * $c1**2 / ($a**2 + 1.0)}]
    set b [expr {($w * $c1 + $w**3 * $rload**2 * $c1 * $c2 * ($c1 + $c2)) / ($a**2 + 1.0)}]
    list $g $b
}

# Eqs. 8 and 9, for omega^2 Rload^2 (C1 + C2)^2 >> 1.
proc ::birta::eq::tapped_admittance_approx {freq rload c1 c2} {
    variable pi
    lassign [tapped_args $freq $rload $c1 $c2] freq rload c1 c2
    set w [expr {2.0 * $pi * $freq}]
    set g [expr {(1.0 / $rload) * ($c1 / ($c1 + $c2))**2}]
    set b [expr {$w * $c1 * $c2 / ($c1 + $c2)}]
    list $g $b
}

# C1 and C2 from Eqs. 8 and 9: ratio is Rin over Rload, and susceptance is
# the B that the pair must present, the negative of the tank's at the centre
# frequency.
proc ::birta::eq::tapped_caps {freq ratio susceptance} {
    variable pi
    set freq        [::birta::positive freq $freq Hz]
    set ratio       [::birta::positive ratio $ratio]
    set susceptance [::birta::positive susceptance $susceptance S]
    if {$ratio <= 1.0} {
        error "birta: ratio must be above 1 (Rin over Rload), got $ratio"
    }
    set w [expr {2.0 * $pi * $freq}]
    set k [expr {1.0 / sqrt($ratio)}]
    set c1 [expr {$susceptance / ($w * (1.0 - $k))}]
    set c2 [expr {$c1 * (sqrt($ratio) - 1.0)}]
    list $c1 $c2
}

# C1 and C2 from the exact Eqs. 6 and 7. Eq. 6 is Zin = 1/(jwC1) + (Rload
# parallel C2), so the real part of the target impedance fixes C2 and the
# imaginary part then fixes C1. The approximate pair above is off by tens of
# percent where omega Rload (C1 + C2) is only about 4, as it is here.
proc ::birta::eq::tapped_caps_exact {freq rload rin susceptance} {
    variable pi
    set freq        [::birta::positive freq $freq Hz]
    set rload       [::birta::positive rload $rload ohm]
    set rin         [::birta::positive rin $rin ohm]
    set susceptance [::birta::positive susceptance $susceptance S]
    set w [expr {2.0 * $pi * $freq}]
    set g [expr {1.0 / $rin}]
    set magnitude [expr {$g**2 + $susceptance**2}]
    set zreal [expr {$g / $magnitude}]
    set zimag [expr {-$susceptance / $magnitude}]
    if {$zreal >= $rload} {
        error "birta: Rin ($rin ohm) with B ($susceptance S) needs a series resistance of $zreal ohm,\
            which the match cannot make from Rload ($rload ohm)"
    }
    set c2 [expr {sqrt($rload / $zreal - 1.0) / ($w * $rload)}]
    set parallel_imag [expr {-$w * $c2 * $rload**2 / (1.0 + ($w * $rload * $c2)**2)}]
    if {$zimag - $parallel_imag >= 0.0} {
        error "birta: B ($susceptance S) is too small for a series C1 at Rin $rin ohm"
    }
    set c1 [expr {-1.0 / ($w * ($zimag - $parallel_imag))}]
    list $c1 $c2
}

# ---------------------------------------------------------------------------
# Neutralization, section 2 and Eq. 2
# ---------------------------------------------------------------------------

proc ::birta::eq::cc_neutral {cgd} {
    ::birta::positive cgd $cgd F
}

# The capacitive zero term of Eq. 2 scales with Cgd - Cc, so the reverse
# transfer left over, against the pair without Cc, is |1 - Cc/Cgd|. Exact
# neutralization gives -Inf.
proc ::birta::eq::reverse_residual_db {cc_over_cgd} {
    set ratio [::birta::nonnegative cc_over_cgd $cc_over_cgd]
    expr {20.0 * log10(abs(1.0 - $ratio))}
}

# ---------------------------------------------------------------------------
# Class-AB efficiency bound, Eq. 5
# ---------------------------------------------------------------------------

# The paper's text gives the ends as 50 % at pi and 78.5 % at 2 pi, but its
# formula gives pi/4 at pi (class B) and 1/2 at 2 pi (class A). The formula
# is kept.
proc ::birta::eq::class_ab_efficiency {alpha} {
    variable pi
    set alpha [::birta::number alpha $alpha]
    if {$alpha <= 0.0 || $alpha > 2.0 * $pi} {
        error "birta: conduction angle alpha must lie in (0, 2 pi] rad, got $alpha"
    }
    expr {($alpha - sin($alpha)) / (2.0 * (2.0 * sin($alpha / 2.0) - $alpha * cos($alpha / 2.0)))}
}

# ---------------------------------------------------------------------------
# Code to power, Eq. 11
# ---------------------------------------------------------------------------

# P0 is given in W and the result is in dBm. Only R0 over RL shapes the
# curve, so a fit finds that ratio and R0 follows from the RL given.
proc ::birta::eq::pout_dbm {acw p0 r0 rl} {
    set acw [::birta::count acw $acw]
    set p0  [::birta::positive p0 $p0 W]
    set r0  [::birta::nonnegative r0 $r0 ohm]
    set rl  [::birta::positive rl $rl ohm]
    set n [expr {$acw + 1.0}]
    expr {10.0 * log10($p0 / 1e-3) + 20.0 * log10($n * ($r0 + $rl) / ($n * $r0 + $rl))}
}
