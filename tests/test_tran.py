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
SETTLE  = 4
WINDOW  = 8
WINDOWS = 3
CYCLES  = SETTLE + WINDOWS * WINDOW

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


def write_run(path, powers=POWERS, codes=None, cycles=None, phases=None, approach=None,
              supply_ma=9.0, drive=0.3, drive_ma=0.4, drive_angle=1.2, gate_dc=0.62,
              drop=None, garble=None, harmonics=True):
    """A run in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames.

    approach maps a code to the dB offset of each of its cycles from its
    settled power. Every other code is settled from its first cycle.
    """
    codes = list(range(len(powers))) if codes is None else codes
    approach = approach or {}
    if cycles is None:
        cycles = [len(approach[code]) if code in approach else CYCLES for code in codes]
    phases = [0.0] * len(codes) if phases is None else phases
    names = ["time", *tran.COLUMNS]
    if drop:
        names.remove(drop)

    rows = []
    index = 0
    for position, (code, power, count, phase) in enumerate(zip(codes, powers, cycles, phases)):
        peak = amplitude(power)
        offsets = approach.get(code, [0.0] * count)
        assert len(offsets) == count
        for sample in range(count * POINTS):
            angle = 2 * math.pi * index / POINTS
            scale = 10 ** (offsets[sample // POINTS] / 20)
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
# Settling codes
# ---------------------------------------------------------------------------

def decay(error_db, tau, count, ringing=None):
    """dB offset of each cycle of a code that settles with tau cycles."""
    offsets = []
    for cycle in range(count):
        offset = error_db * math.exp(-cycle / tau)
        if ringing:
            offset *= math.cos(2 * math.pi * cycle / ringing)
        offsets.append(offset)
    return offsets


def held(levels):
    """dB offsets that hold each of the three windows at one level."""
    return [levels[0]] * SETTLE + [level for level in levels for _ in range(WINDOW)]


def window_levels(offsets):
    """dB offsets of the three windows from the settled power, from the cycle amplitudes.

    A cycle of constant amplitude adds exactly that amplitude to the
    fundamental of a window, so a window reads the mean of its cycles.
    """
    amplitudes = [10 ** (offset / 20) for offset in offsets[-WINDOWS * WINDOW:]]
    return [20 * math.log10(sum(amplitudes[k * WINDOW:(k + 1) * WINDOW]) / WINDOW) for k in range(WINDOWS)]


def scaled(limit, share, tau, count):
    """A decay whose third window lies share of limit from the settled power."""
    unit = abs(window_levels(decay(-1.0, tau, count))[-1])
    return decay(-share * limit / unit, tau, count)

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
        samples = tran.difference(table, tran.OUT, spans[code][-1])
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


# ---------------------------------------------------------------------------
# Settle figure
# ---------------------------------------------------------------------------

# The figure is printed to 1e-5 dB. Aitken's limit of window powers in dB is
# within 0.05 % of the exact distance for these decays, because the window
# means are geometric in amplitude and only nearly so in dB.
FIGURE_REL = 1e-3
FIGURE_ABS = 2e-5


@pytest.mark.parametrize("tau, count", [(12.0, 40), (43.0, 110)])
def test_settle_figure_is_the_distance_of_the_third_window_from_the_settled_power(tmp_path, tau, count):
    offsets = decay(-1.0, tau, count)
    levels = window_levels(offsets)
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={0: offsets})))
    assert found["settle_db"][0] == pytest.approx(abs(levels[-1]), rel=FIGURE_REL, abs=FIGURE_ABS)
    assert found["settle_db"][1:] == [0.0] * 7
    assert single(found, "pout_acw0_dbm") == pytest.approx(POWERS[0] + levels[-1], abs=2e-5)


