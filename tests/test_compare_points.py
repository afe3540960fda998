# ---------------------------------------------------------------------------
# test_compare_points.py : tests of the comparison of two sets of runs
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/review/compare_points.py"

compare = load_module(SCRIPT)

POWERS = [-11.5, -5.6, -2.4, -0.2, 1.4, 2.7, 3.6, 4.4]


def figures(powers=POWERS, settle=0.01, phase=1.0, extra=""):
    lines = [f"pout_dbm = {powers[-1]}", f"step_min_db = {min(b - a for a, b in zip(powers, powers[1:]))}",
             f"span_db = {powers[-1] - powers[0]}", "fit_err_db = 0.2", f"phase_step_deg = {phase}",
             "drain_eff_pct = 26.0", "pae_pct = 25.0", "idc_ma = 8.5"]
    lines += [f"pout_acw{code}_dbm = {power}" for code, power in enumerate(powers)]
    lines += [f"settle_db = {settle}"] * 8 + ["gate_dc_v = 0.62"] * 16
    return "\n".join(lines) + "\n" + extra


def write_runs(folder, points):
    for name, text in points.items():
        run = folder / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return folder


def table(tmp_path, reference, trial):
    old = compare.read_runs(write_runs(tmp_path / "old", reference))
    new = compare.read_runs(write_runs(tmp_path / "new", trial))
    return {row[0]: row[1:] for row in compare.compare("tran", old, new)}


def test_every_step_and_the_worst_point(tmp_path):
    low = [*POWERS[:6], 3.5, 4.3]
    reference = {"tt_freq_2.4e9": figures(), "ss_hot_freq_2.4e9": figures(low)}
    trial = {"tt_freq_2.4e9": figures(), "ss_hot_freq_2.4e9": figures([*low[:7], 4.31])}
    found = table(tmp_path, reference, trial)
    worst, _, difference, tenth = found["step_db"]
    assert worst == pytest.approx(0.8)
    assert difference == pytest.approx(0.01)
    assert tenth == pytest.approx(0.1 * (0.8 - 0.5))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_first_or_last(tmp_path, order):
    points = [("tt_freq_2.4e9", figures(settle=0.01)), ("ss_hot_freq_2.4e9", figures(settle=0.03))]
    reference = dict(points[::1 if order else -1])
    found = table(tmp_path, reference, reference)
    assert found["settle_db"][0] == pytest.approx(0.03)
    assert found["settle_db"][3] == pytest.approx(0.1 * (0.05 - 0.03))


@pytest.mark.parametrize("share, inside", [(0.99, True), (1.01, False)])
def test_difference_either_side_of_a_tenth(tmp_path, share, inside):
    tenth = 0.1 * (0.05 - 0.02)
    reference = {"tt_freq_2.4e9": figures(settle=0.02)}
    trial = {"tt_freq_2.4e9": figures(settle=0.02 - share * tenth)}
    old = write_runs(tmp_path / "old", reference)
    new = write_runs(tmp_path / "new", trial)
    done = subprocess.run([sys.executable, str(SCRIPT), "tran", str(old), str(new)], capture_output=True, text=True)
    assert (done.returncode == 0) == inside
    assert ("OUTSIDE" in done.stdout) != inside


def test_rows_of_other_corners_are_left_out(tmp_path):
    """Row pout_tt (at least 0 dBm) binds at tt alone."""
    low = [power - 4.0 for power in POWERS]
    found = table(tmp_path, {"ss_hot_freq_2.4e9": figures(low)}, {"ss_hot_freq_2.4e9": figures(low)})
    assert found["pout_dbm"][3] == pytest.approx(0.1 * (0.4 + 2))


def test_missed_stretch_row_has_no_margin(tmp_path):
    """Row pae (stretch, at least 35 %) is missed at 25 %."""
    found = table(tmp_path, {"tt_freq_2.4e9": figures()}, {"tt_freq_2.4e9": figures()})
    assert found["pae_pct"][3] is None


def test_missing_figure_fails(tmp_path):
    reference = {"tt_freq_2.4e9": figures()}
    trial = {"tt_freq_2.4e9": figures().replace("phase_step_deg = 1.0\n", "")}
    with pytest.raises(compare.Refused, match="phase_step_deg is missing"):
        table(tmp_path, reference, trial)


def test_different_points_fail(tmp_path):
    with pytest.raises(compare.Refused, match="different points"):
        table(tmp_path, {"tt_freq_2.4e9": figures()}, {"tt_freq_2.485e9": figures()})


def test_missing_code_power_fails(tmp_path):
    with pytest.raises(compare.Refused, match="every code's power"):
        table(tmp_path, {"tt_freq_2.4e9": figures().replace("pout_acw3_dbm", "pout_acw9_dbm")},
              {"tt_freq_2.4e9": figures()})


@pytest.mark.parametrize("extra", ["pout_dbm = 4.x\n", "tran: refused\n", "pout_dbm = nan\n"])
def test_garbled_log_fails(tmp_path, extra):
    with pytest.raises(compare.Refused):
        table(tmp_path, {"tt_freq_2.4e9": figures(extra=extra)}, {"tt_freq_2.4e9": figures()})


def test_empty_folder_fails(tmp_path):
    (tmp_path / "old").mkdir()
    with pytest.raises(compare.Refused, match="no run folder"):
        compare.read_runs(tmp_path / "old")


def test_parameter_of_the_trial_is_left_out_of_the_point(tmp_path):
    found = table(tmp_path, {"tt_freq_2400000000.0": figures()}, {"tt_freq_2400000000.0_solver_32.0": figures()})
    assert found["pout_dbm"][2] == 0
