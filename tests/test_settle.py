# ---------------------------------------------------------------------------
# test_settle.py : tests of the settle time-constant reduction
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
POST   = ROOT / "benches/settle.py"
FREQ   = 2.4425e9
POINTS = 32
STEP   = 1 / (POINTS * FREQ)
VDD    = 1.2
CYCLES = 200


settle = load_module(POST)
tran = sys.modules["tran"]


def decay(cycle, tau, step, ringing):
    value = step * math.exp(-cycle / tau)
    if ringing:
        value *= math.cos(2 * math.pi * cycle / ringing)
    return value


def write_run(path, taus=(20.0,) * 8, lct_taus=(10.0,) * 8, step=3e-3, ringing=0.0, drop=None, garble=None):
    names = ["time", *tran.COLUMNS, settle.LCT]
    if drop:
        names.remove(drop)
    rows = []
    index = 0
    for code in range(8):
        for sample in range(CYCLES * POINTS):
            cycle = sample / POINTS
            angle = 2 * math.pi * index / POINTS
            bits = [VDD * ((code >> bit) & 1) for bit in range(3)]
            if sample == 0 and code > 0:
                bits = [VDD / 2] * 3
            out = 0.5 * (code + 1) * math.cos(angle)
            gate = 0.62 + decay(cycle, taus[code], step, ringing)
            values = {
                "time": index * STEP,
                "v(rfout_p)": out / 2, "v(rfout_n)": -out / 2,
                "v(rfin_p)": 0.3 * math.cos(angle), "v(rfin_n)": -0.3 * math.cos(angle),
                "i(vsp)": -1e-4 * math.cos(angle), "i(vsn)": 1e-4 * math.cos(angle),
                "i(vdd)": -5e-3,
                "v(xdut.xarray.g_p)": gate + 0.3 * math.cos(angle),
                "v(xdut.xarray.g_n)": gate - 0.3 * math.cos(angle),
                "v(acw0)": bits[0], "v(acw1)": bits[1], "v(acw2)": bits[2],
                "v(lct)": 0.6 + decay(cycle, lct_taus[code], step, 0.0),
            }
            words = [f"{values[name]: .10e}" for name in names]
            if garble and index == garble:
                words[-1] = "nan"
            rows.append(" " + " ".join(words) + " ")
            index += 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + " \n" + "\n".join(rows) + "\n")
    return path.parent


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(FREQ), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def assert_refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("settle: "), done.stderr
    assert words in done.stderr


def test_time_constant_of_a_clean_exponential():
    levels = [0.6 + 3e-3 * math.exp(-k / 20.0) for k in range(CYCLES)]
    tau, peak = settle.time_constant(levels, "case")
    assert tau == pytest.approx(20.0, rel=0.03)
    assert peak == pytest.approx(3e-3 * math.exp(-2 / 20.0), rel=0.01)


def test_ringing_reads_as_the_decay_of_its_envelope_never_shorter():
    # the envelope steps from peak to peak, so a ring reads up to a fifth long
    levels = [0.6 + 50e-3 * math.exp(-k / 30.0) * math.cos(2 * math.pi * k / 90) for k in range(300)]
    tau, _ = settle.time_constant(levels, "case")
    assert 30.0 <= tau < 1.2 * 30.0


def test_each_code_takes_the_slower_of_gate_and_centre_tap(tmp_path):
    taus = (30.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0, 8.0)
    lct_taus = (10.0, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0, 16.0)
    found = figures(run_post(write_run(tmp_path / "run/settle.dat", taus, lct_taus)))
    assert found["tau_gate_acw0_cycles"] == pytest.approx(30.0, rel=0.05)
    assert found["settle_acw0_cycles"] == 150
    assert found["tau_lct_acw7_cycles"] == pytest.approx(16.0, rel=0.05)
    assert found["settle_acw7_cycles"] == 80
    # the segment starts one sample after the edge, so its first whole cycle
    # is the second one, and a cycle mean sits half a cycle later
    assert found["step_gate_acw1_mv"] == pytest.approx(3.0 * math.exp(-3.5 / 12.0), rel=0.01)


def test_a_step_under_the_floor_is_refused(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", step=40e-6))
    assert_refused(done, "too few to read a time constant")


def test_missing_centre_tap_column_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", drop="v(lct)"))
    assert_refused(done, "no column v(lct)")


def test_garbled_number_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", garble=900))
    assert_refused(done, "is not a number")


def test_missing_file_fails(tmp_path):
    assert_refused(run_post(tmp_path), "no such file")