def test_slow_decay_that_the_last_two_windows_hide_is_seen(tmp_path):
    # tau 43 cycles: the last two windows differ by about half the limit
    # while the third window is more than twice the limit off
    limit = row("settle")["max"]
    offsets = decay(-1.5, 43.0, 110)
    levels = window_levels(offsets)
    assert abs(levels[2] - levels[1]) < limit
    assert abs(levels[2]) > 2 * limit
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={0: offsets})))
    assert found["settle_db"][0] > limit


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_settle_figure_either_side_of_its_limit(tmp_path, share):
    limit = row("settle")["max"]
    offsets = scaled(limit, share, 20.0, 60)
    exact = abs(window_levels(offsets)[-1])
    assert (exact > limit) == (share > 1)
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={3: offsets})))
    assert found["settle_db"][3] == pytest.approx(exact, rel=FIGURE_REL, abs=FIGURE_ABS)
    assert (found["settle_db"][3] > limit) == (share > 1)


def test_rising_and_falling_approach_give_the_same_figure(tmp_path):
    rising = decay(-2.0, 20.0, 60)
    falling = decay(2.0, 20.0, 60)
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={2: rising, 5: falling})))
    assert found["settle_db"][2] == pytest.approx(found["settle_db"][5], rel=FIGURE_REL, abs=FIGURE_ABS)
    assert found["settle_db"][2] == pytest.approx(abs(window_levels(rising)[-1]), rel=FIGURE_REL, abs=FIGURE_ABS)
    assert found["settle_db"][2] > 0.01


def test_ringing_reads_ten_times_the_larger_difference(tmp_path):
    offsets = decay(0.5, 30.0, 60, ringing=20.0)
    levels = window_levels(offsets)
    first, second = levels[1] - levels[0], levels[2] - levels[1]
    assert first * second < 0
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={6: offsets})))
    assert found["settle_db"][6] == pytest.approx(10 * max(abs(first), abs(second)), rel=FIGURE_REL, abs=FIGURE_ABS)


@pytest.mark.parametrize("levels, figure", [
    ((0.010, -0.004, 0.002), 0.14),
    ((0.002, -0.004, 0.010), 0.14),
    ((-0.003, 0.004, 0.001), 0.07),
    ((0.001, 0.004, -0.003), 0.07),
])
def test_larger_difference_of_a_ring_is_taken_first_or_last(tmp_path, levels, figure):
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={1: held(levels)})))
    assert found["settle_db"][1] == pytest.approx(figure, abs=2e-5)


@pytest.mark.parametrize("levels, figure", [
    ((-0.3, -0.15, -0.075), 0.075),
    ((0.3, 0.15, 0.075), 0.075),
    ((-0.2, -0.02, -0.002), 0.002),
    ((-0.3, -0.3, -0.28), 0.2),
    ((-0.28, -0.3, -0.3), 0.2),
    ((-0.01, -0.02, -0.04), 0.2),
    ((-0.1, -0.1, -0.1), 0.0),
])
def test_settle_figure_by_hand(levels, figure):
    # geometric r = 0.5 and 0.1 extrapolate, a stall at either end and a
    # growth take ten times the larger difference
    assert tran.settle_db(*levels) == pytest.approx(figure, abs=1e-12)


def test_ratio_at_its_limit_takes_the_bound():
    assert tran.settle_db(-2.0, -1.0, -0.1) == pytest.approx(10.0, abs=1e-12)
    assert tran.settle_db(-2.0, -1.0, -0.1 - 1e-6) == pytest.approx(0.9 * 0.9 / 0.1, rel=1e-4)


@pytest.mark.parametrize("tau", [50.0, 76.0])
def test_bound_covers_a_decay_up_to_76_cycles(tau):
    ratio = math.exp(-WINDOW / tau)
    levels = [-(ratio ** k) for k in range(3)]
    exact = ratio ** 2
    assert tran.settle_db(*levels) >= exact * (1 - 1e-9)


@pytest.mark.parametrize("levels", [(math.nan, 0.0, 0.0), (0.0, math.inf, 0.0), (0.0, 0.0, -math.inf)])
def test_settle_figure_refuses_a_power_that_is_not_finite(levels):
    with pytest.raises(tran.Refused, match="not all finite"):
        tran.settle_db(*levels)


@pytest.mark.xfail(strict=True, reason="listed miss: a slow ring whose crest spans the second and third "
                                       "windows reads as a fast decay (r near 0), so the figure is near 0 "
                                       "while the third window is 0.11 dB off its settled power")
