# ---------------------------------------------------------------------------
# test_layout_array.py : sizes that the array layout refuses
# ---------------------------------------------------------------------------
#
# Each case runs layout/birta_array.tcl in Magic on a temporary copy of the
# scripts, with design/sizes.tcl and the case's sizes set after it. The array
# places the unit that make built (build/mag/birta_unit*.mag, whose GDS is
# build/gds/birta_unit.gds), and a case that changes the unit's sizes builds
# its own unit first, or takes make's when the unit's script refuses them
# too. A refused case must exit 1 with a message that names
# the size and draw nothing; a case just inside each limit must draw. The
# limits were found on layouts that signoff's drc and lvs passed just inside
# them and failed just outside (doc/birta_array.rst, section 3).

import pytest

import layouts

UNIT = ("gds/birta_unit.gds", "mag/birta_unit*.mag")


def build(tmp_path, sizes):
    # A unit that its own script refuses is taken as built, so that the
    # array's own refusal of the same size is seen.
    if any(key.startswith("unit.") for key in sizes):
        return layouts.build(tmp_path, "birta_array", sizes, before=["birta_unit.tcl"], fallback=UNIT)
    return layouts.build(tmp_path, "birta_array", sizes, built=UNIT)


def square(key, side):
    return {f"{key}.w": side, f"{key}.l": side}

# ---------------------------------------------------------------------------
# Sizes that must be refused
# ---------------------------------------------------------------------------

