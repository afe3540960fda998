# ---------------------------------------------------------------------------
# test_arrival.py : tests of the arrival bench, post script and review
# ---------------------------------------------------------------------------

import cmath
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

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests/cases"
POST   = ROOT / "benches/arrival.py"
DECK   = ROOT / "benches/arrival.sp"
REVIEW = ROOT / "benches/review/arrival_elmore.py"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FREQ   = 2.4425e9
TRIMS  = range(4)
UNITS  = range(8)


arrival = load_module(POST)
elmore = load_module(REVIEW)
cases = load_module(CASES / "make_arrival_cases.py")


def row(name):
    with open(ROOT / "signoff/birta_tx.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (found,) = [spec for spec in specs if spec["name"] == name]
    return found

# ---------------------------------------------------------------------------
# Runs of the post script
# ---------------------------------------------------------------------------

def run_folder(tmp_path, runs, cells="arrival_cells.spice"):
    """A run folder with the test cell and one case file, or a list of four, under each trim's name."""
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / cells, folder / "cells.spice")
    for trim in TRIMS:
        source = runs[trim] if isinstance(runs, list) else runs
        shutil.copy(CASES / source, folder / f"arrival_trim{trim}.raw")
    return folder


def trims(case):
    return [f"arrival_{case}_trim{trim}.dat" for trim in TRIMS]


def run_post(folder, freq=str(FREQ)):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=freq)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.strip().split("\n"):
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        found[name] = float(value)
    return found


def assert_refused(done):
    assert done.returncode != 0
    assert done.stderr.startswith("arrival: "), done.stderr
    assert "spread_deg" not in done.stdout

# ---------------------------------------------------------------------------
# Units and phases
# ---------------------------------------------------------------------------

def test_units_are_found_by_their_enables():
    gates = arrival.unit_gates(CASES / "arrival_cells.spice")
    assert sorted(gates) == [(side, unit) for side in ("n", "p") for unit in UNITS]
    for (side, unit), fingers in gates.items():
        nodes = [node for node, _ in fingers]
        assert sorted(nodes) == sorted(cases.gate_piece(side, unit, k) for k in range(4))
        assert sorted(width for _, width in fingers) == [2.0, 2.0, 5.0, 5.0]


def test_trim_switch_on_the_gate_net_is_not_an_input():
    gates = arrival.unit_gates(CASES / "arrival_cells.spice")
    nodes = {node for fingers in gates.values() for node, _ in fingers}
    assert "g_p__a_4317_15620t40" not in nodes


@pytest.mark.parametrize("phases, spread", [
    ([-12.0, -12.3, -12.1], 0.3),
    ([-12.3, -12.0, -12.1], 0.3),
    ([179.9, -179.8, 179.6], 0.6),
    ([-179.8, 179.6, 179.9], 0.6),
    ([10.0, 10.0], 0.0),
])
def test_circular_range(phases, spread):
    assert arrival.circular_range(phases) == pytest.approx(spread, abs=1e-9)


def test_unit_phase_is_the_width_weighted_mean():
    values = {"v(drive_p)": 2.0 + 0j, "v(xdut.a)": 0.8, "v(xdut.b)": 0.4 * cmath.exp(1j * math.radians(-3.0))}
    expected = math.degrees(cmath.phase(2 * 0.4 + 5 * 0.2 * cmath.exp(1j * math.radians(-3.0))))
    assert arrival.arrival(values, [("a", 2.0), ("b", 5.0)], "p", "test") == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.13u", 1.3e-7), ("1.5meg", 1.5e6), ("3e-15", 3e-15),
                                         ("29.5U", 2.95e-5)])
def test_quantity(text, value):
    assert arrival.quantity(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["u", "", "1..2u", "nan"])
def test_garbled_quantity_is_refused(text):
    with pytest.raises(arrival.Refused):
        arrival.quantity(text, "test")

# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def test_unit_seven_latest_side_p_and_trim_3_worst(tmp_path):
    found = figures(run_post(run_folder(tmp_path, trims("up"))))
    assert found["spread_deg"] == pytest.approx(0.455, abs=1e-4)
    assert found["spread_p_deg"] == pytest.approx(0.455, abs=1e-4)
    assert found["spread_n_deg"] == pytest.approx(0.273, abs=1e-4)
    assert found["worst_trim"] == 3
    assert found["spread_trim0_deg"] == pytest.approx(0.35, abs=1e-4)
    assert min(UNITS, key=lambda unit: found[f"phase_p{unit}_deg"]) == 7


def test_unit_zero_latest_side_n_and_trim_0_worst(tmp_path):
    found = figures(run_post(run_folder(tmp_path, trims("down"))))
    assert found["spread_deg"] == pytest.approx(0.455, abs=1e-4)
    assert found["spread_n_deg"] == pytest.approx(0.455, abs=1e-4)
    assert found["spread_p_deg"] == pytest.approx(0.273, abs=1e-4)
    assert found["worst_trim"] == 0
    assert found["spread_trim3_deg"] == pytest.approx(0.35, abs=1e-4)
    assert min(UNITS, key=lambda unit: found[f"phase_n{unit}_deg"]) == 0


