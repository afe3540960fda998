* ---------------------------------------------------------------------------
* chain_div_ss_hot.cir : chain with capacitive divider drive, ss_hot
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85
.options interp

.include stage_chain.inc
.include drive_divider.inc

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
  wrdata /tmp/birta_review/div_ss_hot_{$n}.dat v(g_p) v(g_n) v(rfout_p) v(rfout_n) i(vdd) 
  destroy all
end
.endc

.end
