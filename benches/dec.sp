* birta_dec truth-table bench
* ---------------------------------------------------------------------------
* dec.sp : static levels and power-down current of the decoder
* ---------------------------------------------------------------------------
*
* Each output carries the switch gates that it drives in the block: ENB{k}
* the two 40 um PMOS switches of unit k, EN{k} its two 16 um NMOS switches,
* DEN and DENB the driver's foot and head switches. One operating point is
* solved for each of the 16 input words and written to its own file for
* benches/dec.py.

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param down = 0

VDD     VDD      0        {vdd}
VA0     ACW0     0        {bit0*vdd}
VA1     ACW1     0        {bit1*vdd}
VA2     ACW2     0        {bit2*vdd}
VPD     PD       0        {down*vdd}

XDUT    ACW0 ACW1 ACW2 PD EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+       ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 DEN DENB VDD 0  birta_dec

* Unit switches
XSN0A   0 EN0 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN0B   0 EN0 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN1A   0 EN1 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN1B   0 EN1 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN2A   0 EN2 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN2B   0 EN2 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN3A   0 EN3 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN3B   0 EN3 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN4A   0 EN4 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN4B   0 EN4 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN5A   0 EN5 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN5B   0 EN5 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN6A   0 EN6 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN6B   0 EN6 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN7A   0 EN7 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XSN7B   0 EN7 0 0  sg13_lv_nmos w=16u l=0.13u ng=4

XSP0A   VDD ENB0 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP0B   VDD ENB0 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP1A   VDD ENB1 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP1B   VDD ENB1 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP2A   VDD ENB2 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP2B   VDD ENB2 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP3A   VDD ENB3 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP3B   VDD ENB3 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP4A   VDD ENB4 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP4B   VDD ENB4 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP5A   VDD ENB5 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP5B   VDD ENB5 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP6A   VDD ENB6 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP6B   VDD ENB6 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP7A   VDD ENB7 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8
XSP7B   VDD ENB7 VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8

* Driver switches
XDN1    0 DEN 0 0  sg13_lv_nmos w=12u l=0.13u ng=2
XDN2    0 DEN 0 0  sg13_lv_nmos w=16u l=0.13u ng=4
XDP1    VDD DENB VDD VDD  sg13_lv_pmos w=30u l=0.13u ng=4
XDP2    VDD DENB VDD VDD  sg13_lv_pmos w=40u l=0.13u ng=8

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
foreach pd 0 1
  foreach a2 0 1
    foreach a1 0 1
      foreach a0 0 1
        alterparam down = $pd
        alterparam bit2 = $a2
        alterparam bit1 = $a1
        alterparam bit0 = $a0
        reset
        op
        wrdata dec_acw{$a2}{$a1}{$a0}_pd{$pd}.dat v(vdd) i(vdd) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(enb0) v(enb1) v(enb2) v(enb3) v(enb4) v(enb5) v(enb6) v(enb7) v(den) v(denb)
      end
    end
  end
end
.endc

.end
