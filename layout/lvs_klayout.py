#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lvs_klayout.py : the kit's KLayout LVS deck on one cell
# ---------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
READER   = ROOT / "layout/lvs_report.py"
LABELS   = ROOT / "layout/top_labels.py"
DECK     = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs")
TIMEOUT  = 900
MATCH    = "Congratulations! Netlists match."
NO_MATCH = "ERROR : Netlists don't match"
MATCHED  = ("Match", "MatchWithWarning")
SHOWN    = 12
KINDS    = ("device", "pin", "subcircuit", "net")

# Element letter and terminal count of each kit device. xschem calls these
# as subcircuits, which the deck's reader takes as empty cells and purges.
KIT_DEVICES = {
    "sg13_lv_nmos": ("M", 4),
    "sg13_lv_pmos": ("M", 4),
    "cap_cmim":     ("C", 2),
    "rppd":         ("R", 3),
}
ELEMENTS = "MCRQDL"


class Refused(Exception):
    pass

# ---------------------------------------------------------------------------
# Schematic netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    """(first line number, line) with each + continuation joined to its line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def kit_netlist(text, source):
    """The netlist with each kit device written as the deck's element."""
    lines = logical_lines(text)
    title = f"* {Path(source).stem}.cir : written by layout/lvs_klayout.py from {source}"
    subcircuits = set()
    for _, line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            subcircuits.add(words[1].lower())
    if not subcircuits:
        raise Refused(f"{source}: no .subckt")

    written = [title]
    devices = 0
    for number, line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            called = [word for word in words[1:] if "=" not in word]
            if not called:
                raise Refused(f"{source}:{number}: {words[0]} calls nothing")
            model, nets = called[-1].lower(), called[:-1]
            if model in KIT_DEVICES:
                letter, terminals = KIT_DEVICES[model]
                if len(nets) != terminals:
                    raise Refused(f"{source}:{number}: {words[0]} gives {model} {len(nets)} terminals, "
                                  f"expected {terminals}")
                line = letter + line.lstrip()[1:]
            elif model not in subcircuits:
                raise Refused(f"{source}:{number}: {words[0]} calls {called[-1]}, which is neither "
                              f"a subcircuit of the netlist nor a kit device")
        if line[:1] and line[0].upper() in ELEMENTS:
            devices += 1
        written.append(line)
    if not devices:
        raise Refused(f"{source}: no device")
    return "\n".join(written) + "\n"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck_path():
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    if not deck.is_file() or not (deck.parent / "rule_decks").is_dir():
        raise Refused(f"{deck}: no such LVS deck with its rule_decks")
    return deck


