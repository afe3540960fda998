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

# power sensitivities of the synthetic runs, dB/V
GATE_SENS = 2.5
LCT_SENS  = -1.5


settle = load_module(POST)
tran = sys.modules["tran"]


def decay(cycle, tau, step, ringing):
    value = step * math.exp(-cycle / tau)
    if ringing:
        value *= math.cos(2 * math.pi * cycle / ringing)
    return value


def write_run(path, taus=(20.0,) * 8, lct_taus=(10.0,) * 8, step=3e-3, lct_steps=None, steps=None,
              ringing=0.0, sens=(GATE_SENS, LCT_SENS), code_sens=None, drop=None, garble=None):
    """A run whose output power follows the gate DC and LCT deviations by sens.

    code_sens maps a code to its own sens, in place of the run's.
    """
    code_sens = code_sens or {}
    steps = steps or (step,) * 8
    lct_steps = lct_steps or steps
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
            gate_deviation = decay(cycle, taus[code], steps[code], ringing)
            lct_deviation = decay(cycle, lct_taus[code], lct_steps[code], 0.0)
            gate_sens, lct_sens = code_sens.get(code, sens)
            gain = 10 ** ((gate_sens * gate_deviation + lct_sens * lct_deviation) / 20)
            out = 0.5 * (code + 1) * gain * math.cos(angle)
            gate = 0.62 + gate_deviation
            values = {
                "time": index * STEP,
                "v(rfout_p)": out / 2, "v(rfout_n)": -out / 2,
                "v(rfin_p)": 0.3 * math.cos(angle), "v(rfin_n)": -0.3 * math.cos(angle),
                "i(vsp)": -1e-4 * math.cos(angle), "i(vsn)": 1e-4 * math.cos(angle),
                "i(vdd)": -5e-3,
                "v(xdut.xarray.g_p)": gate + 0.3 * math.cos(angle),
                "v(xdut.xarray.g_n)": gate - 0.3 * math.cos(angle),
                "v(acw0)": bits[0], "v(acw1)": bits[1], "v(acw2)": bits[2],
                "v(lct)": 0.6 + lct_deviation,
            }
            words = [f"{values[name]: .10e}" for name in names]
            if garble and index == garble:
                words[-1] = "nan"
            rows.append(" " + " ".join(words) + " ")
            index += 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + " \n" + "\n".join(rows) + "\n")
    return path.parent


def run_post(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FREQ=str(FREQ), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST), *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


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


def test_time_constants_and_steps_of_gate_and_centre_tap(tmp_path):
    taus = (30.0, 12.0, 12.0, 12.0, 12.0, 12.0, 12.0, 8.0)
    lct_taus = (10.0, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0, 16.0)
    found = figures(run_post(write_run(tmp_path / "run/settle.dat", taus, lct_taus, step=20e-3)))
    assert found["tau_gate_acw0_cycles"] == pytest.approx(30.0, rel=0.05)
    assert found["tau_lct_acw7_cycles"] == pytest.approx(16.0, rel=0.05)
    # the segment starts one sample after the edge, so its first whole cycle
    # is the second one, and a cycle mean sits half a cycle later
    assert found["step_gate_acw1_mv"] == pytest.approx(20.0 * math.exp(-3.5 / 12.0), rel=0.01)
    assert found["step_lct_acw1_mv"] == pytest.approx(20.0 * math.exp(-3.5 / 10.0), rel=0.01)
    assert found["step_gate_acw0_mv"] == pytest.approx(20.0 * math.exp(-2.5 / 30.0), rel=0.01)


# ---------------------------------------------------------------------------
# Power sensitivity
# ---------------------------------------------------------------------------

# Two runs with the code-0 steps of the settle bench at tt and ss_hot in size
CODE0 = {"taus": (30.0,) + (20.0,) * 7, "steps": (60e-3,) + (3e-3,) * 7, "lct_steps": (70e-3,) + (3e-3,) * 7}


@pytest.mark.parametrize("sens", [(2.5, -1.5), (-1.0, 4.0)])
def test_sensitivities_are_read_back_from_code_0(tmp_path, sens):
    found = figures(run_post(write_run(tmp_path / "run/settle.dat", sens=sens, **CODE0)))
    assert found["sens_gate_db_per_v"] == pytest.approx(sens[0], rel=0.02)
    assert found["sens_lct_db_per_v"] == pytest.approx(sens[1], rel=0.02)
    assert found["sens_fit_r2"] > 0.99
    assert found["residual_gate_mv"] == pytest.approx(10 / abs(sens[0]), rel=0.02)
    assert found["residual_lct_mv"] == pytest.approx(10 / abs(sens[1]), rel=0.02)


