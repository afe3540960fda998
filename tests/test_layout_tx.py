# ---------------------------------------------------------------------------
# test_layout_tx.py : drivers that the top layout refuses, and those just inside
# ---------------------------------------------------------------------------
#
# The top draws no device of its own and reads no size but to name it: what
# it must refuse is a leaf that its floor plan cannot hold. Each case draws
# birta_drv from a copy of design/sizes.tcl with some sizes changed, which the
# driver's own script accepts, and then runs layout/birta_tx.tcl on it and on
# the array and decoder that make built. A driver just past a limit must stop
# the top with a message that names the sizes; one just inside is drawn.

import pytest

import layouts

# The array places make's unit.
LEAVES = ("mag/birta_unit*.mag", "mag/birta_array*.mag", "mag/birta_dec*.mag")


def build(tmp_path, sizes):
    return layouts.build(tmp_path, "birta_tx", sizes, built=LEAVES, before=["birta_drv.tcl"], timeout=300)

# ---------------------------------------------------------------------------
# Drivers that must be refused
# ---------------------------------------------------------------------------

# Switches of a side at 2 and 2 fingers: the DO leads lie 1.95 um and eight
# finger pitches off the driver's axis, 6.03 um at drv.l = 0.13 um, where
# the middle VDD feed comes 5 um off it.
NEAR = {"drv.ns1.nf": "4", "drv.ps1.nf": "4", "drv.ps1.w": "40.0", "drv.ns2.nf": "4", "drv.ns2.w": "16.0",
        "drv.ps2.nf": "4", "drv.ps2.w": "40.0"}

REFUSED = {
    # 50 um wider for each um of length
    "drv_too_wide": ({"drv.l": "2.66"},
                     "birta_drv is 165.00 um wide, over the 164.54 um that the top allows it: centred on the array's"
                     " axis, it must clear the VSS straps below the decoder and above the array by a Metal5 space."
                     " Its width is set by drv.l = 2.66, drv.cin.w = 20.0, drv.n1.nf = 2, drv.p1.nf = 4,"
                     " drv.n2.nf = 4, drv.p2.nf = 8, drv.ns1.nf = 4, drv.ps1.nf = 8, drv.ns2.nf = 8, drv.ps2.nf = 16"),
    "feed_on_do":   ({**NEAR, "drv.l": "0.15"},
                     "the top's VDD feed at y = 86.480 um comes within 1.190 um of the lead of DO_N at y = 87.670 um,"
                     " under the 1.21 um it needs: birta_drv's DO leads lie 6.190 um off its axis, set by drv.l = 0.15,"
                     " drv.n2.nf = 4, drv.p2.nf = 8, drv.ns1.nf = 4, drv.ps1.nf = 4, drv.ns2.nf = 4, drv.ps2.nf = 4"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_driver_refused(tmp_path, case):
    sizes, message = REFUSED[case]
    status, log, drawn = build(tmp_path, sizes)
    assert status == 1, log[-2000:]
    assert f"birta_tx: {message}" in " ".join(log.split()), log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Drivers just inside the limits
# ---------------------------------------------------------------------------

DRAWN = {
    "committed":     {},
    "inside_wide":   {"drv.l": "2.65"},
    "inside_feed":   {**NEAR, "drv.l": "0.16"},
    # resistors that set the driver's width, so that its extent does not
    # start at its origin
    "inside_narrow": {"drv.cin.w": "5.0", "drv.cin.l": "5.0", "drv.rfb.l": "5.0", "drv.rfb.w": "1.43"},
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_driver_drawn(tmp_path, case):
    status, log, drawn = build(tmp_path, DRAWN[case])
    assert status == 0, log[-2000:]
    assert "birta_tx: " in log and " x 194.780 um" in log, log[-2000:]
    assert drawn
