#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spstage.py : mixed-mode S-parameters of the stage and the block
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from waveform import Refused, environment, number

CODES      = range(8)
TRIMS      = range(4)
PORTS      = 4
TRIM_TABLE = Path("cal/trim.csv")
SIZES      = Path("design/sizes.tcl")
FREQ_TOL   = 1e-6

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_sparameters(path, ports):
    """Frequency and {(i, j): Sij} of a one-point wrdata file of an sp run."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2:
        raise Refused(f"{path}: {max(len(lines) - 1, 0)} data rows, expected 1")
    names, words = lines[0].split(), lines[1].split()
    if len(words) != len(names):
        raise Refused(f"{path}: {len(words)} values under {len(names)} column names")
    if names[0] != "frequency" or len(names) % 2 == 0:
        raise Refused(f"{path}: the columns are not frequency and pairs of real and imaginary parts")

    # wrdata gives each complex vector two columns, real then imaginary
    values = [number(word, path) for word in words]
    columns = {}
    for k in range(1, len(names) - 1, 2):
        if names[k] != names[k + 1]:
            raise Refused(f"{path}: column {names[k]} has no imaginary part")
        columns[names[k].lower()] = complex(values[k], values[k + 1])

    s = {}
    for i in range(1, ports + 1):
        for j in range(1, ports + 1):
            if f"s_{i}_{j}" not in columns:
                raise Refused(f"{path}: no column s_{i}_{j}")
            s[i, j] = columns[f"s_{i}_{j}"]
    return values[0], s


def read_trim_table(corner):
    if not TRIM_TABLE.is_file():
        raise Refused(f"{TRIM_TABLE}: no such file (bin/birta trim writes it)")
    rows = [line.strip() for line in TRIM_TABLE.read_text().split("\n")]
    rows = [line for line in rows if line and not line.startswith("#")]
    if not rows or rows[0] != "corner,trim":
        raise Refused(f"{TRIM_TABLE}: the header is not 'corner,trim'")

    table = {}
    for row in rows[1:]:
        match = re.fullmatch(r"(\w[\w.+-]*),(\d+)", row)
        if not match:
            raise Refused(f"{TRIM_TABLE}: garbled row '{row}'")
        if match[1] in table:
            raise Refused(f"{TRIM_TABLE}: corner {match[1]} is given twice")
        if int(match[2]) not in TRIMS:
            raise Refused(f"{TRIM_TABLE}: trim {match[2]} of corner {match[1]} is not one of 0 to {TRIMS[-1]}")
        table[match[1]] = int(match[2])
    if corner not in table:
        raise Refused(f"{TRIM_TABLE}: no trim for corner {corner}")
    return table[corner]


def read_default_trim():
    if not SIZES.is_file():
        raise Refused(f"{SIZES}: no such file")
    found = re.findall(r"(?m)^\s*set\s+size\(array\.trim\.default\)\s+(\S+)\s*$", SIZES.read_text())
    if len(found) != 1:
        raise Refused(f"{SIZES}: size(array.trim.default) is set {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) not in TRIMS:
        raise Refused(f"{SIZES}: default trim '{found[0]}' is not one of 0 to {TRIMS[-1]}")
    return int(found[0])


# ---------------------------------------------------------------------------
# Mixed mode
# ---------------------------------------------------------------------------

def differential(s, row, column):
    # ports row, row + 1 and column, column + 1 are the P and N sides of two pairs
    return 0.5 * (s[row, column] - s[row, column + 1] - s[row + 1, column] + s[row + 1, column + 1])


def mixed_mode(s):
    """Sdd of ports 1, 2 (IN_P, IN_N) and 3, 4 (RFOUT_P, RFOUT_N)."""
    return {
        "dd11": differential(s, 1, 1),
        "dd12": differential(s, 1, 3),
        "dd21": differential(s, 3, 1),
        "dd22": differential(s, 3, 3),
    }


def db(value, where):
    if value == 0:
        raise Refused(f"{where}: the magnitude is zero")
    return 20 * math.log10(abs(value))

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    freq = number(environment("SIGNOFF_FREQ"), "SIGNOFF_FREQ")
    trim = read_trim_table(corner)
    default = read_default_trim()

    sdd = {}
    for code in CODES:
        for setting in TRIMS:
            path = folder / f"sp_acw{code}_trim{setting}.dat"
            run_freq, s = read_sparameters(path, PORTS)
            if abs(run_freq - freq) > FREQ_TOL * freq:
                raise Refused(f"{path}: run at {run_freq:g} Hz, not at SIGNOFF_FREQ {freq:g} Hz")
            converted = mixed_mode(s)
            sdd[code, setting] = {key: db(value, f"{path} S{key}") for key, value in converted.items()}

    def worst(setting, key):
        code = max(CODES, key=lambda code: sdd[code, setting][key])
        return sdd[code, setting][key], code

    s12, s12_code = worst(trim, "dd12")
    return {
        "s12_db":         s12,
        "s12_acw":        s12_code,
        "s12_default_db": worst(default, "dd12")[0],
        **{f"s12_trim{setting}_db": worst(setting, "dd12")[0] for setting in TRIMS},
        "s21_db":         sdd[CODES[-1], trim]["dd21"],
        "s11_db":         worst(trim, "dd11")[0],
        "s22_db":         worst(trim, "dd22")[0],
        "trim_code":      trim,
    }


def main():
    # The bench's post line names it (sp for the block), so that a refusal
    # says which bench it came from. spstage is the default.
    if len(sys.argv) > 2:
        sys.exit("spstage: usage: spstage.py [BENCH]")
    bench = sys.argv[1] if len(sys.argv) == 2 else "spstage"
    try:
        values = figures()
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
