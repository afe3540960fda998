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

# Cs sets the gate swing from the driver's output, both fundamentals in V.
# The driver's output is that of the bench drv on the schematic at tt.
set target(gate_swing)    0.30
set target(drv_out)       0.69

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

# The gate-net bias loop has a time constant of about Rfb times the gate-net
# capacitance over its loop gain under drive: 42 cycles at 50 kohm, 12 cycles
# at 15 kohm (schematic runs at ss_hot and ff_cold). Every code step of the
# transient benches waits five of them, so the resistor is 15 kohm. Its RF
# current is under 1 % of that of the gate net and the drain, and the power
# moved by 0.02 dB.
set chosen(array.rfb.w)   0.5
set chosen(array.rfb.l)   29.5
set chosen(array.tgn.w)   10.0
set chosen(array.tgn.nf)  2
set chosen(array.tgp.w)   10.0
set chosen(array.tgp.nf)  2
set chosen(array.invn.w)  1.0
set chosen(array.invn.nf) 1
set chosen(array.invp.w)  2.0
set chosen(array.invp.nf) 1

# Power-down clamps: PD holds each gate net at VSS, and TRIMB holds the
# plate of an off trim bit there. A plate clamp has under 1 kohm against the
# 6 kohm of the smaller trim plate at 2.44 GHz, so the plate stays at VSS
# under the drain swing and the off switch stays off.
set chosen(array.clg.w)   1.0
set chosen(array.clg.nf)  1
set chosen(array.clt.w)   1.0
set chosen(array.clt.nf)  1

# The driver of the plan (6 / 15 and 8 / 20 um) gave 0.47 V at DO at ss_hot
# into the extracted array, and 0.43 V with the drive 3 dB low, against the
# 0.6 V of rows drv_out and drv_out_lo. Both stages are now 16 / 40 um, with
# switches of twice their width. With a first stage of 12 / 30 and 14 / 35 um
# the extracted driver left 0.599 and 0.608 V at ss_hot, 2.485 GHz, with the
# drive 3 dB low. The power-down clamps and the larger Cs and unit Cc that
# came with them left 0.600 V there, so the second stage is 20 / 50 um, which
# gave 0.620 V (a first stage of 18 / 45 um gave 0.603 V).
set chosen(drv.l)         0.13
set chosen(drv.n1.w)      16.0
set chosen(drv.n1.nf)     2
set chosen(drv.p1.w)      40.0
set chosen(drv.p1.nf)     4
set chosen(drv.ns1.w)     32.0
set chosen(drv.ns1.nf)    4
set chosen(drv.ps1.w)     80.0
set chosen(drv.ps1.nf)    8
set chosen(drv.n2.w)      20.0
set chosen(drv.n2.nf)     4
set chosen(drv.p2.w)      50.0
set chosen(drv.p2.nf)     8
set chosen(drv.ns2.w)     32.0
set chosen(drv.ns2.nf)    8
set chosen(drv.ps2.w)     80.0
set chosen(drv.ps2.nf)    16
set chosen(drv.cin.w)     20.0
set chosen(drv.rfb.w)     0.5
set chosen(drv.rfb.l)     38.6

# The power-down clamps hold A, B and DO at VSS while the switches are open.
# They are kept small, because each adds its drain capacitance to a net that
# swings in operation.
set chosen(drv.cl.w)      1.0
set chosen(drv.cl.nf)     1

set chosen(dec.l)         0.13
set chosen(dec.n.w)       1.0
set chosen(dec.p.w)       2.0
set chosen(dec.en.n.w)    2.0
set chosen(dec.en.p.w)    4.0
set chosen(dec.enb.n.w)   4.0
set chosen(dec.enb.p.w)   8.0
