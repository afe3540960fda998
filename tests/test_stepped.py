# ---------------------------------------------------------------------------
# test_stepped.py : tests of the stepped transient runner
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/stepped.py"
CASES  = ROOT / "tests/cases"
VDD    = 1.2

stepped = load_module(SCRIPT)

TABLE = """\
# test table
drive,corner,code,node,volts
sine,tt,0,xdut.xarray.g_p,0.61
sine,tt,0,lct,0.62
sine,tt,7,lct,0.63
sine,ss_hot,0,lct,0.55
square,tt,0,lct,0.64
"""

# a flat top, as extracted, and the deck's own copy of it
NETLIST = """\
* cells
.subckt top IN OUT
R1 IN OUT 1k
C1 OUT 0 1p
.ends
"""

DECK = """\
** sch_path: tb_rc.sch
XDUT IN OUT top
XLOAD OUT load
V1 IN 0 pulse(0 {vdd} 0 1n 1n 5n 10n)
.param vdd = 1.0
.tran 0.1n 20n
.control
run
wrdata rc.dat v(out) v(xdut.inner.node)
.endc
.subckt top IN OUT
R1 IN OUT 2k
.ends
.subckt load A
R2 A 0 1meg
.ends
.end
"""

HEADER = "* tt freq=1e8\n.param vdd=1.2\n.param freq=1e8\n"


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_rows_of_one_drive_corner_and_code(tmp_path):
    table = write(tmp_path / "initial.csv", TABLE)
    assert stepped.read_initial(table, "sine", "tt", 0, VDD) == {"xdut.xarray.g_p": 0.61, "lct": 0.62}
    assert stepped.read_initial(table, "sine", "tt", 7, VDD) == {"lct": 0.63}
    assert stepped.read_initial(table, "sine", "ss_hot", 0, VDD) == {"lct": 0.55}
    assert stepped.read_initial(table, "square", "tt", 0, VDD) == {"lct": 0.64}


def test_rows_in_either_order(tmp_path):
    lines = TABLE.split("\n")
    table = write(tmp_path / "initial.csv", "\n".join(lines[:2] + lines[2:][::-1]))
    assert stepped.read_initial(table, "sine", "tt", 0, VDD) == {"xdut.xarray.g_p": 0.61, "lct": 0.62}
    assert stepped.read_initial(table, "sine", "ss_hot", 0, VDD) == {"lct": 0.55}


@pytest.mark.parametrize("drive, corner, code", [("sine", "ff_cold", 0), ("sine", "ss_hot", 7),
                                                 ("square", "ss_hot", 0), ("sine", "nokit", 0)])
def test_missing_corner_or_code_fails(tmp_path, drive, corner, code):
    table = write(tmp_path / "initial.csv", TABLE)
    with pytest.raises(stepped.Refused, match="no initial state"):
        stepped.read_initial(table, drive, corner, code, VDD)


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("0.62", "0.6x2"), "not a number"),
    (TABLE.replace("0.62", "nan"), "not a number"),
    (TABLE.replace("0.62", "2.41"), "outside"),
    (TABLE.replace("0.62", "-1.21"), "outside"),
    (TABLE.replace("sine,tt,0,lct,0.62", "sine,tt,0,lct"), "fields"),
    (TABLE.replace("drive,corner", "drive,place"), "header"),
    (TABLE.replace("sine,tt,7", "sine,tt,8"), "names no drive"),
    (TABLE.replace("square", "triangle"), "names no drive"),
    (TABLE + "sine,tt,0,lct,0.62\n", "twice"),
    ("", "header"),
])
def test_garbled_table_fails(tmp_path, text, message):
    table = write(tmp_path / "initial.csv", text)
    with pytest.raises(stepped.Refused, match=message):
        stepped.read_initial(table, "sine", "tt", 0, VDD)


@pytest.mark.parametrize("volts", [-1.2, 2.4])
def test_level_at_the_bound_is_taken(tmp_path, volts):
    """A node behind a coupling capacitor can start beyond the rails."""
    table = write(tmp_path / "initial.csv", TABLE.replace("0.62", str(volts)))
    assert stepped.read_initial(table, "sine", "tt", 0, VDD)["lct"] == volts


def test_missing_table_fails(tmp_path):
    with pytest.raises(stepped.Refused, match="no such file"):
        stepped.read_initial(tmp_path / "initial.csv", "sine", "tt", 0, VDD)

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_drops_its_cells_and_flattens_probes():
    body = stepped.deck_body(DECK, flat=True)
    assert "R1 IN OUT 2k" not in body and "R2 A 0 1meg" not in body
    assert "XLOAD OUT load" in body
    assert "v(xdut.inner_node)" in body and "v(out)" in body
    assert not any(line.strip().lower() == ".end" for line in body.split("\n"))


def test_deck_keeps_hierarchical_probes_on_a_hierarchical_netlist():
    body = stepped.deck_body(DECK, flat=False)
    assert "v(xdut.inner.node)" in body


def test_deck_calls_the_named_cell():
    deck = DECK.replace("XDUT IN OUT top", "XDUT IN\n+ OUT top w=2")
    body = stepped.deck_body(deck, flat=True, dut="top_rc")
    assert "XDUT IN OUT top_rc w=2" in body.split("\n")
    assert "v(xdut.inner_node)" in body


@pytest.mark.parametrize("deck", [DECK.replace("XDUT IN OUT top\n", ""),
                                  DECK.replace("XDUT IN OUT top\n", "XDUT IN OUT top\nxdut OUT IN top\n")])
