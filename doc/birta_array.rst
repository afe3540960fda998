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

In power-down (PD high) every unit's switches are open. Two NMOS clamps driven by PD then hold G_P and G_N at
VSS, the feedback resistors hold the drains there and the tank holds LCT. The plate of each trim bit whose
switch is open is held at VSS by its own NMOS clamp, driven by TRIMB, in power-down and in operation alike, so
no net of the cell is left to leakage (section 9).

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
   * - PD
     - input
     - power-down clamps of the gate nets, active high (DENB of ``birta_dec`` in the top)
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
     - 17.10 x 17.10 um
     - 0.441 pF
     - 0.30 V at the gates from 0.69 V at DO
   * - feedback (RFP, RFN), rppd
     - 0.5 x 29.5 um
     - 14.9 kohm
     - chosen, for the settle time
   * - C1 (C1P, C1N)
     - 5 x 27.92 x 27.92 um
     - 5.87 pF
     - exact Eqs. 6 and 7
   * - C2 (C2P, C2N)
     - 14.31 x 14.31 um
     - 0.31 pF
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
   * - gate-net clamps (MCGP, MCGN)
     - NMOS 1 um, 1 finger
     -
     - chosen
   * - trim plate clamps (MCT0P, MCT1P, MCT0N, MCT1N)
     - NMOS 1 um, 1 finger
     -
     - chosen, under 1 kohm against the 6 kohm of bit 0's plate

Rin is Eq. 4 on each side with half the supply, a knee of 0.12 V and half of 6 dBm, or 57.9 ohm. The tank's
susceptance at 2.4425 GHz less that of the drains (8 extracted units, the default trim and 171 fF of the array's
own wiring) is what C1 and C2 must present, 8.15 mS a side. Cs is set against the gate net of the extracted array,
574 fF a side at tt, so that the driver's 0.69 V at DO (bench ``drv`` on the schematic at tt) gives 0.30 V at the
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

The cell measures 219.31 um by 162.96 um (35739 um2) and is drawn by ``layout/birta_array.tcl`` from Magic's
SG13G2 generators. The eight units abut in one row across the middle, so their rails join, and the trim bank
abuts unit 7 as a ninth cell with its own rings. The gate tree of each side is a three-level binary tree on
Metal4 from its Cs at the centre of the row, dropping onto the gate rail at the centre of each unit, below the
row for G_P and above it for G_N. The feedback resistors run straight beside the row. The drain rails of each
unit rise to TopMetal2 buses that lead to the C1 plates. The capacitors fill a grid above and below the row,
with Cs and the input lead in a channel at the centre. ``layout/gds_fix.py`` adds the EXTBlock layer over each
rppd, which Magic does not write and rule Rppd.d needs.

EN and ENB of every unit reach the bottom edge at the decoder's pitch. ENB leaves the unit at its top edge, so
it crosses the row on Metal4 in the free column between the unit's D_P tower and the next unit's D_N tower and
returns to its own x below the row. The unit row's supplies enter at both ends through via fields. VSS climbs
from the row's Metal1 to the side strips' Metal5 over the lower 6 um of the row, and below the row each strip
also carries Metal4 tied to its Metal5. VDD climbs to Metal4 over the pin at the left end and over a tab at the
right end that reaches under the right strip, so that the top feeds the row from both ends. Each C2 top plate joins the C1 bottom plate beside it through a row
of TopVia1 cuts 10.6 um long, because the whole load current of a side passes there (section 7).

The six clamps sit in the NMOS row of the trim bank, inside its p+ ring, each beside the transmission gate under
the same trim plate, so the bank keeps its width. A plate clamp's drain joins the switch node on Metal3 and its
gate climbs on Metal2 to its TRIMB line. The gate-net clamps share the slots of bit 0, with their drains on the
gate rails and their gates on a PD line of Metal3 below the row, which leaves the cell at its right edge beside
TRIM0 and TRIM1. The script refuses clamp fingers longer than the switches' and clamps that do not fit
under their plate, naming the size.

The script checks every size it reads, the unit's length and the limits that the array sets on the unit included,
before it draws, but for the feedback resistors' length, which it checks as each resistor is drawn. Its error
names the size and its value. Besides values that are no number, counts that are no whole number, lengths under
0.13 um and values off the 10 nm grid, it refuses:

- a cap_cmim that is not square, as in the review's draw of a C1 of 17.00 by 28.33 um, which shorted RFOUT_N to
  OUT_N and LCT, or whose side lies outside the 2.0 to 28.8 um of ``mim.side_min`` and ``mim.side_max``;
- counts and sides whose capacitor grid leaves a plate joined to no pin of its net (for example a C1 under
  14.32 um or a Cs over 24.28 um at the committed sizes, where the bridge beside Cs is left out), puts no C2 at
  the left edge or no CCT at the right edge, finds no slot below a C1 for every C2, needs a TopMetal1 bridge
  under 1.64 um (neighbouring CCT or C2 under 4.04 um), C1 leads under 2.0 um, slots too narrow for the C2
  joint, or puts a C1 lead within 2.0 um of a resistor's riser on TopMetal2 (unit.l 0.19 um);
