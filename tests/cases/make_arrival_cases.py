# ---------------------------------------------------------------------------
# make_arrival_cases.py : test cell and runs for the arrival post script
# ---------------------------------------------------------------------------

import cmath
import math
import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
WRITER  = "tests/cases/make_arrival_cases.py"
FREQ    = 2.4425e9
UNITS   = range(8)
TRIMS   = range(4)
SIDES   = ("p", "n")
ROOTS   = {"p": "g_p__a_4317_15620t0", "n": "g_n"}
PIECE   = {"p": "g_p__a_4317_15620", "n": "g_n__a_4661_15620"}
FINGERS = [("nmos", 2), ("nmos", 2), ("pmos", 5), ("pmos", 5)]

# ---------------------------------------------------------------------------
# Test cell
# ---------------------------------------------------------------------------

def ports(units):
    return (["IN_P", "IN_N", "OUT_P", "OUT_N", "RFOUT_P", "RFOUT_N", "LCT"]
            + [f"EN{k}" for k in units] + [f"ENB{k}" for k in units] + ["TRIM0", "TRIM1", "PD", "VDD", "VSS"])


def gate_piece(side, unit, finger):
    return f"{PIECE[side]}t{1 + 4 * unit + finger}"


def unit_lines(unit, without_pmos=()):
    """One unit in the form of Magic's rc extraction, its nets split into pieces."""
    sn, sp = f"xu{unit}_sn__a_{4266 + 4312 * unit}_15206", f"xu{unit}_sp__a_{4266 + 4312 * unit}_17314"
    lines = [
        f"XS{unit}N {sn}t0 EN{unit}__label{unit}xt0 VSS__label26xt{unit} VSS sg13_lv_nmos w=4u l=0.13u",
        f"XS{unit}P {sp}t0 ENB{unit}__label{8 + unit}xt0 VDD__label18xt{unit} VDD sg13_lv_pmos w=10u l=0.13u",
        f"Rw{unit}sn {sn}t0 {sn}t1 0.5",
        f"Rw{unit}sp {sp}t0 {sp}t1 0.5",
        f"Rw{unit}vss VSS VSS__label26xt{unit} 0.1",
        f"Rw{unit}vdd VDD VDD__label18xt{unit} 0.1",
        f"Rw{unit}en EN{unit} EN{unit}__label{unit}xt0 2",
        f"Rw{unit}enb ENB{unit} ENB{unit}__label{8 + unit}xt0 2",
    ]
    for side in SIDES:
        drain = f"OUT_{side.upper()}"
        other = f"OUT_{'N' if side == 'p' else 'P'}"
        drop = f"{PIECE[side]}n{10 + unit}"
        lines.append(f"Rw{unit}{side}d {PIECE[side]}n1 {drop} {20 + 6 * unit}")
        lines.append(f"Cw{unit}{side} {drop} VSS 2e-15")
        lines.append(f"X{unit}{side}cc {drop} {other} cap_cmim l=2.54u w=2.54u")
        for finger, (kind, width) in enumerate(FINGERS):
            if kind == "pmos" and side in without_pmos:
                continue
            gate = gate_piece(side, unit, finger)
            source = (sn if kind == "nmos" else sp) + "t1"
            bulk = "VSS" if kind == "nmos" else "VDD"
            lines.append(f"Rw{unit}{side}{finger} {drop} {gate} 5")
            # The extraction names either end the drain, so one finger runs reversed.
            ends = (source, drain) if finger == 1 else (drain, source)
            lines.append(f"X{unit}{side}{finger} {ends[0]} {gate} {ends[1]} {bulk} sg13_lv_{kind} w={width}u l=0.13u")
    return lines


