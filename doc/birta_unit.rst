..
   ---------------------------------------------------------------------------
   birta_unit.rst : datasheet of the sub-PA unit
   ---------------------------------------------------------------------------

=========================
birta_unit: sub-PA unit
=========================

1. Design
=========

``birta_unit`` is one of the eight units of the output stage. It is the sub-PA of section 4.1 of "A digitally
controlled power amplifier with neutralization capacitors for Zigbee applications": a pseudo-differential pair
of push-pull inverters with common-source enable switches. The drains of the two NMOS switches are joined at
node SN, and those of the two PMOS switches at node SP, so the sources of the input devices sit on a virtual
ground for the differential signal. A cap_cmim from each side's gate net to the other side's drain net
neutralizes Cgd (section 2 of the same paper). The NMOS and PMOS gates of one side share one net.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - G_P, G_N
     - inout
     - gate nets of the two sides, shared by the eight units of the array
   * - D_P, D_N
     - inout
     - drain nets, to the tank and the match
   * - EN
     - input
     - NMOS switch enable, active high
   * - ENB
     - input
     - PMOS switch enable, active low
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Sizes
========

The sizes are read from ``design/sizes.tcl`` by the schematic and by the layout script. ``birta size`` writes
that file. The transistors are chosen sizes carried over from ``design/targets.tcl``, and Cc is computed from the
extracted unit (section 4). All lengths are 0.13 um.

.. list-table::
   :header-rows: 1

   * - device
     - count
     - width (um)
     - fingers
   * - input NMOS (MNP, MNN)
     - 2
     - 8
     - 4
   * - NMOS switch (MSNP, MSNN)
     - 2
     - 16
     - 4
   * - input PMOS (MPP, MPN)
     - 2
     - 20
     - 4
   * - PMOS switch (MSPP, MSPN)
     - 2
     - 40
     - 8
   * - Cc (CCP, CCN), cap_cmim
     - 2
     - 2.63 x 2.63
     - 10.80 fF at cap_typ

3. Layout
=========

The cell measures 21.56 um by 21.51 um (463.76 um2) and is drawn by ``layout/birta_unit.tcl`` from Magic's
SG13G2 generators. The NMOS row lies at the bottom inside a p+ ring tied to VSS, and the PMOS row at the top
inside an n-well ring tied to VDD. Each input pair is placed A B B A, each letter being a two-finger half of
one device, with a shorted dummy at each end of the row. The switches of each row are one generator device
placed beside the pair. The drain and gate of each letter rise in one Metal2 column from the NMOS row to the
PMOS row.

Four Metal3 rails cross the channel between the rows over the full width, so that the units of an array join
by abutment. From the bottom they are G_P, D_N, D_P and G_N, so each gate rail lies beside the other side's
drain rail. The two Cc sit over the channel, each the point image of the other. VSS and VDD are the bottom and
top Metal1 rails. EN leaves on Metal3 at the bottom edge and ENB at the top edge, so each unit's pair stays
separate in the array.

The script checks every size it reads before it draws, and stops with an error that names the size and its value.
It refuses a value that is no number and a finger count that is no whole number, a length under the kit's 0.13 um,
a length or finger width off the 10 nm grid, input fingers under 0.49 um (the Metal1 pad of each drain via would
fall under Metal1's least area, M1.d), switch fingers under 0.30 um (the generator then widens the diffusion round
the contacts), an odd or unequal finger count of the input pairs, and a Cc that is not square, is off the 10 nm
grid, lies outside the 2.0 to 28.8 um of ``mim.side_min`` and ``mim.side_max`` or exceeds 3.19 um, where the Metal5
plates of CCP and CCN come nearer than 0.21 um (M5.b). The limits that the array sets on the unit, its width against
Cc, the height of its NMOS row and EN left of ENB, are checked by ``layout/birta_array.tcl`` (``doc/birta_array.rst``,
section 3). ``tests/test_layout_unit.py`` runs each refusal and a case just inside each limit. The limits were found
on layouts that sign-off's drc and lvs passed just inside them and failed just outside.

4. Neutralization
=================

The bench ``benches/unitcap.sp`` holds all four RF nets at vdd/2, drives D_P alone with 1 V of AC at 2.4425
GHz, and reads the current into each gate net and into D_P. The current into G_P gives the same-side coupling
(Cgd of both devices and wiring), the current into G_N the cross coupling (Cc and wiring), and the current into
D_P the whole load of the drain net. The table gives ``design/figures.csv``, written by ``bin/birta measure``
on 2026-12-23 from ``signoff sim signoff/birta_tx.toml unitcap`` on the netlist extracted with parasitics "c",
with Cc at 2.63 um. The schematic row is the same bench run with ``--schematic`` at tt, with Cc at 2.54 um
before the resize that the clamped trim plates asked for (``doc/birta_array.rst``, section 4).

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - same side (fF)
     - cross (fF)
     - cross over same
     - drain load (fF)
   * - tt
     - schematic
     - 11.70
     - 10.14
     - 0.867
     - 26.66
   * - tt
     - extracted
     - 14.78
     - 14.20
     - 0.961
     - 43.59
   * - ss_hot
     - extracted
     - 14.44
     - 15.23
     - 1.054
     - 44.80
   * - ff_cold
     - extracted
     - 15.16
     - 13.16
     - 0.868
     - 42.48
   * - sf
     - extracted
     - 14.83
     - 14.20
     - 0.958
     - 43.55
   * - fs
     - extracted
     - 14.73
     - 14.19
     - 0.963
     - 43.64

The unit is drawn below balance on purpose. The trim bank of ``birta_array`` adds one LSB at the default code,
and ``birta size`` sets Cc so that the eight units, that LSB and the array's own coupling together meet the
same-side coupling of the extracted array at tt (``doc/birta_array.rst``). The stretch row unit_balance, which
holds the unit alone to 0.86 to 1.14, missed at ff_cold (0.825) with Cc at 2.54 um and lies between 0.868 and
1.054 with Cc at 2.63 um.

The cross coupling at tt was checked by hand. The drawn Cc is 1.5 fF/um2 x 2.63 um x 2.63 um plus
0.04 fF/um of perimeter, or 10.80 fF, and extraction adds 3.40 fF of wiring between G_N and D_P. The sum,
14.20 fF, equals the simulated 14.197 fF to the printed digit. The wiring coupling does not follow the cap_cmim
corner, so the corner spread of the ratio after extraction is narrower than on the schematic.

An earlier order of the rails, G_P, D_P, D_N and G_N, put 6.3 fF of wiring on each side's own gate and drain
and left the ratio at 0.71 after extraction at tt, with Cc at 2.66 um. On the stage deck of the second review,
that ratio gives an S12 between -28 and -30 dB, so the rails were reordered.
