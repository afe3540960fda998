# ---------------------------------------------------------------------------
# test_wake.py : tests of the wake-up reduction
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
POST   = ROOT / "benches/wake.py"
FREQ   = 2.4425e9
PERIOD = 1 / FREQ
POINTS = 32
STEP   = PERIOD / POINTS
VDD    = 1.2
HOLD   = 20
EDGE   = 50e-12
AWAKE  = 600
PEAK   = 0.8

# PD's 50 % point and the first sample at or after it, where the windows start
FALL  = HOLD * PERIOD + EDGE / 2
FIRST = math.ceil(FALL / STEP)
LEAD  = FIRST * STEP - FALL


wake = load_module(POST)


def pd_level(time):
    if time <= HOLD * PERIOD:
        return VDD
    if time >= HOLD * PERIOD + EDGE:
        return 0.0
    return VDD * (1 - (time - HOLD * PERIOD) / EDGE)


def write_run(path, gain, awake=AWAKE, pd=pd_level, drop=None, garble=None):
    """A run whose load voltage is PEAK times gain(seconds after PD's 50 % point), zero before."""
    names = ["time", "v(rfout_p)", "v(rfout_n)", "v(pd)"]
    if drop:
        names.remove(drop)
    rows = []
    for index in range((HOLD + awake) * POINTS + 1):
        time = index * STEP
        angle = 2 * math.pi * index / POINTS
        out = 0.0
        if time >= FALL:
            scale = PEAK * gain(time - FALL)
            out = scale * (math.cos(angle + 0.4) + 0.1 * math.cos(2 * angle) + 0.05 * math.sin(3 * angle))
        values = {"time": time, "v(rfout_p)": 0.6 + out / 2, "v(rfout_n)": 0.6 - out / 2, "v(pd)": pd(time)}
        words = [f"{values[name]: .12e}" for name in names]
        if garble == index:
            words[1] = "1.2e-3x"
        rows.append(" " + " ".join(words) + " ")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + " \n" + "\n".join(rows) + "\n")
    return path.parent


def stepped(offsets):
    """Gain whose power lies offsets[k] dB from the settled power over window k, 0 dB after."""
    def gain(seconds):
        window = math.floor((seconds - LEAD) / PERIOD + 1e-9)
        return 10 ** (offsets.get(window, 0.0) / 20)
    return gain


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(FREQ), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def assert_refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("wake: "), done.stderr
    assert words in done.stderr


def last_exit(gain, limit_cycles):
    """Cycles after PD's 50 % point at which |20 log gain| last exceeds the band, on a fine grid."""
    found = 0.0
    for step in range(1, 1000 * limit_cycles):
        cycles = step / 1000
        value = gain(cycles * PERIOD)
        if value <= 0 or abs(20 * math.log10(value)) > wake.BAND_DB:
            found = cycles
    return found

# ---------------------------------------------------------------------------
# Approach shapes
# ---------------------------------------------------------------------------

def test_exponential_approach_from_below_meets_the_analytic_crossing(tmp_path):
    tau = 40.0
    crossing = -tau * math.log(1 - 10 ** (-wake.BAND_DB / 20))
    found = figures(run_post(write_run(tmp_path / "run/wake.dat",
                                       lambda seconds: 1 - math.exp(-seconds / PERIOD / tau))))
    # 206.4 cycles; a window reads the mean gain over its cycle
    assert crossing == pytest.approx(206.4, abs=0.1)
    assert abs(found["wake_cycles"] - crossing) <= wake.WINDOW
    assert found["wake_ns"] == pytest.approx(1e9 * found["wake_cycles"] * PERIOD, rel=1e-6)
    assert found["settled_dbm"] == pytest.approx(10 * math.log10(PEAK ** 2 / 200 / 1e-3), abs=1e-3)


def test_exponential_approach_from_above_meets_the_analytic_crossing(tmp_path):
    tau, excess = 30.0, 0.5
    crossing = tau * math.log(excess / (10 ** (wake.BAND_DB / 20) - 1))
    found = figures(run_post(write_run(tmp_path / "run/wake.dat",
                                       lambda seconds: 1 + excess * math.exp(-seconds / PERIOD / tau))))
    assert crossing == pytest.approx(133.8, abs=0.1)
    assert abs(found["wake_cycles"] - crossing) <= wake.WINDOW


def test_ringing_approach_reads_its_last_exit_from_the_band(tmp_path):
    def gain(seconds):
        cycles = seconds / PERIOD
        return 1 - math.exp(-cycles / 40.0) * math.cos(2 * math.pi * cycles / 60.0)

    exit_cycles = last_exit(gain, 400)
    found = figures(run_post(write_run(tmp_path / "run/wake.dat", gain)))
    assert abs(found["wake_cycles"] - exit_cycles) <= wake.WINDOW

    # the ring enters the band long before it last leaves it
    first_entry = next(step / 10 for step in range(1, 4000)
                       if abs(20 * math.log10(gain(step / 10 * PERIOD))) <= wake.BAND_DB)
    assert exit_cycles - first_entry > 10


