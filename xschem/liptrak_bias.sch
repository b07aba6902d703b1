v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -680 5000 -680 {}
L 4 -700 -600 5000 -600 {}
T {liptrak_bias.sch  beta-multiplier bias, start-up and bias-ready} -680 -660 0 0 0.4 0.4 {}
T {Core current 0.25 uA a branch, outputs 1 uA. Every PMOS that sees a large Vsd keeps L at 4 um or more,
because the kit's pfet_g5v0d10v5 bins from 1.5 um to 2.5 um give an impact-ionisation current of up to 14 % of Id.} -680 -560 0 0 0.25 0.25 {}

C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=IBN1}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=IBN2}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=IBN3}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=IBP1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=IBP2}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=IBP3}
C {opin.sym} -600 -160 0 0 {name=p9 lab=BRDY}

T {core} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lMP1s lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=lMP1g lab=pgate}
C {lab_pin.sym} 20 -370 0 1 {name=lMP1d lab=core_pa}
C {lab_pin.sym} 20 -400 0 1 {name=lMP1b lab=VIN}
T {moderate inversion, L = 8 for mirror accuracy} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=lMP2s lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=lMP2g lab=pgate}
C {lab_pin.sym} 320 -370 0 1 {name=lMP2d lab=core_pb}
C {lab_pin.sym} 320 -400 0 1 {name=lMP2b lab=VIN}
T {matched to MP1} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPC1 L=4 W=8 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=lMPC1s lab=core_pa}
C {lab_pin.sym} -20 -200 0 0 {name=lMPC1g lab=pcasc}
C {lab_pin.sym} 20 -170 0 1 {name=lMPC1d lab=pgate}
C {lab_pin.sym} 20 -200 0 1 {name=lMPC1b lab=VIN}
T {cascode, density of MP3} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MPC2 L=4 W=8 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=lMPC2s lab=core_pb}
C {lab_pin.sym} 280 -200 0 0 {name=lMPC2g lab=pcasc}
C {lab_pin.sym} 320 -170 0 1 {name=lMPC2d lab=ngate}
C {lab_pin.sym} 320 -200 0 1 {name=lMPC2b lab=VIN}
T {cascode, keeps the core off VIN} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNC2 L=1 W=160 nf=8 mult=1 ad="'4*20*0.29'" as="'5*20*0.29'" pd="'8*(20+0.29)'" ps="'10*(20+0.29)'" nrd="'0.29/160'" nrs="'0.29/160'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMNC2d lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=lMNC2g lab=ncasc}
C {lab_pin.sym} 20 230 0 1 {name=lMNC2s lab=core_n2}
C {lab_pin.sym} 20 200 0 1 {name=lMNC2b lab=VSS}
T {8 x MNC1, so MN2 gets the Vds of MN1} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN2 L=4 W=160 nf=8 mult=1 ad="'4*20*0.29'" as="'5*20*0.29'" pd="'8*(20+0.29)'" ps="'10*(20+0.29)'" nrd="'0.29/160'" nrs="'0.29/160'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMN2d lab=core_n2}
C {lab_pin.sym} -20 400 0 0 {name=lMN2g lab=ngate}
C {lab_pin.sym} 20 430 0 1 {name=lMN2s lab=core_rtop}
C {lab_pin.sym} 20 400 0 1 {name=lMN2b lab=VSS}
T {8 fingers of MN1, weak inversion} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 600 0 0 {name=R1 W=0.35 L=317 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 570 0 1 {name=lR1p lab=core_rtop}
C {lab_pin.sym} 20 630 0 1 {name=lR1m lab=VSS}
C {lab_pin.sym} 0 600 0 0 {name=lR1b lab=VSS}
T {317 kOhm sets 0.25 uA at tt} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MNC1 L=1 W=20 nf=1 mult=1 ad="'20*0.29'" as="'20*0.29'" pd="'2*(20+0.29)'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=lMNC1d lab=ngate}
C {lab_pin.sym} 280 200 0 0 {name=lMNC1g lab=ncasc}
C {lab_pin.sym} 320 230 0 1 {name=lMNC1s lab=core_n1}
C {lab_pin.sym} 320 200 0 1 {name=lMNC1b lab=VSS}
T {cascode, density of MN4} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MN1 L=4 W=20 nf=1 mult=1 ad="'20*0.29'" as="'20*0.29'" pd="'2*(20+0.29)'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=lMN1d lab=core_n1}
C {lab_pin.sym} 280 400 0 0 {name=lMN1g lab=ngate}
C {lab_pin.sym} 320 430 0 1 {name=lMN1s lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=lMN1b lab=VSS}
T {weak inversion at 0.25 uA, 80 um2 for matching} 340 450 0 0 0.2 0.2 {}

T {cascode bias and threshold reference} 580 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MP3 L=4 W=16 nf=2 mult=1 ad="'8*0.29'" as="'2*8*0.29'" pd="'2*(8+0.29)'" ps="'4*(8+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=lMP3s lab=VIN}
C {lab_pin.sym} 580 -400 0 0 {name=lMP3g lab=pcasc_diode}
C {lab_pin.sym} 620 -370 0 1 {name=lMP3d lab=pcasc_diode}
C {lab_pin.sym} 620 -400 0 1 {name=lMP3b lab=VIN}
T {0.5 uA at the density of MPC1} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -230 0 1 {name=lR2p lab=pcasc_diode}
C {lab_pin.sym} 620 -170 0 1 {name=lR2m lab=pcasc}
C {lab_pin.sym} 600 -200 0 0 {name=lR2b lab=VSS}
T {0.25 V PTAT, Vsd of the PMOS mirrors} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MN3 L=1 W=40 nf=2 mult=1 ad="'20*0.29'" as="'2*20*0.29'" pd="'2*(20+0.29)'" ps="'4*(20+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lMN3d lab=pcasc}
C {lab_pin.sym} 580 400 0 0 {name=lMN3g lab=ncasc_diode}
C {lab_pin.sym} 620 430 0 1 {name=lMN3s lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=lMN3b lab=VSS}
T {mirrors MN4, not ngate: with ngate the core} 640 450 0 0 0.2 0.2 {}
T {can stick with pgate low and pcasc high} 640 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=MP4 L=8 W=8 nf=2 mult=1 ad="'4*0.29'" as="'2*4*0.29'" pd="'2*(4+0.29)'" ps="'4*(4+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=lMP4s lab=VIN}
C {lab_pin.sym} 880 -400 0 0 {name=lMP4g lab=pgate}
C {lab_pin.sym} 920 -370 0 1 {name=lMP4d lab=thresh}
C {lab_pin.sym} 920 -400 0 1 {name=lMP4b lab=VIN}
T {2 x MP1, 0.5 uA} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -200 0 0 {name=R3 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -230 0 1 {name=lR3p lab=thresh}
C {lab_pin.sym} 920 -170 0 1 {name=lR3m lab=ncasc}
C {lab_pin.sym} 900 -200 0 0 {name=lR3b lab=VSS}
T {sets the ready threshold, 2.36 V at tt} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 100 0 0 {name=R4 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 70 0 1 {name=lR4p lab=ncasc}
C {lab_pin.sym} 920 130 0 1 {name=lR4m lab=ncasc_diode}
C {lab_pin.sym} 900 100 0 0 {name=lR4b lab=VSS}
T {0.22 V PTAT, Vds of the NMOS mirrors} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MN4 L=1 W=40 nf=2 mult=1 ad="'20*0.29'" as="'2*20*0.29'" pd="'2*(20+0.29)'" ps="'4*(20+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=lMN4d lab=ncasc_diode}
C {lab_pin.sym} 880 400 0 0 {name=lMN4g lab=ncasc_diode}
C {lab_pin.sym} 920 430 0 1 {name=lMN4s lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=lMN4b lab=VSS}
T {density of MNC1} 940 450 0 0 0.2 0.2 {}

T {outputs, 4 x the core current} 1480 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MP11 L=8 W=16 nf=4 mult=1 ad="'2*4*0.29'" as="'3*4*0.29'" pd="'4*(4+0.29)'" ps="'6*(4+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=lMP11s lab=VIN}
C {lab_pin.sym} 1480 -400 0 0 {name=lMP11g lab=pgate}
C {lab_pin.sym} 1520 -370 0 1 {name=lMP11d lab=ibn1_mid}
C {lab_pin.sym} 1520 -400 0 1 {name=lMP11b lab=VIN}
T {4 fingers of MP1} 1540 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPC11 L=4 W=32 nf=4 mult=1 ad="'2*8*0.29'" as="'3*8*0.29'" pd="'4*(8+0.29)'" ps="'6*(8+0.29)'" nrd="'0.29/32'" nrs="'0.29/32'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=lMPC11s lab=ibn1_mid}
C {lab_pin.sym} 1480 -200 0 0 {name=lMPC11g lab=pcasc}
C {lab_pin.sym} 1520 -170 0 1 {name=lMPC11d lab=IBN1}
C {lab_pin.sym} 1520 -200 0 1 {name=lMPC11b lab=VIN}
T {4 fingers of MPC1} 1540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MP12 L=8 W=16 nf=4 mult=1 ad="'2*4*0.29'" as="'3*4*0.29'" pd="'4*(4+0.29)'" ps="'6*(4+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=lMP12s lab=VIN}
C {lab_pin.sym} 1780 -400 0 0 {name=lMP12g lab=pgate}
C {lab_pin.sym} 1820 -370 0 1 {name=lMP12d lab=ibn2_mid}
C {lab_pin.sym} 1820 -400 0 1 {name=lMP12b lab=VIN}
T {as MP11} 1840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MPC12 L=4 W=32 nf=4 mult=1 ad="'2*8*0.29'" as="'3*8*0.29'" pd="'4*(8+0.29)'" ps="'6*(8+0.29)'" nrd="'0.29/32'" nrs="'0.29/32'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=lMPC12s lab=ibn2_mid}
C {lab_pin.sym} 1780 -200 0 0 {name=lMPC12g lab=pcasc}
C {lab_pin.sym} 1820 -170 0 1 {name=lMPC12d lab=IBN2}
C {lab_pin.sym} 1820 -200 0 1 {name=lMPC12b lab=VIN}
T {as MPC11} 1840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -400 0 0 {name=MP13 L=8 W=16 nf=4 mult=1 ad="'2*4*0.29'" as="'3*4*0.29'" pd="'4*(4+0.29)'" ps="'6*(4+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=lMP13s lab=VIN}
C {lab_pin.sym} 2080 -400 0 0 {name=lMP13g lab=pgate}
C {lab_pin.sym} 2120 -370 0 1 {name=lMP13d lab=ibn3_mid}
C {lab_pin.sym} 2120 -400 0 1 {name=lMP13b lab=VIN}
T {as MP11} 2140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=MPC13 L=4 W=32 nf=4 mult=1 ad="'2*8*0.29'" as="'3*8*0.29'" pd="'4*(8+0.29)'" ps="'6*(8+0.29)'" nrd="'0.29/32'" nrs="'0.29/32'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=lMPC13s lab=ibn3_mid}
C {lab_pin.sym} 2080 -200 0 0 {name=lMPC13g lab=pcasc}
C {lab_pin.sym} 2120 -170 0 1 {name=lMPC13d lab=IBN3}
C {lab_pin.sym} 2120 -200 0 1 {name=lMPC13b lab=VIN}
T {as MPC11} 2140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=MNC11 L=1 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=lMNC11d lab=IBP1}
C {lab_pin.sym} 1480 200 0 0 {name=lMNC11g lab=ncasc}
C {lab_pin.sym} 1520 230 0 1 {name=lMNC11s lab=ibp1_mid}
C {lab_pin.sym} 1520 200 0 1 {name=lMNC11b lab=VSS}
T {4 fingers of MNC1} 1540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=MN11 L=4 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=lMN11d lab=ibp1_mid}
C {lab_pin.sym} 1480 400 0 0 {name=lMN11g lab=ngate}
C {lab_pin.sym} 1520 430 0 1 {name=lMN11s lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=lMN11b lab=VSS}
T {4 fingers of MN1} 1540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MNC12 L=1 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=lMNC12d lab=IBP2}
C {lab_pin.sym} 1780 200 0 0 {name=lMNC12g lab=ncasc}
C {lab_pin.sym} 1820 230 0 1 {name=lMNC12s lab=ibp2_mid}
C {lab_pin.sym} 1820 200 0 1 {name=lMNC12b lab=VSS}
T {as MNC11} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MN12 L=4 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=lMN12d lab=ibp2_mid}
C {lab_pin.sym} 1780 400 0 0 {name=lMN12g lab=ngate}
C {lab_pin.sym} 1820 430 0 1 {name=lMN12s lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=lMN12b lab=VSS}
T {as MN11} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MNC13 L=1 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=lMNC13d lab=IBP3}
C {lab_pin.sym} 2080 200 0 0 {name=lMNC13g lab=ncasc}
C {lab_pin.sym} 2120 230 0 1 {name=lMNC13s lab=ibp3_mid}
C {lab_pin.sym} 2120 200 0 1 {name=lMNC13b lab=VSS}
T {as MNC11} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=MN13 L=4 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=lMN13d lab=ibp3_mid}
C {lab_pin.sym} 2080 400 0 0 {name=lMN13g lab=ngate}
C {lab_pin.sym} 2120 430 0 1 {name=lMN13s lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=lMN13b lab=VSS}
T {as MN11} 2140 450 0 0 0.2 0.2 {}

