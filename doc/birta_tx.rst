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

The top is drawn as a schematic (``xschem/birta_tx.sch``) and is not laid out yet. Until it is, signoff
simulates its rows on that schematic, with the schematic netlists of the three cells below it.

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
then runs two windows of 8 cycles, and ``benches/tran.py`` takes the fundamental of the differential output
voltage in each window by a 32-point DFT. The power of a code is that of its second window into the 100 ohm
load, and row settle holds the change between the two windows. Efficiency counts every DC current from VDD at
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
schematic.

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
