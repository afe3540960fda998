# ---------------------------------------------------------------------------
# test_fit.py : tests of birta fit and of its numpy refit
# ---------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from modules import load_module

ROOT  = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests"
CASES = TESTS / "cases"
BIRTA = ROOT / "bin/birta"
RL    = 100.0


refit = load_module(TESTS / "refit.py")
check_fit = load_module(TESTS / "check_fit.py")
cases = load_module(CASES / "make_fit_cases.py")


def fit_limit():
    with open(ROOT / "signoff/birta_tx.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (row,) = [spec for spec in specs if spec["name"] == "fit"]
    return row["max"]


def birta(*arguments):
    return subprocess.run([str(BIRTA), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def birta_fit(path):
    done = birta("fit", path, "-rl", "%g" % RL)
    assert done.returncode == 0, done.stderr
    return check_fit.parse(done.stdout)


def residual_table(tmp_path, code, amplitude):
    path = tmp_path / "fit_ok_known.csv"
    cases.write_table(path, *cases.residual_curve(code, amplitude), "test case")
    return path

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, above", [(0.001, True), (-0.001, False)])
def test_fit_error_either_side_of_the_limit(tmp_path, offset, above):
    limit = fit_limit()
    figures = birta_fit(residual_table(tmp_path, 2, limit + offset))
    assert figures["fit_err_db"] == pytest.approx(limit + offset, abs=1e-6)
    assert (figures["fit_err_db"] > limit) == above
    assert figures["fit_err_code"] == 2


@pytest.mark.parametrize("code", [0, 7])
def test_largest_error_first_and_last(tmp_path, code):
    figures = birta_fit(residual_table(tmp_path, code, 0.8))
    assert figures["fit_err_code"] == code
    assert figures["fit_err_db"] == pytest.approx(0.8, abs=1e-6)


def test_negative_error_counts_by_its_size(tmp_path):
    figures = birta_fit(residual_table(tmp_path, 4, -1.4))
    assert figures["fit_err_code"] == 4
    assert figures["fit_err_db"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("p0, x", [(-11.0, 0.3), (-4.2, 2.5)])
def test_exact_curve_gives_back_p0_and_r0(tmp_path, p0, x):
    path = tmp_path / "fit_ok_exact.csv"
    cases.write_table(path, cases.CODES, cases.eq11(cases.CODES, p0, x * RL, RL), "test case")
    figures = birta_fit(path)
    assert figures["p0_dbm"] == pytest.approx(p0, rel=1e-6)
    assert figures["r0_ohm"] == pytest.approx(x * RL, rel=1e-6)
    assert figures["fit_err_db"] < 1e-9


def test_codes_out_of_order_change_nothing(tmp_path):
    codes, powers = refit.read_table(CASES / "fit_ok_compressed.csv")
    order = [6, 1, 4, 0, 7, 3, 5, 2]
    path = tmp_path / "fit_ok_shuffled.csv"
    cases.write_table(path, codes[order], powers[order], "test case")
    assert birta_fit(path) == birta_fit(CASES / "fit_ok_compressed.csv")

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

GOOD = [f"{code},{-10.0 + code}" for code in range(8)]

BAD = {
    "missing_code": ["code,pout_dbm", *GOOD[:5], *GOOD[6:]],
    "garbled_line": ["code,pout_dbm", *GOOD[:3], "3 -7.0", *GOOD[4:]],
    "not_a_number": ["code,pout_dbm", *GOOD[:3], "3,-7.0dB", *GOOD[4:]],
    "nan_power":    ["code,pout_dbm", *GOOD[:3], "3,nan", *GOOD[4:]],
    "inf_power":    ["code,pout_dbm", *GOOD[:3], "3,inf", *GOOD[4:]],
    "underscore":   ["code,pout_dbm", *GOOD[:3], "3,-7_0", *GOOD[4:]],
    "third_field":  ["code,pout_dbm", *GOOD[:3], "3,-7.0,1", *GOOD[4:]],
    "code_8":       ["code,pout_dbm", *GOOD[:7], "8,-3.0"],
    "code_minus_1": ["code,pout_dbm", "-1,-10.0", *GOOD[1:]],
    "duplicate":    ["code,pout_dbm", *GOOD, "3,-7.0"],
    "no_header":    GOOD,
    "wrong_header": ["acw,pout_dbm", *GOOD],
}


def assert_refused(done):
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("birta: "), done.stderr


@pytest.mark.parametrize("name", BAD)
def test_bad_table_is_refused(tmp_path, name):
    path = tmp_path / f"fit_bad_{name}.csv"
    path.write_text("\n".join(BAD[name]) + "\n")
    assert_refused(birta("fit", path, "-rl", "100"))
    with pytest.raises(ValueError):
        refit.read_table(path)


@pytest.mark.parametrize("arguments", [[], ["-rl"], ["-rl", "0"], ["-rl", "-5"], ["-rl", "ohm"]])
def test_bad_load_is_refused(arguments):
    assert_refused(birta("fit", CASES / "fit_ok_compressed.csv", *arguments))


def test_missing_table_is_refused(tmp_path):
    assert_refused(birta("fit", tmp_path / "fit_ok_none.csv", "-rl", "100"))

# ---------------------------------------------------------------------------
# check_fit.py
# ---------------------------------------------------------------------------

KNOWN = {"p0_dbm": "-11", "r0_ohm": "30", "fit_err_db": "0.6", "fit_err_code": "3"}


def stand_in(tmp_path, figures, status=0):
    # a Tcl script that prints fixed figures in the layout of birta fit
    path = tmp_path / "birta_stand_in"
    lines = [f'puts "{name:<12} = {value}"' for name, value in figures.items()]
    path.write_text("\n".join(lines) + f"\nexit {status}\n")
    return path


def check(tmp_path, capsys, figures, status=0):
    folder = tmp_path / "cases"
    folder.mkdir()
    residual_table(folder, 3, 0.6)
    code = check_fit.main(["--birta", str(stand_in(tmp_path, figures, status)), "--cases", str(folder)])
    return code, capsys.readouterr().out.strip().splitlines()


def test_check_passes_the_known_answer(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, KNOWN)
    assert code == 0
    assert lines[-1] == "check-fit: 1 cases agree"


@pytest.mark.parametrize("change", [
    {"fit_err_db": None},
    {"p0_dbm": "-11.0x"},
    {"fit_err_db": "0.601"},
    {"p0_dbm": "-10.99"},
    {"r0_ohm": "30.1"},
    {"fit_err_code": "2"},
    {"fit_err_code": "3.0"},
    {"r0_ohm": "nan"},
    {"r0_ohm": "-30"},
    {"extra": "1"},
])
def test_check_fails_on_a_wrong_output(tmp_path, capsys, change):
    figures = {name: value for name, value in {**KNOWN, **change}.items() if value is not None}
    code, lines = check(tmp_path, capsys, figures)
    assert code == 1
    assert lines[-1] == "check-fit: FAIL"
    assert any(line.startswith("check-fit: disagree: fit_ok_known: ") for line in lines)


def test_check_fails_when_birta_exits_non_zero(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, KNOWN, status=1)
    assert code == 1 and lines[-1] == "check-fit: FAIL"


def test_check_fails_without_birta(tmp_path, capsys):
    code = check_fit.main(["--birta", str(tmp_path / "birta"), "--cases", str(CASES)])
    assert code == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == "check-fit: FAIL"


def test_check_fails_without_cases(tmp_path, capsys):
    (tmp_path / "fit_bad_duplicate.csv").write_text("\n".join(BAD["duplicate"]) + "\n")
    code = check_fit.main(["--birta", str(stand_in(tmp_path, KNOWN)), "--cases", str(tmp_path)])
    assert code == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == "check-fit: FAIL"


def test_check_of_birta_on_the_committed_cases(capsys):
    count = len(list(CASES.glob("fit_ok_*.csv")))
    assert check_fit.main([]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == f"check-fit: {count} cases agree"

# ---------------------------------------------------------------------------
# Refit
# ---------------------------------------------------------------------------

def test_shape_is_eq11_as_printed():
    for x in (0.0, 0.3, 2.5, 1e3, 1e6):
        printed = cases.eq11(cases.CODES, 0.0, x * RL, RL)
        assert refit.shape(cases.CODES, x / (1.0 + x)) == pytest.approx(printed, abs=1e-12)


@pytest.mark.parametrize("code, amplitude", [(0, 0.8), (2, 0.999), (2, 1.001), (3, 0.6), (4, -1.4), (7, 0.8)])
def test_orthogonal_residual_is_the_fit_error(code, amplitude):
    codes, powers = cases.residual_curve(code, amplitude)
    fit = refit.refit(codes, powers, RL)
    assert fit.r0_ohm == pytest.approx(cases.X_TRUE * RL, rel=1e-9)
    assert fit.p0_dbm == pytest.approx(cases.P0, abs=1e-9)
    assert fit.fit_err_db == pytest.approx(abs(amplitude), abs=1e-9)
    assert fit.fit_err_code == code


@pytest.mark.parametrize("name", ["compressed", "negative", "unit0_off"])
def test_refit_against_a_brute_force_grid(name):
    # a million values of x on a log axis, Eq. 11 as printed, P0 by the mean
    codes, powers = refit.read_table(CASES / f"fit_ok_{name}.csv")
    best = (np.inf, None, None)
    for x in np.array_split(np.concatenate(([0.0], np.logspace(-9, 6, 10**6 - 1))), 10):
        errors = powers - cases.eq11(codes, 0.0, x[:, None] * RL, RL)
        p0 = errors.mean(axis=1)
        errors -= p0[:, None]
        sums = np.sum(errors ** 2, axis=1)
        i = int(np.argmin(sums))
        if sums[i] < best[0]:
            best = (sums[i], p0[i], np.max(np.abs(errors[i])))
    fit = refit.refit(codes, powers, RL)
    assert np.sum(fit.errors ** 2) <= best[0] * (1.0 + 1e-12)
    assert fit.p0_dbm == pytest.approx(best[1], abs=1e-4)
    assert fit.fit_err_db == pytest.approx(best[2], abs=1e-4)


def test_committed_cases_are_those_of_the_script(tmp_path):
    cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("fit_ok_*.csv"))
    assert written == sorted(path.name for path in CASES.glob("fit_ok_*.csv"))
    for name in written:
        fresh, committed = tmp_path / name, CASES / name
        assert fresh.read_text().splitlines()[0] == committed.read_text().splitlines()[0]
        fresh_codes, fresh_powers = refit.read_table(fresh)
        codes, powers = refit.read_table(committed)
        assert list(fresh_codes) == list(codes)
        assert fresh_powers == pytest.approx(powers, abs=1e-9)
