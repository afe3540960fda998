# ---------------------------------------------------------------------------
# test_drv.py : tests of the drv bench and its post script
# ---------------------------------------------------------------------------

import math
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
POST    = ROOT / "benches/drv.py"
NETLIST = ROOT / "build/netlist"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FREQ    = 2.4425e9
POINTS  = 32
STEP    = 1 / (POINTS * FREQ)
VDD     = 1.2

# rows as the deck writes them, from one step past 80 cycles to one past 88
FIRST = 80 * POINTS + 1
COUNT = 8 * POINTS + 1

TT_HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerCAP.lib cap_typ",
    ".lib cornerRES.lib res_typ",
    ".temp 27",
]


drv = load_module(POST)


def row(name):
    with open(ROOT / "signoff/birta_tx.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (found,) = [spec for spec in specs if spec["name"] == name]
    return found

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def tone(amplitude, index, phase=0.0, dc=0.6):
    # harmonics and DC fall in other bins of whole cycles
    angle = 2 * math.pi * index / POINTS + phase
    return (dc + amplitude * math.cos(angle) + 0.2 * amplitude * math.cos(2 * angle)
            + 0.1 * amplitude * math.sin(3 * angle + 0.4))


def write_run(path, do=(0.7, 0.7), gate=(0.3, 0.3), supply_ma=1.75, growth=0.0,
              first=FIRST, count=COUNT, step=STEP):
    """A run in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = ["time", *drv.DO, *drv.GATE, drv.SUPPLY]
    rows = []
    last = first + count - 1
    for index in range(first, first + count):
        # growth: the change of the DO amplitude from one half of the window to the next
        scale = 1 + growth * (index - last) / (4 * POINTS)
        values = [index * step,
                  tone(do[0] * scale, index, 0.1), tone(do[1] * scale, index, 0.1 + math.pi),
                  tone(gate[0], index, 0.5, 0.61), tone(gate[1], index, 0.5 + math.pi, 0.61),
                  -1e-3 * supply_ma + 0.8e-3 * math.sin(2 * math.pi * index / POINTS)]
        rows.append(" " + " ".join(f"{value: .8e}" for value in values) + " ")
    path.write_text(" " + " ".join(f"{name:<15}" for name in names) + " \n" + "\n".join(rows) + "\n")


def write_runs(folder, on=None, lo=None, off=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_run(folder / "drv_on.dat", **(on or {}))
    write_run(folder / "drv_lo.dat", **{"do": (0.65, 0.65), **(lo or {})})
    write_run(folder / "drv_off.dat", **{"do": (0.004, 0.004), "supply_ma": 0.0, **(off or {})})
    return folder


def run_post(folder, freq=FREQ):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(freq))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.strip().split("\n"):
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def assert_refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("drv: "), done.stderr

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_fundamental_of_a_clean_sine():
    # 8 cycles of 0.437 V peak on 0.6 V, with second and third harmonics
    samples = [tone(0.437, index, 1.1) for index in range(8 * POINTS)]
    assert drv.fundamental(samples) == pytest.approx(0.437, abs=1e-9)


def test_fundamental_ignores_the_start_of_the_window():
    samples = [tone(0.25, index + 13, -0.7) for index in range(4 * POINTS)]
    assert drv.fundamental(samples) == pytest.approx(0.25, abs=1e-9)


def test_figures_by_hand(tmp_path):
    folder = write_runs(tmp_path, on={"do": (0.712, 0.712), "gate": (0.315, 0.315), "supply_ma": 1.742},
                        lo={"do": (0.668, 0.668)}, off={"do": (0.0052, 0.0052)})
    found = figures(run_post(folder))
    assert found == {"drv_out_v": 0.712, "drv_out_lo_v": 0.668, "gate_swing_v": 0.315,
                     "drv_pd_v": 0.0052, "drv_ma": 1.742}


def test_step_rounded_as_ngspice_writes_it(tmp_path):
    # the tran line carries six digits of the step, and wrdata starts at 0 here
    rounded = float(f"{STEP:.5e}")
    folder = write_runs(tmp_path, on={"first": 0, "count": FIRST + COUNT, "step": rounded})
    assert figures(run_post(folder))["drv_out_v"] == pytest.approx(0.7, abs=1e-5)

# ---------------------------------------------------------------------------
# Limits and the worst side
# ---------------------------------------------------------------------------

LIMIT_CASES = [
    ("drv_out",     "on",  "do",        0.599, True),
    ("drv_out",     "on",  "do",        0.601, False),
    ("drv_out_lo",  "lo",  "do",        0.599, True),
    ("drv_out_lo",  "lo",  "do",        0.601, False),
    ("drv_pd",      "off", "do",        0.051, True),
    ("drv_pd",      "off", "do",        0.049, False),
    ("gate_swing",  "on",  "gate",      0.249, True),
    ("gate_swing",  "on",  "gate",      0.251, False),
    ("drv_current", "on",  "supply_ma", 10.01, True),
    ("drv_current", "on",  "supply_ma", 9.99,  False),
]


@pytest.mark.parametrize("name, run, key, value, past", LIMIT_CASES)
def test_either_side_of_each_limit(tmp_path, name, run, key, value, past):
    limits = row(name)
    figure = limits["figure"].split(".")[1]
    given = value if key == "supply_ma" else (value, value)
    found = figures(run_post(write_runs(tmp_path, **{run: {key: given}})))[figure]
    assert found == pytest.approx(value, abs=1e-5)
    missed = found < limits["min"] if "min" in limits else found > limits["max"]
    assert missed == past


@pytest.mark.parametrize("sides", [(0.70, 0.64), (0.64, 0.70)])
def test_drv_out_takes_the_smaller_side(tmp_path, sides):
    found = figures(run_post(write_runs(tmp_path, on={"do": sides}, lo={"do": sides})))
    assert found["drv_out_v"] == pytest.approx(0.64, abs=1e-5)
    assert found["drv_out_lo_v"] == pytest.approx(0.64, abs=1e-5)


@pytest.mark.parametrize("sides", [(0.31, 0.27), (0.27, 0.31)])
def test_gate_swing_takes_the_smaller_side(tmp_path, sides):
    found = figures(run_post(write_runs(tmp_path, on={"gate": sides})))
    assert found["gate_swing_v"] == pytest.approx(0.27, abs=1e-5)


@pytest.mark.parametrize("sides", [(0.02, 0.03), (0.03, 0.02)])
def test_drv_pd_takes_the_larger_side(tmp_path, sides):
    found = figures(run_post(write_runs(tmp_path, off={"do": sides})))
    assert found["drv_pd_v"] == pytest.approx(0.03, abs=1e-5)

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["on", "lo", "off"])
def test_unsettled_run_is_refused(tmp_path, run):
    assert_refused(run_post(write_runs(tmp_path, **{run: {"growth": 0.02}})))


@pytest.mark.parametrize("run", ["on", "lo", "off"])
def test_falling_run_is_refused(tmp_path, run):
    assert_refused(run_post(write_runs(tmp_path, **{run: {"growth": -0.02}})))


@pytest.mark.parametrize("growth, past", [(0.011, True), (0.009, False), (-0.011, True), (-0.009, False)])
def test_settling_either_side_of_the_tolerance(tmp_path, growth, past):
    done = run_post(write_runs(tmp_path, on={"growth": growth}))
    if past:
        assert_refused(done)
    else:
        assert figures(done)["drv_out_v"] == pytest.approx(0.7, rel=0.01)

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def edit_file(folder, name, change):
    path = folder / name
    lines = path.read_text().split("\n")
    path.write_text("\n".join(change(lines)))


def drop_column(lines, name="i(vddd)"):
    column = lines[0].split().index(name)
    return [" ".join(word for k, word in enumerate(line.split()) if k != column) for line in lines]


def replace_value(lines, row, column, new):
    words = lines[row].split()
    words[column] = new
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


def shift_time(lines, row, by):
    words = lines[row].split()
    words[0] = f"{float(words[0]) + by:.8e}"
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


RUN_FAULTS = {
    "missing_on":        lambda folder: (folder / "drv_on.dat").unlink(),
    "missing_lo":        lambda folder: (folder / "drv_lo.dat").unlink(),
    "missing_off":       lambda folder: (folder / "drv_off.dat").unlink(),
    "missing_supply":    lambda folder: edit_file(folder, "drv_on.dat", drop_column),
    "missing_gate":      lambda folder: edit_file(folder, "drv_on.dat", lambda lines: drop_column(lines, "v(xdut_array.g_n)")),
    "missing_do":        lambda folder: edit_file(folder, "drv_off.dat", lambda lines: drop_column(lines, "v(do_p)")),
    "garbled_number":    lambda folder: edit_file(folder, "drv_on.dat", lambda lines: replace_value(lines, 100, 1, "5.1.2e-01")),
    "nan_value":         lambda folder: edit_file(folder, "drv_lo.dat", lambda lines: replace_value(lines, 100, 2, "nan")),
    "short_row":         lambda folder: edit_file(folder, "drv_on.dat", lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:]),
    "no_time_column":    lambda folder: edit_file(folder, "drv_on.dat", lambda lines: drop_column(lines, "time")),
    "header_only":       lambda folder: edit_file(folder, "drv_on.dat", lambda lines: lines[:1]),
    "empty_file":        lambda folder: edit_file(folder, "drv_off.dat", lambda lines: []),
    "gap_in_window":     lambda folder: edit_file(folder, "drv_on.dat", lambda lines: lines[:120] + lines[121:]),
    "off_grid_time":     lambda folder: edit_file(folder, "drv_on.dat", lambda lines: shift_time(lines, 100, 0.3 * STEP)),
    "row_twice":         lambda folder: edit_file(folder, "drv_on.dat", lambda lines: lines[:120] + lines[119:]),
    "shorter_than_window": lambda folder: write_run(folder / "drv_lo.dat", count=8 * POINTS - 1),
}


@pytest.mark.parametrize("name", RUN_FAULTS)
def test_bad_run_is_refused(tmp_path, name):
    folder = write_runs(tmp_path)
    RUN_FAULTS[name](folder)
    assert_refused(run_post(folder))


def test_window_of_exactly_eight_cycles_passes(tmp_path):
    folder = write_runs(tmp_path, lo={"count": 8 * POINTS})
    assert figures(run_post(folder))["drv_out_lo_v"] == pytest.approx(0.65, abs=1e-5)


@pytest.mark.parametrize("freq", [2.4e9, FREQ * 1.001])
def test_run_at_another_frequency_is_refused(tmp_path, freq):
    assert_refused(run_post(write_runs(tmp_path), freq=freq))


@pytest.mark.parametrize("value", [None, "", "2.4 GHz", "0"])
def test_bad_frequency_is_refused(tmp_path, value):
    environment = dict(os.environ, SIGNOFF_DIR=str(write_runs(tmp_path)))
    environment.pop("SIGNOFF_FREQ", None)
    if value is not None:
        environment["SIGNOFF_FREQ"] = value
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert_refused(done)

# ---------------------------------------------------------------------------
# Driver current against C V f
# ---------------------------------------------------------------------------

def ngspice(folder, deck):
    folder.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}"
    assert not re.search(r"(?im)^\s*(error|fatal)", text), f"ngspice reported an error, see {folder / 'ngspice.log'}"
    return folder


@pytest.fixture(scope="module")
def cload_runs(tmp_path_factory):
    netlist = NETLIST / "birta_drv.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlist"
    header = ["birta_drv into a known capacitor, tt", *TT_HEADER, f".include {netlist}"]
    deck = (CASES / "drv_cload.cir").read_text().split("\n", 1)[1]
    folder = ngspice(tmp_path_factory.mktemp("drv_cload") / "run", "\n".join(header) + "\n" + deck)
    columns = (*drv.DO, drv.SUPPLY)
    return {load: drv.read_window(folder / f"cload_{load}.dat", FREQ, columns) for load in ("0", "200f")}


def test_unloaded_output_is_a_rail_to_rail_square(cload_runs):
    # fundamental of a square wave from 0 to VDD: (2/pi) VDD = 0.764 V
    for side in drv.DO:
        assert drv.fundamental(cload_runs["0"][side]) == pytest.approx(2 / math.pi * VDD, rel=0.03)


def test_supply_current_follows_c_v_f(cload_runs):
    # Each side charges 200 fF from VDD once a cycle. The unloaded run gives
    # the static and internal part, about 0.56 mA at tt.
    static = drv.supply_ma(cload_runs["0"])
    loaded = drv.supply_ma(cload_runs["200f"])
    expected = 2 * 200e-15 * VDD * FREQ * 1e3
    assert 0 < static < loaded
    assert loaded - static == pytest.approx(expected, rel=0.10)
