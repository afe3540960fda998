v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* birta_tx.sch : digitally stepped 2.4 GHz transmit driver
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p_RFIN_P lab=RFIN_P}
C {ipin.sym} -1200 -570 0 0 {name=p_RFIN_N lab=RFIN_N}
C {ipin.sym} -1200 -540 0 0 {name=p_ACW0 lab=ACW0}
C {ipin.sym} -1200 -510 0 0 {name=p_ACW1 lab=ACW1}
C {ipin.sym} -1200 -480 0 0 {name=p_ACW2 lab=ACW2}
C {ipin.sym} -1200 -450 0 0 {name=p_TRIM0 lab=TRIM0}
C {ipin.sym} -1200 -420 0 0 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -1200 -390 0 0 {name=p_PD lab=PD}
C {opin.sym} -1200 -360 0 0 {name=p_RFOUT_P lab=RFOUT_P}
C {opin.sym} -1200 -330 0 0 {name=p_RFOUT_N lab=RFOUT_N}
C {iopin.sym} -1200 -300 0 0 {name=p_OUT_P lab=OUT_P}
C {iopin.sym} -1200 -270 0 0 {name=p_OUT_N lab=OUT_N}
C {iopin.sym} -1200 -240 0 0 {name=p_LCT lab=LCT}
C {iopin.sym} -1200 -210 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1200 -180 0 0 {name=p_VSS lab=VSS}
C {birta_drv.sym} -600 -200 0 0 {name=XDRV}
C {lab_pin.sym} -720 -240 2 0 {name=l1 sig_type=std_logic lab=RFIN_P}
C {lab_pin.sym} -720 -220 2 0 {name=l2 sig_type=std_logic lab=RFIN_N}
C {lab_pin.sym} -720 -180 2 0 {name=l3 sig_type=std_logic lab=DEN}
C {lab_pin.sym} -720 -160 2 0 {name=l4 sig_type=std_logic lab=DENB}
C {lab_pin.sym} -480 -240 0 0 {name=l5 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} -480 -220 0 0 {name=l6 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} -600 -300 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -100 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {birta_array.sym} 0 0 0 0 {name=XARRAY}
C {lab_pin.sym} -140 -190 2 0 {name=l9 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} -140 -170 2 0 {name=l10 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} -140 -150 2 0 {name=l11 sig_type=std_logic lab=EN0}
C {lab_pin.sym} -140 -130 2 0 {name=l12 sig_type=std_logic lab=EN1}
C {lab_pin.sym} -140 -110 2 0 {name=l13 sig_type=std_logic lab=EN2}
C {lab_pin.sym} -140 -90 2 0 {name=l14 sig_type=std_logic lab=EN3}
C {lab_pin.sym} -140 -70 2 0 {name=l15 sig_type=std_logic lab=EN4}
C {lab_pin.sym} -140 -50 2 0 {name=l16 sig_type=std_logic lab=EN5}
C {lab_pin.sym} -140 -30 2 0 {name=l17 sig_type=std_logic lab=EN6}
C {lab_pin.sym} -140 -10 2 0 {name=l18 sig_type=std_logic lab=EN7}
C {lab_pin.sym} -140 10 2 0 {name=l19 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} -140 30 2 0 {name=l20 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} -140 50 2 0 {name=l21 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} -140 70 2 0 {name=l22 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} -140 90 2 0 {name=l23 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} -140 110 2 0 {name=l24 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} -140 130 2 0 {name=l25 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} -140 150 2 0 {name=l26 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} -140 170 2 0 {name=l27 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -140 190 2 0 {name=l28 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 140 -190 0 0 {name=l29 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 140 -170 0 0 {name=l30 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 140 -150 0 0 {name=l31 sig_type=std_logic lab=RFOUT_P}
C {lab_pin.sym} 140 -130 0 0 {name=l32 sig_type=std_logic lab=RFOUT_N}
C {lab_pin.sym} 140 -110 0 0 {name=l33 sig_type=std_logic lab=LCT}
C {lab_pin.sym} 140 -90 0 0 {name=l60 sig_type=std_logic lab=DENB}
C {lab_pin.sym} 0 -230 3 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 1 0 {name=l35 sig_type=std_logic lab=VSS}
C {birta_dec.sym} -600 400 0 0 {name=XDEC}
C {lab_pin.sym} -740 210 2 0 {name=l36 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} -740 230 2 0 {name=l37 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} -740 250 2 0 {name=l38 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} -740 270 2 0 {name=l39 sig_type=std_logic lab=PD}
C {lab_pin.sym} -460 210 0 0 {name=l40 sig_type=std_logic lab=EN0}
C {lab_pin.sym} -460 230 0 0 {name=l41 sig_type=std_logic lab=EN1}
C {lab_pin.sym} -460 250 0 0 {name=l42 sig_type=std_logic lab=EN2}
C {lab_pin.sym} -460 270 0 0 {name=l43 sig_type=std_logic lab=EN3}
C {lab_pin.sym} -460 290 0 0 {name=l44 sig_type=std_logic lab=EN4}
C {lab_pin.sym} -460 310 0 0 {name=l45 sig_type=std_logic lab=EN5}
C {lab_pin.sym} -460 330 0 0 {name=l46 sig_type=std_logic lab=EN6}
C {lab_pin.sym} -460 350 0 0 {name=l47 sig_type=std_logic lab=EN7}
C {lab_pin.sym} -460 370 0 0 {name=l48 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} -460 390 0 0 {name=l49 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} -460 410 0 0 {name=l50 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} -460 430 0 0 {name=l51 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} -460 450 0 0 {name=l52 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} -460 470 0 0 {name=l53 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} -460 490 0 0 {name=l54 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} -460 510 0 0 {name=l55 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} -460 530 0 0 {name=l56 sig_type=std_logic lab=DEN}
C {lab_pin.sym} -460 550 0 0 {name=l57 sig_type=std_logic lab=DENB}
C {lab_pin.sym} -600 170 3 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 630 1 0 {name=l59 sig_type=std_logic lab=VSS}
