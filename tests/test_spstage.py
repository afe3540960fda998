# ---------------------------------------------------------------------------
# test_spstage.py : tests of the spstage and sp benches and their post script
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

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests/cases"
POST    = ROOT / "benches/spstage.py"
NETLIST = ROOT / "build/netlist"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FREQ    = 2.4425e9
CODES   = range(8)
TRIMS   = range(4)
COMMON  = 0.08 - 0.05j

TT_HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerCAP.lib cap_typ",
    ".lib cornerRES.lib res_typ",
    ".temp 27",
]


spstage = load_module(POST)


def row_limit(name):
    with open(ROOT / "signoff/birta_tx.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (row,) = [spec for spec in specs if spec["name"] == name]
    return row["max"]

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def phasor(db, degrees):
    return 10 ** (db / 20) * cmath.exp(1j * math.radians(degrees))


def stage_matrix(dd12, dd21, dd22, dd11=phasor(-1.0, 30)):
    # Each 2 x 2 block carries a common mode apart from its Sdd, so that a
    # wrong sign or a missing term in the conversion changes the figure.
    s = {}
    for (row, column), value in {(1, 1): dd11, (1, 3): dd12, (3, 1): dd21, (3, 3): dd22}.items():
        s[row, column] = s[row + 1, column + 1] = (COMMON + value) / 2
        s[row, column + 1] = s[row + 1, column] = (COMMON - value) / 2
    return s


def write_sparameters(path, s, ports=4, freq=FREQ):
    # the layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    pairs = [(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)]
    header = ["frequency"] + [f"s_{i}_{j}" for i, j in pairs for _ in range(2)]
    values = [freq] + [part for pair in pairs for part in (s[pair].real, s[pair].imag)]
    path.write_text(" " + " ".join(f"{word:<17}" for word in header) + "\n"
                    + " " + " ".join(f"{value: .10e}" for value in values) + " \n")


def s12_by_code(code, trim):
    return -40.0 - 3.0 * trim - abs(code - 3)


def s11_by_code(code, trim):
    return -1.0


def s22_by_code(code, trim):
    return -20.0 + code + 0.2 * trim


def write_runs(folder, s12=s12_by_code, freq=FREQ, s11=s11_by_code, s22=s22_by_code):
    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        for trim in TRIMS:
            s = stage_matrix(phasor(s12(code, trim), -75 + 10 * code),
                             phasor(-3.0 + 0.5 * code - 0.1 * trim, 150 - 5 * code),
                             phasor(s22(code, trim), 60),
                             phasor(s11(code, trim), 30))
            write_sparameters(folder / f"sp_acw{code}_trim{trim}.dat", s, freq=freq)
    return folder


def project(tmp_path, table="spstage_trim.csv", sizes="spstage_sizes.tcl"):
    root = tmp_path / "project"
    (root / "cal").mkdir(parents=True)
    (root / "design").mkdir()
    if table:
        shutil.copy(CASES / table, root / "cal/trim.csv")
    if sizes:
        shutil.copy(CASES / sizes, root / "design/sizes.tcl")
    return root


def run_post(root, folder, corner="tt", freq=FREQ, arguments=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(freq))
    environment.pop("SIGNOFF_CORNER", None)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.strip().split("\n"):
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def assert_refused(done, bench="spstage"):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith(f"{bench}: "), done.stderr

# ---------------------------------------------------------------------------
# Mixed-mode conversion
# ---------------------------------------------------------------------------

def test_mixed_mode_recovers_each_block():
    dd = {"dd11": phasor(-1, 30), "dd12": phasor(-45, -80), "dd21": phasor(1.5, 140), "dd22": phasor(-12, 65)}
    s = stage_matrix(dd["dd12"], dd["dd21"], dd["dd22"], dd["dd11"])
    converted = spstage.mixed_mode(s)
    for key, value in dd.items():
        assert converted[key] == pytest.approx(value, abs=1e-12)


def test_common_mode_alone_gives_no_differential():
    s = {(i, j): COMMON for i in range(1, 5) for j in range(1, 5)}
    assert all(abs(value) < 1e-15 for value in spstage.mixed_mode(s).values())

# ---------------------------------------------------------------------------
# Post script, known answers
# ---------------------------------------------------------------------------

def test_figures_by_hand(tmp_path):
    # tt takes trim 2 from the table, and the default trim is 1
    found = figures(run_post(project(tmp_path), write_runs(tmp_path / "run")))
    assert found["trim_code"] == 2
    assert found["s12_db"] == pytest.approx(-46.0, abs=1e-3)
    assert found["s12_acw"] == 3
    assert found["s12_default_db"] == pytest.approx(-43.0, abs=1e-3)
    for trim in TRIMS:
        assert found[f"s12_trim{trim}_db"] == pytest.approx(-40.0 - 3.0 * trim, abs=1e-3)
    assert found["s21_db"] == pytest.approx(-3.0 + 3.5 - 0.2, abs=1e-3)
    assert found["s11_db"] == pytest.approx(-1.0, abs=1e-3)
    assert found["s22_db"] == pytest.approx(-20.0 + 7 + 0.4, abs=1e-3)


@pytest.mark.parametrize("corner, trim", [("ss_hot", 0), ("ff_cold", 3)])
def test_trim_follows_the_corner(tmp_path, corner, trim):
    found = figures(run_post(project(tmp_path), write_runs(tmp_path / "run"), corner=corner))
    assert found["trim_code"] == trim
    assert found["s12_db"] == pytest.approx(-40.0 - 3.0 * trim, abs=1e-3)
    assert found["s12_default_db"] == pytest.approx(-43.0, abs=1e-3)


@pytest.mark.parametrize("s12, past", [(-29.99, True), (-30.01, False)])
def test_s12_either_side_of_the_limit(tmp_path, s12, past):
    limit = row_limit("s12_stage")
    folder = write_runs(tmp_path / "run", lambda code, trim: s12 if (code, trim) == (5, 2) else -45.0)
    found = figures(run_post(project(tmp_path), folder))
    assert found["s12_db"] == pytest.approx(s12, abs=1e-3)
    assert (found["s12_db"] > limit) == past
    assert found["s12_default_db"] == pytest.approx(-45.0, abs=1e-3)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_code_first_and_last(tmp_path, worst):
    def s12(code, trim):
        return -35.0 if code == worst else -50.0 + abs(code - worst)

    found = figures(run_post(project(tmp_path), write_runs(tmp_path / "run", s12)))
    assert found["s12_db"] == pytest.approx(-35.0, abs=1e-3)
    assert found["s12_acw"] == worst
    assert found["s12_default_db"] == pytest.approx(-35.0, abs=1e-3)


@pytest.mark.parametrize("worst", [0, 7])
@pytest.mark.parametrize("figure", ["s11", "s22"])
def test_worst_return_loss_first_and_last(tmp_path, figure, worst):
    # The other trims hold a larger value at another code, which the table's trim 2 must ignore.
    def loss(code, trim):
        if trim != 2:
            return -0.5 if code == 7 - worst else -30.0
        return -4.0 if code == worst else -12.0 - abs(code - worst)

    folder = write_runs(tmp_path / "run", **{figure: loss})
    found = figures(run_post(project(tmp_path), folder, arguments=["sp"]))
    assert found[f"{figure}_db"] == pytest.approx(-4.0, abs=1e-3)

# ---------------------------------------------------------------------------
# Post script, bad input
# ---------------------------------------------------------------------------

def edit_file(folder, name, change):
    path = folder / name
    path.write_text(change(path.read_text()))


def drop_column(name):
    def change(text):
        header, row = text.split("\n")[:2]
        names, values = header.split(), row.split()
        keep = [k for k, column in enumerate(names) if column != name]
        return " ".join(names[k] for k in keep) + "\n" + " ".join(values[k] for k in keep) + "\n"
    return change


def replace_value(text, new, index=7):
    header, row = text.split("\n")[:2]
    values = row.split()
    values[index] = new
    return header + "\n" + " ".join(values) + "\n"


def drop_last_value(text):
    header, row = text.split("\n")[:2]
    return header + "\n" + " ".join(row.split()[:-1]) + "\n"


RUN_FAULTS = {
    "missing_port_column": lambda folder: edit_file(folder, "sp_acw3_trim2.dat", drop_column("s_2_4")),
    "garbled_number":      lambda folder: edit_file(folder, "sp_acw3_trim2.dat", lambda text: replace_value(text, "1.2.3e-2")),
    "nan_value":           lambda folder: edit_file(folder, "sp_acw3_trim2.dat", lambda text: replace_value(text, "nan")),
    "short_row":           lambda folder: edit_file(folder, "sp_acw3_trim2.dat", drop_last_value),
    "two_rows":            lambda folder: edit_file(folder, "sp_acw3_trim2.dat", lambda text: text + text.split("\n")[1] + "\n"),
    "empty_file":          lambda folder: edit_file(folder, "sp_acw3_trim2.dat", lambda text: ""),
    "missing_code_file":   lambda folder: (folder / "sp_acw7_trim2.dat").unlink(),
    "missing_trim_file":   lambda folder: (folder / "sp_acw0_trim3.dat").unlink(),
}


@pytest.mark.parametrize("name", RUN_FAULTS)
def test_bad_run_is_refused(tmp_path, name):
    folder = write_runs(tmp_path / "run")
    RUN_FAULTS[name](folder)
    assert_refused(run_post(project(tmp_path), folder))


SP_FAULTS = {
    "missing_s11_column": lambda folder: edit_file(folder, "sp_acw0_trim2.dat", drop_column("s_1_1")),
    "missing_s44_column": lambda folder: edit_file(folder, "sp_acw7_trim2.dat", drop_column("s_4_4")),
    "garbled_s11":        lambda folder: edit_file(folder, "sp_acw5_trim2.dat", lambda text: replace_value(text, "-1.0e-1e2", index=1)),
}


@pytest.mark.parametrize("name", SP_FAULTS)
def test_bad_sp_run_is_refused_under_its_bench_name(tmp_path, name):
    folder = write_runs(tmp_path / "run")
    SP_FAULTS[name](folder)
    assert_refused(run_post(project(tmp_path), folder, arguments=["sp"]), bench="sp")


def test_second_argument_is_refused(tmp_path):
    assert_refused(run_post(project(tmp_path), write_runs(tmp_path / "run"), arguments=["sp", "op"]))


def test_run_at_another_frequency_is_refused(tmp_path):
    folder = write_runs(tmp_path / "run", freq=2.4e9)
    assert_refused(run_post(project(tmp_path), folder))


def test_corner_missing_from_the_table_is_refused(tmp_path):
    assert_refused(run_post(project(tmp_path, table="spstage_trim_no_tt.csv"), write_runs(tmp_path / "run")))


def test_missing_table_is_refused(tmp_path):
    assert_refused(run_post(project(tmp_path, table=None), write_runs(tmp_path / "run")))


def test_unset_corner_is_refused(tmp_path):
    assert_refused(run_post(project(tmp_path), write_runs(tmp_path / "run"), corner=None))


GOOD_TABLE = ["# written by hand", "corner,trim", "tt,2", "ss_hot,0", "ff_cold,3", "sf,1", "fs,1"]

BAD_TABLES = {
    "no_header":     GOOD_TABLE[:1] + GOOD_TABLE[2:],
    "wrong_header":  ["corner,code", *GOOD_TABLE[2:]],
    "semicolon":     GOOD_TABLE[:2] + ["tt;2"] + GOOD_TABLE[3:],
    "no_trim":       GOOD_TABLE[:2] + ["tt,"] + GOOD_TABLE[3:],
    "third_field":   GOOD_TABLE[:2] + ["tt,2,1"] + GOOD_TABLE[3:],
    "not_a_number":  GOOD_TABLE[:2] + ["tt,two"] + GOOD_TABLE[3:],
    "trim_4":        GOOD_TABLE[:2] + ["tt,4"] + GOOD_TABLE[3:],
    "negative_trim": GOOD_TABLE[:2] + ["tt,-1"] + GOOD_TABLE[3:],
    "duplicate":     GOOD_TABLE + ["tt,1"],
    "empty":         [],
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_bad_table_is_refused(tmp_path, name):
    root = project(tmp_path, table=None)
    (root / "cal/trim.csv").write_text("\n".join(BAD_TABLES[name]) + "\n")
    assert_refused(run_post(root, write_runs(tmp_path / "run")))


BAD_SIZES = {
    "no_default":  "set size(array.trim0.w) 2.61\n",
    "two_default": "set size(array.trim.default) 1\nset size(array.trim.default) 2\n",
    "not_a_code":  "set size(array.trim.default) one\n",
    "default_4":   "set size(array.trim.default) 4\n",
}


@pytest.mark.parametrize("name", [*BAD_SIZES, "missing_file"])
def test_bad_default_trim_is_refused(tmp_path, name):
    root = project(tmp_path, sizes=None)
    if name in BAD_SIZES:
        (root / "design/sizes.tcl").write_text(BAD_SIZES[name])
    assert_refused(run_post(root, write_runs(tmp_path / "run")))

# ---------------------------------------------------------------------------
# ngspice runs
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
    return text


def run_deck(folder, netlist):
    # The xschem netlist holds the cells but no models, as signoff expects.
    assert netlist.is_file(), f"{netlist} is missing: run make netlist"
    header = [f"{netlist.stem} at tt", *TT_HEADER, f".include {ROOT / 'models/tank.spice'}"]
    ngspice(folder, "\n".join(header) + "\n" + netlist.read_text().split("\n", 1)[1])
    return folder


TANK_DECK = f"""tank halves at the band centre
.include {ROOT / 'models/tank.spice'}
XTANK   P        N        CT       tank
VP      P        0        dc 0 ac 1
VN      N        0        dc 0 ac 1
VCT     CT       0        0
.control
set num_threads = 1
ac lin 1 {FREQ} {FREQ}
let zp = -1/i(vp)
let zn = -1/i(vn)
let rp = real(zp)
let xp = imag(zp)
let rn = real(zn)
let xn = imag(zn)
print rp xp rn xn
.endc
.end
"""


def written_inductance():
    # A generator may rewrite ltank, so the value is read from the model.
    (match,) = re.findall(r"(?m)^\.param ltank\s*=\s*([\d.]+)(n|p)?$", (ROOT / "models/tank.spice").read_text())
    return float(match[0]) * {"n": 1e-9, "p": 1e-12, "": 1.0}[match[1]]


def test_tank_halves_have_q_10_at_band_centre(tmp_path):
    text = ngspice(tmp_path / "tank", TANK_DECK)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(rp|xp|rn|xn) = (\S+)$", text)}
    assert len(found) == 4, text
    omega = 2 * math.pi * FREQ
    for side in "pn":
        assert found[f"x{side}"] / omega == pytest.approx(written_inductance(), rel=1e-6)
        assert found[f"x{side}"] / found[f"r{side}"] == pytest.approx(10.0, rel=1e-6)

# ---------------------------------------------------------------------------
# Ideal baluns against the mixed-mode conversion
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    base = tmp_path_factory.mktemp("spstage_decks")
    return (run_deck(base / "single", NETLIST / "tb_spstage.spice"),
            run_deck(base / "balun", NETLIST / "tb_spstage_balun.spice"))


def point(decks, code, trim=1):
    single, balun = decks
    freq, four = spstage.read_sparameters(single / f"sp_acw{code}_trim{trim}.dat", 4)
    balun_freq, two = spstage.read_sparameters(balun / f"balun_acw{code}_trim{trim}.dat", 2)
    assert freq == pytest.approx(FREQ, rel=1e-9)
    assert balun_freq == pytest.approx(FREQ, rel=1e-9)
    return four, two


def agrees(value, reference):
    ratio = value / reference
    return abs(abs(ratio) - 1) <= 0.01 and abs(math.degrees(cmath.phase(ratio))) <= 1.0


@pytest.mark.parametrize("code", [7, 0])
def test_mixed_mode_equals_ideal_balun(decks, code):
    four, two = point(decks, code)
    converted = spstage.mixed_mode(four)
    assert agrees(converted["dd12"], two[1, 2]), (converted["dd12"], two[1, 2])
    assert agrees(converted["dd21"], two[2, 1]), (converted["dd21"], two[2, 1])


def test_tolerance_catches_swapped_port_and_factor_of_two(decks):
    four, two = point(decks, 7)
    other = {3: 4, 4: 3}
    swapped = {(i, j): four[other.get(i, i), other.get(j, j)] for i, j in four}
    assert not agrees(spstage.mixed_mode(swapped)["dd21"], two[2, 1])
    assert not agrees(spstage.mixed_mode(swapped)["dd12"], two[1, 2])
    assert not agrees(2 * spstage.mixed_mode(four)["dd21"], two[2, 1])
    assert not agrees(spstage.mixed_mode(four)["dd12"], two[2, 1])

# ---------------------------------------------------------------------------
# Port order of the sp bench
# ---------------------------------------------------------------------------

def test_sp_ports_match_the_conversion():
    # mixed_mode takes ports 1 and 2 as the input pair and 3 and 4 as the output pair
    netlist = NETLIST / "tb_sp.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlist"
    found = re.findall(r"(?m)^VP\d\s+(\S+)\s+GND\s+dc 0 ac 1 portnum (\d) z0 50$", netlist.read_text())
    assert sorted((int(number), net) for net, number in found) == [
        (1, "RFIN_P"), (2, "RFIN_N"), (3, "RFOUT_P"), (4, "RFOUT_N")]
