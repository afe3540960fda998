v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p_IN_P lab=IN_P}
C {ipin.sym} -800 -570 0 0 {name=p_IN_N lab=IN_N}
C {iopin.sym} -800 -540 0 0 {name=p_OUT_P lab=OUT_P}
C {iopin.sym} -800 -510 0 0 {name=p_OUT_N lab=OUT_N}
C {iopin.sym} -800 -480 0 0 {name=p_RFOUT_P lab=RFOUT_P}
C {iopin.sym} -800 -450 0 0 {name=p_RFOUT_N lab=RFOUT_N}
C {iopin.sym} -800 -420 0 0 {name=p_LCT lab=LCT}
C {ipin.sym} -800 -390 0 0 {name=p_EN0 lab=EN0}
C {ipin.sym} -800 -360 0 0 {name=p_EN1 lab=EN1}
C {ipin.sym} -800 -330 0 0 {name=p_EN2 lab=EN2}
C {ipin.sym} -800 -300 0 0 {name=p_EN3 lab=EN3}
C {ipin.sym} -800 -270 0 0 {name=p_EN4 lab=EN4}
C {ipin.sym} -800 -240 0 0 {name=p_EN5 lab=EN5}
C {ipin.sym} -800 -210 0 0 {name=p_EN6 lab=EN6}
C {ipin.sym} -800 -180 0 0 {name=p_EN7 lab=EN7}
C {ipin.sym} -800 -150 0 0 {name=p_ENB0 lab=ENB0}
C {ipin.sym} -800 -120 0 0 {name=p_ENB1 lab=ENB1}
C {ipin.sym} -800 -90 0 0 {name=p_ENB2 lab=ENB2}
C {ipin.sym} -800 -60 0 0 {name=p_ENB3 lab=ENB3}
C {ipin.sym} -800 -30 0 0 {name=p_ENB4 lab=ENB4}
C {ipin.sym} -800 0 0 0 {name=p_ENB5 lab=ENB5}
C {ipin.sym} -800 30 0 0 {name=p_ENB6 lab=ENB6}
C {ipin.sym} -800 60 0 0 {name=p_ENB7 lab=ENB7}
C {ipin.sym} -800 90 0 0 {name=p_TRIM0 lab=TRIM0}
C {ipin.sym} -800 120 0 0 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -800 210 0 0 {name=p_PD lab=PD}
C {iopin.sym} -800 150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -800 180 0 0 {name=p_VSS lab=VSS}
C {birta_unit.sym} 0 -300 0 0 {name=XU0}
C {lab_pin.sym} -120 -340 2 0 {name=l1 sig_type=std_logic lab=G_P}
C {lab_pin.sym} -120 -320 2 0 {name=l2 sig_type=std_logic lab=G_N}
C {lab_pin.sym} -120 -280 2 0 {name=l3 sig_type=std_logic lab=EN0}
C {lab_pin.sym} -120 -260 2 0 {name=l4 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 120 -340 0 0 {name=l5 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 120 -320 0 0 {name=l6 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 0 -400 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 300 -300 0 0 {name=XU1}
C {lab_pin.sym} 180 -340 2 0 {name=l9 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 180 -320 2 0 {name=l10 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 180 -280 2 0 {name=l11 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 180 -260 2 0 {name=l12 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 420 -340 0 0 {name=l13 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 420 -320 0 0 {name=l14 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 300 -400 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 600 -300 0 0 {name=XU2}
C {lab_pin.sym} 480 -340 2 0 {name=l17 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 480 -320 2 0 {name=l18 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 480 -280 2 0 {name=l19 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 480 -260 2 0 {name=l20 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 720 -340 0 0 {name=l21 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 720 -320 0 0 {name=l22 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 600 -400 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 900 -300 0 0 {name=XU3}
C {lab_pin.sym} 780 -340 2 0 {name=l25 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 780 -320 2 0 {name=l26 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 780 -280 2 0 {name=l27 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 780 -260 2 0 {name=l28 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1020 -340 0 0 {name=l29 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1020 -320 0 0 {name=l30 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 900 -400 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 1200 -300 0 0 {name=XU4}
C {lab_pin.sym} 1080 -340 2 0 {name=l33 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1080 -320 2 0 {name=l34 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1080 -280 2 0 {name=l35 sig_type=std_logic lab=EN4}
C {lab_pin.sym} 1080 -260 2 0 {name=l36 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1320 -340 0 0 {name=l37 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1320 -320 0 0 {name=l38 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1200 -400 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 1500 -300 0 0 {name=XU5}
C {lab_pin.sym} 1380 -340 2 0 {name=l41 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1380 -320 2 0 {name=l42 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1380 -280 2 0 {name=l43 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 1380 -260 2 0 {name=l44 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} 1620 -340 0 0 {name=l45 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1620 -320 0 0 {name=l46 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1500 -400 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 1800 -300 0 0 {name=XU6}
C {lab_pin.sym} 1680 -340 2 0 {name=l49 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1680 -320 2 0 {name=l50 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1680 -280 2 0 {name=l51 sig_type=std_logic lab=EN6}
C {lab_pin.sym} 1680 -260 2 0 {name=l52 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} 1920 -340 0 0 {name=l53 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 1920 -320 0 0 {name=l54 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1800 -400 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {birta_unit.sym} 2100 -300 0 0 {name=XU7}
C {lab_pin.sym} 1980 -340 2 0 {name=l57 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1980 -320 2 0 {name=l58 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1980 -280 2 0 {name=l59 sig_type=std_logic lab=EN7}
C {lab_pin.sym} 1980 -260 2 0 {name=l60 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} 2220 -340 0 0 {name=l61 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 2220 -320 0 0 {name=l62 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 2100 -400 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP
model=cap_cmim
w="tcleval($size(array.cs.w)u)"
l="tcleval($size(array.cs.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l65 sig_type=std_logic lab=IN_P}
C {lab_pin.sym} 0 30 0 0 {name=l66 sig_type=std_logic lab=G_P}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CSN
model=cap_cmim
w="tcleval($size(array.cs.w)u)"
l="tcleval($size(array.cs.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 0 {name=l67 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 100 30 0 0 {name=l68 sig_type=std_logic lab=G_N}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RFP
w="tcleval($size(array.rfb.w)u)"
l="tcleval($size(array.rfb.l)u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l69 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 200 30 0 0 {name=l70 sig_type=std_logic lab=G_P}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RFN
w="tcleval($size(array.rfb.w)u)"
l="tcleval($size(array.rfb.l)u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l71 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 300 30 0 0 {name=l72 sig_type=std_logic lab=G_N}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1P
model=cap_cmim
w="tcleval($size(array.c1.w)u)"
l="tcleval($size(array.c1.l)u)"
m="tcleval($size(array.c1.m))"
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l73 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 400 30 0 0 {name=l74 sig_type=std_logic lab=RFOUT_P}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1N
model=cap_cmim
w="tcleval($size(array.c1.w)u)"
l="tcleval($size(array.c1.l)u)"
m="tcleval($size(array.c1.m))"
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 0 {name=l75 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 500 30 0 0 {name=l76 sig_type=std_logic lab=RFOUT_N}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2P
model=cap_cmim
w="tcleval($size(array.c2.w)u)"
l="tcleval($size(array.c2.l)u)"
m="tcleval($size(array.c2.m))"
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l77 sig_type=std_logic lab=RFOUT_P}
C {lab_pin.sym} 600 30 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2N
model=cap_cmim
w="tcleval($size(array.c2.w)u)"
l="tcleval($size(array.c2.l)u)"
m="tcleval($size(array.c2.m))"
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 0 {name=l79 sig_type=std_logic lab=RFOUT_N}
C {lab_pin.sym} 700 30 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CCT
model=cap_cmim
w="tcleval($size(array.cct.w)u)"
l="tcleval($size(array.cct.l)u)"
m="tcleval($size(array.cct.m))"
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l81 sig_type=std_logic lab=LCT}
C {lab_pin.sym} 800 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CT0P
model=cap_cmim
w="tcleval($size(array.trim0.w)u)"
l="tcleval($size(array.trim0.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l83 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1000 30 0 0 {name=l84 sig_type=std_logic lab=OUT_N}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CT0N
model=cap_cmim
w="tcleval($size(array.trim0.w)u)"
l="tcleval($size(array.trim0.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l85 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1100 30 0 0 {name=l86 sig_type=std_logic lab=OUT_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSN0P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgn.w)u)"
ng="tcleval($size(array.tgn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l87 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1180 0 2 0 {name=l88 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1220 30 0 0 {name=l89 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1220 0 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MSP0P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgp.w)u)"
ng="tcleval($size(array.tgp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l91 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1280 0 2 0 {name=l92 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1320 30 0 0 {name=l93 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1320 0 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSN0N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgn.w)u)"
ng="tcleval($size(array.tgn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l95 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1380 0 2 0 {name=l96 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1420 30 0 0 {name=l97 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1420 0 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSP0N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgp.w)u)"
ng="tcleval($size(array.tgp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 0 {name=l99 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1480 0 2 0 {name=l100 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1520 30 0 0 {name=l101 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1520 0 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MIN0
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.invn.w)u)"
ng="tcleval($size(array.invn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l103 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1180 200 2 0 {name=l104 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1220 230 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MIP0
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.invp.w)u)"
ng="tcleval($size(array.invp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 200 2 0 {name=l108 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1320 230 0 0 {name=l109 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1320 200 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CT1P
model=cap_cmim
w="tcleval($size(array.trim1.w)u)"
l="tcleval($size(array.trim1.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 0 {name=l111 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1700 30 0 0 {name=l112 sig_type=std_logic lab=OUT_N}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CT1N
model=cap_cmim
w="tcleval($size(array.trim1.w)u)"
l="tcleval($size(array.trim1.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l113 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 1800 30 0 0 {name=l114 sig_type=std_logic lab=OUT_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MSN1P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgn.w)u)"
ng="tcleval($size(array.tgn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 0 {name=l115 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1880 0 2 0 {name=l116 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1920 30 0 0 {name=l117 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1920 0 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MSP1P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgp.w)u)"
ng="tcleval($size(array.tgp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l119 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1980 0 2 0 {name=l120 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2020 30 0 0 {name=l121 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 2020 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSN1N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgn.w)u)"
ng="tcleval($size(array.tgn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l123 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 2080 0 2 0 {name=l124 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2120 30 0 0 {name=l125 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 2120 0 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MSP1N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.tgp.w)u)"
ng="tcleval($size(array.tgp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 0 {name=l127 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 2180 0 2 0 {name=l128 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2220 30 0 0 {name=l129 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 2220 0 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MIN1
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.invn.w)u)"
ng="tcleval($size(array.invn.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 170 0 0 {name=l131 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1880 200 2 0 {name=l132 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1920 230 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 200 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MIP1
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.invp.w)u)"
ng="tcleval($size(array.invp.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 2 0 {name=l136 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2020 230 0 0 {name=l137 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2020 200 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MCGP
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clg.w)u)"
ng="tcleval($size(array.clg.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l139 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 1180 400 2 0 {name=l140 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 430 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MCGN
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clg.w)u)"
ng="tcleval($size(array.clg.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 0 {name=l143 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 1380 400 2 0 {name=l144 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 430 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MCT0P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clt.w)u)"
ng="tcleval($size(array.clt.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l147 sig_type=std_logic lab=TP0}
C {lab_pin.sym} 1580 400 2 0 {name=l148 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1620 430 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MCT0N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clt.w)u)"
ng="tcleval($size(array.clt.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l151 sig_type=std_logic lab=TN0}
C {lab_pin.sym} 1780 400 2 0 {name=l152 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1820 430 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MCT1P
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clt.w)u)"
ng="tcleval($size(array.clt.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l155 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1980 400 2 0 {name=l156 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2020 430 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MCT1N
l="tcleval($size(unit.l)u)"
w="tcleval($size(array.clt.w)u)"
ng="tcleval($size(array.clt.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 370 0 0 {name=l159 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 2180 400 2 0 {name=l160 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 2220 430 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l162 sig_type=std_logic lab=VSS}
