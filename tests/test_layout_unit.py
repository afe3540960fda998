# ---------------------------------------------------------------------------
# test_layout_unit.py : sizes that the unit layout refuses
# ---------------------------------------------------------------------------
#
# Each case runs layout/birta_unit.tcl in Magic on a temporary copy of the
# scripts, with design/sizes.tcl and the case's sizes set after it. A refused
# case must exit 1 with a message that names the size and draw nothing; a case
# just inside each limit must draw. The limits were found on layouts that
# signoff's drc and lvs passed just inside them and failed just outside
# (doc/birta_unit.rst, section 3).

import shutil

import pytest

import layouts


# The layout tests of every cell run Magic with the kit's rc file.
def test_magic_on_path():
    assert shutil.which("magic"), "magic is not on the PATH"
    assert layouts.MAGICRC.is_file(), f"{layouts.MAGICRC} is missing"

# ---------------------------------------------------------------------------
# Sizes that must be refused
# ---------------------------------------------------------------------------

REFUSED = {
    # Garbled values
    "garbled_width":     ({"unit.nin.w": "8.O"}, "unit.nin.w = '8.O' is not a number"),
    "garbled_count":     ({"unit.psw.nf": "8.0"}, "unit.psw.nf = '8.0' is not a whole number"),
    "garbled_length":    ({"unit.l": "0x1"}, "unit.l = '0x1' is not a number"),
    "garbled_cc":        ({"unit.cc.l": "2.63um"}, "unit.cc.l = '2.63um' is not a number"),
    # Length
    "length_under":      ({"unit.l": "0.12"}, "unit.l = 0.12 um is under the 0.13 um least length"),
    "length_off_grid":   ({"unit.l": "0.135"}, "unit.l = 0.135 um is off the 10 nm grid"),
    # Fingers
    "count_zero":        ({"unit.nsw.nf": "0"}, "unit.nsw.nf = 0 is under 1"),
    "finger_off_grid":   ({"unit.nsw.w": "16.02"}, "unit.nsw: finger width 16.02/4"),
    "nin_odd":           ({"unit.nin.nf": "3", "unit.nin.w": "6.0", "unit.pin.nf": "3", "unit.pin.w": "15.0"},
                          "unit.nin.nf = 3 cannot be split into the two halves of ABBA"),
    "nin_pin_unequal":   ({"unit.pin.nf": "6", "unit.pin.w": "30.0"},
                          "unit.nin.nf (4) and unit.pin.nf (6) must match"),
    "nin_finger_under":  ({"unit.nin.w": "1.92"},
                          "unit.nin.w = 1.92 um (unit.nin.nf = 4): its 0.48 um fingers are under the 0.49 um"),
    "pin_finger_under":  ({"unit.pin.w": "1.92"},
                          "unit.pin.w = 1.92 um (unit.pin.nf = 4): its 0.48 um fingers are under the 0.49 um"),
    "nsw_finger_under":  ({"unit.nsw.w": "1.16"},
                          "unit.nsw.w = 1.16 um (unit.nsw.nf = 4): its 0.29 um fingers are under the 0.30 um"),
    "psw_finger_under":  ({"unit.psw.w": "2.32"},
                          "unit.psw.w = 2.32 um (unit.psw.nf = 8): its 0.29 um fingers are under the 0.30 um"),
    # Neutralization capacitors
    "cc_not_square":     ({"unit.cc.l": "2.70"}, "unit.cc.w = 2.63 um and unit.cc.l = 2.70 um: the cap_cmim is drawn square"),
    "cc_under":          ({"unit.cc.w": "1.99", "unit.cc.l": "1.99"}, "unit.cc.w = 1.99 um is outside the 2.0 to 28.8 um"),
    "cc_off_grid":       ({"unit.cc.w": "2.635", "unit.cc.l": "2.635"}, "unit.cc.w = 2.635 um is off the 10 nm grid"),
    "cc_over":           ({"unit.cc.w": "3.20", "unit.cc.l": "3.20"},
                          "unit.cc.w = 3.20 um: the Metal5 plates of CCP and CCN, 4.6 um apart centre to centre,"
                          " would lie 0.20 um apart, under the 0.21 um of rule M5.b"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_size_refused(tmp_path, case):
    sizes, message = REFUSED[case]
    status, log, drawn = layouts.build(tmp_path, "birta_unit", sizes)
    assert status == 1, log[-2000:]
    assert message in log, log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Sizes just inside the limits
# ---------------------------------------------------------------------------

# The limits are independent, so the least fingers share one build.
DRAWN = {
    "least_fingers": ({"unit.nin.w": "1.96", "unit.pin.w": "1.96", "unit.nsw.w": "1.2", "unit.psw.w": "2.4"},
                      "birta_unit: 21.560 x 13.860 um"),
    "cc_least":      ({"unit.cc.w": "2.0", "unit.cc.l": "2.0"}, "birta_unit: 21.560 x 21.510 um"),
    "cc_most":       ({"unit.cc.w": "3.19", "unit.cc.l": "3.19"}, "birta_unit: 21.560 x 21.510 um"),
    "length_least":  ({"unit.l": "0.13"}, "birta_unit: 21.560 x 21.510 um"),
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_size_drawn(tmp_path, case):
    sizes, line = DRAWN[case]
    status, log, drawn = layouts.build(tmp_path, "birta_unit", sizes)
    assert status == 0, log[-2000:]
    assert line in log
    assert drawn