def test_sensitivity_by_hand():
    gate = [0.6 + 0.05 * math.exp(-k / 30) for k in range(120)]
    lct = [0.6 + 0.05 * math.exp(-k / 8) for k in range(120)]
    powers = [3.0 * (g - 0.6) - 2.0 * (c - 0.6) for g, c in zip(gate, lct)]
    gate_sens, lct_sens, fit = settle.sensitivity(powers, gate, lct, "case")
    # the final level is the mean of the last 40 cycles, which the decays
    # have not quite reached, so the slopes are not exact
    assert gate_sens == pytest.approx(3.0, rel=1e-3)
    assert lct_sens == pytest.approx(-2.0, rel=1e-3)
    assert fit == pytest.approx(1.0, abs=1e-6)


def test_start_of_the_drive_is_left_out_of_the_sensitivity():
    # the gate envelope falls below 0.3 of its step by cycle 15, after the
    # 1 dB dip of the first 10 cycles
    gate = [0.6 + 0.05 * math.exp(-k / 10) for k in range(120)]
    lct = [0.6 + 0.05 * math.exp(-k / 25) for k in range(120)]
    powers = [3.0 * (g - 0.6) - 2.0 * (c - 0.6) - (1.0 if k < 10 else 0.0)
              for k, (g, c) in enumerate(zip(gate, lct))]
    gate_sens, lct_sens, _ = settle.sensitivity(powers, gate, lct, "case")
    assert gate_sens == pytest.approx(3.0, rel=1e-3)
    assert lct_sens == pytest.approx(-2.0, rel=1e-3)


def test_gate_that_falls_too_late_for_a_sensitivity_is_refused():
    gate = [0.65 if k < 100 else 0.6 for k in range(120)]
    lct = [0.6 + 0.05 * math.exp(-k / 8) for k in range(120)]
    with pytest.raises(settle.Refused, match="too few to read the power sensitivity"):
        settle.sensitivity(gate, gate, lct, "case")