def test_wrap_across_180_degrees(tmp_path):
    found = figures(run_post(run_folder(tmp_path, "arrival_wrap.dat")))
    assert found["spread_deg"] == pytest.approx(0.7, abs=1e-4)
    assert found["phase_p0_deg"] == pytest.approx(179.8, abs=1e-4)
    assert found["phase_p7_deg"] == pytest.approx(-179.5, abs=1e-4)


@pytest.mark.parametrize("case, past", [("arrival_over.dat", True), ("arrival_under.dat", False)])
def test_spread_either_side_of_the_limit(tmp_path, case, past):
    found = figures(run_post(run_folder(tmp_path, case)))
    assert (found["spread_deg"] > row("arrival")["max"]) == past


def without_trim2(folder):
    (folder / "arrival_trim2.raw").unlink()


def replace_trim1(case):
    def change(folder):
        shutil.copy(CASES / case, folder / "arrival_trim1.raw")
    return change


def edit_raw(change):
    def edit(folder):
        path = folder / "arrival_trim0.raw"
        path.write_text(change(path.read_text()))
    return edit


BAD_RUNS = {
    "garbled_value":  replace_trim1("arrival_garbled.dat"),
    "no_gate_vector": replace_trim1("arrival_no_gate.dat"),
    "missing_trim":   without_trim2,
    "real_values":    edit_raw(lambda text: text.replace("Flags: complex", "Flags: real")),
    "short_values":   edit_raw(lambda text: text.rstrip().rsplit("\n", 1)[0] + "\n"),
    "no_drive":       edit_raw(lambda text: re.sub(r"(?m)^(\t2\t)v\(drive_p\)", r"\1v(other)", text)),
    "empty_file":     edit_raw(lambda text: ""),
}


@pytest.mark.parametrize("name", BAD_RUNS)
def test_bad_run_is_refused(tmp_path, name):
    folder = run_folder(tmp_path, trims("up"))
    BAD_RUNS[name](folder)
    assert_refused(run_post(folder))


@pytest.mark.parametrize("cells", ["arrival_cells_seven.spice", "arrival_cells_nine.spice",
                                   "arrival_cells_half.spice", "arrival_cells_garbled.spice"])
def test_bad_cell_is_refused(tmp_path, cells):
    assert_refused(run_post(run_folder(tmp_path, trims("up"), cells)))


def test_missing_cell_is_refused(tmp_path):
    folder = run_folder(tmp_path, trims("up"))
    (folder / "cells.spice").unlink()
    assert_refused(run_post(folder))


def test_run_at_another_frequency_is_refused(tmp_path):
    assert_refused(run_post(run_folder(tmp_path, trims("up")), freq="2.4e9"))


@pytest.mark.parametrize("freq", ["", "2.4G"])
def test_bad_frequency_setting_is_refused(tmp_path, freq):
    assert_refused(run_post(run_folder(tmp_path, trims("up")), freq=freq))


