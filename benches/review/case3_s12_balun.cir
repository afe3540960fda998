BIRTA output stage, differential S12, ideal baluns
* ---------------------------------------------------------------------------
* case3_s12_balun.cir : output-stage S12, two 100 ohm balun ports
* ---------------------------------------------------------------------------
*
* Study deck. Ideal here: the two 100 ohm ports, the baluns built from E and
* F sources, and the tank (see case3_stage.inc). Each balun holds the common
* mode of its pair at ground, which leaves the differential mode of this
* symmetric stage unchanged. case3_s12_cc.py runs it as the check of the
* mixed-mode conversion.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.param vdd    = 1.2
.param nunits = 8

.include ../../build/netlist/birta_unit.spice
.include case3_stage.inc

* ---------------------------------------------------------------------------
* Input port and balun
* ---------------------------------------------------------------------------

VP1     PIN      0        dc 0 ac 1 portnum 1 z0 100
EBIP    BIP      0        PIN      0        0.5
EBIN    BIN      0        PIN      0       -0.5
VSIP    BIP      IN_P     0
VSIN    BIN      IN_N     0
FBIP    PIN      0        VSIP     0.5
FBIN    PIN      0        VSIN    -0.5

* ---------------------------------------------------------------------------
* Output port and balun
* ---------------------------------------------------------------------------

VP2     POUT     0        dc 0 ac 1 portnum 2 z0 100
EBOP    BOP      0        POUT     0        0.5
EBON    BON      0        POUT     0       -0.5
VSOP    BOP      RFOUT_P  0
VSON    BON      RFOUT_N  0
FBOP    POUT     0        VSOP     0.5
FBON    POUT     0        VSON    -0.5

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* After sp the node voltages are those of the last excitation, port 2, so the
* second file holds the reverse drive used by the hand check.
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

foreach n 8 1
  alterparam nunits = $n
  reset
  sp lin 3 2.4e9 2.485e9
  wrdata /tmp/case3/s12_balun_{$n}.dat s_1_1 s_1_2 s_2_1 s_2_2
  let vin  = v(in_p) - v(in_n)
  let vg   = v(g_p) - v(g_n)
  let vout = v(out_p) - v(out_n)
  let vrf  = v(rfout_p) - v(rfout_n)
  wrdata /tmp/case3/nodes_balun_{$n}.dat vin vg vout vrf
  destroy all
end
.endc

.end
