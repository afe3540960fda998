v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tb_drv.sch : limiting driver into the output stage, transient
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {birta_array.sym} 0 0 0 0 {name=XDUT_ARRAY}
C {lab_pin.sym} -140 -190 2 0 {name=p1 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} -140 -170 2 0 {name=p2 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} -140 -150 2 0 {name=p3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -130 2 0 {name=p4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -110 2 0 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -90 2 0 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -70 2 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -50 2 0 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -30 2 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -10 2 0 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 10 2 0 {name=p11 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 30 2 0 {name=p12 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 50 2 0 {name=p13 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 70 2 0 {name=p14 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 90 2 0 {name=p15 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 110 2 0 {name=p16 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 130 2 0 {name=p17 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 150 2 0 {name=p18 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 170 2 0 {name=p19 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -140 190 2 0 {name=p20 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 140 -190 0 0 {name=p21 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 140 -170 0 0 {name=p22 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 140 -150 0 0 {name=p23 sig_type=std_logic lab=RFOUT_P}
C {lab_pin.sym} 140 -130 0 0 {name=p24 sig_type=std_logic lab=RFOUT_N}
C {lab_pin.sym} 140 -110 0 0 {name=p25 sig_type=std_logic lab=LCT}
C {lab_pin.sym} 140 -90 0 0 {name=p51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 0 -230 3 0 {name=p26 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 230 0 0 {name=g1 lab=GND}
C {tank.sym} 400 -150 0 0 {name=XTANK}
C {lab_pin.sym} 320 -180 2 0 {name=p27 sig_type=std_logic lab=OUT_P}
C {lab_pin.sym} 320 -120 2 0 {name=p28 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 480 -150 0 0 {name=p29 sig_type=std_logic lab=LCT}
C {res.sym} 600 -150 0 0 {name=RLP value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 -180 3 0 {name=p30 sig_type=std_logic lab=RFOUT_P}
C {gnd.sym} 600 -120 0 0 {name=g2 lab=GND}
C {res.sym} 700 -150 0 0 {name=RLN value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 700 -180 3 0 {name=p31 sig_type=std_logic lab=RFOUT_N}
C {gnd.sym} 700 -120 0 0 {name=g3 lab=GND}
C {birta_drv.sym} -500 -200 0 0 {name=XDUT_DRV}
C {lab_pin.sym} -620 -240 2 0 {name=p32 sig_type=std_logic lab=RFIN_P}
C {lab_pin.sym} -620 -220 2 0 {name=p33 sig_type=std_logic lab=RFIN_N}
C {lab_pin.sym} -620 -180 2 0 {name=p34 sig_type=std_logic lab=EN}
C {lab_pin.sym} -620 -160 2 0 {name=p35 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -380 -240 0 0 {name=p36 sig_type=std_logic lab=DO_P}
C {lab_pin.sym} -380 -220 0 0 {name=p37 sig_type=std_logic lab=DO_N}
C {lab_pin.sym} -500 -300 3 0 {name=p38 sig_type=std_logic lab=VDDD}
C {gnd.sym} -500 -100 0 0 {name=g4 lab=GND}
C {vsource.sym} -1100 -400 0 0 {name=VSP value="dc 0 sin(0 \{vsrc\} \{freq\} 0 0 0)" savecurrent=false}
C {lab_pin.sym} -1100 -430 3 0 {name=p39 sig_type=std_logic lab=SRC_P}
C {gnd.sym} -1100 -370 0 0 {name=g5 lab=GND}
C {vsource.sym} -1000 -400 0 0 {name=VSN value="dc 0 sin(0 \{vsrc\} \{freq\} 0 0 180)" savecurrent=false}
C {lab_pin.sym} -1000 -430 3 0 {name=p40 sig_type=std_logic lab=SRC_N}
C {gnd.sym} -1000 -370 0 0 {name=g6 lab=GND}
C {res.sym} -900 -400 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -900 -430 3 0 {name=p41 sig_type=std_logic lab=SRC_P}
C {lab_pin.sym} -900 -370 1 0 {name=p42 sig_type=std_logic lab=RFIN_P}
C {res.sym} -800 -400 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -800 -430 3 0 {name=p43 sig_type=std_logic lab=SRC_N}
C {lab_pin.sym} -800 -370 1 0 {name=p44 sig_type=std_logic lab=RFIN_N}
C {vsource.sym} -700 450 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 420 3 0 {name=p45 sig_type=std_logic lab=VDD}
C {gnd.sym} -700 480 0 0 {name=g7 lab=GND}
C {vsource.sym} -600 450 0 0 {name=VDDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 420 3 0 {name=p46 sig_type=std_logic lab=VDDD}
C {gnd.sym} -600 480 0 0 {name=g8 lab=GND}
C {vsource.sym} -500 450 0 0 {name=VEN value="\{drven > 0 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -500 420 3 0 {name=p47 sig_type=std_logic lab=EN}
C {gnd.sym} -500 480 0 0 {name=g9 lab=GND}
C {vsource.sym} -400 450 0 0 {name=VENB value="\{drven > 0 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -400 420 3 0 {name=p48 sig_type=std_logic lab=ENB}
C {gnd.sym} -400 480 0 0 {name=g10 lab=GND}
C {vsource.sym} -300 450 0 0 {name=VTRIM0 value="\{vdd*(trim - 2*floor(trim/2))\}" savecurrent=false}
C {lab_pin.sym} -300 420 3 0 {name=p49 sig_type=std_logic lab=TRIM0}
C {gnd.sym} -300 480 0 0 {name=g11 lab=GND}
C {vsource.sym} -200 450 0 0 {name=VTRIM1 value="\{vdd*floor(trim/2)\}" savecurrent=false}
C {lab_pin.sym} -200 420 3 0 {name=p50 sig_type=std_logic lab=TRIM1}
C {gnd.sym} -200 480 0 0 {name=g12 lab=GND}
C {code_shown.sym} -1100 -800 0 0 {name=PARAMETERS only_toplevel=false value="
* Defaults for a run by hand. signoff sets vdd and freq after them.
.param vdd    = 1.2
.param freq   = 2.4425e9
.param pavail = 1m
.param drven  = 1
.param vsrc   = \{sqrt(8*100*pavail)/2\}
"}
C {code_shown.sym} -1100 -550 0 0 {name=TRIM only_toplevel=false value="tcleval(
* default trim code, from design/sizes.tcl
.param trim = $size(array.trim.default)
)"}
C {code_shown.sym} -300 -800 0 0 {name=CONTROL only_toplevel=false value="
* The gate DC of the output stage settles slowest. From the .op point at
* ACW 111 its time constant is 12 to 14 cycles at tt, ss_hot and ff_cold
* (benches/settle.py on 300-cycle runs of tran111, schematic), so 80
* cycles are more than five of them.
.param points = 32
.param settle = 80
.param cycles = 8
.param tstep  = \{1/(freq*points)\}

* The step is written here and not in .control, where a vector reaches the
* tran command with six digits only and the samples drift off the cycle.
* interp writes no point at tstart, so the run goes one step past the eight
* cycles to leave a spare point before the window that drv.py takes.
.tran \{tstep\} \{((settle + cycles)*points + 1)*tstep\} \{settle*points*tstep\} \{tstep\}
.options interp

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* nominal drive, driver on
run
wrdata drv_on.dat v(do_p) v(do_n) v(xdut_array.g_p) v(xdut_array.g_n) i(vddd)
destroy all

* drive 3 dB below
alterparam pavail = 0.5m
reset
run
wrdata drv_lo.dat v(do_p) v(do_n) v(xdut_array.g_p) v(xdut_array.g_n) i(vddd)
destroy all

* nominal drive, driver off
alterparam pavail = 1m
alterparam drven = 0
reset
run
wrdata drv_off.dat v(do_p) v(do_n) v(xdut_array.g_p) v(xdut_array.g_n) i(vddd)
destroy all
.endc
"}
