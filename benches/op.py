#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# op.py : power-down figures and transient fallbacks of bench op
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from waveform import Refused, environment, number

CODES    = range(8)
STARTS   = ("vss", "vdd")
LOW      = (0, 7, "mid")
POINTS   = [(1, code, start) for code in CODES for start in STARTS] + [LOW]
FIGURES  = {1: "ipd_ua", 0: "iq_ma"}
HELD     = "held_mv"
MARKER   = re.compile(r"op_point pd=(\d) code=(\d) start=(\w+)")
FIGURE   = re.compile(r"(ipd_ua|iq_ma|held_mv) = (\S+)")
FALLBACK = "Transient op started"
END      = "op_end"


def label(point):
    pd, code, start = point
    return f"pd={pd} code={code} start={start}"

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

class Point:
    def __init__(self):
        self.value = None
        self.held = None
        self.fallback = False


def read_log(path):
    """Figures and fallback of each operating point, keyed by (pd, code, start)."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    found = {}
    point = None
    ended = False

    for row, line in enumerate(path.read_text().split("\n"), start=1):
        text = line.strip()
        where = f"{path.name}:{row}"
        ours = text.startswith(("op_point", END, HELD, *FIGURES.values())) or FALLBACK in text
        if ended and ours:
            raise Refused(f"{where}: '{text}' after {END}")

        if text.startswith("op_point"):
            match = MARKER.fullmatch(text)
            if not match:
                raise Refused(f"{where}: unreadable marker '{text}'")
            key = (int(match[1]), int(match[2]), match[3])
            if key not in POINTS:
                raise Refused(f"{where}: unknown point {label(key)}")
            if key in found:
                raise Refused(f"{where}: point {label(key)} is given twice")
            close(found, point)
            point = key
            found[point] = Point()

        elif text == END:
            close(found, point)
            ended = True

        elif text.startswith(tuple(FIGURES.values())):
            match = FIGURE.fullmatch(text)
            if not match:
                raise Refused(f"{where}: unreadable figure '{text}'")
            if point is None:
                raise Refused(f"{where}: figure before the first marker")
            if match[1] != FIGURES[point[0]]:
                raise Refused(f"{where}: {match[1]} at point {label(point)}")
            if found[point].value is not None:
                raise Refused(f"{where}: second figure at point {label(point)}")
            found[point].value = number(match[2], where)

        elif text.startswith(HELD):
            match = FIGURE.fullmatch(text)
            if not match or match[1] != HELD:
                raise Refused(f"{where}: unreadable figure '{text}'")
            if point is None:
                raise Refused(f"{where}: {HELD} before the first marker")
            if point[0] != 1:
                raise Refused(f"{where}: {HELD} at point {label(point)}")
            if found[point].value is None:
                raise Refused(f"{where}: {HELD} before {FIGURES[1]} at point {label(point)}")
            if found[point].held is not None:
                raise Refused(f"{where}: second {HELD} at point {label(point)}")
            found[point].held = number(match[2], where)
            if found[point].held < 0:
                raise Refused(f"{where}: negative {HELD} at point {label(point)}")

        elif FALLBACK in text:
            if point is None:
                raise Refused(f"{where}: transient op before the first marker")
            found[point].fallback = True

    if not ended:
        raise Refused(f"{path}: cut short, no {END}")
    missing = [label(key) for key in POINTS if key not in found]
    if missing:
        raise Refused(f"{path}: no point {', '.join(missing)}")
    return found


def close(found, point):
    if point is None:
        return
    if found[point].value is None:
        raise Refused(f"no figure after the marker of point {label(point)}")
    if point[0] == 1 and found[point].held is None:
        raise Refused(f"no {HELD} after the figure of point {label(point)}")

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def spread_pct(first, second):
    least = min(abs(first), abs(second))
    if least == 0:
        raise Refused(f"power-down currents {first} and {second} uA leave no spread")
    return 100 * abs(first - second) / least


def figures(found):
    fallen = [label(key) for key in POINTS if key[0] == 1 and found[key].fallback]
    if fallen:
        raise Refused(f"transient op fallback with PD high at {', '.join(fallen)}")
    spreads = [spread_pct(found[1, code, "vss"].value, found[1, code, "vdd"].value) for code in CODES]
    held = [found[key].held for key in POINTS if key[0] == 1]
    return {"ipd_spread_pct": max(spreads), "pd_held_mv": max(held), "op_low_fallback": int(found[LOW].fallback)}


def main():
    try:
        values = figures(read_log(Path(environment("SIGNOFF_DIR")) / "run.log"))
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"op: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
