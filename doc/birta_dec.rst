..
   ---------------------------------------------------------------------------
   birta_dec.rst : datasheet of the unit enable decoder
   ---------------------------------------------------------------------------

==================================
birta_dec: unit enable decoder
==================================

1. Design
=========

``birta_dec`` turns the 3-bit amplitude control word into the thermometer enables of the eight units of
``birta_array``, and power-down into the enables of the driver. Unit k is on (EN{k} high, ENB{k} low) when
k is at most ACW (ACW = 4 ACW2 + 2 ACW1 + ACW0) and PD is low, so ACW 000 turns on unit 0 alone and ACW 111 all
eight. PD high turns every unit and the driver off. The logic is the project's own static CMOS, drawn from
Magic's SG13G2 device generators: for each unit one gate of NOT PD and the ACW bits, an inverter, and the EN and
ENB output inverters, which drive the gates of the unit's switches.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ACW0, ACW1, ACW2
     - input
     - amplitude control word, binary, 1.2 V CMOS
   * - PD
     - input
     - power-down, active high
   * - EN0 to EN7
     - output
     - NMOS switch enable of unit k, high when k <= ACW and PD is low
   * - ENB0 to ENB7
     - output
     - PMOS switch enable of unit k, the complement of EN{k}
   * - DEN, DENB
     - output
     - driver enable (NOT PD) and its complement (PD)
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Sizes
========

The sizes are read from ``design/sizes.tcl``, written by ``birta size`` from the chosen values of
``design/targets.tcl``. All lengths are 0.13 um. The output inverters are drawn as fingers of the logic width.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS (um)
     - PMOS (um)
     - load
   * - logic gates and inverters
     - 1
     - 2
     -
   * - EN{k} and DEN output inverters
     - 2, 2 fingers
     - 4, 2 fingers
     - two NMOS switches of 16 um (EN), the driver's NMOS switches of 24 and 32 um (DEN)
   * - ENB{k} and DENB output inverters
     - 4, 4 fingers
     - 8, 4 fingers
     - two PMOS switches of 40 um (ENB), the driver's PMOS switches of 60 and 80 um (DENB)

3. Layout
=========

The cell measures 172.48 um by 11.82 um (2039 um2), eight unit pitches of ``birta_unit`` wide, and is drawn by
``layout/birta_dec.tcl``. Each unit has its own slice, with the NMOS in a p+ ring tied to VSS and the PMOS in an
n-well ring tied to VDD. EN{k} and ENB{k} leave on Metal4 at the top edge, 21.56 um apart and at the unit's own
offsets, so that they meet the EN and ENB pins of ``birta_array`` when the cells are aligned. ACW0 to ACW2, PD,
DEN and DENB are Metal3 pins on the left edge. The script names its generated devices with the prefix
``birta_dec_``, because Magic names a generated device from its parameters, and a device of another cell with
a colliding name would be overwritten in ``build/mag``.

``layout/birta_dec.tcl`` refuses, with a Tcl error that names the size key and its value and before anything is
drawn, a ``dec.*`` value that is no plain decimal number; ``dec.l`` under 0.13 um or off the 10 nm grid;
``dec.n.w`` or ``dec.p.w`` under 0.49 um, whose output contacts' Metal1 falls under the 0.09 um2 least area, or
off the 10 nm grid; an EN or ENB stage's width that is no whole number of ``dec.n.w`` or ``dec.p.w`` fingers, or
whose NMOS and PMOS finger counts differ, as the two share their stripes; and a length or finger count that runs a
slice past its EN lead (``dec.l`` of 0.23 um draws with the sizes of section 2, 0.24 um does not). Longer gates and
wider fingers than those of section 2 draw clean in DRC and LVS within these limits. ``tests/test_layout_dec.py``
holds each limit on either side.

4. Figures
==========

The bench ``dec`` (``benches/dec.sp``, post script ``benches/dec.py``) solves all 16 combinations of ACW and
PD on the extracted netlist, with each output loaded by the switch gates it drives in the block. It counts the
outputs that lie more than 10 % of VDD from the rail they should be at, and gives the supply current with PD high,
the worst of the eight ACW values. The table gives the run of ``signoff sim signoff/birta_tx.toml dec`` on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - corner
     - dec_errors (row, at most 0)
     - supply current with PD high (nA)
   * - tt
     - 0
     - 5.4
   * - ss_hot
     - 0
     - 5.2
   * - ff_cold
     - 0
     - 6.1
   * - sf
     - 0
     - 10.2
   * - fs
     - 0
     - 5.4

The supply current with PD high is the decoder's alone. Row ipd of the specification holds the whole block and
waits for the top.
