..
   ---------------------------------------------------------------------------
   birta_drv.rst : datasheet of the limiting driver
   ---------------------------------------------------------------------------

==============================
birta_drv: limiting driver
==============================

1. Design
=========

``birta_drv`` drives the gate nets of ``birta_array`` through its Cs. On each side a cap_cmim couples RFIN into
A, the input of a first CMOS inverter, which an rppd from its output B to A self-biases at its trip point. A second
inverter, DC-coupled to the first from B, drives DO. Both stages limit, so DO swings close to rail to rail at every
corner, from the 0 dBm sine and from a rail-to-rail LO alike, and the gate swing is set by VDD and by Cs over the
gate-net capacitance rather than by the drive level or the MOS corner. The NMOS sources of each stage's two
inverters meet at one foot switch (gate EN) and the PMOS sources at one head switch (gate ENB).

In power-down both switches are off, so the driver draws only leakage and DO carries no drive. A small NMOS clamp
on each of A, B and DO of both sides, with its gate on ENB and its source and body on VSS, then holds the net at
VSS, so that no driver net is left to leakage. In operation ENB is low and the clamps are off, and each adds only
its drain and lead capacitance to the net it holds.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RFIN_P, RFIN_N
     - input
     - RF drive, AC-coupled inside
   * - DO_P, DO_N
     - output
     - to IN_P and IN_N of ``birta_array``
   * - EN, ENB
     - input
     - enable, active high, and its complement (DEN and DENB of ``birta_dec``)
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Sizes
========

The sizes are read from ``design/sizes.tcl``, written by ``birta size`` from the chosen values of
``design/targets.tcl``. All lengths are 0.13 um.

.. list-table::
   :header-rows: 1

   * - device
     - width (um)
     - fingers
   * - first inverter NMOS (MN1P, MN1N)
     - 16
     - 2
   * - first inverter PMOS (MP1P, MP1N)
     - 40
     - 4
   * - second inverter NMOS (MN2P, MN2N)
     - 20
     - 4
   * - second inverter PMOS (MP2P, MP2N)
     - 50
     - 8
   * - foot switches (MNS1, MNS2)
     - 32
     - 4 and 8
   * - head switches (MPS1, MPS2)
     - 80
     - 8 and 16
   * - input cap (CINP, CINN), cap_cmim
     - 20 x 20
     - 0.60 pF at cap_typ
   * - feedback (RF1P, RF1N), rppd
     - 0.5 x 38.6
     - 20.0 kohm
   * - power-down clamps on A, B and DO (MCAP, MCBP, MCDP, MCAN, MCBN, MCDN)
     - 1
     - 1

The plan's first sizes (6 / 15 and 8 / 20 um) gave 0.47 V at DO at ss_hot into the extracted array with the
Cs of section 2 of ``doc/birta_array.rst``, and 0.43 V with the drive 3 dB low. A first stage of 12 / 30 um and
then 14 / 35 um, with the second at 16 / 40 um, left 0.599 V and then 0.608 V at ss_hot, 2.485 GHz, with the low
drive, so both stages were 16 / 40 um. The clamps of both cells, and the larger Cs and unit Cc that the clamped
trim plates asked for, left 0.600 V there (``signoff sim`` on commit a34b7b4 with the array of d0b593c). A first
stage of 18 / 45 um gave 0.603 V and a second stage of 20 / 50 um 0.620 V, so the second stage is 20 / 50 um.

The clamps are chosen as ``drv.cl.w`` and ``drv.cl.nf``. They are kept small, because they load A, B and DO in
operation, and at 1 um they already lower ``drv_pd_v`` by 28 to 41 % (section 5).

3. Layout
=========

The cell measures 45.40 um by 50.18 um and is drawn by ``layout/birta_drv.tcl`` from Magic's SG13G2 generators.
The two sides are mirror images about the vertical centre line, and their extracted A, B and DO nets carry the
same capacitance. The input caps lie along the bottom edge, with RFIN_P and RFIN_N on TopMetal1 below them and a
VSS pin between them. Above them lie the NMOS row in a p+ ring tied to VSS and the PMOS row in an n-well ring tied
to VDD. Each half holds, from the outside in, a dummy, the first inverter, the second inverter and its half of
the switches, which meet at the centre. The feedback resistors run straight under the outer part of the caps.
DO_P, EN, ENB and DO_N leave on Metal4 at the top edge. Each DO jumper carries a Metal3 strap tied by Via2
along its length, and a Via3 field joins it to a 1.6 um Metal4 lead, which narrows to 0.8 um for the last 2 um
before the edge.

