v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -280 7100 -280 {}
L 4 -700 -200 7100 -200 {}
T {liptrak_pass.sch  PMOS pass device and its 1:640 replica} -680 -260 0 0 0.4 0.4 {}
T {24 mm at L = 0.75 um keeps gm*ro above 23 at 20 mA, 0.35 V of headroom and 125 C (15 at 16 mm and 0.5 um), which holds
the 10 kHz PSRR above 47 dB. W/L, and so the dropout, are unchanged. Each instance stays inside the 1.01 mm wmax of the model bins.} -680 -160 0 0 0.25 0.25 {}

C {iopin.sym} -600 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -600 30 0 0 {name=p2 lab=GATE}
C {iopin.sym} -600 60 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -600 90 0 0 {name=p4 lab=SENSE}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=VIN}
T {0.75 mm of 24 mm, 20 fingers of 37.5 um} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP2 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMP2s lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=lMP2g lab=GATE}
C {lab_pin.sym} 220 30 0 1 {name=lMP2d lab=VOUT}
C {lab_pin.sym} 220 0 0 1 {name=lMP2b lab=VIN}
T {as MP1} 180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP3 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMP3s lab=VIN}
C {lab_pin.sym} 380 0 0 0 {name=lMP3g lab=GATE}
C {lab_pin.sym} 420 30 0 1 {name=lMP3d lab=VOUT}
C {lab_pin.sym} 420 0 0 1 {name=lMP3b lab=VIN}
T {as MP1} 380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP4 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMP4s lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=lMP4g lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=lMP4d lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=lMP4b lab=VIN}
T {as MP1} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP5 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMP5s lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=lMP5g lab=GATE}
C {lab_pin.sym} 820 30 0 1 {name=lMP5d lab=VOUT}
C {lab_pin.sym} 820 0 0 1 {name=lMP5b lab=VIN}
T {as MP1} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP6 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMP6s lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=lMP6g lab=GATE}
C {lab_pin.sym} 1020 30 0 1 {name=lMP6d lab=VOUT}
C {lab_pin.sym} 1020 0 0 1 {name=lMP6b lab=VIN}
T {as MP1} 980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP7 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMP7s lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=lMP7g lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=lMP7d lab=VOUT}
C {lab_pin.sym} 1220 0 0 1 {name=lMP7b lab=VIN}
T {as MP1} 1180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP8 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=lMP8s lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=lMP8g lab=GATE}
C {lab_pin.sym} 1420 30 0 1 {name=lMP8d lab=VOUT}
C {lab_pin.sym} 1420 0 0 1 {name=lMP8b lab=VIN}
T {as MP1} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MP9 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMP9s lab=VIN}
C {lab_pin.sym} 1580 0 0 0 {name=lMP9g lab=GATE}
C {lab_pin.sym} 1620 30 0 1 {name=lMP9d lab=VOUT}
C {lab_pin.sym} 1620 0 0 1 {name=lMP9b lab=VIN}
T {as MP1} 1580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MP10 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMP10s lab=VIN}
C {lab_pin.sym} 1780 0 0 0 {name=lMP10g lab=GATE}
C {lab_pin.sym} 1820 30 0 1 {name=lMP10d lab=VOUT}
C {lab_pin.sym} 1820 0 0 1 {name=lMP10b lab=VIN}
T {as MP1} 1780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP11 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMP11s lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=lMP11g lab=GATE}
C {lab_pin.sym} 2020 30 0 1 {name=lMP11d lab=VOUT}
C {lab_pin.sym} 2020 0 0 1 {name=lMP11b lab=VIN}
T {as MP1} 1980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MP12 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMP12s lab=VIN}
C {lab_pin.sym} 2180 0 0 0 {name=lMP12g lab=GATE}
C {lab_pin.sym} 2220 30 0 1 {name=lMP12d lab=VOUT}
C {lab_pin.sym} 2220 0 0 1 {name=lMP12b lab=VIN}
T {as MP1} 2180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MP13 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMP13s lab=VIN}
C {lab_pin.sym} 2380 0 0 0 {name=lMP13g lab=GATE}
C {lab_pin.sym} 2420 30 0 1 {name=lMP13d lab=VOUT}
C {lab_pin.sym} 2420 0 0 1 {name=lMP13b lab=VIN}
T {as MP1} 2380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MP14 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=lMP14s lab=VIN}
C {lab_pin.sym} 2580 0 0 0 {name=lMP14g lab=GATE}
C {lab_pin.sym} 2620 30 0 1 {name=lMP14d lab=VOUT}
C {lab_pin.sym} 2620 0 0 1 {name=lMP14b lab=VIN}
T {as MP1} 2580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MP15 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMP15s lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=lMP15g lab=GATE}
C {lab_pin.sym} 2820 30 0 1 {name=lMP15d lab=VOUT}
C {lab_pin.sym} 2820 0 0 1 {name=lMP15b lab=VIN}
T {as MP1} 2780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MP16 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMP16s lab=VIN}
C {lab_pin.sym} 2980 0 0 0 {name=lMP16g lab=GATE}
C {lab_pin.sym} 3020 30 0 1 {name=lMP16d lab=VOUT}
C {lab_pin.sym} 3020 0 0 1 {name=lMP16b lab=VIN}
T {as MP1} 2980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MP17 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lMP17s lab=VIN}
C {lab_pin.sym} 3180 0 0 0 {name=lMP17g lab=GATE}
C {lab_pin.sym} 3220 30 0 1 {name=lMP17d lab=VOUT}
C {lab_pin.sym} 3220 0 0 1 {name=lMP17b lab=VIN}
T {as MP1} 3180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=MP18 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMP18s lab=VIN}
C {lab_pin.sym} 3380 0 0 0 {name=lMP18g lab=GATE}
C {lab_pin.sym} 3420 30 0 1 {name=lMP18d lab=VOUT}
C {lab_pin.sym} 3420 0 0 1 {name=lMP18b lab=VIN}
T {as MP1} 3380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=MP19 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=lMP19s lab=VIN}
C {lab_pin.sym} 3580 0 0 0 {name=lMP19g lab=GATE}
C {lab_pin.sym} 3620 30 0 1 {name=lMP19d lab=VOUT}
C {lab_pin.sym} 3620 0 0 1 {name=lMP19b lab=VIN}
T {as MP1} 3580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 0 0 0 {name=MP20 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=lMP20s lab=VIN}
C {lab_pin.sym} 3780 0 0 0 {name=lMP20g lab=GATE}
C {lab_pin.sym} 3820 30 0 1 {name=lMP20d lab=VOUT}
C {lab_pin.sym} 3820 0 0 1 {name=lMP20b lab=VIN}
T {as MP1} 3780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MP21 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMP21s lab=VIN}
C {lab_pin.sym} 3980 0 0 0 {name=lMP21g lab=GATE}
C {lab_pin.sym} 4020 30 0 1 {name=lMP21d lab=VOUT}
C {lab_pin.sym} 4020 0 0 1 {name=lMP21b lab=VIN}
T {as MP1} 3980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 0 0 0 {name=MP22 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=lMP22s lab=VIN}
C {lab_pin.sym} 4180 0 0 0 {name=lMP22g lab=GATE}
C {lab_pin.sym} 4220 30 0 1 {name=lMP22d lab=VOUT}
C {lab_pin.sym} 4220 0 0 1 {name=lMP22b lab=VIN}
T {as MP1} 4180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 0 0 0 {name=MP23 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=lMP23s lab=VIN}
C {lab_pin.sym} 4380 0 0 0 {name=lMP23g lab=GATE}
C {lab_pin.sym} 4420 30 0 1 {name=lMP23d lab=VOUT}
C {lab_pin.sym} 4420 0 0 1 {name=lMP23b lab=VIN}
T {as MP1} 4380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 0 0 0 {name=MP24 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=lMP24s lab=VIN}
C {lab_pin.sym} 4580 0 0 0 {name=lMP24g lab=GATE}
C {lab_pin.sym} 4620 30 0 1 {name=lMP24d lab=VOUT}
C {lab_pin.sym} 4620 0 0 1 {name=lMP24b lab=VIN}
T {as MP1} 4580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 0 0 0 {name=MP25 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=lMP25s lab=VIN}
C {lab_pin.sym} 4780 0 0 0 {name=lMP25g lab=GATE}
C {lab_pin.sym} 4820 30 0 1 {name=lMP25d lab=VOUT}
C {lab_pin.sym} 4820 0 0 1 {name=lMP25b lab=VIN}
T {as MP1} 4780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5000 0 0 0 {name=MP26 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=lMP26s lab=VIN}
C {lab_pin.sym} 4980 0 0 0 {name=lMP26g lab=GATE}
C {lab_pin.sym} 5020 30 0 1 {name=lMP26d lab=VOUT}
C {lab_pin.sym} 5020 0 0 1 {name=lMP26b lab=VIN}
T {as MP1} 4980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 0 0 0 {name=MP27 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=lMP27s lab=VIN}
C {lab_pin.sym} 5180 0 0 0 {name=lMP27g lab=GATE}
C {lab_pin.sym} 5220 30 0 1 {name=lMP27d lab=VOUT}
C {lab_pin.sym} 5220 0 0 1 {name=lMP27b lab=VIN}
T {as MP1} 5180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 0 0 0 {name=MP28 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=lMP28s lab=VIN}
C {lab_pin.sym} 5380 0 0 0 {name=lMP28g lab=GATE}
C {lab_pin.sym} 5420 30 0 1 {name=lMP28d lab=VOUT}
C {lab_pin.sym} 5420 0 0 1 {name=lMP28b lab=VIN}
T {as MP1} 5380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 0 0 0 {name=MP29 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=lMP29s lab=VIN}
C {lab_pin.sym} 5580 0 0 0 {name=lMP29g lab=GATE}
C {lab_pin.sym} 5620 30 0 1 {name=lMP29d lab=VOUT}
C {lab_pin.sym} 5620 0 0 1 {name=lMP29b lab=VIN}
T {as MP1} 5580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 0 0 0 {name=MP30 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=lMP30s lab=VIN}
C {lab_pin.sym} 5780 0 0 0 {name=lMP30g lab=GATE}
C {lab_pin.sym} 5820 30 0 1 {name=lMP30d lab=VOUT}
C {lab_pin.sym} 5820 0 0 1 {name=lMP30b lab=VIN}
T {as MP1} 5780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 0 0 0 {name=MP31 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=lMP31s lab=VIN}
C {lab_pin.sym} 5980 0 0 0 {name=lMP31g lab=GATE}
C {lab_pin.sym} 6020 30 0 1 {name=lMP31d lab=VOUT}
C {lab_pin.sym} 6020 0 0 1 {name=lMP31b lab=VIN}
T {as MP1} 5980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6200 0 0 0 {name=MP32 L=0.75 W=750 nf=20 mult=1 ad="'10*37.5*0.29'" as="'11*37.5*0.29'" pd="'20*(37.5+0.29)'" ps="'22*(37.5+0.29)'" nrd="'0.29/750'" nrs="'0.29/750'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=lMP32s lab=VIN}
C {lab_pin.sym} 6180 0 0 0 {name=lMP32g lab=GATE}
C {lab_pin.sym} 6220 30 0 1 {name=lMP32d lab=VOUT}
C {lab_pin.sym} 6220 0 0 1 {name=lMP32b lab=VIN}
T {as MP1} 6180 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6600 0 0 0 {name=MR1 L=0.75 W=37.5 nf=1 mult=1 ad="'37.5*0.29'" as="'37.5*0.29'" pd="'2*(37.5+0.29)'" ps="'2*(37.5+0.29)'" nrd="'0.29/37.5'" nrs="'0.29/37.5'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=lMR1s lab=VIN}
C {lab_pin.sym} 6580 0 0 0 {name=lMR1g lab=GATE}
C {lab_pin.sym} 6620 30 0 1 {name=lMR1d lab=SENSE}
C {lab_pin.sym} 6620 0 0 1 {name=lMR1b lab=VIN}
T {replica, one 37.5 um finger as in MP1, so 1:640 holds over corners} 6580 60 0 0 0.2 0.2 {}
