v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tb_settle.sch : eight codes of 300 cycles, settle time constants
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
C {res.sym} 600 -150 0 0 {name=RLP value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 -180 3 0 {name=p18 sig_type=std_logic lab=RFOUT_P}
C {gnd.sym} 600 -120 0 0 {name=g2 lab=GND}
C {res.sym} 700 -150 0 0 {name=RLN value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 700 -180 3 0 {name=p19 sig_type=std_logic lab=RFOUT_N}
C {gnd.sym} 700 -120 0 0 {name=g3 lab=GND}
C {vsource.sym} -1100 -400 0 0 {name=VSP value="dc 0 sin(0 \{vsrc\} \{freq\} 0 0 0)" savecurrent=false}
C {lab_pin.sym} -1100 -430 3 0 {name=p20 sig_type=std_logic lab=SRC_P}
C {gnd.sym} -1100 -370 0 0 {name=g4 lab=GND}
C {vsource.sym} -1000 -400 0 0 {name=VSN value="dc 0 sin(0 \{vsrc\} \{freq\} 0 0 180)" savecurrent=false}
C {lab_pin.sym} -1000 -430 3 0 {name=p21 sig_type=std_logic lab=SRC_N}
C {gnd.sym} -1000 -370 0 0 {name=g5 lab=GND}
C {res.sym} -900 -400 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -900 -430 3 0 {name=p22 sig_type=std_logic lab=SRC_P}
C {lab_pin.sym} -900 -370 1 0 {name=p23 sig_type=std_logic lab=RFIN_P}
C {res.sym} -800 -400 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -800 -430 3 0 {name=p24 sig_type=std_logic lab=SRC_N}
C {lab_pin.sym} -800 -370 1 0 {name=p25 sig_type=std_logic lab=RFIN_N}
C {vsource.sym} -700 450 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 420 3 0 {name=p26 sig_type=std_logic lab=VDD}
C {gnd.sym} -700 480 0 0 {name=g6 lab=GND}
C {vsource.sym} -600 450 0 0 {name=VACW0 value="pwl(0 0 \{t1\} 0 \{t1+tedge\} \{vdd\} \{t2\} \{vdd\} \{t2+tedge\} 0 \{t3\} 0 \{t3+tedge\} \{vdd\} \{t4\} \{vdd\} \{t4+tedge\} 0 \{t5\} 0 \{t5+tedge\} \{vdd\} \{t6\} \{vdd\} \{t6+tedge\} 0 \{t7\} 0 \{t7+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 420 3 0 {name=p27 sig_type=std_logic lab=ACW0}
C {gnd.sym} -600 480 0 0 {name=g7 lab=GND}
C {vsource.sym} -500 450 0 0 {name=VACW1 value="pwl(0 0 \{t2\} 0 \{t2+tedge\} \{vdd\} \{t4\} \{vdd\} \{t4+tedge\} 0 \{t6\} 0 \{t6+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 420 3 0 {name=p28 sig_type=std_logic lab=ACW1}
C {gnd.sym} -500 480 0 0 {name=g8 lab=GND}
C {vsource.sym} -400 450 0 0 {name=VACW2 value="pwl(0 0 \{t4\} 0 \{t4+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 420 3 0 {name=p29 sig_type=std_logic lab=ACW2}
C {gnd.sym} -400 480 0 0 {name=g9 lab=GND}
C {vsource.sym} -300 450 0 0 {name=VTRIM0 value="\{vdd*(trim - 2*floor(trim/2))\}" savecurrent=false}
C {lab_pin.sym} -300 420 3 0 {name=p30 sig_type=std_logic lab=TRIM0}
C {gnd.sym} -300 480 0 0 {name=g10 lab=GND}
C {vsource.sym} -200 450 0 0 {name=VTRIM1 value="\{vdd*floor(trim/2)\}" savecurrent=false}
C {lab_pin.sym} -200 420 3 0 {name=p31 sig_type=std_logic lab=TRIM1}
C {gnd.sym} -200 480 0 0 {name=g11 lab=GND}
C {vsource.sym} -100 450 0 0 {name=VPD value="0" savecurrent=false}
C {lab_pin.sym} -100 420 3 0 {name=p32 sig_type=std_logic lab=PD}
C {gnd.sym} -100 480 0 0 {name=g12 lab=GND}
C {code_shown.sym} -1100 -1100 0 0 {name=PARAMETERS only_toplevel=false value="
* Defaults for a run by hand. signoff sets vdd and freq after them.
.param vdd    = 1.2
.param freq   = 2.4425e9
.param pavail = 1m
.param vsrc   = \{sqrt(8*100*pavail)/2\}
.param tedge  = 20p
"}
C {code_shown.sym} -1100 -850 0 0 {name=SCHEDULE only_toplevel=false value="
* Every code runs 300 cycles, long enough for benches/settle.py to read the
* time constant of the gate DC after each step.
.param window  = 16
.param settle0 = 284
.param settle1 = 284
.param settle2 = 284
.param settle3 = 284
.param settle4 = 284
.param settle5 = 284
.param settle6 = 284
.param settle7 = 284
.param t1      = \{(settle0 + window)/freq\}
.param t2      = \{t1 + (settle1 + window)/freq\}
.param t3      = \{t2 + (settle2 + window)/freq\}
.param t4      = \{t3 + (settle3 + window)/freq\}
.param t5      = \{t4 + (settle4 + window)/freq\}
.param t6      = \{t5 + (settle5 + window)/freq\}
.param t7      = \{t6 + (settle6 + window)/freq\}
.param t8      = \{t7 + (settle7 + window)/freq\}
"}
C {code_shown.sym} -300 -1100 0 0 {name=TRIM only_toplevel=false value="tcleval(
* default trim code, from design/sizes.tcl
.param trim = $size(array.trim.default)
)"}
C {code_shown.sym} -300 -900 0 0 {name=CONTROL only_toplevel=false value="
* The solver steps at most 1/solver of a cycle and writes its own points,
* which benches/tran.py reads on a grid of 32 points a cycle by cubic
* interpolation. ngspice's interp reads them by linear interpolation, which
* read the fundamental up to 0.05 dB low wherever the solver's points fell
* between the grid's. At 16 points a cycle the settle figure moved by up to
* 0.045 dB against 32, because the power of single cycles scattered with the
* solver's step pattern.
.param solver = 32
.param tstep  = \{1/(32*freq)\}
.tran \{tstep\} \{t8\} 0 \{1/(solver*freq)\}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vsp) i(vsn) i(vdd) v(xdut.xarray.g_p) v(xdut.xarray.g_n) v(acw0) v(acw1) v(acw2) v(lct) v(xdut.do_p) v(xdut.do_n) v(xdut.xdrv.a_p) v(xdut.xdrv.a_n) v(xdut.xarray.xu1.sp) v(xdut.xarray.xu1.sn) v(xdut.xarray.xu2.sp) v(xdut.xarray.xu2.sn) v(xdut.xarray.xu3.sp) v(xdut.xarray.xu3.sn) v(xdut.xarray.xu4.sp) v(xdut.xarray.xu4.sn) v(xdut.xarray.xu5.sp) v(xdut.xarray.xu5.sn) v(xdut.xarray.xu6.sp) v(xdut.xarray.xu6.sn) v(xdut.xarray.xu7.sp) v(xdut.xarray.xu7.sn)
.endc
"}
