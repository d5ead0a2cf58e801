v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -170 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -140 0 0 {name=p3 lab=fast}
C {ipin.sym} -700 -110 0 0 {name=p4 lab=gain0}
C {ipin.sym} -700 -80 0 0 {name=p5 lab=gain1}
C {opin.sym} 900 -200 0 0 {name=p6 lab=rzen}
C {opin.sym} 900 -170 0 0 {name=p7 lab=rzen_b}
C {opin.sym} 900 -140 0 0 {name=p8 lab=sel2}
C {opin.sym} 900 -110 0 0 {name=p9 lab=sel2_b}
C {opin.sym} 900 -80 0 0 {name=p10 lab=sel4}
C {opin.sym} 900 -50 0 0 {name=p11 lab=sel8}
C {opin.sym} 900 -20 0 0 {name=p12 lab=sel8_b}
T {pin pull-downs} -520 -100 0 0 0.3 0.3 {}
T {weak, a floating pin gives the monitoring mode and gain 2} -520 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MPDF L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=fast}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MPD0 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l5 lab=gain0}
C {lab_pin.sym} -380 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MPD1 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l9 lab=gain1}
C {lab_pin.sym} -380 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -420 400 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -380 400 0 1 {name=l12 lab=vss}
T {mode buffers} -20 -160 0 0 0.3 0.3 {}
T {rzen drives the segment switches and the boosters' gates} -20 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MI1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=rzen_b}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=fast}
C {lab_pin.sym} 20 -60 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MI1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=rzen_b}
C {lab_pin.sym} 20 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l19 lab=fast}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MI2P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l22 lab=rzen}
C {lab_pin.sym} 180 -60 0 0 {name=l23 lab=rzen_b}
C {lab_pin.sym} 220 -60 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MI2N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l25 lab=rzen}
C {lab_pin.sym} 220 90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 180 60 0 0 {name=l27 lab=rzen_b}
C {lab_pin.sym} 220 60 0 1 {name=l28 lab=vss}
T {gain1: sel8 selects tap 1, sel8_b the units for gains 2 and 4} -20 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MA1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=gain1_b}
C {lab_pin.sym} -20 240 0 0 {name=l31 lab=gain1}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MA1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=gain1_b}
C {lab_pin.sym} 20 390 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l35 lab=gain1}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MA2P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 270 0 1 {name=l38 lab=sel8}
C {lab_pin.sym} 180 240 0 0 {name=l39 lab=gain1_b}
C {lab_pin.sym} 220 240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MA2N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l41 lab=sel8}
C {lab_pin.sym} 220 390 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l43 lab=gain1_b}
C {lab_pin.sym} 220 360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MA3P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 420 270 0 1 {name=l46 lab=sel8_b}
C {lab_pin.sym} 380 240 0 0 {name=l47 lab=sel8}
C {lab_pin.sym} 420 240 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MA3N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l49 lab=sel8_b}
C {lab_pin.sym} 420 390 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 380 360 0 0 {name=l51 lab=sel8}
C {lab_pin.sym} 420 360 0 1 {name=l52 lab=vss}
T {twice the width, it drives a cc series switch} 480 330 0 0 0.2 0.2 {}
T {gain 2: sel2 = not gain1 and not gain0} -20 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MB1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=gain0_b}
C {lab_pin.sym} -20 540 0 0 {name=l55 lab=gain0}
C {lab_pin.sym} 20 540 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MB1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=gain0_b}
C {lab_pin.sym} 20 690 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l59 lab=gain0}
C {lab_pin.sym} 20 660 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=MN1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 220 570 0 1 {name=l62 lab=sel2_b}
C {lab_pin.sym} 180 540 0 0 {name=l63 lab=gain1_b}
C {lab_pin.sym} 220 540 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=MN2P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 420 570 0 1 {name=l66 lab=sel2_b}
C {lab_pin.sym} 380 540 0 0 {name=l67 lab=gain0_b}
C {lab_pin.sym} 420 540 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MN1N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l69 lab=sel2_b}
C {lab_pin.sym} 220 690 0 1 {name=l70 lab=nand_mid}
C {lab_pin.sym} 180 660 0 0 {name=l71 lab=gain1_b}
C {lab_pin.sym} 220 660 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MN2N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l73 lab=nand_mid}
C {lab_pin.sym} 220 810 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 180 780 0 0 {name=l75 lab=gain0_b}
C {lab_pin.sym} 220 780 0 1 {name=l76 lab=vss}
T {nand, series nfets twice as wide} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 540 0 0 {name=MC1P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 570 0 1 {name=l78 lab=sel2}
C {lab_pin.sym} 580 540 0 0 {name=l79 lab=sel2_b}
C {lab_pin.sym} 620 540 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MC1N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=sel2}
C {lab_pin.sym} 620 690 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 660 0 0 {name=l83 lab=sel2_b}
C {lab_pin.sym} 620 660 0 1 {name=l84 lab=vss}
T {twice the width, it drives a cc series switch} 680 630 0 0 0.2 0.2 {}
T {gain 4: sel4 = not gain1 and gain0} -20 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MR1P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l86 lab=nor_mid}
C {lab_pin.sym} -20 900 0 0 {name=l87 lab=sel8}
C {lab_pin.sym} 20 900 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MR2P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l89 lab=nor_mid}
C {lab_pin.sym} 20 1050 0 1 {name=l90 lab=sel4}
C {lab_pin.sym} -20 1020 0 0 {name=l91 lab=gain0_b}
C {lab_pin.sym} 20 1020 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=MR1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l93 lab=sel4}
C {lab_pin.sym} 220 1050 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 180 1020 0 0 {name=l95 lab=sel8}
C {lab_pin.sym} 220 1020 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=MR2N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l97 lab=sel4}
C {lab_pin.sym} 420 1050 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 380 1020 0 0 {name=l99 lab=gain0_b}
C {lab_pin.sym} 420 1020 0 1 {name=l100 lab=vss}
T {nor, series pfets twice as wide} 40 1080 0 0 0.2 0.2 {}
