* birta_array output lead loss bench
* ---------------------------------------------------------------------------
* leadloss.sp : loss from the drains of birta_array to RFOUT
* ---------------------------------------------------------------------------
*
* Every unit is off, so the power that the drains take in and the load does
* not receive is lost in the output leads, the match and its wiring, with the
* small share of the gate feedback resistors and the off units. The figure is
* therefore an upper bound on the loss of the leads and match. The drains sit
* at vdd/2 with 0.5 V of AC in opposite phase, and the centre tap is held by a
* source, because in the block only the tank gives it a DC path.

* Defaults for a run by hand. signoff sets vdd and freq after them.
.param freq = 2.4425e9
.param trim = 1

* KLU failed the operating point of 9 of the 15 runs of one CI run, on an rc
* extraction of the array whose nodes Magic had numbered otherwise, and
* Sparse solved the same deck in a second (0.1004 dB at tt, 2.4 GHz).
.option sparse

VDD     VDD      0        {vdd}
VOP     DRIVE_P  0        {vdd/2}  ac 0.5
VON     DRIVE_N  0        {vdd/2}  ac 0.5 180
VSP     DRIVE_P  OUT_P    0
VSN     DRIVE_N  OUT_N    0
VLCT    LCT      0        {vdd/2}
RLP     RFOUT_P  0        50
RLN     RFOUT_N  0        50
RIP     IN_P     0        50
RIN     IN_N     0        50
VT0     TRIM0    0        {(trim == 1 || trim == 3) ? vdd : 0}
VT1     TRIM1    0        {trim >= 2 ? vdd : 0}
VEN     EN       0        0
VENB    ENB      0        {vdd}

XDUT    IN_P IN_N OUT_P OUT_N RFOUT_P RFOUT_N LCT EN EN EN EN EN EN EN EN
+       ENB ENB ENB ENB ENB ENB ENB ENB TRIM0 TRIM1 0 VDD 0  birta_array

.ac lin 1 {freq} {freq}

.control
set num_threads = 1
run

* power into the drains, from the currents that the sense sources carry
let pin_p = real(v(out_p))*real(i(vsp)) + imag(v(out_p))*imag(i(vsp))
let pin_n = real(v(out_n))*real(i(vsn)) + imag(v(out_n))*imag(i(vsn))
let pin_w = 0.5*(pin_p + pin_n)
let pload_w = 0.5*(mag(v(rfout_p))^2 + mag(v(rfout_n))^2)/50
let lead_loss_db = 10*log10(pin_w/pload_w)
let pin_uw = pin_w*1e6
let pload_uw = pload_w*1e6
echo "lead_loss_db = $&lead_loss_db"
echo "pin_uw = $&pin_uw"
echo "pload_uw = $&pload_uw"
.endc

.end