- a larger trim plate outside 2.62 to 11.96 um, whose switch-node island would then meet the G_P rail or the PD
  line;
- an rppd width or length under the generator's 0.5 um, a width from 2.40 um, whose pSD Magic would merge with
  the unit row's tap ring (and ``layout/gds_fix.py`` would spread EXTBlock over the row), and a length whose gate
  end would reach the TRIM lines of the trim bank (over 171.30 um at the committed sizes);
- switch and inverter NMOS fingers under 0.67 um, inverter PMOS and clamp fingers under 0.49 um, NMOS fingers
  longer than the switches', PMOS fingers that bring the row within 0.78 um of the PMOS ring (pSD.d1), and
  an inverter PMOS with more drains than its NMOS;
- units whose width leaves neighbouring drain towers under 1.64 um apart on TopMetal1, whose gate rails bring the
  P side's tree within 0.21 um of the ENB columns, or whose EN does not lie left of ENB (unit.nsw.nf must be
  under unit.psw.nf);
- devices whose generated cells Magic would give one name, for its names are a hash of the parameters' text
  (unit.l written 0.2 gives the switch and a clamp of the trim bank one name).

``tests/test_layout_array.py`` runs each refusal, the review's case among them, and the cases just inside the
limits. The limits were found on layouts that sign-off's drc and lvs passed just inside them and failed just
outside.

The ``signoff run`` of commit 55b31cf on a clean clone (2026-12-23) passed drc, lvs, pex and lef for this cell.

4. Neutralization and trim
==========================

The bench ``benches/arraycap.sp`` drives one drain net of the extracted array at a time and compares the gate
nets' response, which gives the cross over same-side coupling of the whole array, wiring included. The table
gives ``design/arraycap.csv`` (``bin/birta measure`` on the sizes of commit d0b593c, 2026-12-23) at code 000; code 111
differs by less than 0.005.

.. list-table::
   :header-rows: 1

   * - corner
     - trim 0
     - trim 1
     - trim 2
     - trim 3
   * - tt
     - 0.925
     - 1.000
     - 1.062
     - 1.135
   * - ss_hot
     - 1.009
     - 1.087
     - 1.143
     - 1.220
   * - ff_cold
     - 0.844
     - 0.912
     - 0.972
     - 1.039
   * - sf
     - 0.923
     - 0.997
     - 1.056
     - 1.129
   * - fs
     - 0.927
     - 1.003
     - 1.067
     - 1.142

The default code, 1, lies within 0.3 % of the null at tt, sf and fs, as ``birta size`` intends. Each trim step
moves the ratio by about 7.5 % on the extracted array, against 9 % on the model of ``birta size``. Before the
off trim plates were clamped the step was 5.3 %: a plate left to leakage still passed about 4.5 % of a side's
coupling at code 0 (design review, finding 30). The array couples 5.8 fF a side less across than its units
and trim, and ``birta size`` counts that when it sizes the unit Cc (2.63 um). The range reaches every corner
within half a step (ff_cold lands 2.8 % from the null on code 2), and ``birta size`` checks that on these
figures too.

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
default trim and the 50 ohm loads. It gives the admittance of one side that the tank sees: 18.59 mS and
1061.6 fF at tt (``design/outadm.csv``). Less the eight units (348.7 fF), the default trim (10.6 fF) and the
susceptance of the match by Eq. 6, 171 fF remain, the array's own wiring on the drain nets, which ``birta size``
counts when it sizes C1 and C2. After the feedback resistor was shortened, the loop of ``birta measure``, ``birta size`` and
``make`` settled in three passes, with Cs, C1 and C2 within 10 nm of their sides between the last two. After the
clamps went in it settled in four, the last pass changing no size.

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

8. RF arrival
=============

The bench ``benches/arrival.sp`` (post script ``benches/arrival.py``) drives IN_P and IN_N of the array extracted
with wire resistance in opposite phase from 50 ohm a side, with the tank and the 50 ohm loads, and solves one AC
point at each of the four trim codes. Every unit is on (ACW 111), because all eight units then add into the output,
so the arrival at every unit counts. The trim codes are all solved because the trim bank abuts unit 7 and loads
the far end of the gate rails, and the code in use comes from ``cal/trim.csv``.

In the extraction each gate net is split into many nodes, and every gate finger has its own. The post script
takes the gate net of a side as the net on the far plate of the cap_cmim that IN_P or IN_N feeds (Cs). Unit k is
formed by the input devices whose gate is on that net and whose channel reaches VSS through a switch driven by
EN<k> (NMOS) or VDD through a switch driven by ENB<k> (PMOS). The trim switches, whose channel touches the gate
net, are not inputs. A run fails unless exactly units 0 to 7 are found, each with NMOS and PMOS inputs on both
sides.

