v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -130 0 -170 {lab=tap1}
N 0 -230 0 -270 {lab=tap2}
N 0 -330 0 -370 {lab=tap3}
N 0 -430 0 -470 {lab=tap4}
N 0 -530 0 -570 {lab=tap5}
N 0 -630 0 -670 {lab=tap6}
N 0 -730 0 -770 {lab=tap7}
N 0 -830 0 -880 {lab=out}
N -240 -880 0 -880 {lab=out}
N 0 -70 0 -20 {lab=vss}
N -240 -20 0 -20 {lab=vss}
N 0 -880 200 -880 {lab=out}
N 200 -880 200 -690 {lab=out}
C {iopin.sym} -240 -880 0 1 {name=p1 lab=out}
C {iopin.sym} -240 -450 0 1 {name=p2 lab=mid}
C {iopin.sym} -240 -20 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -100 0 0 {name=R1 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 0 -150 0 1 {name=l11 lab=tap1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=R2 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 0 -250 0 1 {name=l12 lab=tap2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -300 0 0 {name=R3 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 0 -350 0 1 {name=l13 lab=tap3}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=R4 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -500 0 0 {name=R5 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -500 0 0 {name=l5 lab=out}
C {lab_wire.sym} 0 -550 0 1 {name=l15 lab=tap5}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -600 0 0 {name=R6 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=out}
C {lab_wire.sym} 0 -650 0 1 {name=l16 lab=tap6}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -700 0 0 {name=R7 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -700 0 0 {name=l7 lab=out}
C {lab_wire.sym} 0 -750 0 1 {name=l17 lab=tap7}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -800 0 0 {name=R8 L=139 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -800 0 0 {name=l8 lab=out}
T {rf, four units in an n-well on out} -440 -800 0 0 0.3 0.3 {}
T {rg, four units on the substrate} -440 -300 0 0 0.3 0.3 {}
T {7.95 kohm units of 5.73 by 139 um, 63.6 kohm in all: 0.076% a unit gives a gain sigma near 0.027%,} -440 40 0 0 0.2 0.2 {}
T {and a string twice as long missed settle_fast} -440 65 0 0 0.2 0.2 {}
T {the upper units' poly capacitance goes to out and the lower units' to vss, so the string divides by two} -440 100 0 0 0.2 0.2 {}
T {at every frequency and cf has only the op-amp's input to cancel} -440 125 0 0 0.2 0.2 {}
T {layout, one row: dummy R3 R1 | R5 R6 R7 R8 in the n-well | R2 R4 dummy} -440 160 0 0 0.2 0.2 {}
T {both halves centred on the middle of the row, and R1 R2 centred for the tap at two units} -440 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -660 0 0 {name=CF W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cf at gain 8, always in} 220 -650 0 0 0.2 0.2 {}
T {estimated parasitics, left out of the lvs netlist} 480 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 560 -300 0 0 {name=DW model=model__parasitic__diode_pd2nw area=4500 perim=350 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 560 -330 0 0 {name=l20 lab=out}
C {lab_pin.sym} 560 -270 0 0 {name=l21 lab=vss}
T {n-well of rf to substrate, about 31 by 145 um} 590 -310 0 0 0.2 0.2 {}
C {capa.sym} 560 -160 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 560 -190 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 560 -130 0 0 {name=l23 lab=vss}
C {lab_wire.sym} 0 -450 0 1 {name=l14 lab=tap4}
C {lab_pin.sym} 200 -630 0 1 {name=l100 lab=mid}
C {ipin.sym} -520 -840 0 0 {name=p4 lab=sel2}
C {ipin.sym} -520 -810 0 0 {name=p5 lab=sel4}
C {ipin.sym} -520 -780 0 0 {name=p6 lab=sel8}
C {ipin.sym} -520 -750 0 0 {name=p7 lab=sel2_b}
C {ipin.sym} -520 -720 0 0 {name=p8 lab=sel8_b}
T {tap switches} 800 -900 0 0 0.3 0.3 {}
T {no dc current flows, so ron sets no gain error; mt4 at 0.8 um keeps the string off mid above the crossover, where cf takes over} 800 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -780 0 0 {name=MT4 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -810 0 1 {name=l101 lab=tap4}
C {lab_pin.sym} 840 -750 0 1 {name=l102 lab=mid}
C {lab_pin.sym} 800 -780 0 0 {name=l103 lab=sel2}
C {lab_pin.sym} 840 -780 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -780 0 0 {name=MT2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -810 0 1 {name=l105 lab=tap2}
C {lab_pin.sym} 980 -750 0 1 {name=l106 lab=mid}
C {lab_pin.sym} 940 -780 0 0 {name=l107 lab=sel4}
C {lab_pin.sym} 980 -780 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -780 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -810 0 1 {name=l109 lab=tap1}
C {lab_pin.sym} 1120 -750 0 1 {name=l110 lab=mid}
C {lab_pin.sym} 1080 -780 0 0 {name=l111 lab=sel8}
C {lab_pin.sym} 1120 -780 0 1 {name=l112 lab=vss}
T {cf units switched with the gain, about the tap's capacitance times r_bottom / r_top} 800 -680 0 0 0.2 0.2 {}
T {an unused unit is parked on vss, so its plate never floats} 800 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -560 0 0 {name=CFA W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l113 lab=out}
C {lab_pin.sym} 820 -530 0 1 {name=l114 lab=cfa}
C {sky130_fd_pr/nfet_01v8.sym} 900 -460 0 0 {name=MFA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l115 lab=cfa}
C {lab_pin.sym} 920 -430 0 1 {name=l116 lab=mid}
C {lab_pin.sym} 880 -460 0 0 {name=l117 lab=sel8_b}
C {lab_pin.sym} 920 -460 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=MPA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -490 0 1 {name=l119 lab=cfa}
C {lab_pin.sym} 1060 -430 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1020 -460 0 0 {name=l121 lab=sel8}
C {lab_pin.sym} 1060 -460 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -560 0 0 {name=CFB W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 1 {name=l123 lab=out}
C {lab_pin.sym} 1200 -530 0 1 {name=l124 lab=cfb}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -460 0 0 {name=MFB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -490 0 1 {name=l125 lab=cfb}
C {lab_pin.sym} 1300 -430 0 1 {name=l126 lab=mid}
C {lab_pin.sym} 1260 -460 0 0 {name=l127 lab=sel2}
C {lab_pin.sym} 1300 -460 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -460 0 0 {name=MPB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -490 0 1 {name=l129 lab=cfb}
C {lab_pin.sym} 1440 -430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1400 -460 0 0 {name=l131 lab=sel2_b}
C {lab_pin.sym} 1440 -460 0 1 {name=l132 lab=vss}
T {added at gains 2 and 4 (cfa) and at gain 2 (cfb)} 1180 -620 0 0 0.2 0.2 {}