The clamps lie under the input plates beside the feedback resistors, so the cell keeps the outline and the pins
that it had without them. The three clamps of a side stand in a row inside a p+ ring of their own, whose inner band
lies on the VSS strap between the plates. The drain of each clamp is placed under its net's lead: A lands on the
Metal3 of the tower that joins the plate to the first inverter's gate, and B and DO drop on Metal4 from the B rail
and from the DO jumper across the NMOS row. ENB reaches the clamps' gates by a Metal4 drop from the ENB pin and one
Metal3 line under the leads. In the extraction of commit 709a082 the clamps and their leads add 1.6 fF of wiring
capacitance to each A, 1.8 fF to each B and 1.8 fF to each DO, against that of commit fd93332.

``layout/birta_drv.tcl`` refuses every size outside the limits below with a Tcl error that names the size key and
its value, before anything is drawn, and Make then fails. Each limit was found by drawing past it: the kit's
generators clamp a value out of their range and round one off their 10 nm grid without a word, and DRC or LVS
then fails. A size just inside each limit draws clean in DRC and LVS. ``tests/test_layout_drv.py`` and
``tests/test_drv_clamps.py`` hold each limit on either side. Clamp fingers of 0.30 um, once taken as the least,
drew a layout that failed M1.d and LVS.

.. list-table::
   :header-rows: 1

   * - size
     - limit
     - reason
   * - every ``drv.*`` key
     - a plain decimal number
     - a garbled value is named, not passed to the generators
   * - ``drv.l``
     - at least 0.13 um, on the 10 nm grid
     - the least length of sg13_lv_nmos and sg13_lv_pmos; longer gates draw clean (checked to 10 um), and the top
       refuses a driver too wide for it
   * - ``drv.*.nf``
     - a whole number from 1, even for the switches ``ns1``, ``ps1``, ``ns2`` and ``ps2``
     - each switch is drawn as two halves, one on each side
   * - finger width ``drv.*.w`` / ``drv.*.nf``
     - on the 10 nm grid; at least 0.49 um for ``n1``, ``p1``, ``n2``, ``p2`` and ``cl``, at least 0.30 um for the
       switches
     - a drain with a via on the contact column alone has Metal1 under the 0.09 um2 least area below 0.49 um;
       under 0.30 um the generator widens the diffusion round the contacts
   * - ``drv.cin.w``, ``drv.cin.l``
     - equal, on the 10 nm grid, 2.0 to 30.0 um
     - the caps are drawn square, in the range of the cap_cmim generator
   * - clamp finger width
     - at most ``drv.cin.w`` less 1.56 um (18.44 um here)
     - the clamp ring stays within the height of the input plates; this also bounds ``drv.cin.w`` from below
   * - ``drv.cl.nf``
     - at most 3 with the inverters of section 2
     - three clamps and two 0.4 um gaps fit between the A and DO leads, set by ``drv.n1.nf``, ``drv.p1.nf``,
       ``drv.n2.nf``, ``drv.p2.nf`` and ``drv.l``
   * - ``drv.n1.nf``, ``drv.p1.nf`` against ``drv.n2.nf``, ``drv.p2.nf``
     - the B clamp's drain, midway between the A and DO leads, on the B rail
     - the B rail runs from the first inverter's outer drain to the second one's gate
   * - ``drv.rfb.w``
     - 0.5 to 1.43 um, on the 10 nm grid
     - the least of rppd; from 1.44 um the generator's rppd breaks Rppd.c
   * - ``drv.rfb.l``
     - at least 0.5 um, on the 10 nm grid, and at most 45.54 um with the sizes of section 2
     - the least of rppd; the B head lies at least 0.4 um below the top of the first PMOS row, which the caps and
       the row heights set

4. Figures
==========

The bench ``drv`` (``xschem/tb_drv.sch``, post script ``benches/drv.py``) drives the extracted ``birta_array`` at
ACW 111 and the default trim code from the extracted ``birta_drv``, with the tank model and the 100 ohm load, from
a 0 dBm sine behind 100 ohm differential. Each run settles for 160 cycles and reads the last 8 cycles at 32 points
a cycle. The driver has its own supply, so ``drv_ma`` counts the driver alone.

The figures below are the worst band point of each corner, from the ``signoff run`` of commit 0306799 on a clean
clone under ``taskset -c 0-3`` (CI form, 2026-12-23). The driver output and the gate swing are the smaller side,
the power-down output the larger side.

