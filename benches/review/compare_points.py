#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compare_points.py : two runs of a stepped bench against row margins
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from waveform import Refused, number  # noqa: E402

ROOT    = HERE.parents[1]
CONFIGS = [ROOT / "signoff/birta_tx.limits.toml", ROOT / "signoff/birta_tx.toml"]
LOG     = "command.log"
CODES   = 8
SHARE   = 0.1

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_figures(path):
    """Name to the list of values that one run printed."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise Refused(f"{path}: cannot read '{line.strip()}'")
        found.setdefault(match.group(1), []).append(number(match.group(2), f"{path}: {match.group(1)}"))
    return found


def point_name(folder):
    """Corner and band point of a run folder, without the parameter that the two sets differ in."""
    match = re.match(r"(\w+?_freq_[0-9.e+]+)", folder)
    if not match:
        raise Refused(f"{folder}: the folder name gives no corner and band point")
    return match.group(1)


def read_runs(folder):
    """Run point (CORNER_freq_HZ) to its figures, with each step between adjacent codes added."""
    runs = {}
    for log in sorted(folder.glob(f"*/{LOG}")):
        figures = read_figures(log)
        powers = [figures.get(f"pout_acw{code}_dbm", [None])[0] for code in range(CODES)]
        if None in powers:
            raise Refused(f"{log}: not every code's power is printed")
        figures["step_db"] = [high - low for low, high in zip(powers, powers[1:])]
        runs[point_name(log.parent.name)] = figures
    if not runs:
        raise Refused(f"{folder}: no run folder holds {LOG}")
    return runs

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def bench_rows(bench):
    """Figure to (limit, sense, corners) of the rows on bench; the step row also judges every step."""
    specs = []
    for path in CONFIGS:
        with path.open("rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    rows = {}
    for spec in specs:
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench or "samples" in spec:
            continue
        for sense in ("min", "max"):
            if sense in spec:
                rows.setdefault(figure, []).append((spec[sense], sense, spec.get("corners")))
    if "step_min_db" in rows:
        rows["step_db"] = rows["step_min_db"]
    if not rows:
        raise Refused(f"no row judges a figure of bench {bench}")
    return rows


def margin(values_at, limits):
    """Least distance of the figures from their limits, over the rows and their corners."""
    least = math.inf
    for limit, sense, corners in limits:
        for point, values in values_at.items():
            if corners and point.split("_freq_")[0] not in corners:
                continue
            for value in values:
                least = min(least, value - limit if sense == "min" else limit - value)
    return least


def compare(bench, reference, trial):
    """(figure, worst reference, worst trial, largest difference, a tenth of the margin) of every row figure.

    A row that the reference misses has no margin, and its tenth is None.
    """
    if set(reference) != set(trial):
        raise Refused(f"the runs cover different points: {sorted(set(reference) ^ set(trial))}")
    table = []
    for figure, limits in sorted(bench_rows(bench).items()):
        pairs, reference_at, trial_at = [], {}, {}
        for point in sorted(reference):
            if figure not in reference[point] or figure not in trial[point]:
                raise Refused(f"{point}: {figure} is missing from a run")
            old, new = reference[point][figure], trial[point][figure]
            if len(old) != len(new):
                raise Refused(f"{point}: {figure} has {len(old)} values in one run and {len(new)} in the other")
            pairs += list(zip(old, new))
            reference_at[point], trial_at[point] = old, new
        room = margin(reference_at, limits)
        worst = min if limits[0][1] == "min" else max
        table.append((figure, worst(old for old, _ in pairs), worst(new for _, new in pairs),
                      max(abs(new - old) for old, new in pairs), SHARE * room if room > 0 else None))
    return table


def main():
    parser = argparse.ArgumentParser(description="Compare two sets of runs of a stepped bench against a tenth of each row's margin.")
    parser.add_argument("bench")
    parser.add_argument("reference", type=Path, help="signoff sim output, spec/BENCH of the reference runs")
    parser.add_argument("trial", type=Path)
    options = parser.parse_args()
    try:
        table = compare(options.bench, read_runs(options.reference), read_runs(options.trial))
    except (Refused, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"compare_points: {error}")

    print("| figure | reference, worst | trial, worst | largest difference | a tenth of the margin |")
    print("|---|---|---|---|---|")
    inside = True
    for figure, old, new, difference, tenth in table:
        if tenth is None:
            print(f"| {figure} | {old:.4f} | {new:.4f} | {difference:.4f} | none, the row is missed |")
            continue
        inside &= difference <= tenth
        print(f"| {figure} | {old:.4f} | {new:.4f} | {difference:.4f} | {tenth:.4f} |")
    print("within a tenth of every margin" if inside else "OUTSIDE a tenth of a margin")
    sys.exit(0 if inside else 1)


if __name__ == "__main__":
    main()
