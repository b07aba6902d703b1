v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* liptrak_bias.sym  box symbol of the bias block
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
L 4 -150 -120 150 -120 {}
L 4 -150 120 150 120 {}
L 4 -150 -120 -150 120 {}
L 4 150 -120 150 120 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=VIN dir=inout}
L 4 -170 -80 -150 -80 {}
T {VIN} -145 -84 0 0 0.2 0.2 {}
B 5 -172.5 77.5 -167.5 82.5 {name=VSS dir=inout}
L 4 -170 80 -150 80 {}
T {VSS} -145 76 0 0 0.2 0.2 {}
B 5 167.5 -102.5 172.5 -97.5 {name=IBN1 dir=inout}
L 4 150 -100 170 -100 {}
T {IBN1} 145 -104 0 1 0.2 0.2 {}
B 5 167.5 -82.5 172.5 -77.5 {name=IBN2 dir=inout}
L 4 150 -80 170 -80 {}
T {IBN2} 145 -84 0 1 0.2 0.2 {}
B 5 167.5 -62.5 172.5 -57.5 {name=IBN3 dir=inout}
L 4 150 -60 170 -60 {}
T {IBN3} 145 -64 0 1 0.2 0.2 {}
B 5 167.5 -22.5 172.5 -17.5 {name=IBP1 dir=inout}
L 4 150 -20 170 -20 {}
T {IBP1} 145 -24 0 1 0.2 0.2 {}
B 5 167.5 -2.5 172.5 2.5 {name=IBP2 dir=inout}
L 4 150 0 170 0 {}
T {IBP2} 145 -4 0 1 0.2 0.2 {}
B 5 167.5 17.5 172.5 22.5 {name=IBP3 dir=inout}
L 4 150 20 170 20 {}
T {IBP3} 145 16 0 1 0.2 0.2 {}
B 5 167.5 97.5 172.5 102.5 {name=BRDY dir=out}
L 4 150 100 170 100 {}
T {BRDY} 145 96 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 150 -145 0 1 0.2 0.2 {}
