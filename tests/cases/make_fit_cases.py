# ---------------------------------------------------------------------------
# make_fit_cases.py : code tables for the checks of birta fit
# ---------------------------------------------------------------------------

import itertools
import math
import sys
from pathlib import Path

import numpy as np

HERE   = Path(__file__).resolve().parent
CODES  = np.arange(8)
RL     = 100.0
X_TRUE = 0.3
P0     = -11.0

# ---------------------------------------------------------------------------
# Eq. 11 as printed
# ---------------------------------------------------------------------------

def eq11(codes, p0_dbm, r0, rl):
    n = np.asarray(codes, dtype=float) + 1.0
    return p0_dbm + 20.0 * np.log10(n * (r0 + rl) / (n * r0 + rl))


def eq11_slope(codes, x):
    # d/dx of 20 lg[(k + 1)(1 + x) / ((k + 1) x + 1)]
    n = np.asarray(codes, dtype=float) + 1.0
    return 20.0 / math.log(10.0) * (1.0 / (1.0 + x) - n / (n * x + 1.0))


def orthogonal_residual(code, amplitude, x=X_TRUE):
    # The residual is orthogonal to the ones column and the slope in x, is 1
    # at the code, and keeps the other codes as small as those two
    # constraints allow. Such a vector has six codes at one common size and
    # one free, so every choice of free code and signs is solved for it.
    slope = eq11_slope(CODES, x)
    others = [k for k in CODES if k != code]
    best_size, best = math.inf, None
    for free in others:
        bound = [k for k in others if k != free]
        for signs in itertools.product((-1.0, 1.0), repeat=len(bound)):
            signs = np.array(signs)
            system = np.array([[signs.sum(), 1.0], [signs @ slope[bound], slope[free]]])
            if abs(np.linalg.det(system)) < 1e-12:
                continue
            size, value = np.linalg.solve(system, [-1.0, -slope[code]])
            if 0.0 < size < best_size and abs(value) <= size:
                best_size = size
                best = np.zeros(len(CODES))
                best[code], best[bound], best[free] = 1.0, signs * size, value
    if best is None or best_size > 0.9:
        raise ValueError(f"code {code} does not stand out in its residual")
    return amplitude * best


def residual_curve(code, amplitude, x=X_TRUE, p0_dbm=P0):
    return CODES.copy(), eq11(CODES, p0_dbm, x * RL, RL) + orthogonal_residual(code, amplitude, x)

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def write_table(path, codes, powers, about):
    with open(path, "w") as handle:
        handle.write(f"# written by tests/cases/make_fit_cases.py: {about}\n")
        handle.write("code,pout_dbm\n")
        for code, power in zip(codes, powers):
            handle.write("%d,%.12f\n" % (code, power))


def cases():
    compressed = np.array([-11.5, -6.3, -3.4, -1.5, -0.2, 0.8, 1.45, 2.0])
    shuffle = [5, 2, 7, 0, 3, 6, 1, 4]
    unit0_off = np.concatenate(([-38.0], 20.0 * np.log10(CODES[1:]) - 14.0))

    yield "compressed", CODES, compressed, "measured-like curve from -11.5 dBm to +2 dBm"
    yield "exact", CODES, eq11(CODES, P0, X_TRUE * RL, RL), "Eq. 11 with P0 -11 dBm and R0 30 ohm"
    yield "ideal", CODES, 20.0 * np.log10(CODES + 1.0) - 12.0, "R0 = 0, 20 lg(ACW + 1) from -12 dBm"
    yield "flat", CODES, np.full(8, -3.0), "every code at -3 dBm, so R0 sits at its upper bound"
    yield ("residual_mid", *residual_curve(3, 0.6), "Eq. 11 plus a residual of 0.6 dB at code 3")
    yield ("largest_first", *residual_curve(0, 0.8), "Eq. 11 plus a residual of 0.8 dB at code 0")
    yield ("largest_last", *residual_curve(7, 0.8), "Eq. 11 plus a residual of 0.8 dB at code 7")
    yield ("negative", *residual_curve(4, -1.4), "Eq. 11 plus a residual of -1.4 dB at code 4")
    yield ("limit_over", *residual_curve(2, 1.001), "Eq. 11 plus a residual of 1.001 dB at code 2")
    yield ("limit_under", *residual_curve(2, 0.999), "Eq. 11 plus a residual of 0.999 dB at code 2")
    yield "shuffled", np.array(shuffle), compressed[shuffle], "the compressed curve with its codes out of order"
    yield "unit0_off", CODES, unit0_off, "unit 0 tied off, so code k drives k units"


def main(folder=HERE):
    for name, codes, powers, about in cases():
        write_table(Path(folder) / f"fit_ok_{name}.csv", codes, powers, about)


if __name__ == "__main__":
    main(*sys.argv[1:])
