#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tran.py : code powers, efficiency, steps and fit of a transient
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

from waveform import Refused, number, phasor, read_table, resample, run_settings

ROOT      = Path(__file__).resolve().parents[1]
DATA      = "tran.dat"
CODES_CSV = "tran_codes.csv"

POINTS        = 32
SOLVER_POINTS = 16
WINDOW        = 8
WINDOWS       = 3
LOAD_OHM      = 100.0
FIT_RL        = 50.0
STEP_TOL      = 1e-3
LOGIC_LOW     = 0.1
LOGIC_HIGH    = 0.9

# A drive off the band point drifts in phase against the grid, 2.2 degrees
# a cycle for 0.6 % off.
DRIVE_DRIFT_DEG = 1.0

# settle figure
RATIO_MAX = 0.9
BOUND     = 10

OUT    = ("v(rfout_p)", "v(rfout_n)")
IN     = ("v(rfin_p)", "v(rfin_n)")
SOURCE = ("i(vsp)", "i(vsn)")
SUPPLY = "i(vdd)"
GATE   = ("v(xdut.xarray.g_p)", "v(xdut.xarray.g_n)")
ACW    = ("v(acw0)", "v(acw1)", "v(acw2)")
COLUMNS = (*OUT, *IN, *SOURCE, SUPPLY, *GATE, *ACW)

RUNS = {
    "stepped": list(range(8)),
    "single":  [7],
}

# ---------------------------------------------------------------------------
# Run and code segments
# ---------------------------------------------------------------------------

def flat_name(name):
    """Probe name in an extracted top, where signoff joins the inner path with underscores."""
    inner = re.fullmatch(r"v\(xdut\.(.+)\)", name)
    return f"v(xdut.{inner.group(1).replace('.', '_')})" if inner else name


def read_run(path, freq, extra=(), columns=COLUMNS):
    """Columns of a run read on a uniform grid of POINTS a cycle from t = 0."""
    table = read_table(path)
    for name in (*columns, *extra):
        if name not in table and flat_name(name) in table:
            table[name] = table[flat_name(name)]
        if name not in table:
            raise Refused(f"{path}: no column {name}")
    table, longest = resample(table, 1 / (POINTS * freq), path)
    if longest * SOLVER_POINTS * freq > 1 + STEP_TOL:
        raise Refused(f"{path}: the solver stepped {longest * freq:.4f} of a cycle, "
                      f"more than 1/{SOLVER_POINTS}")
    if len(table["time"]) < 2:
        raise Refused(f"{path}: fewer than two samples")
    return table


def code_at(levels, vdd):
    code = 0
    for bit, level in enumerate(levels):
        if level >= LOGIC_HIGH * vdd:
            code |= 1 << bit
        elif level > LOGIC_LOW * vdd:
            return None
    return code


def segments(table, vdd):
    """(code, first row, last row + 1) of each stretch of one settled code."""
    found = []
    for row, levels in enumerate(zip(*(table[name] for name in ACW))):
        code = code_at(levels, vdd)
        if found and found[-1][0] == code and found[-1][2] == row:
            found[-1][2] = row + 1
        else:
            found.append([code, row, row + 1])
    return [tuple(entry) for entry in found if entry[0] is not None]


def windows(table, vdd, expected, path):
    """Code to its last WINDOWS windows of WINDOW cycles, as row ranges, oldest first."""
    found = segments(table, vdd)
    codes = [code for code, _, _ in found]
    if codes != expected:
        raise Refused(f"{path}: the run holds codes {codes}, not {expected}")

    span = WINDOW * POINTS
    result = {}
    for code, first, end in found:
        if end - first < WINDOWS * span:
            raise Refused(f"{path}: code {code} holds {end - first} samples, "
                          f"fewer than {WINDOWS} windows of {span}")
        result[code] = [range(end - (WINDOWS - k) * span, end - (WINDOWS - k - 1) * span)
                        for k in range(WINDOWS)]
    return result

# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def column(table, name, rows):
    return [table[name][row] for row in rows]


def difference(table, pair, rows):
    return [p - n for p, n in zip(column(table, pair[0], rows), column(table, pair[1], rows))]


def output_phasor(table, rows):
    return phasor(difference(table, OUT, rows), POINTS)


def power_w(table, rows):
    return abs(output_phasor(table, rows)) ** 2 / (2 * LOAD_OHM)


def dbm(watts, where):
    if watts <= 0:
        raise Refused(f"{where}: no output power")
    return 10 * math.log10(watts / 1e-3)


def mean(values):
    return sum(values) / len(values)


def supply_w(table, rows, vdd):
    # a source that delivers current reads negative in ngspice
    return -vdd * mean(column(table, SUPPLY, rows))


