..
   ---------------------------------------------------------------------------
   birta_tx.rst : datasheet of the transmit driver
   ---------------------------------------------------------------------------

=======================================================
birta_tx: digitally stepped 2.4 GHz transmit driver
=======================================================

1. Design
=========

``birta_tx`` drives the 100 ohm differential load of an IEEE 802.15.4 transmitter tile at 2.4 GHz, with an
output power set in eight steps by the 3-bit amplitude control word ACW. The limiting driver ``birta_drv`` takes
the RF drive at RFIN and drives both gate nets of the output stage ``birta_array`` through its Cs. The output
stage holds eight push-pull units with cross-coupled neutralization capacitors, and ``birta_dec`` enables unit k
when k <= ACW, so ACW 000 enables one unit and ACW 111 all eight. The tapped-capacitor match turns the load into
the stage's optimum load. The tank inductor is placed outside the cell between OUT_P, OUT_N and the centre tap
LCT, which is decoupled to VSS inside. PD high turns the driver and every unit off.

The top is drawn as a schematic (``xschem/birta_tx.sch``) and laid out by ``layout/birta_tx.tcl``, which places
the three cells as built in ``build/mag``. Its rows are simulated on the extracted top (section 7 gives the
extraction and its reason).

1.1 Layout
----------

The layout is 294.04 by 196.42 um (57755 um2). The output stage lies at the centre, with its P half below the
unit row and its N half above, so that the block is mirror-symmetric about the row's axis from Cs to RFOUT. The
cells and the wiring between them are placed as follows.

- ``birta_dec`` lies 6 um below the array, at the unit pitch. Each EN and ENB wire runs straight up on Metal3
  from the decoder's Metal4 pin to its unit. In the array, ENB crosses the unit row on Metal4 in the free column
  beside the unit's D_P tower, so both enables of a unit reach the array's bottom edge.
