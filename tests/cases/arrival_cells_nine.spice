* written by tests/cases/make_arrival_cases.py: an extracted-like birta_array for the arrival tests
.subckt birta_array IN_P IN_N OUT_P OUT_N RFOUT_P RFOUT_N LCT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 TRIM0 TRIM1 PD VDD VSS
XCSP IN_P g_p__a_4317_15620t0 cap_cmim l=16.94u w=16.94u
Rwproot g_p__a_4317_15620t0 g_p__a_4317_15620n1 3
Rwpfb g_p__a_4317_15620n1 g_p 30
XRFP OUT_P g_p VSS rppd l=29.5u w=0.5u
Rwpend g_p__a_4317_15620n17 g_p__a_4317_15620n30 40
Rwptg g_p__a_4317_15620n30 g_p__a_4317_15620t40 2
XTPN g_p__a_4317_15620t40 TRIM0 tp0 VSS sg13_lv_nmos w=5u l=0.13u
XTPP tp0 trimb0 g_p__a_4317_15620t40 VDD sg13_lv_pmos w=5u l=0.13u
XCTP tp0 OUT_N cap_cmim l=2.61u w=2.61u
XMCTP tp0 trimb0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCGP g_p__a_4317_15620t40 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XCSN IN_N g_n cap_cmim l=16.94u w=16.94u
Rwnroot g_n g_n__a_4661_15620n1 3
Rwnfb g_n__a_4661_15620n1 g_n__a_4661_15620t90 30
XRFN OUT_N g_n__a_4661_15620t90 VSS rppd l=29.5u w=0.5u
Rwnend g_n__a_4661_15620n17 g_n__a_4661_15620n30 40
Rwntg g_n__a_4661_15620n30 g_n__a_4661_15620t40 2
XTNN g_n__a_4661_15620t40 TRIM0 tn0 VSS sg13_lv_nmos w=5u l=0.13u
XTNP tn0 trimb0 g_n__a_4661_15620t40 VDD sg13_lv_pmos w=5u l=0.13u
XCTN tn0 OUT_P cap_cmim l=2.61u w=2.61u
XMCTN tn0 trimb0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCGN g_n__a_4661_15620t40 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XIP0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u
Cwgg g_p__a_4317_15620n1 g_n__a_4661_15620n1 1e-15
XS0N xu0_sn__a_4266_15206t0 EN0__label0xt0 VSS__label26xt0 VSS sg13_lv_nmos w=4u l=0.13u
XS0P xu0_sp__a_4266_17314t0 ENB0__label8xt0 VDD__label18xt0 VDD sg13_lv_pmos w=10u l=0.13u
Rw0sn xu0_sn__a_4266_15206t0 xu0_sn__a_4266_15206t1 0.5
Rw0sp xu0_sp__a_4266_17314t0 xu0_sp__a_4266_17314t1 0.5
Rw0vss VSS VSS__label26xt0 0.1
Rw0vdd VDD VDD__label18xt0 0.1
Rw0en EN0 EN0__label0xt0 2
Rw0enb ENB0 ENB0__label8xt0 2
Rw0pd g_p__a_4317_15620n1 g_p__a_4317_15620n10 20
Cw0p g_p__a_4317_15620n10 VSS 2e-15
X0pcc g_p__a_4317_15620n10 OUT_N cap_cmim l=2.54u w=2.54u
Rw0p0 g_p__a_4317_15620n10 g_p__a_4317_15620t1 5
X0p0 OUT_P g_p__a_4317_15620t1 xu0_sn__a_4266_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw0p1 g_p__a_4317_15620n10 g_p__a_4317_15620t2 5
X0p1 xu0_sn__a_4266_15206t1 g_p__a_4317_15620t2 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw0p2 g_p__a_4317_15620n10 g_p__a_4317_15620t3 5
X0p2 OUT_P g_p__a_4317_15620t3 xu0_sp__a_4266_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw0p3 g_p__a_4317_15620n10 g_p__a_4317_15620t4 5
X0p3 OUT_P g_p__a_4317_15620t4 xu0_sp__a_4266_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw0nd g_n__a_4661_15620n1 g_n__a_4661_15620n10 20
Cw0n g_n__a_4661_15620n10 VSS 2e-15
X0ncc g_n__a_4661_15620n10 OUT_P cap_cmim l=2.54u w=2.54u
Rw0n0 g_n__a_4661_15620n10 g_n__a_4661_15620t1 5
X0n0 OUT_N g_n__a_4661_15620t1 xu0_sn__a_4266_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw0n1 g_n__a_4661_15620n10 g_n__a_4661_15620t2 5
X0n1 xu0_sn__a_4266_15206t1 g_n__a_4661_15620t2 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw0n2 g_n__a_4661_15620n10 g_n__a_4661_15620t3 5
X0n2 OUT_N g_n__a_4661_15620t3 xu0_sp__a_4266_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw0n3 g_n__a_4661_15620n10 g_n__a_4661_15620t4 5
X0n3 OUT_N g_n__a_4661_15620t4 xu0_sp__a_4266_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS1N xu1_sn__a_8578_15206t0 EN1__label1xt0 VSS__label26xt1 VSS sg13_lv_nmos w=4u l=0.13u
XS1P xu1_sp__a_8578_17314t0 ENB1__label9xt0 VDD__label18xt1 VDD sg13_lv_pmos w=10u l=0.13u
Rw1sn xu1_sn__a_8578_15206t0 xu1_sn__a_8578_15206t1 0.5
Rw1sp xu1_sp__a_8578_17314t0 xu1_sp__a_8578_17314t1 0.5
Rw1vss VSS VSS__label26xt1 0.1
Rw1vdd VDD VDD__label18xt1 0.1
Rw1en EN1 EN1__label1xt0 2
Rw1enb ENB1 ENB1__label9xt0 2
Rw1pd g_p__a_4317_15620n1 g_p__a_4317_15620n11 26
Cw1p g_p__a_4317_15620n11 VSS 2e-15
X1pcc g_p__a_4317_15620n11 OUT_N cap_cmim l=2.54u w=2.54u
Rw1p0 g_p__a_4317_15620n11 g_p__a_4317_15620t5 5
X1p0 OUT_P g_p__a_4317_15620t5 xu1_sn__a_8578_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw1p1 g_p__a_4317_15620n11 g_p__a_4317_15620t6 5
X1p1 xu1_sn__a_8578_15206t1 g_p__a_4317_15620t6 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw1p2 g_p__a_4317_15620n11 g_p__a_4317_15620t7 5
X1p2 OUT_P g_p__a_4317_15620t7 xu1_sp__a_8578_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw1p3 g_p__a_4317_15620n11 g_p__a_4317_15620t8 5
X1p3 OUT_P g_p__a_4317_15620t8 xu1_sp__a_8578_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw1nd g_n__a_4661_15620n1 g_n__a_4661_15620n11 26
Cw1n g_n__a_4661_15620n11 VSS 2e-15
X1ncc g_n__a_4661_15620n11 OUT_P cap_cmim l=2.54u w=2.54u
Rw1n0 g_n__a_4661_15620n11 g_n__a_4661_15620t5 5
X1n0 OUT_N g_n__a_4661_15620t5 xu1_sn__a_8578_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw1n1 g_n__a_4661_15620n11 g_n__a_4661_15620t6 5
X1n1 xu1_sn__a_8578_15206t1 g_n__a_4661_15620t6 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw1n2 g_n__a_4661_15620n11 g_n__a_4661_15620t7 5
X1n2 OUT_N g_n__a_4661_15620t7 xu1_sp__a_8578_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw1n3 g_n__a_4661_15620n11 g_n__a_4661_15620t8 5
X1n3 OUT_N g_n__a_4661_15620t8 xu1_sp__a_8578_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS2N xu2_sn__a_12890_15206t0 EN2__label2xt0 VSS__label26xt2 VSS sg13_lv_nmos w=4u l=0.13u
XS2P xu2_sp__a_12890_17314t0 ENB2__label10xt0 VDD__label18xt2 VDD sg13_lv_pmos w=10u l=0.13u
Rw2sn xu2_sn__a_12890_15206t0 xu2_sn__a_12890_15206t1 0.5
Rw2sp xu2_sp__a_12890_17314t0 xu2_sp__a_12890_17314t1 0.5
Rw2vss VSS VSS__label26xt2 0.1
Rw2vdd VDD VDD__label18xt2 0.1
Rw2en EN2 EN2__label2xt0 2
Rw2enb ENB2 ENB2__label10xt0 2
Rw2pd g_p__a_4317_15620n1 g_p__a_4317_15620n12 32
Cw2p g_p__a_4317_15620n12 VSS 2e-15
X2pcc g_p__a_4317_15620n12 OUT_N cap_cmim l=2.54u w=2.54u
Rw2p0 g_p__a_4317_15620n12 g_p__a_4317_15620t9 5
X2p0 OUT_P g_p__a_4317_15620t9 xu2_sn__a_12890_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw2p1 g_p__a_4317_15620n12 g_p__a_4317_15620t10 5
X2p1 xu2_sn__a_12890_15206t1 g_p__a_4317_15620t10 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw2p2 g_p__a_4317_15620n12 g_p__a_4317_15620t11 5
X2p2 OUT_P g_p__a_4317_15620t11 xu2_sp__a_12890_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw2p3 g_p__a_4317_15620n12 g_p__a_4317_15620t12 5
X2p3 OUT_P g_p__a_4317_15620t12 xu2_sp__a_12890_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw2nd g_n__a_4661_15620n1 g_n__a_4661_15620n12 32
Cw2n g_n__a_4661_15620n12 VSS 2e-15
X2ncc g_n__a_4661_15620n12 OUT_P cap_cmim l=2.54u w=2.54u
Rw2n0 g_n__a_4661_15620n12 g_n__a_4661_15620t9 5
X2n0 OUT_N g_n__a_4661_15620t9 xu2_sn__a_12890_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw2n1 g_n__a_4661_15620n12 g_n__a_4661_15620t10 5
X2n1 xu2_sn__a_12890_15206t1 g_n__a_4661_15620t10 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw2n2 g_n__a_4661_15620n12 g_n__a_4661_15620t11 5
X2n2 OUT_N g_n__a_4661_15620t11 xu2_sp__a_12890_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw2n3 g_n__a_4661_15620n12 g_n__a_4661_15620t12 5
X2n3 OUT_N g_n__a_4661_15620t12 xu2_sp__a_12890_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS3N xu3_sn__a_17202_15206t0 EN3__label3xt0 VSS__label26xt3 VSS sg13_lv_nmos w=4u l=0.13u
XS3P xu3_sp__a_17202_17314t0 ENB3__label11xt0 VDD__label18xt3 VDD sg13_lv_pmos w=10u l=0.13u
Rw3sn xu3_sn__a_17202_15206t0 xu3_sn__a_17202_15206t1 0.5
Rw3sp xu3_sp__a_17202_17314t0 xu3_sp__a_17202_17314t1 0.5
Rw3vss VSS VSS__label26xt3 0.1
Rw3vdd VDD VDD__label18xt3 0.1
Rw3en EN3 EN3__label3xt0 2
Rw3enb ENB3 ENB3__label11xt0 2
Rw3pd g_p__a_4317_15620n1 g_p__a_4317_15620n13 38
Cw3p g_p__a_4317_15620n13 VSS 2e-15
X3pcc g_p__a_4317_15620n13 OUT_N cap_cmim l=2.54u w=2.54u
Rw3p0 g_p__a_4317_15620n13 g_p__a_4317_15620t13 5
X3p0 OUT_P g_p__a_4317_15620t13 xu3_sn__a_17202_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw3p1 g_p__a_4317_15620n13 g_p__a_4317_15620t14 5
X3p1 xu3_sn__a_17202_15206t1 g_p__a_4317_15620t14 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw3p2 g_p__a_4317_15620n13 g_p__a_4317_15620t15 5
X3p2 OUT_P g_p__a_4317_15620t15 xu3_sp__a_17202_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw3p3 g_p__a_4317_15620n13 g_p__a_4317_15620t16 5
X3p3 OUT_P g_p__a_4317_15620t16 xu3_sp__a_17202_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw3nd g_n__a_4661_15620n1 g_n__a_4661_15620n13 38
Cw3n g_n__a_4661_15620n13 VSS 2e-15
X3ncc g_n__a_4661_15620n13 OUT_P cap_cmim l=2.54u w=2.54u
Rw3n0 g_n__a_4661_15620n13 g_n__a_4661_15620t13 5
X3n0 OUT_N g_n__a_4661_15620t13 xu3_sn__a_17202_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw3n1 g_n__a_4661_15620n13 g_n__a_4661_15620t14 5
X3n1 xu3_sn__a_17202_15206t1 g_n__a_4661_15620t14 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw3n2 g_n__a_4661_15620n13 g_n__a_4661_15620t15 5
X3n2 OUT_N g_n__a_4661_15620t15 xu3_sp__a_17202_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw3n3 g_n__a_4661_15620n13 g_n__a_4661_15620t16 5
X3n3 OUT_N g_n__a_4661_15620t16 xu3_sp__a_17202_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS4N xu4_sn__a_21514_15206t0 EN4__label4xt0 VSS__label26xt4 VSS sg13_lv_nmos w=4u l=0.13u
XS4P xu4_sp__a_21514_17314t0 ENB4__label12xt0 VDD__label18xt4 VDD sg13_lv_pmos w=10u l=0.13u
Rw4sn xu4_sn__a_21514_15206t0 xu4_sn__a_21514_15206t1 0.5
Rw4sp xu4_sp__a_21514_17314t0 xu4_sp__a_21514_17314t1 0.5
Rw4vss VSS VSS__label26xt4 0.1
Rw4vdd VDD VDD__label18xt4 0.1
Rw4en EN4 EN4__label4xt0 2
Rw4enb ENB4 ENB4__label12xt0 2
Rw4pd g_p__a_4317_15620n1 g_p__a_4317_15620n14 44
Cw4p g_p__a_4317_15620n14 VSS 2e-15
X4pcc g_p__a_4317_15620n14 OUT_N cap_cmim l=2.54u w=2.54u
Rw4p0 g_p__a_4317_15620n14 g_p__a_4317_15620t17 5
X4p0 OUT_P g_p__a_4317_15620t17 xu4_sn__a_21514_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw4p1 g_p__a_4317_15620n14 g_p__a_4317_15620t18 5
X4p1 xu4_sn__a_21514_15206t1 g_p__a_4317_15620t18 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw4p2 g_p__a_4317_15620n14 g_p__a_4317_15620t19 5
X4p2 OUT_P g_p__a_4317_15620t19 xu4_sp__a_21514_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw4p3 g_p__a_4317_15620n14 g_p__a_4317_15620t20 5
X4p3 OUT_P g_p__a_4317_15620t20 xu4_sp__a_21514_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw4nd g_n__a_4661_15620n1 g_n__a_4661_15620n14 44
Cw4n g_n__a_4661_15620n14 VSS 2e-15
X4ncc g_n__a_4661_15620n14 OUT_P cap_cmim l=2.54u w=2.54u
Rw4n0 g_n__a_4661_15620n14 g_n__a_4661_15620t17 5
X4n0 OUT_N g_n__a_4661_15620t17 xu4_sn__a_21514_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw4n1 g_n__a_4661_15620n14 g_n__a_4661_15620t18 5
X4n1 xu4_sn__a_21514_15206t1 g_n__a_4661_15620t18 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw4n2 g_n__a_4661_15620n14 g_n__a_4661_15620t19 5
X4n2 OUT_N g_n__a_4661_15620t19 xu4_sp__a_21514_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw4n3 g_n__a_4661_15620n14 g_n__a_4661_15620t20 5
X4n3 OUT_N g_n__a_4661_15620t20 xu4_sp__a_21514_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS5N xu5_sn__a_25826_15206t0 EN5__label5xt0 VSS__label26xt5 VSS sg13_lv_nmos w=4u l=0.13u
XS5P xu5_sp__a_25826_17314t0 ENB5__label13xt0 VDD__label18xt5 VDD sg13_lv_pmos w=10u l=0.13u
Rw5sn xu5_sn__a_25826_15206t0 xu5_sn__a_25826_15206t1 0.5
Rw5sp xu5_sp__a_25826_17314t0 xu5_sp__a_25826_17314t1 0.5
Rw5vss VSS VSS__label26xt5 0.1
Rw5vdd VDD VDD__label18xt5 0.1
Rw5en EN5 EN5__label5xt0 2
Rw5enb ENB5 ENB5__label13xt0 2
Rw5pd g_p__a_4317_15620n1 g_p__a_4317_15620n15 50
Cw5p g_p__a_4317_15620n15 VSS 2e-15
X5pcc g_p__a_4317_15620n15 OUT_N cap_cmim l=2.54u w=2.54u
Rw5p0 g_p__a_4317_15620n15 g_p__a_4317_15620t21 5
X5p0 OUT_P g_p__a_4317_15620t21 xu5_sn__a_25826_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw5p1 g_p__a_4317_15620n15 g_p__a_4317_15620t22 5
X5p1 xu5_sn__a_25826_15206t1 g_p__a_4317_15620t22 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw5p2 g_p__a_4317_15620n15 g_p__a_4317_15620t23 5
X5p2 OUT_P g_p__a_4317_15620t23 xu5_sp__a_25826_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw5p3 g_p__a_4317_15620n15 g_p__a_4317_15620t24 5
X5p3 OUT_P g_p__a_4317_15620t24 xu5_sp__a_25826_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw5nd g_n__a_4661_15620n1 g_n__a_4661_15620n15 50
Cw5n g_n__a_4661_15620n15 VSS 2e-15
X5ncc g_n__a_4661_15620n15 OUT_P cap_cmim l=2.54u w=2.54u
Rw5n0 g_n__a_4661_15620n15 g_n__a_4661_15620t21 5
X5n0 OUT_N g_n__a_4661_15620t21 xu5_sn__a_25826_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw5n1 g_n__a_4661_15620n15 g_n__a_4661_15620t22 5
X5n1 xu5_sn__a_25826_15206t1 g_n__a_4661_15620t22 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw5n2 g_n__a_4661_15620n15 g_n__a_4661_15620t23 5
X5n2 OUT_N g_n__a_4661_15620t23 xu5_sp__a_25826_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw5n3 g_n__a_4661_15620n15 g_n__a_4661_15620t24 5
X5n3 OUT_N g_n__a_4661_15620t24 xu5_sp__a_25826_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS6N xu6_sn__a_30138_15206t0 EN6__label6xt0 VSS__label26xt6 VSS sg13_lv_nmos w=4u l=0.13u
XS6P xu6_sp__a_30138_17314t0 ENB6__label14xt0 VDD__label18xt6 VDD sg13_lv_pmos w=10u l=0.13u
Rw6sn xu6_sn__a_30138_15206t0 xu6_sn__a_30138_15206t1 0.5
Rw6sp xu6_sp__a_30138_17314t0 xu6_sp__a_30138_17314t1 0.5
Rw6vss VSS VSS__label26xt6 0.1
Rw6vdd VDD VDD__label18xt6 0.1
Rw6en EN6 EN6__label6xt0 2
Rw6enb ENB6 ENB6__label14xt0 2
Rw6pd g_p__a_4317_15620n1 g_p__a_4317_15620n16 56
Cw6p g_p__a_4317_15620n16 VSS 2e-15
X6pcc g_p__a_4317_15620n16 OUT_N cap_cmim l=2.54u w=2.54u
Rw6p0 g_p__a_4317_15620n16 g_p__a_4317_15620t25 5
X6p0 OUT_P g_p__a_4317_15620t25 xu6_sn__a_30138_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw6p1 g_p__a_4317_15620n16 g_p__a_4317_15620t26 5
X6p1 xu6_sn__a_30138_15206t1 g_p__a_4317_15620t26 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw6p2 g_p__a_4317_15620n16 g_p__a_4317_15620t27 5
X6p2 OUT_P g_p__a_4317_15620t27 xu6_sp__a_30138_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw6p3 g_p__a_4317_15620n16 g_p__a_4317_15620t28 5
X6p3 OUT_P g_p__a_4317_15620t28 xu6_sp__a_30138_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw6nd g_n__a_4661_15620n1 g_n__a_4661_15620n16 56
Cw6n g_n__a_4661_15620n16 VSS 2e-15
X6ncc g_n__a_4661_15620n16 OUT_P cap_cmim l=2.54u w=2.54u
Rw6n0 g_n__a_4661_15620n16 g_n__a_4661_15620t25 5
X6n0 OUT_N g_n__a_4661_15620t25 xu6_sn__a_30138_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw6n1 g_n__a_4661_15620n16 g_n__a_4661_15620t26 5
X6n1 xu6_sn__a_30138_15206t1 g_n__a_4661_15620t26 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw6n2 g_n__a_4661_15620n16 g_n__a_4661_15620t27 5
X6n2 OUT_N g_n__a_4661_15620t27 xu6_sp__a_30138_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw6n3 g_n__a_4661_15620n16 g_n__a_4661_15620t28 5
X6n3 OUT_N g_n__a_4661_15620t28 xu6_sp__a_30138_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS7N xu7_sn__a_34450_15206t0 EN7__label7xt0 VSS__label26xt7 VSS sg13_lv_nmos w=4u l=0.13u
XS7P xu7_sp__a_34450_17314t0 ENB7__label15xt0 VDD__label18xt7 VDD sg13_lv_pmos w=10u l=0.13u
Rw7sn xu7_sn__a_34450_15206t0 xu7_sn__a_34450_15206t1 0.5
Rw7sp xu7_sp__a_34450_17314t0 xu7_sp__a_34450_17314t1 0.5
Rw7vss VSS VSS__label26xt7 0.1
Rw7vdd VDD VDD__label18xt7 0.1
Rw7en EN7 EN7__label7xt0 2
Rw7enb ENB7 ENB7__label15xt0 2
Rw7pd g_p__a_4317_15620n1 g_p__a_4317_15620n17 62
Cw7p g_p__a_4317_15620n17 VSS 2e-15
X7pcc g_p__a_4317_15620n17 OUT_N cap_cmim l=2.54u w=2.54u
Rw7p0 g_p__a_4317_15620n17 g_p__a_4317_15620t29 5
X7p0 OUT_P g_p__a_4317_15620t29 xu7_sn__a_34450_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw7p1 g_p__a_4317_15620n17 g_p__a_4317_15620t30 5
X7p1 xu7_sn__a_34450_15206t1 g_p__a_4317_15620t30 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw7p2 g_p__a_4317_15620n17 g_p__a_4317_15620t31 5
X7p2 OUT_P g_p__a_4317_15620t31 xu7_sp__a_34450_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw7p3 g_p__a_4317_15620n17 g_p__a_4317_15620t32 5
X7p3 OUT_P g_p__a_4317_15620t32 xu7_sp__a_34450_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw7nd g_n__a_4661_15620n1 g_n__a_4661_15620n17 62
Cw7n g_n__a_4661_15620n17 VSS 2e-15
X7ncc g_n__a_4661_15620n17 OUT_P cap_cmim l=2.54u w=2.54u
Rw7n0 g_n__a_4661_15620n17 g_n__a_4661_15620t29 5
X7n0 OUT_N g_n__a_4661_15620t29 xu7_sn__a_34450_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw7n1 g_n__a_4661_15620n17 g_n__a_4661_15620t30 5
X7n1 xu7_sn__a_34450_15206t1 g_n__a_4661_15620t30 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw7n2 g_n__a_4661_15620n17 g_n__a_4661_15620t31 5
X7n2 OUT_N g_n__a_4661_15620t31 xu7_sp__a_34450_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw7n3 g_n__a_4661_15620n17 g_n__a_4661_15620t32 5
X7n3 OUT_N g_n__a_4661_15620t32 xu7_sp__a_34450_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
XS8N xu8_sn__a_38762_15206t0 EN8__label8xt0 VSS__label26xt8 VSS sg13_lv_nmos w=4u l=0.13u
XS8P xu8_sp__a_38762_17314t0 ENB8__label16xt0 VDD__label18xt8 VDD sg13_lv_pmos w=10u l=0.13u
Rw8sn xu8_sn__a_38762_15206t0 xu8_sn__a_38762_15206t1 0.5
Rw8sp xu8_sp__a_38762_17314t0 xu8_sp__a_38762_17314t1 0.5
Rw8vss VSS VSS__label26xt8 0.1
Rw8vdd VDD VDD__label18xt8 0.1
Rw8en EN8 EN8__label8xt0 2
Rw8enb ENB8 ENB8__label16xt0 2
Rw8pd g_p__a_4317_15620n1 g_p__a_4317_15620n18 68
Cw8p g_p__a_4317_15620n18 VSS 2e-15
X8pcc g_p__a_4317_15620n18 OUT_N cap_cmim l=2.54u w=2.54u
Rw8p0 g_p__a_4317_15620n18 g_p__a_4317_15620t33 5
X8p0 OUT_P g_p__a_4317_15620t33 xu8_sn__a_38762_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw8p1 g_p__a_4317_15620n18 g_p__a_4317_15620t34 5
X8p1 xu8_sn__a_38762_15206t1 g_p__a_4317_15620t34 OUT_P VSS sg13_lv_nmos w=2u l=0.13u
Rw8p2 g_p__a_4317_15620n18 g_p__a_4317_15620t35 5
X8p2 OUT_P g_p__a_4317_15620t35 xu8_sp__a_38762_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw8p3 g_p__a_4317_15620n18 g_p__a_4317_15620t36 5
X8p3 OUT_P g_p__a_4317_15620t36 xu8_sp__a_38762_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw8nd g_n__a_4661_15620n1 g_n__a_4661_15620n18 68
Cw8n g_n__a_4661_15620n18 VSS 2e-15
X8ncc g_n__a_4661_15620n18 OUT_P cap_cmim l=2.54u w=2.54u
Rw8n0 g_n__a_4661_15620n18 g_n__a_4661_15620t33 5
X8n0 OUT_N g_n__a_4661_15620t33 xu8_sn__a_38762_15206t1 VSS sg13_lv_nmos w=2u l=0.13u
Rw8n1 g_n__a_4661_15620n18 g_n__a_4661_15620t34 5
X8n1 xu8_sn__a_38762_15206t1 g_n__a_4661_15620t34 OUT_N VSS sg13_lv_nmos w=2u l=0.13u
Rw8n2 g_n__a_4661_15620n18 g_n__a_4661_15620t35 5
X8n2 OUT_N g_n__a_4661_15620t35 xu8_sp__a_38762_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
Rw8n3 g_n__a_4661_15620n18 g_n__a_4661_15620t36 5
X8n3 OUT_N g_n__a_4661_15620t36 xu8_sp__a_38762_17314t1 VDD sg13_lv_pmos w=5u l=0.13u
.ends birta_array
