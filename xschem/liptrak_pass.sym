v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* liptrak_pass.sym  box symbol of the pass device
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VIN dir=inout}
L 4 -140 -40 -120 -40 {}
T {VIN} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=GATE dir=in}
L 4 -140 40 -120 40 {}
T {GATE} -115 36 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VOUT dir=inout}
L 4 120 -40 140 -40 {}
T {VOUT} 115 -44 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=SENSE dir=inout}
L 4 120 40 140 40 {}
T {SENSE} 115 36 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 120 -85 0 1 0.2 0.2 {}
