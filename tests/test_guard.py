# ---------------------------------------------------------------------------
# test_guard.py : guard-ring finder on small layouts
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "check_guard.py"


def finder(path):
    run = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={path}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    lines = run.stdout.strip().split("\n")
    return run.returncode, lines


def test_klayout_on_path():
    assert shutil.which("klayout"), "klayout is not on the PATH"


def test_ring_passes():
    status, lines = finder(CASES / "guard_ring.txt")
    assert status == 0
    assert lines[-1] == "check-guard: PASS"
    assert "2 MOS devices (4 gates), 2 closed p+ rings, 1 closed n-well rings" in lines[0]

# ---------------------------------------------------------------------------
# Cases that must fail
# ---------------------------------------------------------------------------

FAILING = {
    "cut":          "XN (nmos, 2 gates) at (3.70, 3.50) um: its innermost p+ ring (0.00, 0.00) to (12.40, 7.00) um on VSS also encloses 1 pmos",
    "wrong_type":   "XN (nmos, 2 gates) at (3.70, 3.50) um: its innermost p+ ring (0.00, 0.00) to (12.40, 7.00) um on VSS also encloses 1 pmos",
    "shared":       "XB (pmos, 2 gates) at (7.70, 3.50) um: no closed n-well ring encloses it",
    "none":         "XN (nmos, 2 gates) at (3.70, 3.50) um: no closed p+ ring encloses it",
    "untied":       "XN (nmos, 2 gates) at (3.70, 3.50) um: its innermost p+ ring (2.00, 2.00) to (5.40, 5.00) um on no labelled net is not tied to VSS alone",
    "wrong_net":    "its innermost p+ ring (2.00, 2.00) to (5.40, 5.00) um on VDD is not tied to VSS alone",
    "no_block":     "guard_top: no closed p+ ring encloses every device of the block",
    "inner_untied": "its innermost p+ ring (2.00, 2.00) to (5.40, 5.00) um on no labelled net",
    "split_well":   "XP (pmos, 2 gates) at (8.70, 3.50) um: its innermost n-well ring (6.00, 1.00) to (11.40, 6.00) um on VDD lies on another n-well",
    "no_device":    "FAIL: " + str(CASES / "guard_no_device.txt") + ": no MOS device in guard_top",
    "two_tops":     "2 top cells (stray, guard_top), expected one",
    "truncated":    "cannot read",
}


@pytest.mark.parametrize("case", sorted(FAILING))
def test_case_fails(case):
    status, lines = finder(CASES / f"guard_{case}.txt")
    assert status == 1
    assert lines[-1].startswith("check-guard: FAIL")
    assert any(FAILING[case] in line for line in lines), lines


def test_shared_ring_names_the_nmos_too():
    status, lines = finder(CASES / "guard_shared.txt")
    assert any("XB (nmos, 2 gates)" in line and "also encloses 1 pmos device(s), first XB" in line for line in lines)


BLOCK = {
    "no_block":     "no closed p+ ring encloses every device of the block",
    "block_vdd":    "the block's p+ ring (0.00, 0.00) to (12.40, 7.00) um on VDD is not tied to VSS alone",
    "block_untied": "the block's p+ ring (0.00, 0.00) to (12.40, 7.00) um on no labelled net is not tied to VSS alone",
}


@pytest.mark.parametrize("case", sorted(BLOCK))
def test_block_ring_fault_alone_fails(case):
    status, lines = finder(CASES / f"guard_{case}.txt")
    assert status == 1
    assert lines[1:] == [f"check-guard: guard_top: {BLOCK[case]}", "check-guard: FAIL: 1 failing items"]


def test_missing_file_fails(tmp_path):
    status, lines = finder(tmp_path / "absent.gds")
    assert status == 1
    assert lines[-1].startswith("check-guard: FAIL: cannot read")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("BOUNDARY\nLAYER one\n")
    status, lines = finder(garbled)
    assert status == 1
    assert lines[-1].startswith("check-guard: FAIL: cannot read")


def test_no_file_given_fails():
    run = subprocess.run(["klayout", "-b", "-r", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stdout.strip().split("\n")[-1] == "check-guard: FAIL: no GDS given (-rd gds=FILE)"


def test_cases_are_the_generator_output(tmp_path):
    subprocess.run(["klayout", "-b", "-r", str(CASES / "make_guard_cases.py"), "-rd", f"out={tmp_path}"],
                   cwd=ROOT, check=True, timeout=120)
    made = sorted(path.name for path in tmp_path.glob("guard_*.txt"))
    assert made == sorted(path.name for path in CASES.glob("guard_*.txt"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
