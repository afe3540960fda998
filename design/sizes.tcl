# ---------------------------------------------------------------------------
# sizes.tcl : device sizes of the BIRTA cells
# ---------------------------------------------------------------------------
#
# Written by bin/birta size from design/targets.tcl, design/figures.csv,
# design/arraycap.csv and design/outadm.csv. Edit the targets and run birta
# size again. Make never reruns BIRTA, so the schematic netlists and the
# layout scripts read these values as they stand. Widths and lengths are
# in um, w is the total width of one device and nf its number of fingers.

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

set size(unit.cc.w)        2.54
set size(unit.cc.l)        2.54

# ---------------------------------------------------------------------------
# birta_array
# ---------------------------------------------------------------------------

set size(array.cs.w)         14.6
set size(array.cs.l)         14.6
set size(array.rfb.w)        0.5
set size(array.rfb.l)        98.2
set size(array.c1.w)         27.98
set size(array.c1.l)         27.98
set size(array.c1.m)         5
set size(array.c2.w)         14.36
set size(array.c2.l)         14.36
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

# ---------------------------------------------------------------------------
# Figures of the sizing
# ---------------------------------------------------------------------------
#
# Rin a side 57.9 ohm (Eq. 4), tank B less the drains 8.17 mS, drains 0.529 pF a side
# of which the array's own wiring 175.9 fF (outadm)
# C1 5.893 pF and C2 0.312 pF a side (Eqs. 6 and 7), trim LSB 10.63 fF, unit wiring 3.39 fF
#
# corner     best code   residual   half LSB   default code
# tt                 1       0.2 %      4.5 %         +0.2 %
# ss_hot             0       0.0 %      5.0 %        +10.1 %
# ff_cold            2       1.7 %      4.0 %         -9.6 %
# sf                 1       0.1 %      4.5 %         -0.1 %
# fs                 1       0.5 %      4.5 %         +0.5 %
#
# measured on the extracted array (arraycap), worst of codes 000 and 111
# corner     best code   residual   half step
# tt                 1       1.6 %      2.6 %
# ss_hot             0       1.2 %      2.7 %
# ff_cold            3       0.3 %      2.5 %
# sf                 1       2.0 %      2.6 %
# fs                 1       1.3 %      2.7 %
