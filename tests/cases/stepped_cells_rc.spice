* ---------------------------------------------------------------------------
* stepped_cells_rc.spice : flat test top under a second name
* ---------------------------------------------------------------------------
*
* The cell of NETLIST in tests/test_stepped.py, extracted with wire
* resistance: the output net holds one more piece.

.subckt top_rc IN OUT
R1 IN OUT__a_120_40 1k
RW1 OUT__a_120_40 OUT 2
C1 OUT 0 1p
.ends
