#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py : time constant of the gate DC after each code step
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from tran import GATE, POINTS, RUNS, read_run, segments, windows
from waveform import Refused, environment, number

DATA       = "settle.dat"
LCT        = "v(lct)"
FINAL      = 40
FIRST      = 2
FIT_HIGH   = 0.3
FIT_LOW    = 0.03
FLOOR_V    = 50e-6
MIN_POINTS = 5
MULTIPLE   = 5

# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def cycle_means(values):
    """Mean of each whole cycle, counted back from the last sample."""
    count = len(values) // POINTS
    start = len(values) - count * POINTS
    return [sum(values[start + k * POINTS:start + (k + 1) * POINTS]) / POINTS for k in range(count)]


def time_constant(levels, where):
    """Decay time constant in cycles of the envelope of levels about their final value.

    The envelope is the largest deviation from here to the end, so ringing
    reads as its decay. It is fitted from FIT_HIGH of its peak down to FIT_LOW
    of the peak or FLOOR_V, whichever is larger.
    """
    if len(levels) < FINAL + FIRST + MIN_POINTS:
        raise Refused(f"{where}: {len(levels)} cycles are too few to read a time constant")
    final = sum(levels[-FINAL:]) / FINAL
    deviation = [abs(level - final) for level in levels]
    envelope = deviation[:]
    for k in range(len(envelope) - 2, -1, -1):
        envelope[k] = max(envelope[k], envelope[k + 1])

    peak = envelope[FIRST]
    low = max(FIT_LOW * peak, FLOOR_V)
    points = [(k, math.log(envelope[k])) for k in range(FIRST, len(levels) - FINAL)
              if low < envelope[k] < FIT_HIGH * peak]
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


def figures(folder, freq, vdd):
    path = folder / DATA
    table = read_run(path, freq, extra=(LCT,))
    expected = RUNS["stepped"]
    windows(table, vdd, expected, path)

    values = []
    for code, first, end in segments(table, vdd):
        gate = [(p + n) / 2 for p, n in zip(table[GATE[0]][first:end], table[GATE[1]][first:end])]
        gate_tau, gate_peak = time_constant(cycle_means(gate), f"{path}: code {code} gate DC")
        lct_tau, _ = time_constant(cycle_means(table[LCT][first:end]), f"{path}: code {code} LCT")
        tau = max(gate_tau, lct_tau)
        values += [
            (f"tau_gate_acw{code}_cycles", gate_tau),
            (f"tau_lct_acw{code}_cycles",  lct_tau),
            (f"step_gate_acw{code}_mv",    1e3 * gate_peak),
            (f"settle_acw{code}_cycles",   10 * math.ceil(MULTIPLE * tau / 10)),
        ]
    return values


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        freq = number(environment("SIGNOFF_FREQ"), "SIGNOFF_FREQ")
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        if freq <= 0 or vdd <= 0:
            raise Refused(f"SIGNOFF_FREQ {freq:g} or SIGNOFF_VDD {vdd:g} is not positive")
        values = figures(folder, freq, vdd)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"settle: {error}")
    for name, value in values:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
