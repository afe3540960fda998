BIRTA output stage, differential S12, four single-ended ports
* ---------------------------------------------------------------------------
* case3_s12_sp.cir : output-stage S12, four 50 ohm ports
* ---------------------------------------------------------------------------
*
* Study deck. Ideal here: the four 50 ohm ports and the tank (see
* case3_stage.inc). The mixed-mode conversion is done by case3_s12_cc.py,
* which also swaps the unit netlist, the corner and the output file.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.param vdd    = 1.2
.param nunits = 8

.include ../../build/netlist/birta_unit.spice
.include case3_stage.inc

* ---------------------------------------------------------------------------
* Ports
* ---------------------------------------------------------------------------

VP1     IN_P     0        dc 0 ac 1 portnum 1 z0 50
VP2     IN_N     0        dc 0 ac 1 portnum 2 z0 50
VP3     RFOUT_P  0        dc 0 ac 1 portnum 3 z0 50
VP4     RFOUT_N  0        dc 0 ac 1 portnum 4 z0 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

foreach n 8 1
  alterparam nunits = $n
  reset
  op
  echo "bias nunits $n g_p $&v(g_p) out_p $&v(out_p) idd $&i(vdd)"
  sp lin 3 2.4e9 2.485e9
  wrdata /tmp/case3/s12_sp_{$n}.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  destroy all
end
.endc

.end
