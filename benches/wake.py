#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wake.py : wake-up time of the output power after PD falls
# ---------------------------------------------------------------------------

import math
import sys

from tran import LOGIC_HIGH, OUT, POINTS, dbm, power_w, read_run
from waveform import Refused, run_settings

DATA     = "wake.dat"
PD       = "v(pd)"
WINDOW   = 1
FINAL    = 40
BAND_DB  = 0.05
AGREE_DB = BAND_DB / 10

# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def fall_time(times, levels, vdd, where):
    """Time at which PD crosses half of vdd, falling, interpolated between samples."""
    if levels[0] < LOGIC_HIGH * vdd:
        raise Refused(f"{where}: PD is {levels[0]:g} V at the start, not high")
    half = vdd / 2
    crossings = [row for row in range(1, len(levels)) if (levels[row - 1] >= half) != (levels[row] >= half)]
    if len(crossings) != 1:
        raise Refused(f"{where}: PD crosses {half:g} V {len(crossings)} times, not once")
    row = crossings[0]
    before, after = levels[row - 1], levels[row]
    return times[row - 1] + (half - before) / (after - before) * (times[row] - times[row - 1])


def distance_db(power, settled):
    """Distance of a window power from the settled power in dB, infinite for no power."""
    if power <= 0:
        return math.inf
    return abs(10 * math.log10(power / settled))


def settled_power(powers, where):
    """Mean of the last FINAL window powers, once they agree within AGREE_DB."""
    if len(powers) <= FINAL:
        raise Refused(f"{where}: {len(powers)} windows follow PD, too few for {FINAL} settled windows and "
                      f"the wake-up before them")
    last = powers[-FINAL:]
    if min(last) <= 0:
        raise Refused(f"{where}: no output power in the last {FINAL} windows")
    spread = 10 * math.log10(max(last) / min(last))
    if spread > AGREE_DB:
        raise Refused(f"{where}: the last {FINAL} windows spread over {spread:.4f} dB, more than "
                      f"{AGREE_DB:g} dB, so the run ends before the power has settled")
    return sum(last) / FINAL, spread


def awake_windows(powers, settled):
    """Windows before the first one from which every window lies within BAND_DB of settled."""
    count = len(powers)
    while count > 0 and distance_db(powers[count - 1], settled) <= BAND_DB:
        count -= 1
    return count


def figures(folder, freq, vdd):
    path = folder / DATA
    table = read_run(path, freq, columns=(*OUT, PD))
    times = table["time"]
    fall = fall_time(times, table[PD], vdd, str(path))

    # windows from the first sample at or after PD's 50 % point
    first = next(row for row, time in enumerate(times) if time >= fall)
    span = WINDOW * POINTS
    count = (len(times) - first) // span
    powers = [power_w(table, range(first + k * span, first + (k + 1) * span)) for k in range(count)]
    settled, spread = settled_power(powers, str(path))

    step = (times[-1] - times[0]) / (len(times) - 1)
    wake = times[first] + awake_windows(powers, settled) * span * step - fall
    return [
        ("wake_ns",           1e9 * wake),
        ("wake_cycles",       wake * freq),
        ("settled_dbm",       dbm(settled, str(path))),
        ("settled_spread_db", spread),
    ]


def main():
    try:
        folder, freq, vdd = run_settings()
        values = figures(folder, freq, vdd)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"wake: {error}")
    for name, value in values:
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
