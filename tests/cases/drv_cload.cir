* ---------------------------------------------------------------------------
* drv_cload.cir : birta_drv alone into a known capacitor a side
* ---------------------------------------------------------------------------
*
* The test puts the models, the temperature and birta_drv after the title.

.options interp
.param vdd    = 1.2
.param freq   = 2.4425e9
.param cload  = 0
.param vsrc   = {sqrt(8*100*1m)/2}
.csparam fband = {freq}

* source, 0 dBm from 50 ohm a side
VSP      SRC_P    0        dc 0  sin(0 {vsrc} {freq} 0 0 0)
VSN      SRC_N    0        dc 0  sin(0 {vsrc} {freq} 0 0 180)
RSP      SRC_P    RFIN_P   50
RSN      SRC_N    RFIN_N   50

* driver, enabled, on its own supply
VDDD     VDDD     0        {vdd}
VEN      EN       0        {vdd}
VENB     ENB      0        0
XDUT_DRV RFIN_P RFIN_N DO_P DO_N EN ENB VDDD 0  birta_drv

* load, ideal
CLP      DO_P     0        {cload}
CLN      DO_N     0        {cload}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let points = 32
let settle = 160
let cycles = 8
let tstep  = 1/(fband*points)
let tstart = settle*points*tstep
let tstop  = ((settle + cycles)*points + 1)*tstep

foreach load 0 200f
  alterparam cload = $load
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  wrdata cload_{$load}.dat v(do_p) v(do_n) i(vddd)
  destroy all
end
.endc

.end
