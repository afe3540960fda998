v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 140 -90 120 -90 {}
L 4 140 -70 120 -70 {}
L 4 140 -50 120 -50 {}
L 4 140 -30 120 -30 {}
L 4 140 -10 120 -10 {}
L 4 0 -130 0 -110 {}
L 4 0 130 0 110 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=RFIN_P dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=RFIN_N dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=ACW0 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=ACW1 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=ACW2 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=TRIM0 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=TRIM1 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=PD dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=RFOUT_P dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=RFOUT_N dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=OUT_P dir=inout}
B 5 137.5 -32.5 142.5 -27.5 {name=OUT_N dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=LCT dir=inout}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 120 -130 0 0 0.2 0.2 {}
T {RFIN_P} -115 -94 0 0 0.15 0.15 {}
T {RFIN_N} -115 -74 0 0 0.15 0.15 {}
T {ACW0} -115 -54 0 0 0.15 0.15 {}
T {ACW1} -115 -34 0 0 0.15 0.15 {}
T {ACW2} -115 -14 0 0 0.15 0.15 {}
T {TRIM0} -115 6 0 0 0.15 0.15 {}
T {TRIM1} -115 26 0 0 0.15 0.15 {}
T {PD} -115 46 0 0 0.15 0.15 {}
T {RFOUT_P} 115 -94 0 1 0.15 0.15 {}
T {RFOUT_N} 115 -74 0 1 0.15 0.15 {}
T {OUT_P} 115 -54 0 1 0.15 0.15 {}
T {OUT_N} 115 -34 0 1 0.15 0.15 {}
T {LCT} 115 -14 0 1 0.15 0.15 {}
T {VDD} 5 -108 0 0 0.15 0.15 {}
T {VSS} 5 96 0 0 0.15 0.15 {}