.. list-table::
   :header-rows: 1

   * - corner
     - drv_out_v (V)
     - drv_out_lo_v (V)
     - drv_pd_v (V)
     - gate_swing_v (V)
     - drv_ma (mA)
   * - tt
     - 0.677
     - 0.672
     - 0.0083
     - 0.308
     - 2.69
   * - ss_hot
     - 0.629
     - 0.614
     - 0.0076
     - 0.305
     - 2.64
   * - ff_cold
     - 0.708
     - 0.704
     - 0.0088
     - 0.296
     - 2.70
   * - sf
     - 0.681
     - 0.677
     - 0.0082
     - 0.309
     - 2.70
   * - fs
     - 0.672
     - 0.666
     - 0.0083
     - 0.306
     - 2.68
   * - limit
     - at least 0.6
     - at least 0.6
     - at most 0.05
     - at least 0.25 (stretch)
     - at most 10 (stretch)

Every corner and band point meets the three rows. The smallest margin is that of ``drv_out_lo_v`` at ss_hot,
2.485 GHz (0.614 V). The driver output falls by about 1 % over the band, and the gate swing holds within 0.296 to
0.312 V over every corner and band point.

With ``birta_array`` extracted with wire resistance (``doc/birta_tx.rst``, section 7) one run of the bench takes
94 s of one core, and all 15 points would add about 20 minutes of core time to each run. The driver rows
therefore run only at ss_hot and ff_cold, 2.485 GHz, where the table above puts the least driver output and the
largest power-down output. The CI-form run of commit 29c3dd3 gave
0.623 V (drv_out), 0.608 V (drv_out_lo) and 0.0077 V (drv_pd) at ss_hot, and 0.703 V, 0.700 V and 0.0089 V at
ff_cold.

Two figures were compared once with a hand calculation, in ``tests/test_drv.py``. Unloaded, DO is a rail-to-rail
square at tt, whose fundamental is (2 / pi) VDD = 0.764 V, and the reduction reads it within 3 %. With 200 fF on
each DO, the supply current rises over the unloaded run by 2 C VDD f = 1.172 mA at 2.4425 GHz, and the reduction
reads the rise within 10 %.

5. Power-down
=============

The clamps were compared at the two corners at which the driver rows run. Each figure is one run of
``signoff sim signoff/birta_tx.toml drv --corner CORNER --at freq=2.485e9`` on the extracted cells, before the
clamps on commit fd93332 and with them on commit 7165a08. The figures of section 4 predate the clamps.

.. list-table::
   :header-rows: 1

   * - corner
     - commit
     - drv_out_v (V)
     - drv_out_lo_v (V)
     - drv_pd_v (V)
     - gate_swing_v (V)
     - drv_ma (mA)
   * - ss_hot
     - fd93332
     - 0.623
     - 0.608
     - 0.0077
     - 0.303
     - 2.61
   * - ss_hot
     - 7165a08
     - 0.620
     - 0.604
     - 0.0056
     - 0.302
     - 2.64
   * - ff_cold
     - fd93332
     - 0.703
     - 0.700
     - 0.0089
     - 0.298
     - 2.68
   * - ff_cold
     - 7165a08
     - 0.702
     - 0.699
     - 0.0053
     - 0.298
     - 2.71
   * - ss_hot
     - 4dbc165
     - 0.638
     - 0.620
     - 0.0061
     - 0.310
     - 2.86
   * - ff_cold
     - 4dbc165
     - 0.710
     - 0.705
     - 0.0059
     - 0.301
     - 2.93
   * - ss_hot
     - edabac7
     - 0.637
     - 0.619
     - 0.0061
     - 0.308
     - 2.87
   * - ff_cold
     - edabac7
     - 0.708
     - 0.704
     - 0.0059
     - 0.296
     - 2.96

The rows of commit 4dbc165 are its CI-form run, with the second inverter at 20 / 50 um and the array resized
for the clamped trim plates (Cs 17.10 um). With the clamps the power-down output falls by 28 % at ss_hot and by
41 % at ff_cold. The driver output falls by
at most 3.6 mV (``drv_out_lo_v`` at ss_hot, 0.6078 to 0.6042 V), which leaves that row 4 mV above its limit of
0.6 V, and the driver current rises by 1.0 % at ss_hot and 1.2 % at ff_cold. The larger Cs of the resized array
took that row to 0.600 V, and the second inverter of 20 / 50 um brought it to 0.620 V for 0.25 mA more driver
current (section 2). The rows of commit edabac7 are the ``signoff run`` of section 5 of ``doc/birta_tx.rst``, with the
DO leads of section 3 (Via2 along the jumper, a Via3 field and a wider Metal4 lead), whose added capacitance costs
1 to 2 mV of driver output.