def test_power_that_does_not_move_is_refused(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", sens=(0.0, 0.0), **CODE0))
    assert_refused(done, "of the power change")


def test_gate_and_centre_tap_that_move_together_are_refused(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", lct_taus=(30.0,) + (10.0,) * 7, **CODE0))
    assert_refused(done, "move together")


def test_power_that_follows_neither_gate_nor_centre_tap_is_refused():
    gate = [0.6 + 0.05 * math.exp(-k / 30) for k in range(120)]
    lct = [0.6 + 0.05 * math.exp(-k / 8) for k in range(120)]
    powers = [0.1 * math.cos(2 * math.pi * k / 17) * math.exp(-k / 50) for k in range(120)]
    with pytest.raises(settle.Refused, match="explain"):
        settle.sensitivity(powers, gate, lct, "case")


def test_too_few_cycles_for_a_sensitivity_are_refused():
    levels = [0.6] * (settle.FINAL + settle.FIRST + settle.MIN_POINTS - 1)
    with pytest.raises(settle.Refused, match="too few"):
        settle.sensitivity(levels, levels, levels, "case")

# ---------------------------------------------------------------------------
# Settle count
# ---------------------------------------------------------------------------

RESIDUAL = 4e-3


@pytest.mark.parametrize("step, count", [
    (1.001 * RESIDUAL, 10),
    (RESIDUAL, 0),
    (0.999 * RESIDUAL, 0),
    (0.0, 0),
])
def test_step_either_side_of_the_residual(step, count):
    assert settle.settle_count(20.0, step, RESIDUAL) == count


@pytest.mark.parametrize("tau, step, count", [
    (43.0, 73e-3, 130),
    (12.0, RESIDUAL * math.exp(3.2), 40),
    (12.0, RESIDUAL * math.exp(2.4), 30),
])
def test_count_by_hand(tau, step, count):
    # 43 ln(73 / 4) = 124.9 cycles, 12 x 3.2 = 38.4 and 12 x 2.4 = 28.8
    assert settle.settle_count(tau, step, RESIDUAL) == count


@pytest.mark.parametrize("tau, step, residual", [
    (math.nan, 10e-3, RESIDUAL),
    (math.inf, 10e-3, RESIDUAL),
    (None, 10e-3, RESIDUAL),
    ("20", 10e-3, RESIDUAL),
    (True, 10e-3, RESIDUAL),
    (-20.0, 10e-3, RESIDUAL),
    (0.0, 10e-3, RESIDUAL),
    (20.0, -1e-3, RESIDUAL),
    (20.0, math.nan, RESIDUAL),
    (20.0, None, RESIDUAL),
    (20.0, 10e-3, 0.0),
    (20.0, 10e-3, -RESIDUAL),
    (20.0, 10e-3, math.inf),
])
def test_count_refuses_a_missing_or_garbled_figure(tau, step, residual):
    with pytest.raises(settle.Refused, match="settle count"):
        settle.settle_count(tau, step, residual)


def test_larger_count_of_gate_and_centre_tap_wins_either_way(tmp_path):
    # Residuals are 4 mV on the gate and 6.67 mV on LCT. Code 0: the gate
    # reads 53 exp(-2.5/30) = 48.9 mV, 30 ln(48.9 / 4) = 75 cycles, against
    # LCT 15.6 mV, 10 ln(15.6 / 6.67) = 8.5. Code 7: the gate reads 8.5 mV,
    # 10 ln(8.5 / 4) = 7.5, against LCT 26.1 mV, 25 ln(26.1 / 6.67) = 34.1.
    taus = (30.0,) + (20.0,) * 6 + (10.0,)
    lct_taus = (10.0,) * 7 + (25.0,)
    steps = (53e-3,) + (3e-3,) * 6 + (12e-3,)
    lct_steps = (20e-3,) + (3e-3,) * 6 + (30e-3,)
    found = figures(run_post(write_run(tmp_path / "run/settle.dat", taus, lct_taus, steps=steps,
                                       lct_steps=lct_steps)))
    assert found["settle_acw0_cycles"] == 80
    assert found["settle_acw7_cycles"] == 40
    assert [found[f"settle_acw{code}_cycles"] for code in range(1, 7)] == [0] * 6
    for code in (0, 7):
        gate = settle.settle_count(found[f"tau_gate_acw{code}_cycles"], found[f"step_gate_acw{code}_mv"],
                                   found["residual_gate_mv"])
        lct = settle.settle_count(found[f"tau_lct_acw{code}_cycles"], found[f"step_lct_acw{code}_mv"],
                                  found["residual_lct_mv"])
        assert gate > 0 and lct > 0 and gate != lct
        assert found[f"settle_acw{code}_cycles"] == max(gate, lct)


@pytest.mark.xfail(strict=True, reason="listed miss: the sensitivity is read at code 0 alone, so a later code "
                                       "whose power is more sensitive gets too short a count (the LCT slope at "
                                       "tt is -1.06 dB/V at code 0 on the extracted top, doc/birta_tx.rst "
                                       "section 4, against -1.6 to -2.0 dB/V at codes 2 to 5 on the schematic)")
def test_later_code_more_sensitive_than_code_0_gets_its_own_count(tmp_path):
    # Code 7's power moves twice as much per volt as code 0's. Its LCT step
    # then reads 26.1 mV against its own residual of 3.33 mV, 25 ln(7.8) = 51.4
    # cycles, where code 0's residual gives 34.1.
    folder = write_run(tmp_path / "run/settle.dat", taus=(30.0,) + (20.0,) * 7, lct_taus=(10.0,) * 7 + (25.0,),
                       steps=(53e-3,) + (3e-3,) * 7, lct_steps=(20e-3,) + (3e-3,) * 6 + (30e-3,),
                       code_sens={7: (2 * GATE_SENS, 2 * LCT_SENS)})
    found = figures(run_post(folder))
    assert found["settle_acw7_cycles"] >= 60


def test_step_inside_the_residual_needs_no_time_constant(tmp_path):
    found = figures(run_post(write_run(tmp_path / "run/settle.dat", steps=(20e-3,) + (40e-6,) * 7)))
    assert found["settle_acw3_cycles"] == 0.0
    assert "tau_gate_acw3_cycles" not in found
    assert found["step_gate_acw3_mv"] < 0.04


def test_deviation_that_grows_is_refused():
    levels = [0.6 + 1e-3 * (1.02 ** cycle) * math.cos(math.pi * cycle) for cycle in range(120)]
    with pytest.raises(settle.Refused):
        settle.time_constant(levels, "growing")


def test_decay_too_fast_to_fit_is_refused():
    levels = [0.6 + 20e-3 * math.exp(-cycle / 0.3) for cycle in range(120)]
    with pytest.raises(settle.Refused, match="too few to read a time constant"):
        settle.time_constant(levels, "fast")


# ---------------------------------------------------------------------------
# Settle count read on the power
# ---------------------------------------------------------------------------

def decaying_power(step, tau, cycles=CYCLES):
    return [5.0 + step * math.exp(-k / tau) for k in range(cycles)]


@pytest.mark.parametrize("scale, count", [(1.001, 50), (0.999, 40)])
def test_power_count_either_side_of_a_round_count(scale, count):
    # 0.01 e^4 dB decays to the residual at exactly cycle 40 with tau 10
    step = settle.RESIDUAL_DB * math.exp(4.0) * scale
    found, _ = settle.power_count(decaying_power(step, 10.0), "case")
    assert found == count


def test_power_count_by_hand():
    # 0.5 dB with tau 20: 20 ln(0.5 / 0.01) = 78.2, so cycle 79, rounded to 80
    found, step = settle.power_count(decaying_power(0.5, 20.0), "case")
    assert found == 80
    assert step == pytest.approx(0.5 * math.exp(-settle.FIRST / 20.0), rel=1e-3)


@pytest.mark.parametrize("scale, count", [(1.01, 10), (0.99, 0)])
def test_power_step_either_side_of_the_residual(scale, count):
    powers = [5.0] * CYCLES
    powers[settle.FIRST] += settle.RESIDUAL_DB * scale
    assert settle.power_count(powers, "case")[0] == count


@pytest.mark.parametrize("early, late, count", [(0.02, 0.0, 10), (0.0, 0.02, 60), (0.02, 0.015, 60)])
def test_power_count_takes_the_latest_excursion_either_order(early, late, count):
    powers = [5.0] * CYCLES
    powers[8] += early
    powers[55] += late
    assert settle.power_count(powers, "case")[0] == count


def test_power_that_ends_unsettled_is_refused():
    # one cycle of the last 40 lifts their mean by a fortieth of its excursion
    lift = settle.FINAL / (settle.FINAL - 1)
    powers = [5.0] * CYCLES
    powers[-3] += 1.01 * settle.SETTLED_DB * lift
    with pytest.raises(settle.Refused, match="ends unsettled"):
        settle.power_count(powers, "case")
    powers[-3] = 5.0 + 0.99 * settle.SETTLED_DB * lift
    assert settle.power_count(powers, "case")[0] == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_power_that_is_not_finite_is_refused(bad):
    powers = decaying_power(0.5, 20.0)
    powers[30] = bad
    with pytest.raises(settle.Refused, match="not a finite number"):
        settle.power_count(powers, "case")


def test_too_few_cycles_for_a_power_count_are_refused():
    with pytest.raises(settle.Refused, match="too few to read a settle count"):
        settle.power_count([5.0] * (settle.FINAL + settle.FIRST + settle.MIN_POINTS - 1), "case")


def test_power_mode_reads_counts_where_the_sensitivity_is_refused(tmp_path):
    # The power follows neither the gate nor LCT, so the sensitivity fit is
    # refused, and a flat power needs no count.
    folder = write_run(tmp_path / "run/settle.dat", sens=(0.0, 0.0), **CODE0)
    assert_refused(run_post(folder), "of the power change")
    found = figures(run_post(folder, "power"))
    assert sorted(found) == sorted([f"power_step_acw{code}_db" for code in range(8)]
                                   + [f"power_settle_acw{code}_cycles" for code in range(8)])
    assert all(found[f"power_settle_acw{code}_cycles"] == 0 for code in range(8))


def test_power_counts_of_a_run_by_hand(tmp_path):
    # Code 0 moves the power by 2.5 x 60 mV exp(-c/30) - 1.5 x 70 mV exp(-c/10)
    # dB, c in cycles from the start, and cycle k is read at c = k + 0.5. Its
    # distance from the mean of the last 40 cycles (0.45 mdB above the
    # settled level) falls to 0.01 dB at cycle 80, so the count is 80. The
    # later codes' 3 mV steps move the power by 0.003 dB at most. The step is
    # the largest distance from cycle 2 on, 0.069 dB at cycle 11, where the
    # LCT term has faded.
    def deviation(c):
        return 2.5 * 60e-3 * math.exp(-c / 30) - 1.5 * 70e-3 * math.exp(-c / 10)

    final = sum(deviation(k + 0.5) for k in range(CYCLES - 40, CYCLES)) / 40
    distance = [abs(deviation(k + 0.5) - final) for k in range(CYCLES)]
    first = next(k for k in range(2, CYCLES) if max(distance[k:]) <= 0.01)
    assert first == 80 and distance[79] > 0.01

    folder = write_run(tmp_path / "run/settle.dat", **CODE0)
    found = figures(run_post(folder, "power"))
    assert found["power_settle_acw0_cycles"] == 80
    assert found["power_step_acw0_db"] == pytest.approx(max(distance[2:]), abs=1e-3)
    assert [found[f"power_settle_acw{code}_cycles"] for code in range(1, 8)] == [0] * 7
    both = figures(run_post(folder))
    assert both["power_settle_acw0_cycles"] == 80
    assert both["settle_acw0_cycles"] > 0


def test_unknown_mode_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", **CODE0), "nokind")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_centre_tap_column_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", drop="v(lct)"))
    assert_refused(done, "no column v(lct)")


def test_garbled_number_fails(tmp_path):
    done = run_post(write_run(tmp_path / "run/settle.dat", garble=900))
    assert_refused(done, "is not a number")


def test_missing_file_fails(tmp_path):
    assert_refused(run_post(tmp_path), "no such file")
