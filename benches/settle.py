#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py : settle time constants, power sensitivity and counts
# ---------------------------------------------------------------------------

import argparse
import math
import sys

from tran import GATE, POINTS, RUNS, dbm, power_w, read_run, segments, windows
from waveform import Refused, run_settings

DATA       = "settle.dat"
LCT        = "v(lct)"
FINAL      = 40
FIRST      = 2
FIT_HIGH   = 0.3
FIT_LOW    = 0.03
FLOOR_V    = 50e-6
MIN_POINTS = 5

# settle count
RESIDUAL_DB     = 0.01
ROUND           = 10
SENSE_CODE      = 0
MIN_R2          = 0.95
MAX_CORRELATION = 0.95

# settle count read on the power
SETTLED_DB = RESIDUAL_DB / 2

# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def cycle_means(values):
    """Mean of each whole cycle, counted back from the last sample."""
    count = len(values) // POINTS
    start = len(values) - count * POINTS
    return [sum(values[start + k * POINTS:start + (k + 1) * POINTS]) / POINTS for k in range(count)]


def envelope(levels):
    """Largest deviation from the final level from each cycle to the end."""
    final = sum(levels[-FINAL:]) / FINAL
    found = [abs(level - final) for level in levels]
    for k in range(len(found) - 2, -1, -1):
        found[k] = max(found[k], found[k + 1])
    return found


def step_size(levels, where):
    """Largest deviation of levels from their final value after the first FIRST cycles."""
    if len(levels) < FINAL + FIRST + MIN_POINTS:
        raise Refused(f"{where}: {len(levels)} cycles are too few to read a step")
    return envelope(levels)[FIRST]


