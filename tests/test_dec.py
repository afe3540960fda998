# ---------------------------------------------------------------------------
# test_dec.py : tests of the dec bench and its post script
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from modules import load_module

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests/cases"
POST    = ROOT / "benches/dec.py"
DECK    = ROOT / "benches/dec.sp"
NETLIST = ROOT / "build/netlist/birta_dec.spice"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD     = 1.2
WORDS   = range(8)
UNITS   = range(8)


dec = load_module(POST)


def row_limit(name):
    with open(ROOT / "signoff/birta_tx.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (row,) = [spec for spec in specs if spec["name"] == name]
    return row["max"]

# ---------------------------------------------------------------------------
# Truth table
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pd", [0, 1])
@pytest.mark.parametrize("acw", WORDS)
def test_truth_table_is_k_up_to_acw(acw, pd):
    levels = dec.expected(acw, pd)
    assert len(levels) == 18
    for k in UNITS:
        enabled = k <= acw and not pd
        assert levels[f"v(en{k})"] == int(enabled)
        assert levels[f"v(enb{k})"] == int(not enabled)
    assert levels["v(den)"] == int(not pd)
    assert levels["v(denb)"] == int(pd)


def test_run_names_give_acw_msb_first():
    assert dec.run_name(6, 0) == "dec_acw110_pd0.dat"
    assert dec.run_name(1, 1) == "dec_acw001_pd1.dat"

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def write_point(path, values):
    # the layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    names = ["vdd", *values]
    numbers = [values["v(vdd)"], *values.values()]
    path.write_text(" " + " ".join(f"{name:<17}" for name in names) + "\n"
                    + " " + " ".join(f"{value: .10e}" for value in numbers) + " \n")


def ideal_point(acw, pd, current=-5e-9):
    values = {"v(vdd)": VDD, "i(vdd)": current}
    for name, rail in dec.expected(acw, pd).items():
        values[name] = VDD - 6e-7 if rail else 3e-7
    return values


def write_runs(folder, change=None, current=lambda acw, pd: -5e-9):
    folder.mkdir(parents=True, exist_ok=True)
    for pd in (0, 1):
        for acw in WORDS:
            values = ideal_point(acw, pd, current(acw, pd))
            if change:
                change(acw, pd, values)
            write_point(folder / dec.run_name(acw, pd), values)
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.strip().split("\n"):
        name, value = line.split(" = ")
        found[name] = float(value)
    assert set(found) == {"dec_errors", "dec_pd_na"}
    return found


def assert_refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("dec: "), done.stderr


def set_level(acw, pd, name, level):
    def change(run_acw, run_pd, values):
        if (run_acw, run_pd) == (acw, pd):
            values[name] = level
    return change

# ---------------------------------------------------------------------------
# Post script, known answers
# ---------------------------------------------------------------------------

def test_clean_run(tmp_path):
    found = figures(run_post(write_runs(tmp_path / "run")))
    assert found["dec_errors"] == 0
    assert found["dec_pd_na"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("acw, name, level", [(6, "v(en7)", VDD), (0, "v(en0)", 0.0)])
def test_one_wrong_output_in_each_direction(tmp_path, acw, name, level):
    assert dec.expected(acw, 0)[name] != round(level / VDD)
    found = figures(run_post(write_runs(tmp_path / "run", set_level(acw, 0, name, level))))
    assert found["dec_errors"] == 1
    assert found["dec_errors"] > row_limit("dec_errors")


@pytest.mark.parametrize("name, acw, pd, level, errors", [
    ("v(en3)",  7, 0, 0.9 * VDD - 0.001, 1),
    ("v(en3)",  7, 0, 0.9 * VDD + 0.001, 0),
    ("v(enb3)", 7, 0, 0.1 * VDD + 0.001, 1),
    ("v(enb3)", 7, 0, 0.1 * VDD - 0.001, 0),
    ("v(denb)", 2, 1, 0.9 * VDD - 0.001, 1),
    ("v(den)",  2, 1, 0.1 * VDD - 0.001, 0),
])
def test_level_either_side_of_the_band(tmp_path, name, acw, pd, level, errors):
    found = figures(run_post(write_runs(tmp_path / "run", set_level(acw, pd, name, level))))
    assert found["dec_errors"] == errors


def test_band_follows_the_supply(tmp_path):
    # At 1.0 V an output at 0.95 V is within 10 %, and one at 0.85 V is not.
    def change(acw, pd, values):
        for name in dec.OUTPUTS:
            values[name] *= 1.0 / VDD
        values["v(vdd)"] = 1.0
        if (acw, pd) == (7, 0):
            values["v(en7)"] = 0.85
            values["v(en6)"] = 0.95
    found = figures(run_post(write_runs(tmp_path / "run", change)))
    assert found["dec_errors"] == 1


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_current_first_and_last(tmp_path, worst):
    def current(acw, pd):
        if not pd:
            return -2e-6
        return -40e-9 if acw == worst else -(5 + abs(acw - worst)) * 1e-9

    found = figures(run_post(write_runs(tmp_path / "run", current=current)))
    assert found["dec_pd_na"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("current, past", [(-1000.01e-9, True), (-999.99e-9, False)])
def test_current_either_side_of_the_limit(tmp_path, current, past):
    found = figures(run_post(write_runs(tmp_path / "run", current=lambda acw, pd: current if acw == 3 else -5e-9)))
    assert (found["dec_pd_na"] > row_limit("dec_pd_na")) == past


def test_ngspice_file_is_read():
    values = dec.read_point(CASES / "dec_acw110_pd0.dat")
    assert values["v(vdd)"] == pytest.approx(VDD)
    assert values["i(vdd)"] < 0
    assert dec.wrong_outputs(values, 6, 0) == []
    assert dec.wrong_outputs(values, 7, 0) == ["v(en7)", "v(enb7)"]

# ---------------------------------------------------------------------------
# Post script, bad input
# ---------------------------------------------------------------------------

def replace_with_case(case):
    def fault(folder):
        shutil.copy(CASES / case, folder / "dec_acw011_pd1.dat")
    return fault


def edit_file(folder, name, change):
    path = folder / name
    path.write_text(change(path.read_text()))


def replace_value(text, new, column="v(en2)"):
    header, row = text.split("\n")[:2]
    values = row.split()
    values[header.split().index(column)] = new
    return header + "\n" + " ".join(values) + "\n"


RUN_FAULTS = {
    "missing_column":   replace_with_case("dec_no_enb3.dat"),
    "garbled_number":   replace_with_case("dec_garbled.dat"),
    "nan_value":        lambda folder: edit_file(folder, "dec_acw101_pd0.dat", lambda text: replace_value(text, "nan")),
    "no_supply":        lambda folder: edit_file(folder, "dec_acw101_pd0.dat", lambda text: replace_value(text, "0", "v(vdd)")),
    "short_row":        lambda folder: edit_file(folder, "dec_acw101_pd0.dat", lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n"),
    "two_rows":         lambda folder: edit_file(folder, "dec_acw101_pd0.dat", lambda text: text + text.split("\n")[1] + "\n"),
    "empty_file":       lambda folder: edit_file(folder, "dec_acw101_pd0.dat", lambda text: ""),
    "missing_pd0_file": lambda folder: (folder / "dec_acw111_pd0.dat").unlink(),
    "missing_pd1_file": lambda folder: (folder / "dec_acw000_pd1.dat").unlink(),
}


@pytest.mark.parametrize("name", RUN_FAULTS)
def test_bad_run_is_refused(tmp_path, name):
    folder = write_runs(tmp_path / "run")
    RUN_FAULTS[name](folder)
    assert_refused(run_post(folder))


def test_unset_folder_is_refused():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    assert_refused(subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True))

# ---------------------------------------------------------------------------
# ngspice run of the deck on the schematic
# ---------------------------------------------------------------------------

TT_HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".temp 27",
    f".param vdd = {VDD}",
]


def test_deck_on_the_schematic(tmp_path):
    # The deck and the post script must agree on file and column names.
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    cells = NETLIST.read_text().split("\n", 1)[1]
    (folder / "deck.cir").write_text("birta_dec at tt\n" + "\n".join(TT_HEADER) + "\n" + cells
                                     + DECK.read_text().split("\n", 1)[1])
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}"
    assert not re.search(r"(?im)^\s*(error|fatal)", text), f"ngspice reported an error, see {folder / 'ngspice.log'}"
    found = figures(run_post(folder))
    assert found["dec_errors"] == 0
    assert 0 < found["dec_pd_na"] < row_limit("dec_pd_na")
