* birta_array gate-net capacitance bench
* ---------------------------------------------------------------------------
* gatecap.sp : load that the driver sees through Cs, at code 111
* ---------------------------------------------------------------------------
*
* The drains are held at vdd/2, where the self-biased stage settles, and
* IN_P and IN_N get 0.5 V of AC in opposite phase. With Cc on the null, the
* gate nets see the same load whether or not the drains swing, so the
* current into IN_P gives Cs in series with the gate net of one side.

.param trim = 1

VDD     VDD      0        {vdd}
VOP     OUT_P    0        {vdd/2}
VON     OUT_N    0        {vdd/2}
VLCT    LCT      0        {vdd/2}
VIP     IN_P     0        0        ac 0.5
VIN     IN_N     0        0        ac 0.5 180
RLP     RFOUT_P  0        50
RLN     RFOUT_N  0        50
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
let cin_ff = imag(-i(vip)/0.5)/omega*1e15
echo "cin_ff = $&cin_ff"
.endc

.end
