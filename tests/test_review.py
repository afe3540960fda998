# ---------------------------------------------------------------------------
# test_review.py : tests of the second-review measurement scripts
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
FREQ   = 2.4425e9
POINTS = 32


def load_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches/review" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fundamental = load_module("fundamental")
case3 = load_module("case3_s12_cc")

# ---------------------------------------------------------------------------
# Chain runs
# ---------------------------------------------------------------------------

def write_run(path, cycles, amplitude, gate=0.3, supply_ma=5.0):
    # wrdata layout of the chain decks, with an amplitude per cycle and the
    # end point of the transient as the last sample
    count = cycles * POINTS + 1
    time = np.arange(count) / (FREQ * POINTS)
    phase = 2 * np.pi * FREQ * time
    envelope = np.array([amplitude(min(k // POINTS, cycles - 1)) for k in range(count)])
    columns = {
        "time":      time,
        "v(g_p)":    0.6 + gate * np.sin(phase),
        "v(g_n)":    0.6 - gate * np.sin(phase),
        "v(rfout_p)": 0.5 * envelope * np.cos(phase),
        "v(rfout_n)": -0.5 * envelope * np.cos(phase),
        "i(vdd)":    np.full(count, -supply_ma * 1e-3),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join("%.12e" % value for value in row) + "\n")


def test_fundamental_of_sine_and_cosine():
    k = np.arange(16 * POINTS)
    for wave in (np.sin, np.cos):
        x = 0.3 * wave(2 * np.pi * k / POINTS)
        assert fundamental.fundamental(x) == pytest.approx(0.3, rel=1e-12)


def test_dft_power_equals_time_power_of_pure_sine():
    k = np.arange(8 * POINTS)
    v = 0.7 * np.sin(2 * np.pi * k / POINTS + 0.4)
    dft = fundamental.fundamental(v) ** 2 / (2 * fundamental.RLOAD)
    time = np.mean(v ** 2) / fundamental.RLOAD
    assert dft == pytest.approx(time, rel=1e-12)


def test_power_and_supply_by_hand(tmp_path):
    # 1 V peak differential into 100 ohm is 5 mW, or 6.99 dBm
    path = tmp_path / "div_tt_8.dat"
    write_run(path, 20, lambda cycle: 1.0, supply_ma=10.0)
    figures = fundamental.figures(path)
    assert fundamental.dbm(figures["pout"]) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert figures["pdc"]["i(vdd)"] == pytest.approx(12e-3, rel=1e-9)
    assert figures["gate_p"] == pytest.approx(0.3, rel=1e-9)
    assert figures["settle_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("last, before", [(1.01, 1.0), (1.0, 1.01)])
def test_settle_sign_follows_the_last_window(tmp_path, last, before):
    path = tmp_path / "div_tt_8.dat"
    cycles = 24
    write_run(path, cycles, lambda cycle: last if cycle >= cycles - 8 else before)
    figures = fundamental.figures(path)
    assert figures["settle_db"] == pytest.approx(20 * math.log10(last / before), abs=1e-9)


def test_fewer_than_two_windows_fails(tmp_path):
    path = tmp_path / "div_tt_8.dat"
    write_run(path, 15, lambda cycle: 1.0)
    with pytest.raises(ValueError):
        fundamental.figures(path)


def test_garbled_run_fails():
    with pytest.raises(ValueError):
        fundamental.figures(CASES / "garbled.dat")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        fundamental.figures(tmp_path / "div_tt_8.dat")


@pytest.mark.parametrize("seven, eight", [(0.9, 1.0), (1.0, 0.9)])
def test_top_step_is_eight_over_seven(tmp_path, capsys, seven, eight):
    write_run(tmp_path / "div_tt_7.dat", 20, lambda cycle: seven)
    write_run(tmp_path / "div_tt_8.dat", 20, lambda cycle: eight)
    fundamental.main(tmp_path)
    step = float(capsys.readouterr().out.strip().splitlines()[-1].split()[-1])
    assert step == pytest.approx(20 * math.log10(eight / seven), abs=1e-3)

# ---------------------------------------------------------------------------
# S12 study
# ---------------------------------------------------------------------------

def four_port(values):
    data = {"frequency": np.array([FREQ])}
    for i in range(1, 5):
        for j in range(1, 5):
            data[f"s_{i}_{j}"] = np.array([values.get((i, j), 0j)])
    return data


def test_mixed_mode_keeps_direction_and_scale():
    # a pure differential path, forward 0.4 and reverse 0.01j
    forward, reverse = 0.4, 0.01j
    values = {}
    for out, sign_out in ((3, 1), (4, -1)):
        for inp, sign_in in ((1, 1), (2, -1)):
            values[(out, inp)] = sign_out * sign_in * forward / 2
            values[(inp, out)] = sign_out * sign_in * reverse / 2
    sdd21, sdd12 = case3.mixed_mode(four_port(values))
    assert sdd21 == pytest.approx(forward, abs=1e-12)
    assert sdd12 == pytest.approx(reverse, abs=1e-12)


def test_mixed_mode_rejects_common_mode():
    values = {(3, 1): 0.2, (3, 2): 0.2, (4, 1): 0.2, (4, 2): 0.2}
    sdd21, _ = case3.mixed_mode(four_port(values))
    assert sdd21 == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_in_both_directions(order):
    # |S12| linear from -20 dB to -40 dB over the scale
    scales = [0.0, 1.0][::order]
    values = [10 ** (-20 / 20), 10 ** (-40 / 20)][::order]
    level = 10 ** (-30 / 20)
    expected = (10 ** (-20 / 20) - level) / (10 ** (-20 / 20) - 10 ** (-40 / 20))
    (found,) = case3.crossings(scales, values)
    assert found == pytest.approx(expected, abs=1e-9)


def test_no_crossing_just_inside_the_limit():
    just_inside = 10 ** (-30.001 / 20)
    just_past = 10 ** (-29.999 / 20)
    assert case3.crossings([0.0, 1.0], [just_inside, 0.001]) == []
    assert len(case3.crossings([0.0, 1.0], [just_past, 0.001])) == 1


def test_null_between_opposite_points():
    scale, floor = case3.null([0.8, 1.0, 1.2], [0.1 + 0.01j, 0.0 + 0.01j, -0.1 + 0.01j])
    assert scale == pytest.approx(1.0, abs=1e-12)
    assert floor == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("values, expected", [([0.05, 0.1, 0.3], 0.0), ([0.3, 0.1, 0.05], 2.0)])
def test_null_is_the_least_in_either_order(values, expected):
    scale, floor = case3.null([0.0, 1.0, 2.0], [complex(v) for v in values])
    assert scale == pytest.approx(expected, abs=1e-12)
    assert floor == pytest.approx(20 * math.log10(0.05), abs=1e-9)


def test_cmim_capacitance_by_hand():
    # 1.5 fF/um2 x 2.66 um x 2.66 um plus 0.04 fF/um x 10.64 um
    assert case3.cmim_ff(2.66) == pytest.approx(11.0390, abs=1e-4)
    assert case3.cmim_side(case3.cmim_ff(2.66)) == pytest.approx(2.66, abs=1e-12)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "s12.dat"
    path.write_text("frequency s_1_3 s_1_3\n2.4425e9 0.1 oops\n")
    with pytest.raises(ValueError):
        case3.read_wrdata(path)