def input_w(table, rows):
    total = 0.0
    for node, source in zip(IN, SOURCE):
        total += mean([-volts * amps for volts, amps in
                       zip(column(table, node, rows), column(table, source, rows))])
    return total


def phase_deg(table, rows):
    drive = phasor(difference(table, IN, rows), POINTS)
    if drive == 0:
        raise Refused("no drive at RFIN")
    return math.degrees(cmath.phase(output_phasor(table, rows) / drive))


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def settle_db(p1, p2, p3):
    """Distance of p3 from the geometric limit of three window powers in dB (Aitken)."""
    if not all(math.isfinite(level) for level in (p1, p2, p3)):
        raise Refused(f"window powers {p1}, {p2}, {p3} dB are not all finite")
    d1 = p2 - p1
    d2 = p3 - p2
    if d1 == 0 and d2 == 0:
        return 0.0
    if d1 != 0:
        ratio = d2 / d1
        if 0 < ratio < RATIO_MAX:
            return abs(d2 * ratio / (1 - ratio))

    # Windows that ring, grow or stall give no limit. Ten times the larger
    # difference bounds the distance of any decay with r up to 0.916 (tau 91
    # cycles), where r^2 / (1 - r) reaches 10.
    return BOUND * max(abs(d1), abs(d2))


def drive_drift(table, spans, path):
    """Refuse a run whose drive is not at the band point that the grid was cut for."""
    angles = [math.degrees(cmath.phase(phasor(difference(table, IN, rows), POINTS)))
              for code_spans in spans.values() for rows in code_spans]
    drift = max(abs(wrapped(angle - angles[0])) for angle in angles)
    if drift > DRIVE_DRIFT_DEG:
        raise Refused(f"{path}: the drive's phase moves {drift:.2f} degrees over the run, more than "
                      f"{DRIVE_DRIFT_DEG:g}, so it is not at the band point")


def fit_error_db(powers, folder):
    path = folder / CODES_CSV
    path.write_text("code,pout_dbm\n" + "".join(f"{code},{power:.6f}\n" for code, power in powers.items()))
    done = subprocess.run([str(ROOT / "bin/birta"), "fit", str(path), "-rl", str(FIT_RL)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise Refused(f"birta fit: {done.stderr.strip() or 'exit ' + str(done.returncode)}")
    found = re.findall(r"^fit_err_db\s*=\s*(\S+)\s*$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise Refused("birta fit printed no single fit_err_db")
    return number(found[0], "birta fit fit_err_db")


def figures(folder, freq, vdd, kind):
    path = folder / DATA
    table = read_run(path, freq)
    expected = RUNS[kind]
    spans = windows(table, vdd, expected, path)

    drive_drift(table, spans, path)
    powers, settle, gate_dc, phases = {}, {}, {}, {}
    for code in expected:
        levels = [dbm(power_w(table, rows), f"{path}: code {code}") for rows in spans[code]]
        last = spans[code][-1]
        powers[code] = levels[-1]
        settle[code] = settle_db(*levels)
        gate_dc[code] = [mean(column(table, name, last)) for name in GATE]
        phases[code] = phase_deg(table, last)

    top = spans[7][-1]
    supply = supply_w(table, top, vdd)
    if supply <= 0:
        raise Refused(f"{path}: no DC power drawn from VDD at code 7")
    output = power_w(table, top)
    values = [
        ("pout_dbm",      powers[7]),
        ("drain_eff_pct", 100 * output / supply),
        ("pae_pct",       100 * (output - input_w(table, top)) / supply),
        ("idc_ma",        1e3 * supply / vdd),
    ]
    if kind == "stepped":
        steps = [powers[code + 1] - powers[code] for code in expected[:-1]]
        values += [
            ("step_min_db",    min(steps)),
            ("span_db",        powers[7] - powers[0]),
            ("fit_err_db",     fit_error_db(powers, folder)),
            ("phase_step_deg", max(abs(wrapped(phases[code + 1] - phases[code])) for code in expected[:-1])),
        ]
        values += [(f"pout_acw{code}_dbm", powers[code]) for code in expected]
        values += [(f"phase_acw{code}_deg", phases[code]) for code in expected]
    values += [("settle_db", settle[code]) for code in expected]
    values += [("gate_dc_v", level) for code in expected for level in gate_dc[code]]
    return values


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("kind", nargs="?", default="stepped", choices=sorted(RUNS))
    kind = parser.parse_args().kind
    try:
        folder, freq, vdd = run_settings()
        values = figures(folder, freq, vdd, kind)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"tran: {error}")
    for name, value in values:
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
