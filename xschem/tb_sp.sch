v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tb_sp.sch : transmit driver S-parameters, four 50 ohm ports
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {birta_tx.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -140 -90 2 0 {name=p1 sig_type=std_logic lab=RFIN_P}
C {lab_pin.sym} -140 -70 2 0 {name=p2 sig_type=std_logic lab=RFIN_N}
C {lab_pin.sym} -140 -50 2 0 {name=p3 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} -140 -30 2 0 {name=p4 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} -140 -10 2 0 {name=p5 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} -140 10 2 0 {name=p6 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -140 30 2 0 {name=p7 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -140 50 2 0 {name=p8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 -90 0 0 {name=p9 sig_type=std_logic lab=RFOUT_P}
C {lab_pin.sym} 140 -70 0 0 {name=p10 sig_type=std_logic lab=RFOUT_N}
C {lab_pin.sym} 140 -50 0 0 {name=p11 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 140 -30 0 0 {name=p12 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 140 -10 0 0 {name=p13 sig_type=std_logic lab=LCT}
C {lab_pin.sym} 0 -130 3 0 {name=p14 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 130 0 0 {name=g1 lab=GND}
C {tank.sym} 400 -150 0 0 {name=XTANK}
C {lab_pin.sym} 320 -180 2 0 {name=p15 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 320 -120 2 0 {name=p16 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -150 0 0 {name=p17 sig_type=std_logic lab=LCT}
C {vsource.sym} -700 450 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 420 3 0 {name=p18 sig_type=std_logic lab=VDD}
C {gnd.sym} -700 480 0 0 {name=g2 lab=GND}
C {vsource.sym} -600 450 0 0 {name=VACW0 value="\{vdd*(acw - 2*floor(acw/2))\}" savecurrent=false}
C {lab_pin.sym} -600 420 3 0 {name=p19 sig_type=std_logic lab=ACW0}
C {gnd.sym} -600 480 0 0 {name=g3 lab=GND}
C {vsource.sym} -500 450 0 0 {name=VACW1 value="\{vdd*(floor(acw/2) - 2*floor(acw/4))\}" savecurrent=false}
C {lab_pin.sym} -500 420 3 0 {name=p20 sig_type=std_logic lab=ACW1}
C {gnd.sym} -500 480 0 0 {name=g4 lab=GND}
C {vsource.sym} -400 450 0 0 {name=VACW2 value="\{vdd*floor(acw/4)\}" savecurrent=false}
C {lab_pin.sym} -400 420 3 0 {name=p21 sig_type=std_logic lab=ACW2}
C {gnd.sym} -400 480 0 0 {name=g5 lab=GND}
C {vsource.sym} -300 450 0 0 {name=VTRIM0 value="\{vdd*(trim - 2*floor(trim/2))\}" savecurrent=false}
C {lab_pin.sym} -300 420 3 0 {name=p22 sig_type=std_logic lab=TRIM0}
C {gnd.sym} -300 480 0 0 {name=g6 lab=GND}
C {vsource.sym} -200 450 0 0 {name=VTRIM1 value="\{vdd*floor(trim/2)\}" savecurrent=false}
C {lab_pin.sym} -200 420 3 0 {name=p23 sig_type=std_logic lab=TRIM1}
C {gnd.sym} -200 480 0 0 {name=g7 lab=GND}
C {vsource.sym} -100 450 0 0 {name=VPD value=0 savecurrent=false}
C {lab_pin.sym} -100 420 3 0 {name=p24 sig_type=std_logic lab=PD}
C {gnd.sym} -100 480 0 0 {name=g8 lab=GND}
C {vsource.sym} -500 -400 0 0 {name=VP1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {lab_pin.sym} -500 -430 3 0 {name=p25 sig_type=std_logic lab=RFIN_P}
C {gnd.sym} -500 -370 0 0 {name=g9 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=VP2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {lab_pin.sym} -400 -430 3 0 {name=p26 sig_type=std_logic lab=RFIN_N}
C {gnd.sym} -400 -370 0 0 {name=g10 lab=GND}
C {vsource.sym} 500 -400 0 0 {name=VP3 value="dc 0 ac 1 portnum 3 z0 50" savecurrent=false}
C {lab_pin.sym} 500 -430 3 0 {name=p27 sig_type=std_logic lab=RFOUT_P}
C {gnd.sym} 500 -370 0 0 {name=g11 lab=GND}
C {vsource.sym} 600 -400 0 0 {name=VP4 value="dc 0 ac 1 portnum 4 z0 50" savecurrent=false}
C {lab_pin.sym} 600 -430 3 0 {name=p28 sig_type=std_logic lab=RFOUT_N}
C {gnd.sym} 600 -370 0 0 {name=g12 lab=GND}
C {code_shown.sym} -700 -700 0 0 {name=PARAMETERS only_toplevel=false value="
* Defaults for a run by hand. signoff sets vdd and freq after them.
.param vdd  = 1.2
.param freq = 2.4425e9
.param acw  = 7
.param trim = 1

* .control cannot read a parameter, so freq is handed over as a vector.
.csparam fband = \{freq\}

* The operating point of every sp starts with the output pins at
* mid-supply. From zero, one or two of the 32 points at sf and ss_hot fell
* back to the transient op under KLU. With the pins at mid-supply ss_hot
* no longer did, but sf still did, so this bench solves with Sparse as
* bench op does. The card follows the klu option that signoff writes.
.option sparse
.nodeset v(out_p)=\{vdd/2\} v(out_n)=\{vdd/2\} v(lct)=\{vdd/2\}
"}
C {code_shown.sym} -300 -700 0 0 {name=CONTROL only_toplevel=false value="
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* The loop sets the ACW and trim sources with alter. alterparam would need
* a reset at each point, and reset reads the kit's model libraries again.
* The levels are scaled from the VDD source, because signoff sets vdd after
* this section.
let supply = @vdd[dc]

* sp solves its own operating point before each point, and the trim
* switches change it, so each of the 32 runs pays for one.
foreach code 0 1 2 3 4 5 6 7

  * ACW bits
  alter @vacw0[dc] = supply*($code - 2*floor($code/2))
  alter @vacw1[dc] = supply*(floor($code/2) - 2*floor($code/4))
  alter @vacw2[dc] = supply*floor($code/4)

  foreach setting 0 1 2 3
    alter @vtrim0[dc] = supply*($setting - 2*floor($setting/2))
    alter @vtrim1[dc] = supply*floor($setting/2)
    sp lin 1 $&fband $&fband
    wrdata sp_acw\{$code\}_trim\{$setting\}.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    destroy all
  end
end
.endc
"}
