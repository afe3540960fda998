..
   ---------------------------------------------------------------------------
   design_review.rst : faults found in the plan and their cover
   ---------------------------------------------------------------------------

=====================================
BIRTA transmit driver: design review
=====================================

1. Findings
===========

The first plan of ``birta_tx`` was worked through by hand and with small ngspice decks on the kit's models,
one pass each for normal operation, for limits and mode changes, and for budgets. Nine faults were found and
the plan was changed for each. The table below gives each failing case, the change made, and the test or run
that covers it. Where that test does not exist yet, the last column says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - A push-pull driver fed with -10 dBm from 100 ohm gave only 0.33 V peak at the output-stage gates,
       drew 4.5 mA, and left 13.8 % block efficiency at tt against the 15 % of row 2. Sixteen 5 kohm gate
       bias resistors a side burnt 0.8 mW.
     - high
     - The drive is 0 dBm from 100 ohm. Each gate net has one coupling capacitor and one feedback resistor,
       first 50 kohm and now 14.9 kohm, which shortens the settle of the gate DC (``doc/birta_array.rst``,
       section 2). BIRTA sizes the driver's current and swing against row 2 at ss_hot, with every
       DC path counted.
     - Rows pout and drain_eff of the bench ``tran`` hold at every corner and band point on the extracted top
       (2.49 dBm and 21.1 % at worst, ss_hot, 2.485 GHz). The power budget of ``birta size`` is not built yet.
   * - 2
     - The driver's output level rested on the balance of two current sources: 0.41 V at ss, 0.73 V at ff,
       1.06 V at sf and 0.13 V at fs, with a 3-sigma mismatch offset near 160 mV. At sf and fs no room was
       left for the swing.
     - high
     - The driver is a pair of inverters, each self-biased by an rppd resistor from output to input.
     - Row drive_dc of the bench ``tran`` at every code, corner and band point, and row pout_mc over 10
       mismatch samples of ``tran111``, on the extracted top (0.584 to 0.652 V, and 4.31 dBm at worst).
   * - 3
     - The common-mode loop from LCT to the PMOS gate bias had poles near 7 MHz and 32 MHz. At 60 degrees of
       margin it settled with about 50 ns, while the transient bench settled for 16 ns, so power read up to
       0.8 dB off and drifted in the window.
     - high
     - No amplifier loop closes through the output stage. Its gate nets sit at the inverters' trip point
       through a high-value rppd from each drain net. The settle count of each code comes from its measured
       time constant and step (finding 18).
     - Row settle of the bench ``tran``, at most 0.05 dB from the settled power at every code, corner and
       band point on the extracted top (0.022 dB at worst). The settle counts come from the bench ``settle``
       on the extracted top (``doc/birta_tx.rst``, section 4).
   * - 4
     - The top step from 7 to 8 units was 0.39 dB at ff_cold and 0.41 dB at ff_hot_low with ideal drive,
       and a larger driver swing at the fast corners takes more. Only ss_hot, the corner with the most step
       margin, was being watched.
     - high
     - ff_cold and ff_hot_low at the largest swing size row 4, ss_hot and ss_cold at the smallest swing size
       rows 1 and 2, all in one loop of ``birta size``. A self-biased run at 0.3 V drive with C1 = 4.2 pF and
       C2 = 0.9 pF gave 0.58 dB at ff_cold.
     - Row step of the bench ``tran`` at every corner and band point on the extracted top (0.607 dB at worst,
       ff_cold, 2.485 GHz). Not built yet: the crossing study at ff_hot_low.
   * - 5
     - Cc over Cgd moves by +14.1 % at ss_hot (cap_wcs) and -13.6 % at ff_cold (cap_bcs). Two bits of 5 %
       cover only 15 %, a 5 % step of one side's NMOS Cc (1.3 fF) is below the smallest cap_cmim (2.1 fF),
       and a 1 um trim switch (about 11 kohm) is as large as the reactance of 4 fF.
     - medium
     - The trim keeps 2 bits, with an LSB near 9 % of a side's total Cc (about 8 fF), a centred fixed part,
       and switches of 10 um or more at the shared nets of ``birta_array``. BIRTA computes the range from the
       corner Cgd, the cap corners and the extracted wiring.
     - ``birta size`` refuses a trim that leaves any corner more than half an LSB from the null, and
       ``tests/test_size.py`` recomputes the range from the extracted unit's corner figures and the cap corners,
       and fails a range that falls short. Row s12_stage runs at every corner with the table's trim, on the
       extracted ``birta_array``.
   * - 6
     - The rows implied about 270 code-transients of 56 cycles at 64 points a cycle. At 34 s each, with every
       finger as its own device, the transients alone took 27 minutes on 8 cores and 78 on 2.
     - high
     - 32 points a cycle, a settle count from the measured time constant, two 8-cycle windows, parasitics
       "c", one ``.op`` per code shared by the four trims, and a target of 5 s a code-transient. The whole
       run must end within 40 minutes under ``taskset -c 0,1``.
     - Not built yet: the timing of ``signoff run`` on 2 cores, recorded in the README once the benches run.
   * - 7
     - The Verilog-A model gave Eq. 11 and its test held it to the calibration table within 0.2 dB, but the
       planned powers miss the best Eq. 11 fit by 0.28 to 0.35 dB, so the test either fails or compares the
       fit with itself. A signed fit error of -1.4 dB would also have passed the 1 dB row.
     - medium
     - The model reads each code's power and phase from the simulated table. Eq. 11 serves row 5 only, and
       the fit figure is the largest absolute error.
     - ``tests/test_fit.py`` holds ``birta fit`` to a fit whose largest code error is negative and to the
       numpy refit of ``tests/refit.py``, and ``make check-fit`` fails on the faults fit_swapped_codes and
       fit_min_for_max. Not built yet: the model test within 0.2 dB of the table.
   * - 8
     - Halving the input NMOS cost only 3.2 dB at tt, because the common mode shifts the balance to the PMOS,
       so pout_tt could still pass. A build that reran ``birta size`` would also undo the patch.
     - medium
     - Two fault entries (rows pout_tt and pout). Make never reruns BIRTA, and every fault is built by
       ``make``. ``birta size`` reports the margin that the fault must cross. A fault that is still not
       caught is listed as a miss, and the design is never made weaker.
     - The faults half_nmos (row pout_tt) and half_nmos_corners (row pout_slow, ss_hot, where halving the
       NMOS costs most) run on every design. Neither is caught: the design keeps more than 1.8 dB over both
       limits with the fault, and both stand in ``signoff/pending`` as listed misses.
   * - 9
     - Tying off unit 0, the one that ACW 000 uses, shifts every code by one unit: the smallest step is
       0.57 dB and the span 37.5 dB, so row step still passes. A patch to the schematic alone changes nothing
       that sign-off simulates.
     - medium
     - open_enable ties off unit 4 in schematic and layout, and a second entry ties off unit 0 and must fail
       row fit.
     - The faults open_enable (row step_tt) and open_enable_first (row fit_tt) run on every design.

