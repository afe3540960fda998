#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# arrival.py : RF arrival phase at the gates of each unit
# ---------------------------------------------------------------------------

import cmath
import math
import re
import sys
from pathlib import Path

from waveform import NUMBER, Refused, environment, number

CELL     = "birta_array"
INSTANCE = "xdut"
UNITS    = range(8)
TRIMS    = range(4)
SIDES    = ("p", "n")
FREQ_TOL = 1e-6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def net(node):
    """Net of a node: Magic names the pieces of an rc-extracted net NET__*."""
    return node.split("__")[0].lower()


def quantity(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise Refused(f"{where}: '{text}' is not a quantity")
    return number(match[1], where) * SCALE.get(match[2], 1.0)


def read_cell(path, cell=CELL):
    """Ports and elements of one subcircuit. An element is (name, nodes, model, parameters).

    A resistor or capacitor line gives the model "r" or "c" and its value as
    the parameter "value".
    """
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if ports is not None:
                raise Refused(f"{path}: subcircuit {cell} is defined twice")
            ports, inside = [word.lower() for word in words[2:]], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] in "rc":
            if len(words) != 4:
                raise Refused(f"{path}: '{line.strip()}' is not a two-node {keyword[0].upper()}")
            elements.append((words[0], words[1:3], keyword[0], {"value": words[3]}))
        elif inside and keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 2:
                raise Refused(f"{path}: element {words[0]} has no nodes")
            elements.append((words[0], fields[:-1], fields[-1].lower(), settings))
        elif inside:
            raise Refused(f"{path}: '{line.strip()}' is not an X, R or C line")
    if ports is None:
        raise Refused(f"{path}: no subcircuit {cell}")
    if inside:
        raise Refused(f"{path}: subcircuit {cell} has no .ends")
    return ports, elements


def gate_net(elements, side):
    """The net on the far plate of Cs, the one cap_cmim that IN_P or IN_N feeds."""
    found = {net(other) for _, nodes, model, _ in elements if model == "cap_cmim" and len(nodes) == 2
             for node, other in (nodes, nodes[::-1]) if net(node) == f"in_{side}"}
    if len(found) != 1:
        raise Refused(f"IN_{side.upper()} feeds {len(found)} nets through a cap_cmim, expected one")
    return found.pop()


def mos(elements):
    """MOS devices as (name, drain, gate, source, width in um)."""
    devices = []
    for name, nodes, model, settings in elements:
        if not re.search(r"nmos|pmos", model):
            continue
        if len(nodes) != 4:
            raise Refused(f"{name}: {len(nodes)} nodes, expected 4")
        if "w" not in settings:
            raise Refused(f"{name}: no width")
        width = quantity(settings["w"], name) * 1e6
        multiplier = quantity(settings.get("m", "1"), name)
        if width <= 0 or multiplier <= 0:
            raise Refused(f"{name}: width {width:g} um, m {multiplier:g}")
        devices.append((name, nodes[0], nodes[1], nodes[2], width * multiplier))
    return devices


def unit_gates(path):
    """{(side, unit): [(gate node, width)]} of the input devices of each unit.

    Unit k is found by its own enables: its input NMOS reach VSS through a
    switch that EN<k> drives, its input PMOS reach VDD through one that ENB<k>
    drives. Devices whose channel touches a gate net (the trim switches) are
    not inputs.
    """
    ports, elements = read_cell(path)
    devices = mos(elements)

    owner = {}
    for name, drain, gate, source, _ in devices:
        match = re.fullmatch(r"(en|enb)(\d+)", net(gate))
        if match and net(gate) in ports:
            for node in (drain, source):
                owner.setdefault(net(node), set()).add((match[1], int(match[2])))

    gates = {}
    for side in SIDES:
        wanted = gate_net(elements, side)
        for name, drain, gate, source, width in devices:
            if net(gate) != wanted:
                continue
            switches = owner.get(net(drain), set()) | owner.get(net(source), set())
            if len(switches) != 1:
                raise Refused(f"{name}: gate on {wanted}, but its channel reaches {len(switches)} enable switches")
            (kind, unit), = switches
            gates.setdefault((side, unit), {}).setdefault(kind, []).append((gate, width))

    found = sorted({unit for _, unit in gates})
    if found != list(UNITS):
        raise Refused(f"{path}: input devices of units {found}, expected {UNITS[0]} to {UNITS[-1]}")
    result = {}
    for side in SIDES:
        for unit in UNITS:
            kinds = gates.get((side, unit), {})
            for kind in ("en", "enb"):
                if kind not in kinds:
                    raise Refused(f"{path}: unit {unit} has no input device of side {side.upper()} behind {kind.upper()}{unit}")
            result[side, unit] = kinds["en"] + kinds["enb"]
    return result

# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def read_raw(path, kind="complex"):
    """{vector: value} of a one-point ngspice raw file in ascii, complex (ac) or real (op)."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, colon, text = lines[row].partition(":")
        if not colon:
            raise Refused(f"{path}:{row + 1}: '{lines[row]}' is not a header line")
        header[key.strip().lower()] = text.strip()
        row += 1
    if row == len(lines):
        raise Refused(f"{path}: no line 'Variables:'")
    if header.get("flags", "").split() != [kind]:
        raise Refused(f"{path}: flags '{header.get('flags', '')}', expected {kind}")
    if not re.fullmatch(r"\d+", header.get("no. variables", "")) or header.get("no. points") != "1":
        raise Refused(f"{path}: {header.get('no. points', 'no')} points of {header.get('no. variables', 'no')} vectors, expected one point")
    count = int(header["no. variables"])

    names = []
    for k in range(count):
        row += 1
        words = lines[row].split() if row < len(lines) else []
        if len(words) != 3 or words[0] != str(k):
            raise Refused(f"{path}:{row + 1}: not vector {k}")
        names.append(words[1].lower())
    if len(set(names)) != count:
        raise Refused(f"{path}: a vector is given twice")
    row += 1
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise Refused(f"{path}:{row + 1}: no line 'Values:' after the vectors")

    words = " ".join(lines[row + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise Refused(f"{path}: {len(words) - 1} values for {count} vectors")
    values = {}
    for name, word in zip(names, words[1:]):
        parts = [number(part, f"{path} {name}") for part in word.split(",")]
        if len(parts) != (2 if kind == "complex" else 1):
            raise Refused(f"{path}: {name} = '{word}' is not a {kind} value")
        values[name] = complex(*parts) if kind == "complex" else parts[0]
    return values

# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def circular_range(phases):
    """Width of the shortest arc that holds every phase, in degrees."""
    ordered = sorted(wrapped(phase) for phase in phases)
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    gaps.append(ordered[0] + 360.0 - ordered[-1])
    return 360.0 - max(gaps)


def arrival(values, gates, side, path):
    """Phase of the width-weighted mean gate voltage of a unit, against its drive."""
    drive = values.get(f"v(drive_{side})")
    if not drive:
        raise Refused(f"{path}: no drive v(drive_{side})")
    total = 0j
    for node, width in gates:
        name = f"v({INSTANCE}.{node.lower()})"
        if name not in values:
            raise Refused(f"{path}: no vector {name}")
        total += width * values[name] / drive
    if abs(total) == 0:
        raise Refused(f"{path}: no signal at the gates {gates[0][0]} and the rest")
    return math.degrees(cmath.phase(total))


def run_phases(path, gates, freq):
    """{side: [arrival phase of each unit]} of one run."""
    values = read_raw(path)
    if "frequency" not in values or abs(values["frequency"].real - freq) > FREQ_TOL * freq:
        raise Refused(f"{path}: not a run at SIGNOFF_FREQ {freq:g} Hz")
    return {side: [arrival(values, gates[side, unit], side, path) for unit in UNITS] for side in SIDES}


def figures(folder, freq):
    gates = unit_gates(folder / "cells.spice")
    phases = {trim: run_phases(folder / f"arrival_trim{trim}.raw", gates, freq) for trim in TRIMS}
    spread = {(trim, side): circular_range(phases[trim][side]) for trim in TRIMS for side in SIDES}
    worst_trim, _ = max(spread, key=spread.get)

    result = {
        "spread_deg":   max(spread.values()),
        "spread_p_deg": max(spread[trim, "p"] for trim in TRIMS),
        "spread_n_deg": max(spread[trim, "n"] for trim in TRIMS),
        "worst_trim":   worst_trim,
    }
    for trim in TRIMS:
        result[f"spread_trim{trim}_deg"] = max(spread[trim, side] for side in SIDES)
    for side in SIDES:
        for unit, phase in zip(UNITS, phases[worst_trim][side]):
            result[f"phase_{side}{unit}_deg"] = phase
    return result


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        freq = number(environment("SIGNOFF_FREQ"), "SIGNOFF_FREQ")
        values = figures(folder, freq)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"arrival: {error}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
