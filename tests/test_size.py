# ---------------------------------------------------------------------------
# test_size.py : birta size and birta measure
# ---------------------------------------------------------------------------

import math
import os
import re
import stat
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BIRTA   = ROOT / "bin/birta"
TARGETS = ROOT / "design/targets.tcl"
FIGURES = ROOT / "design/figures.csv"
SIZES   = ROOT / "design/sizes.tcl"
OUTADM  = ROOT / "design/outadm.csv"
ARRAY   = ROOT / "design/arraycap.csv"
GATECAP = ROOT / "design/gatecap.csv"
SCALE   = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def birta(*arguments, env=None):
    return subprocess.run([str(BIRTA), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=env)


def size(tmp_path, targets="design/targets.tcl", figures="design/figures.csv", outadm="design/outadm.csv",
         arraycap="design/arraycap.csv", gatecap="design/gatecap.csv"):
    out = tmp_path / "sizes.tcl"
    done = birta("size", "-targets", targets, "-figures", figures, "-outadm", outadm, "-arraycap", arraycap,
                 "-gatecap", gatecap, "-out", out)
    return done, out


def sizes(path):
    return {key: float(value) for key, value in
            re.findall(r"^set size\(([\w.]+)\)\s+(\S+)\s*$", Path(path).read_text(), re.M)}


def targets():
    return {key: float(value) for key, value in
            re.findall(r"^set target\(([\w.]+)\)\s+(\S+)", TARGETS.read_text(), re.M)}


def figures(path=FIGURES):
    rows = [line.split(",") for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    header = rows[0]
    return {row[0]: dict(zip(header[1:], [row[1]] + [float(x) for x in row[2:]])) for row in rows[1:]}


def mim_ff(side, cap, target):
    return SCALE[cap] * target["mim.area"] * side ** 2 + target["mim.edge"] * 4 * side

# ---------------------------------------------------------------------------
# Committed sizes
# ---------------------------------------------------------------------------

def test_committed_sizes_are_what_birta_size_writes(tmp_path):
    done, out = size(tmp_path)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == SIZES.read_text()


def test_figures_were_measured_on_the_unit_as_sized():
    side = sizes(SIZES)["unit.cc.w"]
    assert {row["cc_w_um"] for row in figures().values()} == {side}


def test_drains_were_measured_on_the_match_as_sized():
    # the loop of measure and size settles to within one 10 nm step of the C1 side
    target = targets()
    size_values = sizes(SIZES)
    header, row = [l for l in OUTADM.read_text().splitlines() if not l.startswith("#")]
    drawn = dict(zip(header.split(","), map(float, row.split(","))))
    for name in ("c1", "c2"):
        sized = size_values[f"array.{name}.m"] * mim_ff(size_values[f"array.{name}.w"], "typ", target) / 1000
        assert drawn[f"{name}_pf"] == pytest.approx(sized, rel=2e-3), name

# ---------------------------------------------------------------------------
# Trim range, recomputed by hand from the figures
# ---------------------------------------------------------------------------

def arraycap(path=ARRAY):
    rows = [line.split(",") for line in Path(path).read_text().splitlines() if not line.startswith("#")][1:]
    return {row[0]: [float(x) for x in row[1:]] for row in rows}


def array_coupling(size_values, rows, target, measured):
    """What the array couples across beyond its units and trim, in fF a side,
    from arraycap at tt and the default code against the unit as drawn."""
    default = int(size_values["array.trim.default"])
    drawn = ratios(size_values, {"tt": rows["tt"]}, target, unit_w=rows["tt"]["cc_w_um"], array_ff=0.0)["tt"]
    ratio = (measured["tt"][default] + measured["tt"][4 + default]) / 2
    return (ratio - drawn[default]) * target["units"] * rows["tt"]["cgd_ff"]


def ratios(size_values, rows, target, unit_w=None, array_ff=None):
    units = target["units"]
    if unit_w is None:
        unit_w = size_values["unit.cc.w"]
    if array_ff is None:
        array_ff = array_coupling(size_values, figures(), target, arraycap())
    result = {}
    for corner, row in rows.items():
        cap = row["cap"]
        wiring = row["cc_ff"] - mim_ff(row["cc_w_um"], cap, target)
        cross = units * (mim_ff(unit_w, cap, target) + wiring) + array_ff
        bits = [mim_ff(size_values["array.trim0.w"], cap, target), mim_ff(size_values["array.trim1.w"], cap, target)]
        trims = [bits[0] * (code & 1) + bits[1] * (code >> 1) for code in range(4)]
        result[corner] = [(cross + trim) / (units * row["cgd_ff"]) for trim in trims]
    return result


def test_trim_range_covers_every_corner_by_hand():
    target = targets()
    size_values = sizes(SIZES)
    table = ratios(size_values, figures(), target)
    units = target["units"]
    for corner, codes in table.items():
        row = figures()[corner]
        half_lsb = mim_ff(size_values["array.trim0.w"], row["cap"], target) / (units * row["cgd_ff"]) / 2
        assert min(abs(r - 1) for r in codes) <= half_lsb, corner

    # the corner span that the trim must reach runs both ways from tt
    low = min(codes[int(size_values["array.trim.default"])] for codes in table.values())
    high = max(codes[int(size_values["array.trim.default"])] for codes in table.values())
    assert low < 0.93 and high > 1.07


def test_coverage_table_in_sizes_matches_the_hand_figures():
    target = targets()
    size_values = sizes(SIZES)
    table = ratios(size_values, figures(), target)
    printed = re.findall(r"^# (\w+)\s+(\d)\s+([\d.]+) %\s+([\d.]+) %\s+([-+\d.]+) %$", SIZES.read_text(), re.M)
    assert {row[0] for row in printed} == set(table)
    for corner, best, residual, _, default in printed:
        codes = table[corner]
        assert int(best) == int(np.argmin([abs(r - 1) for r in codes]))
        assert float(residual) == pytest.approx(100 * abs(codes[int(best)] - 1), abs=0.06)
        assert float(default) == pytest.approx(100 * (codes[int(size_values["array.trim.default"])] - 1), abs=0.06)


def unit_side_by_hand(size_values, rows, target, measured):
    units, tt = target["units"], rows["tt"]
    default = int(size_values["array.trim.default"])
    wiring = tt["cc_ff"] - mim_ff(tt["cc_w_um"], "typ", target)
    bits = [mim_ff(size_values["array.trim0.w"], "typ", target), mim_ff(size_values["array.trim1.w"], "typ", target)]
    trim = bits[0] * (default & 1) + bits[1] * (default >> 1)
    cc = tt["cgd_ff"] - wiring - (trim + array_coupling(size_values, rows, target, measured)) / units
    area, edge = target["mim.area"], 4 * target["mim.edge"]
    return round((-edge + math.sqrt(edge ** 2 + 4 * area * cc)) / (2 * area), 2)


def test_unit_cc_by_hand():
    target = targets()
    size_values = sizes(SIZES)
    assert unit_side_by_hand(size_values, figures(), target, arraycap()) == size_values["unit.cc.w"]
    printed = re.search(r"^# array cross coupling beyond the units and the trim ([-+\d.]+) fF", SIZES.read_text(), re.M)
    assert float(printed[1]) == pytest.approx(array_coupling(size_values, figures(), target, arraycap()), abs=0.006)


@pytest.mark.parametrize("scale, sense", [(1.015, -1), (0.985, 1)])
def test_array_coupling_moves_the_unit_cc(tmp_path, scale, sense):
    # A tt array that couples 1.5 % more across needs a smaller unit Cc, one
    # that couples 1.5 % less a larger one.
    measured = arraycap()
    path = write_arraycap(tmp_path, "tt", [scale * r for r in measured["tt"]])
    done, out = size(tmp_path, arraycap=path)
    assert done.returncode == 0, done.stderr
    committed = sizes(SIZES)["unit.cc.w"]
    moved = sizes(out)["unit.cc.w"]
    assert (moved - committed) * sense >= 0.02
    measured["tt"] = [scale * r for r in measured["tt"]]
    assert moved == unit_side_by_hand(sizes(SIZES), figures(), targets(), measured)


def write_targets(tmp_path, **changes):
    text = TARGETS.read_text()
    for key, value in changes.items():
        key = key.replace("_", ".", 1) if key.startswith("trim_") else key
        text, count = re.subn(rf"^(set target\({re.escape(key)}\)\s+)\S+", rf"\g<1>{value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "targets.tcl"
    path.write_text(text)
    return path


def test_a_trim_range_that_falls_short_fails(tmp_path):
    # code 0 of an LSB of 5.5 % leaves ss_hot more than half an LSB from the null
    done, out = size(tmp_path, targets=write_targets(tmp_path, trim_lsb="0.055"))
    assert done.returncode != 0
    assert "does not reach every corner" in done.stderr
    assert not out.exists()


def test_a_corner_past_the_range_fails(tmp_path):
    # Cgd 25 % up at ff_cold puts it past code 3
    text = FIGURES.read_text()
    row = re.search(r"^ff_cold,.*$", text, re.M).group(0)
    fields = row.split(",")
    fields[3] = "%.3f" % (1.25 * float(fields[3]))
    path = tmp_path / "figures.csv"
    path.write_text(text.replace(row, ",".join(fields)))
    done, _ = size(tmp_path, figures=path)
    assert done.returncode != 0
    assert "ff_cold" in done.stderr

def write_arraycap(tmp_path, corner, ratios):
    lines = ARRAY.read_text().splitlines()
    lines = [",".join([corner] + ["%.5f" % r for r in ratios]) if line.startswith(corner + ",") else line
             for line in lines]
    path = tmp_path / "arraycap.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("acw0, acw7", [
    # ss_hot past code 0 at code 000 only, and at code 111 only
    ([1.04, 1.09, 1.14, 1.19], [1.01, 1.06, 1.11, 1.16]),
    ([1.01, 1.06, 1.11, 1.16], [1.04, 1.09, 1.14, 1.19]),
])
def test_a_measured_array_out_of_reach_fails(tmp_path, acw0, acw7):
    done, out = size(tmp_path, arraycap=write_arraycap(tmp_path, "ss_hot", acw0 + acw7))
    assert done.returncode != 0
    assert "extracted array" in done.stderr and "ss_hot" in done.stderr
    assert not out.exists()


def test_a_measured_array_just_inside_passes(tmp_path):
    # residual 2.4 % against a half step of 2.5 %
    done, _ = size(tmp_path, arraycap=write_arraycap(tmp_path, "ss_hot", [1.024, 1.074, 1.124, 1.174] * 2))
    assert done.returncode == 0, done.stderr


def test_measured_coverage_table_by_hand():
    rows = [line.split(",") for line in ARRAY.read_text().splitlines() if not line.startswith("#")][1:]
    printed = dict((m[0], m[1:]) for m in re.findall(
        r"^# (\w+)\s+(\d)\s+([\d.]+) %\s+([\d.]+) %$", SIZES.read_text(), re.M))
    for row in rows:
        corner, ratios = row[0], [float(x) for x in row[1:]]
        worst = None
        for codes in (ratios[:4], ratios[4:]):
            best = int(np.argmin([abs(r - 1) for r in codes]))
            residual, limit = abs(codes[best] - 1), (codes[3] - codes[0]) / 6
            assert residual <= limit, corner
            if worst is None or residual - limit > worst[1] - worst[2]:
                worst = (best, residual, limit)
        assert int(printed[corner][0]) == worst[0]
        assert float(printed[corner][1]) == pytest.approx(100 * worst[1], abs=0.06)
        assert float(printed[corner][2]) == pytest.approx(100 * worst[2], abs=0.06)

# ---------------------------------------------------------------------------
# Match, recomputed by hand
# ---------------------------------------------------------------------------

def test_match_by_hand():
    target = targets()
    size_values = sizes(SIZES)
    tt = figures()["tt"]
    w = 2 * math.pi * target["freq"]

    # Eq. 4 on each side: half the supply, half the power
    pside = 10 ** (target["pout_max_dbm"] / 10) * 1e-3 / 2
    rin = (target["vdd"] / 2 - target["vknee"]) ** 2 / (2 * pside)
    default = int(size_values["array.trim.default"])
    trim = mim_ff(size_values["array.trim0.w"], "typ", target) * (default & 1) + \
        mim_ff(size_values["array.trim1.w"], "typ", target) * (default >> 1)
    rload = target["rload"]

    def eq6(c1, c2):
        return (1j * w * c1 - w ** 2 * rload * c1 * c2) / (1j * w * rload * (c1 + c2) + 1)

    # the array's own wiring at the drains: the measured susceptance less the units, the trim and the
    # match as drawn then
    header, row = [l for l in OUTADM.read_text().splitlines() if not l.startswith("#")]
    drawn = dict(zip(header.split(","), map(float, row.split(","))))
    drains = target["units"] * tt["cdrain_ff"] + trim
    wiring = drawn["cout_ff"] - drains - eq6(drawn["c1_pf"] * 1e-12, drawn["c2_pf"] * 1e-12).imag / w * 1e15
    assert 100 < wiring < 300
    susceptance = 1 / (w * target["ltank"]) - w * (drains + wiring) * 1e-15

    c1 = size_values["array.c1.m"] * mim_ff(size_values["array.c1.w"], "typ", target) * 1e-15
    c2 = size_values["array.c2.m"] * mim_ff(size_values["array.c2.w"], "typ", target) * 1e-15
    y = eq6(c1, c2)
    # squares on the 10 nm grid leave the match within a few tenths of a percent
    assert 1 / y.real == pytest.approx(rin, rel=5e-3)
    assert y.imag == pytest.approx(susceptance, rel=5e-3)


def test_cs_by_hand():
    # Cs in series with the gate net Cg gives cin, so Cg = Cs cin / (Cs - cin), and the divider
    # Cs / (Cs + Cg) takes the driver's output down to the gate swing
    target = targets()
    header, row = [l for l in GATECAP.read_text().splitlines() if not l.startswith("#")]
    drawn = dict(zip(header.split(","), map(float, row.split(","))))
    gate = drawn["cs_ff"] * drawn["cin_ff"] / (drawn["cs_ff"] - drawn["cin_ff"])
    cs = mim_ff(sizes(SIZES)["array.cs.w"], "typ", target)
    assert target["drv_out"] * cs / (cs + gate) == pytest.approx(target["gate_swing"], rel=5e-3)
    # and the figures were taken on the Cs as sized, within one 10 nm step
    assert drawn["cs_ff"] == pytest.approx(cs, rel=2e-3)


@pytest.mark.parametrize("text", [
    "cs_ff,cin_ff\n",
    "cs_ff,cin_ff\n480.8,481.0\n",
    "cs_ff,cin_ff\n480.8,25x.2\n",
    "cin_ff,cs_ff\n259.2,480.8\n",
])
def test_bad_gatecap_fails(tmp_path, text):
    path = tmp_path / "gatecap.csv"
    path.write_text(text)
    done, out = size(tmp_path, gatecap=path)
    assert done.returncode != 0 and done.stderr.startswith("birta:")
    assert not out.exists()


def test_tank_model_uses_the_targets_inductance():
    tank = (ROOT / "models/tank.spice").read_text()
    values = re.findall(r"(\d+(?:\.\d+)?)n\b", tank)
    assert values
    for value in values:
        assert float(value) * 1e-9 == pytest.approx(targets()["ltank"], rel=1e-12)

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def tt_cgd(text, value):
    """The figures with the Cgd of tt written as value."""
    return re.sub(r"^(tt,typ,[^,]+,)[^,]+", lambda match: match[1] + value, text, count=1, flags=re.M)


@pytest.mark.parametrize("change, message", [
    (lambda t: re.sub(r"^tt,.*\n", "", t, flags=re.M), "no figures at the corner tt"),
    (lambda t: t.replace("tt,typ,", "tt,nocap,"), "unknown cap corner"),
    (lambda t: tt_cgd(t, "14,768"), "expected 6 fields"),
    (lambda t: tt_cgd(t, "1x.768"), "must be a number"),
    (lambda t: tt_cgd(t, "-14.768"), "must be positive"),
    (lambda t: t + "tt,typ,2.54,14.768,13.469,42.809\n", "given twice"),
    (lambda t: t.replace("cdrain_ff", "cdrain"), "the header must be"),
])
def test_bad_figures_fail(tmp_path, change, message):
    path = tmp_path / "figures.csv"
    path.write_text(change(FIGURES.read_text()))
    done, out = size(tmp_path, figures=path)
    assert done.returncode != 0 and message in done.stderr
    assert not out.exists()


def test_missing_target_fails(tmp_path):
    path = tmp_path / "targets.tcl"
    path.write_text(re.sub(r"^set target\(ltank\).*\n", "", TARGETS.read_text(), flags=re.M))
    done, _ = size(tmp_path, targets=path)
    assert done.returncode != 0 and "target(ltank)" in done.stderr


def test_missing_files_fail(tmp_path):
    assert size(tmp_path, arraycap=tmp_path / "none.csv")[0].returncode != 0
    assert size(tmp_path, figures=tmp_path / "none.csv")[0].returncode != 0
    assert size(tmp_path, targets=tmp_path / "none.tcl")[0].returncode != 0
    assert size(tmp_path, outadm=tmp_path / "none.csv")[0].returncode != 0


@pytest.mark.parametrize("text", [
    "c1_pf,c2_pf,gout_ms,cout_ff\n",
    "c1_pf,c2_pf,gout_ms,cout_ff\n5.9,0.31,18.8\n",
    "c1_pf,c2_pf,gout_ms,cout_ff\n5.9,0.31,18.8,1o61.5\n",
    "c1_pf,c2_pf,cout_ff,gout_ms\n5.9,0.31,18.8,1061.5\n",
])
def test_bad_outadm_fails(tmp_path, text):
    path = tmp_path / "outadm.csv"
    path.write_text(text)
    done, out = size(tmp_path, outadm=path)
    assert done.returncode != 0 and done.stderr.startswith("birta:")
    assert not out.exists()

# ---------------------------------------------------------------------------
# birta measure against a stand-in signoff
# ---------------------------------------------------------------------------

def fake_signoff(tmp_path, line):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    ratios = ", ".join(f"ratio_acw{a}_trim{t}={0.93 + 0.05 * t}" for a in (0, 7) for t in range(4))
    script.write_text("#!/bin/sh\ncorner=$5\nif [ \"$3\" = outadm ]; then\n"
                      "  echo \"outadm $corner: gout_ms=18.8, cout_ff=1061.5\"\n"
                      "elif [ \"$3\" = gatecap ]; then\n"
                      "  echo \"gatecap $corner: cin_ff=259.2\"\n"
                      "elif [ \"$3\" = arraycap ]; then\n"
                      f"  echo \"arraycap $corner: {ratios}\"\nelse\n"
                      f"  echo \"unitcap $corner: {line}\"\nfi\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def test_measure_writes_every_locked_corner(tmp_path):
    env = fake_signoff(tmp_path, "cgd_ff=14.5, cc_ff=13.5, cc_over_cgd=0.93, cdrain_ff=42.8")
    out = tmp_path / "figures.csv"
    outadm = tmp_path / "outadm.csv"
    arraycap = tmp_path / "arraycap.csv"
    gatecap = tmp_path / "gatecap.csv"
    done = birta("measure", "-out", out, "-outadm", outadm, "-arraycap", arraycap, "-gatecap", gatecap, env=env)
    assert done.returncode == 0, done.stderr
    assert gatecap.read_text().splitlines()[2].endswith(",259.2")
    assert outadm.read_text().splitlines()[2].endswith(",18.8,1061.5")
    assert [l.split(",")[0] for l in arraycap.read_text().splitlines()[2:]] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    rows = figures(out)
    assert list(rows) == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert [rows[c]["cap"] for c in rows] == ["typ", "wcs", "bcs", "typ", "typ"]
    assert rows["ss_hot"]["cdrain_ff"] == 42.8
    assert rows["tt"]["cc_w_um"] == sizes(SIZES)["unit.cc.w"]


@pytest.mark.parametrize("line", [
    "cgd_ff=14.5, cc_ff=13.5, cc_over_cgd=0.93",
    "cgd_ff=14.5, cc_ff=1e.5, cc_over_cgd=0.93, cdrain_ff=42.8",
    "cgd_ff=14.5 cc_ff=13.5 cdrain_ff=42.8",
])
def test_measure_fails_on_a_bad_figure_line(tmp_path, line):
    out = tmp_path / "figures.csv"
    outadm = tmp_path / "outadm.csv"
    arraycap = tmp_path / "arraycap.csv"
    gatecap = tmp_path / "gatecap.csv"
    done = birta("measure", "-out", out, "-outadm", outadm, "-arraycap", arraycap, "-gatecap", gatecap,
                 env=fake_signoff(tmp_path, line))
    assert done.returncode != 0 and done.stderr.startswith("birta:")
    assert not any(path.exists() for path in (out, outadm, arraycap, gatecap))