def time_constant(levels, where):
    """Decay time constant in cycles of the envelope of levels about their final value.

    The envelope is the largest deviation from here to the end, so ringing
    reads as its decay. It is fitted from FIT_HIGH of its peak down to FIT_LOW
    of the peak or FLOOR_V, whichever is larger.
    """
    if len(levels) < FINAL + FIRST + MIN_POINTS:
        raise Refused(f"{where}: {len(levels)} cycles are too few to read a time constant")
    reach = envelope(levels)
    peak = reach[FIRST]
    low = max(FIT_LOW * peak, FLOOR_V)
    points = [(k, math.log(reach[k])) for k in range(FIRST, len(levels) - FINAL)
              if low < reach[k] < FIT_HIGH * peak]
    if len(points) < MIN_POINTS:
        raise Refused(f"{where}: {len(points)} cycles lie between {FIT_HIGH:g} and {low / peak:.3g} of the "
                      f"peak deviation {1e3 * peak:.4f} mV, too few to read a time constant")

    mean_k = sum(k for k, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = (sum((k - mean_k) * (y - mean_y) for k, y in points)
             / sum((k - mean_k) ** 2 for k, _ in points))
    if slope >= 0:
        raise Refused(f"{where}: the deviation does not decay")
    return -1 / slope, peak


def cycle_powers(table, first, end, where):
    """Output power in dBm of each whole cycle, counted back from the last sample."""
    count = (end - first) // POINTS
    start = end - count * POINTS
    return [dbm(power_w(table, range(start + k * POINTS, start + (k + 1) * POINTS)), where) for k in range(count)]


def sensitivity(powers, gate, lct, where):
    """Slopes of power (dB) against gate DC and LCT (V) along one settle, by least squares.

    Both are fitted together because the power follows LCT as much as the
    gate DC. The gate DC alone explains about half the power change at code 0.
    The fit starts where the gate envelope falls below FIT_HIGH of its peak, as
    the time constant does, because the first cycles from the .op point also
    hold the start of the drive.
    """
    if not len(powers) == len(gate) == len(lct) or len(powers) < FINAL + FIRST + MIN_POINTS:
        raise Refused(f"{where}: {len(powers)} cycles are too few to read the power sensitivity")
    reach = envelope(gate)
    start = next((k for k in range(FIRST, len(reach)) if reach[k] < FIT_HIGH * reach[FIRST]), len(reach))
    if len(reach) - start < FINAL + MIN_POINTS:
        raise Refused(f"{where}: {len(reach) - start} cycles follow the fall of the gate DC to "
                      f"{FIT_HIGH:g} of its step, too few to read the power sensitivity")

    def deviations(levels):
        final = sum(levels[-FINAL:]) / FINAL
        return [level - final for level in levels[start:]]

    power, x, y = deviations(powers), deviations(gate), deviations(lct)
    total = sum(p * p for p in power)
    if total == 0:
        raise Refused(f"{where}: the power does not move, so no sensitivity can be read")
    xx = sum(a * a for a in x)
    yy = sum(b * b for b in y)
    xy = sum(a * b for a, b in zip(x, y))
    if xx == 0 or yy == 0:
        raise Refused(f"{where}: the gate DC or LCT does not move, so no sensitivity can be read")
    correlation = xy / math.sqrt(xx * yy)
    if abs(correlation) > MAX_CORRELATION:
        raise Refused(f"{where}: gate DC and LCT move together (correlation {correlation:.3f}), "
                      f"so their shares of the power cannot be told apart")

    px = sum(p * a for p, a in zip(power, x))
    py = sum(p * b for p, b in zip(power, y))
    determinant = xx * yy - xy * xy
    gate_slope = (px * yy - py * xy) / determinant
    lct_slope = (py * xx - px * xy) / determinant

    left = sum((p - gate_slope * a - lct_slope * b) ** 2 for p, a, b in zip(power, x, y))
    fit = 1 - left / total
    if fit < MIN_R2:
        raise Refused(f"{where}: gate DC and LCT explain {100 * fit:.1f} % of the power change, "
                      f"less than {100 * MIN_R2:g} %")
    if gate_slope == 0 or lct_slope == 0:
        raise Refused(f"{where}: a power sensitivity is zero")
    return gate_slope, lct_slope, fit


def settle_count(tau, step, residual):
    """Cycles for a deviation of step to decay to residual with tau, up to a multiple of ROUND."""
    for name, value in (("tau", tau), ("step", step), ("residual", residual)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Refused(f"settle count: {name} {value!r} is not a finite number")
    if tau <= 0 or step < 0 or residual <= 0:
        raise Refused(f"settle count: tau {tau:g}, step {step:g} or residual {residual:g} is out of range")
    if step <= residual:
        return 0
    return ROUND * math.ceil(tau * math.log(step / residual) / ROUND)


def power_count(powers, where):
    """Cycles from the code's edge until its power stays within RESIDUAL_DB of the final level.

    The first FIRST cycles, which hold the edge, are not judged, and a code
    whose power lies within RESIDUAL_DB from there needs no count, as in
    settle_count. The count is rounded up to a multiple of ROUND. The last
    FINAL cycles must agree within SETTLED_DB, or the run is too short to
    give a final level.
    """
    if len(powers) < FINAL + FIRST + MIN_POINTS:
        raise Refused(f"{where}: {len(powers)} cycles are too few to read a settle count")
    if not all(math.isfinite(level) for level in powers):
        raise Refused(f"{where}: a cycle's power is not a finite number")
    final = sum(powers[-FINAL:]) / FINAL
    spread = max(abs(level - final) for level in powers[-FINAL:])
    if spread > SETTLED_DB:
        raise Refused(f"{where}: the power of the last {FINAL} cycles lies up to {spread:.4f} dB from their mean, "
                      f"more than {SETTLED_DB:g} dB, so the run ends unsettled")
    reach = envelope(powers)
    if reach[FIRST] <= RESIDUAL_DB:
        return 0, reach[FIRST]
    first = next(k for k in range(FIRST, len(reach)) if reach[k] <= RESIDUAL_DB)
    return ROUND * math.ceil(first / ROUND), reach[FIRST]


def power_figures(levels, path):
    """Step and settle count of the power of each code."""
    values = []
    for code, (_, _, powers) in levels.items():
        count, step = power_count(powers, f"{path}: code {code} power")
        values.append((f"power_step_acw{code}_db", step))
        values.append((f"power_settle_acw{code}_cycles", count))
    return values


def figures(folder, freq, vdd, kind="sensitivity"):
    path = folder / DATA
    table = read_run(path, freq, extra=(LCT,))
    expected = RUNS["stepped"]
    windows(table, vdd, expected, path)

    levels = {}
    for code, first, end in segments(table, vdd):
        gate = [(p + n) / 2 for p, n in zip(table[GATE[0]][first:end], table[GATE[1]][first:end])]
        levels[code] = (cycle_means(gate), cycle_means(table[LCT][first:end]),
                        cycle_powers(table, first, end, f"{path}: code {code}"))

    # With tranlo's square the gate DC and LCT explained 91 % of the power's
    # change at ss_hot, under MIN_R2, so its counts are read on the power.
    if kind == "power":
        return power_figures(levels, path)

    # sensitivity at the largest step
    gate, lct, powers = levels[SENSE_CODE]
    gate_sens, lct_sens, fit = sensitivity(powers, gate, lct, f"{path}: code {SENSE_CODE} power")
    gate_residual = RESIDUAL_DB / abs(gate_sens)
    lct_residual = RESIDUAL_DB / abs(lct_sens)
    values = [
        ("sens_gate_db_per_v", gate_sens),
        ("sens_lct_db_per_v",  lct_sens),
        ("sens_fit_r2",        fit),
        ("residual_gate_mv",   1e3 * gate_residual),
        ("residual_lct_mv",    1e3 * lct_residual),
    ]

    # Counts run from the edge while the step is read 2.5 to 3.5 cycles later.
    # The first two windows, 16 cycles, lie between the count and the reported
    # window and cover that lead.
    # A step inside its residual needs no count, and its decay can be too
    # small to fit, so its time constant is not read.
    for code, (gate, lct, _) in levels.items():
        count = 0
        for label, series, residual, name in (("gate", gate, gate_residual, "gate DC"),
                                              ("lct", lct, lct_residual, "LCT")):
            where = f"{path}: code {code} {name}"
            step = step_size(series, where)
            values.append((f"step_{label}_acw{code}_mv", 1e3 * step))
            if step <= residual:
                continue
            tau, _ = time_constant(series, where)
            values.append((f"tau_{label}_acw{code}_cycles", tau))
            count = max(count, settle_count(tau, step, residual))
        values.append((f"settle_acw{code}_cycles", count))
    return values + power_figures(levels, path)


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("kind", nargs="?", default="sensitivity", choices=["sensitivity", "power"])
    kind = parser.parse_args().kind
    try:
        folder, freq, vdd = run_settings()
        values = figures(folder, freq, vdd, kind)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"settle: {error}")
    for name, value in values:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