def test_ring_crest_across_the_last_two_windows_is_seen(tmp_path):
    offsets = decay(0.5, 30.0, 40, ringing=32.0)
    exact = abs(window_levels(offsets)[-1])
    assert exact > 0.1
    found = figures(run_post(write_run(tmp_path / "run/tran.dat", approach={4: offsets})))
    assert found["settle_db"][4] >= exact


@pytest.mark.xfail(strict=True, reason="listed miss: ten times the larger window difference falls short of "
                                       "the distance left once r^2 / (1 - r) exceeds 10, r about 0.916 or tau "
                                       "about 91 cycles, while the slowest time constant measured on the "
                                       "extracted top is 52.6 cycles (LCT at ss_hot, doc/birta_tx.rst section 4)")
def test_bound_covers_a_decay_of_100_cycles():
    ratio = math.exp(-WINDOW / 100.0)
    levels = [-(ratio ** k) for k in range(3)]
    assert tran.settle_db(*levels) >= ratio ** 2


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

@pytest.mark.parametrize("short", [0, 7])
def test_run_short_of_three_windows_fails(tmp_path, short):
    cycles = [CYCLES] * 8
    cycles[short] = WINDOWS * WINDOW - 1
    done = run_post(write_run(tmp_path / "run/tran.dat", cycles=cycles))
    assert_refused(done, f"code {short} holds")
    assert "fewer than 3 windows" in done.stderr


def test_single_code_run_short_of_three_windows_fails(tmp_path):
    folder = write_run(tmp_path / "run/tran.dat", powers=[3.3], codes=[7], cycles=[2 * WINDOW])
    assert_refused(run_post(folder, "single"), "fewer than 3 windows")


def test_missing_code_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", powers=POWERS[:7], codes=list(range(7))))
    assert_refused(done, "not [0, 1, 2, 3, 4, 5, 6, 7]")