T {ready comparator} 2380 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -400 0 0 {name=MP31 L=8 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=lMP31s lab=VIN}
C {lab_pin.sym} 2680 -400 0 0 {name=lMP31g lab=pgate}
C {lab_pin.sym} 2720 -370 0 1 {name=lMP31d lab=sense_top}
C {lab_pin.sym} 2720 -400 0 1 {name=lMP31b lab=VIN}
T {limit of 60 nA, conducts only with the core on} 2740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -200 0 0 {name=MP32 L=8 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=lMP32s lab=sense_top}
C {lab_pin.sym} 2680 -200 0 0 {name=lMP32g lab=thresh}
C {lab_pin.sym} 2720 -170 0 1 {name=lMP32d lab=sense}
C {lab_pin.sym} 2720 -200 0 1 {name=lMP32b lab=VIN}
T {turns on at VIN = thresh + Vsg} 2740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=MN31 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=lMN31d lab=sense}
C {lab_pin.sym} 2680 400 0 0 {name=lMN31g lab=ngate}
C {lab_pin.sym} 2720 430 0 1 {name=lMN31s lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=lMN31b lab=VSS}
T {25 nA sink} 2740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 200 0 0 {name=MN33 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=lMN33d lab=sense}
C {lab_pin.sym} 2980 200 0 0 {name=lMN33g lab=ready_n}
C {lab_pin.sym} 3020 230 0 1 {name=lMN33s lab=sense_hyst}
C {lab_pin.sym} 3020 200 0 1 {name=lMN33b lab=VSS}
T {hysteresis switch} 3040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MN32 L=4 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=lMN32d lab=sense_hyst}
C {lab_pin.sym} 2980 400 0 0 {name=lMN32g lab=ngate}
C {lab_pin.sym} 3020 430 0 1 {name=lMN32s lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=lMN32b lab=VSS}
T {extra 25 nA while not ready} 3040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=MN34 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=lMN34d lab=sense}
C {lab_pin.sym} 2380 400 0 0 {name=lMN34g lab=start}
C {lab_pin.sym} 2420 430 0 1 {name=lMN34s lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=lMN34b lab=VSS}
T {holds sense low during start-up} 2440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 670 0 1 {name=lC1a lab=sense}
C {lab_pin.sym} 2700 730 0 1 {name=lC1b lab=VSS}
T {holds sense at VSS while VIN ramps} 2740 740 0 0 0.2 0.2 {}

