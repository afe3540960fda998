..
   ---------------------------------------------------------------------------
   birta_array.rst : datasheet of the output stage
   ---------------------------------------------------------------------------

===============================
birta_array: output stage
===============================

1. Design
=========

``birta_array`` is the output stage of ``birta_tx``: eight ``birta_unit`` instances that share their gate nets
(G_P, G_N) and their drain nets (OUT_P, OUT_N), stepped by a thermometer code on EN and ENB. Each gate net is
fed from its RF input through one cap_cmim, Cs, and self-biased at the inverters' trip point by one rppd from
its own side's drain net. The tapped-capacitor match of section 4.2 of "A digitally controlled power amplifier
with neutralization capacitors for Zigbee applications" (C1 in series to RFOUT, C2 from RFOUT to VSS, on each
side) turns the 50 ohm load of each side into the Rin of Eq. 4. A cap_cmim decouples the tank's centre tap,
LCT, to VSS. The tank inductor itself is outside the cell (``models/tank.spice``, 4 nH a side, Q = 10).

The 2-bit trim adds cross coupling to the units' own Cc. Bit b connects a cap_cmim of 2^b LSB from each gate
net's node to the other side's drain net through a transmission gate, so trim code t (TRIM1 TRIM0 = t) adds
t LSB on each side. Two inverters in the cell make TRIMB from TRIM. The gates of the transmission gates sit at
the gate nets, whose DC level is near vdd/2, so neither device alone would stay on across corners.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IN_P, IN_N
     - input
     - RF drive, to Cs
   * - OUT_P, OUT_N
     - inout
     - drain nets, to the tank
   * - RFOUT_P, RFOUT_N
     - inout
     - to the 100 ohm differential load
   * - LCT
     - inout
     - tank centre tap, decoupled to VSS
   * - EN0 to EN7
     - input
     - NMOS switch enable of unit k, active high
   * - ENB0 to ENB7
     - input
     - PMOS switch enable of unit k, active low
   * - TRIM0, TRIM1
     - input
     - trim code, binary, static
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Sizes
========

``bin/birta size`` writes every value below into ``design/sizes.tcl`` from ``design/targets.tcl`` and the
figures of the extracted cells (``design/figures.csv``, ``design/arraycap.csv``, ``design/outadm.csv``, written
by ``bin/birta measure``). The values are those of the committed files.

.. list-table::
   :header-rows: 1

   * - item
     - size
     - value
     - rule
   * - Cs (CSP, CSN)
     - 16.94 x 16.94 um
     - 0.433 pF
     - 0.30 V at the gates from 0.69 V at DO
   * - feedback (RFP, RFN), rppd
     - 0.5 x 29.5 um
     - 14.9 kohm
     - chosen, for the settle time
   * - C1 (C1P, C1N)
     - 5 x 28.33 x 28.33 um
     - 6.04 pF
     - exact Eqs. 6 and 7
   * - C2 (C2P, C2N)
     - 14.70 x 14.70 um
     - 0.33 pF
     - exact Eqs. 6 and 7
   * - centre tap (CCT)
     - 9 x 27.16 x 27.16 um
     - 10 pF
     - target(cct)
   * - trim bit 0 (CT0P, CT0N)
     - 2.61 x 2.61 um
     - 10.6 fF
     - 9 % of a side's Cgd at tt
   * - trim bit 1 (CT1P, CT1N)
     - 3.71 x 3.71 um
     - 21.2 fF
     - two LSB
   * - transmission gates
     - NMOS 10 um, PMOS 10 um, 2 fingers
     -
     - chosen
   * - trim inverters
     - NMOS 1 um, PMOS 2 um
     -
     - chosen

Rin is Eq. 4 on each side with half the supply, a knee of 0.12 V and half of 6 dBm, or 57.9 ohm. The tank's
susceptance at 2.4425 GHz less that of the drains (8 extracted units, the default trim and 168 fF of the array's
own wiring) is what C1 and C2 must present, 8.29 mS a side. Cs is set against the gate net of the extracted array,
563 fF a side at tt, so that the driver's 0.69 V at DO (bench ``drv`` on the schematic at tt) gives 0.30 V at the
gates. The plan's 0.32 pF left 0.23 V there. The plan's first tank of 3 nH a side asked for
14.4 pF of C1 and made the cell 50000 um2. At 5 nH the drains left too little susceptance for the match to reach
58 ohm from 50 ohm, so the tank is 4 nH a side.

