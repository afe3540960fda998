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
the three cells as built in ``build/mag``. Its rows are simulated on the top extracted with capacitance alone,
and row drain_eff_rc on the top extracted with wire resistance as well (section 7 gives both extractions and
their reason).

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
- VDD runs on Metal4 straps on both sides of the array, joined above it, with Metal2 and Metal3 tied under the
  strap above the array and the left strap. They feed the unit row's supply on Metal4 over the array's left pin
  and its right tab, the decoder's rail at both ends and the driver at three points of its near edge. VSS runs
  on Metal5 straps below the decoder, above the array and beyond the driver, joined by the array's own side
  strips. Under the strap below the decoder and the side strips up to the decoder lies Metal4, and over that
  strap both top metals, each tied to Metal5 along its length.
- Each DO lead climbs from the driver's Metal4 to Metal5 through a Via4 field 2.4 um long, and on to TopMetal2
  through one TopVia1 and one TopVia2.
- One p+ ring tied to VSS surrounds the block. The leaf cells keep their own rings.

``layout/birta_tx.tcl`` reads no size to draw, but refuses, with a Tcl error that names the driver's sizes and
their values, a ``birta_drv`` that its floor plan cannot hold: one wider than the room between the VSS straps
below the decoder and above the array, less a Metal5 space each side (164.54 um here, which ``drv.l`` = 2.66 um
passes), and one whose DO leads come within 1.21 um of the middle VDD feed, 5 um off its axis, where the two
Metal4 runs would be closer than a Metal4 space. It places each leaf by the lower left corner of its extent,
which need not be its origin: a driver whose resistors set its width extends past its origin. Its older checks
stay: the array's Metal4 VDD tab, the decoder's EN and ENB pins under the array's, and the array's PD pin beside
the climb of DENB. ``tests/test_layout_tx.py`` holds the two driver limits on either side.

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

1.2 Layout checks
-----------------

Besides the DRC, LVS and extraction of sign-off, two checks run on the top's GDS in ``make test``. The table
gives their results on the build of commit b6c01b4.

