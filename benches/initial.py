#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# initial.py : driven initial state table from settle runs
# ---------------------------------------------------------------------------

import argparse
import hashlib
import re
import sys
from pathlib import Path

from tran import POINTS, read_run, segments
from waveform import Refused, number

ROOT   = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "benches/initial.csv"
DATA   = "settle.dat"
DECK   = "run.sp"
FIELDS = "drive,corner,code,node,volts"

BENCHES = {"settle": "sine", "settlelo": "square"}
CODES   = (0, 7)
UNITS   = 8
FINAL   = 40
LEAST   = 100

# a node that still moves by this much over the last FINAL cycles is not settled
SETTLED_V = 0.005

# The slow nodes of the top under drive: the gate nets behind their feedback
# resistors, the tank's centre tap, the driver's self-biased inputs and its
# outputs, which shift by about 100 mV when the drive starts and reach the
# gate nets through the coupling capacitors, and the source nodes of every
# unit that is off, which float on their input devices.
NODES = ["lct", "xdut.do_p", "xdut.do_n", "xdut.xdrv.a_p", "xdut.xdrv.a_n",
         "xdut.xarray.g_p", "xdut.xarray.g_n"]


def nodes_at(code):
    off = [f"xdut.xarray.xu{unit}.{side}" for unit in range(code + 1, UNITS) for side in ("sp", "sn")]
    return NODES + off


def probe(node):
    return f"v({node})"

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def run_point(folder):
    """Drive, corner and band point of a signoff run folder (BENCH/CORNER_freq_HZ)."""
    drive = BENCHES.get(folder.parent.name)
    if drive is None:
        raise Refused(f"{folder}: not a run of the benches {', '.join(sorted(BENCHES))}")
    match = re.fullmatch(r"(\w+?)_freq_(\S+)", folder.name)
    if not match:
        raise Refused(f"{folder}: the folder name gives no corner and band point")
    return drive, match.group(1), number(match.group(2), f"{folder}: band point")


def run_vdd(folder):
    path = folder / DECK
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise Refused(f"{path}: no .param vdd")
    return number(found[-1], f"{path}: vdd")


def settled(folder, freq, vdd):
    """(code, node) to the node's level at the start of a cycle, over the last FINAL cycles of the code, for CODES.

    The level at the start of a cycle, and not the cycle's mean, is what a run
    that starts at t = 0 needs: the charge of a coupling capacitor is set by
    the levels on both its sides at that instant, and the square's RFIN starts
    at a rail.
    """
    path = folder / DATA
    wanted = sorted({probe(node) for code in CODES for node in nodes_at(code)})
    table = read_run(path, freq, extra=wanted)
    if table["time"][0] != 0:
        raise Refused(f"{path}: the first sample is not at t = 0, so the start of a cycle is not known")
    spans = {code: (first, end) for code, first, end in segments(table, vdd)}

    levels = {}
    for code in CODES:
        if code not in spans:
            raise Refused(f"{path}: no stretch of code {code}")
        first, end = spans[code]
        starts = [row for row in range(first, end) if row % POINTS == 0]
        if len(starts) < max(LEAST, FINAL):
            raise Refused(f"{path}: code {code} holds {len(starts)} cycles, fewer than {LEAST}")
        starts = starts[-FINAL:]
        for node in nodes_at(code):
            samples = [table[probe(node)][row] for row in starts]
            if max(samples) - min(samples) > SETTLED_V:
                raise Refused(f"{path}: {node} at code {code} moves {1e3 * (max(samples) - min(samples)):.2f} mV "
                              f"over the last {FINAL} cycles, more than {1e3 * SETTLED_V:g} mV")
            levels[code, node] = sum(samples) / FINAL
    return levels


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def digest(netlist):
    """Hash of a netlist without its comment lines, which name the bench."""
    if not netlist.is_file():
        return "none"
    lines = [line for line in netlist.read_text().split("\n") if not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:12]


def table_text(folders):
    rows, seen, sources = [], {}, []
    for folder in folders:
        drive, corner, freq = run_point(folder)
        if (drive, corner) in seen:
            raise Refused(f"{folder}: the {drive} drive at {corner} is also given by {seen[drive, corner]}")
        seen[drive, corner] = folder
        levels = settled(folder, freq, run_vdd(folder))
        netlist = folder / "cells.spice"
        sources.append(f"#   {folder.parent.name} {corner} {freq:.6g} Hz, cells.spice sha256 {digest(netlist)}")
        rows += [(drive, corner, code, node, volts) for (code, node), volts in levels.items()]

    lines = ["# Generated by benches/initial.py from these settle runs; do not edit.", *sources, FIELDS]
    lines += [f"{drive},{corner},{code},{node},{volts:.5f}" for drive, corner, code, node, volts in sorted(rows)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the driven initial state of the stepped benches from settle runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders, spec/settle/CORNER_freq_HZ or spec/settlelo/...")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args()
    try:
        text = table_text(options.runs)
        options.out.write_text(text)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"initial: {error}")


if __name__ == "__main__":
    main()
