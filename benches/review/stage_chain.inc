* ---------------------------------------------------------------------------
* stage_chain.inc : eight-unit output stage with tank and match
* ---------------------------------------------------------------------------
*
* Study netlist, not a cell. Ideal here: the supply and enable sources, the
* tank inductor and its series R, and the 100 ohm load. The feedback
* resistors and every capacitor are kit devices (rppd, cap_cmim).

.include ../../build/netlist/birta_unit.spice

.param vdd    = 1.2
.param freq   = 2.4425e9
.param nunits = 8
.param ltank  = 3n
.param rtank  = {2*3.14159265*freq*ltank/10}

* supply
VDD     VDD      0        {vdd}

* units and enables
XU0     G_P G_N OUT_P OUT_N EN0 ENB0 VDD 0  birta_unit
XU1     G_P G_N OUT_P OUT_N EN1 ENB1 VDD 0  birta_unit
XU2     G_P G_N OUT_P OUT_N EN2 ENB2 VDD 0  birta_unit
XU3     G_P G_N OUT_P OUT_N EN3 ENB3 VDD 0  birta_unit
XU4     G_P G_N OUT_P OUT_N EN4 ENB4 VDD 0  birta_unit
XU5     G_P G_N OUT_P OUT_N EN5 ENB5 VDD 0  birta_unit
XU6     G_P G_N OUT_P OUT_N EN6 ENB6 VDD 0  birta_unit
XU7     G_P G_N OUT_P OUT_N EN7 ENB7 VDD 0  birta_unit

VEN0    EN0      0        {nunits > 0 ? vdd : 0}
VEN1    EN1      0        {nunits > 1 ? vdd : 0}
VEN2    EN2      0        {nunits > 2 ? vdd : 0}
VEN3    EN3      0        {nunits > 3 ? vdd : 0}
VEN4    EN4      0        {nunits > 4 ? vdd : 0}
VEN5    EN5      0        {nunits > 5 ? vdd : 0}
VEN6    EN6      0        {nunits > 6 ? vdd : 0}
VEN7    EN7      0        {nunits > 7 ? vdd : 0}
VENB0   ENB0     0        {nunits > 0 ? 0 : vdd}
VENB1   ENB1     0        {nunits > 1 ? 0 : vdd}
VENB2   ENB2     0        {nunits > 2 ? 0 : vdd}
VENB3   ENB3     0        {nunits > 3 ? 0 : vdd}
VENB4   ENB4     0        {nunits > 4 ? 0 : vdd}
VENB5   ENB5     0        {nunits > 5 ? 0 : vdd}
VENB6   ENB6     0        {nunits > 6 ? 0 : vdd}
VENB7   ENB7     0        {nunits > 7 ? 0 : vdd}

* feedback, 50 kohm a side
XRFP    OUT_P    G_P      0        rppd     w=0.5u   l=98.2u
XRFN    OUT_N    G_N      0        rppd     w=0.5u   l=98.2u

* tank, 6 nH differential, Q 10
* The centre tap only sees the 10 pF decoupling cap, as in the plan. Feeding
* it from VDD would pull both gate nets to VDD through the feedback resistors.
LTP     OUT_P    TP       {ltank}
RTP     TP       LCT      {rtank}
LTN     OUT_N    TN       {ltank}
RTN     TN       LCT      {rtank}
XCCT    LCT      0        cap_cmim w=81.60u l=81.60u

* match, C1 5.0 pF and C2 0.4 pF a side
XC1P    OUT_P    RFOUT_P  cap_cmim w=57.68u l=57.68u
XC1N    OUT_N    RFOUT_N  cap_cmim w=57.68u l=57.68u
XC2P    RFOUT_P  0        cap_cmim w=16.28u l=16.28u
XC2N    RFOUT_N  0        cap_cmim w=16.28u l=16.28u

* load
RLOAD   RFOUT_P  RFOUT_N  100
