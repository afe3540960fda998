# ---------------------------------------------------------------------------
# test_op.py : tests of the op bench and its post script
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
POST    = ROOT / "benches/op.py"
NETLIST = ROOT / "build/netlist/tb_op.spice"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CODES   = range(8)

TT_HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerCAP.lib cap_typ",
    ".lib cornerRES.lib res_typ",
    ".temp 27",
]


op = load_module(POST)


def row_limit(name):
    with open(ROOT / "signoff/birta_tx.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (row,) = [spec for spec in specs if spec["name"] == name]
    return row["max"]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_run(folder, case="op_clean.log", change=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / case).read_text()
    (folder / "run.log").write_text(change(text) if change else text)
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
    assert set(found) == {"ipd_spread_pct", "pd_held_mv", "op_low_fallback"}
    return found


def assert_refused(done, words=""):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("op: "), done.stderr
    assert words in done.stderr, done.stderr


def set_figure(name, values):
    """Replace the figure name of the points given as (code, start)."""
    def change(text):
        lines = text.split("\n")
        point = None
        for row, line in enumerate(lines):
            match = op.MARKER.fullmatch(line)
            if match:
                point = (int(match[2]), match[3])
            elif line.startswith(f"{name} = ") and point in values:
                lines[row] = f"{name} = {values[point]:.7g}"
        return "\n".join(lines)
    return change


def set_currents(currents):
    """Replace the power-down current of the points given as (code, start): uA."""
    return set_figure("ipd_ua", currents)


def set_held(held):
    """Replace the held_mv of the points given as (code, start): mV."""
    return set_figure("held_mv", held)


def every_code(current):
    return {(code, start): current for code in CODES for start in op.STARTS}

# ---------------------------------------------------------------------------
# Post script, known answers
# ---------------------------------------------------------------------------

def test_clean_run(tmp_path):
    # code 2 spreads 0.5 % and code 5 0.625 %, and code 4 from VDD holds
    # 0.1512 mV against at most 0.1501 mV elsewhere, by hand from the case
    found = figures(run_post(write_run(tmp_path / "run")))
    assert found["ipd_spread_pct"] == pytest.approx(0.625, rel=1e-5)
    assert found["pd_held_mv"] == pytest.approx(0.1512, rel=1e-6)
    assert found["op_low_fallback"] == 0


def test_fallback_at_pd_low_is_reported(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run", "op_low_fallback.log")))
    assert found["op_low_fallback"] == 1
    assert found["ipd_spread_pct"] == pytest.approx(0.625, rel=1e-5)


def test_fallback_at_pd_high_fails(tmp_path):
    assert_refused(run_post(write_run(tmp_path / "run", "op_high_fallback.log")), "pd=1 code=4 start=vss")


def test_equal_starts_give_no_spread(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run", change=set_currents(every_code(0.0158)))))
    assert found["ipd_spread_pct"] == 0


@pytest.mark.parametrize("vss, vdd", [(0.0202, 0.0200), (0.0200, 0.0202)])
def test_spread_is_over_the_smaller_current_in_either_order(tmp_path, vss, vdd):
    currents = every_code(0.0200) | {(3, "vss"): vss, (3, "vdd"): vdd}
    found = figures(run_post(write_run(tmp_path / "run", change=set_currents(currents))))
    assert found["ipd_spread_pct"] == pytest.approx(1.0, rel=1e-5)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_code_first_and_last(tmp_path, worst):
    currents = every_code(0.0200)
    for code in CODES:
        currents[code, "vdd"] = 0.0200 * (1.005 if code == worst else 1.001 + 0.0002 * abs(code - worst))
    found = figures(run_post(write_run(tmp_path / "run", change=set_currents(currents))))
    assert found["ipd_spread_pct"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("vdd, spread, past", [(0.020202, 1.01, True), (0.020198, 0.99, False)])
def test_spread_either_side_of_the_limit(tmp_path, vdd, spread, past):
    # 100 * 0.000202 / 0.0200 = 1.01 and 100 * 0.000198 / 0.0200 = 0.99
    currents = every_code(0.0200) | {(6, "vdd"): vdd}
    found = figures(run_post(write_run(tmp_path / "run", change=set_currents(currents))))
    assert found["ipd_spread_pct"] == pytest.approx(spread, abs=5e-5)
    assert (found["ipd_spread_pct"] > row_limit("ipd_spread")) == past


def test_negative_currents_count_by_their_size(tmp_path):
    currents = every_code(-0.0200) | {(1, "vss"): -0.0201}
    found = figures(run_post(write_run(tmp_path / "run", change=set_currents(currents))))
    assert found["ipd_spread_pct"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("worst", [(0, "vss"), (7, "vdd")])
def test_largest_held_at_the_first_and_last_point(tmp_path, worst):
    # the other points fall off with their distance from the worst one
    order = [(code, start) for code in CODES for start in op.STARTS]
    held = {point: 0.2 - 0.005 * abs(order.index(point) - order.index(worst)) for point in order}
    held[worst] = 0.35
    found = figures(run_post(write_run(tmp_path / "run", change=set_held(held))))
    assert found["pd_held_mv"] == pytest.approx(0.35, rel=1e-6)


@pytest.mark.parametrize("value, past", [(10.01, True), (9.99, False)])
def test_held_either_side_of_the_limit(tmp_path, value, past):
    found = figures(run_post(write_run(tmp_path / "run", change=set_held({(5, "vss"): value}))))
    assert found["pd_held_mv"] == pytest.approx(value, rel=1e-6)
    assert (found["pd_held_mv"] > row_limit("pd_held")) == past


def test_spread_by_hand():
    assert op.spread_pct(0.0158367, 0.0158361) == pytest.approx(100 * 0.0000006 / 0.0158361)

# ---------------------------------------------------------------------------
# Post script, bad input
# ---------------------------------------------------------------------------

def drop_point(label):
    def change(text):
        return re.sub(rf"op_point {label}\n(?:.*\n)*?(?:ipd_ua|iq_ma) = \S+\n(?:held_mv = \S+\n)?", "", text)
    return change


def drop_held(code, start):
    def change(text):
        lines = text.split("\n")
        row = lines.index(f"op_point pd=1 code={code} start={start}")
        while not lines[row].startswith("held_mv = "):
            row += 1
        del lines[row]
        return "\n".join(lines)
    return change


def replace(old, new, count=1):
    def change(text):
        assert old in text
        return text.replace(old, new, count)
    return change


RUN_FAULTS = {
    "cut_short":          ("op_cut.log", None, "cut short"),
    "garbled_figure":     ("op_garbled.log", None, "not a number"),
    "no_figure_pd_low":   ("op_no_figure.log", None, "no figure"),
    "no_figure_pd_high":  ("op_clean.log", replace("ipd_ua = 0.01586\nheld_mv = 0.1497\n", ""), "no figure"),
    "missing_point":      ("op_clean.log", drop_point("pd=1 code=5 start=vdd"), "no point pd=1 code=5 start=vdd"),
    "missing_pd_low":     ("op_clean.log", drop_point("pd=0 code=7 start=mid"), "no point pd=0 code=7 start=mid"),
    "unknown_point":      ("op_clean.log", replace("op_point pd=0 code=7 start=mid", "op_point pd=0 code=7 start=none"), "unknown point"),
    "point_twice":        ("op_clean.log", replace("op_point pd=1 code=3 start=vss", "op_point pd=1 code=3 start=vdd"), "twice"),
    "unreadable_marker":  ("op_clean.log", replace("op_point pd=1 code=3 start=vss", "op_point pd=1 code=3"), "unreadable marker"),
    "figure_of_pd_low":   ("op_clean.log", replace("ipd_ua = 0.01586\n", "iq_ma = 0.01586\n"), "iq_ma at point"),
    "second_figure":      ("op_clean.log", replace("ipd_ua = 0.01586\n", "ipd_ua = 0.01586\nipd_ua = 0.01586\n"), "second figure"),
    "trailing_word":      ("op_clean.log", replace("ipd_ua = 0.01586\n", "ipd_ua = 0.01586 uA\n"), "unreadable figure"),
    "nan_figure":         ("op_clean.log", replace("ipd_ua = 0.01586\n", "ipd_ua = nan\n"), "not a number"),
    "figure_after_end":   ("op_clean.log", replace("op_end\n", "op_end\nipd_ua = 0.0158\n"), "after op_end"),
    "zero_currents":      ("op_clean.log", set_currents({(2, "vss"): 0.0, (2, "vdd"): 0.0}), "no spread"),
    "empty_log":          ("op_clean.log", lambda text: "", "cut short"),
    "held_missing":       ("op_clean.log", drop_held(4, "vdd"), "no held_mv after the figure of point pd=1 code=4 start=vdd"),
    "held_missing_last":  ("op_clean.log", drop_held(7, "vdd"), "no held_mv after the figure of point pd=1 code=7 start=vdd"),
    "held_garbled":       ("op_clean.log", replace("held_mv = 0.1512\n", "held_mv = 0.15.12\n"), "not a number"),
    "held_nan":           ("op_clean.log", replace("held_mv = 0.1512\n", "held_mv = nan\n"), "not a number"),
    "held_with_unit":     ("op_clean.log", replace("held_mv = 0.1512\n", "held_mv = 0.1512 mV\n"), "unreadable figure"),
    "held_no_value":      ("op_clean.log", replace("held_mv = 0.1512\n", "held_mv =\n"), "unreadable figure"),
    "held_negative":      ("op_clean.log", set_held({(4, "vdd"): -0.1512}), "negative held_mv"),
    "held_at_pd_low":     ("op_clean.log", replace("iq_ma = 4.59613\n", "iq_ma = 4.59613\nheld_mv = 0.1497\n"), "held_mv at point pd=0 code=7 start=mid"),
    "held_twice":         ("op_clean.log", replace("held_mv = 0.1512\n", "held_mv = 0.1512\nheld_mv = 0.1512\n"), "second held_mv at point pd=1 code=4 start=vdd"),
    "held_before_figure": ("op_clean.log", replace("ipd_ua = 0.01588\nheld_mv = 0.1512\n", "held_mv = 0.1512\nipd_ua = 0.01588\n"), "held_mv before ipd_ua"),
    "held_before_marker": ("op_clean.log", replace("op_point pd=1 code=0 start=vss", "held_mv = 0.1497\nop_point pd=1 code=0 start=vss"), "before the first marker"),
    "held_after_end":     ("op_clean.log", replace("op_end\n", "op_end\nheld_mv = 0.1497\n"), "after op_end"),
}


@pytest.mark.parametrize("name", RUN_FAULTS)
def test_bad_run_is_refused(tmp_path, name):
    case, change, words = RUN_FAULTS[name]
    assert_refused(run_post(write_run(tmp_path / "run", case, change)), words)


def test_missing_log_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    assert_refused(run_post(tmp_path / "run"), "no such file")


def test_unset_folder_is_refused():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    assert_refused(subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True))

# ---------------------------------------------------------------------------
# ngspice run of the deck on the schematic
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    # The deck and the post script must agree on markers and figure names.
    # stdout is line-buffered as under signoff, so that ngspice's notes on
    # stderr stay beside the marker of their point.
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    folder = tmp_path_factory.mktemp("schematic") / "tt"
    folder.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    header = ["tb_op at tt", *TT_HEADER, f".include {ROOT / 'models/tank.spice'}"]
    (folder / "deck.cir").write_text("\n".join(header) + "\n" + NETLIST.read_text().split("\n", 1)[1])
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return folder, done


def test_deck_on_the_schematic(schematic_run):
    folder, done = schematic_run
    text = (folder / "run.log").read_text()
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'run.log'}"
    assert not re.search(r"(?im)^\s*(error|fatal)", text), f"ngspice reported an error, see {folder / 'run.log'}"
    assert "Using SPARSE" in text and "Using KLU" not in text
    assert text.count("held_mv = ") == 2 * len(CODES)
    found = figures(run_post(folder))
    assert 0 <= found["ipd_spread_pct"] < row_limit("ipd_spread")
    assert found["pd_held_mv"] >= 0


def test_deck_holds_the_clamped_nets_on_the_schematic(schematic_run):
    folder, done = schematic_run
    assert done.returncode == 0
    assert figures(run_post(folder))["pd_held_mv"] < row_limit("pd_held")