.. list-table::
   :header-rows: 1

   * - check
     - rule
     - result
   * - ``make check-guard``
     - every MOS device has an innermost closed ring of its own type that encloses no device of the other type,
       wired to VSS (p+) or VDD (n-well, on the device's own n-well), and one p+ ring encloses the block
     - pass: 244 devices of 620 gates, 12 closed p+ rings and 11 closed n-well rings
   * - ``make lvs-klayout``
     - the kit's KLayout LVS deck in flat mode with its strict port check, the top cell's labels alone
     - pass: 191 devices and 99 nets paired, no warning

The kit's deck found that the unit's PMOS fingers in the top were 4.99 um wide, not 5.00 um, because the array's
build wrote the unit's device cells back to ``build/mag`` at a 10 nm grid and the top placed them from there.
Every cell now saves only itself and the devices it generates. Sign-off's LVS had passed the narrower fingers.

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

The bench ``tran`` (``xschem/tb_tran.sch``) steps ACW from 000 to 111 inside one transient. Code 000 starts from
its driven state at the run's corner (section 4.4) and each later code from the settled state of the code before.
Each code settles for 10 cycles and then runs three windows of 8 cycles. The solver steps at most a
thirty-second of a cycle, ``benches/tran.py`` reads the solver's own points on a grid of 32 points a cycle
(section 4.5) and takes the fundamental of the differential output voltage in each window by a 32-point DFT. The power of a code is that of its third window into the 100 ohm
load. Row settle holds the distance of that power from the geometric limit of the three window powers (Aitken's
extrapolation, d2 r / (1 - r) with r = d2 / d1), or ten times the larger window difference where r is not
between 0 and 0.9, which bounds the distance of any decay up to 91 cycles (r of 0.916, where r^2 / (1 - r)
reaches 10). The change between two windows alone
is only 1 - exp(-8/tau) of the error left, so at tau = 43 cycles a change of 0.05 dB would hide 0.245 dB.
Efficiency counts every DC current from VDD at
ACW 111 (driver, decoder, output stage and bias paths). PAE takes off the RF power that RFIN draws from the
source. The phase of each code is that of the output against the drive at RFIN. ``bin/birta fit`` fits P0 and
R0 of Eq. 11 to the eight powers, with RL given as 50 ohm, and its largest absolute code error is
``fit_err_db``. The largest error does not depend on RL, which only scales R0.

The benches ``tranlo`` and ``tran111`` run the same way, the first with a rail-to-rail square at RFIN (edges of
5 % of a cycle) and its own settle counts (section 4.1), the second at ACW 111 alone, for the 10 mismatch
samples of row pout_mc.

From the ``.op`` point, the settle count of each code was tau ln(step / residual), rounded up to a multiple of
10 cycles, for the gate DC and for LCT, whichever is larger. The bench ``settle`` (``xschem/tb_settle.sch``, 300 cycles a code, reduced by
``benches/settle.py``) reads the step of each after the code's edge and its time constant, fitted to the envelope
of the deviation from the final level between 30 % and 3 % of its peak, so ringing reads as its decay. The
residual is the deviation whose power error is 0.01 dB, a fifth of row settle. It is set by the slopes of output
power against gate DC and against LCT, fitted together by least squares over the settle of ACW 000, because the
gate DC alone explained only about half of the power change there. A step at or below its residual needs no
count, and its time constant is not read. The table gives the runs of ``signoff sim signoff/birta_tx.toml settle
--at freq=2.4425e9`` on the extracted top at the five corners (2026-12-23), which then started from the ``.op``
point and read the samples through ngspice's ``interp``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - sensitivity to gate DC (dB/V)
     - 2.80
     - 1.80
     - 2.22
     - 2.34
     - 2.47
   * - sensitivity to LCT (dB/V)
     - -1.06
     - -0.84
     - -1.32
     - -1.65
     - -0.47
   * - residual of gate DC (mV)
     - 3.57
     - 5.54
     - 4.50
     - 4.28
     - 4.04
   * - residual of LCT (mV)
     - 9.44
     - 11.88
     - 7.57
     - 6.07
     - 21.32
   * - code 000 gate DC step (mV)
     - 60.6
     - 68.1
     - 56.6
     - 68.1
     - 53.9
   * - code 000 gate DC tau (cycles)
     - 35.8
     - 47.1
     - 30.3
     - 37.9
     - 36.1
   * - code 000 LCT step (mV)
     - 71.2
     - 70.6
     - 72.9
     - 80.0
     - 61.5
   * - code 000 LCT tau (cycles)
     - 33.9
     - 52.6
     - 17.1
     - 28.5
     - 40.8
   * - code 000 count (cycles)
     - 110
     - 120
     - 80
     - 110
     - 100

Every later code starts from the settled state of the code before, with a gate DC step of 0.32 to
2.12 mV and an LCT step of 1.84 to 5.52 mV at every corner, each inside its residual, so the
rule gives no count there. Code 000 was given 120 cycles, the count at ss_hot, and every later code 10 cycles,
the most that the same rule asked for on the schematic of the top (at sf). With three windows a stepped run was
382 cycles, against 1028 before. Code 000 now starts from its driven state and keeps 10 cycles like the later
codes (section 4.4), so a stepped run is 272 cycles. Note that the residual rests on the slopes read at code 000 alone. On the
schematic at tt the LCT slope fitted at codes 010 to 101 was -1.6 to -2.0 dB/V. At -2.0 dB/V the residual of
LCT is 5 mV, and the largest later step (5.52 mV at sf, code 001, whose LCT time constant read 49 cycles) would
ask for 5 cycles, inside the 10 given. Row settle holds every code at every corner and band point in any case.
ACW 111 alone, from the ``.op`` point, settled with 12 to 14 cycles at
tt, ss_hot and ff_cold, so ``tran111`` settled for 80 cycles. It now starts from its driven state and settles
for 10. The loop is this fast because the feedback
resistor of each gate net is 14.9 kohm (section 2 of ``doc/birta_array.rst``). At 50 kohm the time constant at
ACW 111 was about 42 cycles, and a stepped run needed about 2000 cycles.

Two figures of ``benches/tran.py`` were compared once with a second reading of the same run, the code-7 window of
``tran`` at tt, 2.4425 GHz, in the CI run of commit 55b31cf on the schematic. The DFT fundamental gave 5.131 dBm into
the load, and the mean of the squared differential voltage over 100 ohm gave 5.252 dBm, the rest (2.8 %) being
the harmonics that the tank and match let through. The mean supply current of the same window, 8.501 mA at
1.2 V, gives 31.95 % drain efficiency by hand, as the script printed. ``tests/test_tran.py`` holds the same
reductions to hand values on synthetic runs, and the 10 samples of ``tran111`` (5.07 to 5.15 dBm) bracket the
code-7 power of the stepped run.

4.1 Settle of tranlo
--------------------

The corners of tranlo's square are breakpoints of the solver, so its time points fall off the 32-point print
grid, and ngspice's ``interp`` reads each printed sample by linear interpolation between them. On a sine of
32 points a cycle that reads the fundamental up to 0.5 % low (0.04 dB of power), and the error changes from cycle to cycle while
the step pattern does. At ss_hot, 2.4425 GHz, the power of single cycles scattered by 0.01 to 0.03 dB between
cycles 60 and 190 of code 000 and then fell to a constant offset once the circuit had settled. Reading the
solver's own points by linear interpolation gave the same scatter, and points every half print step cut it to
about 0.005 dB, with 8-cycle windows to about a tenth of that. The scatter reached the settle figure through
its fallback of ten times the larger window difference: in the CI run of d0ef4fd tranlo's settle figures at
ss_hot were up to 0.034 dB at full print step, against 0.013 dB at most with half of it at the same counts
(``signoff sim signoff/birta_tx.toml tranlo --corner ss_hot --at freq=2.4e9,2.4425e9,2.485e9``, 2026-12-24).
``tb_tranlo.sch`` and ``tb_settlelo.sch`` therefore took half the print step as the largest step. With the
reading of section 4.5 both take a thirty-second of a cycle, which gave tranlo's figures of the half step
within a tenth of each row's margin (README, section 3). At ss_hot,
2.4 GHz, the power of code 000 moved by 0.023 dB and that of code 001 by 0.014 dB.

The bench ``settlelo`` (``xschem/tb_settlelo.sch``) is the bench ``settle`` with tranlo's square. With the
square the gate DC and LCT no longer set the power by two fixed slopes: at ss_hot they explained 91.3 % of
its change after code 000's step, under the 95 % that ``benches/settle.py`` asks of a sensitivity, and the
slopes fitted at ff_cold changed fourfold with the cycles fitted. Its counts are therefore read on the power
itself (``benches/settle.py power``). Each code's count is the number of cycles after its edge until the power
of every later cycle lies within 0.01 dB of the settled power (the mean of the last 40 cycles), rounded up to
a multiple of 10. This is the residual of the count rule above, judged on the power and not through the
slopes. A code whose power lies within 0.01 dB from its third cycle needs no count. The table gives the runs
of ``signoff sim signoff/birta_tx.toml settlelo --corner CORNER --at freq=2.4425e9`` on the extracted top
(2026-12-24). The run at ss_hot with the sensitivity reading failed its fit, and ``benches/settle.py power``
was then run on the same two run folders.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_cold
   * - code 000 count on the power (cycles)
     - 120
     - 60
   * - later codes needing a count
     - none
     - ACW 010, 10 cycles
   * - largest power step of a later code from its third cycle (dB)
     - 0.006
     - 0.014
   * - sensitivity fit of gate DC and LCT over code 000 (share of the power change)
     - 91.3 %, refused
     - 97.2 %
   * - code 000 count by the slopes (cycles)
     - no count
     - 110

tranlo kept 120 cycles for code 000 and 10 for each later code. Code 000 now starts from its driven state with 10
cycles (section 4.4). At ff_cold the count by the slopes
(110 cycles) is the longer of the two readings, because the slopes fitted there make a residual of 0.9 mV of
gate DC. Code 000's power count was compared once with tranlo itself: with 120 cycles its settle figure at
ss_hot was 0.0023 to 0.0026 dB over the three band points, inside the 0.01 dB that the count asks for.
``tests/test_settle.py`` holds the count on synthetic runs against hand values, either side of the residual
and of a round count, with the latest excursion winning in either order, and refuses a run whose last 40
cycles spread by more than 0.005 dB, a power that is not finite and a run too short. Row settle_lo holds
tranlo's settle figure to 0.05 dB at ff_cold and ss_hot, three band points. In the CI run of 0f539f8 it was
0.0128 dB at worst (ss_hot, 2.485 GHz, ACW 011).

4.2 Wake-up
-----------

The wake-up time is the time from the 50 % point of PD's falling edge to the start of the first window from which
every later window lies within 0.05 dB of the settled output power. The windows are one cycle long and follow one
another from the first sample at or after that 50 % point. The power of each is the fundamental of the
differential load voltage into 100 ohm, from a 32-point DFT as in ``tran``. The settled power is the mean of the
last 40 windows, which must agree within 0.005 dB, or the run is refused as too short. Every window is judged, so a
ringing approach counts until its last exit from the band, and the figure is resolved to one window (one cycle).

The bench ``wake`` (``xschem/tb_wake.sch``, reduced by ``benches/wake.py``) runs the extracted top at ACW 111 with
the default trim and the 0 dBm sine of ``tran`` at RFIN. The transient starts from the operating point with PD
high, holds PD high for 20 cycles, lets it fall in 50 ps and runs 600 cycles more. No row holds the figure, and the
bench is run by hand at each corner with::

    signoff sim signoff/birta_tx.toml wake --corner ss_hot --at freq=2.4425e9

The table gives the runs of commit 3d69679 on the extracted top at 2.4425 GHz (2026-12-23), each on one core,
with every net of section 4.3 clamped at VSS before PD falls. The design review estimated about 220 cycles
(90 ns) at ss_hot by the count rule of section 4, which asks for the residual of a fifth of row settle, where the
wake-up ends at 0.05 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_cold
   * - wake-up time (ns)
     - 22.52
     - 13.51
   * - wake-up time (cycles)
     - 55.0
     - 33.0
   * - settled power (dBm)
     - 2.68
     - 5.55
   * - spread of the last 40 windows (dB)
     - below 0.00001
     - below 0.00001

Before the clamps (commit b93e23e) the operating point with PD high put OUT_P, OUT_N, LCT and both gate nets
at 1.08 V at ss_hot and 1.06 V at ff_cold, and the same bench gave 80.0 and 57.0 cycles.

The figure at ss_hot of commit b93e23e was compared once with a second reading of the same run. numpy's FFT of each window put
window 79 at -0.0518 dB and window 80 at -0.0487 dB from the settled power, and half the peak-to-peak
differential voltage of the same windows gave -0.0507 dB and -0.0477 dB. Both readings make window 79 the last
one outside the band, so the wake-up ends 80 cycles after the first sample at or after PD's 50 % point. That
sample lies 0.00144 cycles after the 50 % point, which gives 80.00144 cycles, as the script printed. ``tests/cases/wake_ss_hot_windows.csv`` holds the FFT reading of every window of that run, and
``tests/test_wake.py`` holds the reduction to it and to exponential and ringing approaches of known crossing.

4.3 Power-down
--------------

With PD high the decoder opens every switch of the units and of the driver, and DENB, which is PD buffered by
``birta_dec``, drives the clamps that hold every net those switches leave: the gate nets of ``birta_array``
(and through its feedback resistors the drains, through the tank LCT), the plates of the off trim bits, and A, B
and DO of both sides of ``birta_drv``. The power-down current is then the leakage of the open switches, most of it
through the PMOS switches of the units, whose input PMOS the clamped gates turn on, so each sees the whole supply.

The bench ``op`` (``xschem/tb_op.sch``, reduced by ``benches/op.py``) solves the extracted top with PD high at
every code, each code twice, from every net set by ``.nodeset`` to VSS and then to VDD, and once with PD low at
ACW 111. It runs the Sparse solver, because KLU failed the operating point of an all-units-off deck in 9 of 15
runs of one extraction. It echoes a marker before each point, and the post script fails the run when a point with
PD high needed ngspice's transient fallback, or when a point, a marker or a figure is missing. It prints the
largest spread of the two starts (row ipd_spread, at most 1 %) and the largest distance from VSS of the clamped
nets over every point with PD high (row pd_held, at most 10 mV). Every point still needs dynamic gmin stepping,
because the PSP model's noise node of a device at zero drain-source voltage is singular at a start with every
net on one rail. The stepping restarts from zero volts, so the two starts agree even where a net floats: before
the clamps the gate nets sat at 0.99 V from both starts and the spread was 0.004 %. Row pd_held is therefore the
row that shows a net left to leakage, and the fault no_gate_clamp, which takes the gate-net clamps out, gave
943 mV there (``signoff sim`` on a patched copy of commit 3d69679, tt).

The table gives bench ``op`` at the five sign-off corners and the four crossings of the plan, from
``signoff sim signoff/crossings.toml op --corner CORNER`` on commit 3d69679 (2026-12-23). The currents are the
least and largest over the eight codes and the two starts. No point needed the transient fallback, with PD high
or low.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS, passives, temperature, VDD
     - power-down current (uA)
     - clamped nets from VSS (mV)
     - spread of the starts (%)
     - supply current, ACW 111 (mA)
   * - tt
     - tt, typ, 27 C, 1.2 V
     - 0.0304 to 0.0305
     - 0.150
     - 0.0003
     - 4.77
   * - ss_hot
     - ss, wcs, 85 C, 1.2 V
     - 0.0494 to 0.0496
     - 0.296
     - 0.0002
     - 3.40
   * - ff_cold
     - ff, bcs, -40 C, 1.2 V
     - 0.0168 to 0.0172
     - 0.044
     - 0.0024
     - 6.37
   * - sf
     - sf, typ, 27 C, 1.2 V
     - 0.0835 to 0.0841
     - 0.462
     - 0.0001
     - 4.91
   * - fs
     - fs, typ, 27 C, 1.2 V
     - 0.0140 to 0.0151
     - 0.040
     - 0
     - 4.59
   * - ss_cold
     - ss, wcs, -40 C, 1.2 V
     - 0.00070 to 0.00073
     - 0.0004
     - 0.022
     - 1.61
   * - ff_hot_low
     - ff, bcs, 85 C, 1.14 V
     - 2.250 to 2.259
     - 11.5
     - 0
     - 7.59
   * - ss_bcs
     - ss, bcs, 85 C, 1.2 V
     - 0.0494 to 0.0496
     - 0.245
     - 0
     - 3.40
   * - ff_wcs
     - ff, wcs, -40 C, 1.2 V
     - 0.0168 to 0.0172
     - 0.053
     - 0.0006
     - 6.37

Row ipd asks at most 1 uA at tt. At the ff_hot_low crossing the power-down current is 2.26 uA, against 0.91 uA
read at review before the clamps, when the floating nets had drifted to about 1 V and eased the PMOS switches'
leakage. The drains there sit 11.5 mV above VSS, the switches' leakage through the 14.9 kohm feedback
resistors. At the ss_cold crossing the review read -0.80 to -0.54 uA from an unsettled transient, and the
clamped block gives 0.7 nA.

4.4 Driven initial state
------------------------

From the ``.op`` point code 000 needed 80 to 120 cycles, a third of every stepped run. The undriven ``.op`` already
holds the gate nets and LCT within 3.3 mV of their driven DC (0.6203 V against 0.6190 V at tt, 0.5887 V against
0.5854 V at fs), so an initial condition at the driven DC alone saves nothing. The step comes from the drive
itself. The driver's second stage is not self-biased, and its output moves from 0.706 V undriven to a mean of
0.603 V once it switches (tt). The Cs pass part of that step to the gate nets, whose mean falls to 0.572 V in the
first cycle and returns through the 14.9 kohm feedback resistors with a time constant of about 36 cycles, LCT
following. The source nodes of the units that are off also float on their input devices, and drift from 0.732 V
to 0.678 V (SP at tt) over some 250 cycles. Started from the driven means of the gate nets, LCT and the driver's
nodes alone, code 000 still lay 0.01 to 0.02 dB off over its first 15 cycles at tt.

Every stepped bench therefore starts from the state of a settled run at the start of a cycle: the two gate nets,
LCT, the driver's inputs (A_P, A_N) and outputs (DO_P, DO_N) and the SP and SN nodes of every unit that is off,
21 nodes at code 000 and 7 at ACW 111. The level at the start of a cycle, not the cycle's mean, is taken because
a capacitor's charge is set by the levels on both its sides at t = 0, and the square's RFIN starts at a rail:
started from cycle means, the square's driver inputs began 0.5 V from their driven levels, and code 000 at ss_hot
was still 2.9 dB low at its tenth cycle. ``benches/initial.py`` writes the levels
to ``benches/initial.csv`` from the last 40 cycles of code 000 and ACW 111 of the runs of ``settle`` (five
corners) and ``settlelo`` (ss_hot and ff_cold) at 2.4425 GHz. The same levels serve all three band points.
``benches/stepped.py``, the command of the benches ``tran``, ``tranlo``, ``tran111``, ``settle`` and
``settlelo``, writes each run's deck from xschem's netlist, signoff's header and the extracted netlist, adds the
``.ic`` line of the run's drive, corner and first code, runs ngspice and then the post script. It fails on a
corner or code missing from the table, a garbled or implausible level (outside -VDD to 2 VDD), a node that the
netlist lacks and any ngspice error, and ``tests/test_stepped.py`` and ``tests/test_initial.py`` hold each case.
The table in the repository was written from runs started at the ``.op`` point on the design of commit 57418c8.
After a change to the design it is written again from new settle runs, which start from the old table and
settle to the new state within their 300 cycles a code.

The start was checked once against the ``.op`` start with both runs' largest step cut to 1/128 of a cycle,
where the reading itself adds under 0.003 dB (``tran`` at tt, 2.4425 GHz, decks of ``signoff sim`` with the
largest step edited by hand). With 10 cycles from the driven state and 120 from the ``.op`` point, every code's
power agreed within 0.0003 dB and its phase within 0.005 degree. The table gives the power step of each code
from its third cycle and the count that ``benches/settle.py power`` reads from it, in the runs of
``signoff sim signoff/birta_tx.toml settle --at freq=2.4425e9`` (five corners) and ``settlelo`` (ss_hot, ff_cold)
from the driven state, with the benches of commit f41c0d5 (2026-12-24). A settle run of 2400 cycles took 13 to
15 minutes on one core, a settlelo run 25 to 27 minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - square, ss_hot
     - square, ff_cold
   * - code 000 power step from its third cycle (dB)
     - 0.003
     - 0.004
     - 0.001
     - 0.005
     - 0.004
     - 0.002
     - 0.007
   * - code 000 count (cycles)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - largest power step of a later code (dB)
     - 0.013
     - 0.006
     - 0.015
     - 0.013
     - 0.011
     - 0.006
     - 0.014
   * - later codes needing a count
     - 010, 10 cycles
     - none
     - 010, 10 cycles
     - 001, 010 and 100, 10 cycles; 101 to 111, 20 cycles
     - 010, 10 cycles
     - none
     - 010, 10 cycles

Code 000 needs no count at any corner with either drive, and keeps 10 cycles, so a stepped run is 272 cycles
against 382. Every later code keeps 10 cycles. At sf the count asks 20 cycles of codes 101 to 111, whose power
moves by up to 0.013 dB after its third cycle. The same counts came from the bench started at the ``.op`` point
(sf, 2026-12-24), and with 10 cycles the settle figures of those codes at sf were 0.004 dB at most in the
comparison runs at a thirty-second of a cycle (README, section 3), so they keep 10. Rows settle and settle_lo
hold every code at every corner and band point in CI.

4.5 Reading the solver's points
-------------------------------

ngspice's ``interp`` writes each sample on the print grid by linear interpolation between the solver's points. On
a sine of 32 points a cycle that reads the fundamental up to 0.5 % low (0.04 dB of power), by an amount that
depends on where the solver's points fall, which each breakpoint (an ACW edge) and the start of the run shift.
At tt, 2.4425 GHz the same settled code 000 read -11.519 dBm from the ``.op`` point and -11.499 dBm from the
driven state, and -11.478 dBm in both with the largest step at 1/128 of a cycle, where the ACW 111 power rose from
4.386 to 4.435 dBm. The stepped benches therefore drop ``interp``: ngspice writes its own points, and
``benches/tran.py`` reads them on the 32-point grid by four-point Lagrange (cubic) interpolation. Where the solver
crowds its points at a breakpoint, the outer points of the stencil are taken at least a quarter of a grid step from
their neighbours, because a cubic through points a thousandth of a step apart magnifies the solver's own error.
At the same step the cubic reading gave 4.427 dBm at ACW 111, 0.009 dB under the fine step, and every step
between codes within 0.001 dB of it. The reading also refuses a solver step over a sixteenth of a cycle, time
that runs backwards, and a drive whose phase moves by more than 1 degree over the run, which a run cut for
another band point shows. ``tests/test_tran.py`` holds the reading on a sine over uneven points within 5e-4 in
amplitude, points crowded at a breakpoint, and each refusal.

The fewest points a cycle were sought by comparison runs at every sign-off corner and band point (README, section
3). With the solver at a sixteenth of a cycle, tran's power, steps and phase step stayed within a tenth of their
rows' margins, but its settle figure moved by up to 0.045 dB (ff_cold, 2.4 GHz, codes 011 to 110), because the
power of single cycles scattered by up to 0.007 dB with the solver's step pattern and reached the figure through
its ten-times bound. tran therefore keeps a thirty-second of a cycle. With the square, a sixteenth of a cycle read
the input power (PAE 10.4 % against 18.3 %) and the phase of single codes wrong where the interpolation spans the
square's corners, and took longer than a thirty-second. tranlo takes a thirty-second of a cycle in place of the
sixty-fourth that it needed under ``interp`` (section 4.1). Against the sixty-fourth, at ss_hot and ff_cold and the
three band points, every figure of tranlo's rows stayed within a tenth of its margin (power 0.007 dB, steps
0.0014 dB, settle figure 0.0011 dB), and its phase step within 0.011 degree.

