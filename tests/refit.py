# ---------------------------------------------------------------------------
# refit.py : numpy refit of Eq. 11 to a code table
# ---------------------------------------------------------------------------

import math
import re
from collections import namedtuple

import numpy as np

X_MAX   = 1e6
U_MAX   = X_MAX / (1.0 + X_MAX)
GRID    = 4001
ZOOM    = 65
PITS    = 8
DB      = 20.0 / math.log(10.0)
HEADER  = ["code", "pout_dbm"]
CODES   = range(8)
CODE    = re.compile(r"[0-9]+")
NUMBER  = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")

Fit = namedtuple("Fit", "p0_dbm r0_ohm fit_err_db fit_err_code errors")

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Eq. 11 is taken in u = x / (1 + x), x = R0 / RL, where it reads
# 20 lg(k + 1) - 20 lg(1 + k u). It is smooth on the closed interval, so a
# uniform grid in u covers x from 0 to 1e6 without a log axis.

def shape(codes, u):
    k = np.asarray(codes, dtype=float)
    u = np.asarray(u, dtype=float)[..., None]
    return DB * (np.log(k + 1.0) - np.log1p(k * u))


def residuals(codes, powers, u):
    r = np.asarray(powers, dtype=float) - shape(codes, u)
    return r - r.mean(axis=-1, keepdims=True)


def cost(codes, powers, u):
    return np.sum(residuals(codes, powers, u) ** 2, axis=-1)


def slope(codes, powers, u):
    # d(cost)/du, up to a positive factor
    k = np.asarray(codes, dtype=float)
    return np.sum(residuals(codes, powers, u) * k / (1.0 + k * np.asarray(u, dtype=float)[..., None]), axis=-1)

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def zoom_cost(codes, powers, low, high, width):
    for _ in range(40):
        if high - low <= width:
            break
        grid = np.linspace(low, high, ZOOM)
        best = int(np.argmin(cost(codes, powers, grid)))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, ZOOM - 1)]
    return low, high


def zoom_slope(codes, powers, low, high):
    # The cost is flat to rounding within about sqrt(eps) of its minimum, so
    # the last digits are taken from the sign change of the slope instead.
    for _ in range(40):
        grid = np.linspace(low, high, ZOOM)
        rising = np.nonzero(slope(codes, powers, grid) >= 0.0)[0]
        first = int(rising[0]) if rising.size else ZOOM - 1
        if first == 0:
            return grid[0]
        low, high = grid[first - 1], grid[first]
        if not low < 0.5 * (low + high) < high:
            break
    return 0.5 * (low + high)


def local_minimum(codes, powers, low, high):
    low, high = zoom_cost(codes, powers, low, high, 1e-6)
    if low == 0.0 and slope(codes, powers, 0.0) >= 0.0:
        return 0.0
    if high == U_MAX and slope(codes, powers, U_MAX) <= 0.0:
        return U_MAX
    if slope(codes, powers, low) < 0.0 < slope(codes, powers, high):
        return zoom_slope(codes, powers, low, high)
    return 0.5 * sum(zoom_cost(codes, powers, low, high, 0.0))


def best_u(codes, powers):
    grid = np.linspace(0.0, U_MAX, GRID)
    values = cost(codes, powers, grid)
    padded = np.concatenate(([np.inf], values, [np.inf]))
    pits = np.nonzero((values <= padded[:-2]) & (values <= padded[2:]))[0]
    pits = pits[np.argsort(values[pits])][:PITS]

    # Every pit of the grid is refined and the lowest result wins, because
    # the lowest grid point need not lie in the deepest basin.
    candidates = [local_minimum(codes, powers, grid[max(i - 1, 0)], grid[min(i + 1, GRID - 1)]) for i in pits]
    candidates += [0.0, U_MAX]
    return min(candidates, key=lambda u: float(cost(codes, powers, u)))

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def refit(codes, powers_dbm, rl):
    codes = np.asarray(codes, dtype=int)
    powers = np.asarray(powers_dbm, dtype=float)
    if not rl > 0.0:
        raise ValueError("RL must be positive")
    if codes.shape != powers.shape:
        raise ValueError("codes and powers differ in length")
    if len(set(codes.tolist())) < 2:
        raise ValueError("the fit needs at least two codes")

    u = best_u(codes, powers)
    x = X_MAX if u == U_MAX else u / (1.0 - u)
    fitted_shape = shape(codes, u)
    p0 = float(np.mean(powers - fitted_shape))
    errors = powers - (p0 + fitted_shape)
    worst = int(np.argmax(np.abs(errors)))
    return Fit(p0, x * rl, float(abs(errors[worst])), int(codes[worst]), errors)

# ---------------------------------------------------------------------------
# Code table
# ---------------------------------------------------------------------------

def read_table(path):
    codes, powers = [], []
    header = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = [field.strip() for field in text.split(",")]
            if not header:
                if fields != HEADER:
                    raise ValueError(f"{path}:{number}: header must be code,pout_dbm")
                header = True
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: two fields expected")
            # Python's own int and float also take underscores, NaN and Inf
            if not CODE.fullmatch(fields[0]) or not NUMBER.fullmatch(fields[1]):
                raise ValueError(f"{path}:{number}: not a number")
            code, power = int(fields[0]), float(fields[1])
            if code not in CODES or not math.isfinite(power):
                raise ValueError(f"{path}:{number}: code must be 0 to 7 and power finite")
            if code in codes:
                raise ValueError(f"{path}:{number}: code {code} given twice")
            codes.append(code)
            powers.append(power)
    if not header:
        raise ValueError(f"{path}: no header")
    if sorted(codes) != list(CODES):
        raise ValueError(f"{path}: codes 0 to 7 must each be given once")
    return np.array(codes), np.array(powers)