- ``birta_drv`` lies beside the array's right edge, turned by 270 degrees so that DO_P and DO_N face the array and
  its own axis lies on the array's. DO_P climbs to TopMetal2 and runs below the array to IN_P, DO_N above the
  array to IN_N, as mirror images of equal length (3 um wide, 2.5 um clear of the array's edge).
- DEN and DENB leave the decoder's left edge, run under the decoder and climb beside the array to the driver's
  enable pins. TRIM0 and TRIM1 run from the array's right edge down to the block's bottom edge on Metal2.
- VDD runs on Metal4 straps on both sides of the array, joined above it. They feed the unit row's supply at its
  left pin and at a Metal4 tab at its right end, the decoder's rail at both ends and the driver at three points
  of its near edge. VSS runs on Metal5 straps below the decoder, above the array and beyond the driver, joined by
  the array's own side strips.
- One p+ ring tied to VSS surrounds the block. The leaf cells keep their own rings.

Every pin is labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
   * - RFIN_P, RFIN_N
     - TopMetal1
     - right
   * - RFOUT_P, RFOUT_N
     - TopMetal1
     - left
   * - OUT_P, OUT_N
     - TopMetal2
     - left
   * - LCT
     - TopMetal2
     - on the array's right strip
   * - ACW0, ACW1, ACW2, PD
     - Metal3
     - left
   * - TRIM0, TRIM1
     - Metal2
     - bottom
   * - VDD
     - Metal4
     - strap above the array
   * - VSS
     - Metal5
     - strap below the decoder

2. Pins
=======

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - RFIN_P, RFIN_N
     - input
     - RF drive, AC-coupled inside
   * - RFOUT_P, RFOUT_N
     - output
     - to the 100 ohm differential load
   * - OUT_P, OUT_N
     - inout
     - output-stage drains, to the tank inductor
   * - LCT
     - inout
     - tank centre tap, decoupled to VSS inside
   * - ACW0, ACW1, ACW2
     - input
     - amplitude control word, binary, 1.2 V CMOS
   * - TRIM0, TRIM1
     - input
     - neutralization trim, binary, static
   * - PD
     - input
     - power-down, active high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

3. Conditions
=============

Every row is held under the conditions below, at the five sign-off corners (tt, ss_hot, ff_cold, sf and fs of
the locked limits) and, where the row says so, at the three band points.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.2 V
   * - band points
     - 2.400, 2.4425 and 2.485 GHz
   * - drive
     - sine, 0 dBm available from 100 ohm differential; rows step_lo, span_lo and pout_lo a rail-to-rail square
       at RFIN with 5 % edges
   * - load
     - 100 ohm differential at RFOUT
   * - tank
     - ``models/tank.spice``, 4 nH a side, Q = 10 at 2.4425 GHz
   * - trim
     - default code 1 in the power rows and in s12_default; the code of ``cal/trim.csv`` in s12
   * - S-parameter ports
     - 50 ohm single-ended, 100 ohm differential, at RFIN and RFOUT

4. Transient benches
====================

The bench ``tran`` (``xschem/tb_tran.sch``) steps ACW from 000 to 111 inside one transient at 32 points a cycle.
Code 000 settles from the ``.op`` point and each later code from the settled state of the code before. Each code
then runs three windows of 8 cycles, and ``benches/tran.py`` takes the fundamental of the differential output
voltage in each window by a 32-point DFT. The power of a code is that of its third window into the 100 ohm
load. Row settle holds the distance of that power from the geometric limit of the three window powers (Aitken's
extrapolation, d2 r / (1 - r) with r = d2 / d1), or ten times the larger window difference where r is not
between 0 and 0.9, which bounds the distance of any decay up to 76 cycles. The change between two windows alone
is only 1 - exp(-8/tau) of the error left, so at tau = 43 cycles a change of 0.05 dB would hide 0.245 dB.
Efficiency counts every DC current from VDD at
ACW 111 (driver, decoder, output stage and bias paths). PAE takes off the RF power that RFIN draws from the
source. The phase of each code is that of the output against the drive at RFIN. ``bin/birta fit`` fits P0 and
R0 of Eq. 11 to the eight powers, with RL given as 50 ohm, and its largest absolute code error is
``fit_err_db``. The largest error does not depend on RL, which only scales R0.

The benches ``tranlo`` and ``tran111`` run the same way, the first with a rail-to-rail square at RFIN (edges of
5 % of a cycle), the second at ACW 111 alone, for the 10 mismatch samples of row pout_mc.

The settle count of each code is at least five times the slowest time constant of the gate DC and of LCT that
the bench ``settle`` (``xschem/tb_settle.sch``, 300 cycles a code, reduced by ``benches/settle.py``) reads after
that code's step at any of the five corners. The time constant is fitted to the envelope of the deviation from
the final level, between 30 % and 3 % of its peak, so ringing reads as its decay. The table gives the runs of
``signoff sim signoff/birta_tx.toml settle --corner C --at freq=2.4425e9`` on 2026-12-23, in cycles, on the
schematic. They ran before the last pass of ``birta size``, with Cs, C1 and C2 within 1 % of the committed sizes.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - settle count
   * - 000 (from .op)
     - 34.1
     - 43.1
     - 26.4
     - 35.0
     - 31.1
     - 220
   * - 001
     - 23.5
     - 26.7
     - 21.1
     - 23.6
     - 23.4
     - 140
   * - 010
     - 22.8
     - 25.7
     - 7.3
     - 22.5
     - 22.2
     - 140
   * - 011
     - 8.6
     - 26.7
     - 9.2
     - 8.9
     - 7.9
     - 140
   * - 100
     - 9.9
     - 11.9
     - 9.9
     - 10.1
     - 9.8
     - 60
   * - 101
     - 11.2
     - 10.2
     - 11.8
     - 11.3
     - 9.9
     - 60
   * - 110
     - 12.3
     - 12.4
     - 12.2
     - 12.4
     - 12.2
     - 70
   * - 111
     - 11.3
     - 12.7
     - 12.2
     - 13.9
     - 13.0
     - 70

A stepped run is therefore 1028 cycles. ACW 111 alone, from the ``.op`` point, settled with 12 to 14 cycles at
tt, ss_hot and ff_cold, so ``tran111`` settles for 80 cycles. The loop is this fast because the feedback
resistor of each gate net is 14.9 kohm (section 2 of ``doc/birta_array.rst``). At 50 kohm the time constant at
ACW 111 was about 42 cycles, and a stepped run needed about 2000 cycles.

Two figures of ``benches/tran.py`` were compared once with a second reading of the same run, the code-7 window of
``tran`` at tt, 2.4425 GHz, in the CI run of commit 55b31cf (section 5). The DFT fundamental gave 5.131 dBm into
the load, and the mean of the squared differential voltage over 100 ohm gave 5.252 dBm, the rest (2.8 %) being
the harmonics that the tank and match let through. The mean supply current of the same window, 8.501 mA at
1.2 V, gives 31.95 % drain efficiency by hand, as the script printed. ``tests/test_tran.py`` holds the same
reductions to hand values on synthetic runs, and the 10 samples of ``tran111`` (5.07 to 5.15 dBm) bracket the
code-7 power of the stepped run.

5. Figures
==========

The table gives every row of the top at every corner, worst over the band points, from the ``signoff run`` of
commit 55b31cf on a clean clone under ``taskset -c 0-3`` (CI form, 2026-12-23). The top is not laid out, so every
figure is that of its schematic with the schematic netlists of the cells below it. Rows that the specification
holds at fewer corners show a dash elsewhere. Rows s12 and s12_default are in dB, so the worst is the largest.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - pout_tt
     - at least 0 dBm
     - 5.083
     - -
     - -
     - -
     - -
   * - pout
     - at least -2 dBm
     - 5.083
     - 3.778
     - 5.984
     - 5.147
     - 4.988
   * - drain_eff
     - at least 15 %
     - 31.62
     - 26.94
     - 35.00
     - 31.77
     - 31.35
   * - s12
     - at most -30 dB
     - -75.29
     - -79.05
     - -93.28
     - -75.78
     - -81.78
   * - step
     - at least 0.5 dB
     - 0.667
     - 0.789
     - 0.552
     - 0.658
     - 0.663
   * - span
     - at least 12 dB
     - 15.10
     - 15.96
     - 14.11
     - 15.00
     - 15.16
   * - fit
     - at most 1 dB
     - 0.176
     - 0.118
     - 0.217
     - 0.175
     - 0.178
   * - ipd
     - at most 1 uA
     - 0.016
     - -
     - -
     - -
     - -
   * - pae
     - at least 35 % (stretch)
     - 30.78
     - 25.95
     - 34.26
     - 30.93
     - 30.49
   * - s22
     - at most -10 dB (stretch)
     - -1.726
     - -1.685
     - -1.876
     - -1.739
     - -1.760
   * - phase_step
     - at most 5 deg (stretch)
     - 0.920
     - 1.731
     - 1.079
     - 0.897
     - 0.881
   * - settle
     - at most 0.05 dB
     - 0.00009
     - 0.00026
     - 0.00008
     - 0.00009
     - 0.00011
   * - drive_dc
     - at least 0.35, at most 0.85 V
     - 0.609 to 0.618
     - 0.606 to 0.613
     - 0.618 to 0.630
     - 0.635 to 0.653
     - 0.582 to 0.584
   * - pout_mc
     - at least -2 dBm
     - 5.073
     - -
     - -
     - -
     - -
   * - step_lo
     - at least 0.5 dB
     - -
     - 0.802
     - 0.557
     - -
     - -
   * - span_lo
     - at least 12 dB
     - -
     - 15.96
     - 14.09
     - -
     - -
   * - pout_lo
     - at least -2 dBm
     - -
     - 3.828
     - 6.015
     - -
     - -
   * - s12_default
     - at most -30 dB
     - -87.40
     - -79.05
     - -75.75
     - -86.10
     - -88.20

Every binding row and every project row of the top is met on the schematic. The smallest margins are those of
step at ff_cold, 2.485 GHz (0.552 dB against 0.5 dB) and of step_lo at the same point (0.557 dB). The stretch
rows pae (25.9 to 34.3 % against 35 %) and s22 (-1.7 dB against -10 dB) are missed at every corner. PAE is below
the drain efficiency by the driver's RF input only, so it misses for the same reason that the efficiency is
near 27 % at ss_hot. S22 is that of the output stage alone (section 5 of ``doc/birta_array.rst``), because the
match transforms the load for power and not for a return loss. Row pout_mc gives 5.07 to 5.15 dBm over its 10
samples at tt, 2.4425 GHz. The power-down current is 16 nA at every code at tt, decoder and leakage included.

The stepped run of ``tran`` on the extracted ``birta_drv``, ``birta_array`` and ``birta_dec`` at tt,
2.4425 GHz (``signoff sim`` of a copy of the deck that places the three cells without the top, 2026-12-23, with the
settle counts of a draft, 150 and 130 cycles at codes 001 and 011 in place of 140) gave 4.47 dBm, 28.3 % drain efficiency, a smallest step of
0.756 dB, a span of 15.8 dB and a fit error of 0.154 dB. Extraction costs 0.7 dB at ACW 111, mostly through
the wiring load on the gate nets and drains, and every row still holds there at tt.

6. Faults
=========

The faults of the top are patches under ``tests/faults/``, built by ``make`` in a copy and judged by one project
copy of a row each. The table gives the same CI run.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row
     - result
   * - open_enable
     - unit 4 of ``birta_array`` held off, schematic and layout
     - step_tt
     - caught, -0.019 dB
   * - open_enable_first
     - unit 0 held off
     - fit_tt
     - caught, 27.0 dB
   * - half_nmos
     - input NMOS of every unit 8 to 4 um in ``design/sizes.tcl``
     - pout_tt
     - miss, 3.33 dBm against 0 dBm
   * - half_nmos_corners
     - the same patch
     - pout_slow (ss_hot)
     - miss, 1.68 dBm against -2 dBm

Halving the input NMOS costs 1.84 dB at tt and 2.14 dB at ss_hot, where it bites most of the slow corners
(1.91 dB at sf, from stand-in runs on the schematic). The design keeps more margin than that, so both entries
stand as listed misses in ``signoff/pending``, with the figures of ``signoff sim ... tran --schematic`` on a
patched copy. Signoff also refuses to judge them while the row fails for want of a layout.

7. Run time
===========

The whole ``.ci/run`` of commit 55b31cf took 32 min 56 s under ``taskset -c 0-3``, of which the spec rows took
1502 s and the seven faults 400 s. One stepped run of ``tran`` (1028 cycles) takes 105 to 127 s of one core on the
schematic, one of ``tranlo`` 188 to 220 s because the square's edges shorten the time step, and one of ``tran``
on the extracted leaf cells 369 s (under ``taskset -c 4,5``, 1018 cycles). When the top is laid
out and its rows move to the extracted netlist, every run of the top grows by about 3.2 times. The 27 stepped
runs of the spec and faults then come to about 11600 core-seconds, and the whole run is projected at about 65
minutes under ``taskset -c 0-3``, over the 40-minute target and over the hour that CI allows. The layout of the
top must therefore come with a budget lever, chosen and recorded then.