def array_lines(units=UNITS, garble=False, half=None):
    lines = [f"* written by {WRITER}: an extracted-like birta_array for the arrival tests",
             f".subckt birta_array {' '.join(ports(units))}"]
    for side in SIDES:
        upper = side.upper()
        other = "N" if side == "p" else "P"
        feedback = "g_p" if side == "p" else f"{PIECE[side]}t90"
        switch = f"t{side}0"
        lines += [
            f"XCS{upper} IN_{upper} {ROOTS[side]} cap_cmim l=16.94u w=16.94u",
            f"Rw{side}root {ROOTS[side]} {PIECE[side]}n1 3",
            f"Rw{side}fb {PIECE[side]}n1 {feedback} 30",
            f"XRF{upper} OUT_{upper} {feedback} VSS rppd l=29.5u w=0.5u",
            f"Rw{side}end {PIECE[side]}n17 {PIECE[side]}n30 40",
            f"Rw{side}tg {PIECE[side]}n30 {PIECE[side]}t40 2",
            f"XT{upper}N {PIECE[side]}t40 TRIM0 {switch} VSS sg13_lv_nmos w=5u l=0.13u",
            f"XT{upper}P {switch} trimb0 {PIECE[side]}t40 VDD sg13_lv_pmos w=5u l=0.13u",
            f"XCT{upper} {switch} OUT_{other} cap_cmim l=2.61u w=2.61u",
            f"XMCT{upper} {switch} trimb0 VSS VSS sg13_lv_nmos w=1u l=0.13u",
            f"XMCG{upper} {PIECE[side]}t40 PD VSS VSS sg13_lv_nmos w=1u l=0.13u",
        ]
    lines += [
        "XIN0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "XIP0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u",
        "Cwgg g_p__a_4317_15620n1 g_n__a_4661_15620n1 1e-15",
    ]
    for unit in units:
        lines += unit_lines(unit, ("n",) if unit == half else ())

    # A unit that is left out keeps its piece of the tree.
    for side in SIDES:
        for unit in sorted(set(UNITS) - set(units)):
            lines.append(f"Rw{unit}{side}d {PIECE[side]}n1 {PIECE[side]}n{10 + unit} {20 + 6 * unit}")
    if garble:
        lines = [line.replace("w=5u", "w=u") if line.startswith("X3n2 ") else line for line in lines]
    lines.append(".ends birta_array")
    return lines


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def raw_text(about, phases, garble=False, drop=None):
    """An ngspice ascii raw file of one ac point. phases[side][unit] is the arrival in degrees."""
    vectors = [("frequency", "frequency", complex(FREQ, 0.0))]
    drive = {"p": 1.0 + 0j, "n": cmath.exp(1j * math.pi)}
    for side in ("n", "p"):
        vectors.append((f"v(drive_{side})", "voltage", drive[side]))
    for side in SIDES:
        for unit in UNITS:
            for finger in range(len(FINGERS)):
                node = gate_piece(side, unit, finger)
                if node == drop:
                    continue
                size = 0.44 + 0.001 * finger
                value = drive[side] * size * cmath.exp(1j * math.radians(phases[side][unit]))
                vectors.append((f"v(xdut.{node})", "voltage", value))

    lines = [f"Title: written by {WRITER}: {about}", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for k, (name, _, value) in enumerate(vectors):
        text = f"{value.real:.15e},{value.imag:.15e}"
        if garble and name == f"v(xdut.{gate_piece('p', 4, 2)})":
            text = f"{value.real:.15e},0.0x1"
        lines.append(f" 0\t{text}" if k == 0 else f"\t{text}")
    return "\n".join(lines) + "\n"


def ramp(step, order, scale=1.0):
    """Arrival of each unit, later by step per place along the row in the given order."""
    return [-12.0 - step * scale * place for place in order]


def runs():
    forward, backward = list(UNITS), list(reversed(UNITS))
    for trim in TRIMS:
        yield (f"arrival_up_trim{trim}.dat", f"unit 7 latest, side P worst, trim 3 worst, trim {trim}",
               {"p": ramp(0.05, forward, 1 + 0.1 * trim), "n": ramp(0.03, forward, 1 + 0.1 * trim)}, {})
        yield (f"arrival_down_trim{trim}.dat", f"unit 0 latest, side N worst, trim 0 worst, trim {trim}",
               {"p": ramp(0.03, backward, 1.3 - 0.1 * trim), "n": ramp(0.05, backward, 1.3 - 0.1 * trim)}, {})
    wrap = [179.8 + 0.1 * unit for unit in UNITS]
    yield ("arrival_wrap.dat", "side P from 179.8 to 180.5 degrees, a spread of 0.7 across the wrap",
           {"p": [phase - 360.0 if phase > 180.0 else phase for phase in wrap], "n": ramp(0.01, forward)}, {})
    yield ("arrival_over.dat", "side P spread 1.01 degrees, just past the limit",
           {"p": ramp(1.01 / 7, [3, 0, 7, 1, 2, 4, 5, 6]), "n": ramp(0.01, forward)}, {})
    yield ("arrival_under.dat", "side P spread 0.99 degrees, just inside the limit",
           {"p": ramp(0.99 / 7, [3, 0, 7, 1, 2, 4, 5, 6]), "n": ramp(0.01, forward)}, {})
    yield ("arrival_garbled.dat", "the up case at trim 1 with one value garbled",
           {"p": ramp(0.05, forward, 1.1), "n": ramp(0.03, forward, 1.1)}, {"garble": True})
    yield ("arrival_no_gate.dat", "the up case at trim 2 without one gate finger of unit 3",
           {"p": ramp(0.05, forward, 1.2), "n": ramp(0.03, forward, 1.2)}, {"drop": gate_piece("n", 3, 1)})


def cells():
    yield "arrival_cells.spice", array_lines()
    yield "arrival_cells_seven.spice", array_lines([k for k in UNITS if k != 5])
    yield "arrival_cells_nine.spice", array_lines(range(9))
    yield "arrival_cells_half.spice", array_lines(half=3)
    yield "arrival_cells_garbled.spice", array_lines(garble=True)


# The runs are named .dat, because the repository ignores *.raw as simulator output.
def main(folder=HERE):
    folder = Path(folder)
    for name, lines in cells():
        (folder / name).write_text("\n".join(lines) + "\n")
    for name, about, phases, options in runs():
        (folder / name).write_text(raw_text(about, phases, **options))


if __name__ == "__main__":
    main(*sys.argv[1:])
