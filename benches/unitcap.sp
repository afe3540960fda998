* birta_unit neutralization bench
* ---------------------------------------------------------------------------
* unitcap.sp : neutralization balance of one birta_unit
* ---------------------------------------------------------------------------
*
* Both gate nets and both drain nets are held at vdd/2, near the trip point
* that the self-biased stage settles to. With 1 V of AC on D_P alone, G_P
* returns everything that couples the same side (Cgd of both devices and
* wiring), G_N everything that couples across (Cc and wiring), and VDP the
* whole load of the drain net, which in the neutralized differential mode is
* what the tank sees of one unit.

VDD     VDD      0        {vdd}
VEN     EN       0        {vdd}
VENB    ENB      0        0
VGP     G_P      0        {vdd/2}
VGN     G_N      0        {vdd/2}
VDP     D_P      0        {vdd/2}  ac 1
VDN     D_N      0        {vdd/2}  ac 0

XDUT    G_P G_N D_P D_N EN ENB VDD 0  birta_unit

.control
ac lin 1 2.4425e9 2.4425e9
let omega = 2*pi*2.4425e9
let same  = imag(i(vgp))/omega
let cross = imag(i(vgn))/omega
let same_ff  = same*1e15
let cross_ff = cross*1e15
let ratio    = cross/same
let drain_ff = -imag(i(vdp))/omega*1e15
echo "cgd_ff = $&same_ff"
echo "cc_ff = $&cross_ff"
echo "cc_over_cgd = $&ratio"
echo "cdrain_ff = $&drain_ff"
.endc

.end