def test_deck_without_one_dut_fails(deck):
    with pytest.raises(stepped.Refused, match="XDUT instances, not one"):
        stepped.deck_body(deck, flat=True, dut="top_rc")


def test_deck_with_an_open_cell_fails():
    with pytest.raises(stepped.Refused, match="no .ends"):
        stepped.deck_body("* tb\nXDUT IN OUT top\n.subckt top IN OUT\nR1 IN OUT 2k\n.end\n", flat=True)


def test_written_deck(tmp_path):
    deck = write(tmp_path / "tb.spice", DECK)
    header = write(tmp_path / "header.spice", HEADER)
    netlist = write(tmp_path / "cells.spice", NETLIST)
    path = stepped.write_deck(tmp_path, deck, header, netlist, {"lct": 0.62, "xdut.xarray.g_p": 0.61})
    lines = path.read_text().split("\n")
    assert lines[0] == "* tt freq=1e8"
    assert f".include {netlist}" in lines
    assert ".ic v(lct)=0.620000 v(xdut.xarray_g_p)=0.610000" in lines

    # the run's supply after the deck's default
    assert len(lines) - lines[::-1].index(".param vdd=1.2") > lines.index(".param vdd = 1.0") + 1
    assert lines[-2:] == [".end", ""]


def test_netlist_without_cells_fails(tmp_path):
    deck = write(tmp_path / "tb.spice", DECK)
    header = write(tmp_path / "header.spice", HEADER)
    netlist = write(tmp_path / "cells.spice", "* nothing\n")
    with pytest.raises(stepped.Refused, match="defines no cell"):
        stepped.write_deck(tmp_path, deck, header, netlist, {"lct": 0.6})

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

RUN_DECK = DECK.replace("v(xdut.inner.node)", "").replace("XLOAD OUT load\n", "")
RUN_TABLE = "drive,corner,code,node,volts\nsine,tt,0,out,0.5\n"
POST = [sys.executable, "-c", "import os; print('level =', open(os.environ['SIGNOFF_DIR'] + '/rc.dat').read().split()[1])"]


def run(tmp_path, deck=RUN_DECK, table=RUN_TABLE, corner="tt", drop=None, netlist=NETLIST, options=()):
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD="1.2",
                       SIGNOFF_HEADER=str(write(tmp_path / "header.spice", HEADER)),
                       SIGNOFF_NETLIST=str(write(tmp_path / "cells.spice", netlist)))
    if drop:
        del environment[drop]
    command = [sys.executable, str(SCRIPT), "--table", str(write(tmp_path / "initial.csv", table)), *options,
               str(write(tmp_path / "tb.spice", deck)), "sine", "0", *POST]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT), folder


def test_run_starts_from_the_table(tmp_path):
    done, folder = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.5, abs=1e-6)
    assert (folder / "run.log").is_file()


def test_ngspice_error_fails(tmp_path):
    done, _ = run(tmp_path, deck=RUN_DECK.replace("v(out)", "v(nowhere)"))
    assert done.returncode != 0
    assert "stepped: ngspice reported" in done.stderr


def test_initial_state_on_a_missing_node_fails(tmp_path):
    done, _ = run(tmp_path, table=RUN_TABLE + "sine,tt,0,nowhere,0.4\n")
    assert done.returncode != 0
    assert "non-existent node" in done.stderr


def test_failing_post_fails(tmp_path):
    done, _ = run(tmp_path, deck=RUN_DECK.replace("wrdata rc.dat v(out)", "wrdata other.dat v(out)"))
    assert done.returncode != 0


def test_corner_missing_from_the_table_fails(tmp_path):
    done, _ = run(tmp_path, corner="ss_hot")
    assert done.returncode != 0
    assert "no initial state for the sine drive at ss_hot" in done.stderr


def test_cell_that_only_the_deck_gives_fails(tmp_path):
    done, _ = run(tmp_path, deck=DECK.replace("v(xdut.inner.node)", ""))
    assert done.returncode != 0
    assert "stepped: ngspice" in done.stderr


def test_run_on_a_second_view(tmp_path):
    done, folder = run(tmp_path, netlist=(CASES / "stepped_cells_rc.spice").read_text(), options=["--dut", "top_rc"])
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.5, abs=1e-6)
    assert "XDUT IN OUT top_rc" in (folder / "run.sp").read_text().split("\n")


def test_dut_that_the_netlist_lacks_fails(tmp_path):
    done, _ = run(tmp_path, options=["--dut", "top_rc"])
    assert done.returncode != 0
    assert "defines no cell top_rc" in done.stderr


@pytest.mark.parametrize("dut", ["top rc", "", "x1/top", "top;"])
def test_garbled_dut_fails(tmp_path, dut):
    done, folder = run(tmp_path, options=["--dut", dut])
    assert done.returncode == 2
    assert "is not a cell name" in done.stderr
    assert not (folder / "run.sp").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_setting_fails(tmp_path, name):
    done, _ = run(tmp_path, drop=name)
    assert done.returncode != 0
    assert name in done.stderr


def test_missing_deck_fails(tmp_path):
    done, _ = run(tmp_path)
    (tmp_path / "tb.spice").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tb.spice"), "sine", "0", "true"],
                          capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                                   SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice")))
    assert done.returncode != 0
    assert "no such file" in done.stderr
