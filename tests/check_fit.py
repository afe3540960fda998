# ---------------------------------------------------------------------------
# check_fit.py : birta fit against the numpy refit
# ---------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refit

ROOT    = Path(__file__).resolve().parents[1]
RL      = 100.0
DB_TOL  = 1e-6
R0_TOL  = 1e-4
TIMEOUT = 120
LINE    = re.compile(r"^([a-z0-9_]+) += +(\S+)$")
NAMES   = ["p0_dbm", "r0_ohm", "fit_err_db", "fit_err_code"]


class Disagree(Exception):
    pass

# ---------------------------------------------------------------------------
# birta fit
# ---------------------------------------------------------------------------

def run_birta(tclsh, birta, path):
    command = [tclsh, str(birta), "fit", str(path), "-rl", "%g" % RL]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Disagree(f"birta fit ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        first = (done.stderr.strip().splitlines() or ["no message"])[0]
        raise Disagree(f"birta fit exited {done.returncode}: {first}")
    return parse(done.stdout)


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            raise Disagree(f"unparsed line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise Disagree(f"{name} given twice")
        try:
            figures[name] = int(value) if name == "fit_err_code" else float(value)
        except ValueError:
            raise Disagree(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise Disagree(f"{name} is not finite: {value}")
    for name in NAMES:
        if name not in figures:
            raise Disagree(f"no {name} in the output")
    return figures

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def bound_of(codes, r0_ohm):
    # x counts as at a bound when its curve is within DB_TOL of the bound's
    # curve at every code. Near x = 0 no search can reach 1e-4 relative.
    x = r0_ohm / RL
    u = min(x / (1.0 + x), refit.U_MAX)
    for bound, u_bound in ((0.0, 0.0), (refit.X_MAX, refit.U_MAX)):
        if np.max(np.abs(refit.shape(codes, u) - refit.shape(codes, u_bound))) < DB_TOL:
            return bound
    return None


def compare(path, figures):
    codes, powers = refit.read_table(path)
    fit = refit.refit(codes, powers, RL)
    faults = []
    notes = [f"fit_err_db {fit.fit_err_db:.6g} at code {fit.fit_err_code}"]

    for name in ("p0_dbm", "fit_err_db"):
        if abs(figures[name] - getattr(fit, name)) > DB_TOL:
            faults.append(f"{name} {figures[name]:.9g} against {getattr(fit, name):.9g} from the refit")

    # Codes whose size is within DB_TOL of the largest are a tie, and birta
    # may name any of them.
    sizes = np.abs(fit.errors)
    ties = sorted(int(code) for code in codes[sizes >= fit.fit_err_db - DB_TOL])
    if figures["fit_err_code"] not in ties:
        faults.append(f"fit_err_code {figures['fit_err_code']} against {fit.fit_err_code} from the refit")
    elif len(ties) > 1:
        notes.append("fit_err_code tied among codes " + " ".join(map(str, ties)))

    bound = bound_of(codes, fit.r0_ohm)
    if not 0.0 <= figures["r0_ohm"] <= refit.X_MAX * RL * (1.0 + R0_TOL):
        faults.append(f"r0_ohm {figures['r0_ohm']:.9g} is outside 0 to {refit.X_MAX:g} RL")
    elif bound is not None and bound_of(codes, figures["r0_ohm"]) == bound:
        notes.append(f"r0 not compared, x at its bound {bound:g} on both sides")
    elif abs(figures["r0_ohm"] - fit.r0_ohm) > R0_TOL * max(abs(figures["r0_ohm"]), abs(fit.r0_ohm)):
        faults.append(f"r0_ohm {figures['r0_ohm']:.9g} against {fit.r0_ohm:.9g} from the refit")

    return faults, notes

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="compare birta fit with the numpy refit")
    parser.add_argument("--birta", type=Path, default=ROOT / "bin/birta")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests/cases")
    args = parser.parse_args(argv)

    tclsh = shutil.which("tclsh")
    paths = sorted(args.cases.glob("fit_ok_*.csv"))
    trouble = []
    if tclsh is None:
        trouble.append("tclsh is not on the PATH")
    if not args.birta.is_file():
        trouble.append(f"{args.birta} does not exist")
    if not paths:
        trouble.append(f"no fit_ok_*.csv in {args.cases}")
    if trouble:
        for line in trouble:
            print(f"check-fit: {line}")
        print("check-fit: FAIL")
        return 1

    failed = 0
    for path in paths:
        case = path.stem
        try:
            faults, notes = compare(path, run_birta(tclsh, args.birta, path))
        except (Disagree, ValueError) as error:
            faults, notes = [str(error)], []
        if faults:
            failed += 1
            for fault in faults:
                print(f"check-fit: disagree: {case}: {fault}")
        else:
            print(f"check-fit: {case}: agree" + "".join(f", {note}" for note in notes))

    if failed:
        print("check-fit: FAIL")
        return 1
    print(f"check-fit: {len(paths)} cases agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
