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
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 140 -190 120 -190 {}
L 4 140 -170 120 -170 {}
L 4 140 -150 120 -150 {}
L 4 140 -130 120 -130 {}
L 4 140 -110 120 -110 {}
L 4 140 -90 120 -90 {}
L 4 140 -70 120 -70 {}
L 4 140 -50 120 -50 {}
L 4 140 -30 120 -30 {}
L 4 140 -10 120 -10 {}
L 4 140 10 120 10 {}
L 4 140 30 120 30 {}
L 4 140 50 120 50 {}
L 4 140 70 120 70 {}
L 4 140 90 120 90 {}
L 4 140 110 120 110 {}
L 4 140 130 120 130 {}
L 4 140 150 120 150 {}
L 4 0 -230 0 -210 {}
L 4 0 230 0 210 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=ACW0 dir=in}
B 5 -142.5 -172.5 -137.5 -167.5 {name=ACW1 dir=in}
B 5 -142.5 -152.5 -137.5 -147.5 {name=ACW2 dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=PD dir=in}
B 5 137.5 -192.5 142.5 -187.5 {name=EN0 dir=out}
B 5 137.5 -172.5 142.5 -167.5 {name=EN1 dir=out}
B 5 137.5 -152.5 142.5 -147.5 {name=EN2 dir=out}
B 5 137.5 -132.5 142.5 -127.5 {name=EN3 dir=out}
B 5 137.5 -112.5 142.5 -107.5 {name=EN4 dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=EN5 dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=EN6 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=EN7 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=ENB0 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=ENB1 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=ENB2 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=ENB3 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=ENB4 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=ENB5 dir=out}
B 5 137.5 87.5 142.5 92.5 {name=ENB6 dir=out}
B 5 137.5 107.5 142.5 112.5 {name=ENB7 dir=out}
B 5 137.5 127.5 142.5 132.5 {name=DEN dir=out}
B 5 137.5 147.5 142.5 152.5 {name=DENB dir=out}
B 5 -2.5 -232.5 2.5 -227.5 {name=VDD dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 120 -230 0 0 0.2 0.2 {}
T {ACW0} -115 -194 0 0 0.15 0.15 {}
T {ACW1} -115 -174 0 0 0.15 0.15 {}
T {ACW2} -115 -154 0 0 0.15 0.15 {}
T {PD} -115 -134 0 0 0.15 0.15 {}
T {EN0} 115 -194 0 1 0.15 0.15 {}
T {EN1} 115 -174 0 1 0.15 0.15 {}
T {EN2} 115 -154 0 1 0.15 0.15 {}
T {EN3} 115 -134 0 1 0.15 0.15 {}
T {EN4} 115 -114 0 1 0.15 0.15 {}
T {EN5} 115 -94 0 1 0.15 0.15 {}
T {EN6} 115 -74 0 1 0.15 0.15 {}
T {EN7} 115 -54 0 1 0.15 0.15 {}
T {ENB0} 115 -34 0 1 0.15 0.15 {}
T {ENB1} 115 -14 0 1 0.15 0.15 {}
T {ENB2} 115 6 0 1 0.15 0.15 {}
T {ENB3} 115 26 0 1 0.15 0.15 {}
T {ENB4} 115 46 0 1 0.15 0.15 {}
T {ENB5} 115 66 0 1 0.15 0.15 {}
T {ENB6} 115 86 0 1 0.15 0.15 {}
T {ENB7} 115 106 0 1 0.15 0.15 {}
T {DEN} 115 126 0 1 0.15 0.15 {}
T {DENB} 115 146 0 1 0.15 0.15 {}
T {VDD} 5 -208 0 0 0.15 0.15 {}
T {VSS} 5 196 0 0 0.15 0.15 {}
