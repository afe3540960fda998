# ---------------------------------------------------------------------------
# test_equations.py : BIRTA's equations against numpy
# ---------------------------------------------------------------------------

import itertools
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
DRIVER = Path(__file__).resolve().parent / "equations.tcl"
REL    = 1e-9


def birta(name, rows):
    """Evaluates ::birta::eq::NAME on each row of arguments in one tclsh."""
    lines = "".join(name + " " + " ".join("{%s}" % value for value in row) + "\n" for row in rows)
    result = subprocess.run(["tclsh", str(DRIVER)], input=lines, capture_output=True, text=True,
                            cwd=ROOT, timeout=120)
    assert result.returncode == 0, result.stderr
    answers = result.stdout.splitlines()
    assert len(answers) == len(rows)
    return answers


def values(name, rows):
    answers = birta(name, rows)
    for answer in answers:
        assert not answer.startswith("error:"), answer
    return np.array([[float(word) for word in answer.split()] for answer in answers])


def text(number):
    return repr(float(number))


def grid(*axes):
    return [tuple(text(value) for value in row) for row in itertools.product(*axes)]


FREQS = [2.4e9, 2.4425e9, 2.485e9, 1e8]

# ---------------------------------------------------------------------------
# Eq. 4
# ---------------------------------------------------------------------------

def test_ropt_on_a_grid():
    rows = grid([0.9, 1.2, 1.8, 3.3], [0.0, 0.1, 0.15, 0.3], [1e-4, 1e-3, 2.2e-3, 1e-2])
    vdc, vknee, pout = np.array(rows, dtype=float).T
    assert values("ropt", rows)[:, 0] == pytest.approx((vdc - vknee) ** 2 / (2 * pout), rel=REL)


def test_ropt_by_hand():
    # (1.2 - 0.12)^2 / (2 * 2 mW) = 291.6 ohm
    assert values("ropt", [("1.2", "0.12", "2e-3")])[0, 0] == pytest.approx(291.6, rel=REL)

# ---------------------------------------------------------------------------
# Eqs. 6 to 9
# ---------------------------------------------------------------------------

TAPPED = grid(FREQS, [25.0, 50.0, 100.0], [0.5e-12, 2e-12, 4.2e-12, 10e-12], [0.1e-12, 0.9e-12, 3e-12])


def admittance_eq6(freq, rload, c1, c2):
    w = 2 * np.pi * freq
    return (1j * w * c1 - w ** 2 * rload * c1 * c2) / (1j * w * rload * (c1 + c2) + 1)


def test_tapped_admittance_exact_is_eq6():
    freq, rload, c1, c2 = np.array(TAPPED, dtype=float).T
    y = admittance_eq6(freq, rload, c1, c2)
    result = values("tapped_admittance", TAPPED)
    assert result[:, 0] == pytest.approx(y.real, rel=REL)
    assert result[:, 1] == pytest.approx(y.imag, rel=REL)


def test_tapped_admittance_real_part_is_eq7():
    freq, rload, c1, c2 = np.array(TAPPED, dtype=float).T
    w = 2 * np.pi * freq
    g = w ** 2 * rload * c1 ** 2 / (w ** 2 * rload ** 2 * (c1 + c2) ** 2 + 1)
    assert values("tapped_admittance", TAPPED)[:, 0] == pytest.approx(g, rel=REL)


def test_tapped_admittance_approx_is_eqs8_and_9():
    freq, rload, c1, c2 = np.array(TAPPED, dtype=float).T
    w = 2 * np.pi * freq
    result = values("tapped_admittance_approx", TAPPED)
    assert result[:, 0] == pytest.approx(w ** 2 * rload * c1 ** 2 / (w ** 2 * rload ** 2 * (c1 + c2) ** 2),
                                         rel=REL)
    assert result[:, 0] == pytest.approx((1 / rload) * (c1 / (c1 + c2)) ** 2, rel=REL)
    assert result[:, 1] == pytest.approx(w * c1 * c2 / (c1 + c2), rel=REL)


def test_approx_meets_exact_at_large_capacitance():
    rows = [(text(2.4425e9), "50", text(c), text(c / 4)) for c in (1e-10, 1e-9, 1e-8)]
    exact = values("tapped_admittance", rows)
    approx = values("tapped_admittance_approx", rows)
    error = np.abs(approx / exact - 1)
    assert error[:, 0][-1] < 1e-6 and error[:, 1][-1] < 1e-6
    assert np.all(np.diff(error[:, 0]) < 0)


