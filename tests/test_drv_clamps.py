# ---------------------------------------------------------------------------
# test_drv_clamps.py : clamp sizes that the driver layout refuses
# ---------------------------------------------------------------------------

import pytest

import layouts


def build(tmp_path, width, fingers):
    return layouts.build(tmp_path, "birta_drv", {"drv.cl.w": width, "drv.cl.nf": fingers})

# ---------------------------------------------------------------------------
# Sizes that must be refused
# ---------------------------------------------------------------------------

# A drain of a clamp is a via on the generator's contact column alone, whose
# Metal1 is under the kit's least area below 0.49 um: 0.30 um fingers, once
# taken as the least, drew a layout that failed DRC (M1.d) and LVS.
REFUSED = {
    "width_over":   ("18.45", "1", "drv.cl.w = 18.45 um (drv.cl.nf = 1): its 18.45 um fingers take the clamp ring below the input plates, which allow 18.44 um with drv.cin.w = 20.0 um"),
    "width_under":  ("0.48",  "1", "drv.cl.w = 0.48 um (drv.cl.nf = 1): its 0.48 um fingers are under the 0.49 um whose drain contacts' Metal1 meets the 0.09 um2 least area"),
    "fingers_over": ("4.0",   "4", "drv.cl.nf = 4: the three clamps of a side need 7.82 um, and the A and DO leads leave 7.12 um"),
    "off_grid":     ("1.0",   "3", "drv.cl: finger width 1.0/3 = 0.3333333333333333 um is off the 10 nm grid (nearest 0.33 um)"),
    "fingers_half": ("1.0",   "1.5", "drv.cl.nf = '1.5' is not a whole number"),
    "garbled":      ("1.O",   "1", "drv.cl.w = '1.O' is not a number"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_size_refused(tmp_path, case):
    width, fingers, message = REFUSED[case]
    status, log, drawn = build(tmp_path, width, fingers)
    assert status == 1, log[-2000:]
    assert message in " ".join(log.split()), log[-2000:]
    assert not drawn

# ---------------------------------------------------------------------------
# Sizes just inside the limits
# ---------------------------------------------------------------------------

DRAWN = {
    "width_most":   ("18.44", "1"),
    "width_least":  ("0.49",  "1"),
    "fingers_most": ("3.0",   "3"),
}


@pytest.mark.parametrize("case", sorted(DRAWN))
def test_size_drawn(tmp_path, case):
    width, fingers = DRAWN[case]
    status, log, drawn = build(tmp_path, width, fingers)
    assert status == 0, log[-2000:]
    assert "birta_drv: 45.400 x 50.180 um" in log
    assert drawn
