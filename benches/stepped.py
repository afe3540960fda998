#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stepped.py : transient deck run from its driven initial state
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from tran import flat_name
from waveform import Refused, environment, number

ROOT    = Path(__file__).resolve().parents[1]
INITIAL = ROOT / "benches/initial.csv"
FIELDS  = ["drive", "corner", "code", "node", "volts"]
DRIVES  = ("sine", "square")
DECK    = "run.sp"
LOG     = "run.log"

# ngspice reports a failed analysis, a bad line or an initial condition on a
# node that the netlist lacks in words like these, and still exits 0 in batch
# mode
TROUBLE = re.compile(r"\berror\b|\baborted\b|timestep too small|non-existent node", re.IGNORECASE)

# ---------------------------------------------------------------------------
# Initial state
# ---------------------------------------------------------------------------

def read_initial(path, drive, corner, code, vdd):
    """Node to volts of one drive, corner and code of the table."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != FIELDS:
        raise Refused(f"{path}: the header is not {','.join(FIELDS)}")

    found = {}
    for row in rows[1:]:
        if len(row) != len(FIELDS):
            raise Refused(f"{path}: '{','.join(row)}' has {len(row)} fields, not {len(FIELDS)}")
        row_drive, row_corner, row_code, node, volts = (field.strip() for field in row)
        if row_drive not in DRIVES or not re.fullmatch(r"[0-7]", row_code) or not node:
            raise Refused(f"{path}: '{','.join(row)}' names no drive, code or node")
        value = number(volts, f"{path}: {row_corner} {node}")
        if not -vdd <= value <= 2 * vdd:
            raise Refused(f"{path}: {row_corner} {node} at {value:g} V lies outside {-vdd:g} to {2 * vdd:g} V")
        if (row_drive, row_corner, int(row_code)) != (drive, corner, code):
            continue
        if node in found:
            raise Refused(f"{path}: {drive} {corner} code {code} gives {node} twice")
        found[node] = value

    if not found:
        raise Refused(f"{path}: no initial state for the {drive} drive at {corner}, code {code}")
    return found

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def defined_cells(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def flat_node(node, flat):
    """A node below XDUT, as the extraction names it when the top is flat."""
    return flat_name(f"v({node})")[2:-1] if flat else node


def cell_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a cell name")
    return text


def with_dut(lines, dut):
    """The lines with the XDUT instance calling dut, its continuation lines joined."""
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:1]] == ["xdut"]]
    if len(starts) != 1:
        raise Refused(f"the deck has {len(starts)} XDUT instances, not one")
    first = last = starts[0]
    while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
        last += 1
    words = " ".join(line.lstrip().lstrip("+") for line in lines[first:last + 1]).split()
    cell = max(index for index, word in enumerate(words) if "=" not in word)
    if cell < 2:
        raise Refused(f"the deck's XDUT instance '{' '.join(words)}' names no cell")
    words[cell] = dut
    return lines[:first] + [" ".join(words)] + lines[last + 1:]


def deck_body(text, flat, dut=None):
    """The deck without its own cells, which the netlist and the header give, with probes as the netlist names them."""
    kept, skipping = [], None
    for line in text.split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".subckt":
            skipping = words[1] if len(words) > 1 else "a cell"
            continue
        if keyword == ".end":
            continue
        kept.append(line)
    if skipping:
        raise Refused(f"the deck's copy of {skipping} has no .ends")
    if dut:
        kept = with_dut(kept, dut)
    body = "\n".join(kept)
    return re.sub(r"v\((xdut\.[^)\s]+)\)", lambda match: f"v({flat_node(match.group(1), flat)})", body)


def write_deck(folder, deck, header, netlist, initial, dut=None):
    header_text = header.read_text()
    netlist_text = netlist.read_text()
    cells = defined_cells(netlist_text)
    if not cells:
        raise Refused(f"{netlist}: defines no cell")
    if dut and dut.lower() not in cells:
        raise Refused(f"{netlist}: defines no cell {dut}")
    flat = len(cells) == 1
    settings = [line for line in header_text.split("\n") if re.match(r"\s*\.param\s", line, re.IGNORECASE)]

    start = " ".join(f"v({flat_node(node, flat)})={volts:.6f}" for node, volts in sorted(initial.items()))
    text = "\n".join([
        header_text.rstrip("\n"),
        f".include {netlist}",
        deck_body(deck.read_text(), flat, dut),
        "* driven initial state, from benches/initial.csv",
        f".ic {start}",
        "* supply and band point of this run after the deck's defaults",
        *settings,
        ".end",
        "",
    ])
    path = folder / DECK
    path.write_text(text)
    return path

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def simulate(folder, deck):
    log = folder / LOG
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise Refused(f"ngspice exited with {done.returncode}, see {log}")
    trouble = [line.strip() for line in text.split("\n") if TROUBLE.search(line)]
    if trouble:
        raise Refused(f"ngspice reported '{trouble[0]}' in {log}")


def main():
    parser = argparse.ArgumentParser(description="Run a transient deck from its driven initial state, then its post script.")
    parser.add_argument("--table", type=Path, default=INITIAL)
    parser.add_argument("--dut", type=cell_name, help="cell that XDUT calls in place of the deck's own")
    parser.add_argument("deck", type=Path)
    parser.add_argument("drive", choices=DRIVES)
    parser.add_argument("code", type=int, choices=range(8))
    parser.add_argument("post", nargs=argparse.REMAINDER)
    options = parser.parse_args()
    if not options.post:
        parser.error("no post command")

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        for path in (options.deck, header, netlist):
            if not path.is_file():
                raise Refused(f"{path}: no such file")
        initial = read_initial(options.table, options.drive, corner, options.code, vdd)
        deck = write_deck(folder, options.deck, header, netlist, initial, options.dut)
        simulate(folder, deck)
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"stepped: {error}")

    done = subprocess.run(options.post, env=os.environ)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
