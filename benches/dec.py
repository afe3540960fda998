#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dec.py : decoder output errors and power-down current
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from waveform import Refused, environment, number

WORDS   = range(8)
UNITS   = range(8)
BAND    = 0.1
OUTPUTS = [f"v(en{k})" for k in UNITS] + [f"v(enb{k})" for k in UNITS] + ["v(den)", "v(denb)"]
COLUMNS = ["v(vdd)", "i(vdd)"] + OUTPUTS

# ---------------------------------------------------------------------------
# Truth table
# ---------------------------------------------------------------------------

def expected(acw, pd):
    """Rail of each output for one input word, 1 for VDD and 0 for VSS."""
    a0, a1, a2 = (acw >> 0) & 1, (acw >> 1) & 1, (acw >> 2) & 1
    on = not pd
    enables = [
        on,
        on and (a2 or a1 or a0),
        on and (a2 or a1),
        on and (a2 or (a1 and a0)),
        on and a2,
        on and a2 and (a1 or a0),
        on and a2 and a1,
        on and a2 and a1 and a0,
    ]
    levels = {}
    for k, enable in zip(UNITS, enables):
        levels[f"v(en{k})"] = int(bool(enable))
        levels[f"v(enb{k})"] = 1 - int(bool(enable))
    levels["v(den)"] = int(on)
    levels["v(denb)"] = int(bool(pd))
    return levels


def run_name(acw, pd):
    return f"dec_acw{acw:03b}_pd{pd}.dat"

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_point(path):
    """Named values of a one-point wrdata file of an op run."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2:
        raise Refused(f"{path}: {max(len(lines) - 1, 0)} data rows, expected 1")
    names, words = lines[0].split(), lines[1].split()
    if len(words) != len(names):
        raise Refused(f"{path}: {len(words)} values under {len(names)} column names")
    values = {}
    for name, word in zip(names, words):
        values[name.lower()] = number(word, f"{path} {name}")
    for name in COLUMNS:
        if name not in values:
            raise Refused(f"{path}: no column {name}")
    if values["v(vdd)"] <= 0:
        raise Refused(f"{path}: v(vdd) is {values['v(vdd)']} V")
    return values

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def wrong_outputs(values, acw, pd):
    vdd = values["v(vdd)"]
    wrong = []
    for name, rail in expected(acw, pd).items():
        if abs(values[name] - rail * vdd) > BAND * vdd:
            wrong.append(name)
    return wrong


def figures(folder):
    errors = 0
    currents = []
    for pd in (0, 1):
        for acw in WORDS:
            path = folder / run_name(acw, pd)
            values = read_point(path)
            wrong = wrong_outputs(values, acw, pd)
            for name in wrong:
                print(f"dec: {path.name}: {name} = {values[name]:.4f} V", file=sys.stderr)
            errors += len(wrong)
            if pd:
                # ngspice gives a source's current into its positive node
                currents.append(-values["i(vdd)"] * 1e9)
    return {"dec_errors": errors, "dec_pd_na": max(currents)}


def main():
    try:
        values = figures(Path(environment("SIGNOFF_DIR")))
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"dec: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