2. Second review
================

A second reading of the plan raised the four cases below. Each was checked with the shortest run that shows
it, on study decks under ``benches/review/``. These decks use an ideal source, load and tank, and the schematic
netlist of ``birta_unit``, so their figures are for planning and are not sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - #
     - case
     - finding
     - action and cover
   * - 1
     - The driver of the plan attenuates the 0 dBm drive, draws supply power and makes the gate swing follow
       the corner, which uses up the step and efficiency margins.
     - Holds. The self-biased inverter driver has a voltage gain of 0.61 to 0.94 at 8 units, and its 2 pF
       coupling cap passes 0.84 of that, so the gate swing is 0.23 V at ss_hot and 0.33 V at ff_cold. The
       driver draws 1.1 to 1.7 mW. A single series cap_cmim of 0.83 pF from RFIN holds the swing at 0.28 to
       0.33 V, raises the top step at ff_cold from 0.52 to 0.67 dB and the block efficiency at ss_hot from
       17.6 to 31.4 %. The divider gives up the driver's reverse isolation and passes the drive to the gates
       in power-down.
     - Not built yet. The input of ``birta_array`` must hold its gate swing across corners and codes, and the
       eight-unit chain is rerun with the chosen input before layout. Pending under ``birta:sizer``.
   * - 2
     - No bench drives RFIN rail to rail, as the LO path of the tile will. More input raises the gate swing
       and shrinks the top step, so the block could pass every row and miss the step in the tile.
     - Holds by reading. The only drive of the plan is the 0 dBm sine, and with the divider of case 1 the gate
       swing scales one to one with the RFIN amplitude. Nothing was simulated with a square drive yet.
     - Rows step_lo, span_lo and pout_lo of the bench ``tranlo`` hold step, span and power with a
       rail-to-rail square drive at ff_cold and ss_hot, on the extracted top (step 0.625 dB at worst,
       ff_cold, 2.4 GHz).
   * - 3
     - S12 is signed off at a trim code looked up by the name of the simulation corner, which a real part does
       not carry. A cap_bcs part left at the wrong code has Cc about 27 % low and may miss row 3.
     - Holds. On the stage deck with the planned match (C1 4.2 pF, C2 0.9 pF), S12 with one unit on crosses
       -30 dB when Cc is 25 % below its null at tt and at ff_cold, and reads -42.2 dB at the drawn Cc at tt.
       Left at the drawn Cc, ff_cold (where Cc over Cgd is 0.82) still gives -32.3 dB.
     - Rows s12_stage_default and s12_default hold S12 at one default trim code at every corner, and the tran
       rows will run at that code. ``birta size`` centres the fixed Cc so that the default code meets the
       same-side coupling at tt. Row s12_stage_default holds on the extracted ``birta_array`` at every corner
       (-37.1 dB at worst, ff_cold). Row s12_default holds on the schematic of ``birta_tx`` (bench ``sp``).
   * - 4
     - With capacitance-only extraction each gate net is one node, so the arrival spread reads zero for any
       routing, and the resistance of the output leads is not seen in the power rows.
     - Holds by construction of the extraction. By hand, 2 ohm of lead in series with the 60 ohm load at
       each drain takes 3.3 % of the power, which at ss_hot is more than the 0.4 points of efficiency margin
       that the first chain runs left.
     - ``birta_array``, which holds the RF tree and the output leads, is extracted with "rc" (finding 17).
       Row arrival runs on it and is met at every corner and band point (0.408 degree at worst, fs,
       2.485 GHz), and row lead_loss covers the leads.