def test_codes_out_of_order_fail(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", codes=[0, 1, 2, 3, 5, 4, 6, 7]))
    assert_refused(done, "holds codes")


def test_missing_column_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", drop="i(vdd)"))
    assert_refused(done, "no column i(vdd)")


def test_extracted_gate_names_read_alike(tmp_path):
    schematic = figures(run_post(write_run(tmp_path / "schematic/tran.dat")))
    folder = write_run(tmp_path / "extracted/tran.dat")
    data = folder / "tran.dat"
    data.write_text(data.read_text().replace("v(xdut.xarray.g_", "v(xdut.xarray_g_", 2))
    assert "v(xdut.xarray_g_n)" in data.read_text()
    assert figures(run_post(folder)) == schematic


def test_missing_gate_column_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", drop="v(xdut.xarray.g_n)"))
    assert_refused(done, "no column v(xdut.xarray.g_n)")


def test_garbled_number_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat", garble=700))
    assert_refused(done, "is not a number")


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert_refused(done, "no such file")


def test_drive_off_the_band_point_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/tran.dat"), freq=2.4e9)
    assert_refused(done, "not at the band point")


@pytest.mark.parametrize("degrees, refused", [(0.99, False), (1.01, True), (-1.01, True), (359.5, False)])
def test_drive_drift_either_side_of_its_limit(degrees, refused):
    """Two windows of a drive whose phase moves by degrees between them."""
    angles = [0.0, math.radians(degrees)]
    table = {name: [] for name in tran.IN}
    for angle in angles:
        for sample in range(POINTS):
            value = 0.1 * math.cos(2 * math.pi * sample / POINTS + angle)
            table[tran.IN[0]].append(value)
            table[tran.IN[1]].append(-value)
    spans = {0: [range(0, POINTS)], 1: [range(POINTS, 2 * POINTS)]}
    if refused:
        with pytest.raises(tran.Refused, match="not at the band point"):
            tran.drive_drift(table, spans, "run")
    else:
        tran.drive_drift(table, spans, "run")

# ---------------------------------------------------------------------------
# Reading the solver's points
# ---------------------------------------------------------------------------

def write_solver_points(path, steps, cycles=4, amplitude_v=0.5, phase_deg=30.0, backwards=False):
    """A sine at FREQ on the time points that the repeating pattern of steps (in grid steps) gives."""
    times, moment, index = [], 0.0, 0
    while moment <= cycles / FREQ * (1 + 1e-9):
        times.append(moment)
        moment += steps[index % len(steps)] * STEP
        index += 1
    if backwards:
        times[5], times[6] = times[6], times[5]
    lines = ["time v(out)"]
    for moment in times:
        value = amplitude_v * math.cos(2 * math.pi * FREQ * moment + math.radians(phase_deg))
        lines.append(f"{moment:.15e} {value:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("steps", [[2.0], [1.3, 0.7, 1.9, 0.1], [0.5]])
def test_solver_points_read_on_the_grid(tmp_path, steps):
    """Cubic interpolation reads the fundamental within 5e-4 in amplitude and 0.01 degree in phase.

    Linear interpolation halfway between points a sixteenth of a cycle apart
    reads a sine 1.9 % low there.
    """
    path = write_solver_points(tmp_path / "tran.dat", steps)
    table = tran.read_run(path, FREQ, columns=("v(out)",))
    assert table["time"][0] == 0
    assert table["time"][POINTS] == pytest.approx(1 / FREQ, rel=1e-9)
    found = tran.phasor(table["v(out)"][:4 * POINTS], POINTS)
    assert abs(found) == pytest.approx(0.5, rel=5e-4)
    assert math.degrees(math.atan2(found.imag, found.real)) == pytest.approx(30.0, abs=0.01)


def test_points_crowded_at_a_breakpoint_are_not_magnified(tmp_path):
    """A breakpoint's crowded points, each off by the solver's own 1e-4, leave the grid samples within 1e-3."""
    path = write_solver_points(tmp_path / "tran.dat", [1.3, 0.7])
    lines = path.read_text().split("\n")
    moment = float(lines[40].split()[0])
    assert abs(moment / STEP - round(moment / STEP)) > 0.2
    crowd = []
    for k in range(1, 4):
        extra = moment + k * 1e-3 * STEP
        value = 0.5 * math.cos(2 * math.pi * FREQ * extra + math.radians(30.0)) + (-1) ** k * 1e-4
        crowd.append(f"{extra:.15e} {value:.15e}")
    path.write_text("\n".join(lines[:41] + crowd + lines[41:]))
    table = tran.read_run(path, FREQ, columns=("v(out)",))
    for moment, value in zip(table["time"], table["v(out)"]):
        assert value == pytest.approx(0.5 * math.cos(2 * math.pi * FREQ * moment + math.radians(30.0)), abs=1e-3)


def test_solver_step_past_a_sixteenth_of_a_cycle_fails(tmp_path):
    path = write_solver_points(tmp_path / "tran.dat", [2.0, 2.0, 2.1])
    with pytest.raises(tran.Refused, match="more than 1/16"):
        tran.read_run(path, FREQ, columns=("v(out)",))


def test_solver_step_of_a_sixteenth_of_a_cycle_is_taken(tmp_path):
    path = write_solver_points(tmp_path / "tran.dat", [2.0])
    tran.read_run(path, FREQ, columns=("v(out)",))


def test_time_running_backwards_fails(tmp_path):
    path = write_solver_points(tmp_path / "tran.dat", [1.0], backwards=True)
    with pytest.raises(tran.Refused, match="backwards"):
        tran.read_run(path, FREQ, columns=("v(out)",))


def test_repeated_time_point_takes_the_later_value(tmp_path):
    path = write_solver_points(tmp_path / "tran.dat", [1.0])
    lines = path.read_text().split("\n")
    moment = lines[3].split()[0]
    lines.insert(3, f"{moment} 9.0")
    path.write_text("\n".join(lines))
    table = tran.read_run(path, FREQ, columns=("v(out)",))
    assert abs(max(table["v(out)"])) < 0.51


def test_missing_environment_fails(tmp_path):
    folder = write_run(tmp_path / "run/tran.dat")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert_refused(done, "SIGNOFF_FREQ is not set")
