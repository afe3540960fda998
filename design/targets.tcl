# ---------------------------------------------------------------------------
# targets.tcl : design targets and chosen sizes for birta size
# ---------------------------------------------------------------------------
#
# birta size reads this file and design/figures.csv and writes
# design/sizes.tcl. The chosen sizes pass through unchanged, and the rest is
# computed. Widths and lengths are in um.

# ---------------------------------------------------------------------------
# Band, load and tank
# ---------------------------------------------------------------------------

set target(freq)          2.4425e9
set target(vdd)           1.2
set target(vknee)         0.12
set target(pout_max_dbm)  6.0
set target(rload)         50.0
set target(ltank)         4e-9
set target(units)         8

# The output stage must stay out of voltage limiting at code 111 up to the
# power of the fastest corner (about 5 dBm in the feasibility runs), so Eq. 4
# is taken 1 dB above it.
#
# The tank is 4 nH a side. At 3 nH the drains left 16 mS for the match, and
# Eqs. 6 and 7 then asked for 14.4 pF of C1 a side, which made birta_array
# 50000 um2. At 5 nH the drains and the array's own wiring (about 176 fF a
# side) left under the 6.9 mS that Eq. 6 needs to reach 58 ohm from 50 ohm.

# ---------------------------------------------------------------------------
# Trim and centre tap
# ---------------------------------------------------------------------------

set target(trim.lsb)      0.09
set target(trim.default)  1
set target(cct)           10e-12

# ---------------------------------------------------------------------------
# cap_cmim
# ---------------------------------------------------------------------------

# Area term of cap_typ and the fixed edge term of the kit's model, in fF per
# um2 and fF per um. cap_wcs and cap_bcs scale the area term by 1.1 and 0.9.
set target(mim.area)      1.5
set target(mim.edge)      0.04
set target(mim.side_min)  2.0
set target(mim.side_max)  28.8

# ---------------------------------------------------------------------------
# Chosen sizes
# ---------------------------------------------------------------------------

set chosen(unit.l)        0.13
set chosen(unit.nin.w)    8.0
set chosen(unit.nin.nf)   4
set chosen(unit.nsw.w)    16.0
set chosen(unit.nsw.nf)   4
set chosen(unit.pin.w)    20.0
set chosen(unit.pin.nf)   4
set chosen(unit.psw.w)    40.0
set chosen(unit.psw.nf)   8

set chosen(array.cs.w)    14.6
set chosen(array.rfb.w)   0.5
set chosen(array.rfb.l)   98.2
set chosen(array.tgn.w)   10.0
set chosen(array.tgn.nf)  2
set chosen(array.tgp.w)   10.0
set chosen(array.tgp.nf)  2
set chosen(array.invn.w)  1.0
set chosen(array.invn.nf) 1
set chosen(array.invp.w)  2.0
set chosen(array.invp.nf) 1
