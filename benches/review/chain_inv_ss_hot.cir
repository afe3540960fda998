* ---------------------------------------------------------------------------
* chain_inv_ss_hot.cir : chain with self-biased inverter drive, ss_hot
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85
.options interp

.include stage_chain.inc
.include drive_inverter.inc

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let cycles = 400
let points = 32
let tstep  = 1/(2.4425e9*points)
let tstop  = cycles*points*tstep

foreach n 1 7 8
  alterparam nunits = $n
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata /tmp/birta_review/inv_ss_hot_{$n}.dat v(g_p) v(g_n) v(rfout_p) v(rfout_n) i(vdd) i(vddd) v(di_p) v(do_p)
  destroy all
end
.endc

.end