REFUSED = {
    # The review's draw: a C1 of 17.00 by 28.33 um shorted RFOUT_N to OUT_N
    # and LCT.
    "review":            ({"array.c1.w": "17.00", "array.c1.l": "28.33"},
                          "array.c1.w = 17.00 um and array.c1.l = 28.33 um: the cap_cmim is drawn square"),
    # Garbled values
    "garbled_side":      ({"array.cs.w": "17.1O"}, "array.cs.w = '17.1O' is not a number"),
    "garbled_count":     ({"array.c1.m": "5.0"}, "array.c1.m = '5.0' is not a whole number"),
    "garbled_finger":    ({"array.tgn.nf": "two"}, "array.tgn.nf = 'two' is not a whole number"),
    "garbled_width":     ({"array.clt.w": "1,0"}, "array.clt.w = '1,0' is not a number"),
    "garbled_rfb":       ({"array.rfb.l": "29.5e"}, "array.rfb.l = '29.5e' is not a number"),
    "garbled_length":    ({"unit.l": "NaN"}, "unit.l = 'NaN' is not a number"),
    # cap_cmim sides
    "side_over":         (square("array.c2", "28.81"), "array.c2.w = 28.81 um is outside the 2.0 to 28.8 um"),
    "side_under":        (square("array.trim0", "1.99"), "array.trim0.w = 1.99 um is outside the 2.0 to 28.8 um"),
    "side_off_grid":     (square("array.cct", "27.165"), "array.cct.w = 27.165 um is off the 10 nm grid"),
    "not_square":        ({"array.cs.l": "17.20"}, "array.cs.w = 17.10 um and array.cs.l = 17.20 um"),
    # Counts
    "c1_none":           ({"array.c1.m": "0"}, "array.c1.m = 0 is under 1"),
    "c2_none":           ({"array.c2.m": "0"}, "array.c2.m = 0 is under 1"),
    "cct_one":           ({"array.cct.m": "1"}, "array.cct.m = 1: each half needs a CCT for its tank lead, so at least 2"),
    "c1_left_edge":      ({"array.c1.m": "4"}, "no C2 of side P lies at the left edge for the RFOUT_P pin on a grid"
                                               " of 2 rows and 3 columns a side (array.c1.m = 4, array.c2.m = 1,"
                                               " array.cct.m = 9)"),
    "c1_open_tank":      ({"array.c1.m": "8"}, "the top plate (LCT) of the CCT at row 1, column -2 of side P joins no"
                                               " LCT pin on a grid of 3 rows and 3 columns a side (array.c1.m = 8,"),
    "c2_no_slot":        ({"array.c2.m": "6"}, "only 5 of the 6 C2 of side P find a slot"),
    # Capacitor grid
    "c1_channel":        (square("array.c1", "14.31"), "the bottom plate (RFOUT) of the C1 at row 0, column 1 of side P"
                                                       " joins no RFOUT pin"),
    "cs_channel":        (square("array.cs", "24.29"), "(the bridge across the channel beside Cs, array.cs.w = 24.29 um,"),
    "cct_bridge":        (square("array.cct", "4.03"), "array.cct.w = 4.03 um: the TopMetal1 bridge between the top"
                                                       " plates (LCT) of CCT and CCT of side P would be 1.63 um wide,"
                                                       " under the 1.64 um of rule TM1.a"),
    "c2_bridge":         ({"array.c2.m": "2", **square("array.c2", "4.03")},
                          "array.c2.w = 4.03 um: the TopMetal1 bridge between the top plates (RFOUT) of C2 and C2"),
    "c1_lead":           (square("array.c1", "4.79"), "array.c1.w = 4.79 um: the TopMetal2 lead from each C1 of the"
                                                      " first row to its bus would be 1.99 um wide, under the 2.0 um"),
    "slots_narrow":      ({**square("array.c1", "10.0"), **square("array.c2", "10.0"), **square("array.cct", "10.0")},
                          "give slots 11.20 um wide, too narrow for the TopMetal1 joint of each C2"),
    # Trim plates
    "trim_small":        (square("array.trim1", "2.61"), "array.trim0.w = 2.61 um and array.trim1.w = 2.61 um: the"
                                                         " larger trim plate is too small"),
    "trim_large":        (square("array.trim1", "11.97"), "array.trim0.w = 2.61 um and array.trim1.w = 11.97 um: the"
                                                          " larger trim plate is too large"),
    # Feedback resistors
    "rfb_w_under":       ({"array.rfb.w": "0.49"}, "array.rfb.w = 0.49 um is under the 0.5 um least of the rppd generator"),
    "rfb_l_under":       ({"array.rfb.l": "0.49"}, "array.rfb.l = 0.49 um is under the 0.5 um least of the rppd generator"),
    "rfb_w_over":        ({"array.rfb.w": "2.40"}, "array.rfb.w = 2.40 um: the pSD of RFP would lie 0.370 um from that"
                                                   " of the unit row's tap ring"),
    "rfb_l_over":        ({"array.rfb.l": "171.31"}, "array.rfb.l = 171.31 um: the gate end of RFP lies at x = 190.55 um"),
    "rfb_off_grid":      ({"array.rfb.l": "29.505"}, "array.rfb.l = 29.505 um is off the 10 nm grid"),
    # Trim bank devices
    "tg_unequal":        ({"array.tgp.nf": "1", "array.tgp.w": "5.0"},
                          "array.tgn.nf (2) and array.tgp.nf (1) must match for the shared columns"),
    "tgn_finger_under":  ({"array.tgn.w": "1.32", **{f"array.{k}.w": "0.49" for k in ("clg", "clt")}},
                          "array.tgn.w = 1.32 um (array.tgn.nf = 2): its 0.66 um fingers are under the 0.67 um"),
    "tgp_finger_under":  ({"array.tgp.w": "1.32"}, "array.tgp.w = 1.32 um (array.tgp.nf = 2): its 0.66 um fingers are"
                                                   " under the 0.67 um"),
    "invn_finger_under": ({"array.invn.w": "0.66"}, "array.invn.w = 0.66 um (array.invn.nf = 1): its 0.66 um fingers"
                                                    " are under the 0.67 um"),
    "invp_finger_under": ({"array.invp.w": "0.48"}, "array.invp.w = 0.48 um (array.invp.nf = 1): its 0.48 um fingers"
                                                    " are under the 0.49 um"),
    "clg_finger_under":  ({"array.clg.w": "0.48"}, "array.clg.w = 0.48 um (array.clg.nf = 1): its 0.48 um fingers are"
                                                   " under the 0.49 um"),
    "clt_finger_under":  ({"array.clt.w": "0.48"}, "array.clt.w = 0.48 um (array.clt.nf = 1): its 0.48 um fingers are"
                                                   " under the 0.49 um"),
    "finger_off_grid":   ({"array.invp.w": "2.005"}, "array.invp: finger width 2.005/1"),
    "tgn_too_long":      ({"array.tgn.w": "15.96"}, "array.tgn.w = 15.96 um and array.tgp.w = 10.0 um (array.tgn.nf = 2)"
                                                    " give fingers of 7.98 and 5.0 um, too long for the unit's height"),
    "tgp_too_long":      ({"array.tgp.w": "12.64"}, "give fingers of 5.0 and 6.32 um, too long for the unit's height"),
    "invn_too_long":     ({"array.invn.w": "5.01"}, "array.invn.w = 5.01 um (array.invn.nf = 1) gives fingers of 5.01"
                                                    " um, longer than the 5.0 um of the trim switches' row"),
    "invp_too_long":     ({"array.invp.w": "6.32"}, "array.invp.w = 6.32 um (array.invp.nf = 1) gives fingers of 6.32"
                                                    " um, too long for the unit's height"),
    "inv_drains":        ({"array.invp.nf": "3", "array.invp.w": "6.0"},
                          "array.invp.nf = 3 gives the trim inverters' PMOS more drains than the NMOS of"
                          " array.invn.nf = 1"),
    "clamp_too_long":    ({"array.clt.w": "5.01"}, "array.clt.w gives fingers of 5.01 um, longer than the 5.0 um of"
                                                   " the trim switches' row"),
    "clamp_too_wide":    ({"array.clt.nf": "3", "array.clt.w": "3.0"},
                          "array.clt.w and array.clg.w give clamps 0.34 um too wide for the slot of trim bit 1 N"),
    # Sizes of the unit that the array's floor plan limits
    "length_under":      ({"unit.l": "0.12"}, "unit.l = 0.12 um is under the 0.13 um least length"),
    "length_slot":       ({"unit.l": "0.44"}, "array.clt.w and array.clg.w give clamps 0.02 um too wide for the slot"
                                              " of trim bit 0 P (array.trim0.w = 2.61 um, array.tgn.nf = 2,"
                                              " array.clt.nf = 1, array.clg.nf = 1, unit.l = 0.44 um)"),
    "length_same_cell":  ({"unit.l": "0.2"}, "MCT0P (array.clt.w = 1.0, array.clt.nf = 1, unit.l = 0.2): Magic would"
                                             " name its generated cell sg13_lv_nmos_S6WWYW, the name of the unlike"
                                             " MSN0P drawn before"),
    "length_lead":       ({"unit.l": "0.19"}, "would lie 1.04 um from the TopMetal2 riser of RFP"),
    "enable_order":      ({"unit.nsw.w": "32.0", "unit.nsw.nf": "8"},
                          "unit.nsw.nf = 8 and unit.psw.nf = 8 put birta_unit's EN lead"),
    "tower_gap":         ({"unit.psw.w": "35.0", "unit.psw.nf": "7", **square("unit.cc", "2.35")},
                          "the D_P and D_N towers of neighbouring units would lie 1.63 um apart on TopMetal1"),
    "tree_gap":          ({"unit.nin.w": "27.0"}, "unit.nin.w = 27.0 um (unit.nin.nf = 4) and unit.nsw.w = 16.0 um"
                                                  " (unit.nsw.nf = 4) raise birta_unit's gate rails"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_size_refused(tmp_path, case):
    sizes, message = REFUSED[case]
    status, log, drawn = build(tmp_path, sizes)
    assert status == 1, log[-2000:]
    assert message in " ".join(log.split()), log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Sizes just inside the limits
# ---------------------------------------------------------------------------

# Independent limits share a build.
DRAWN = {
    "bank_least":    {"array.tgn.w": "1.34", "array.tgp.w": "1.34", "array.invn.w": "0.67", "array.invp.w": "0.49",
                      "array.clg.w": "0.49", "array.clt.w": "0.49", "array.rfb.l": "0.5"},
    "bank_most":     {"array.tgn.w": "15.94", "array.tgp.w": "12.62", "array.invp.w": "6.31", "array.invn.nf": "3",
                      "array.invn.w": "3.0"},
    "trim_least":    {**square("array.trim0", "2.0"), **square("array.trim1", "2.62"), "array.cct.m": "2"},
    "trim_most":     {**square("array.trim1", "11.96"), "array.rfb.l": "171.30", "array.rfb.w": "2.39"},
    "c1_least":      square("array.c1", "14.32"),
    "cs_most":       square("array.cs", "24.28"),
    "cct_least":     square("array.cct", "4.04"),
    "c2_bridge":     {"array.c2.m": "2", **square("array.c2", "4.04")},
    "sides_most":    {**square("array.c1", "28.8"), **square("array.c2", "28.8"), **square("array.cct", "28.8"),
                      "array.c1.m": "6"},
    "unit_most":     {"unit.nin.w": "26.96", "unit.nsw.w": "28.0", "unit.nsw.nf": "7"},
    "unit_narrow":   {"unit.psw.w": "35.0", "unit.psw.nf": "7", **square("unit.cc", "2.34"), "unit.l": "0.13"},
    "length_most":   {"unit.l": "0.43"},
    "length_lead":   {"unit.l": "0.18"},
    "length_same":   {"unit.l": "0.20"},
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_size_drawn(tmp_path, case):
    status, log, drawn = build(tmp_path, DRAWN[case])
    assert status == 0, log[-2000:]
    assert "birta_array: " in log and " um" in log
    assert drawn
