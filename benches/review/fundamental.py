# ---------------------------------------------------------------------------
# fundamental.py : fundamental, power and efficiency from chain runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

POINTS = 32
WINDOW = 8
VDD    = 1.2
RLOAD  = 100.0


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}


def fundamental(x):
    k = np.arange(len(x))
    return 2.0 * abs(np.sum(x * np.exp(-2j * np.pi * k / POINTS))) / len(x)


def dbm(watts):
    return 10.0 * np.log10(watts / 1e-3)


def window_figures(run, start, stop):
    cut = slice(start, stop)
    vout = run["v(rfout_p)"][cut] - run["v(rfout_n)"][cut]
    pout = fundamental(vout) ** 2 / (2.0 * RLOAD)
    supplies = [name for name in run if name.startswith("i(vdd")]
    pdc = {name: -VDD * np.mean(run[name][cut]) for name in supplies}
    return {
        "gate_p":  fundamental(run["v(g_p)"][cut]),
        "gate_n":  fundamental(run["v(g_n)"][cut]),
        "gate_dc": np.mean(run["v(g_p)"][cut]),
        "drv_in":  fundamental(run["v(di_p)"][cut]) if "v(di_p)" in run else np.nan,
        "drv_out": fundamental(run["v(do_p)"][cut]) if "v(do_p)" in run else np.nan,
        "pout":    pout,
        "pdc":     pdc,
    }


def on_grid(run):
    # ngspice interp can drop or double the last step, so place every
    # sample on the output grid by its time and refuse a gap in the windows
    step = np.median(np.diff(run["time"]))
    index = np.rint(run["time"] / step).astype(int)
    grid = {name: np.full(index[-1] + 1, np.nan) for name in run}
    for name in run:
        grid[name][index] = run[name]
    return grid


def volts(value):
    return "%7s" % "-" if np.isnan(value) else "%7.3f" % value


def figures(path):
    run = on_grid(load(path))
    span = WINDOW * POINTS
    stop = (len(run["time"]) - 1) // POINTS * POINTS
    while stop >= 2 * span and np.isnan(run["time"][stop - 2 * span:stop]).any():
        stop -= POINTS
    if stop < 2 * span:
        raise ValueError("%s: no two whole windows" % path)
    last = window_figures(run, stop - span, stop)
    before = window_figures(run, stop - 2 * span, stop - span)
    last["settle_db"] = dbm(last["pout"]) - dbm(before["pout"])
    last["cycles"] = stop // POINTS
    return last


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def main(folder):
    rows = {}
    for path in sorted(Path(folder).glob("*.dat")):
        drive, *corner, units = path.stem.split("_")
        if not units.isdigit():
            continue
        rows[(drive, "_".join(corner), int(units))] = figures(path)

    header = ("drive", "corner", "units", "cycles", "gate P", "gate N", "gate dc",
              "pout dBm", "settle dB", "stage mW", "drv mW", "DE %", "drv in", "drv out")
    print("%-6s %-8s %5s %6s %7s %7s %7s %9s %9s %8s %7s %6s %7s %7s" % header)
    for (drive, corner, units), fig in sorted(rows.items()):
        stage = fig["pdc"].get("i(vdd)", 0.0)
        driver = fig["pdc"].get("i(vddd)", 0.0)
        efficiency = 100.0 * fig["pout"] / (stage + driver)
        print("%-6s %-8s %5d %6d %7.3f %7.3f %7.3f %9.2f %9.3f %8.2f %7.2f %6.1f %s %s" % (
            drive, corner, units, fig["cycles"], fig["gate_p"], fig["gate_n"],
            fig["gate_dc"], dbm(fig["pout"]), fig["settle_db"],
            1e3 * stage, 1e3 * driver, efficiency, volts(fig["drv_in"]), volts(fig["drv_out"])))

    print()
    print("%-6s %-8s %9s" % ("drive", "corner", "step dB"))
    for (drive, corner, units), fig in sorted(rows.items()):
        below = rows.get((drive, corner, units - 1))
        if units == 8 and below:
            print("%-6s %-8s %9.3f" % (drive, corner,
                                       dbm(fig["pout"]) - dbm(below["pout"])))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "/tmp/birta_review")
