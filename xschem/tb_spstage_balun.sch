v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tb_spstage_balun.sch : output-stage S-parameters, two ideal 100 ohm baluns
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {birta_array.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -140 -190 2 0 {name=p1 sig_type=std_logic lab=IN_P}
C {lab_pin.sym} -140 -170 2 0 {name=p2 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} -140 -150 2 0 {name=p3 sig_type=std_logic lab=EN0}
C {lab_pin.sym} -140 -130 2 0 {name=p4 sig_type=std_logic lab=EN1}
C {lab_pin.sym} -140 -110 2 0 {name=p5 sig_type=std_logic lab=EN2}
C {lab_pin.sym} -140 -90 2 0 {name=p6 sig_type=std_logic lab=EN3}
C {lab_pin.sym} -140 -70 2 0 {name=p7 sig_type=std_logic lab=EN4}
C {lab_pin.sym} -140 -50 2 0 {name=p8 sig_type=std_logic lab=EN5}
C {lab_pin.sym} -140 -30 2 0 {name=p9 sig_type=std_logic lab=EN6}
C {lab_pin.sym} -140 -10 2 0 {name=p10 sig_type=std_logic lab=EN7}
C {lab_pin.sym} -140 10 2 0 {name=p11 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} -140 30 2 0 {name=p12 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} -140 50 2 0 {name=p13 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} -140 70 2 0 {name=p14 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} -140 90 2 0 {name=p15 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} -140 110 2 0 {name=p16 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} -140 130 2 0 {name=p17 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} -140 150 2 0 {name=p18 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} -140 170 2 0 {name=p19 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -140 190 2 0 {name=p20 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 140 -190 0 0 {name=p21 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 140 -170 0 0 {name=p22 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 140 -150 0 0 {name=p23 sig_type=std_logic lab=RFOUT_P}
C {lab_pin.sym} 140 -130 0 0 {name=p24 sig_type=std_logic lab=RFOUT_N}
C {lab_pin.sym} 140 -110 0 0 {name=p25 sig_type=std_logic lab=LCT}
C {lab_pin.sym} 140 -90 0 0 {name=p71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 0 -230 3 0 {name=p26 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 230 0 0 {name=g1 lab=GND}
C {tank.sym} 400 -150 0 0 {name=XTANK}
C {lab_pin.sym} 320 -180 2 0 {name=p27 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 320 -120 2 0 {name=p28 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -150 0 0 {name=p29 sig_type=std_logic lab=LCT}
C {vsource.sym} -700 450 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 420 3 0 {name=p30 sig_type=std_logic lab=VDD}
C {gnd.sym} -700 480 0 0 {name=g2 lab=GND}
C {vsource.sym} -600 450 0 0 {name=VEN0 value="\{acw >= 0 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -600 420 3 0 {name=p31 sig_type=std_logic lab=EN0}
C {gnd.sym} -600 480 0 0 {name=g3 lab=GND}
C {vsource.sym} -600 600 0 0 {name=VENB0 value="\{acw >= 0 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -600 570 3 0 {name=p32 sig_type=std_logic lab=ENB0}
C {gnd.sym} -600 630 0 0 {name=g4 lab=GND}
C {vsource.sym} -500 450 0 0 {name=VEN1 value="\{acw >= 1 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -500 420 3 0 {name=p33 sig_type=std_logic lab=EN1}
C {gnd.sym} -500 480 0 0 {name=g5 lab=GND}
C {vsource.sym} -500 600 0 0 {name=VENB1 value="\{acw >= 1 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -500 570 3 0 {name=p34 sig_type=std_logic lab=ENB1}
C {gnd.sym} -500 630 0 0 {name=g6 lab=GND}
C {vsource.sym} -400 450 0 0 {name=VEN2 value="\{acw >= 2 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -400 420 3 0 {name=p35 sig_type=std_logic lab=EN2}
C {gnd.sym} -400 480 0 0 {name=g7 lab=GND}
C {vsource.sym} -400 600 0 0 {name=VENB2 value="\{acw >= 2 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -400 570 3 0 {name=p36 sig_type=std_logic lab=ENB2}
C {gnd.sym} -400 630 0 0 {name=g8 lab=GND}
C {vsource.sym} -300 450 0 0 {name=VEN3 value="\{acw >= 3 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -300 420 3 0 {name=p37 sig_type=std_logic lab=EN3}
C {gnd.sym} -300 480 0 0 {name=g9 lab=GND}
C {vsource.sym} -300 600 0 0 {name=VENB3 value="\{acw >= 3 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -300 570 3 0 {name=p38 sig_type=std_logic lab=ENB3}
C {gnd.sym} -300 630 0 0 {name=g10 lab=GND}
C {vsource.sym} -200 450 0 0 {name=VEN4 value="\{acw >= 4 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -200 420 3 0 {name=p39 sig_type=std_logic lab=EN4}
C {gnd.sym} -200 480 0 0 {name=g11 lab=GND}
C {vsource.sym} -200 600 0 0 {name=VENB4 value="\{acw >= 4 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -200 570 3 0 {name=p40 sig_type=std_logic lab=ENB4}
C {gnd.sym} -200 630 0 0 {name=g12 lab=GND}
C {vsource.sym} -100 450 0 0 {name=VEN5 value="\{acw >= 5 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -100 420 3 0 {name=p41 sig_type=std_logic lab=EN5}
C {gnd.sym} -100 480 0 0 {name=g13 lab=GND}
C {vsource.sym} -100 600 0 0 {name=VENB5 value="\{acw >= 5 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -100 570 3 0 {name=p42 sig_type=std_logic lab=ENB5}
C {gnd.sym} -100 630 0 0 {name=g14 lab=GND}
C {vsource.sym} 0 450 0 0 {name=VEN6 value="\{acw >= 6 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} 0 420 3 0 {name=p43 sig_type=std_logic lab=EN6}
C {gnd.sym} 0 480 0 0 {name=g15 lab=GND}
C {vsource.sym} 0 600 0 0 {name=VENB6 value="\{acw >= 6 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} 0 570 3 0 {name=p44 sig_type=std_logic lab=ENB6}
C {gnd.sym} 0 630 0 0 {name=g16 lab=GND}
C {vsource.sym} 100 450 0 0 {name=VEN7 value="\{acw >= 7 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} 100 420 3 0 {name=p45 sig_type=std_logic lab=EN7}
C {gnd.sym} 100 480 0 0 {name=g17 lab=GND}
C {vsource.sym} 100 600 0 0 {name=VENB7 value="\{acw >= 7 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} 100 570 3 0 {name=p46 sig_type=std_logic lab=ENB7}
C {gnd.sym} 100 630 0 0 {name=g18 lab=GND}
C {vsource.sym} 200 450 0 0 {name=VTRIM0 value="\{vdd*(trim - 2*floor(trim/2))\}" savecurrent=false}
C {lab_pin.sym} 200 420 3 0 {name=p47 sig_type=std_logic lab=TRIM0}
C {gnd.sym} 200 480 0 0 {name=g19 lab=GND}
C {vsource.sym} 200 600 0 0 {name=VTRIM1 value="\{vdd*floor(trim/2)\}" savecurrent=false}
C {lab_pin.sym} 200 570 3 0 {name=p48 sig_type=std_logic lab=TRIM1}
C {gnd.sym} 200 630 0 0 {name=g20 lab=GND}
C {vsource.sym} -900 -400 0 0 {name=VP1 value="dc 0 ac 1 portnum 1 z0 100" savecurrent=false}
C {lab_pin.sym} -900 -430 3 0 {name=p49 sig_type=std_logic lab=PIN}
C {gnd.sym} -900 -370 0 0 {name=g21 lab=GND}
C {vcvs.sym} -800 -400 0 0 {name=EBIP value=0.5}
C {lab_pin.sym} -800 -430 3 0 {name=p50 sig_type=std_logic lab=BIP}
C {gnd.sym} -800 -370 0 0 {name=g22 lab=GND}
C {lab_pin.sym} -840 -420 2 0 {name=p51 sig_type=std_logic lab=PIN}
C {gnd.sym} -840 -380 0 0 {name=g23 lab=GND}
C {vcvs.sym} -700 -400 0 0 {name=EBIN value=-0.5}
C {lab_pin.sym} -700 -430 3 0 {name=p52 sig_type=std_logic lab=BIN}
C {gnd.sym} -700 -370 0 0 {name=g24 lab=GND}
C {lab_pin.sym} -740 -420 2 0 {name=p53 sig_type=std_logic lab=PIN}
C {gnd.sym} -740 -380 0 0 {name=g25 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=VSIP value="0" savecurrent=false}
C {lab_pin.sym} -600 -430 3 0 {name=p54 sig_type=std_logic lab=BIP}
C {lab_pin.sym} -600 -370 1 0 {name=p55 sig_type=std_logic lab=IN_P}
C {vsource.sym} -500 -400 0 0 {name=VSIN value="0" savecurrent=false}
C {lab_pin.sym} -500 -430 3 0 {name=p56 sig_type=std_logic lab=BIN}
C {lab_pin.sym} -500 -370 1 0 {name=p57 sig_type=std_logic lab=IN_N}
C {cccs.sym} -400 -400 0 0 {name=FBIP vnam=VSIP value=0.5}
C {lab_pin.sym} -400 -430 3 0 {name=p58 sig_type=std_logic lab=PIN}
C {gnd.sym} -400 -370 0 0 {name=g26 lab=GND}
C {cccs.sym} -300 -400 0 0 {name=FBIN vnam=VSIN value=-0.5}
C {lab_pin.sym} -300 -430 3 0 {name=p59 sig_type=std_logic lab=PIN}
C {gnd.sym} -300 -370 0 0 {name=g27 lab=GND}
C {vsource.sym} 300 -400 0 0 {name=VP2 value="dc 0 ac 1 portnum 2 z0 100" savecurrent=false}
C {lab_pin.sym} 300 -430 3 0 {name=p60 sig_type=std_logic lab=POUT}
C {gnd.sym} 300 -370 0 0 {name=g28 lab=GND}
C {vcvs.sym} 400 -400 0 0 {name=EBOP value=0.5}
C {lab_pin.sym} 400 -430 3 0 {name=p61 sig_type=std_logic lab=BOP}
C {gnd.sym} 400 -370 0 0 {name=g29 lab=GND}
C {lab_pin.sym} 360 -420 2 0 {name=p62 sig_type=std_logic lab=POUT}
C {gnd.sym} 360 -380 0 0 {name=g30 lab=GND}
C {vcvs.sym} 500 -400 0 0 {name=EBON value=-0.5}
C {lab_pin.sym} 500 -430 3 0 {name=p63 sig_type=std_logic lab=BON}
C {gnd.sym} 500 -370 0 0 {name=g31 lab=GND}
C {lab_pin.sym} 460 -420 2 0 {name=p64 sig_type=std_logic lab=POUT}
C {gnd.sym} 460 -380 0 0 {name=g32 lab=GND}
C {vsource.sym} 600 -400 0 0 {name=VSOP value="0" savecurrent=false}
C {lab_pin.sym} 600 -430 3 0 {name=p65 sig_type=std_logic lab=BOP}
C {lab_pin.sym} 600 -370 1 0 {name=p66 sig_type=std_logic lab=RFOUT_P}
C {vsource.sym} 700 -400 0 0 {name=VSON value="0" savecurrent=false}
C {lab_pin.sym} 700 -430 3 0 {name=p67 sig_type=std_logic lab=BON}
C {lab_pin.sym} 700 -370 1 0 {name=p68 sig_type=std_logic lab=RFOUT_N}
C {cccs.sym} 800 -400 0 0 {name=FBOP vnam=VSOP value=0.5}
C {lab_pin.sym} 800 -430 3 0 {name=p69 sig_type=std_logic lab=POUT}
C {gnd.sym} 800 -370 0 0 {name=g33 lab=GND}
C {cccs.sym} 900 -400 0 0 {name=FBON vnam=VSON value=-0.5}
C {lab_pin.sym} 900 -430 3 0 {name=p70 sig_type=std_logic lab=POUT}
C {gnd.sym} 900 -370 0 0 {name=g34 lab=GND}
C {code_shown.sym} -700 -800 0 0 {name=PARAMETERS only_toplevel=false value="
* Defaults for a run by hand.
.param vdd  = 1.2
.param freq = 2.4425e9
.param acw  = 7
.param trim = 1

* .control cannot read a parameter, so freq is handed over as a vector.
.csparam fband = \{freq\}
"}
C {code_shown.sym} -300 -800 0 0 {name=CONTROL only_toplevel=false value="
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* The loop sets the enable and trim sources with alter. alterparam would
* need a reset at each point, and reset reads the kit's model libraries
* again. The levels are scaled from the VDD source, so that they follow a
* vdd set after this section.
let supply = @vdd[dc]

* sp solves its own operating point before each point, so every one of the
* 32 runs pays for one. ngspice cannot share one .op per code among the trims.
foreach code 0 1 2 3 4 5 6 7

  * thermometer enables
  foreach unit 0 1 2 3 4 5 6 7
    alter @ven\{$unit\}[dc] = supply*($code ge $unit)
    alter @venb\{$unit\}[dc] = supply*($code lt $unit)
  end

  foreach setting 0 1 2 3
    alter @vtrim0[dc] = supply*($setting - 2*floor($setting/2))
    alter @vtrim1[dc] = supply*floor($setting/2)
    sp lin 1 $&fband $&fband
    wrdata balun_acw\{$code\}_trim\{$setting\}.dat s_1_1 s_1_2 s_2_1 s_2_2
    destroy all
  end
end
.endc
"}