The figures of case 1 come from ``chain_inv_*.cir`` and ``chain_div_*.cir``, run for 400 cycles at 32 points
a cycle at codes 1, 7 and 8 units and reduced by ``fundamental.py``. Every run settled to within 0.001 dB
between its last two 8-cycle windows. The divider ratio was checked by hand against the gate-net capacitance of
``gate_admittance.cir`` (0.381 pF at 8 units), and the hand value of 0.300 V equals the transient's. The
figures of case 3 come from ``case3_s12_cc.py``, which runs ``case3_s12_sp.cir`` with four 50 ohm ports and a
mixed-mode conversion. That conversion agrees with the ideal-balun deck ``case3_s12_balun.cir`` to every
printed digit. Both studies ran on 2026-12-22 at tt, ff_cold and, for case 1, ss_hot, at 2.4425 GHz only.

Each deck runs from a folder that holds a copy of the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2``, after
``make netlist``:

.. code-block:: sh

   mkdir -p build/review /tmp/birta_review
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
   cd build/review && PDK=ihp-sg13g2 ngspice -b ../../benches/review/chain_div_tt.cir
   python3 ../../benches/review/fundamental.py /tmp/birta_review
   python3 ../../benches/review/case3_s12_cc.py

3. Driver and extracted cells
=============================

