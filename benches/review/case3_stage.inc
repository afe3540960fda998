* ---------------------------------------------------------------------------
* case3_stage.inc : output stage, tank and match for S12 study
* ---------------------------------------------------------------------------
*
* Study netlist, not a cell. Ideal here: the supply and enable sources, the
* tank inductor and its series R. The feedback resistors and every capacitor
* are kit devices (rppd, cap_cmim). The deck includes birta_unit ahead of
* this file and sets vdd and nunits.

.param freq  = 2.4425e9
.param ltank = 3n
.param rtank = {2*3.14159265*freq*ltank/10}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

VDD     VDD      0        {vdd}

* ---------------------------------------------------------------------------
* Gate coupling and self-bias
* ---------------------------------------------------------------------------

XCINP   IN_P     G_P      cap_cmim w=36.46u l=36.46u
XCINN   IN_N     G_N      cap_cmim w=36.46u l=36.46u
XRFP    OUT_P    G_P      0        rppd     w=0.5u   l=98.2u
XRFN    OUT_N    G_N      0        rppd     w=0.5u   l=98.2u

* ---------------------------------------------------------------------------
* Units and enables
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Tank, 6 nH differential, Q 10
* ---------------------------------------------------------------------------

* The centre tap sees only its 10 pF decoupling cap. Tying it to VDD would
* pull both gate nets to VDD through the feedback resistors, and the
* differential mode does not see the difference.
LTP     OUT_P    TP       {ltank}
RTP     TP       LCT      {rtank}
LTN     OUT_N    TN       {ltank}
RTN     TN       LCT      {rtank}
XCCT    LCT      0        cap_cmim w=81.60u l=81.60u

* ---------------------------------------------------------------------------
* Match, C1 4.2 pF in series and C2 0.9 pF at the tap
* ---------------------------------------------------------------------------

XC1P    OUT_P    RFOUT_P  cap_cmim w=52.86u l=52.86u
XC1N    OUT_N    RFOUT_N  cap_cmim w=52.86u l=52.86u
XC2P    RFOUT_P  0        cap_cmim w=24.44u l=24.44u
XC2N    RFOUT_N  0        cap_cmim w=24.44u l=24.44u
