# ---------------------------------------------------------------------------
# test_tran.py : tests of the transient post script
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from modules import load_module

ROOT   = Path(__file__).resolve().parents[1]
POST   = ROOT / "benches/tran.py"
FREQ   = 2.4425e9
POINTS = 32
STEP   = 1 / (POINTS * FREQ)
VDD    = 1.2

# settle and window cycles of each synthetic code
SETTLE = 4
WINDOW = 8

POWERS = [-10.0, -4.4, -1.3, 0.8, 2.3, 3.4, 4.2, 4.9]


tran = load_module(POST)


def row(name):
    with open(ROOT / "signoff/birta_tx.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    with open(ROOT / "signoff/birta_tx.limits.toml", "rb") as handle:
        specs += tomllib.load(handle)["spec"]
    (found,) = [spec for spec in specs if spec["name"] == name]
    return found

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def amplitude(power_dbm):
    """Peak differential voltage that gives power_dbm in the 100 ohm load."""
    return math.sqrt(2 * tran.LOAD_OHM * 1e-3 * 10 ** (power_dbm / 10))


def write_run(path, powers=POWERS, codes=None, cycles=None, phases=None, settle_db=0.0,
              supply_ma=9.0, drive=0.3, drive_ma=0.4, drive_angle=1.2, gate_dc=0.62,
              drop=None, garble=None, harmonics=True):
    """A run in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    codes = list(range(len(powers))) if codes is None else codes
    cycles = [SETTLE + 2 * WINDOW] * len(codes) if cycles is None else cycles
    phases = [0.0] * len(codes) if phases is None else phases
    names = ["time", *tran.COLUMNS]
    if drop:
        names.remove(drop)

    rows = []
    index = 0
    for position, (code, power, count, phase) in enumerate(zip(codes, powers, cycles, phases)):
        peak = amplitude(power)
        for sample in range(count * POINTS):
            angle = 2 * math.pi * index / POINTS
            # the first window reads settle_db low, the second reads power
            last = sample >= count * POINTS - WINDOW * POINTS
            scale = 1.0 if last else 10 ** (-settle_db / 20)
            out = peak * scale * math.cos(angle + math.radians(phase))
            if harmonics:
                out += 0.1 * peak * math.cos(2 * angle) + 0.05 * peak * math.sin(3 * angle)
            bits = [VDD * ((code >> bit) & 1) for bit in range(3)]
            if sample == 0 and position > 0:
                bits = [VDD / 2] * 3
            values = {
                "time": index * STEP,
                "v(rfout_p)": 0.02 + out / 2, "v(rfout_n)": 0.02 - out / 2,
                "v(rfin_p)": 0.6 + drive / 2 * math.cos(angle), "v(rfin_n)": 0.6 - drive / 2 * math.cos(angle),
                "i(vsp)": -drive_ma * 1e-3 * math.cos(angle - drive_angle),
                "i(vsn)": drive_ma * 1e-3 * math.cos(angle - drive_angle),
                "i(vdd)": -supply_ma * 1e-3 + 3e-3 * math.sin(2 * angle),
                "v(xdut.xarray.g_p)": gate_dc + 0.3 * math.cos(angle),
                "v(xdut.xarray.g_n)": gate_dc + 0.01 - 0.3 * math.cos(angle),
                "v(acw0)": bits[0], "v(acw1)": bits[1], "v(acw2)": bits[2],
            }
            words = [f"{values[name]: .10e}" for name in names]
            if garble and index == garble:
                words[3] = "0.6x"
            rows.append(" " + " ".join(words) + " ")
            index += 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(f"{name:<20}" for name in names) + " \n" + "\n".join(rows) + "\n")
    return path.parent


def run_post(folder, kind=None, freq=FREQ):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(freq), SIGNOFF_VDD=str(VDD))
    command = [sys.executable, str(POST)] + ([kind] if kind else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.strip().split("\n"):
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def single(found, name):
    (value,) = found[name]
    return value


def assert_refused(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("tran: "), done.stderr
    assert words in done.stderr

# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_fundamental_power_matches_the_time_domain_power_of_a_clean_sine(tmp_path):
    # A pure sine of peak V in R gives V^2 / (2 R), which the mean of v^2 / R gives too.
    folder = write_run(tmp_path / "run/tran.dat", harmonics=False)
    found = figures(run_post(folder))
    table = tran.read_run(folder / "tran.dat", FREQ)
    spans = tran.windows(table, VDD, list(range(8)), folder)
    for code in range(8):
        samples = tran.difference(table, tran.OUT, spans[code][1])
        direct = sum(value * value for value in samples) / len(samples) / tran.LOAD_OHM
        assert single(found, f"pout_acw{code}_dbm") == pytest.approx(10 * math.log10(direct / 1e-3), abs=1e-4)
        assert single(found, f"pout_acw{code}_dbm") == pytest.approx(POWERS[code], abs=1e-4)


def test_harmonics_and_offset_do_not_enter_the_fundamental(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run/tran.dat")))
    assert single(found, "pout_dbm") == pytest.approx(POWERS[7], abs=1e-4)


def test_efficiency_and_added_efficiency_by_hand(tmp_path):
    # Pout 4.9 dBm is 3.0903 mW; DC 1.2 V x 9 mA is 10.8 mW. The drive of
    # 0.3 V peak differential and 0.4 mA peak on each side, 1.2 rad apart,
    # delivers 2 x (0.15 x 0.4e-3 / 2) x cos(1.2) = 21.74 uW.
    found = figures(run_post(write_run(tmp_path / "run/tran.dat")))
    pout = 1e-3 * 10 ** (4.9 / 10)
    drive = 2 * 0.15 * 0.4e-3 / 2 * math.cos(1.2)
    assert single(found, "drain_eff_pct") == pytest.approx(100 * pout / 10.8e-3, rel=1e-4)
    assert single(found, "pae_pct") == pytest.approx(100 * (pout - drive) / 10.8e-3, rel=1e-4)
    assert single(found, "drain_eff_pct") == pytest.approx(28.614, abs=1e-3)
    assert single(found, "idc_ma") == pytest.approx(9.0, rel=1e-6)


def test_gate_dc_is_printed_for_both_nets_at_every_code(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", gate_dc=0.61)))
    assert found["gate_dc_v"] == pytest.approx([0.61, 0.62] * 8, abs=1e-9)

# ---------------------------------------------------------------------------
# Steps, span, phase and settle
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("powers, smallest", [
    ([-10.0, -4.0, -1.0, 1.0, 2.5, 3.6, 4.0, 4.7], 0.4),
    ([-10.0, -9.7, -5.0, -2.0, 0.0, 1.5, 2.7, 3.7], 0.3),
])
def test_smallest_step_is_found_first_or_last(tmp_path, powers, smallest):
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", powers=powers)))
    assert single(found, "step_min_db") == pytest.approx(smallest, abs=1e-6)
    assert single(found, "span_db") == pytest.approx(powers[7] - powers[0], abs=1e-6)


def test_a_falling_step_reads_negative(tmp_path):
    powers = [-10.0, -4.0, -1.0, 1.0, 0.8, 3.6, 4.0, 4.7]
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", powers=powers)))
    assert single(found, "step_min_db") == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("phases, largest", [
    ([0, 6, 7, 8, 9, 10, 11, 12], 6.0),
    ([0, 1, 2, 3, 4, 5, 6, 13], 7.0),
    ([178, -179, -178, -177, -176, -175, -174, -173], 3.0),
])
def test_largest_phase_step_is_found_either_way_and_across_180_degrees(tmp_path, phases, largest):
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", phases=phases)))
    assert single(found, "phase_step_deg") == pytest.approx(largest, abs=1e-6)


def test_settle_just_past_its_limit(tmp_path):
    limit = row("settle")["max"]
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", settle_db=1.02 * limit)))
    assert found["settle_db"] == pytest.approx([1.02 * limit] * 8, abs=1e-6)
    assert max(found["settle_db"]) > limit


def test_fit_error_that_is_largest_and_negative_counts_by_its_size(tmp_path):
    # Eq. 11 with R0 = RL exactly, except code 3, which is 1.2 dB low
    powers = [-10 + 20 * math.log10(2 * (code + 1) / (code + 2)) for code in range(8)]
    powers[3] -= 1.2
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", powers=powers)))
    error = single(found, "fit_err_db")
    assert error > row("fit")["max"]
    assert 0.9 < error < 1.2


def test_an_exact_curve_fits_within_its_limit(tmp_path):
    powers = [-10 + 20 * math.log10(2 * (code + 1) / (code + 2)) for code in range(8)]
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", powers=powers)))
    assert single(found, "fit_err_db") < 1e-3

# ---------------------------------------------------------------------------
# ACW 111 alone
# ---------------------------------------------------------------------------

def test_single_code_run_prints_power_and_efficiency_only(tmp_path):
    folder = write_run(tmp_path / "run/tran.dat", powers=[3.3], codes=[7], cycles=[40])
    found = figures(run_post(folder, "single"))
    assert single(found, "pout_dbm") == pytest.approx(3.3, abs=1e-4)
    assert "step_min_db" not in found and "fit_err_db" not in found
    assert len(found["settle_db"]) == 1 and len(found["gate_dc_v"]) == 2


def test_single_code_run_refuses_a_stepped_run(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat"), "single")
    assert_refused(done, "not [7]")

# ---------------------------------------------------------------------------
# Refused input
# ---------------------------------------------------------------------------

def test_run_shorter_than_two_windows_fails(tmp_path):
    cycles = [SETTLE + 2 * WINDOW] * 7 + [2 * WINDOW - 1]
    done = run_post(write_run(tmp_path / "run/tran.dat", cycles=cycles))
    assert_refused(done, "fewer than two windows")


def test_missing_code_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", powers=POWERS[:7], codes=list(range(7))))
    assert_refused(done, "not [0, 1, 2, 3, 4, 5, 6, 7]")


def test_codes_out_of_order_fail(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", codes=[0, 1, 2, 3, 5, 4, 6, 7]))
    assert_refused(done, "holds codes")


def test_missing_column_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", drop="i(vdd)"))
    assert_refused(done, "no column i(vdd)")


def test_garbled_number_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", garble=700))
    assert_refused(done, "is not a number")


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert_refused(done, "no such file")


def test_wrong_time_step_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat"), freq=2.4e9)
    assert_refused(done, "time step")


def test_missing_environment_fails(tmp_path):
    folder = write_run(tmp_path / "run/tran.dat")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert_refused(done, "SIGNOFF_FREQ is not set")
