v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_ACW0 lab=ACW0}
C {ipin.sym} -600 -370 0 0 {name=p_ACW1 lab=ACW1}
C {ipin.sym} -600 -340 0 0 {name=p_ACW2 lab=ACW2}
C {ipin.sym} -600 -310 0 0 {name=p_PD lab=PD}
C {opin.sym} -600 -280 0 0 {name=p_EN0 lab=EN0}
C {opin.sym} -600 -250 0 0 {name=p_EN1 lab=EN1}
C {opin.sym} -600 -220 0 0 {name=p_EN2 lab=EN2}
C {opin.sym} -600 -190 0 0 {name=p_EN3 lab=EN3}
C {opin.sym} -600 -160 0 0 {name=p_EN4 lab=EN4}
C {opin.sym} -600 -130 0 0 {name=p_EN5 lab=EN5}
C {opin.sym} -600 -100 0 0 {name=p_EN6 lab=EN6}
C {opin.sym} -600 -70 0 0 {name=p_EN7 lab=EN7}
C {opin.sym} -600 -40 0 0 {name=p_ENB0 lab=ENB0}
C {opin.sym} -600 -10 0 0 {name=p_ENB1 lab=ENB1}
C {opin.sym} -600 20 0 0 {name=p_ENB2 lab=ENB2}
C {opin.sym} -600 50 0 0 {name=p_ENB3 lab=ENB3}
C {opin.sym} -600 80 0 0 {name=p_ENB4 lab=ENB4}
C {opin.sym} -600 110 0 0 {name=p_ENB5 lab=ENB5}
C {opin.sym} -600 140 0 0 {name=p_ENB6 lab=ENB6}
C {opin.sym} -600 170 0 0 {name=p_ENB7 lab=ENB7}
C {opin.sym} -600 200 0 0 {name=p_DEN lab=DEN}
C {opin.sym} -600 230 0 0 {name=p_DENB lab=DENB}
C {iopin.sym} -600 260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 290 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 2 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 -230 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 2 0 {name=l7 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MEN0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 2 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MEN0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -170 0 0 {name=l13 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 220 -230 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 2 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MENB0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 420 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 2 0 {name=l19 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MENB0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -170 0 0 {name=l21 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 420 -230 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 2 0 {name=l23 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDENN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 2 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MDENP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 0 {name=l29 sig_type=std_logic lab=DEN}
C {lab_pin.sym} 620 -230 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 2 0 {name=l31 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 -200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDENBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=DENB}
C {lab_pin.sym} 820 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 2 0 {name=l35 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MDENBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -170 0 0 {name=l37 sig_type=std_logic lab=DENB}
C {lab_pin.sym} 820 -230 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 2 0 {name=l39 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M1PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 0 {name=l41 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 2420 230 0 0 {name=l42 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 2380 200 2 0 {name=l43 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M1A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 0 {name=l45 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 2620 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 200 2 0 {name=l47 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 2620 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M1A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 0 {name=l49 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 2820 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 200 2 0 {name=l51 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 2820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M1A0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 0 {name=l53 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 3020 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 200 2 0 {name=l55 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 3020 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M1PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -170 0 0 {name=l57 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 2420 -230 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -200 2 0 {name=l59 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2420 -200 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=M1A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -170 0 0 {name=l61 sig_type=std_logic lab=P1_1}
C {lab_pin.sym} 2620 -230 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -200 2 0 {name=l63 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 2620 -200 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M1A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -170 0 0 {name=l65 sig_type=std_logic lab=P1_2}
C {lab_pin.sym} 2820 -230 0 0 {name=l66 sig_type=std_logic lab=P1_1}
C {lab_pin.sym} 2780 -200 2 0 {name=l67 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 2820 -200 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M1A0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -170 0 0 {name=l69 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3020 -230 0 0 {name=l70 sig_type=std_logic lab=P1_2}
C {lab_pin.sym} 2980 -200 2 0 {name=l71 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 3020 -200 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MSEL1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 0 {name=l73 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3220 230 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 200 2 0 {name=l75 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3220 200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MSEL1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -170 0 0 {name=l77 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3220 -230 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -200 2 0 {name=l79 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3220 -200 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MEN1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 0 {name=l81 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 3420 230 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 200 2 0 {name=l83 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3420 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MEN1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -170 0 0 {name=l85 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 3420 -230 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -200 2 0 {name=l87 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 3420 -200 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MENB1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 0 {name=l89 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 3620 230 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 200 2 0 {name=l91 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3620 200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MENB1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -170 0 0 {name=l93 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 3620 -230 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -200 2 0 {name=l95 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 3620 -200 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=M2PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 170 0 0 {name=l97 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 4820 230 0 0 {name=l98 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 4780 200 2 0 {name=l99 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4820 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 200 0 0 {name=M2A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5020 170 0 0 {name=l101 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 5020 230 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 200 2 0 {name=l103 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 5020 200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=M2A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 170 0 0 {name=l105 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 5220 230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 200 2 0 {name=l107 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 5220 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=M2PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4820 -170 0 0 {name=l109 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 4820 -230 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -200 2 0 {name=l111 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4820 -200 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=M2A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5020 -170 0 0 {name=l113 sig_type=std_logic lab=P2_1}
C {lab_pin.sym} 5020 -230 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 -200 2 0 {name=l115 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 5020 -200 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=M2A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5220 -170 0 0 {name=l117 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 5220 -230 0 0 {name=l118 sig_type=std_logic lab=P2_1}
C {lab_pin.sym} 5180 -200 2 0 {name=l119 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 5220 -200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=MSEL2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 170 0 0 {name=l121 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 5420 230 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 200 2 0 {name=l123 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 5420 200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -200 0 0 {name=MSEL2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5420 -170 0 0 {name=l125 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 5420 -230 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 -200 2 0 {name=l127 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 5420 -200 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MEN2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 170 0 0 {name=l129 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 5620 230 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 200 2 0 {name=l131 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 5620 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MEN2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5620 -170 0 0 {name=l133 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 5620 -230 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -200 2 0 {name=l135 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 5620 -200 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=MENB2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5820 170 0 0 {name=l137 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 5820 230 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 200 2 0 {name=l139 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 5820 200 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -200 0 0 {name=MENB2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5820 -170 0 0 {name=l141 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 5820 -230 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5780 -200 2 0 {name=l143 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 5820 -200 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 200 0 0 {name=M3PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7220 170 0 0 {name=l145 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 7220 230 0 0 {name=l146 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 7180 200 2 0 {name=l147 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 7220 200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 200 0 0 {name=M3A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7420 170 0 0 {name=l149 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 7420 230 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7380 200 2 0 {name=l151 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 7420 200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 200 0 0 {name=M3A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7620 170 0 0 {name=l153 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 7620 230 0 0 {name=l154 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 7580 200 2 0 {name=l155 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 7620 200 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 200 0 0 {name=M3A0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7820 170 0 0 {name=l157 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 7820 230 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7780 200 2 0 {name=l159 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 7820 200 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -200 0 0 {name=M3PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7220 -170 0 0 {name=l161 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 7220 -230 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7180 -200 2 0 {name=l163 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 7220 -200 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -200 0 0 {name=M3A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7420 -170 0 0 {name=l165 sig_type=std_logic lab=P3_1}
C {lab_pin.sym} 7420 -230 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7380 -200 2 0 {name=l167 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 7420 -200 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -200 0 0 {name=M3A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7620 -170 0 0 {name=l169 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 7620 -230 0 0 {name=l170 sig_type=std_logic lab=P3_1}
C {lab_pin.sym} 7580 -200 2 0 {name=l171 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 7620 -200 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -200 0 0 {name=M3A0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7820 -170 0 0 {name=l173 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 7820 -230 0 0 {name=l174 sig_type=std_logic lab=P3_1}
C {lab_pin.sym} 7780 -200 2 0 {name=l175 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 7820 -200 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 200 0 0 {name=MSEL3N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8020 170 0 0 {name=l177 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 8020 230 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7980 200 2 0 {name=l179 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 8020 200 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -200 0 0 {name=MSEL3P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8020 -170 0 0 {name=l181 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 8020 -230 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7980 -200 2 0 {name=l183 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 8020 -200 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 200 0 0 {name=MEN3N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8220 170 0 0 {name=l185 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 8220 230 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8180 200 2 0 {name=l187 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 8220 200 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 -200 0 0 {name=MEN3P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8220 -170 0 0 {name=l189 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 8220 -230 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8180 -200 2 0 {name=l191 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 8220 -200 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 200 0 0 {name=MENB3N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8420 170 0 0 {name=l193 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 8420 230 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8380 200 2 0 {name=l195 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 8420 200 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -200 0 0 {name=MENB3P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8420 -170 0 0 {name=l197 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 8420 -230 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8380 -200 2 0 {name=l199 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 8420 -200 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 200 0 0 {name=M4PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9620 170 0 0 {name=l201 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 9620 230 0 0 {name=l202 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 9580 200 2 0 {name=l203 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 9620 200 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9800 200 0 0 {name=M4A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9820 170 0 0 {name=l205 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 9820 230 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9780 200 2 0 {name=l207 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 9820 200 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 -200 0 0 {name=M4PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 9620 -170 0 0 {name=l209 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 9620 -230 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9580 -200 2 0 {name=l211 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 9620 -200 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 -200 0 0 {name=M4A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 9820 -170 0 0 {name=l213 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 9820 -230 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9780 -200 2 0 {name=l215 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 9820 -200 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 200 0 0 {name=MSEL4N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10020 170 0 0 {name=l217 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 10020 230 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9980 200 2 0 {name=l219 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 10020 200 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -200 0 0 {name=MSEL4P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 10020 -170 0 0 {name=l221 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 10020 -230 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9980 -200 2 0 {name=l223 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 10020 -200 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10200 200 0 0 {name=MEN4N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10220 170 0 0 {name=l225 sig_type=std_logic lab=EN4}
C {lab_pin.sym} 10220 230 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10180 200 2 0 {name=l227 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 10220 200 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10200 -200 0 0 {name=MEN4P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 10220 -170 0 0 {name=l229 sig_type=std_logic lab=EN4}
C {lab_pin.sym} 10220 -230 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10180 -200 2 0 {name=l231 sig_type=std_logic lab=SELB4}
C {lab_pin.sym} 10220 -200 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 200 0 0 {name=MENB4N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10420 170 0 0 {name=l233 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 10420 230 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10380 200 2 0 {name=l235 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 10420 200 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 -200 0 0 {name=MENB4P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 10420 -170 0 0 {name=l237 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 10420 -230 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10380 -200 2 0 {name=l239 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 10420 -200 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 12000 200 0 0 {name=M5PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12020 170 0 0 {name=l241 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12020 230 0 0 {name=l242 sig_type=std_logic lab=N5_1}
C {lab_pin.sym} 11980 200 2 0 {name=l243 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 12020 200 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 12200 200 0 0 {name=M5A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12220 170 0 0 {name=l245 sig_type=std_logic lab=N5_1}
C {lab_pin.sym} 12220 230 0 0 {name=l246 sig_type=std_logic lab=N5_2}
C {lab_pin.sym} 12180 200 2 0 {name=l247 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 12220 200 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 200 0 0 {name=M5A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12420 170 0 0 {name=l249 sig_type=std_logic lab=N5_2}
C {lab_pin.sym} 12420 230 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12380 200 2 0 {name=l251 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 12420 200 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 12600 200 0 0 {name=M5A0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12620 170 0 0 {name=l253 sig_type=std_logic lab=N5_2}
C {lab_pin.sym} 12620 230 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12580 200 2 0 {name=l255 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 12620 200 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 12000 -200 0 0 {name=M5PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 12020 -170 0 0 {name=l257 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12020 -230 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11980 -200 2 0 {name=l259 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 12020 -200 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 12200 -200 0 0 {name=M5A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 12220 -170 0 0 {name=l261 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12220 -230 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12180 -200 2 0 {name=l263 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 12220 -200 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 12400 -200 0 0 {name=M5A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 12420 -170 0 0 {name=l265 sig_type=std_logic lab=P5_1}
C {lab_pin.sym} 12420 -230 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12380 -200 2 0 {name=l267 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 12420 -200 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 12600 -200 0 0 {name=M5A0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 12620 -170 0 0 {name=l269 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12620 -230 0 0 {name=l270 sig_type=std_logic lab=P5_1}
C {lab_pin.sym} 12580 -200 2 0 {name=l271 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 12620 -200 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 12800 200 0 0 {name=MSEL5N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 12820 170 0 0 {name=l273 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 12820 230 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12780 200 2 0 {name=l275 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12820 200 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 12800 -200 0 0 {name=MSEL5P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 12820 -170 0 0 {name=l277 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 12820 -230 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12780 -200 2 0 {name=l279 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 12820 -200 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 13000 200 0 0 {name=MEN5N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13020 170 0 0 {name=l281 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 13020 230 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12980 200 2 0 {name=l283 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 13020 200 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 13000 -200 0 0 {name=MEN5P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13020 -170 0 0 {name=l285 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 13020 -230 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12980 -200 2 0 {name=l287 sig_type=std_logic lab=SELB5}
C {lab_pin.sym} 13020 -200 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 13200 200 0 0 {name=MENB5N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 13220 170 0 0 {name=l289 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} 13220 230 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 13180 200 2 0 {name=l291 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 13220 200 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 13200 -200 0 0 {name=MENB5P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 13220 -170 0 0 {name=l293 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} 13220 -230 0 0 {name=l294 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 13180 -200 2 0 {name=l295 sig_type=std_logic lab=SEL5}
C {lab_pin.sym} 13220 -200 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 14400 200 0 0 {name=M6PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 14420 170 0 0 {name=l297 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 14420 230 0 0 {name=l298 sig_type=std_logic lab=N6_1}
C {lab_pin.sym} 14380 200 2 0 {name=l299 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 14420 200 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 14600 200 0 0 {name=M6A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 14620 170 0 0 {name=l301 sig_type=std_logic lab=N6_1}
C {lab_pin.sym} 14620 230 0 0 {name=l302 sig_type=std_logic lab=N6_2}
C {lab_pin.sym} 14580 200 2 0 {name=l303 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 14620 200 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 14800 200 0 0 {name=M6A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 14820 170 0 0 {name=l305 sig_type=std_logic lab=N6_2}
C {lab_pin.sym} 14820 230 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 14780 200 2 0 {name=l307 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 14820 200 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 14400 -200 0 0 {name=M6PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 14420 -170 0 0 {name=l309 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 14420 -230 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 14380 -200 2 0 {name=l311 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 14420 -200 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 14600 -200 0 0 {name=M6A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 14620 -170 0 0 {name=l313 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 14620 -230 0 0 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 14580 -200 2 0 {name=l315 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 14620 -200 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 14800 -200 0 0 {name=M6A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 14820 -170 0 0 {name=l317 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 14820 -230 0 0 {name=l318 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 14780 -200 2 0 {name=l319 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 14820 -200 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 15000 200 0 0 {name=MSEL6N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 15020 170 0 0 {name=l321 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 15020 230 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 14980 200 2 0 {name=l323 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 15020 200 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 -200 0 0 {name=MSEL6P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 15020 -170 0 0 {name=l325 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 15020 -230 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 14980 -200 2 0 {name=l327 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 15020 -200 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 15200 200 0 0 {name=MEN6N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 15220 170 0 0 {name=l329 sig_type=std_logic lab=EN6}
C {lab_pin.sym} 15220 230 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 15180 200 2 0 {name=l331 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 15220 200 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 15200 -200 0 0 {name=MEN6P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 15220 -170 0 0 {name=l333 sig_type=std_logic lab=EN6}
C {lab_pin.sym} 15220 -230 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 15180 -200 2 0 {name=l335 sig_type=std_logic lab=SELB6}
C {lab_pin.sym} 15220 -200 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 15400 200 0 0 {name=MENB6N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 15420 170 0 0 {name=l337 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} 15420 230 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 15380 200 2 0 {name=l339 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 15420 200 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 15400 -200 0 0 {name=MENB6P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 15420 -170 0 0 {name=l341 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} 15420 -230 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 15380 -200 2 0 {name=l343 sig_type=std_logic lab=SEL6}
C {lab_pin.sym} 15420 -200 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 16800 200 0 0 {name=M7PDBN
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 16820 170 0 0 {name=l345 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 16820 230 0 0 {name=l346 sig_type=std_logic lab=N7_1}
C {lab_pin.sym} 16780 200 2 0 {name=l347 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 16820 200 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 17000 200 0 0 {name=M7A2N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 17020 170 0 0 {name=l349 sig_type=std_logic lab=N7_1}
C {lab_pin.sym} 17020 230 0 0 {name=l350 sig_type=std_logic lab=N7_2}
C {lab_pin.sym} 16980 200 2 0 {name=l351 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 17020 200 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 17200 200 0 0 {name=M7A1N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 17220 170 0 0 {name=l353 sig_type=std_logic lab=N7_2}
C {lab_pin.sym} 17220 230 0 0 {name=l354 sig_type=std_logic lab=N7_3}
C {lab_pin.sym} 17180 200 2 0 {name=l355 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 17220 200 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 17400 200 0 0 {name=M7A0N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 17420 170 0 0 {name=l357 sig_type=std_logic lab=N7_3}
C {lab_pin.sym} 17420 230 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 17380 200 2 0 {name=l359 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 17420 200 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 16800 -200 0 0 {name=M7PDBP
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 16820 -170 0 0 {name=l361 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 16820 -230 0 0 {name=l362 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 16780 -200 2 0 {name=l363 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 16820 -200 0 0 {name=l364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 17000 -200 0 0 {name=M7A2P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 17020 -170 0 0 {name=l365 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17020 -230 0 0 {name=l366 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 16980 -200 2 0 {name=l367 sig_type=std_logic lab=ACW2}
C {lab_pin.sym} 17020 -200 0 0 {name=l368 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 17200 -200 0 0 {name=M7A1P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 17220 -170 0 0 {name=l369 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17220 -230 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17180 -200 2 0 {name=l371 sig_type=std_logic lab=ACW1}
C {lab_pin.sym} 17220 -200 0 0 {name=l372 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 17400 -200 0 0 {name=M7A0P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 17420 -170 0 0 {name=l373 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17420 -230 0 0 {name=l374 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17380 -200 2 0 {name=l375 sig_type=std_logic lab=ACW0}
C {lab_pin.sym} 17420 -200 0 0 {name=l376 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 17600 200 0 0 {name=MSEL7N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.n.w)u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 17620 170 0 0 {name=l377 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 17620 230 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 17580 200 2 0 {name=l379 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17620 200 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 17600 -200 0 0 {name=MSEL7P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.p.w)u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 17620 -170 0 0 {name=l381 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 17620 -230 0 0 {name=l382 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17580 -200 2 0 {name=l383 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17620 -200 0 0 {name=l384 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 17800 200 0 0 {name=MEN7N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.n.w)u)"
ng="tcleval([expr round($size(dec.en.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 17820 170 0 0 {name=l385 sig_type=std_logic lab=EN7}
C {lab_pin.sym} 17820 230 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 17780 200 2 0 {name=l387 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17820 200 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 17800 -200 0 0 {name=MEN7P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.en.p.w)u)"
ng="tcleval([expr round($size(dec.en.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 17820 -170 0 0 {name=l389 sig_type=std_logic lab=EN7}
C {lab_pin.sym} 17820 -230 0 0 {name=l390 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17780 -200 2 0 {name=l391 sig_type=std_logic lab=SELB7}
C {lab_pin.sym} 17820 -200 0 0 {name=l392 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 18000 200 0 0 {name=MENB7N
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.n.w)u)"
ng="tcleval([expr round($size(dec.enb.n.w) / $size(dec.n.w))])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 18020 170 0 0 {name=l393 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} 18020 230 0 0 {name=l394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 17980 200 2 0 {name=l395 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 18020 200 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 18000 -200 0 0 {name=MENB7P
l="tcleval($size(dec.l)u)"
w="tcleval($size(dec.enb.p.w)u)"
ng="tcleval([expr round($size(dec.enb.p.w) / $size(dec.p.w))])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 18020 -170 0 0 {name=l397 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} 18020 -230 0 0 {name=l398 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17980 -200 2 0 {name=l399 sig_type=std_logic lab=SEL7}
C {lab_pin.sym} 18020 -200 0 0 {name=l400 sig_type=std_logic lab=VDD}
