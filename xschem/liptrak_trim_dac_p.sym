v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
T {liptrak_trim_dac_p} -90 -230 0 0 0.25 0.25 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VIN dir=inout}
L 4 -120 -180 -100 -180 {}
T {VIN} -95 -186 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=VSS dir=inout}
L 4 -120 -150 -100 -150 {}
T {VSS} -95 -156 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TAIL dir=inout}
L 4 -120 -120 -100 -120 {}
T {TAIL} -95 -126 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=REF dir=in}
L 4 -120 -90 -100 -90 {}
T {REF} -95 -96 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SIDE1 dir=inout}
L 4 -120 -60 -100 -60 {}
T {SIDE1} -95 -66 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SIDE2 dir=inout}
L 4 -120 -30 -100 -30 {}
T {SIDE2} -95 -36 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM4 dir=in}
L 4 -120 0 -100 0 {}
T {TRIM4} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM3 dir=in}
L 4 -120 30 -100 30 {}
T {TRIM3} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM2 dir=in}
L 4 -120 60 -100 60 {}
T {TRIM2} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TRIM1 dir=in}
L 4 -120 90 -100 90 {}
T {TRIM1} -95 84 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM0 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM0} -95 114 0 0 0.15 0.15 {}