5. Figures
==========

The table gives every row of the top at every corner, worst over the band points, from the ``signoff run`` of
commit edabac7 (``-j 4``, 2026-12-24). Every figure but that of row drain_eff_rc is that of the top extracted with
capacitance alone, which holds no wire resistance. Row drain_eff_rc runs on the top extracted with wire
resistance (section 7). Rows that the specification holds at fewer corners show a dash elsewhere. Rows s12 and
s12_default are in dB, so the worst is the largest.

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
     - 4.412
     - -
     - -
     - -
     - -
   * - pout
     - at least -2 dBm
     - 4.412
     - 2.673
     - 5.564
     - 4.513
     - 4.272
   * - drain_eff
     - at least 15 %
     - 26.79
     - 20.96
     - 31.13
     - 27.09
     - 26.35
   * - drain_eff_rc
     - at least 15 %
     - -
     - 16.41
     - -
     - -
     - -
   * - s12
     - at most -30 dB
     - -95.13
     - -90.49
     - -88.01
     - -91.66
     - -108.3
   * - step
     - at least 0.5 dB
     - 0.766
     - 0.908
     - 0.627
     - 0.752
     - 0.778
   * - span
     - at least 12 dB
     - 15.91
     - 16.74
     - 14.94
     - 15.80
     - 16.00
   * - fit
     - at most 1 dB
     - 0.160
     - 0.107
     - 0.214
     - 0.167
     - 0.157
   * - ipd
     - at most 1 uA
     - 0.03052
     - -
     - -
     - -
     - -
   * - pae
     - at least 35 % (stretch)
     - 25.96
     - 19.98
     - 30.41
     - 26.27
     - 25.50
   * - s22
     - at most -10 dB (stretch)
     - -1.945
     - -1.890
     - -2.026
     - -1.956
     - -1.923
   * - phase_step
     - at most 5 deg (stretch)
     - 1.100
     - 0.427
     - 1.948
     - 1.103
     - 1.103
   * - settle
     - at most 0.05 dB
     - 0.01232
     - 0.01694
     - 0.00218
     - 0.0279
     - 0.00646
   * - drive_dc
     - at least 0.35, at most 0.85 V
     - 0.612 to 0.620
     - 0.609 to 0.615
     - 0.620 to 0.631
     - 0.639 to 0.654
     - 0.584 to 0.585
   * - pout_mc
     - at least -2 dBm
     - 4.394
     - -
     - -
     - -
     - -
   * - step_lo
     - at least 0.5 dB
     - -
     - 0.907
     - 0.625
     - -
     - -
   * - span_lo
     - at least 12 dB
     - -
     - 16.73
     - 14.93
     - -
     - -
   * - pout_lo
     - at least -2 dBm
     - -
     - 2.766
     - 5.609
     - -
     - -
   * - settle_lo
     - at most 0.05 dB
     - -
     - 0.01405
     - 0.00218
     - -
     - -
   * - s12_default
     - at most -30 dB
     - -80.92
     - -90.49
     - -75.45
     - -80.61
     - -81.24

