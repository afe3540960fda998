#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drv.py : driver output, gate swing and driver current
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from waveform import Refused, environment, number, phasor, read_table

POINTS     = 32
CYCLES     = 8
SETTLE_TOL = 0.01
STEP_TOL   = 1e-4
GRID_TOL   = 0.01

RUNS = {
    "on":  "drv_on.dat",
    "lo":  "drv_lo.dat",
    "off": "drv_off.dat",
}

DO      = ("v(do_p)", "v(do_n)")
GATE    = ("v(xdut_array.g_p)", "v(xdut_array.g_n)")
SUPPLY  = "i(vddd)"
COLUMNS = (*DO, *GATE, SUPPLY)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_window(path, freq, columns=COLUMNS):
    """The last CYCLES cycles of each column, one sample a grid point."""
    table = read_table(path)
    for name in columns:
        if name not in table:
            raise Refused(f"{path}: no column {name}")
    times = table["time"]
    if not times:
        raise Refused(f"{path}: no data rows")

    # ngspice writes the step of the tran line with six digits, so the
    # samples are placed on the step that the file itself shows, once that
    # agrees with freq within STEP_TOL.
    step = 1 / (POINTS * freq)
    steps = round((times[-1] - times[0]) / step)
    if steps > 0:
        step = (times[-1] - times[0]) / steps
    if abs(step * POINTS * freq - 1) > STEP_TOL:
        raise Refused(f"{path}: the time step is not 1/{POINTS} of a cycle at {freq:g} Hz")

    # grid points are counted back from the last sample
    slots = {}
    for row, time in enumerate(times):
        back = (times[-1] - time) / step
        index = round(back)
        if abs(back - index) > GRID_TOL:
            raise Refused(f"{path}: time {time:g} s is off the grid of {POINTS} points a cycle")
        if index in slots:
            raise Refused(f"{path}: time {time:g} s is given twice")
        slots[index] = row

    span = CYCLES * POINTS
    missing = [index for index in range(span) if index not in slots]
    if missing:
        raise Refused(f"{path}: {len(missing)} of the {span} points of the last {CYCLES} cycles are missing")
    rows = [slots[index] for index in reversed(range(span))]
    return {name: [table[name][row] for row in rows] for name in columns}

# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def fundamental(samples):
    """Peak amplitude of the fundamental of whole cycles at POINTS a cycle."""
    return abs(phasor(samples, POINTS))


def supply_ma(window):
    # a source that delivers current reads negative in ngspice
    return -1e3 * sum(window[SUPPLY]) / len(window[SUPPLY])


def check_settled(window, name, path):
    half = len(window[name]) // 2
    before = fundamental(window[name][:half])
    after = fundamental(window[name][half:])
    if after == 0 or abs(after - before) > SETTLE_TOL * after:
        raise Refused(f"{path}: {name} is not settled, {before:.6f} V then {after:.6f} V "
                      f"in the two halves of the window")


def figures(folder, freq):
    windows = {}
    for run, name in RUNS.items():
        path = folder / name
        windows[run] = read_window(path, freq)
        for side in DO:
            check_settled(windows[run], side, path)

    on, lo, off = windows["on"], windows["lo"], windows["off"]
    return {
        "drv_out_v":    min(fundamental(on[side]) for side in DO),
        "drv_out_lo_v": min(fundamental(lo[side]) for side in DO),
        "gate_swing_v": min(fundamental(on[side]) for side in GATE),
        "drv_pd_v":     max(fundamental(off[side]) for side in DO),
        "drv_ma":       supply_ma(on),
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        freq = number(environment("SIGNOFF_FREQ"), "SIGNOFF_FREQ")
        if freq <= 0:
            raise Refused(f"SIGNOFF_FREQ {freq:g} is not a frequency")
        values = figures(folder, freq)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"drv: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if name == "drv_ma" else f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