The feedback resistor sets the time constant of the gate-net bias loop, about Rfb times the gate-net capacitance
over the loop gain under drive. At 50 kohm (the plan's value) the gate DC took 42 cycles at ACW 111 to fall by
1/e, and every code step of the transient benches must wait five of these. At 14.9 kohm it takes 12 to 14 cycles
(section 5 of ``doc/birta_tx.rst``). Its RF current stays under 1 % of that of the gate net and of the drain, and
ACW 111 lost 0.02 dB in schematic runs at ss_hot and ff_cold. It is a real path from drain to gate that Cc does
not cancel, of about 67 uS against the 1.8 mS of the eight units' Cgd. Scaled from the -18 dB of the stage with
no Cc (section 4 of the plan), it alone would leave about -46 dB.

3. Layout
=========

The cell measures 220.46 um by 164.60 um (36288 um2) and is drawn by ``layout/birta_array.tcl`` from Magic's
SG13G2 generators. The eight units abut in one row across the middle, so their rails join, and the trim bank
abuts unit 7 as a ninth cell with its own rings. The gate tree of each side is a three-level binary tree on
Metal4 from its Cs at the centre of the row, dropping onto the gate rail at the centre of each unit, below the
row for G_P and above it for G_N. The feedback resistors run straight beside the row. The drain rails of each
unit rise to TopMetal2 buses that lead to the C1 plates. The capacitors fill a grid above and below the row,
with Cs and the input lead in a channel at the centre. ``layout/gds_fix.py`` adds the EXTBlock layer over each
rppd, which Magic does not write and rule Rppd.d needs.

EN and ENB of every unit reach the bottom edge at the decoder's pitch. ENB leaves the unit at its top edge, so
it crosses the row on Metal4 in the free column between the unit's D_P tower and the next unit's D_N tower and
returns to its own x below the row. A Metal4 tab at the right end of the row, under the side strips, lets the
top feed the unit row's VDD from both ends. Each C2 top plate joins the C1 bottom plate beside it through a row
of TopVia1 cuts 10.6 um long, because the whole load current of a side passes there (section 7).

The ``signoff run`` of commit 55b31cf on a clean clone (2026-12-23) passed drc, lvs, pex and lef for this cell.

4. Neutralization and trim
==========================

The bench ``benches/arraycap.sp`` drives one drain net of the extracted array at a time and compares the gate
nets' response, which gives the cross over same-side coupling of the whole array, wiring included. The table
gives ``design/arraycap.csv`` (``bin/birta measure``, 2026-12-23) at code 000; code 111 differs by less than
0.01.

.. list-table::
   :header-rows: 1

   * - corner
     - trim 0
     - trim 1
     - trim 2
     - trim 3
   * - tt
     - 0.928
     - 0.981
     - 1.037
     - 1.089
   * - ss_hot
     - 1.006
     - 1.061
     - 1.114
     - 1.168
   * - ff_cold
     - 0.851
     - 0.899
     - 0.952
     - 0.999
   * - sf
     - 0.926
     - 0.977
     - 1.032
     - 1.082
   * - fs
     - 0.931
     - 0.984
     - 1.043
     - 1.095

The default code, 1, lies 1.6 to 2.3 % below the null at tt, sf and fs, as ``birta size`` intends. Each trim step
moves the ratio by about 5.3 % on the extracted array, against 10.4 % on the schematic. The output buses and
gate trees of the array add coupling of about the same size to both sides, which dilutes the trim. The range
still reaches every corner within half a step (ff_cold lands at 0.999 on code 3), and ``birta size`` checks
that on these figures too. A trim sized on the array's own coupling is not done yet.

5. Reverse isolation
====================

The bench ``spstage`` (``xschem/tb_spstage.sch`` and ``benches/spstage.py``) runs the extracted array with the
tank, four 50 ohm ports and every code and trim, and converts to mixed mode. The worst code is ACW 000 at every
corner. ``bin/birta trim`` picks the trim of the lowest worst-code S12 over the band at each corner and writes
``cal/trim.csv``. The table gives the ``signoff run`` of commit 55b31cf on a clean clone (CI form, 2026-12-23),
worst over the three band points, in dB.

.. list-table::
   :header-rows: 1

   * - corner
     - trim of cal/trim.csv
     - S12, that trim (row s12_stage)
     - S12, default trim 1 (row s12_stage_default)
   * - tt
     - 3
     - -49.9
     - -41.4
   * - ss_hot
     - 1
     - -62.8
     - -62.8
   * - ff_cold
     - 3
     - -43.3
     - -35.8
   * - sf
     - 3
     - -49.4
     - -41.0
   * - fs
     - 2
     - -53.0
     - -41.8

Both rows hold -30 dB at every corner and band point. Over 40 mismatch samples at tt the stretch row s12_mc
gives -49.9 dB at 3 sigma. The S12 null lies near code 3 at tt, although the gate nets balance near code 1
(section 4), so part of the reverse path bypasses the gate nets. The likely path is the coupling between the
input lead in the centre channel and the C1 plates and output buses beside it, which has not been extracted
apart.

The fault no_cc_side takes CCP out of every unit, in schematic and layout. Row s12_stage then reads -28.6 dB
at ss_hot, 2.485 GHz, and fails at 8 of its 15 points, but only by up to 1.4 dB, because the trim and the
array's wiring still neutralize part of Cgd. The mixed-mode conversion of ``benches/spstage.py`` agrees with an
ideal-balun deck (``xschem/tb_spstage_balun.sch``) to 1e-8, a comparison that ``tests/test_spstage.py`` runs.

6. Drain admittance
===================

The bench ``benches/outadm.sp`` holds the drains at vdd/2 with 0.5 V of AC in opposite phase, at code 111, the
default trim and the 50 ohm loads. It gives the admittance of one side that the tank sees: 18.91 mS and
1061.6 fF at tt (``design/outadm.csv``). Less the eight units (342.5 fF), the default trim (10.6 fF) and the
susceptance of the match by Eq. 6, 168 fF remain, the array's own wiring on the drain nets, which ``birta size``
counts when it sizes C1 and C2. After the feedback resistor was shortened, the loop of ``birta measure``, ``birta size`` and
``make`` settled in three passes, with Cs, C1 and C2 within 10 nm of their sides between the last two.

7. Output lead loss
===================

The bench ``benches/leadloss.sp`` holds the drains at vdd/2 with 0.5 V of AC in opposite phase, with every unit
off, the default trim and the 50 ohm loads, and prints the loss from the OUT pins, where the tank attaches, to
RFOUT. The cell is extracted with wire resistance for this row, so the loss holds the output leads, the match
plates and their vias, with a small share of the gate feedback resistors and the off units. Project row
lead_loss asks at most 0.3 dB at every corner and band point.

The first layout joined each C2 to its C1 through one TopVia1 cut. The bench gave 0.305 dB at tt, 2.4425 GHz
(4121.6 uW into the drains, 3842.4 uW in the load), and 0.313 dB at worst (ss_hot, 2.485 GHz). The same bench on
the cell extracted with capacitance alone gave 0.022 dB. A second reading of the tt run summed the power of
every extracted wire resistor from the node voltages of the AC solution: 258 uW, of which 203 uW lay in one
2.48 ohm resistor a side, the single TopVia1. That is 6.3 % of the input, or 0.28 dB, which with the 0.022 dB
left without wire resistance accounts for the 0.305 dB within 0.01 dB. With the row of cuts the bench gives
0.098 to 0.106 dB over the five corners and three band points (``signoff sim signoff/birta_tx.toml leadloss``,
2026-12-23), with the worst at ss_hot, 2.485 GHz.