Every binding row and every project row of the top is met. On the top extracted with capacitance alone the
smallest margins are those of step at ff_cold, 2.4 GHz (0.627 dB against 0.5 dB) and of drv_out_lo at ss_hot,
2.485 GHz (0.619 V against 0.6 V, ``doc/birta_drv.rst``). The largest settle figure is 0.028 dB (sf, 2.4 GHz).
Row pout_mc gives 4.39 to 4.45 dBm over its 10 samples at tt, 2.4425 GHz, and the power-down current is 30 nA at
tt. The stretch rows pae (20.0 to 30.7 % against 35 %) and s22 (-2.15 to -1.89 dB against -10 dB) are missed at
every corner, for the reasons given for the schematic: PAE sits below the drain efficiency, and the match
transforms the load for power and not for a return loss. Row arrival runs on ``birta_array`` extracted with wire
resistance and is met at every corner and band point (0.428 degree at worst, ss_hot, 2.485 GHz).

With wire resistance on the top the power at ACW 111 is 1.2 to 1.7 dB lower and the drain efficiency 4.5 to 4.9
points lower. The table gives, worst over the band points, the output power and drain efficiency at ACW 111 of
bench ``tran`` on the top extracted with capacitance alone (the run above) and of bench ``tran111rc`` on the
top extracted with wire resistance (``signoff sim signoff/birta_tx.toml tran111rc --corner C --at
freq=2.4e9,2.4425e9,2.485e9`` on commit edabac7, 2026-12-24). With wire resistance rows pout_tt, pout and
drain_eff still hold at every corner, with the least margin at ss_hot, 2.485 GHz (16.41 % against 15 %). The
driven start of ``benches/initial.csv`` comes from the extraction with capacitance alone, so on the extraction
with wire resistance the reported window lies up to 0.078 dB (sf) from its settled power, about 0.3 points of
efficiency. No row holds that settle figure on ``tran111rc``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - pout, capacitance alone (dBm)
     - 4.412
     - 2.673
     - 5.564
     - 4.513
     - 4.272
   * - pout, wire resistance (dBm)
     - 2.988
     - 0.962
     - 4.329
     - 3.116
     - 2.816
   * - drain_eff, capacitance alone (%)
     - 26.79
     - 20.96
     - 31.13
     - 27.09
     - 26.35
   * - drain_eff, wire resistance (%)
     - 21.93
     - 16.41
     - 26.32
     - 22.28
     - 21.47

