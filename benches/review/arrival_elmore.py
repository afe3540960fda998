#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# arrival_elmore.py : arrival spread of the gate trees by Elmore delay
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from arrival import (INSTANCE, SIDES, UNITS, Refused, gate_net, net, quantity, read_cell,  # noqa: E402
                     read_raw, unit_gates)
from waveform import number  # noqa: E402

# cmim_core of the kit at cap_typ, per um2 and per um of perimeter
CAREA  = 1.5e-15
CPERIM = 40e-18

# Largest ratio of the hand and bench spreads, either way
AGREE  = 1.4

# ---------------------------------------------------------------------------
# RC network
# ---------------------------------------------------------------------------

def elmore(resistors, caps, root):
    """Elmore delay in s of every node of an RC network driven at root.

    resistors is a list of (node, node, ohm) and caps maps a node to its
    capacitance to AC ground in F. The delays are the first moments of the
    network, so a mesh needs no tree.
    """
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors} | set(caps))
    if root not in nodes:
        raise Refused(f"the root {root} is not on the network")
    links = {node: set() for node in nodes}
    for a, b, _ in resistors:
        links[a].add(b)
        links[b].add(a)
    reached, stack = {root}, [root]
    while stack:
        for other in links[stack.pop()] - reached:
            reached.add(other)
            stack.append(other)
    if len(reached) != len(nodes):
        lost = sorted(set(nodes) - reached)
        raise Refused(f"{len(lost)} nodes, {lost[0]} among them, have no resistive path to {root}")

    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise Refused(f"a resistor of {ohm} ohm from {a} to {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    load = np.array([caps.get(node, 0.0) for node in nodes])
    keep = [k for k, node in enumerate(nodes) if node != root]
    delay = np.zeros(len(nodes))
    delay[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], load[keep])
    return {node: delay[index[node]] for node in nodes}


def unit_delay(delays, gates):
    """Width-weighted mean delay of the gate fingers of one unit, as the bench weights them."""
    return sum(delays[node] * width for node, width in gates) / sum(width for _, width in gates)


def spread_deg(delays, freq):
    phases = [-360.0 * freq * delay for delay in delays]
    return max(phases) - min(phases)


def spread_ratio(hand, bench):
    """Hand spread over bench spread, refused unless both are positive and finite."""
    if not all(math.isfinite(value) and value > 0 for value in (hand, bench)):
        raise Refused(f"spreads of {hand} deg by hand and {bench} deg on the bench give no ratio")
    return hand / bench


def agrees(ratio):
    return 1 / AGREE <= ratio <= AGREE


def cmim(settings, name):
    width = quantity(settings["w"], name) * 1e6
    length = quantity(settings["l"], name) * 1e6
    return CAREA * width * length + CPERIM * 2 * (width + length)

# ---------------------------------------------------------------------------
# Bench run
# ---------------------------------------------------------------------------

def ngspice(folder, deck, text, setup):
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(setup)))
    log = folder / f"{Path(deck).stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise Refused(f"{folder / deck}: ngspice failed, see {log.name}")


def bench_figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise Refused(f"{log}: no such file")
    values = {}
    for line in log.read_text().split("\n"):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = number(match[2], f"{log} {match[1]}")
    for name in ("spread_deg", "worst_trim"):
        if name not in values:
            raise Refused(f"{log}: no figure {name}")
    return values


def instance_ports(deck, ports):
    """Top-level net of each port of the instance under test."""
    deck = re.sub(r"\n\+", " ", deck)
    found = re.findall(rf"(?im)^{INSTANCE}\s+(.*)$", deck)
    if len(found) != 1:
        raise Refused(f"run.sp: {len(found)} lines of {INSTANCE.upper()}")
    nets = [word.lower() for word in found[0].split()[:-1]]
    if len(nets) != len(ports):
        raise Refused(f"run.sp: {INSTANCE.upper()} has {len(nets)} nets for {len(ports)} ports")
    return dict(zip(ports, nets))


