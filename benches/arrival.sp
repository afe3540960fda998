* birta_array RF arrival bench
* ---------------------------------------------------------------------------
* arrival.sp : phase of the RF drive at the gates of each unit
* ---------------------------------------------------------------------------
*
* IN_P and IN_N are driven in opposite phase from 50 ohm, with every unit on
* (ACW 111), the tank and the 50 ohm loads, so the gate nets carry their
* working load. The trim switches hang on the far end of the gate rails, so
* all four trim codes are solved. Each solution is written whole, because
* benches/arrival.py finds the gate nodes of each unit in the extracted
* netlist and cannot name them here.

* Defaults for a run by hand. signoff sets vdd and freq after them.
.param vdd     = 1.2
.param freq    = 2.4425e9
.param acw     = 7
.param trim    = 1
.param rsource = 50

VDD     VDD      0        {vdd}
VIP     DRIVE_P  0        dc 0  ac 1
VIN     DRIVE_N  0        dc 0  ac 1 180
RIP     DRIVE_P  IN_P     {rsource}
RIN     DRIVE_N  IN_N     {rsource}
XTANK   OUT_P    OUT_N    LCT      tank
RLP     RFOUT_P  0        50
RLN     RFOUT_N  0        50
VT0     TRIM0    0        {(trim == 1 || trim == 3) ? vdd : 0}
VT1     TRIM1    0        {trim >= 2 ? vdd : 0}

VEN0    EN0      0        {acw >= 0 ? vdd : 0}
VEN1    EN1      0        {acw >= 1 ? vdd : 0}
VEN2    EN2      0        {acw >= 2 ? vdd : 0}
VEN3    EN3      0        {acw >= 3 ? vdd : 0}
VEN4    EN4      0        {acw >= 4 ? vdd : 0}
VEN5    EN5      0        {acw >= 5 ? vdd : 0}
VEN6    EN6      0        {acw >= 6 ? vdd : 0}
VEN7    EN7      0        {acw >= 7 ? vdd : 0}
VENB0   ENB0     0        {acw >= 0 ? 0 : vdd}
VENB1   ENB1     0        {acw >= 1 ? 0 : vdd}
VENB2   ENB2     0        {acw >= 2 ? 0 : vdd}
VENB3   ENB3     0        {acw >= 3 ? 0 : vdd}
VENB4   ENB4     0        {acw >= 4 ? 0 : vdd}
VENB5   ENB5     0        {acw >= 5 ? 0 : vdd}
VENB6   ENB6     0        {acw >= 6 ? 0 : vdd}
VENB7   ENB7     0        {acw >= 7 ? 0 : vdd}

XDUT    IN_P IN_N OUT_P OUT_N RFOUT_P RFOUT_N LCT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+       ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 TRIM0 TRIM1 0 VDD 0  birta_array

* .control cannot read a parameter, so freq is handed over as a vector.
.csparam fband = {freq}

.control
set num_threads = 1
set filetype = ascii
foreach setting 0 1 2 3
  alterparam trim = $setting
  reset
  ac lin 1 $&fband $&fband
  write arrival_trim{$setting}.raw
  destroy all
end
.endc

.end
