v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -40 100 -40 {}
L 4 120 -20 100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFIN_P dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RFIN_N dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=DO_P dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=DO_N dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ENB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 100 -100 0 0 0.2 0.2 {}
T {RFIN_P} -95 -46 0 0 0.15 0.15 {}
T {RFIN_N} -95 -26 0 0 0.15 0.15 {}
T {DO_P} 95 -46 0 1 0.15 0.15 {}
T {DO_N} 95 -26 0 1 0.15 0.15 {}
T {EN} -95 14 0 0 0.15 0.15 {}
T {ENB} -95 34 0 0 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 66 0 0 0.15 0.15 {}