The arrival phase of a unit on one side is the phase, against that side's source voltage, of the mean of the
voltages at the unit's gate fingers, each weighted by its width. The spread of a side is the width of the
shortest arc that holds the eight arrivals, so a set that straddles 180 degrees is read correctly. The figure
``spread_deg`` is the largest spread over both sides and the four trim codes, and project row arrival holds it to
at most 1 degree at every corner and band point.

The table gives ``spread_deg`` in degrees from ``signoff sim signoff/birta_tx.toml arrival`` on commit 9d83261
(2026-12-23). Side P and trim code 3 give the largest spread at every point.

.. list-table::
   :header-rows: 1

   * - corner
     - 2.4 GHz
     - 2.4425 GHz
     - 2.485 GHz
   * - tt
     - 0.378
     - 0.386
     - 0.394
   * - ss_hot
     - 0.389
     - 0.397
     - 0.404
   * - ff_cold
     - 0.360
     - 0.368
     - 0.376
   * - sf
     - 0.368
     - 0.376
     - 0.384
   * - fs
     - 0.392
     - 0.400
     - 0.408

The worst point is fs, 2.485 GHz, at 0.408 degree. Side N stays between 0.222 and 0.284 degree. At the trim code
that ``cal/trim.csv`` gives each corner the spread is at most 0.394 degree (tt, 2.485 GHz).

The arrival phases of the same run at tt, 2.4425 GHz and trim code 3 are listed below, in degrees against the
source. The phase includes the common lag of the 50 ohm source and Cs.

.. list-table::
   :header-rows: 1

   * - unit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - side P
     - -12.660
     - -12.661
     - -12.688
     - -12.746
     - -12.840
     - -12.883
     - -12.945
     - -13.046
   * - side N
     - -12.901
     - -12.904
     - -12.938
     - -12.958
     - -12.967
     - -12.998
     - -13.057
     - -13.158

The arrival grows later from unit 0 to unit 7 on both sides, toward the trim bank, and the spread rises with each
trim switch that conducts (0.280 degree at code 0 and 0.386 degree at code 3, tt, 2.4425 GHz). The tree is drawn
with equal branches, so the rise toward unit 7 points to the load at the end of the row.

Runs at tt, 2.4425 GHz with ``--at`` varied the source and the code. With a source of 1 ohm and of 500 ohm in
place of 50 ohm the spread was 0.3858 and 0.3862 degree. The source lies ahead of Cs and the root of the tree,
so the figure does not depend on its impedance over that range. At ACW 000, 011 and 110 only units 0 to ACW
drive, and the spread over those units was 0, 0.077 and 0.280 degree (side P, trim code 3).

The script ``benches/review/arrival_elmore.py`` recomputes the spread of one run as Elmore delays, the first
moments of the RC network of each gate net driven at Cs. It takes every extracted resistor between pieces of the
net, every capacitance to another net weighted by its Miller share 1 - V(other)/V(node) from the bench's AC
solution, and the load of each MOS finger on the net, solved for that finger alone at the bench's DC levels and
AC terminal voltages. It fails when the two spreads differ by more than a factor of 1.4 either way, so a factor of
2 is caught, and ``tests/test_arrival.py`` checks that on a small test cell. The comparison at tt, 2.4425 GHz,
trim code 3, of the run above is given below.

.. list-table::
   :header-rows: 1

   * - side
     - gate-net load, Elmore (fF)
     - spread, Elmore (deg)
     - spread, bench (deg)
   * - P
     - 526.3
     - 0.390
     - 0.386
   * - N
     - 525.5
     - 0.261
     - 0.257

The ratio of the two figures is 1.010, and the phase of each unit from Cs agrees within 0.035 degree.

One run of the bench (four AC points) takes 3.8 s of ngspice and 0.2 s for the post script on one core. All 15 points with ``-j 2`` took 38.6 s, extraction included.

9. Power-down
=============

With PD high the decoder opens every unit's switches, and the clamps of section 1 hold the gate nets at VSS.
The feedback resistors then hold OUT_P and OUT_N at VSS and the tank holds LCT, because nothing else drives
those nets. Each clamp is off in operation (gate at VSS), where it adds its drain to the net it holds. The bench
``gatecap`` gives the gate net and ``birta size`` the Cs for 0.30 V at the gates, before and after the clamps,
as listed below (tt, ``design/gatecap.csv``).

.. list-table::
   :header-rows: 1

   * - array
     - gate net (fF a side)
     - Cs (fF)
     - Cs side (um)
   * - fd93332, no clamps, unit Cc 2.54 um
     - 563.3
     - 433.3
     - 16.94
   * - clamps, unit Cc 2.54 um (first pass)
     - 568.7
     - 437.5
     - 17.02
   * - clamps, unit Cc 2.63 um (as committed)
     - 573.9
     - 441.4
     - 17.10

The clamps add 5.4 fF to each gate net (the gate clamp's drain and the drain and gate-column wiring of the
plate clamp of the bit that is on), and the larger unit Cc another 5.2 fF. The power-down current, the levels
of the held nets and the wake-up time of the whole block are given in ``doc/birta_tx.rst``, sections 4.2 and 4.3.

