v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_RFIN_P lab=RFIN_P}
C {ipin.sym} -600 -270 0 0 {name=p_RFIN_N lab=RFIN_N}
C {opin.sym} -600 -240 0 0 {name=p_DO_P lab=DO_P}
C {opin.sym} -600 -210 0 0 {name=p_DO_N lab=DO_N}
C {ipin.sym} -600 -180 0 0 {name=p_EN lab=EN}
C {ipin.sym} -600 -150 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -600 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 -90 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP
model=cap_cmim
w="tcleval($size(drv.cin.w)u)"
l="tcleval($size(drv.cin.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=RFIN_P}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A_P}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RF1P
w="tcleval($size(drv.rfb.w)u)"
l="tcleval($size(drv.rfb.l)u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=A_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1P
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.n1.w)u)"
ng="tcleval($size(drv.n1.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 180 100 2 0 {name=l6 sig_type=std_logic lab=A_P}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1P
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.p1.w)u)"
ng="tcleval($size(drv.p1.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 0 {name=l9 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 180 -100 2 0 {name=l10 sig_type=std_logic lab=A_P}
C {lab_pin.sym} 220 -70 0 0 {name=l11 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 220 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2P
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.n2.w)u)"
ng="tcleval($size(drv.n2.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l13 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} 380 100 2 0 {name=l14 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 420 130 0 0 {name=l15 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2P
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.p2.w)u)"
ng="tcleval($size(drv.p2.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 380 -100 2 0 {name=l18 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CINN
model=cap_cmim
w="tcleval($size(drv.cin.w)u)"
l="tcleval($size(drv.cin.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=RFIN_N}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=A_N}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RF1N
w="tcleval($size(drv.rfb.w)u)"
l="tcleval($size(drv.rfb.l)u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -30 0 0 {name=l23 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 700 30 0 0 {name=l24 sig_type=std_logic lab=A_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1N
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.n1.w)u)"
ng="tcleval($size(drv.n1.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l25 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 780 100 2 0 {name=l26 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 820 130 0 0 {name=l27 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 820 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1N
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.p1.w)u)"
ng="tcleval($size(drv.p1.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 0 {name=l29 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 780 -100 2 0 {name=l30 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 820 -70 0 0 {name=l31 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 820 -100 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN2N
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.n2.w)u)"
ng="tcleval($size(drv.n2.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 0 {name=l33 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} 980 100 2 0 {name=l34 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1020 130 0 0 {name=l35 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1020 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2N
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.p2.w)u)"
ng="tcleval($size(drv.p2.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 980 -100 2 0 {name=l38 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNS1
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.ns1.w)u)"
ng="tcleval($size(drv.ns1.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l41 sig_type=std_logic lab=SN1}
C {lab_pin.sym} -20 300 2 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPS1
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.ps1.w)u)"
ng="tcleval($size(drv.ps1.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 300 2 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 330 0 0 {name=l47 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 220 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNS2
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.ns2.w)u)"
ng="tcleval($size(drv.ns2.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l49 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 380 300 2 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPS2
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.ps2.w)u)"
ng="tcleval($size(drv.ps2.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 300 2 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 330 0 0 {name=l55 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 620 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MCAP
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=A_P}
C {lab_pin.sym} -20 500 2 0 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MCBP
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l61 sig_type=std_logic lab=B_P}
C {lab_pin.sym} 180 500 2 0 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MCDP
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l65 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} 380 500 2 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MCAN
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l69 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 580 500 2 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MCBN
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 470 0 0 {name=l73 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 780 500 2 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MCDN
l="tcleval($size(drv.l)u)"
w="tcleval($size(drv.cl.w)u)"
ng="tcleval($size(drv.cl.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 0 {name=l77 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} 980 500 2 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 530 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
