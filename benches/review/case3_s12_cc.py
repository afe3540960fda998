#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# case3_s12_cc.py : output-stage S12 against neutralization Cc
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
REPO    = HERE.parents[1]
WORK    = Path(os.environ.get("CASE3_WORK", "/tmp/case3"))
PDK     = "ihp-sg13g2"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK
UNIT    = REPO / "build/netlist/birta_unit.spice"
FREQ    = 2.4425e9
LIMIT   = -30.0
RUNS    = 2

SCALES  = [0.0, 0.73, 0.86, 0.93, 1.0, 1.07, 1.14, 1.27, 1.40, 1.55]
CODES   = [8, 1]
BALUN   = [0.0, 1.0]

CORNERS = {
    "tt":      {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "temp": 27},
    "ff_cold": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "temp": -40},
}

# cmim_core at cap_typ, fF per um2 and fF per um of perimeter
CAREA   = 1.5
CPERIM  = 0.04

# ---------------------------------------------------------------------------
# Scaled unit netlists
# ---------------------------------------------------------------------------

def cmim_ff(side):
    return CAREA * side * side + CPERIM * 4 * side


def cmim_side(target_ff):
    a, b, c = CAREA, 4 * CPERIM, -target_ff
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def drawn_side():
    match = re.search(r"^XCCP .*cap_cmim w=([\d.]+)u l=([\d.]+)u", UNIT.read_text(), re.M)
    width, length = float(match.group(1)), float(match.group(2))
    assert width == length, "Cc is not drawn square"
    return width


def scaled_unit(scale):
    # Solve the side for the capacitance, not the area, so that the
    # perimeter term (about 4 % of Cc) scales too. Zero drops both caps.
    side = drawn_side()
    path = WORK / "units" / f"birta_unit_cc{scale:.2f}.spice"
    text = UNIT.read_text()
    if scale == 0:
        text = re.sub(r"^XCC[PN] .*\n", "", text, flags=re.M)
        new_side = 0.0
    else:
        new_side = cmim_side(scale * cmim_ff(side))
        text = re.sub(rf"w={side}u l={side}u", f"w={new_side:.4f}u l={new_side:.4f}u", text)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, new_side

# ---------------------------------------------------------------------------
# Deck variants and runs
# ---------------------------------------------------------------------------

def variant(deck, corner, unit, rundir):
    setup = CORNERS[corner]
    text = (HERE / deck).read_text()
    text = re.sub(r"mos_tt\b", setup["mos"], text)
    text = re.sub(r"cap_typ\b", setup["cap"], text)
    text = re.sub(r"res_typ\b", setup["res"], text)
    text = re.sub(r"^\.temp .*$", f".temp {setup['temp']}", text, flags=re.M)
    text = text.replace("../../build/netlist/birta_unit.spice", str(unit))
    text = text.replace(".include case3_stage.inc", f".include {HERE / 'case3_stage.inc'}")
    text = text.replace("wrdata /tmp/case3/", f"wrdata {rundir}/")
    return text