The table below compares the schematic of the top (CI run of commit 55b31cf, two windows and 1028 cycles a
stepped run) with the extracted top (CI run of 29c3dd3, three windows and 382 cycles), worst over the band points.
Extraction of the top with capacitance alone costs 0.5 to 1.3 dB of power at ACW 111
and 3 to 6 points of efficiency, while the span grows by about 0.7 dB and the smallest step by 0.05 to 0.10 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
     - ff_cold, schematic
     - ff_cold, extracted
   * - pout (dBm)
     - 5.083
     - 4.317
     - 3.778
     - 2.492
     - 5.984
     - 5.500
   * - drain_eff (%)
     - 31.62
     - 27.24
     - 26.94
     - 21.12
     - 35.00
     - 31.75
   * - step (dB)
     - 0.667
     - 0.748
     - 0.789
     - 0.892
     - 0.552
     - 0.607
   * - span (dB)
     - 15.10
     - 15.83
     - 15.96
     - 16.64
     - 14.11
     - 14.87

6. Faults
=========

The faults of the top are patches under ``tests/faults/``, built by ``make`` in a copy and judged by one project
copy of a row each, or by the guard-ring finder. The table gives the run of section 5.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row
     - result
   * - open_enable
     - unit 4 of ``birta_array`` held off, schematic and layout
     - step_tt
     - caught, -0.001 dB
   * - open_enable_first
     - unit 0 held off
     - fit_tt
     - caught, 20.9 dB
   * - no_cc_side
     - one side's Cc removed from ``birta_unit``
     - s12_stage_hot (ss_hot, 2.4425 GHz)
     - caught, -28.8 dB
   * - half_nmos
     - input NMOS of every unit 8 to 4 um in ``design/sizes.tcl``
     - pout_tt_mid
     - miss, 2.40 dBm against 0 dBm
   * - half_nmos_corners
     - the same patch
     - pout_slow (ss_hot)
     - miss, 0.34 dBm against -2 dBm
   * - no_guard_ring
     - every ``draw::tap_ring`` call removed from every layout script
     - ``make check-guard``
     - caught (245 failing items in a run of commit eaca168)
   * - no_unit_ring
     - the NMOS ring of ``birta_unit`` removed, the block ring kept
     - ``make check-guard``
     - caught (56 failing items in a run of commit eaca168: each unit NMOS has the block ring, which also
       encloses PMOS)
   * - no_gate_clamp
     - the PD clamps of G_P and G_N removed from ``birta_array``, schematic and layout
     - pd_held
     - caught, 943 mV against 10 mV