T {start-up} 3280 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=MP21 L=20 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 1 {name=lMP21s lab=VIN}
C {lab_pin.sym} 3280 -400 0 0 {name=lMP21g lab=thresh}
C {lab_pin.sym} 3320 -370 0 1 {name=lMP21d lab=start_a}
C {lab_pin.sym} 3320 -400 0 1 {name=lMP21b lab=VIN}
T {three in series: weak enough for MN21 to win at 3.6 V} 3340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=MP22 L=20 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=lMP22s lab=start_a}
C {lab_pin.sym} 3280 -200 0 0 {name=lMP22g lab=thresh}
C {lab_pin.sym} 3320 -170 0 1 {name=lMP22d lab=start_b}
C {lab_pin.sym} 3320 -200 0 1 {name=lMP22b lab=VIN}
T {as MP21} 3340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 0 0 0 {name=MP23 L=20 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=lMP23s lab=start_b}
C {lab_pin.sym} 3280 0 0 0 {name=lMP23g lab=BRDY}
C {lab_pin.sym} 3320 30 0 1 {name=lMP23d lab=start}
C {lab_pin.sym} 3320 0 0 1 {name=lMP23b lab=VIN}
T {cut once ready, so start-up draws nothing} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 400 0 0 {name=MN21 L=4 W=80 nf=4 mult=1 ad="'2*20*0.29'" as="'3*20*0.29'" pd="'4*(20+0.29)'" ps="'6*(20+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=lMN21d lab=start}
C {lab_pin.sym} 3280 400 0 0 {name=lMN21g lab=ngate}
C {lab_pin.sym} 3320 430 0 1 {name=lMN21s lab=VSS}
C {lab_pin.sym} 3320 400 0 1 {name=lMN21b lab=VSS}
T {4 x MN1, clears start once current flows} 3340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 400 0 0 {name=MN22 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=lMN22d lab=pgate}
C {lab_pin.sym} 3580 400 0 0 {name=lMN22g lab=start}
C {lab_pin.sym} 3620 430 0 1 {name=lMN22s lab=VSS}
C {lab_pin.sym} 3620 400 0 1 {name=lMN22b lab=VSS}
T {pulls pgate low} 3640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 400 0 0 {name=MN23 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=lMN23d lab=pcasc}
C {lab_pin.sym} 3880 400 0 0 {name=lMN23g lab=start}
C {lab_pin.sym} 3920 430 0 1 {name=lMN23s lab=VSS}
C {lab_pin.sym} 3920 400 0 1 {name=lMN23b lab=VSS}
T {pulls pcasc low} 3940 450 0 0 0.2 0.2 {}

T {output inverters} 4380 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -430 0 1 {name=lC2a lab=VIN}
C {lab_pin.sym} 4500 -370 0 1 {name=lC2b lab=ready_n}
T {holds ready_n at VIN while VIN ramps} 4540 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -100 0 0 {name=MP41 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 -130 0 1 {name=lMP41s lab=VIN}
C {lab_pin.sym} 4480 -100 0 0 {name=lMP41g lab=sense}
C {lab_pin.sym} 4520 -70 0 1 {name=lMP41d lab=ready_n}
C {lab_pin.sym} 4520 -100 0 1 {name=lMP41b lab=VIN}
T {L = 1 limits the crowbar current} 4540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 200 0 0 {name=MN41 L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=lMN41d lab=ready_n}
C {lab_pin.sym} 4480 200 0 0 {name=lMN41g lab=sense}
C {lab_pin.sym} 4520 230 0 1 {name=lMN41s lab=VSS}
C {lab_pin.sym} 4520 200 0 1 {name=lMN41b lab=VSS}
T {as MP41} 4540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -100 0 0 {name=MP42 L=0.5 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 1 {name=lMP42s lab=VIN}
C {lab_pin.sym} 4780 -100 0 0 {name=lMP42g lab=ready_n}
C {lab_pin.sym} 4820 -70 0 1 {name=lMP42d lab=BRDY}
C {lab_pin.sym} 4820 -100 0 1 {name=lMP42b lab=VIN}
T {small drain, little coupling to VIN} 4840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 200 0 0 {name=MN42 L=0.5 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=lMN42d lab=BRDY}
C {lab_pin.sym} 4780 200 0 0 {name=lMN42g lab=ready_n}
C {lab_pin.sym} 4820 230 0 1 {name=lMN42s lab=VSS}
C {lab_pin.sym} 4820 200 0 1 {name=lMN42b lab=VSS}
T {drives 250 fF in about 20 ns} 4840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 500 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 470 0 1 {name=lC3a lab=BRDY}
C {lab_pin.sym} 4800 530 0 1 {name=lC3b lab=VSS}
T {200 fF outweighs the coupling to VIN below Vt} 4840 540 0 0 0.2 0.2 {}