def test_run_too_short_to_settle_fails(tmp_path):
    # 40 cycles of tau leave the last 40 windows spread over 0.008 dB
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1 - math.exp(-seconds / PERIOD / 40.0),
                              awake=300))
    assert_refused(done, "ends before the power has settled")


def test_run_with_too_few_windows_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, awake=wake.FINAL))
    assert_refused(done, "too few")


def test_output_that_never_wakes_fails(tmp_path):
    assert_refused(run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 0.0)), "no output power")

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, windows", [
    (-0.0501, 101),
    (-0.0499, 100),
    (0.0501, 101),
    (0.0499, 100),
])
def test_last_window_either_side_of_the_band(tmp_path, offset, windows):
    # windows up to 99 lie 0.2 dB off, window 100 at offset, every later one settled
    offsets = {window: -0.2 for window in range(100)}
    offsets[100] = offset
    found = figures(run_post(write_run(tmp_path / "run/wake.dat", stepped(offsets))))
    assert found["wake_ns"] == pytest.approx(1e9 * (windows * PERIOD + LEAD), abs=1e-5)
    assert found["wake_cycles"] == pytest.approx(windows + LEAD / PERIOD, abs=1e-5)


def test_settled_from_the_first_window(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0)))
    assert found["wake_ns"] == pytest.approx(1e9 * LEAD, abs=1e-5)


@pytest.mark.parametrize("where", [AWAKE - wake.FINAL, AWAKE - 2])
@pytest.mark.parametrize("offset, agrees", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_last_windows_either_side_of_their_agreement(tmp_path, where, offset, agrees):
    # the run's last whole window is AWAKE - 2, because the windows start after PD's 50 % point
    done = run_post(write_run(tmp_path / "run/wake.dat", stepped({window: -1.0 for window in range(50)}
                                                                 | {where: offset})))
    if agrees:
        found = figures(done)
        assert found["settled_spread_db"] == pytest.approx(abs(offset), abs=2e-5)
        assert found["wake_cycles"] == pytest.approx(50 + LEAD / PERIOD, abs=1e-5)
    else:
        assert_refused(done, "ends before the power has settled")


def test_fall_time_by_hand():
    # half of 1.2 V lies 0.6 V below 1.2 V of a 0.9 V step, two thirds of the way to 2 s
    assert wake.fall_time([0.0, 1.0, 2.0, 3.0], [1.2, 1.2, 0.3, 0.0], 1.2, "case") == pytest.approx(5 / 3)


def test_awake_windows_by_hand():
    powers = [0.0, 0.5, 1.02, 0.99, 1.0, 1.0]
    assert wake.awake_windows(powers, 1.0) == 3
    assert wake.awake_windows(list(reversed(powers)), 1.0) == 6
    assert wake.awake_windows([1.0, 1.0], 1.0) == 0

# ---------------------------------------------------------------------------
# PD and files
# ---------------------------------------------------------------------------

def test_pd_low_at_the_start_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, pd=lambda time: 0.0))
    assert_refused(done, "not high")


def test_pd_that_never_falls_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, pd=lambda time: VDD))
    assert_refused(done, "0 times")


def test_pd_that_falls_twice_fails(tmp_path):
    def glitch(time):
        return 0.0 if 5 * PERIOD < time < 6 * PERIOD else pd_level(time)

    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, pd=glitch))
    assert_refused(done, "3 times")


def test_missing_run_fails(tmp_path):
    assert_refused(run_post(tmp_path), "no such file")


def test_garbled_number_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, garble=2000))
    assert_refused(done, "is not a number")


@pytest.mark.parametrize("column", ["v(pd)", "v(rfout_n)"])
def test_missing_column_fails(tmp_path, column):
    done = run_post(write_run(tmp_path / "run/wake.dat", lambda seconds: 1.0, drop=column))
    assert_refused(done, f"no column {column}")

# ---------------------------------------------------------------------------
# Real run
# ---------------------------------------------------------------------------

def test_figure_of_the_ss_hot_run_matches_its_window_powers_read_by_hand():
    lines = [line for line in (ROOT / "tests/cases/wake_ss_hot_windows.csv").read_text().split("\n")
             if line and not line.startswith("#")]
    assert lines[0] == "window,pout_dbm"
    rows = [line.split(",") for line in lines[1:]]
    assert [int(window) for window, _ in rows] == list(range(len(rows)))
    powers = [1e-3 * 10 ** (float(level) / 10) for _, level in rows]

    settled, _ = wake.settled_power(powers, "case")
    windows = wake.awake_windows(powers, settled)
    assert windows == 80
    assert 0.05 < wake.distance_db(powers[79], settled) < 0.055
    assert 0.045 < wake.distance_db(powers[80], settled) <= 0.05
    assert windows + LEAD / PERIOD == pytest.approx(80.00144, abs=1e-5)
