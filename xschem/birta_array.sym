v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -210 120 -210 {}
L 4 120 -210 120 210 {}
L 4 120 210 -120 210 {}
L 4 -120 210 -120 -210 {}
L 4 -140 -190 -120 -190 {}
L 4 -140 -170 -120 -170 {}
L 4 140 -190 120 -190 {}
L 4 140 -170 120 -170 {}
L 4 140 -150 120 -150 {}
L 4 140 -130 120 -130 {}
L 4 140 -110 120 -110 {}
L 4 140 -90 120 -90 {}
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 -140 170 -120 170 {}
L 4 -140 190 -120 190 {}
L 4 0 -230 0 -210 {}
L 4 0 230 0 210 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=IN_P dir=in}
B 5 -142.5 -172.5 -137.5 -167.5 {name=IN_N dir=in}
B 5 137.5 -192.5 142.5 -187.5 {name=OUT_P dir=inout}
B 5 137.5 -172.5 142.5 -167.5 {name=OUT_N dir=inout}
B 5 137.5 -152.5 142.5 -147.5 {name=RFOUT_P dir=inout}
B 5 137.5 -132.5 142.5 -127.5 {name=RFOUT_N dir=inout}
B 5 137.5 -112.5 142.5 -107.5 {name=LCT dir=inout}
B 5 -142.5 -152.5 -137.5 -147.5 {name=EN0 dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=EN1 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=EN2 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=EN3 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=EN4 dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=EN5 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=EN6 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=EN7 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=ENB0 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=ENB1 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=ENB2 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=ENB3 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=ENB4 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=ENB5 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=ENB6 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=ENB7 dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=TRIM0 dir=in}
B 5 -142.5 187.5 -137.5 192.5 {name=TRIM1 dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=PD dir=in}
B 5 -2.5 -232.5 2.5 -227.5 {name=VDD dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 120 -230 0 0 0.2 0.2 {}
T {IN_P} -115 -196 0 0 0.15 0.15 {}
T {IN_N} -115 -176 0 0 0.15 0.15 {}
T {OUT_P} 115 -196 0 1 0.15 0.15 {}
T {OUT_N} 115 -176 0 1 0.15 0.15 {}
T {RFOUT_P} 115 -156 0 1 0.15 0.15 {}
T {RFOUT_N} 115 -136 0 1 0.15 0.15 {}
T {LCT} 115 -116 0 1 0.15 0.15 {}
T {PD} 115 -96 0 1 0.15 0.15 {}
T {EN0} -115 -156 0 0 0.15 0.15 {}
T {EN1} -115 -136 0 0 0.15 0.15 {}
T {EN2} -115 -116 0 0 0.15 0.15 {}
T {EN3} -115 -96 0 0 0.15 0.15 {}
T {EN4} -115 -76 0 0 0.15 0.15 {}
T {EN5} -115 -56 0 0 0.15 0.15 {}
T {EN6} -115 -36 0 0 0.15 0.15 {}
T {EN7} -115 -16 0 0 0.15 0.15 {}
T {ENB0} -115 4 0 0 0.15 0.15 {}
T {ENB1} -115 24 0 0 0.15 0.15 {}
T {ENB2} -115 44 0 0 0.15 0.15 {}
T {ENB3} -115 64 0 0 0.15 0.15 {}
T {ENB4} -115 84 0 0 0.15 0.15 {}
T {ENB5} -115 104 0 0 0.15 0.15 {}
T {ENB6} -115 124 0 0 0.15 0.15 {}
T {ENB7} -115 144 0 0 0.15 0.15 {}
T {TRIM0} -115 164 0 0 0.15 0.15 {}
T {TRIM1} -115 184 0 0 0.15 0.15 {}
T {VDD} 5 -208 0 0 0.15 0.15 {}
T {VSS} 5 196 0 0 0.15 0.15 {}
