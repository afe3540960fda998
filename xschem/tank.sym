v {xschem version=3.4.8RC file_version=1.3
* ---------------------------------------------------------------------------
* tank.sym : centre-tapped output tank, off the cell
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist tank"
template="name=x1"
spice_sym_def="** tank is defined in models/tank.spice"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=OUT_P dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=OUT_N dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=LCT dir=inout}
T {tank} -20 -10 0 0 0.3 0.3 {}
T {@name} 60 -70 0 0 0.2 0.2 {}
T {OUT_P} -55 -36 0 0 0.15 0.15 {}
T {OUT_N} -55 24 0 0 0.15 0.15 {}
T {LCT} 55 -6 0 1 0.15 0.15 {}
