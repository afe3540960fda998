v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_G_P lab=G_P}
C {iopin.sym} -400 -170 0 0 {name=p_G_N lab=G_N}
C {iopin.sym} -400 -140 0 0 {name=p_D_P lab=D_P}
C {iopin.sym} -400 -110 0 0 {name=p_D_N lab=D_N}
C {ipin.sym} -400 -80 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 -50 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -400 -20 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSPP
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.psw.w)u)"
ng="tcleval($size(unit.psw.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 0 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 -330 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 2 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MSPN
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.psw.w)u)"
ng="tcleval($size(unit.psw.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 0 {name=l14 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 -330 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 2 0 {name=l16 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -300 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPP
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.pin.w)u)"
ng="tcleval($size(unit.pin.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -120 0 0 {name=l19 sig_type=std_logic lab=D_P}
C {lab_pin.sym} 20 -180 0 0 {name=l20 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 -150 2 0 {name=l21 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 20 -150 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPN
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.pin.w)u)"
ng="tcleval($size(unit.pin.nf))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -120 0 0 {name=l24 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 220 -180 0 0 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 -150 2 0 {name=l26 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 220 -150 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNP
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.nin.w)u)"
ng="tcleval($size(unit.nin.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 0 {name=l29 sig_type=std_logic lab=D_P}
C {lab_pin.sym} 20 80 0 0 {name=l30 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 50 2 0 {name=l31 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 20 50 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNN
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.nin.w)u)"
ng="tcleval($size(unit.nin.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 0 {name=l34 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 220 80 0 0 {name=l35 sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 50 2 0 {name=l36 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 220 50 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSNP
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.nsw.w)u)"
ng="tcleval($size(unit.nsw.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l39 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 2 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSNN
l="tcleval($size(unit.l)u)"
w="tcleval($size(unit.nsw.w)u)"
ng="tcleval($size(unit.nsw.nf))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l44 sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 230 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 2 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CCP
model=cap_cmim
w="tcleval($size(unit.cc.w)u)"
l="tcleval($size(unit.cc.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -130 0 0 {name=l49 sig_type=std_logic lab=G_P}
C {lab_pin.sym} 400 -70 0 0 {name=l50 sig_type=std_logic lab=D_N}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CCN
model=cap_cmim
w="tcleval($size(unit.cc.w)u)"
l="tcleval($size(unit.cc.l)u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -130 0 0 {name=l52 sig_type=std_logic lab=G_N}
C {lab_pin.sym} 500 -70 0 0 {name=l53 sig_type=std_logic lab=D_P}
