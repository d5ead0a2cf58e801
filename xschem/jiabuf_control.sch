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
C {ipin.sym} -700 -50 0 0 {name=p13 lab=chop}
C {opin.sym} 900 10 0 0 {name=p14 lab=cha}
C {opin.sym} 900 40 0 0 {name=p15 lab=chb}
T {chop pull-down, as on the other pins} -520 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=MPDC L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l701 lab=chop}
C {lab_pin.sym} -380 630 0 1 {name=l702 lab=vss}
C {lab_pin.sym} -420 600 0 0 {name=l703 lab=vdd}
C {lab_pin.sym} -380 600 0 1 {name=l704 lab=vss}
T {chopper phases, break before make} 1200 -300 0 0 0.3 0.3 {}
T {c = chop and not fast, so the fast mode holds state a (cha high) whatever the pin does} 1200 -270 0 0 0.2 0.2 {}
T {qa = nor(c, chb delayed), qb = nor(c_b, cha delayed): a phase rises only once the other has fallen} 1200 -250 0 0 0.2 0.2 {}
T {through its buffer and a two-inverter delay, so inp never meets inn and the gate line never meets n1} 1200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MH1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l705 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l706 lab=chop_b}
C {lab_pin.sym} 1180 -200 0 0 {name=l707 lab=chop}
C {lab_pin.sym} 1220 -200 0 1 {name=l708 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MH1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l709 lab=chop_b}
C {lab_pin.sym} 1220 -50 0 1 {name=l710 lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=l711 lab=chop}
C {lab_pin.sym} 1220 -80 0 1 {name=l712 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MHEP1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l713 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l714 lab=mhe_mid}
C {lab_pin.sym} 1380 -200 0 0 {name=l715 lab=chop_b}
C {lab_pin.sym} 1420 -200 0 1 {name=l716 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MHEP2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l717 lab=mhe_mid}
C {lab_pin.sym} 1420 -50 0 1 {name=l718 lab=c}
C {lab_pin.sym} 1380 -80 0 0 {name=l719 lab=rzen}
C {lab_pin.sym} 1420 -80 0 1 {name=l720 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=MHEN1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l721 lab=c}
C {lab_pin.sym} 1620 -50 0 1 {name=l722 lab=vss}
C {lab_pin.sym} 1580 -80 0 0 {name=l723 lab=chop_b}
C {lab_pin.sym} 1620 -80 0 1 {name=l724 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MHEN2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l725 lab=c}
C {lab_pin.sym} 1820 -50 0 1 {name=l726 lab=vss}
C {lab_pin.sym} 1780 -80 0 0 {name=l727 lab=rzen}
C {lab_pin.sym} 1820 -80 0 1 {name=l728 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MH2P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l729 lab=vdd}
C {lab_pin.sym} 2020 -170 0 1 {name=l730 lab=c_b}
C {lab_pin.sym} 1980 -200 0 0 {name=l731 lab=c}
C {lab_pin.sym} 2020 -200 0 1 {name=l732 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=MH2N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l733 lab=c_b}
C {lab_pin.sym} 2020 -50 0 1 {name=l734 lab=vss}
C {lab_pin.sym} 1980 -80 0 0 {name=l735 lab=c}
C {lab_pin.sym} 2020 -80 0 1 {name=l736 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MHAP1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l737 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l738 lab=mha_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l739 lab=c}
C {lab_pin.sym} 1220 200 0 1 {name=l740 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MHAP2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l741 lab=mha_mid}
C {lab_pin.sym} 1220 350 0 1 {name=l742 lab=qa}
C {lab_pin.sym} 1180 320 0 0 {name=l743 lab=chb_d}
C {lab_pin.sym} 1220 320 0 1 {name=l744 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MHAN1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l745 lab=qa}
C {lab_pin.sym} 1420 350 0 1 {name=l746 lab=vss}
C {lab_pin.sym} 1380 320 0 0 {name=l747 lab=c}
C {lab_pin.sym} 1420 320 0 1 {name=l748 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MHAN2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l749 lab=qa}
C {lab_pin.sym} 1620 350 0 1 {name=l750 lab=vss}
C {lab_pin.sym} 1580 320 0 0 {name=l751 lab=chb_d}
C {lab_pin.sym} 1620 320 0 1 {name=l752 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MHA1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l753 lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l754 lab=qa_b}
C {lab_pin.sym} 1780 200 0 0 {name=l755 lab=qa}
C {lab_pin.sym} 1820 200 0 1 {name=l756 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MHA1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l757 lab=qa_b}
C {lab_pin.sym} 1820 350 0 1 {name=l758 lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l759 lab=qa}
C {lab_pin.sym} 1820 320 0 1 {name=l760 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MHA2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l761 lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l762 lab=cha}
C {lab_pin.sym} 1980 200 0 0 {name=l763 lab=qa_b}
C {lab_pin.sym} 2020 200 0 1 {name=l764 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MHA2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l765 lab=cha}
C {lab_pin.sym} 2020 350 0 1 {name=l766 lab=vss}
C {lab_pin.sym} 1980 320 0 0 {name=l767 lab=qa_b}
C {lab_pin.sym} 2020 320 0 1 {name=l768 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MHA3P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l769 lab=vdd}
C {lab_pin.sym} 2220 230 0 1 {name=l770 lab=cha_i}
C {lab_pin.sym} 2180 200 0 0 {name=l771 lab=cha}
C {lab_pin.sym} 2220 200 0 1 {name=l772 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MHA3N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 290 0 1 {name=l773 lab=cha_i}
C {lab_pin.sym} 2220 350 0 1 {name=l774 lab=vss}
C {lab_pin.sym} 2180 320 0 0 {name=l775 lab=cha}
C {lab_pin.sym} 2220 320 0 1 {name=l776 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MHA4P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l777 lab=vdd}
C {lab_pin.sym} 2420 230 0 1 {name=l778 lab=cha_d}
C {lab_pin.sym} 2380 200 0 0 {name=l779 lab=cha_i}
C {lab_pin.sym} 2420 200 0 1 {name=l780 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=MHA4N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l781 lab=cha_d}
C {lab_pin.sym} 2420 350 0 1 {name=l782 lab=vss}
C {lab_pin.sym} 2380 320 0 0 {name=l783 lab=cha_i}
C {lab_pin.sym} 2420 320 0 1 {name=l784 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MHBP1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l785 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l786 lab=mhb_mid}
C {lab_pin.sym} 1180 600 0 0 {name=l787 lab=c_b}
C {lab_pin.sym} 1220 600 0 1 {name=l788 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MHBP2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l789 lab=mhb_mid}
C {lab_pin.sym} 1220 750 0 1 {name=l790 lab=qb}
C {lab_pin.sym} 1180 720 0 0 {name=l791 lab=cha_d}
C {lab_pin.sym} 1220 720 0 1 {name=l792 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MHBN1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l793 lab=qb}
C {lab_pin.sym} 1420 750 0 1 {name=l794 lab=vss}
C {lab_pin.sym} 1380 720 0 0 {name=l795 lab=c_b}
C {lab_pin.sym} 1420 720 0 1 {name=l796 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MHBN2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l797 lab=qb}
C {lab_pin.sym} 1620 750 0 1 {name=l798 lab=vss}
C {lab_pin.sym} 1580 720 0 0 {name=l799 lab=cha_d}
C {lab_pin.sym} 1620 720 0 1 {name=l800 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MHB1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l801 lab=vdd}
C {lab_pin.sym} 1820 630 0 1 {name=l802 lab=qb_b}
C {lab_pin.sym} 1780 600 0 0 {name=l803 lab=qb}
C {lab_pin.sym} 1820 600 0 1 {name=l804 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MHB1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l805 lab=qb_b}
C {lab_pin.sym} 1820 750 0 1 {name=l806 lab=vss}
C {lab_pin.sym} 1780 720 0 0 {name=l807 lab=qb}
C {lab_pin.sym} 1820 720 0 1 {name=l808 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MHB2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l809 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l810 lab=chb}
C {lab_pin.sym} 1980 600 0 0 {name=l811 lab=qb_b}
C {lab_pin.sym} 2020 600 0 1 {name=l812 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MHB2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l813 lab=chb}
C {lab_pin.sym} 2020 750 0 1 {name=l814 lab=vss}
C {lab_pin.sym} 1980 720 0 0 {name=l815 lab=qb_b}
C {lab_pin.sym} 2020 720 0 1 {name=l816 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MHB3P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l817 lab=vdd}
C {lab_pin.sym} 2220 630 0 1 {name=l818 lab=chb_i}
C {lab_pin.sym} 2180 600 0 0 {name=l819 lab=chb}
C {lab_pin.sym} 2220 600 0 1 {name=l820 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MHB3N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l821 lab=chb_i}
C {lab_pin.sym} 2220 750 0 1 {name=l822 lab=vss}
C {lab_pin.sym} 2180 720 0 0 {name=l823 lab=chb}
C {lab_pin.sym} 2220 720 0 1 {name=l824 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MHB4P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l825 lab=vdd}
C {lab_pin.sym} 2420 630 0 1 {name=l826 lab=chb_d}
C {lab_pin.sym} 2380 600 0 0 {name=l827 lab=chb_i}
C {lab_pin.sym} 2420 600 0 1 {name=l828 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MHB4N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=l829 lab=chb_d}
C {lab_pin.sym} 2420 750 0 1 {name=l830 lab=vss}
C {lab_pin.sym} 2380 720 0 0 {name=l831 lab=chb_i}
C {lab_pin.sym} 2420 720 0 1 {name=l832 lab=vss}
T {buffers: w 4/2 drive the eight chopper gates, about 0.1 pF a phase, in a fraction of a nanosecond} 1200 950 0 0 0.2 0.2 {}
T {delay inverters: minimum width at l 1, slow on purpose; at l 0.5 the dead time was 0.35 ns at ff_hot} 1200 970 0 0 0.2 0.2 {}
