v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {liptrak_error_amp.sch   constant-gm error amplifier with clamps} -600 -1100 0 0 0.5 0.5 {}
T {Ports} -600 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -970 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=REF}
C {ipin.sym} -600 -910 0 0 {name=p4 lab=FB}
C {opin.sym} -600 -880 0 0 {name=p5 lab=GATE}
C {iopin.sym} -600 -850 0 0 {name=p6 lab=SENSE}
C {iopin.sym} -600 -820 0 0 {name=p7 lab=IBN1}
C {iopin.sym} -600 -790 0 0 {name=p8 lab=IBN2}
C {iopin.sym} -600 -760 0 0 {name=p9 lab=IBN3}
C {iopin.sym} -600 -730 0 0 {name=p10 lab=IBP1}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=IBP2}
C {iopin.sym} -600 -670 0 0 {name=p12 lab=IBP3}
C {ipin.sym} -600 -640 0 0 {name=p13 lab=BRDY}
C {ipin.sym} -600 -610 0 0 {name=p14 lab=TRIMN4}
C {ipin.sym} -600 -580 0 0 {name=p15 lab=TRIMN3}
C {ipin.sym} -600 -550 0 0 {name=p16 lab=TRIMN2}
C {ipin.sym} -600 -520 0 0 {name=p17 lab=TRIMN1}
C {ipin.sym} -600 -490 0 0 {name=p18 lab=TRIMN0}
C {ipin.sym} -600 -460 0 0 {name=p19 lab=TRIMP4}
C {ipin.sym} -600 -430 0 0 {name=p20 lab=TRIMP3}
C {ipin.sym} -600 -400 0 0 {name=p21 lab=TRIMP2}
C {ipin.sym} -600 -370 0 0 {name=p22 lab=TRIMP1}
C {ipin.sym} -600 -340 0 0 {name=p23 lab=TRIMP0}
C {iopin.sym} -600 -310 0 0 {name=p24 lab=SINK}