A copy of s12_stage at tt, 2.4425 GHz did not catch no_cc_side: with the array extracted with wire resistance the
patched copy gave -30.72 dB there. A run of ``signoff sim ... spstage --samples 0 --at freq=2.4425e9`` on a
patched copy gave -30.72 dB at tt, -28.80 dB at ss_hot, -29.79 dB at ff_cold, -30.48 dB at sf and -29.62 dB at
fs, so the copy of the row sits at ss_hot, where the fault bites most. Halving the input NMOS costs 2.0 dB at tt and 2.4 dB at ss_hot on the extracted top. The design keeps
more margin than that, so both half_nmos entries stand as listed misses in ``signoff/pending``.

7. Run time
===========

One stepped run of ``tran`` (1028 cycles, two windows, tt, 2.4425 GHz) was timed on the extracted top before
the rows moved there, each on one core. It took 841 s on the top's "rc" extraction with KLU, over 21 minutes with
the default solver (stopped), and 429 s on the top's "c" extraction with KLU. With "rc" on the top the whole run
projected well over the 40-minute target, so the top is extracted with "c" and ``birta_array`` with "rc". The
array holds the RF input tree and the output leads, so rows lead_loss (``doc/birta_array.rst``, section 7) and
arrival run on it. The settle counts of section 4 then cut a stepped run from 1028 to 382 cycles, and the driver
rows run at the two corners where they bind (``doc/birta_drv.rst``).

