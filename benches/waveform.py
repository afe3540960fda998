# ---------------------------------------------------------------------------
# waveform.py : wrdata reader and fundamental shared by post scripts
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


ORDER    = 4
SPACING  = 0.25
GRID_TOL = 1e-6


class Refused(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise Refused(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Refused(f"{where}: '{text}' is out of range")
    return value


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise Refused(f"{name} is not set")
    return value


def run_settings():
    """Run folder, frequency and supply of a transient run, from signoff's environment."""
    folder = Path(environment("SIGNOFF_DIR"))
    freq = number(environment("SIGNOFF_FREQ"), "SIGNOFF_FREQ")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    if freq <= 0 or vdd <= 0:
        raise Refused(f"SIGNOFF_FREQ {freq:g} or SIGNOFF_VDD {vdd:g} is not positive")
    return folder, freq, vdd


def read_table(path):
    """Column name to values of a wrdata file with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise Refused(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise Refused(f"{path}: the first column is not time")
    if len(set(names)) != len(names):
        raise Refused(f"{path}: a column name is given twice")

    columns = {name: [] for name in names}
    for row, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise Refused(f"{path}:{row}: {len(words)} values under {len(names)} column names")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{path}:{row}"))
    return columns


def resample(table, step, where):
    """Columns of a run read at every multiple of step, by cubic interpolation between the solver's points.

    ngspice's interp reads samples by linear interpolation, which reads a sine
    of 32 points a cycle up to 0.5 % low wherever the solver's points fall
    between the samples. Four-point Lagrange interpolation leaves under a
    thousandth of that. The solver crowds its points at a breakpoint, and a
    cubic through points a hundredth of a step apart magnifies the solver's
    own error, so the outer two points of each stencil are taken at least
    SPACING steps from their neighbours.
    """
    times = table["time"]
    kept = [row for row in range(len(times)) if row + 1 == len(times) or times[row + 1] != times[row]]
    if any(times[a] > times[b] for a, b in zip(kept, kept[1:])):
        raise Refused(f"{where}: time runs backwards")
    if len(kept) < ORDER:
        raise Refused(f"{where}: fewer than {ORDER} time points")
    times = [times[row] for row in kept]
    apart = SPACING * step

    first = math.ceil(times[0] / step - GRID_TOL)
    last = math.floor(times[-1] / step + GRID_TOL)
    columns = {name: [] for name in table}
    near = 0
    for index in range(first, last + 1):
        moment = index * step
        while near + 2 < len(times) and times[near + 1] <= moment:
            near += 1
        span = stencil(times, near, apart)
        weights = []
        for point in span:
            weight = 1.0
            for other in span:
                if other != point:
                    weight *= (moment - times[other]) / (times[point] - times[other])
            weights.append(weight)
        columns["time"].append(moment)
        for name, values in table.items():
            if name != "time":
                columns[name].append(sum(weight * values[kept[point]] for weight, point in zip(weights, span)))
    return columns, max(b - a for a, b in zip(times, times[1:]))


def stencil(times, near, apart):
    """ORDER points round the interval from near to near + 1, the outer ones apart from their neighbours."""
    left, right = [near], [near + 1]
    point = near - 1
    while point >= 0 and len(left) < ORDER // 2:
        if times[left[-1]] - times[point] >= apart:
            left.append(point)
        point -= 1
    point = near + 2
    while point < len(times) and len(left) + len(right) < ORDER:
        if times[point] - times[right[-1]] >= apart:
            right.append(point)
        point += 1

    # at either end of the run the stencil borrows from the other side
    point = left[-1] - 1
    while len(left) + len(right) < ORDER and point >= 0:
        left.append(point)
        point -= 1
    if len(left) + len(right) < ORDER:
        raise Refused("too few time points round a grid point")
    return sorted(left + right)


def phasor(samples, points):
    """Complex peak amplitude of the fundamental of whole cycles of points samples."""
    if not samples or len(samples) % points:
        raise Refused(f"{len(samples)} samples are not whole cycles of {points} points")
    total = sum(value * cmath.exp(-2j * math.pi * k / points) for k, value in enumerate(samples))
    return 2 * total / len(samples)