def run(deck, corner, scale, unit):
    rundir = WORK / "runs" / f"{Path(deck).stem}_{corner}_cc{scale:.2f}"
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", rundir / ".spiceinit")
    (rundir / "deck.cir").write_text(variant(deck, corner, unit, rundir))

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=PDK, OMP_NUM_THREADS="1")
    with open(rundir / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=rundir, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (rundir / "ngspice.log").read_text()
    if status or re.search(r"^\s*error", text, re.I | re.M):
        sys.exit(f"{rundir}: ngspice failed, see ngspice.log")
    return rundir

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def read_wrdata(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    data = {"frequency": rows[:, 0]}
    for k in range(1, len(names), 2):
        data[names[k]] = rows[:, k] + 1j * rows[:, k + 1]
    return data


def at_freq(data, key):
    index = int(np.argmin(abs(data["frequency"] - FREQ)))
    return complex(data[key][index])


def mixed_mode(data):
    # Ports 1, 2 are RFIN_P, RFIN_N and ports 3, 4 are RFOUT_P, RFOUT_N.
    s = lambda i, j: at_freq(data, f"s_{i}_{j}")
    sdd21 = 0.5 * (s(3, 1) - s(3, 2) - s(4, 1) + s(4, 2))
    sdd12 = 0.5 * (s(1, 3) - s(1, 4) - s(2, 3) + s(2, 4))
    return sdd21, sdd12


def db(x):
    return 20 * math.log10(abs(x))


def null(scales, values):
    # smallest |S12| on the complex segments between neighbouring scales
    best = (abs(values[0]), scales[0])
    for (s0, v0), (s1, v1) in zip(zip(scales, values), zip(scales[1:], values[1:])):
        step = v1 - v0
        t = min(1.0, max(0.0, -(v0.conjugate() * step).real / abs(step) ** 2))
        best = min(best, (abs(v0 + t * step), s0 + t * (s1 - s0)))
    return best[1], 20 * math.log10(best[0])


def crossings(scales, values):
    # S12 is close to linear in Cc as a complex number, so the -30 dB point
    # is found on the complex segment between neighbouring scales.
    found = []
    level = 10 ** (LIMIT / 20)
    for (s0, v0), (s1, v1) in zip(zip(scales, values), zip(scales[1:], values[1:])):
        if (abs(v0) > level) == (abs(v1) > level):
            continue
        lo, hi = 0.0, 1.0
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if (abs(v0 + mid * (v1 - v0)) > level) == (abs(v0) > level):
                lo = mid
            else:
                hi = mid
        found.append(s0 + lo * (s1 - s0))
    return found

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    WORK.mkdir(parents=True, exist_ok=True)
    side = drawn_side()
    print(f"drawn Cc side {side} um, {cmim_ff(side):.2f} fF at cap_typ")

    units = {scale: scaled_unit(scale) for scale in SCALES}
    jobs = [("case3_s12_sp.cir", corner, scale) for corner in CORNERS for scale in SCALES]
    jobs += [("case3_s12_balun.cir", "tt", scale) for scale in BALUN]
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        dirs = dict(zip(jobs, pool.map(lambda job: run(*job, units[job[2]][0]), jobs)))

    # sweep table
    results = {}
    print(f"\nSdd at {FREQ / 1e9} GHz, four 50 ohm ports, mixed mode")
    print(f"{'corner':<8} {'units':>5} {'scale':>6} {'side um':>8} {'Cc typ':>7} {'S21 dB':>7} {'S12 dB':>7}")
    for corner in CORNERS:
        for code in CODES:
            for scale in SCALES:
                data = read_wrdata(dirs[("case3_s12_sp.cir", corner, scale)] / f"s12_sp_{code}.dat")
                sdd21, sdd12 = mixed_mode(data)
                results[(corner, code, scale)] = (sdd21, sdd12)
                new_side = units[scale][1]
                print(f"{corner:<8} {code:>5} {scale:>6.2f} {new_side:>8.3f} "
                      f"{cmim_ff(new_side) if scale else 0:>7.2f} {db(sdd21):>7.2f} {db(sdd12):>7.2f}")

    # -30 dB crossings
    print(f"\nCc scales where S12 crosses {LIMIT} dB (linear complex interpolation)")
    for corner in CORNERS:
        for code in CODES:
            values = [results[(corner, code, scale)][1] for scale in SCALES]
            best, floor = null(SCALES, values)
            marks = ", ".join(f"{x:.3f} ({x / best - 1:+.1%} of null)"
                              for x in crossings(SCALES, values)) or "none"
            print(f"{corner:<8} {code:>5}  null {best:.3f} at {floor:.1f} dB  crossings {marks}")

    # balun check
    print("\nIdeal balun against mixed mode, tt")
    print(f"{'units':>5} {'scale':>6} {'S21 balun':>22} {'S21 mixed':>22} {'S12 balun':>22} {'S12 mixed':>22}")
    for code in CODES:
        for scale in BALUN:
            data = read_wrdata(dirs[("case3_s12_balun.cir", "tt", scale)] / f"s12_balun_{code}.dat")
            s21, s12 = at_freq(data, "s_2_1"), at_freq(data, "s_1_2")
            m21, m12 = results[("tt", code, scale)]
            fmt = lambda z: f"{z.real:+.5f}{z.imag:+.5f}j"
            print(f"{code:>5} {scale:>6.2f} {fmt(s21):>22} {fmt(m21):>22} {fmt(s12):>22} {fmt(m12):>22}")


if __name__ == "__main__":
    main()
