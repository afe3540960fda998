# ---------------------------------------------------------------------------
# sizes.tcl : device sizes of the BIRTA cells
# ---------------------------------------------------------------------------
#
# First values from section 5 of the architecture, set by hand. They stand
# until `birta size` rewrites this file. Make never reruns BIRTA, so the
# schematic netlists and the layout scripts read these values as they stand.
# Widths and lengths are in um, w is the total width of one device and nf
# its number of fingers.

# ---------------------------------------------------------------------------
# birta_unit
# ---------------------------------------------------------------------------

set size(unit.l)          0.13

set size(unit.nin.w)      8.0
set size(unit.nin.nf)     4
set size(unit.nsw.w)      16.0
set size(unit.nsw.nf)     4

set size(unit.pin.w)      20.0
set size(unit.pin.nf)     4
set size(unit.psw.w)      40.0
set size(unit.psw.nf)     8

set size(unit.cc.w)       2.66
set size(unit.cc.l)       2.66
