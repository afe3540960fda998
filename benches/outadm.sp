* birta_array output admittance bench
* ---------------------------------------------------------------------------
* outadm.sp : admittance that the tank sees at the drains of birta_array
* ---------------------------------------------------------------------------
*
* Code 111 at the default trim (1, as target(trim.default)), with the 50 ohm
* load on each RFOUT and the drains held at vdd/2, where the self-biased
* stage settles. The drains get 0.5 V of AC in opposite phase, so OUT_P
* returns the admittance of one side in the differential mode, match and
* wiring included. The centre tap is held by a source, because in the block
* only the tank gives it a DC path.

.param trim = 1

VDD     VDD      0        {vdd}
VOP     OUT_P    0        {vdd/2}  ac 0.5
VON     OUT_N    0        {vdd/2}  ac 0.5 180
VLCT    LCT      0        {vdd/2}
RLP     RFOUT_P  0        50
RLN     RFOUT_N  0        50
RIP     IN_P     0        50
RIN     IN_N     0        50
VT0     TRIM0    0        {(trim == 1 || trim == 3) ? vdd : 0}
VT1     TRIM1    0        {trim >= 2 ? vdd : 0}
VEN     EN       0        {vdd}
VENB    ENB      0        0

XDUT    IN_P IN_N OUT_P OUT_N RFOUT_P RFOUT_N LCT EN EN EN EN EN EN EN EN
+       ENB ENB ENB ENB ENB ENB ENB ENB TRIM0 TRIM1 0 VDD 0  birta_array

.control
set num_threads = 1
ac lin 1 2.4425e9 2.4425e9
let omega = 2*pi*2.4425e9
let y = -i(vop)/0.5
let gout_ms = real(y)*1e3
let cout_ff = imag(y)/omega*1e15
echo "gout_ms = $&gout_ms"
echo "cout_ff = $&cout_ff"
.endc

.end