The top is also extracted with wire resistance, under the name ``birta_tx_rc``: ``make`` writes the top's GDS
with its top cell renamed (``layout/rename_top.py``) and its netlist with the top subcircuit renamed, and
sign-off extracts that cell with "rc". On that extraction one stepped ``tran`` of 272 cycles (tt, 2.4425 GHz)
took 298 s against 127 s with "c", and one run of ``sp`` 416 s against 28 s, each on one core with four runs
side by side (2026-12-24). Only row drain_eff_rc therefore runs on it, through bench ``tran111rc`` (ACW 111,
34 cycles, about 35 s) at ss_hot, 2.485 GHz, where row drain_eff has its least margin.

The whole ``.ci/run`` of commit 29c3dd3 took 31 min 14 s under ``taskset -c 0-3``, of which the spec rows took
1593 s and the seven faults 201 s. The runs of that ``signoff run``, each on one core, are listed in the README.

On a machine of two cores the whole ``.ci/run`` of commit 57418c8 took 90 min 13 s under ``taskset -c 0-1``. The
driven start of section 4.4, which cut a stepped run from 382 to 272 cycles and tran111 from 104 to 34, the
benches ``sp`` and ``spstage`` stepping their sources with ``alter``, tranlo's coarser step of section 4.5 and the
unit tests in two halves brought the run of commit 2f693eb to 38 min 18 s under ``taskset -c 0-1`` and 20 min
51 s on four cores. The README lists those runs and each bench's time.