The change of driver that answers the second review, and the cells split finger by finger as extraction splits
them, were worked through once more with small ngspice decks. Seven faults were found. The table gives each, the
change made, and the test or row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 10
     - The self-biased inverter driver had a gain of 0.61 to 0.94, so the gate swing was 0.23 V at ss_hot and
       0.33 V at ff_cold, and the driver drew 1.1 to 1.7 mW.
     - high
     - A limiting chain of two inverters a side drives each gate net through a series Cs.
     - Rows drv_out and drv_out_lo of the bench ``drv`` (at least 0.6 V at DO at every corner and band point,
       at the nominal drive and 3 dB below) on the extracted ``birta_array``, met at every corner (0.614 V
       at worst in the run of commit 0306799, and 0.608 V at ss_hot, 2.485 GHz, with the array extracted with
       wire resistance). Rows step and drain_eff hold on the extracted top.
   * - 11
     - With a rail-to-rail LO at RFIN, a passive divider from RFIN raised the gate swing to 0.50 V, and the top
       step at ff_cold fell to 0.38 dB and the span to 12.3 dB.
     - high
     - The limiting driver takes the same square to the same output.
     - Rows step_lo, span_lo and pout_lo of the bench ``tranlo`` on the extracted top, met at ff_cold and
       ss_hot (step 0.625 dB at worst against 0.607 dB from the sine).
   * - 12
     - S12 was signed off at a trim code looked up by simulation corner, which a part cannot know. A cap_bcs
       part left at code 00 had Cc about 27 % low, near -28 dB.
     - high
     - Row 3 is also held at one default code at every corner, and the fixed Cc is centred for tt.
     - Row s12_stage_default holds on the extracted ``birta_array`` at every corner, and row s12_default on
       the extracted top (bench ``sp``, -75.2 dB at worst).
   * - 13
     - With capacitance-only extraction each gate net is one node, so the arrival spread reads zero for any
       routing, and 2 ohm of output lead (3 % of the power at ss_hot) goes unseen.
     - medium
     - The cell that holds the RF tree and the output leads is extracted with "rc". A timed run moved that from
       the top to ``birta_array`` (finding 17).
     - Row lead_loss of the bench ``leadloss`` on the "rc" array, at most 0.3 dB at every corner and band
       point (0.106 dB at worst, after a single TopVia1 in each RFOUT path was found to cost 0.25 dB).
       Row arrival of the bench ``arrival`` on the "rc" array, at most 1 degree at every corner and band
       point (0.360 to 0.408 degree in the runs of commit 9d83261). An Elmore calculation from the extracted
       tree (``benches/review/arrival_elmore.py``) gives 0.390 degree against the bench's 0.386 at tt,
       2.4425 GHz.
   * - 14
     - Magic extracts each gate finger as its own device, and a 100-cycle code-transient then took 17.6 s
       against 3.9 s on the schematic. The plan's 540 code-transients needed 79 minutes on 2 cores.
     - high
     - Codes stepped inside one transient, faults on one-corner copies of their rows, and the whole run within
       40 minutes under ``taskset -c 0-3``.
     - The timing of ``.ci/run`` under ``taskset -c 0-3`` is recorded in the README each time a bench is
       added, with the timing of one stepped transient on the extracted leaf cells and the projection for
       the laid-out top.
   * - 15
     - The kit's model gives each separately netlisted finger its own outer fringe, so Cgd per unit rose from
       11.65 fF on the schematic to 14.35 fF. Cc centred on the schematic would sit at about 0.81 of Cgd at tt.
     - high
     - BIRTA takes Cgd and Cc from the extracted unit, never from the schematic alone.
     - ``birta measure`` and ``birta size`` size the unit Cc, the trim and the match from the extracted cells,
       and ``tests/test_size.py`` regenerates ``design/sizes.tcl`` from the recorded figures. Rows s12_stage
       and s12_stage_default hold on the extracted array.
   * - 16
     - The same fringe loads the gate nets, so the Cs divider gave 0.238 V at ss_hot, 0.1 dBm and 16.9 % DE,
       and 15.4 % at the ss_bcs crossing, before tree and lead wiring.
     - medium
     - Cs and the driver are sized on the extracted ``birta_array``.
     - The bench ``gatecap`` gives the gate net of the extracted array (563 fF a side at tt), ``birta size``
       sets Cs from it for the gate swing, ``tests/test_size.py`` checks that by hand, and the stretch row
       gate_swing prints the swing at the driver rows' corners. Rows pout and drain_eff hold on the extracted
       top.


4. Top, sizer and budget
========================

