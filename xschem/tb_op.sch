v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tb_op.sch : transmit driver supply current, power-down and quiescent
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
C {res.sym} -500 -400 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -500 -430 3 0 {name=p20 sig_type=std_logic lab=RFIN_P}
C {gnd.sym} -500 -370 0 0 {name=g4 lab=GND}
C {res.sym} -400 -400 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -400 -430 3 0 {name=p21 sig_type=std_logic lab=RFIN_N}
C {gnd.sym} -400 -370 0 0 {name=g5 lab=GND}
C {vsource.sym} -700 450 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 420 3 0 {name=p22 sig_type=std_logic lab=VDD}
C {gnd.sym} -700 480 0 0 {name=g6 lab=GND}
C {vsource.sym} -600 450 0 0 {name=VACW0 value="\{vdd*(acw - 2*floor(acw/2))\}" savecurrent=false}
C {lab_pin.sym} -600 420 3 0 {name=p23 sig_type=std_logic lab=ACW0}
C {gnd.sym} -600 480 0 0 {name=g7 lab=GND}
C {vsource.sym} -500 450 0 0 {name=VACW1 value="\{vdd*(floor(acw/2) - 2*floor(acw/4))\}" savecurrent=false}
C {lab_pin.sym} -500 420 3 0 {name=p24 sig_type=std_logic lab=ACW1}
C {gnd.sym} -500 480 0 0 {name=g8 lab=GND}
C {vsource.sym} -400 450 0 0 {name=VACW2 value="\{vdd*floor(acw/4)\}" savecurrent=false}
C {lab_pin.sym} -400 420 3 0 {name=p25 sig_type=std_logic lab=ACW2}
C {gnd.sym} -400 480 0 0 {name=g9 lab=GND}
C {vsource.sym} -300 450 0 0 {name=VTRIM0 value="\{vdd*(trim - 2*floor(trim/2))\}" savecurrent=false}
C {lab_pin.sym} -300 420 3 0 {name=p26 sig_type=std_logic lab=TRIM0}
C {gnd.sym} -300 480 0 0 {name=g10 lab=GND}
C {vsource.sym} -200 450 0 0 {name=VTRIM1 value="\{vdd*floor(trim/2)\}" savecurrent=false}
C {lab_pin.sym} -200 420 3 0 {name=p27 sig_type=std_logic lab=TRIM1}
C {gnd.sym} -200 480 0 0 {name=g11 lab=GND}
C {vsource.sym} -100 450 0 0 {name=VPD value="\{down*vdd\}" savecurrent=false}
C {lab_pin.sym} -100 420 3 0 {name=p28 sig_type=std_logic lab=PD}
C {gnd.sym} -100 480 0 0 {name=g12 lab=GND}
C {code_shown.sym} -700 -700 0 0 {name=PARAMETERS only_toplevel=false value="
* Defaults for a run by hand. signoff sets vdd after them.
.param vdd  = 1.2
.param acw  = 7
.param down = 1
"}
C {code_shown.sym} -1200 -700 0 0 {name=START only_toplevel=false value="
* KLU failed the operating point of an all-units-off deck in 9 of 15 runs
* of one extraction, so this bench solves with Sparse. The card follows the
* klu option that signoff writes at the top of the deck, so it wins.
.option sparse

* starting point, every net at VSS (rail 0) or VDD (rail 1)
* The level is scaled in the card, because a .param that uses vdd fails on
* reset once signoff has set vdd again after the .control section.
.param rail      = 0
.param railstart = 1
.if (railstart == 1)
.nodeset all=\{rail*vdd\}
.else

* Under KLU the PD-low point fell back to the transient op unless the
* output pins started at mid-supply, so they start there for that point.
.nodeset v(out_p)=\{vdd/2\} v(out_n)=\{vdd/2\} v(lct)=\{vdd/2\}
.endif
"}
C {code_shown.sym} -700 -550 0 0 {name=TRIM only_toplevel=false value="tcleval(
* default trim code, from design/sizes.tcl
.param trim = $size(array.trim.default)
)"}
C {code_shown.sym} -300 -700 0 0 {name=CONTROL only_toplevel=false value="
.control
set num_threads = 1

* The ACW, PD and TRIM gates leak about 0.1 nA each, so each figure is the
* power drawn from every source, over VDD. A source at 0 V only returns
* current that VDD has already delivered.
* A failed op leaves its vectors empty. The length test is then false, so
* no figure follows the point's marker and benches/op.py fails the run.

* power-down current, every code from both rails
foreach code 0 1 2 3 4 5 6 7
  foreach rail 0 1
    if $rail = 0
      set side = vss
    else
      set side = vdd
    end
    alterparam rail = $rail
    alterparam acw = $code
    alterparam down = 1
    alterparam railstart = 1
    reset
    echo \\"op_point pd=1 code=$code start=$side\\"
    op
    if length(i(vdd)) > 0
      let power = v(vdd)*i(vdd) + v(acw0)*i(vacw0) + v(acw1)*i(vacw1) + v(acw2)*i(vacw2)
      let power = power + v(trim0)*i(vtrim0) + v(trim1)*i(vtrim1) + v(pd)*i(vpd)
      let ipd = -1e6*power/v(vdd)
      echo \\"ipd_ua = $&ipd\\"

      * largest distance from VSS of the clamped nets, mV
      let held = 1e3*abs(v(out_p))
      let value = 1e3*abs(v(out_n))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(lct))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.do_p))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.do_n))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.g_p))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.g_n))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.tp0))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.tp1))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.tn0))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xarray.tn1))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xdrv.a_p))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xdrv.a_n))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xdrv.b_p))
      let held = held + (value - held)*(value gt held)
      let value = 1e3*abs(v(xdut.xdrv.b_n))
      let held = held + (value - held)*(value gt held)
      echo \\"held_mv = $&held\\"
    end
    destroy all
  end
end

* quiescent current at ACW 111
alterparam acw = 7
alterparam down = 0
alterparam railstart = 0
reset
echo \\"op_point pd=0 code=7 start=mid\\"
op
if length(i(vdd)) > 0
  let power = v(vdd)*i(vdd) + v(acw0)*i(vacw0) + v(acw1)*i(vacw1) + v(acw2)*i(vacw2)
  let power = power + v(trim0)*i(vtrim0) + v(trim1)*i(vtrim1) + v(pd)*i(vpd)
  let iq = -1e3*power/v(vdd)
  echo \\"iq_ma = $&iq\\"
end
destroy all
echo \\"op_end\\"
.endc
"}