def test_tapped_caps_by_hand():
    # ratio 4 gives C1 = C2; B = w C1 / 2
    w = 2 * np.pi * 2.4425e9
    c1, c2 = values("tapped_caps", [(text(2.4425e9), "4", "0.01")])[0]
    assert c1 == pytest.approx(2 * 0.01 / w, rel=REL)
    assert c2 == pytest.approx(c1, rel=REL)


def test_tapped_caps_invert_eqs8_and_9():
    rows = grid(FREQS, [1.1, 1.47, 4.0, 25.0], [1e-3, 0.0217, 0.1])
    freq, ratio, susceptance = np.array(rows, dtype=float).T
    caps = values("tapped_caps", rows)
    w = 2 * np.pi * freq
    k = 1 / np.sqrt(ratio)
    c1 = susceptance / (w * (1 - k))
    assert caps[:, 0] == pytest.approx(c1, rel=REL)
    assert caps[:, 1] == pytest.approx(c1 * (np.sqrt(ratio) - 1), rel=REL)

    # and back through Eqs. 8 and 9, for a load of 50 ohm
    back = values("tapped_admittance_approx", [(text(f), "50", text(a), text(b))
                                               for f, a, b in zip(freq, caps[:, 0], caps[:, 1])])
    assert back[:, 0] == pytest.approx(1 / (ratio * 50), rel=REL)
    assert back[:, 1] == pytest.approx(susceptance, rel=REL)

def test_tapped_caps_exact_invert_eq6():
    # targets that a real match can reach: Re(1/Y) below Rload and a series C1 left over
    rows = grid([2.4e9, 2.4425e9, 2.485e9], [50.0], [58.0, 73.0, 120.0], [0.0143, 0.02, 0.03]) + \
           grid([2.4425e9], [100.0], [150.0, 200.0], [0.01, 0.02])
    caps = values("tapped_caps_exact", rows)
    freq, rload, rin, susceptance = np.array(rows, dtype=float).T
    y = admittance_eq6(freq, rload, caps[:, 0], caps[:, 1])
    assert 1 / y.real == pytest.approx(rin, rel=REL)
    assert y.imag == pytest.approx(susceptance, rel=REL)


def test_tapped_caps_exact_by_hand():
    # Zin = 25 - 75j from a 50 ohm load: Rload parallel C2 gives 25 - 25j when w Rload C2 = 1, and C1
    # adds -50j, so C1 = C2 = 1 / (50 w). The target admittance is 1/(25 - 75j) = 0.004 + 0.012j.
    w = 2 * np.pi * 2.4425e9
    c1, c2 = values("tapped_caps_exact", [(text(2.4425e9), "50", "250", "0.012")])[0]
    assert c2 == pytest.approx(1 / (w * 50), rel=REL)
    assert c1 == pytest.approx(1 / (w * 50), rel=REL)


# ---------------------------------------------------------------------------
# Section 2, Eq. 2
# ---------------------------------------------------------------------------

def test_cc_neutral_is_cgd():
    assert values("cc_neutral", [("14.35e-15",)])[0, 0] == pytest.approx(14.35e-15, rel=REL)


def test_reverse_residual_on_a_grid():
    ratios = [0.0, 0.5, 0.86, 0.95, 0.998, 1.002, 1.14, 2.0]
    result = values("reverse_residual_db", [(text(r),) for r in ratios])[:, 0]
    assert result == pytest.approx(20 * np.log10(np.abs(1 - np.array(ratios))), rel=REL, abs=1e-12)


def test_reverse_residual_by_hand():
    # a Cc 5 % off loses 28 dB of isolation against one 0.2 % off
    result = values("reverse_residual_db", [("0.95",), ("0.998",)])[:, 0]
    assert result[0] - result[1] == pytest.approx(20 * math.log10(25), rel=REL)
    assert values("reverse_residual_db", [("1",)])[0, 0] == -math.inf

# ---------------------------------------------------------------------------
# Eq. 5
# ---------------------------------------------------------------------------

def test_class_ab_efficiency_on_a_grid():
    alpha = np.linspace(0.05, 2 * np.pi, 200)
    result = values("class_ab_efficiency", [(text(a),) for a in alpha])[:, 0]
    expected = (alpha - np.sin(alpha)) / (2 * (2 * np.sin(alpha / 2) - alpha * np.cos(alpha / 2)))
    assert result == pytest.approx(expected, rel=REL)


