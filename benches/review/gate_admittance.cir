* ---------------------------------------------------------------------------
* gate_admittance.cir : small-signal load of the gate nets, tt
* ---------------------------------------------------------------------------
*
* Ideal differential AC current into G_P and G_N, no RF drive. The code
* loop gives the gate-net impedance at 2.4425 GHz for 1, 7 and 8 units.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.include stage_chain.inc

IGP     0        G_P      dc 0  ac 1
IGN     0        G_N      dc 0  ac 1 180

.control
set num_threads = 1

foreach n 1 7 8
  alterparam nunits = $n
  reset
  op
  print v(g_p) v(out_p) i(vdd)
  ac lin 1 2.4425e9 2.4425e9
  let zg   = v(g_p)
  let cg   = -1/(2*pi*frequency*imag(zg))
  let rg   = 1/real(1/zg)
  print $n real(zg) imag(zg) cg rg
  destroy all
end
.endc

.end