def klayout(arguments, timeout):
    if shutil.which("klayout") is None:
        raise Refused("klayout is not on the PATH")
    try:
        return subprocess.run(["klayout", "-b", "-r", *arguments], capture_output=True, text=True,
                              errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Refused(f"klayout ran past {timeout} s") from None


def top_labels(gds, copy, timeout):
    """The GDS written again with the labels of its top cell alone."""
    copy.unlink(missing_ok=True)
    result = klayout([str(LABELS), "-rd", f"input={gds}", "-rd", f"output={copy}"], timeout)
    output = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0 or not copy.is_file():
        raise Refused((output or [f"top_labels.py exited {result.returncode}"])[-1])
    return output[-1]


def error_lines(text):
    return [line.strip() for line in text.splitlines() if "ERROR" in line]


def run_deck(deck, cell, gds, netlist, files, timeout):
    """The deck's verdict (True for a match) and its wall time."""
    # Old outputs are removed first, so that a stale report is never read.
    for key in ("report", "log", "extracted", "output"):
        files[key].unlink(missing_ok=True)

    # Flat, as in the kit's own runs. In deep mode the deck purges shorted
    # devices before it flattens Magic's device cells, and every dummy then
    # stands as an extra device.
    switches = {
        "run_mode":       "flat",
        "input":          gds,
        "topcell":        cell,
        "schematic":      netlist,
        "report":         files["report"],
        "log":            files["log"],
        "target_netlist": files["extracted"],
    }
    arguments = [str(deck)]
    for key, value in switches.items():
        arguments += ["-rd", f"{key}={value}"]

    start = time.monotonic()
    result = klayout(arguments, timeout)
    wall = time.monotonic() - start
    output = result.stdout + result.stderr
    files["output"].write_text(output)

    if result.returncode != 0:
        last = (error_lines(output) or output.strip().splitlines() or ["no output"])[-1]
        raise Refused(f"the deck exited {result.returncode}: {last}")
    return verdict(output, files["output"]), wall


def verdict(output, where):
    """True when the deck's console output says that the netlists match."""
    matches, mismatches = output.count(MATCH), output.count(NO_MATCH)
    if matches + mismatches != 1:
        raise Refused(f"{where}: the deck gave {matches + mismatches} verdicts, expected one")
    return matches == 1

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def read_report(path, timeout=TIMEOUT):
    """Circuit pairs, unmatched items and error messages of an LVS database."""
    if not Path(path).is_file():
        raise Refused(f"{path}: no such report")
    result = klayout([str(READER), "-rd", f"report={path}"], timeout)
    if result.returncode != 0:
        last = (error_lines(result.stdout + result.stderr) or ["no message"])[-1]
        raise Refused(f"{path}: unreadable report: {last}")
    return parse_report(result.stdout, path)


def parse_report(text, path):
    report = {"circuits": [], "items": [], "errors": [], "warnings": None}
    shape = {"circuit": 6, "item": 5, "error": 2, "warnings": 2, "end": 2}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split("\t")
        counts = fields[4:6] if fields[0] == "circuit" else fields[1:2] if fields[0] in ("warnings", "end") else []
        if ended or shape.get(fields[0]) != len(fields) or not all(count.isdigit() for count in counts):
            raise Refused(f"{path}: unparsed line {number} of the reader: {line!r}")
        kind = fields[0]
        if kind == "circuit":
            status, layout, schematic, devices, nets = fields[1:]
            report["circuits"].append({"status": status, "layout": layout, "schematic": schematic,
                                       "devices": int(devices), "nets": int(nets)})
        elif kind == "item":
            report["items"].append(tuple(fields[1:]))
        elif kind == "error":
            report["errors"].append(fields[1])
        elif kind == "warnings":
            report["warnings"] = int(fields[1])
        else:
            if int(fields[1]) != len(report["circuits"]):
                raise Refused(f"{path}: {len(report['circuits'])} circuit pairs, the reader counted {fields[1]}")
            ended = True
    if not ended or report["warnings"] is None:
        raise Refused(f"{path}: the reader stopped before its end line")
    return report

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def judge(cell, matched, report):
    """Problems that stand against a pass; none means the netlists match."""
    problems = []
    tops = [pair for pair in report["circuits"] if pair["layout"] == cell]
    if not tops:
        problems.append(f"no circuit {cell} in the report's layout netlist")
    for pair in report["circuits"]:
        if pair["status"] not in MATCHED:
            problems.append(f"circuit {pair['layout']} vs {pair['schematic']}: {pair['status']}")
    for pair in tops:
        if pair["schematic"] == "-" or pair["devices"] == 0:
            problems.append(f"circuit {cell}: no device matched a schematic device")
    counts = [f"{count} {kind}s" for kind in KINDS
              if (count := sum(1 for item in report["items"] if item[0] == kind))]
    if counts:
        problems.append(f"unmatched: {', '.join(counts)}")
    if report["errors"]:
        problems.append(f"{len(report['errors'])} compare errors, the first: {report['errors'][0]}")
    if not matched:
        problems.insert(0, "the deck reports that the netlists don't match")
    elif problems:
        problems.insert(0, "the deck reports a match that its own report contradicts")
    return problems


def show(report, limit=SHOWN):
    for pair in report["circuits"]:
        print(f"  circuit  {pair['layout']} vs {pair['schematic']}: {pair['status']}, "
              f"{pair['devices']} devices and {pair['nets']} nets paired")

    # a few of each kind and side, so that layout-only devices are not hidden
    # behind their schematic counterparts
    groups = {}
    for item in report["items"]:
        kind, _, layout, schematic = item
        side = "layout only" if schematic == "-" else "schematic only" if layout == "-" else "both"
        groups.setdefault((KINDS.index(kind), side), []).append(item)
    for key in sorted(groups):
        items = groups[key]
        for kind, status, layout, schematic in items[:limit // 2]:
            print(f"  {kind:<10} {status:<9} layout {layout}  |  schematic {schematic}")
        if len(items) > limit // 2:
            print(f"  ... {len(items) - limit // 2} more {KINDS[key[0]]}s, {key[1]}")

    print(f"  warnings {report['warnings']}")
    for message in report["errors"][:limit]:
        print(f"  error    {message}")
    if len(report["errors"]) > limit:
        print(f"  ... {len(report['errors']) - limit} more errors")

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on one cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--timeout", type=float, default=TIMEOUT)
    args = parser.parse_args(argv)

    cell = args.cell
    gds = (args.gds or ROOT / f"build/gds/{cell}.gds").resolve()
    source = (args.netlist or ROOT / f"build/netlist/{cell}.spice").resolve()
    run_dir = (args.run_dir or ROOT / f"build/lvs/{cell}").resolve()
    files = {
        "netlist":   run_dir / f"{cell}.cir",
        "report":    run_dir / f"{cell}.lvsdb",
        "log":       run_dir / f"{cell}.log",
        "extracted": run_dir / f"{cell}_extracted.cir",
        "output":    run_dir / f"{cell}.out",
        "labels":    run_dir / f"{cell}.gds",
    }

    try:
        deck = deck_path()
        if not gds.is_file():
            raise Refused(f"{gds}: no such GDS")
        if not source.is_file():
            raise Refused(f"{source}: no such netlist")
        run_dir.mkdir(parents=True, exist_ok=True)
        files["netlist"].write_text(kit_netlist(source.read_text(), source))

        print(f"lvs-klayout: {cell}, {gds} against {source}")
        print(f"lvs-klayout: {top_labels(gds, files['labels'], args.timeout)}")
        matched, wall = run_deck(deck, cell, files["labels"], files["netlist"], files, args.timeout)
        print(f"lvs-klayout: the deck ran {wall:.1f} s, report {files['report']}")
        report = read_report(files["report"], args.timeout)
        show(report)
        problems = judge(cell, matched, report)
    except (Refused, OSError, ValueError) as refusal:
        print(f"lvs-klayout: FAIL {refusal}")
        return 1

    if problems:
        details = f" ({'; '.join(problems[1:])})" if problems[1:] else ""
        print(f"lvs-klayout: FAIL {cell}: {problems[0]}{details}")
        return 1
    print("lvs-klayout: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
