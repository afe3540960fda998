* birta_array neutralization bench
* ---------------------------------------------------------------------------
* arraycap.sp : neutralization balance of the whole birta_array
* ---------------------------------------------------------------------------
*
* Codes 000 and 111, drains at vdd/2 and the inputs held at ground, as a stiff driver
* would hold them through Cs. Two copies of the array run side by side: the
* first has OUT_P driven alone and the second OUT_N alone. On each side the
* gate net then returns same-side coupling against cross coupling, array
* wiring and trim included, and their ratio at each trim code is the array's
* Cc over Cgd.

.param trim = 0
.param acw  = 7

VDD     VDD      0        {vdd}
VLCT    LCT      0        {vdd/2}
VIN     IN       0        0
VT0     TRIM0    0        {(trim == 1 || trim == 3) ? vdd : 0}
VT1     TRIM1    0        {trim >= 2 ? vdd : 0}
VEN0    EN0      0        {vdd}
VENB0   ENB0     0        0
VEN     EN       0        {acw == 7 ? vdd : 0}
VENB    ENB      0        {acw == 7 ? 0 : vdd}

VOP1    OUT_P1   0        {vdd/2}  ac 1
VON1    OUT_N1   0        {vdd/2}
RLP1    RFOUT_P1 0        50
RLN1    RFOUT_N1 0        50
XDUT1   IN IN OUT_P1 OUT_N1 RFOUT_P1 RFOUT_N1 LCT EN0 EN EN EN EN EN EN EN
+       ENB0 ENB ENB ENB ENB ENB ENB ENB TRIM0 TRIM1 0 VDD 0  birta_array

VOP2    OUT_P2   0        {vdd/2}
VON2    OUT_N2   0        {vdd/2}  ac 1
RLP2    RFOUT_P2 0        50
RLN2    RFOUT_N2 0        50
XDUT2   IN IN OUT_P2 OUT_N2 RFOUT_P2 RFOUT_N2 LCT EN0 EN EN EN EN EN EN EN
+       ENB0 ENB ENB ENB ENB ENB ENB ENB TRIM0 TRIM1 0 VDD 0  birta_array

.control
set num_threads = 1
foreach acw 0 7
  foreach code 0 1 2 3
    alterparam acw = $acw
    alterparam trim = $code
    reset
    ac lin 1 2.4425e9 2.4425e9
    let ratio_p = real(v(xdut2.g_p)/v(xdut1.g_p))
    let ratio_n = real(v(xdut1.g_n)/v(xdut2.g_n))
    let ratio = (ratio_p + ratio_n)/2
    echo "ratio_acw{$acw}_trim$code = $&ratio"
  end
end
.endc

.end
