# ---------------------------------------------------------------------------
# waveform.py : wrdata reader and fundamental shared by post scripts
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def phasor(samples, points):
    """Complex peak amplitude of the fundamental of whole cycles of points samples."""
    if not samples or len(samples) % points:
        raise Refused(f"{len(samples)} samples are not whole cycles of {points} points")
    total = sum(value * cmath.exp(-2j * math.pi * k / points) for k, value in enumerate(samples))
    return 2 * total / len(samples)
