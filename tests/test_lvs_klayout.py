# ---------------------------------------------------------------------------
# test_lvs_klayout.py : tests of the kit's KLayout LVS run
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/lvs_klayout.py"
GDS    = ROOT / "build/gds"
SPICE  = ROOT / "build/netlist"
CELL   = "birta_dec"


lvs = load_module(SCRIPT)


def run(tmp_path, cell=CELL, netlist=None, gds=None, env=None, extra=()):
    command = [sys.executable, str(SCRIPT), cell, "--run-dir", str(tmp_path / "run")]
    if netlist:
        command += ["--netlist", str(netlist)]
    if gds:
        command += ["--gds", str(gds)]
    result = subprocess.run([*command, *extra], capture_output=True, text=True,
                            env={**os.environ, **(env or {})}, timeout=600)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else "", result.stdout


def derived(tmp_path, name, edit):
    """A copy of the decoder's built netlist with one edit applied."""
    text = (SPICE / f"{CELL}.spice").read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


@pytest.fixture(scope="module")
def decoder_run(tmp_path_factory):
    """The decoder run once, for its report."""
    folder = tmp_path_factory.mktemp("decoder")
    status, last, output = run(folder)
    assert status == 0 and last == "lvs-klayout: PASS", output
    return folder / "run" / f"{CELL}.lvsdb"

# ---------------------------------------------------------------------------
# Schematic netlist
# ---------------------------------------------------------------------------

NETLIST = """** sch_path: cell.sch
.subckt cell A B
+ VDD VSS
XMN A B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP A B VDD
+ VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XCC A B cap_cmim w=2.54u l=2.54u m=5
XRF A B VSS rppd w=0.5u l=29.5u m=1 b=0
XU1 A B VDD VSS leaf
.ends
.subckt leaf P Q VDD VSS
xmq P Q VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends
"""


def test_kit_devices_become_elements_and_subcircuits_stay():
    lines = lvs.kit_netlist(NETLIST, "cell.spice").splitlines()
    assert ".subckt cell A B VDD VSS" in lines
    assert "MMN A B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1" in lines
    assert "MMP A B VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1" in lines
    assert "CCC A B cap_cmim w=2.54u l=2.54u m=5" in lines
    assert "RRF A B VSS rppd w=0.5u l=29.5u m=1 b=0" in lines
    assert lines[0] == "* cell.cir : written by layout/lvs_klayout.py from cell.spice"
    assert "XU1 A B VDD VSS leaf" in lines
    assert "Mmq P Q VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1" in lines


@pytest.mark.parametrize("cell", ["birta_unit", "birta_array", "birta_drv", "birta_dec", "birta_tx"])
def test_built_netlists_keep_every_device(cell):
    source = (SPICE / f"{cell}.spice").read_text()
    written = lvs.kit_netlist(source, cell)
    kit = "|".join(lvs.KIT_DEVICES)
    called = re.findall(rf"^X\S+ .* ({kit}) ", source, re.MULTILINE)
    elements = re.findall(rf"^[MCR]\S+ .* ({kit}) ", written, re.MULTILINE)
    assert called and sorted(called) == sorted(elements)
    assert not re.search(rf"^X\S+ .* ({kit}) ", written, re.MULTILINE)


@pytest.mark.parametrize("line, says", [
    ("XU2 A B nokit_device w=1u", "neither a subcircuit of the netlist nor a kit device"),
    ("XCC A B VSS cap_cmim w=2.54u l=2.54u m=1", "cap_cmim 3 terminals, expected 2"),
    ("XMN A B VSS sg13_lv_nmos w=1.0u l=0.13u", "sg13_lv_nmos 3 terminals, expected 4"),
    ("XNONE w=1u", "calls nothing"),
])
def test_bad_calls_are_refused(line, says):
    text = NETLIST.replace("XU1 A B VDD VSS leaf", line)
    with pytest.raises(lvs.Refused, match=re.escape(says)):
        lvs.kit_netlist(text, "cell.spice")