def test_class_ab_efficiency_end_points():
    result = values("class_ab_efficiency", [(text(math.pi),), (text(2 * math.pi),)])[:, 0]
    assert result[0] == pytest.approx(math.pi / 4, rel=REL)
    assert result[1] == pytest.approx(0.5, rel=REL)

# ---------------------------------------------------------------------------
# Eq. 11
# ---------------------------------------------------------------------------

def test_pout_on_a_grid():
    rows = [(str(acw),) + row for acw in range(8) for row in grid([1e-5, 7e-5, 1e-3], [0.0, 10.0, 100.0, 1e3],
                                                                   [50.0, 100.0, 630.0])]
    acw, p0, r0, rl = np.array(rows, dtype=float).T
    n = acw + 1
    expected = 10 * np.log10(p0 / 1e-3) + 20 * np.log10(n * (r0 + rl) / (n * r0 + rl))
    assert values("pout_dbm", rows)[:, 0] == pytest.approx(expected, rel=REL, abs=1e-12)


def test_pout_by_hand():
    # R0 = 0 steps as 20 lg(ACW + 1) from 1 mW, and R0 = RL halves the 7-to-8 gain in dB terms
    assert values("pout_dbm", [("7", "1e-3", "0", "100")])[0, 0] == pytest.approx(20 * math.log10(8), rel=REL)
    assert values("pout_dbm", [("0", "1e-3", "100", "100")])[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert values("pout_dbm", [("1", "1e-3", "100", "100")])[0, 0] == pytest.approx(20 * math.log10(4 / 3),
                                                                                    rel=REL)

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

BAD = [
    ("ropt",                ("1.2", "0.1", "-1e-3"),            "pout must be positive"),
    ("ropt",                ("1.2", "1.3", "1e-3"),             "must be below vdc"),
    ("ropt",                ("abc", "0.1", "1e-3"),             "vdc must be a number"),
    ("ropt",                ("", "0.1", "1e-3"),                "vdc must be a number"),
    ("ropt",                ("NaN", "0.1", "1e-3"),             "vdc must be a number"),
    ("ropt",                ("1.2.3", "0.1", "1e-3"),           "vdc must be a number"),
    ("ropt",                ("1e400", "0.1", "1e-3"),           "out of the range"),
    ("tapped_admittance",   ("2.4e9", "-50", "1e-12", "1e-12"), "rload must be positive"),
    ("tapped_admittance",   ("2.4e9", "50", "1e-12"),           "wrong # args"),
    ("tapped_caps",         ("2.4e9", "1", "0.01"),             "ratio must be above 1"),
    ("tapped_caps_exact",   ("2.4e9", "50", "60", "0.001"),     "cannot make from Rload"),
    ("tapped_caps_exact",   ("2.4e9", "50", "40", "0.001"),     "too small for a series C1"),
    ("tapped_caps_exact",   ("2.4e9", "50", "-58", "0.01"),     "rin must be positive"),
    ("class_ab_efficiency", ("0",),                             "(0, 2 pi]"),
    ("class_ab_efficiency", ("-0.1",),                          "(0, 2 pi]"),
    ("class_ab_efficiency", (text(2 * math.pi + 1e-9),),        "(0, 2 pi]"),
    ("class_ab_efficiency", ("Inf",),                           "alpha must be a number"),
    ("reverse_residual_db", ("-0.1",),                          "must not be negative"),
    ("pout_dbm",            ("1.5", "1e-3", "10", "100"),       "acw must be a whole number"),
    ("pout_dbm",            ("-1", "1e-3", "10", "100"),        "acw must be a whole number"),
    ("pout_dbm",            ("1", "1e-3", "-10", "100"),        "r0 must not be negative"),
    ("pout_dbm",            ("1", "1e-3", "10", "-100"),        "rl must be positive"),
]


@pytest.mark.parametrize("name, row, message", BAD, ids=[f"{b[0]}-{'-'.join(b[1])}" for b in BAD])
def test_bad_input_is_refused(name, row, message):
    answer = birta(name, [row])[0]
    assert answer.startswith("error:")
    assert message in answer


def test_largest_angle_is_accepted():
    assert values("class_ab_efficiency", [(text(2 * math.pi),)])[0, 0] == pytest.approx(0.5, rel=REL)
