v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -280 3700 -280 {}
L 4 -700 -200 3700 -200 {}
T {liptrak_pass.sch  PMOS pass device and its 1:640 replica} -680 -260 0 0 0.4 0.4 {}
T {16 mm at L = 0.5 um stays saturated at 20 mA with 0.35 V of headroom at ss, 125 C and VIN = 2.7 V, where gm*ro is 16.} -680 -160 0 0 0.25 0.25 {}

C {iopin.sym} -600 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -600 30 0 0 {name=p2 lab=GATE}
C {iopin.sym} -600 60 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -600 90 0 0 {name=p4 lab=SENSE}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=VIN}
T {1 mm of 16 mm, 40 fingers of 25 um} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP2 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMP2s lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=lMP2g lab=GATE}
C {lab_pin.sym} 220 30 0 1 {name=lMP2d lab=VOUT}
C {lab_pin.sym} 220 0 0 1 {name=lMP2b lab=VIN}
T {as MP1} 180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP3 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMP3s lab=VIN}
C {lab_pin.sym} 380 0 0 0 {name=lMP3g lab=GATE}
C {lab_pin.sym} 420 30 0 1 {name=lMP3d lab=VOUT}
C {lab_pin.sym} 420 0 0 1 {name=lMP3b lab=VIN}
T {as MP1} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP4 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMP4s lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=lMP4g lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=lMP4d lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=lMP4b lab=VIN}
T {as MP1} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP5 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMP5s lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=lMP5g lab=GATE}
C {lab_pin.sym} 820 30 0 1 {name=lMP5d lab=VOUT}
C {lab_pin.sym} 820 0 0 1 {name=lMP5b lab=VIN}
T {as MP1} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP6 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMP6s lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=lMP6g lab=GATE}
C {lab_pin.sym} 1020 30 0 1 {name=lMP6d lab=VOUT}
C {lab_pin.sym} 1020 0 0 1 {name=lMP6b lab=VIN}
T {as MP1} 980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP7 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMP7s lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=lMP7g lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=lMP7d lab=VOUT}
C {lab_pin.sym} 1220 0 0 1 {name=lMP7b lab=VIN}
T {as MP1} 1180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP8 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=lMP8s lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=lMP8g lab=GATE}
C {lab_pin.sym} 1420 30 0 1 {name=lMP8d lab=VOUT}
C {lab_pin.sym} 1420 0 0 1 {name=lMP8b lab=VIN}
T {as MP1} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MP9 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMP9s lab=VIN}
C {lab_pin.sym} 1580 0 0 0 {name=lMP9g lab=GATE}
C {lab_pin.sym} 1620 30 0 1 {name=lMP9d lab=VOUT}
C {lab_pin.sym} 1620 0 0 1 {name=lMP9b lab=VIN}
T {as MP1} 1580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MP10 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMP10s lab=VIN}
C {lab_pin.sym} 1780 0 0 0 {name=lMP10g lab=GATE}
C {lab_pin.sym} 1820 30 0 1 {name=lMP10d lab=VOUT}
C {lab_pin.sym} 1820 0 0 1 {name=lMP10b lab=VIN}
T {as MP1} 1780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP11 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMP11s lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=lMP11g lab=GATE}
C {lab_pin.sym} 2020 30 0 1 {name=lMP11d lab=VOUT}
C {lab_pin.sym} 2020 0 0 1 {name=lMP11b lab=VIN}
T {as MP1} 1980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MP12 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMP12s lab=VIN}
C {lab_pin.sym} 2180 0 0 0 {name=lMP12g lab=GATE}
C {lab_pin.sym} 2220 30 0 1 {name=lMP12d lab=VOUT}
C {lab_pin.sym} 2220 0 0 1 {name=lMP12b lab=VIN}
T {as MP1} 2180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MP13 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMP13s lab=VIN}
C {lab_pin.sym} 2380 0 0 0 {name=lMP13g lab=GATE}
C {lab_pin.sym} 2420 30 0 1 {name=lMP13d lab=VOUT}
C {lab_pin.sym} 2420 0 0 1 {name=lMP13b lab=VIN}
T {as MP1} 2380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MP14 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=lMP14s lab=VIN}
C {lab_pin.sym} 2580 0 0 0 {name=lMP14g lab=GATE}
C {lab_pin.sym} 2620 30 0 1 {name=lMP14d lab=VOUT}
C {lab_pin.sym} 2620 0 0 1 {name=lMP14b lab=VIN}
T {as MP1} 2580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MP15 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMP15s lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=lMP15g lab=GATE}
C {lab_pin.sym} 2820 30 0 1 {name=lMP15d lab=VOUT}
C {lab_pin.sym} 2820 0 0 1 {name=lMP15b lab=VIN}
T {as MP1} 2780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MP16 L=0.5 W=1000 nf=40 mult=1 ad="'20*25*0.29'" as="'21*25*0.29'" pd="'40*(25+0.29)'" ps="'42*(25+0.29)'" nrd="'0.29/1000'" nrs="'0.29/1000'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMP16s lab=VIN}
C {lab_pin.sym} 2980 0 0 0 {name=lMP16g lab=GATE}
C {lab_pin.sym} 3020 30 0 1 {name=lMP16d lab=VOUT}
C {lab_pin.sym} 3020 0 0 1 {name=lMP16b lab=VIN}
T {as MP1} 2980 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=MR1 L=0.5 W=25 nf=1 mult=1 ad="'25*0.29'" as="'25*0.29'" pd="'2*(25+0.29)'" ps="'2*(25+0.29)'" nrd="'0.29/25'" nrs="'0.29/25'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMR1s lab=VIN}
C {lab_pin.sym} 3380 0 0 0 {name=lMR1g lab=GATE}
C {lab_pin.sym} 3420 30 0 1 {name=lMR1d lab=SENSE}
C {lab_pin.sym} 3420 0 0 1 {name=lMR1b lab=VIN}
T {replica, one 25 um finger as in MP1, so 1:640 holds over corners} 3380 60 0 0 0.2 0.2 {}