@pytest.mark.parametrize("text, says", [
    ("XMN A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "no .subckt"),
    (".subckt cell A B\n.ends\n", "no device"),
    ("", "no .subckt"),
])
def test_netlists_without_cell_or_device_are_refused(text, says):
    with pytest.raises(lvs.Refused, match=re.escape(says)):
        lvs.kit_netlist(text, "cell.spice")

# ---------------------------------------------------------------------------
# Deck verdict, report lines and judgement
# ---------------------------------------------------------------------------

def test_verdict_reads_the_deck_console():
    assert lvs.verdict(f"x\n{lvs.MATCH}\ny", "out") is True
    assert lvs.verdict(f"x\n{lvs.NO_MATCH}\ny", "out") is False


@pytest.mark.parametrize("output", ["LVS Total Run time 1 seconds", f"{lvs.MATCH}\n{lvs.NO_MATCH}",
                                    f"{lvs.MATCH}\n{lvs.MATCH}", ""])
def test_no_verdict_or_two_verdicts_fail(output):
    with pytest.raises(lvs.Refused, match="verdicts, expected one"):
        lvs.verdict(output, "out")


READER_OUTPUT = ("circuit\tMatch\tbirta_dec\tBIRTA_DEC\t100\t56\n"
                 "warnings\t0\n"
                 "end\t1\n")


def test_reader_lines_are_parsed():
    report = lvs.parse_report(READER_OUTPUT, "r")
    assert report["circuits"] == [{"status": "Match", "layout": "birta_dec", "schematic": "BIRTA_DEC",
                                   "devices": 100, "nets": 56}]
    assert report["items"] == [] and report["errors"] == [] and report["warnings"] == 0


@pytest.mark.parametrize("text", [
    READER_OUTPUT.replace("end\t1\n", ""),
    READER_OUTPUT.replace("end\t1", "end\t2"),
    READER_OUTPUT + "error\tlate\n",
    READER_OUTPUT.replace("warnings\t0\n", ""),
    READER_OUTPUT.replace("\t56", ""),
    READER_OUTPUT.replace("\t56", "\tmany"),
    READER_OUTPUT.replace("warnings\t0", "warnings\t-1"),
    "verdict\tmatch\n" + READER_OUTPUT,
    "",
])
def test_incomplete_or_unknown_reader_lines_fail(text):
    with pytest.raises(lvs.Refused):
        lvs.parse_report(text, "r")


def report(status="Match", layout=CELL, schematic="BIRTA_DEC", devices=100, items=(), errors=()):
    return {"circuits": [{"status": status, "layout": layout, "schematic": schematic,
                          "devices": devices, "nets": 56}],
            "items": list(items), "errors": list(errors), "warnings": 0}


def test_clean_report_and_match_pass():
    assert lvs.judge(CELL, True, report()) == []
    assert lvs.judge(CELL, True, report(status="MatchWithWarning")) == []


@pytest.mark.parametrize("changed, says", [
    ({"status": "NoMatch"}, "NoMatch"),
    ({"status": "Skipped"}, "Skipped"),
    ({"status": "None"}, "None"),
    ({"layout": "birta_unit"}, "no circuit birta_dec"),
    ({"schematic": "-"}, "no device matched"),
    ({"devices": 0}, "no device matched"),
    ({"items": [("device", "Mismatch", "$1 sg13_lv_nmos W=1", "-")]}, "1 devices"),
    ({"items": [("net", "Mismatch", "$3", "-"), ("pin", "Mismatch", "-", "A")]}, "1 pins, 1 nets"),
    ({"errors": ["Port mismatch 'D_P,OUT_P' vs. 'OUT_P'"]}, "Port mismatch"),
])
def test_a_match_that_the_report_contradicts_fails(changed, says):
    problems = lvs.judge(CELL, True, report(**changed))
    assert problems[0] == "the deck reports a match that its own report contradicts"
    assert any(says in problem for problem in problems[1:])


def test_no_match_fails_even_on_a_clean_report():
    assert lvs.judge(CELL, False, report()) == ["the deck reports that the netlists don't match"]

# ---------------------------------------------------------------------------
# Deck on the decoder
# ---------------------------------------------------------------------------

def test_decoder_matches(decoder_run):
    parsed = lvs.read_report(decoder_run)
    (pair,) = parsed["circuits"]
    assert pair["status"] == "Match" and pair["devices"] == 100
    assert parsed["items"] == [] and parsed["errors"] == []


@pytest.mark.parametrize("name, edit", [
    ("removed_device", lambda text: re.sub(r"^XMSEL3N .*\n", "", text, flags=re.MULTILINE)),
    ("swapped_net", lambda text: text.replace("XMEN0N EN0 PD VSS VSS", "XMEN0N ENB0 PD VSS VSS")),
    ("swapped_gate", lambda text: text.replace("XM1A2N N1_1 ACW2 VSS", "XM1A2N N1_1 ACW1 VSS")),
    ("wider_device", lambda text: text.replace("XMSEL3N SEL3 SELB3 VSS VSS sg13_lv_nmos w=1.0u",
                                               "XMSEL3N SEL3 SELB3 VSS VSS sg13_lv_nmos w=1.01u")),
])
def test_edited_schematic_fails(tmp_path, name, edit):
    status, last, output = run(tmp_path, netlist=derived(tmp_path, f"{name}.spice", edit))
    assert status == 1, output
    assert last.startswith(f"lvs-klayout: FAIL {CELL}: the deck reports that the netlists don't match")


def test_missing_gds_fails(tmp_path):
    status, last, _ = run(tmp_path, gds=tmp_path / "none.gds")
    assert status == 1 and last.endswith("none.gds: no such GDS")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    status, last, _ = run(tmp_path, gds=garbled)
    assert status == 1 and last.startswith(f"lvs-klayout: FAIL top-labels: cannot read {garbled}")


def test_deck_that_exits_with_an_error_fails(tmp_path):
    status, last, _ = run(tmp_path, gds=ROOT / "build/gds/birta_unit.gds")
    assert status == 1 and last.startswith(f"lvs-klayout: FAIL the deck exited 1:")
    assert f"Cell name {CELL} not found" in last


def test_missing_netlist_fails(tmp_path):
    status, last, _ = run(tmp_path, netlist=tmp_path / "none.spice")
    assert status == 1 and last.endswith("none.spice: no such netlist")


def test_missing_deck_fails(tmp_path):
    status, last, _ = run(tmp_path, env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert status == 1 and last.endswith("no such LVS deck with its rule_decks")


def test_missing_klayout_fails(tmp_path):
    status, last, _ = run(tmp_path, env={"PATH": str(tmp_path)})
    assert status == 1 and last == "lvs-klayout: FAIL klayout is not on the PATH"


def test_time_out_fails(tmp_path):
    status, last, _ = run(tmp_path, extra=["--timeout", "0.05"])
    assert status == 1 and last == "lvs-klayout: FAIL klayout ran past 0.05 s"

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(lvs.Refused, match="no such report"):
        lvs.read_report(tmp_path / "none.lvsdb")


@pytest.mark.parametrize("name, cut", [
    ("garbled", lambda text: "garbled\n" + text[:200]),
    ("empty", lambda text: ""),
    ("truncated", lambda text: text[:len(text) // 2]),
    ("no_cross_reference", lambda text: text[:text.index("\nZ(")] + "\n"),
    ("no_header", lambda text: text.split("\n", 1)[1]),
])
def test_garbled_report_fails(tmp_path, decoder_run, name, cut):
    path = tmp_path / f"{name}.lvsdb"
    path.write_text(cut(decoder_run.read_text()))
    with pytest.raises(lvs.Refused, match="unreadable report"):
        lvs.read_report(path)

# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["birta_unit", "birta_drv", "birta_dec", "birta_array", "birta_tx"])
def test_built_cell_matches(tmp_path, cell):
    status, last, output = run(tmp_path, cell=cell)
    assert (status, last) == (0, "lvs-klayout: PASS"), output


# ---------------------------------------------------------------------------
# Top labels
# ---------------------------------------------------------------------------

LABELS = ROOT / "layout/top_labels.py"
RING   = ROOT / "tests/cases/guard_ring.txt"


def top_labels(source, copy, script=LABELS):
    result = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"input={source}", "-rd", f"output={copy}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.strip().splitlines()


def test_top_labels_keeps_the_tops_labels_only(tmp_path):
    status, lines = top_labels(ROOT / "build/gds/birta_array.gds", tmp_path / "copy.gds")
    assert status == 0, lines
    kept, removed, shapes = map(int, re.fullmatch(r"top-labels: (\d+) labels of birta_array kept, "
                                                  r"(\d+) labels of its cells removed, "
                                                  r"(\d+) shapes on \d+ layers of \d+ cells unchanged", lines[-1]).groups())
    assert kept >= 27 and removed > 0 and shapes > 0
    assert (tmp_path / "copy.gds").stat().st_size > 0


def test_top_labels_counts_on_a_small_layout(tmp_path):
    # 48 shapes: 16 in nmos_group, 19 in pmos_group and 13 in the block ring
    status, lines = top_labels(RING, tmp_path / "copy.gds")
    assert (status, lines) == (0, ["top-labels: 1 labels of guard_top kept, 2 labels of its cells removed, "
                                   "48 shapes on 6 layers of 3 cells unchanged"])


def test_top_labels_fails_on_a_top_without_labels(tmp_path):
    status, lines = top_labels(ROOT / "tests/cases/guard_none.txt", tmp_path / "copy.gds")
    assert (status, lines[-1]) == (1, f"top-labels: {ROOT / 'tests/cases/guard_none.txt'}: the top cell guard_top has no label")
    assert not (tmp_path / "copy.gds").exists()


def test_top_labels_fails_on_an_unreadable_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("BOUNDARY\nLAYER one\n")
    status, lines = top_labels(garbled, tmp_path / "copy.gds")
    assert status == 1 and lines[-1].startswith(f"top-labels: cannot read {garbled}")

def test_top_labels_fails_on_an_unwritable_copy(tmp_path):
    status, lines = top_labels(RING, tmp_path / "none" / "copy.gds")
    assert status == 1 and lines[-1].startswith(f"top-labels: cannot write {tmp_path / 'none' / 'copy.gds'}")


def test_top_labels_fails_without_its_files():
    result = subprocess.run(["klayout", "-b", "-r", str(LABELS), "-rd", f"input={RING}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.strip() == "top-labels: no input or output given (-rd input=FILE -rd output=FILE)"

# ---------------------------------------------------------------------------
# Top labels on a copy written wrong
# ---------------------------------------------------------------------------

# Each fault edits the layout in memory just before the script writes its
# copy, by a wrapper that replaces pya.Layout.write and then runs the script.
FAULTS = {
    "dropped_shape": ("shapes = child.shapes(layout.find_layer(1, 0))\n"
                      "shapes.erase(next(iter(shapes.each())))",
                      "nmos_group: layer 1/0 holds 4 shapes against 5"),
    "moved_shape":   ("shapes = child.shapes(layout.find_layer(1, 0))\n"
                      "shapes.transform(next(iter(shapes.each())), pya.Trans(10, 0))",
                      "nmos_group: layer 1/0 holds its 5 shapes in other places"),
    "added_shape":   ("child.shapes(layout.layer(126, 0)).insert(pya.Box(0, 0, 100, 100))",
                      "nmos_group: layer 126/0 holds 1 shapes against 0"),
    "child_label":   ("child.shapes(layout.find_layer(8, 25)).insert(pya.Text('VSS', pya.Trans()))",
                      "nmos_group: holds 1 labels"),
    "top_label":     ("shapes = top.shapes(layout.find_layer(8, 25))\n"
                      "shapes.erase(next(iter(shapes.each())))",
                      "guard_top: its labels differ (0 against 1)"),
    "moved_instance": ("instance = next(iter(top.each_inst()))\n"
                       "top.transform(instance, pya.Trans(10, 0))",
                       "guard_top: instances differ"),
}

WRAPPER = """import pya

write = pya.Layout.write


def faulty(layout, *arguments):
    top = layout.top_cell()
    child = layout.cell("nmos_group")
{fault}
    write(layout, *arguments)


pya.Layout.write = faulty
exec(open({script!r}).read())
"""


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_top_labels_fails_on_a_copy_that_differs(tmp_path, fault):
    edit, says = FAULTS[fault]
    wrapper = tmp_path / "wrapper.py"
    wrapper.write_text(WRAPPER.format(fault="\n".join(f"    {line}" for line in edit.split("\n")), script=str(LABELS)))
    copy = tmp_path / "copy.gds"
    status, lines = top_labels(RING, copy, script=wrapper)
    assert status == 1, lines
    assert f"top-labels: {copy}: {says}" in lines
    assert lines[-1] == f"top-labels: {copy} differs from {RING} in 1 items and is removed"
    assert not copy.exists()