def test_cases_match_their_generator(tmp_path):
    cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("arrival_*"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name

# ---------------------------------------------------------------------------
# Elmore delays
# ---------------------------------------------------------------------------

def test_elmore_of_a_ladder():
    delays = elmore.elmore([("root", "a", 100.0), ("a", "b", 50.0)], {"a": 2e-15, "b": 3e-15}, "root")
    assert delays["a"] == pytest.approx(100.0 * 5e-15, rel=1e-12)
    assert delays["b"] == pytest.approx(100.0 * 5e-15 + 50.0 * 3e-15, rel=1e-12)
    assert delays["root"] == 0


def test_elmore_of_a_mesh():
    # two paths of 200 ohm in parallel, and a cross resistor that carries nothing by symmetry
    resistors = [("root", "a", 100.0), ("a", "out", 100.0), ("root", "b", 100.0), ("b", "out", 100.0), ("a", "b", 7.0)]
    delays = elmore.elmore(resistors, {"out": 4e-15}, "root")
    assert delays["out"] == pytest.approx(100.0 * 4e-15, rel=1e-12)


def test_elmore_scales_with_the_resistance():
    once = elmore.elmore([("root", "a", 100.0)], {"a": 2e-15}, "root")["a"]
    twice = elmore.elmore([("root", "a", 200.0)], {"a": 2e-15}, "root")["a"]
    assert twice == pytest.approx(2 * once, rel=1e-12)


@pytest.mark.parametrize("resistors, caps", [
    ([("root", "a", 100.0)], {"a": 1e-15, "island": 1e-15}),
    ([("root", "a", 0.0)], {"a": 1e-15}),
    ([("x", "a", 10.0)], {"a": 1e-15}),
])
def test_elmore_refuses_a_bad_network(resistors, caps):
    with pytest.raises(elmore.Refused):
        elmore.elmore(resistors, caps, "root")


@pytest.mark.parametrize("ratio, agrees", [(1.45, False), (1 / 1.45, False), (1.35, True), (1 / 1.35, True)])
def test_agreement_either_side_of_its_limit(ratio, agrees):
    assert elmore.agrees(ratio) is agrees


@pytest.mark.parametrize("hand, bench", [(0.4, 0.0), (0.0, 0.4), (-0.4, 0.4), (0.4, -0.4), (math.nan, 0.4),
                                         (0.4, math.inf)])
def test_spreads_without_a_ratio_are_refused(hand, bench):
    with pytest.raises(elmore.Refused, match="give no ratio"):
        elmore.spread_ratio(hand, bench)


def test_spread_of_unit_delays_in_both_orders():
    assert elmore.spread_deg([1e-12, 3e-12, 2e-12], FREQ) == pytest.approx(360 * FREQ * 2e-12, rel=1e-12)
    assert elmore.spread_deg([3e-12, 1e-12, 2e-12], FREQ) == pytest.approx(360 * FREQ * 2e-12, rel=1e-12)

# ---------------------------------------------------------------------------
# ngspice run of the deck on the test cell
# ---------------------------------------------------------------------------

TT_HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerCAP.lib cap_typ",
    ".lib cornerRES.lib res_typ",
    ".temp 27",
    ".param vdd=1.2",
    f".param freq={FREQ}",
]


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    # The folders follow signoff's, whose spice folder holds the .spiceinit.
    base = tmp_path_factory.mktemp("arrival_deck")
    folder = base / "spec/arrival/tt"
    folder.mkdir(parents=True)
    (base / "spice").mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", base / "spice/.spiceinit")
    shutil.copy(CASES / "arrival_cells.spice", folder / "cells.spice")
    body = DECK.read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    (folder / "run.sp").write_text("\n".join(["* arrival test cell at tt", *TT_HEADER,
                                              f".include {ROOT / 'models/tank.spice'}", ".include cells.spice",
                                              body, ".param vdd=1.2", f".param freq={FREQ}", ".end"]) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(base / "spice"))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder / 'run.log'}"
    assert not re.search(r"(?im)^\s*(error|fatal)", text), f"ngspice reported an error, see {folder / 'run.log'}"
    posted = run_post(folder)
    (folder / "post.log").write_text(posted.stdout)
    return folder, figures(posted), environment


def test_deck_and_post_agree_on_the_test_cell(deck_run):
    _, found, _ = deck_run
    # Unit 7 hangs on the longest drop and next to the trim switch.
    for side in "pn":
        phases = [found[f"phase_{side}{unit}_deg"] for unit in UNITS]
        assert phases == sorted(phases, reverse=True)
    assert found["spread_deg"] > 0.5


def review(folder, environment):
    return subprocess.run([sys.executable, str(REVIEW), str(folder)], env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def hand_spread(deck_run):
    folder, _, environment = deck_run
    done = review(folder, environment)
    assert done.returncode == 0, done.stdout + done.stderr
    return float(re.search(r"hand spread (\S+) deg", done.stdout)[1])


def test_hand_calculation_agrees_on_the_test_cell(deck_run, hand_spread):
    _, found, _ = deck_run
    assert hand_spread == pytest.approx(found["spread_deg"], rel=0.1)


def review_with_bench_spread(deck_run, tmp_path, spread):
    """The review on a copy of the run whose post.log gives the bench spread as spread_deg."""
    folder, _, environment = deck_run
    copy = tmp_path / "spec/arrival/tt"
    shutil.copytree(folder, copy, ignore=shutil.ignore_patterns("elmore"))
    shutil.copytree(folder.parents[2] / "spice", tmp_path / "spice")
    log = copy / "post.log"
    log.write_text(re.sub(r"(?m)^spread_deg = \S+$", f"spread_deg = {spread:.6e}", log.read_text()))
    return review(copy, environment)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_calculation_catches_a_factor_of_two(deck_run, tmp_path, factor):
    _, found, _ = deck_run
    done = review_with_bench_spread(deck_run, tmp_path, factor * found["spread_deg"])
    assert done.returncode != 0
    assert "arrival_elmore: the hand spread is" in done.stderr


# The hand spread is printed to 4 decimals of a degree, so each ratio below
# is met to about 1e-4.
@pytest.mark.parametrize("ratio", [1.45, 1 / 1.45])
def test_hand_calculation_just_outside_the_limit_fails(deck_run, hand_spread, tmp_path, ratio):
    done = review_with_bench_spread(deck_run, tmp_path, hand_spread / ratio)
    assert done.returncode != 0
    assert f"arrival_elmore: the hand spread is {ratio:.3f} times the bench's" in done.stderr


@pytest.mark.parametrize("ratio", [1.35, 1 / 1.35])
def test_hand_calculation_just_inside_the_limit_passes(deck_run, hand_spread, tmp_path, ratio):
    done = review_with_bench_spread(deck_run, tmp_path, hand_spread / ratio)
    assert done.returncode == 0, done.stderr
    assert f"ratio {ratio:.3f}" in done.stdout


def test_hand_calculation_fails_on_a_zero_bench_spread(deck_run, tmp_path):
    done = review_with_bench_spread(deck_run, tmp_path, 0.0)
    assert done.returncode != 0
    assert "give no ratio" in done.stderr
