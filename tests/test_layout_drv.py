# ---------------------------------------------------------------------------
# test_layout_drv.py : sizes that the driver layout refuses, and those just inside
# ---------------------------------------------------------------------------
#
# Each refused size is set just past its limit and must stop layout/birta_drv.tcl
# with a message that names the key and its value, before a view is written.
# The sizes just inside are drawn; those of independent limits share a build.
# The clamps' own limits are in test_drv_clamps.py.

import pytest

import layouts

# ---------------------------------------------------------------------------
# Sizes that must be refused
# ---------------------------------------------------------------------------

# Stages of the B rail case: the first inverter at two fingers, the second
# PMOS at 42 um, which six fingers draw and seven take past the rail.
B_RAIL = {"drv.p1.nf": "2", "drv.p2.w": "42.0"}

REFUSED = {
    "missing":         ({"drv.rfb.w": None}, "drv.rfb.w is not set in design/sizes.tcl"),
    "garbled_width":   ({"drv.n1.w": "16.O"}, "drv.n1.w = '16.O' is not a number"),
    "garbled_count":   ({"drv.p2.nf": "8x"}, "drv.p2.nf = '8x' is not a number"),
    "length_under":    ({"drv.l": "0.12"},
                        "drv.l = 0.12 um is under the 0.13 um least length of sg13_lv_nmos and sg13_lv_pmos"),
    "length_off_grid": ({"drv.l": "0.135"}, "drv.l = 0.135 um is off the 10 nm grid"),
    "count_half":      ({"drv.n2.nf": "2.5"}, "drv.n2.nf = '2.5' is not a whole number"),
    "count_zero":      ({"drv.n2.nf": "0"}, "drv.n2.nf = 0 is under 1"),
    "finger_off_grid": ({"drv.p2.w": "50.004"},
                        "drv.p2: finger width 50.004/8 = 6.2505 um is off the 10 nm grid (nearest 6.25 um)"),
    "inverter_finger": ({"drv.n1.w": "0.96"},
                        "drv.n1.w = 0.96 um (drv.n1.nf = 2): its 0.48 um fingers are under the 0.49 um whose drain"
                        " contacts' Metal1 meets the 0.09 um2 least area"),
    "switch_finger":   ({"drv.ns1.w": "1.16"},
                        "drv.ns1.w = 1.16 um (drv.ns1.nf = 4): its 0.29 um fingers are under the 0.30 um that hold"
                        " a source and drain contact"),
    "switch_odd":      ({"drv.ns1.w": "30.0", "drv.ns1.nf": "5"},
                        "drv.ns1.nf = 5 cannot be split between the two sides"),
    "cin_not_square":  ({"drv.cin.l": "19.99"},
                        "drv.cin.w = 20.0 um and drv.cin.l = 19.99 um: the cap_cmim is drawn square, and its place, plates"
                        " and bridges are those of a square"),
    "cin_over":        ({"drv.cin.w": "30.01", "drv.cin.l": "30.01"},
                        "drv.cin.w = 30.01 um is outside the 2.0 to 30.0 um of the cap_cmim generator"),
    "cin_under":       ({"drv.cin.w": "1.99", "drv.cin.l": "1.99"},
                        "drv.cin.w = 1.99 um is outside the 2.0 to 30.0 um of the cap_cmim generator"),
    "cin_clamps":      ({"drv.cin.w": "2.04", "drv.cin.l": "2.04", "drv.cl.w": "0.49", "drv.rfb.l": "5.0"},
                        "drv.cl.w = 0.49 um (drv.cl.nf = 1): its 0.49 um fingers take the clamp ring below the input"
                        " plates, which allow 0.48 um with drv.cin.w = 2.04 um"),
    "cin_off_grid":    ({"drv.cin.w": "20.005", "drv.cin.l": "20.005"}, "drv.cin.w = 20.005 um is off the 10 nm grid"),
    "rfb_w_over":      ({"drv.rfb.w": "1.44"},
                        "drv.rfb.w = 1.44 um is over the 1.43 um up to which the generator's rppd keeps Rppd.c"),
    "rfb_w_under":     ({"drv.rfb.w": "0.49"}, "drv.rfb.w = 0.49 um is under the 0.5 um least of the rppd generator"),
    "rfb_w_off_grid":  ({"drv.rfb.w": "0.505"}, "drv.rfb.w = 0.505 um is off the 10 nm grid"),
    "rfb_l_under":     ({"drv.rfb.l": "0.49"}, "drv.rfb.l = 0.49 um is under the 0.5 um least of the rppd generator"),
    "rfb_l_reach":     ({"drv.rfb.l": "45.55"},
                        "drv.rfb.l = 45.55 um takes the feedback resistor's B head above the first PMOS row, which"
                        " allows 45.54 um with drv.cin.w = 20.0 um"),
    "b_rail":          ({**B_RAIL, "drv.p2.nf": "7"},
                        "the B clamp's drain at x = 11.22 um, midway between the A and DO leads, is off the B rail"
                        " from 9.70 to 11.21 um, set by"
                        " drv.n1.nf = 2, drv.p1.nf = 2, drv.n2.nf = 4, drv.p2.nf = 7 and drv.l = 0.13 um"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_size_refused(tmp_path, case):
    sizes, message = REFUSED[case]
    status, log, drawn = layouts.build(tmp_path, "birta_drv", sizes)
    assert status == 1, log[-2000:]
    assert f"birta_drv: {message}" in " ".join(log.split()), log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Sizes just inside the limits
# ---------------------------------------------------------------------------

DRAWN = {
    "committed": ({}, "birta_drv: 45.400 x 50.180 um"),
    # a length and widths on the grid, the least fingers, the widest and
    # shortest resistor
    "inside_grid": ({"drv.l": "0.14", "drv.n1.w": "0.98", "drv.ns1.w": "1.2", "drv.p2.w": "50.08", "drv.n2.nf": "5",
                     "drv.cin.w": "20.01", "drv.cin.l": "20.01", "drv.rfb.w": "1.43", "drv.rfb.l": "0.5"},
                    "birta_drv: 45.420 x 46.190 um"),
    # the largest caps, an even switch, one finger
    "inside_large": ({"drv.cin.w": "30.0", "drv.cin.l": "30.0", "drv.ns1.w": "30.0", "drv.ns1.nf": "6",
                      "drv.n2.nf": "1"}, "birta_drv: 65.400 x 72.180 um"),
    # the least caps that the least clamps allow
    "inside_small": ({"drv.cin.w": "2.05", "drv.cin.l": "2.05", "drv.cl.w": "0.49", "drv.rfb.l": "5.0"},
                     "birta_drv: 38.900 x 32.230 um"),
    "inside_reach": ({"drv.rfb.l": "45.54"}, "birta_drv: 45.400 x 50.180 um"),
    "inside_b_rail": ({**B_RAIL, "drv.p2.nf": "6"}, "birta_drv: 45.400 x 60.180 um"),
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_size_drawn(tmp_path, case):
    sizes, line = DRAWN[case]
    status, log, drawn = layouts.build(tmp_path, "birta_drv", sizes)
    assert status == 0, log[-2000:]
    assert line in log, log[-2000:]
    assert drawn
