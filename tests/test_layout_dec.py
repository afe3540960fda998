# ---------------------------------------------------------------------------
# test_layout_dec.py : sizes that the decoder layout refuses, and those just inside
# ---------------------------------------------------------------------------
#
# Each refused size is set just past its limit and must stop layout/birta_dec.tcl
# with a message that names the key and its value, before a view is written.
# The sizes just inside are drawn; those of independent limits share a build.
# The decoder takes its pin pitch from the unit's LEF, which make builds.

import pytest

import layouts

UNIT = ("lef/birta_unit.lef",)

# ---------------------------------------------------------------------------
# Sizes that must be refused
# ---------------------------------------------------------------------------

# Logic gates of 0.48 and 0.49 um, the output stages at 2 and 4 fingers
def fingers(side, width):
    return {f"dec.{side}.w": f"{width:.2f}", f"dec.en.{side}.w": f"{2 * width:.2f}",
            f"dec.enb.{side}.w": f"{4 * width:.2f}"}


REFUSED = {
    "missing":         ({"dec.enb.p.w": None}, "dec.enb.p.w is not set in design/sizes.tcl"),
    "garbled":         ({"dec.p.w": "2.O"}, "dec.p.w = '2.O' is not a number"),
    "length_under":    ({"dec.l": "0.12"},
                        "dec.l = 0.12 um is under the 0.13 um least length of sg13_lv_nmos and sg13_lv_pmos"),
    "length_off_grid": ({"dec.l": "0.135"}, "dec.l = 0.135 um is off the 10 nm grid"),
    "length_slice":    ({"dec.l": "0.24"},
                        "dec.l = 0.24 um with 2 fingers an EN stage (dec.en.n.w = 2.0 um) and 4 an ENB stage"
                        " (dec.enb.n.w = 4.0 um): slice 1 runs to x = 37.080 um, past its EN lead at"),
    "n_finger":        (fingers("n", 0.48),
                        "dec.n.w = 0.48 um is under the 0.49 um whose output contacts' Metal1 meets the 0.09 um2"
                        " least area"),
    "p_finger":        (fingers("p", 0.48),
                        "dec.p.w = 0.48 um is under the 0.49 um whose output contacts' Metal1 meets the 0.09 um2"
                        " least area"),
    "n_off_grid":      ({"dec.n.w": "1.005", "dec.en.n.w": "2.01", "dec.enb.n.w": "4.02"},
                        "dec.n.w = 1.005 um is off the 10 nm grid"),
    "stage_part":      ({"dec.en.n.w": "2.5", "dec.en.p.w": "5.0"},
                        "dec.en.n.w = 2.5 is no whole number of dec.n.w fingers"),
    "stage_none":      ({"dec.enb.p.w": "0.0"}, "dec.enb.p.w = 0.0 is no whole number of dec.p.w fingers"),
    "stage_unequal":   ({"dec.en.n.w": "3.0"},
                        "dec.en.n.w = 3.0 um gives 3 fingers of dec.n.w = 1.0 um, and dec.en.p.w = 4.0 um 2 of"
                        " dec.p.w = 2.0 um: the NMOS and PMOS of a stage share their stripes"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_size_refused(tmp_path, case):
    sizes, message = REFUSED[case]
    status, log, drawn = layouts.build(tmp_path, "birta_dec", sizes, built=UNIT)
    assert status == 1, log[-2000:]
    assert f"birta_dec: {message}" in " ".join(log.split()), log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Sizes just inside the limits
# ---------------------------------------------------------------------------

DRAWN = {
    "committed":     ({}, "birta_dec: 172.480 x 11.820 um, 8 tracks"),
    "inside_length": ({"dec.l": "0.23"}, "birta_dec: 172.480 x 11.820 um, 8 tracks"),
    "inside_finger": ({**fingers("n", 0.49), **fingers("p", 0.49)}, "birta_dec: 172.480 x 9.800 um, 8 tracks"),
    # a length and a gate on the grid, three fingers an EN stage
    "inside_grid":   ({"dec.l": "0.14", "dec.n.w": "1.01", "dec.en.n.w": "3.03", "dec.enb.n.w": "4.04",
                       "dec.en.p.w": "6.0"}, "birta_dec: 172.480 x 11.830 um, 8 tracks"),
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_size_drawn(tmp_path, case):
    sizes, line = DRAWN[case]
    status, log, drawn = layouts.build(tmp_path, "birta_dec", sizes, built=UNIT)
    assert status == 0, log[-2000:]
    assert line in log, log[-2000:]
    assert drawn