def operating_point(folder, work, setup, trim):
    """DC node voltages of the bench's own deck at one trim code."""
    text = (folder / "run.sp").read_text()
    text = re.sub(r"(?ms)^\.control$.*?^\.endc$", "", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    text += f".param trim = {trim}\n.control\nset filetype = ascii\nop\nwrite op.raw\n.endc\n.end\n"
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    ngspice(work, "op.sp", text, setup)
    return read_raw(work / "op.raw", "real")


def voltage(values, node, top):
    """A node of the extracted cell in a raw file of the bench."""
    node = node.lower()
    if node in top and top[node] == "0":
        return 0.0
    name = f"v({top[node]})" if node in top else f"v({INSTANCE}.{node})"
    if name not in values:
        raise Refused(f"no vector {name}")
    return values[name]

# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

def finger_deck(fingers, header, dc, ac, top):
    """An AC deck with each MOS finger on a gate net alone.

    The terminal on the gate net is driven with 1 V, and every other
    terminal sits at its DC level and carries its AC voltage relative to
    that terminal in the bench's solution, so the current of each source is
    its finger's load with Miller multiplication included.
    """
    lines = []
    for k, (_, nodes, model, settings, attach) in enumerate(fingers):
        text = " ".join(f"{key}={value}" for key, value in settings.items())
        lines.append(f"X{k} n{k}d n{k}g n{k}s n{k}b {model} {text}")
        for terminal, node in zip("dgsb", nodes):
            level = voltage(dc, node, top)
            if node == attach:
                lines.append(f"VA{k} n{k}{terminal} 0 dc {level:.6g} ac 1")
                continue
            ratio = voltage(ac, node, top) / voltage(ac, attach, top)
            degrees = math.degrees(math.atan2(ratio.imag, ratio.real))
            lines.append(f"V{terminal.upper()}{k} n{k}{terminal} 0 dc {level:.6g} ac {abs(ratio):.6g} {degrees:.6g}")
    body = ["* gate-net load of each extracted MOS finger alone", *header, *lines,
            ".ac lin 1 {freq} {freq}", ".control", "set num_threads = 1", "set filetype = ascii",
            "run", "write loads.raw", ".endc", ".end"]
    return "\n".join(body) + "\n"


def header(run):
    lines = run.read_text().split("\n")
    kept = [line for line in lines if re.match(r"\.(lib|temp|option)\b", line) or re.match(r"\.param (vdd|freq)\s*=", line)]
    if "cap_typ" not in " ".join(kept):
        raise Refused(f"{run}: not a run at cap_typ, for which CAREA and CPERIM hold")
    freqs = [line for line in kept if line.startswith(".param freq")]
    if not freqs:
        raise Refused(f"{run}: no .param freq")
    return kept, number(freqs[-1].split("=", 1)[1].strip(), "freq")


def hand_spread(folder, work):
    cells = folder / "cells.spice"
    ports, elements = read_cell(cells)
    gates = unit_gates(cells)
    bench = bench_figures(folder)
    trim = int(bench["worst_trim"])
    kept, freq = header(folder / "run.sp")
    top = instance_ports((folder / "run.sp").read_text(), ports)

    # signoff's own ngspice setup of the run, with the kit's OSDI models
    setup = folder.parents[2] / "spice"
    if not (setup / ".spiceinit").is_file():
        raise Refused(f"{setup / '.spiceinit'}: no such file")
    dc = operating_point(folder, work, setup, trim)
    ac = read_raw(folder / f"arrival_trim{trim}.raw")

    wanted = {gate_net(elements, side): side for side in SIDES}
    fingers = []
    for name, nodes, model, settings in elements:
        if not re.search(r"nmos|pmos", model):
            continue
        touching = [node for node in nodes if net(node) in wanted]
        if len(touching) > 1:
            raise Refused(f"{name}: {len(touching)} terminals on gate nets")
        if touching:
            fingers.append((name, nodes, model, settings, touching[0]))
    ngspice(work, "loads.sp", finger_deck(fingers, kept, dc, ac, top), setup)
    currents = read_raw(work / "loads.raw")
    omega = 2 * math.pi * freq

    caps = {}
    parts = {side: {"fingers": 0.0, "wiring": 0.0, "cmim": 0.0} for side in SIDES}
    for k, (_, _, _, _, attach) in enumerate(fingers):
        if f"i(va{k})" not in currents:
            raise Refused(f"loads.raw: no vector i(va{k})")
        value = (-currents[f"i(va{k})"]).imag / omega
        caps[attach] = caps.get(attach, 0.0) + value
        parts[wanted[net(attach)]]["fingers"] += value

    # A capacitance to another net counts by 1 - V(other) / V(node), its
    # Miller share, with both voltages from the bench's solution.
    roots = {}
    for name, nodes, model, settings in elements:
        if model not in ("c", "cap_cmim") or len(nodes) != 2:
            continue
        for node, other in (nodes, nodes[::-1]):
            if net(node) not in wanted or net(other) == net(node):
                continue
            side = wanted[net(node)]
            if model == "cap_cmim" and net(other) == f"in_{side}":
                roots[side] = node
                continue
            value = quantity(settings["value"], name) if model == "c" else cmim(settings, name)
            share = (1 - voltage(ac, other, top) / voltage(ac, node, top)).real * value
            caps[node] = caps.get(node, 0.0) + share
            parts[side]["wiring" if model == "c" else "cmim"] += share

    result = {"trim": trim, "bench": bench["spread_deg"]}
    for net_name, side in wanted.items():
        if side not in roots:
            raise Refused(f"no Cs on {net_name}")
        resistors = [(nodes[0], nodes[1], quantity(settings["value"], name))
                     for name, nodes, model, settings in elements
                     if model == "r" and net(nodes[0]) == net_name and net(nodes[1]) == net_name]
        own = {node: value for node, value in caps.items() if net(node) == net_name}
        delays = elmore(resistors, own, roots[side])
        units = [unit_delay(delays, gates[side, unit]) for unit in UNITS]
        root = voltage(ac, roots[side], top)
        bench_phases = []
        for unit in UNITS:
            total = sum(width * voltage(ac, node, top) for node, width in gates[side, unit])
            bench_phases.append(math.degrees(cmath.phase(total / root)))
        result[side] = {
            "phases":   [-360.0 * freq * delay for delay in units],
            "bench":    bench_phases,
            "spread":   spread_deg(units, freq),
            "parts_ff": {key: value * 1e15 for key, value in parts[side].items()},
        }
    result["hand"] = max(result[side]["spread"] for side in SIDES)
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: arrival_elmore.py RUN_FOLDER (one point of bench arrival)")
    folder = Path(sys.argv[1]).resolve()
    work = folder / "elmore"
    try:
        work.mkdir(exist_ok=True)
        result = hand_spread(folder, work)
        ratio = spread_ratio(result["hand"], result["bench"])
    except (Refused, OSError, UnicodeDecodeError) as error:
        sys.exit(f"arrival_elmore: {error}")

    print(f"{folder.name}, trim {result['trim']}")
    for side in SIDES:
        entry = result[side]
        parts = ", ".join(f"{key} {value:.1f}" for key, value in entry["parts_ff"].items())
        print(f"side {side.upper()}: {sum(entry['parts_ff'].values()):.1f} fF ({parts})")
        print("  unit phase from Cs, deg, hand:  " + " ".join(f"{phase:.4f}" for phase in entry["phases"]))
        print("  unit phase from Cs, deg, bench: " + " ".join(f"{phase:.4f}" for phase in entry["bench"]))
        print(f"  spread {entry['spread']:.4f} deg")
    print(f"hand spread {result['hand']:.4f} deg, bench spread_deg {result['bench']:.4f} deg, ratio {ratio:.3f}")
    if not agrees(ratio):
        sys.exit(f"arrival_elmore: the hand spread is {ratio:.3f} times the bench's, outside 1/{AGREE} to {AGREE}")


if __name__ == "__main__":
    main()