T {p tail and input pair} 0 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -950 0 0 {name=MPB L=2 W=94 nf=1 mult=1 ad="'94*0.29'" as="'94*0.29'" pd="'2*(94+0.29)'" ps="'2*(94+0.29)'" nrd="'0.29/94'" nrs="'0.29/94'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail mirror input, 1 uA} 40 -990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -980 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -950 0 0 {name=l2 lab=IBP1}
C {lab_pin.sym} 20 -920 0 1 {name=l3 lab=IBP1}
C {lab_pin.sym} 20 -950 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -950 0 0 {name=MPT L=2 W=160 nf=1 mult=1 ad="'160*0.29'" as="'160*0.29'" pd="'2*(160+0.29)'" ps="'2*(160+0.29)'" nrd="'0.29/160'" nrs="'0.29/160'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {1.7 uA tail, weak inversion so it needs only 0.1 V} 240 -990 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -980 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -950 0 0 {name=l6 lab=IBP1}
C {lab_pin.sym} 220 -920 0 1 {name=l7 lab=TP}
C {lab_pin.sym} 220 -950 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=MP1 L=1.5 W=200 nf=1 mult=1 ad="'200*0.29'" as="'200*0.29'" pd="'2*(200+0.29)'" ps="'2*(200+0.29)'" nrd="'0.29/200'" nrs="'0.29/200'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {p pair: 300 um2 for 1 mV sigma, IC below 0.1, well at TP} 40 -840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -830 0 1 {name=l9 lab=TP}
C {lab_pin.sym} -20 -800 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 20 -770 0 1 {name=l11 lab=B1}
C {lab_pin.sym} 20 -800 0 1 {name=l12 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -800 0 0 {name=MP2 L=1.5 W=200 nf=1 mult=1 ad="'200*0.29'" as="'200*0.29'" pd="'2*(200+0.29)'" ps="'2*(200+0.29)'" nrd="'0.29/200'" nrs="'0.29/200'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l13 lab=TP}
C {lab_pin.sym} 180 -800 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 220 -770 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 220 -800 0 1 {name=l16 lab=TP}

T {current switch} 500 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -950 0 0 {name=MSW L=1.5 W=200 nf=1 mult=1 ad="'200*0.29'" as="'200*0.29'" pd="'2*(200+0.29)'" ps="'2*(200+0.29)'" nrd="'0.29/200'" nrs="'0.29/200'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {same device as the p input, so the handover sits where CM equals its gate} 540 -990 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -980 0 1 {name=l17 lab=TP}
C {lab_pin.sym} 480 -950 0 0 {name=l18 lab=IBP2}
C {lab_pin.sym} 520 -920 0 1 {name=l19 lab=NM}
C {lab_pin.sym} 520 -950 0 1 {name=l20 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -800 0 0 {name=MPR L=1.5 W=200 nf=1 mult=1 ad="'200*0.29'" as="'200*0.29'" pd="'2*(200+0.29)'" ps="'2*(200+0.29)'" nrd="'0.29/200'" nrs="'0.29/200'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {replica of the p input: VH follows the p pair edge} 540 -840 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -830 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 480 -800 0 0 {name=l22 lab=VH}
C {lab_pin.sym} 520 -770 0 1 {name=l23 lab=VH}
C {lab_pin.sym} 520 -800 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 500 -650 0 0 {name=RSW W=0.35 L=485 model=res_high_po spiceprefix=X mult=1}
T {450 kOhm at 1 uA puts IBP2, the switch gate, 0.45 V below VH, mid overlap at ss cold} 540 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -680 0 1 {name=l25 lab=VH}
C {lab_pin.sym} 500 -620 0 1 {name=l26 lab=IBP2}
C {lab_pin.sym} 480 -650 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -950 0 0 {name=MNM L=2 W=60 nf=1 mult=1 ad="'60*0.29'" as="'60*0.29'" pd="'2*(60+0.29)'" ps="'2*(60+0.29)'" nrd="'0.29/60'" nrs="'0.29/60'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {switch mirror input} 1040 -990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -980 0 1 {name=l30 lab=NM}
C {lab_pin.sym} 980 -950 0 0 {name=l31 lab=NM}
C {lab_pin.sym} 1020 -920 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -950 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -800 0 0 {name=MNT L=2 W=67.5 nf=1 mult=1 ad="'67.5*0.29'" as="'67.5*0.29'" pd="'2*(67.5+0.29)'" ps="'2*(67.5+0.29)'" nrd="'0.29/67.5'" nrs="'0.29/67.5'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {n tail at 1.125 of the switch current: gm/Id is 20.9 (p) against 18.4 (n) at tt} 1040 -840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -830 0 1 {name=l34 lab=TN}
C {lab_pin.sym} 980 -800 0 0 {name=l35 lab=NM}
C {lab_pin.sym} 1020 -770 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1020 -800 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -650 0 0 {name=MN1 L=2 W=80 nf=1 mult=1 ad="'80*0.29'" as="'80*0.29'" pd="'2*(80+0.29)'" ps="'2*(80+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {n pair: 160 um2, body at TN in an isolated p-well} 1040 -690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -680 0 1 {name=l38 lab=A1}
C {lab_pin.sym} 980 -650 0 0 {name=l39 lab=REF}
C {lab_pin.sym} 1020 -620 0 1 {name=l40 lab=TN}
C {lab_pin.sym} 1020 -650 0 1 {name=l41 lab=TN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -650 0 0 {name=MN2 L=2 W=80 nf=1 mult=1 ad="'80*0.29'" as="'80*0.29'" pd="'2*(80+0.29)'" ps="'2*(80+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -680 0 1 {name=l42 lab=A2}
C {lab_pin.sym} 1180 -650 0 0 {name=l43 lab=FB}
C {lab_pin.sym} 1220 -620 0 1 {name=l44 lab=TN}
C {lab_pin.sym} 1220 -650 0 1 {name=l45 lab=TN}

T {summing cascode} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MNB L=8 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {NMOS bias diode, 1 uA} 40 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l46 lab=IBN1}
C {lab_pin.sym} -20 -400 0 0 {name=l47 lab=IBN1}
C {lab_pin.sym} 20 -370 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -400 0 0 {name=MNI L=8 W=8 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2 uA: the fixed 1 uA of each top source} 240 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 1 {name=l50 lab=VTP}
C {lab_pin.sym} 180 -400 0 0 {name=l51 lab=IBN1}
C {lab_pin.sym} 220 -370 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MNX L=2 W=67.5 nf=1 mult=1 ad="'67.5*0.29'" as="'67.5*0.29'" pd="'2*(67.5+0.29)'" ps="'2*(67.5+0.29)'" nrd="'0.29/67.5'" nrs="'0.29/67.5'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {copy of the n tail, so the cascode branches stay at 1 uA over the range} 440 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 1 {name=l54 lab=VTP}
C {lab_pin.sym} 380 -400 0 0 {name=l55 lab=NM}
C {lab_pin.sym} 420 -370 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 420 -400 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MPD L=11 W=32 nf=1 mult=1 ad="'32*0.29'" as="'32*0.29'" pd="'2*(32+0.29)'" ps="'2*(32+0.29)'" nrd="'0.29/32'" nrs="'0.29/32'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {top source diode, twice a top source} 40 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} -20 -250 0 0 {name=l59 lab=VTP}
C {lab_pin.sym} 20 -220 0 1 {name=l60 lab=VTP}
C {lab_pin.sym} 20 -250 0 1 {name=l61 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -250 0 0 {name=MPF1 L=11 W=16 nf=1 mult=1 ad="'16*0.29'" as="'16*0.29'" pd="'2*(16+0.29)'" ps="'2*(16+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {top sources: Vov near 0.25 V, so 0.35 V across them keeps saturation} 240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -280 0 1 {name=l62 lab=VIN}
C {lab_pin.sym} 180 -250 0 0 {name=l63 lab=VTP}
C {lab_pin.sym} 220 -220 0 1 {name=l64 lab=A1}
C {lab_pin.sym} 220 -250 0 1 {name=l65 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=MPF2 L=11 W=16 nf=1 mult=1 ad="'16*0.29'" as="'16*0.29'" pd="'2*(16+0.29)'" ps="'2*(16+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 380 -250 0 0 {name=l67 lab=VTP}
C {lab_pin.sym} 420 -220 0 1 {name=l68 lab=A2}
C {lab_pin.sym} 420 -250 0 1 {name=l69 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=MNVC L=8 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l70 lab=VCP}
C {lab_pin.sym} 580 -400 0 0 {name=l71 lab=IBN1}
C {lab_pin.sym} 620 -370 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -250 0 0 {name=MPVC L=3 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode bias: 0.35 V across the top sources, n pair saturated up to REF = VIN} 640 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -280 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 580 -250 0 0 {name=l75 lab=VCP}
C {lab_pin.sym} 620 -220 0 1 {name=l76 lab=VCP}
C {lab_pin.sym} 620 -250 0 1 {name=l77 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 0 {name=MNVN L=8 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode bias: bottom nodes at 0.68 V at ff, 125 C, leaving the p pair 0.4 V at REF 0.4 V} 840 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=l78 lab=IBN2}
C {lab_pin.sym} 780 -400 0 0 {name=l79 lab=IBN2}
C {lab_pin.sym} 820 -370 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPC1 L=1 W=12 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascodes in weak inversion for headroom, 12 um wide to keep X2's drains small} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l82 lab=A1}
C {lab_pin.sym} 180 -100 0 0 {name=l83 lab=VCP}
C {lab_pin.sym} 220 -70 0 1 {name=l84 lab=X1}
C {lab_pin.sym} 220 -100 0 1 {name=l85 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MPC2 L=1 W=12 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l86 lab=A2}
C {lab_pin.sym} 380 -100 0 0 {name=l87 lab=VCP}
C {lab_pin.sym} 420 -70 0 1 {name=l88 lab=X2}
C {lab_pin.sym} 420 -100 0 1 {name=l89 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 50 0 0 {name=MNC1 L=1 W=12 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l90 lab=X1}
C {lab_pin.sym} 180 50 0 0 {name=l91 lab=IBN2}
C {lab_pin.sym} 220 80 0 1 {name=l92 lab=B1}
C {lab_pin.sym} 220 50 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 50 0 0 {name=MNC2 L=1 W=12 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l94 lab=X2}
C {lab_pin.sym} 380 50 0 0 {name=l95 lab=IBN2}
C {lab_pin.sym} 420 80 0 1 {name=l96 lab=B2}
C {lab_pin.sym} 420 50 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNM1 L=16 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {bottom mirror: Vov 0.5 V keeps its gm near 0.3 of the pair} 240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l98 lab=B1}
C {lab_pin.sym} 180 200 0 0 {name=l99 lab=X1}
C {lab_pin.sym} 220 230 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNM2 L=16 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l102 lab=B2}
C {lab_pin.sym} 380 200 0 0 {name=l103 lab=X1}
C {lab_pin.sym} 420 230 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l105 lab=VSS}

T {trim DACs} 1400 -1040 0 0 0.3 0.3 {}
C {liptrak_trim_dac_n.sym} 1600 -800 0 0 {name=XDACN}
C {lab_pin.sym} 1500 -980 0 0 {name=l106 lab=VIN}
C {lab_pin.sym} 1500 -950 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1500 -920 0 0 {name=l108 lab=TN}
C {lab_pin.sym} 1500 -890 0 0 {name=l109 lab=REF}
C {lab_pin.sym} 1500 -860 0 0 {name=l110 lab=A1}
C {lab_pin.sym} 1500 -830 0 0 {name=l111 lab=A2}
C {lab_pin.sym} 1500 -800 0 0 {name=l112 lab=TRIMN4}
C {lab_pin.sym} 1500 -770 0 0 {name=l113 lab=TRIMN3}
C {lab_pin.sym} 1500 -740 0 0 {name=l114 lab=TRIMN2}
C {lab_pin.sym} 1500 -710 0 0 {name=l115 lab=TRIMN1}
C {lab_pin.sym} 1500 -680 0 0 {name=l116 lab=TRIMN0}
C {liptrak_trim_dac_p.sym} 1600 -300 0 0 {name=XDACP}
C {lab_pin.sym} 1500 -480 0 0 {name=l117 lab=VIN}
C {lab_pin.sym} 1500 -450 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1500 -420 0 0 {name=l119 lab=TP}
C {lab_pin.sym} 1500 -390 0 0 {name=l120 lab=REF}
C {lab_pin.sym} 1500 -360 0 0 {name=l121 lab=B1}
C {lab_pin.sym} 1500 -330 0 0 {name=l122 lab=B2}
C {lab_pin.sym} 1500 -300 0 0 {name=l123 lab=TRIMP4}
C {lab_pin.sym} 1500 -270 0 0 {name=l124 lab=TRIMP3}
C {lab_pin.sym} 1500 -240 0 0 {name=l125 lab=TRIMP2}
C {lab_pin.sym} 1500 -210 0 0 {name=l126 lab=TRIMP1}
C {lab_pin.sym} 1500 -180 0 0 {name=l127 lab=TRIMP0}

T {second stage and compensation} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=MS2 L=0.5 W=20 nf=1 mult=1 ad="'20*0.29'" as="'20*0.29'" pd="'2*(20+0.29)'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {second stage, 60 uA: W/L 40 at the shortest L, 10 um2 of gate on C1} 40 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 1 {name=l128 lab=VIN}
C {lab_pin.sym} -20 450 0 0 {name=l129 lab=X2}
C {lab_pin.sym} 20 480 0 1 {name=l130 lab=GATE}
C {lab_pin.sym} 20 450 0 1 {name=l131 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=MKB L=2 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l132 lab=IBN3}
C {lab_pin.sym} 180 600 0 0 {name=l133 lab=IBN3}
C {lab_pin.sym} 220 630 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MK2 L=2 W=120 nf=1 mult=1 ad="'120*0.29'" as="'120*0.29'" pd="'2*(120+0.29)'" ps="'2*(120+0.29)'" nrd="'0.29/120'" nrs="'0.29/120'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {60 uA sink: gate slews at about 1.6 V/us into 37 pF} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l136 lab=GATE}
C {lab_pin.sym} -20 600 0 0 {name=l137 lab=IBN3}
C {lab_pin.sym} 20 630 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=RZ W=0.35 L=646 model=res_high_po spiceprefix=X mult=1}
T {Rz 600 kOhm: A_mb near 11, gain margin above 8 dB at 20 mA and -40 C} 440 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 420 0 1 {name=l140 lab=X2}
C {lab_pin.sym} 400 480 0 1 {name=l141 lab=Z}
C {lab_pin.sym} 380 450 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CC1 W=200 L=200 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cc 160 pF in two stacked MIMs: met3 and met5 are GATE, the shared met4 is Z, so CC2 is turned over} 440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 1 {name=l143 lab=Z}
C {lab_pin.sym} 400 630 0 1 {name=l144 lab=GATE}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 600 0 0 {name=CC2 W=200 L=200 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l145 lab=GATE}
C {lab_pin.sym} 600 630 0 1 {name=l146 lab=Z}

T {gate hold, anti-windup and inrush clamps} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 850 0 0 {name=MHOLD L=0.5 W=20 nf=1 mult=1 ad="'20*0.29'" as="'20*0.29'" pd="'2*(20+0.29)'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds GATE at VIN until BRDY, beats the 60 uA sink} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l151 lab=VIN}
C {lab_pin.sym} -20 850 0 0 {name=l152 lab=BRDY}
C {lab_pin.sym} 20 880 0 1 {name=l153 lab=GATE}
C {lab_pin.sym} 20 850 0 1 {name=l154 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MZH L=0.5 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds Z with GATE, so a fast VIN ramp does not have to charge Cc} 40 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l260 lab=VIN}
C {lab_pin.sym} -20 1100 0 0 {name=l261 lab=BRDY}
C {lab_pin.sym} 20 1130 0 1 {name=l262 lab=Z}
C {lab_pin.sym} 20 1100 0 1 {name=l263 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 850 0 0 {name=MAWR L=0.5 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {replica of MS2 at 1/8 of its density} 440 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 820 0 1 {name=l155 lab=VIN}
C {lab_pin.sym} 380 850 0 0 {name=l156 lab=VAR}
C {lab_pin.sym} 420 880 0 1 {name=l157 lab=VAR}
C {lab_pin.sym} 420 850 0 1 {name=l158 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MAWC L=1 W=20 nf=1 mult=1 ad="'20*0.29'" as="'20*0.29'" pd="'2*(20+0.29)'" ps="'2*(20+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l159 lab=VAR}
C {lab_pin.sym} 380 1000 0 0 {name=l160 lab=IBP3}
C {lab_pin.sym} 420 1030 0 1 {name=l161 lab=IBP3}
C {lab_pin.sym} 420 1000 0 1 {name=l162 lab=VAR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MAW L=10 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {anti-windup: 200 times weaker than MAWC, so it leaks under 1 nA in regulation} 640 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 1 {name=l163 lab=X2}
C {lab_pin.sym} 580 1000 0 0 {name=l164 lab=IBP3}
C {lab_pin.sym} 620 1030 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l166 lab=X2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 850 0 0 {name=MSC L=1 W=40 nf=1 mult=1 ad="'40*0.29'" as="'40*0.29'" pd="'2*(40+0.29)'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sense cascode on FB: cuts the replica off in dropout} 1040 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 820 0 1 {name=l167 lab=SENSE}
C {lab_pin.sym} 980 850 0 0 {name=l168 lab=FB}
C {lab_pin.sym} 1020 880 0 1 {name=l169 lab=SD}
C {lab_pin.sym} 1020 850 0 1 {name=l170 lab=SENSE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MSD L=2 W=16 nf=1 mult=1 ad="'16*0.29'" as="'16*0.29'" pd="'2*(16+0.29)'" ps="'2*(16+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l171 lab=SD}
C {lab_pin.sym} 980 1000 0 0 {name=l172 lab=SD}
C {lab_pin.sym} 1020 1030 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MSM L=2 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/16 of the replica current against 5 uA} 1240 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l175 lab=K}
C {lab_pin.sym} 1180 1000 0 0 {name=l176 lab=SD}
C {lab_pin.sym} 1220 1030 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 850 0 0 {name=MSR L=2 W=470 nf=1 mult=1 ad="'470*0.29'" as="'470*0.29'" pd="'2*(470+0.29)'" ps="'2*(470+0.29)'" nrd="'0.29/470'" nrs="'0.29/470'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {5 uA limit reference, five times the tail mirror input} 1240 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 820 0 1 {name=l179 lab=VIN}
C {lab_pin.sym} 1180 850 0 0 {name=l180 lab=IBP1}
C {lab_pin.sym} 1220 880 0 1 {name=l181 lab=K}
C {lab_pin.sym} 1220 850 0 1 {name=l182 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MCL L=1 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inrush clamp: pulls X2 down, so the Miller loop is its compensation} 1440 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 1 {name=l183 lab=X2}
C {lab_pin.sym} 1380 1000 0 0 {name=l184 lab=K}
C {lab_pin.sym} 1420 1030 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l186 lab=X2}
T {overshoot clamp} -20 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1350 0 0 {name=MOT L=2 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {comparator tail, 1 uA mirrored from MKB} 40 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1320 0 1 {name=l300 lab=OT}
C {lab_pin.sym} -20 1350 0 0 {name=l301 lab=IBN3}
C {lab_pin.sym} 20 1380 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1350 0 0 {name=MOA L=4 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {FB side, 1/4 of MOB: trips 18 mV above REF at 25 C, 16 um2 for a sigma of 2 mV} 340 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1320 0 1 {name=l304 lab=OD}
C {lab_pin.sym} 280 1350 0 0 {name=l305 lab=FB}
C {lab_pin.sym} 320 1380 0 1 {name=l306 lab=OT}
C {lab_pin.sym} 320 1350 0 1 {name=l307 lab=OT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1350 0 0 {name=MOB L=4 W=16 nf=1 mult=1 ad="'16*0.29'" as="'16*0.29'" pd="'2*(16+0.29)'" ps="'2*(16+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {REF side; the pair works only near VIN, where dropout winds the loop up} 640 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1320 0 1 {name=l308 lab=VIN}
C {lab_pin.sym} 580 1350 0 0 {name=l309 lab=REF}
C {lab_pin.sym} 620 1380 0 1 {name=l310 lab=OT}
C {lab_pin.sym} 620 1350 0 1 {name=l311 lab=OT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1350 0 0 {name=MOL L=2 W=28 nf=1 mult=1 ad="'28*0.29'" as="'28*0.29'" pd="'2*(28+0.29)'" ps="'2*(28+0.29)'" nrd="'0.29/28'" nrs="'0.29/28'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.3 uA load from the MPB mirror sets the trip current} 940 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1320 0 1 {name=l312 lab=VIN}
C {lab_pin.sym} 880 1350 0 0 {name=l313 lab=IBP1}
C {lab_pin.sym} 920 1380 0 1 {name=l314 lab=OD}
C {lab_pin.sym} 920 1350 0 1 {name=l315 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1350 0 0 {name=MOM L=0.5 W=10 nf=1 mult=1 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pulls GATE to VIN while VOUT overshoots, so Cc need not slew} 1240 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1320 0 1 {name=l316 lab=VIN}
C {lab_pin.sym} 1180 1350 0 0 {name=l317 lab=ODP}
C {lab_pin.sym} 1220 1380 0 1 {name=l318 lab=GATE}
C {lab_pin.sym} 1220 1350 0 1 {name=l319 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1550 0 0 {name=MOX L=0.5 W=60 nf=1 mult=1 ad="'60*0.29'" as="'60*0.29'" pd="'2*(60+0.29)'" ps="'2*(60+0.29)'" nrd="'0.29/60'" nrs="'0.29/60'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {OD swings only to the pair's source, about 0.9 V below VIN, so MOX is wide} 40 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1520 0 1 {name=l320 lab=VIN}
C {lab_pin.sym} -20 1550 0 0 {name=l321 lab=OD}
C {lab_pin.sym} 20 1580 0 1 {name=l322 lab=ODN}
C {lab_pin.sym} 20 1550 0 1 {name=l323 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1550 0 0 {name=MOS L=2 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.25 uA sink from MKB, so MOX wins with under 1 V of drive at -40 C} 340 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1520 0 1 {name=l324 lab=ODN}
C {lab_pin.sym} 280 1550 0 0 {name=l325 lab=IBN3}
C {lab_pin.sym} 320 1580 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 320 1550 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1550 0 0 {name=MOY L=0.5 W=4 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {full-swing drive for MOM} 640 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1520 0 1 {name=l328 lab=ODP}
C {lab_pin.sym} 580 1550 0 0 {name=l329 lab=ODN}
C {lab_pin.sym} 620 1580 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 620 1550 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1550 0 0 {name=MOL2 L=2 W=28 nf=1 mult=1 ad="'28*0.29'" as="'28*0.29'" pd="'2*(28+0.29)'" ps="'2*(28+0.29)'" nrd="'0.29/28'" nrs="'0.29/28'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.3 uA pull-up keeps MOM off at rest} 940 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1520 0 1 {name=l332 lab=VIN}
C {lab_pin.sym} 880 1550 0 0 {name=l333 lab=IBP1}
C {lab_pin.sym} 920 1580 0 1 {name=l334 lab=ODP}
C {lab_pin.sym} 920 1550 0 1 {name=l335 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1750 0 0 {name=MXR L=0.6 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS2 at 1/60 of its current: XR is the regulating level of X2} 40 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 1 {name=l340 lab=VIN}
C {lab_pin.sym} -20 1750 0 0 {name=l341 lab=XR}
C {lab_pin.sym} 20 1780 0 1 {name=l342 lab=XR}
C {lab_pin.sym} 20 1750 0 1 {name=l343 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1750 0 0 {name=MXS L=2 W=2 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1 uA from MKB, as MK2 is 60 uA} 340 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1720 0 1 {name=l344 lab=XR}
C {lab_pin.sym} 280 1750 0 0 {name=l345 lab=IBN3}
C {lab_pin.sym} 320 1780 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l347 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1750 0 0 {name=MXW L=0.5 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds X2 at XR while the overshoot clamp acts, so the loop does not wind up} 640 1710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1720 0 1 {name=l348 lab=X2}
C {lab_pin.sym} 580 1750 0 0 {name=l349 lab=ODN}
C {lab_pin.sym} 620 1780 0 1 {name=l350 lab=XR}
C {lab_pin.sym} 620 1750 0 1 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MCG L=0.5 W=5 nf=1 mult=1 ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'" nrd="'0.29/5'" nrs="'0.29/5'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inrush clamp on GATE: at low VIN and -40 C, MCL cannot pull X2 far enough for MS2 to beat MK2} 1640 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 970 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 1580 1000 0 0 {name=l188 lab=K}
C {lab_pin.sym} 1620 1030 0 1 {name=l189 lab=GATE}
C {lab_pin.sym} 1620 1000 0 1 {name=l190 lab=VIN}

T {output sink and GATE hold} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MRH L=0.75 W=75 nf=2 mult=1 ad="'1*37.5*0.29'" as="'2*37.5*0.29'" pd="'2*(37.5+0.29)'" ps="'4*(37.5+0.29)'" nrd="'0.29/75'" nrs="'0.29/75'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two fingers of the pass device at 62 nA: VH2 is GATE at 20 uA of pass current} 40 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=lmrht lab=VIN}
C {lab_pin.sym} -20 2000 0 0 {name=lmrhg lab=VH2}
C {lab_pin.sym} 20 2030 0 1 {name=lmrhb lab=VH2}
C {lab_pin.sym} 20 2000 0 1 {name=lmrhw lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2000 0 0 {name=MRC L=0.5 W=40 nf=1 mult=1 ad="'40*0.29'" as="'40*0.29'" pd="'2*(40+0.29)'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MGC's twin at 62 nA, so MGC starts to conduct where GATE passes VH2} 340 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1970 0 1 {name=lmrct lab=VH2}
C {lab_pin.sym} 280 2000 0 0 {name=lmrcg lab=VH3}
C {lab_pin.sym} 320 2030 0 1 {name=lmrcb lab=VH3}
C {lab_pin.sym} 320 2000 0 1 {name=lmrcw lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2000 0 0 {name=MTH L=8 W=0.5 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1/16 of MKB, 62 nA} 640 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1970 0 1 {name=lmtht lab=VH3}
C {lab_pin.sym} 580 2000 0 0 {name=lmthg lab=IBN3}
C {lab_pin.sym} 620 2030 0 1 {name=lmthb lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=lmthw lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2000 0 0 {name=MGC L=0.5 W=40 nf=1 mult=1 ad="'40*0.29'" as="'40*0.29'" pd="'2*(40+0.29)'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {GATE hold: takes MS2's excess once GATE is above VH2, about 12 nA at 0.1 mA load} 940 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1970 0 1 {name=lmgct lab=GATE}
C {lab_pin.sym} 880 2000 0 0 {name=lmgcg lab=VH3}
C {lab_pin.sym} 920 2030 0 1 {name=lmgcb lab=SKG}
C {lab_pin.sym} 920 2000 0 1 {name=lmgcw lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MSKD L=1 W=1 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sink mirror input} 1240 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=lmskdt lab=SKG}
C {lab_pin.sym} 1180 2000 0 0 {name=lmskdg lab=SKG}
C {lab_pin.sym} 1220 2030 0 1 {name=lmskdb lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=lmskdw lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2000 0 0 {name=MSNK L=1 W=40 nf=1 mult=1 ad="'40*0.29'" as="'40*0.29'" pd="'2*(40+0.29)'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {output sink, four times the hold current, about 0.5 mA} 1540 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1970 0 1 {name=lmsnkt lab=SINK}
C {lab_pin.sym} 1480 2000 0 0 {name=lmsnkg lab=SKG}
C {lab_pin.sym} 1520 2030 0 1 {name=lmsnkb lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=lmsnkw lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MXGS L=2 W=4.7 nf=1 mult=1 ad="'4.7*0.29'" as="'4.7*0.29'" pd="'2*(4.7+0.29)'" ps="'2*(4.7+0.29)'" nrd="'0.29/4.7'" nrs="'0.29/4.7'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {50 nA from the MPB mirror} 40 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 1 {name=lmxgst lab=VIN}
C {lab_pin.sym} -20 2200 0 0 {name=lmxgsg lab=IBP1}
C {lab_pin.sym} 20 2230 0 1 {name=lmxgsb lab=XG}
C {lab_pin.sym} 20 2200 0 1 {name=lmxgsw lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2200 0 0 {name=MXG L=0.5 W=40 nf=1 mult=1 ad="'40*0.29'" as="'40*0.29'" pd="'2*(40+0.29)'" ps="'2*(40+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {XG sits one weak-inversion Vgs above XR} 340 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2170 0 1 {name=lmxgt lab=XG}
C {lab_pin.sym} 280 2200 0 0 {name=lmxgg lab=XG}
C {lab_pin.sym} 320 2230 0 1 {name=lmxgb lab=XR}
C {lab_pin.sym} 320 2200 0 1 {name=lmxgw lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2200 0 0 {name=MXL L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {X2 floor: 1/190 of MXG's W/L, so it leaks about 0.3 nA at X2 = XR and holds X2 about 0.3 V below it} 640 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2170 0 1 {name=lmxlt lab=VIN}
C {lab_pin.sym} 580 2200 0 0 {name=lmxlg lab=XG}
C {lab_pin.sym} 620 2230 0 1 {name=lmxlb lab=X2}
C {lab_pin.sym} 620 2200 0 1 {name=lmxlw lab=VSS}