The change of plan for the top's layout, the sizer's order, the datasheet as the tool's input and the settle
counts was worked through once more, with the budget recomputed from timed runs. Findings 17, 18 and 20 concern
the laid-out top and are covered below. Findings 19 and 21 (the sizer's order and the datasheet parser) are
covered with the sizer, and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 17
     - The budget assumed that the extracted top costs 3.2 times its schematic, a factor measured on leaf
       cells with "c". With wire resistance the array alone went from 54 to 1,265 nodes, and a 100-cycle
       transient from 26 s to 106 s (41 s with KLU), so the whole run came to 52 to 66 minutes under 4 cores
       with KLU.
     - high
     - KLU under ``[spice]``. The budget is set from one timed stepped run on the top's own extraction. The
       faults are judged on one-point copies of their rows (pout_tt_mid, s12_stage_hot), project rows are
       narrowed where a measurement shows where they bind, and the top falls back to "c" with the array on
       "rc" where "rc" on the top cannot fit.
     - One stepped ``tran`` of 1028 cycles at tt, 2.4425 GHz took 841 s on the top's "rc" extraction with KLU,
       over 21 minutes with the default solver (stopped there), and 429 s on its "c" extraction with KLU. The
       top is therefore extracted with "c" and ``birta_array`` with "rc", where rows lead_loss (bench
       ``leadloss``) and arrival run. The timing of the whole ``.ci/run`` is in the README.
   * - 18
     - Row settle held the change between the last two 8-cycle windows, which is only 1 - exp(-8/tau) of the
       error left. At tau = 43 cycles 0.05 dB passed a code-000 power 0.245 dB off, and at ff_cold, code
       111, it passed 0.054 dB, more than row step's margin there.
     - high
     - Three windows a code. The figure is the distance of the third window's power from the geometric limit
       of the three (Aitken), or ten times the larger difference where the windows do not decay with a
       ratio between 0 and 0.9. The settle count of each code is tau ln(step / residual), the residual
       being worth 0.01 dB by the measured sensitivity of the power.
     - ``tests/test_tran.py`` holds the figure to the exact distance on synthetic decays of tau 12 and 43
       cycles, a decay that the last two windows hide, cases either side of 0.05 dB, a rising and a falling
       approach, ringing, and runs short of three windows, which fail. Two listed misses stay as expected
       failures there: a slow ring whose crest spans the last two windows reads near zero, and the ten-times
       bound reads short beyond tau of about 91 cycles. ``tests/test_settle.py`` holds the count rule
       (either side of the residual, by hand, the larger of gate and LCT in both orders, missing or garbled
       figures), with the listed miss that the sensitivity is read at code 000 alone. The bench ``settle``
       was rerun on the extracted top at the five corners (``doc/birta_tx.rst``, section 4), and row settle
       holds every code at every corner and band point on the extracted top.
   * - 20
     - Every leaf cell draws its own rings, so a fault that removes only the top's block ring leaves each MOS
       inside a ring of its type and a finder passes, and with one unit's ring removed the block ring still
       encloses the unit. A rule read per cell fails the top, which holds only instances.
     - high
     - The finder works on the flattened top. Each MOS needs an innermost closed ring of its own type that
       encloses no device of the other type, and one p+ ring encloses the block. Two faults, no_guard_ring
       (every ring) and no_unit_ring (the unit's NMOS ring).
     - ``make check-guard`` (``layout/check_guard.py``) passes on the top built from commit b6c01b4: 244 MOS
       devices of 620 gates, 12 closed p+ rings and 11 closed n-well rings. It also requires each ring's taps to be wired to VSS
       (p+) or VDD (n-well) alone, and a PMOS's ring to lie on the PMOS's own n-well. ``tests/test_guard.py``
       runs it on the layouts that ``tests/cases/make_guard_cases.py`` writes: a passing ring, a ring cut
       open, a ring of the wrong type, one ring round both types, no ring, an untied ring, a ring on the
       wrong net, no block ring, a block ring on VDD, an untied block ring, an untied ring inside a tied
       one, a PMOS on another n-well than its ring, no device, two top cells and a truncated file. Every
       case but the first fails. ``signoff run`` catches both faults (the patched tops give 245 and 56
       failing items).

5. Findings of the layout checks
================================

The kit's KLayout LVS deck, first run on the top with ``make lvs-klayout``, found one fault that the plan's
reviews had not, listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 22
     - In the ``birta_tx.gds`` built from commit 6d05904 every unit PMOS finger was 4.99 um wide (W 19.96 and
       79.84 um against 20 and 80 um). The array's Magic run wrote two of the unit's device cells back to
       ``build/mag`` at a 10 nm grid, which cut off their 5 nm ends, and the top placed them from there.
       ``birta_unit.gds`` and ``birta_array.gds`` were exact, and sign-off's LVS passed the top.
     - medium
     - Every layout script saves only its own cell and the devices it generates (``draw::views``), as the top
       already did.
     - ``make lvs-klayout`` on the top (191 devices and 99 nets paired on the build of commit b6c01b4) and
       the built cells in ``tests/test_lvs_klayout.py``. The layouts of commits 6d05904 and b6c01b4, each
       built by ``make layout`` in its own export outside the repository, were compared per layer with
       KLayout's ``strmxor OLD/build/gds/CELL.gds NEW/build/gds/CELL.gds``. It found no difference in the
       four leaf cells. In the top it found differences on Activ, GatPoly, Cont, Metal1 and pSD, and every
       one lies inside a placed PMOS device cell of the unit.

6. Power-down
=============

The review of the laid-out top found that in power-down the gate nets, the drains, the tank, LCT and the
driver's nets were held by leakage alone. Findings 25 and 29 are covered here. Findings 23, 24, 26, 27 and 28
(the calibration table, the model's test, the two-core budget, the crossing rows and the p1db sweep) are
covered with the parts they concern and stand in ``signoff/pending`` until then. Finding 30 is the project's
own, found while the clamps were sized.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 25
     - Bench ``op`` ran under KLU, which failed the operating point of the all-units-off ``leadloss`` deck in
       9 of 15 runs of one extraction, so a node order changed by a layout edit could fail row ipd. Every
       power-down point needed gmin stepping and the PD-low point the transient fallback. The off trim
       plates floated even with the planned clamps.
     - high
     - NMOS clamps driven by PD hold G_P and G_N at VSS in ``birta_array``, clamps driven by ENB hold A, B
       and DO of both sides in ``birta_drv``, and clamps driven by TRIMB hold the plate of every off trim bit
       (``doc/birta_array.rst`` section 9, ``doc/birta_drv.rst`` section 5). Bench ``op`` sets
       ``.option sparse``, starts every power-down point from all nets at VSS and then at VDD, and echoes a
       marker before each point. Its post script ``benches/op.py`` fails the run on a transient fallback at
       a power-down point.
     - Rows ipd, ipd_spread and pd_held (the largest distance from VSS of the clamped nets, at most
       10 mV) on the extracted top. ``tests/test_op.py`` runs the post script on logs with and without the
       fallback, cut short, missing and garbled, and on spreads and held levels on both sides of their
       limits in both orders. The fault no_gate_clamp takes the gate-net clamps out and must fail row
       pd_held.
   * - 29
     - Sections 8 and 11 of the plan relied on settle_lo and on the 1 % agreement of op's two starts, but no
       row held them.
     - low
     - Rows settle_lo (ff_cold, ss_hot, three band points) and ipd_spread (tt).
     - Rows ipd_spread and settle_lo in CI (section 7).
   * - 30
     - With the plates of the off trim bits left to leakage, each trim step moved the extracted array's cross
       over same-side ratio by 5.3 % against a drawn LSB of 9 % (``design/arraycap.csv`` of fd93332): the
       floating plates passed 4.5 % of a side's coupling at code 0. Once they were clamped, code 1 fell
       4.2 % below the null at tt and ``birta size`` found ss_hot 3.8 % from the null against half a
       step of 3.5 %.
     - medium
     - ``birta size`` puts the default code on the null of the extracted array at tt, counting the array's
       own cross coupling that ``arraycap`` gives beyond the units and the trim, and judges the measured
       coverage on the array as it will be drawn. Four passes of ``birta measure`` and ``birta size``
       settled the unit Cc at 2.63 um (2.54 um before).
     - ``tests/test_size.py`` recomputes the unit Cc and the array's coupling by hand from the committed
       figures, and moves the tt ratios by 1.5 % both ways to move the unit Cc the other way. Rows
       s12_stage and s12_stage_default on the extracted array.

7. Gaps in the checks
=====================

A reading of the landed checks and their tests found the gaps below. Each now has its case or its correction,
and the table gives the test or text that covers it. The first two came from the review's random draw of
sizes and from tranlo's own settle figures.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - gap
     - cover
   * - A random draw set ``array.c1.w`` to 17.00 um with ``array.c1.l`` left at 28.33 um, and
       ``layout/birta_array.tcl`` drew a layout whose extraction shorted RFOUT_N to OUT_N and LCT. Make
       passed, and only sign-off's LVS failed.
     - Every layout script checks each size it reads before it draws and refuses, naming the size key and
       its value, a garbled value, a count that is no whole number, a length off the 10 nm grid, a
       cap_cmim that is not square or lies outside 2.0 to 28.8 um, and each limit of its floor plan
       (section 3 of ``doc/birta_unit.rst``, ``doc/birta_array.rst``, ``doc/birta_drv.rst`` and
       ``doc/birta_dec.rst``, section 1 of ``doc/birta_tx.rst``). ``tests/test_layout_unit.py``,
       ``tests/test_layout_array.py`` (with the case review), ``tests/test_layout_drv.py``,
       ``tests/test_layout_dec.py``, ``tests/test_layout_tx.py`` and ``tests/test_drv_clamps.py`` hold each
       limit just past and just inside. The limits were set by drawing past them and running DRC and LVS,
       which also showed that driver clamp fingers of 0.30 um, accepted before, failed M1.d and LVS (the
       least is now 0.49 um). The committed sizes draw the same GDS on every layer and the same LEF.
   * - ``xschem/tb_tranlo.sch`` copied tran's settle counts, which the bench ``settle`` set with a sine, and
       no row held tranlo's settle figure (0.098 dB at ss_hot, 2.4425 GHz, code 001 in CI of fd93332).
     - The scatter behind that figure came from the linear interpolation of the square's off-grid time
       points onto the print grid. Both benches with the square took half the print step as the largest
       step (since finding 26 the solver's own points are read and both take a thirty-second of a cycle),
       and the bench ``settlelo`` sets tranlo's counts on the power at ss_hot and ff_cold
       (``doc/birta_tx.rst``, section 4.1). Row settle_lo (ff_cold, ss_hot, three band points)
       holds, 0.0128 dB at worst (ss_hot, 2.485 GHz, ACW 011) in the CI run of 0f539f8.
       ``tests/test_settle.py`` holds the count read on the power.
   * - ``layout/check_guard.py`` requires the block ring to be tied to VSS alone, but no case failed that
       rule.
     - The cases block_vdd (a block ring on VDD) and block_untied (a block ring on no labelled net) of
       ``tests/test_guard.py`` fail, each with the block's message as its only failing item.
   * - The agreement limit of ``benches/review/arrival_elmore.py``, a ratio of 1.4 either way, was tested
       only by a factor of two and by ``AGREE < 2``.
     - ``tests/test_arrival.py``: ratios of 1.45 and 1/1.45 fail and 1.35 and 1/1.35 pass, in the judgement
       alone and through the script on the test cell, and a zero, negative or non-finite spread is refused.
   * - ``make test`` and the README treated a failed ``make lvs-klayout`` on the top as open while
       ``signoff/pending`` held the row birta:klayout_lvs, but ``test_built_cell_matches[birta_tx]`` fails
       the unit tests first, so sign-off would never have run.
     - ``make test`` stops at a failed ``make lvs-klayout``, as at a failed unit test, and sign-off then does
       not run. ``tests/test_lvs_klayout.py::test_built_cell_matches[birta_tx]`` holds the top.
   * - The README said that every shape reaches the kit's deck unchanged through ``layout/top_labels.py``,
       and its test counted labels only.
     - The script reads its copy back and fails, removing the copy, unless every cell keeps its instances
       and the shapes of every layer, and no cell but the top holds a label. ``tests/test_lvs_klayout.py``
       checks its counts on a small layout and fails six faults written into the copy: a shape dropped,
       moved or added, a label left in a lower cell, a label of the top dropped and an instance moved.
   * - The reason of the listed miss ``test_bound_covers_a_decay_of_100_cycles`` put the limit of the
       ten-times bound at tau 84 cycles.
     - The reason in ``tests/test_tran.py`` gives r^2 / (1 - r) = 10, r about 0.916 or tau about 91 cycles,
       against 52.6 cycles, the slowest time constant measured on the extracted top.
   * - The reason of the listed miss in ``tests/test_settle.py`` gave -1.47 dB/V, a schematic figure, as the
       LCT slope at code 000.
     - The reason gives -1.06 dB/V, the extracted top's slope at tt (``doc/birta_tx.rst``, section 4).
   * - Finding 17 named row s12_stage_tt, which is s12_stage_hot.
     - Finding 17 names s12_stage_hot, the row that ``signoff/birta_tx.toml`` holds.
   * - Finding 22 said that the rebuilt leaf GDS files equal the earlier ones on every layer, which no script
       or run in the repository showed.
     - The comparison was rerun, and finding 22 names the two commits and the command.

8. Two-core budget
==================

The project's hour holds on a machine of two cores. The whole ``.ci/run`` of commit 57418c8 took 90 min 13 s
under ``taskset -c 0-1`` (unit tests 417 s, spec rows 4549 s, faults 406 s), with other runs on the machine's
other cores. Finding 26 listed levers that save too little and proposed an initial condition for code 000.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 26
     - The levers listed for the two-core budget save too little: ``.save`` almost nothing, ``make -j`` under
       half a minute, and shorter windows break the settle figure's own bound (4-cycle windows hold only to tau
       45.6 cycles, under code 000's 52.6). About 46 core-minutes had to go.
     - high
     - The undriven ``.op`` already holds the gate nets and LCT within 3.3 mV of their driven DC, so the
       proposed initial condition alone saved nothing. Every stepped bench now starts from the driven state
       at the start of a cycle: gate nets, LCT, the driver's inputs and outputs and the source nodes of the
       units that are off (``benches/initial.csv`` from ``benches/initial.py``, written into each run's deck
       by ``benches/stepped.py``). Code 000 and tran111 keep 10 cycles, so a stepped run is 272 cycles
       against 382. ``interp`` gave way to a cubic reading of the solver's own points, which also removed
       a bias of up to 0.05 dB. tran keeps a thirty-second of a cycle (a sixteenth moved its settle figure
       by 0.045 dB), and tranlo takes a thirty-second in place of a sixty-fourth. The benches ``sp`` and
       ``spstage`` step their sources with ``alter`` in place of ``alterparam`` and ``reset``, which read the
       kit's libraries at each of 32 points. ``make -j`` builds the layouts and the venv side by side and
       runs the unit tests in two halves. ``.save`` was timed and is not used.
     - The whole ``.ci/run`` of commit 2f693eb took 38 min 18 s under ``taskset -c 0-1`` (75.5 core-minutes, spec
       rows 1826 s, faults 296 s) and 20 min 51 s on four cores, against 90 min 13 s and 171.6 core-minutes for
       57418c8 (README, section 3). Every row holds as before: the powers read 0.03 to 0.04 dB higher without
       the bias of ``interp``, and the largest settle figure is 0.028 dB (sf, 2.4 GHz, code 001) against 0.021.
       One stepped ``tran`` at tt took 123 s from the ``.op`` point and 90 s from the driven state, 89 s with
       ``.save``. The comparison runs of 16 against 32 and of 32 against 64 points a cycle at every corner and
       band point are tabled in the README, and the settle runs from the driven state in section 4.4 of
       ``doc/birta_tx.rst``. ``tests/test_stepped.py``, ``tests/test_initial.py``, ``tests/test_tran.py`` and
       ``tests/test_compare_points.py`` hold the new scripts.

9. Wire resistance
==================

Finding 31 is the project's own, found on the top extracted with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 31
     - With wire resistance, drain_eff fell to 13.5 % (ss_hot, 2.485 GHz): single-cut stacks fed the unit row's
       supplies and the driver's DO.
     - high
     - Via fields and stacked supply straps.
     - Row drain_eff_rc.
