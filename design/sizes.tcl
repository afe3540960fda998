# ---------------------------------------------------------------------------
# sizes.tcl : device sizes of the BIRTA cells
# ---------------------------------------------------------------------------
#
# Written by bin/birta size from design/targets.tcl, design/figures.csv,
# design/arraycap.csv, design/outadm.csv and design/gatecap.csv. Edit the
# targets and run birta size again. Make never reruns BIRTA, so the
# schematic netlists and the layout scripts read these values as they
# stand. Widths and lengths are in um, w is the total width of one device
# and nf its number of fingers.

# ---------------------------------------------------------------------------
# birta_unit
# ---------------------------------------------------------------------------

set size(unit.l)           0.13
set size(unit.nin.w)       8.0
set size(unit.nin.nf)      4
set size(unit.nsw.w)       16.0
set size(unit.nsw.nf)      4
set size(unit.pin.w)       20.0
set size(unit.pin.nf)      4
set size(unit.psw.w)       40.0
set size(unit.psw.nf)      8

set size(unit.cc.w)        2.63
set size(unit.cc.l)        2.63

# ---------------------------------------------------------------------------
# birta_array
# ---------------------------------------------------------------------------

set size(array.cs.w)         17.10
set size(array.cs.l)         17.10
set size(array.rfb.w)        0.5
set size(array.rfb.l)        29.5
set size(array.c1.w)         27.92
set size(array.c1.l)         27.92
set size(array.c1.m)         5
set size(array.c2.w)         14.31
set size(array.c2.l)         14.31
set size(array.c2.m)         1
set size(array.cct.w)        27.16
set size(array.cct.l)        27.16
set size(array.cct.m)        9
set size(array.trim0.w)      2.61
set size(array.trim0.l)      2.61
set size(array.trim1.w)      3.71
set size(array.trim1.l)      3.71
set size(array.trim.default) 1
set size(array.tgn.w)        10.0
set size(array.tgn.nf)       2
set size(array.tgp.w)        10.0
set size(array.tgp.nf)       2
set size(array.invn.w)       1.0
set size(array.invn.nf)      1
set size(array.invp.w)       2.0
set size(array.invp.nf)      1
set size(array.clg.w)        1.0
set size(array.clg.nf)       1
set size(array.clt.w)        1.0
set size(array.clt.nf)       1

# ---------------------------------------------------------------------------
# birta_drv
# ---------------------------------------------------------------------------

set size(drv.cin.l)          20.0
set size(drv.cin.w)          20.0
set size(drv.cl.nf)          1
set size(drv.cl.w)           1.0
set size(drv.l)              0.13
set size(drv.n1.nf)          2
set size(drv.n1.w)           16.0
set size(drv.n2.nf)          4
set size(drv.n2.w)           20.0
set size(drv.ns1.nf)         4
set size(drv.ns1.w)          32.0
set size(drv.ns2.nf)         8
set size(drv.ns2.w)          32.0
set size(drv.p1.nf)          4
set size(drv.p1.w)           40.0
set size(drv.p2.nf)          8
set size(drv.p2.w)           50.0
set size(drv.ps1.nf)         8
set size(drv.ps1.w)          80.0
set size(drv.ps2.nf)         16
set size(drv.ps2.w)          80.0
set size(drv.rfb.l)          38.6
set size(drv.rfb.w)          0.5

# ---------------------------------------------------------------------------
# birta_dec
# ---------------------------------------------------------------------------

set size(dec.en.n.w)         2.0
set size(dec.en.p.w)         4.0
set size(dec.enb.n.w)        4.0
set size(dec.enb.p.w)        8.0
set size(dec.l)              0.13
set size(dec.n.w)            1.0
set size(dec.p.w)            2.0

# ---------------------------------------------------------------------------
# Figures of the sizing
# ---------------------------------------------------------------------------
#
# Rin a side 57.9 ohm (Eq. 4), tank B less the drains 8.15 mS, drains 0.530 pF a side
# of which the array's own wiring 170.8 fF (outadm)
# gate net 573.9 fF a side (gatecap), Cs 441.4 fF for 0.30 V at the gates from 0.69 V
# C1 5.870 pF and C2 0.309 pF a side (Eqs. 6 and 7), trim LSB 10.64 fF, unit wiring 3.40 fF
# array cross coupling beyond the units and the trim -5.83 fF a side (arraycap at tt)
#
# corner     best code   residual   half LSB   default code
# tt                 1       0.2 %      4.5 %         +0.2 %
# ss_hot             0       0.4 %      5.0 %        +10.5 %
# ff_cold            2       2.2 %      4.0 %        -10.1 %
# sf                 1       0.2 %      4.5 %         -0.2 %
# fs                 1       0.4 %      4.5 %         +0.4 %
#
# measured on the extracted array (arraycap), worst of codes 000 and 111
# corner     best code   residual   half step
# tt                 1       0.3 %      3.5 %
# ss_hot             0       1.3 %      3.5 %
# ff_cold            2       2.8 %      3.3 %
# sf                 1       0.3 %      3.4 %
# fs                 1       0.7 %      3.6 %
