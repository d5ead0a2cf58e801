v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -610 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -580 0 0 {name=p5 lab=out}
C {ipin.sym} -900 -550 0 0 {name=p6 lab=vbp}
C {ipin.sym} -900 -520 0 0 {name=p7 lab=vrz}
C {ipin.sym} -900 -490 0 0 {name=p8 lab=rzen}
C {ipin.sym} -900 -460 0 0 {name=p9 lab=rzen_b}
C {ipin.sym} -900 -430 0 0 {name=p10 lab=vcn}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=vbb}
T {mirror cascodes and folding sources} -700 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -880 0 0 {name=MC3 L=0.55 W=22 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -910 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -620 -880 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} -580 -850 0 1 {name=l3 lab=n0}
C {lab_pin.sym} -580 -880 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -880 0 0 {name=MC4 L=0.55 W=22 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -910 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -120 -880 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} -80 -850 0 1 {name=l7 lab=n2}
C {lab_pin.sym} -80 -880 0 1 {name=l8 lab=vss}
T {vcn holds n0 and n2 at 0.18 to 0.33 V, below vgs3, for the input bottom at fs} -600 -820 0 0 0.2 0.2 {}
T {1 um fingers, the unit of the vcn diodes, at 2 uA a finger in the fast mode, l 0.55 for a clean model bin} -600 -795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -880 0 0 {name=MB3 L=8 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -910 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -880 0 0 {name=l10 lab=vbb}
C {lab_pin.sym} -280 -850 0 1 {name=l11 lab=ng}
C {lab_pin.sym} -280 -880 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -880 0 0 {name=MB4 L=8 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -910 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 -880 0 0 {name=l14 lab=vbb}
C {lab_pin.sym} 120 -850 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 120 -880 0 1 {name=l16 lab=vdd}
T {44 uA fast, 2 uA monitoring, equal so that i1 = i2 at balance} 160 -900 0 0 0.2 0.2 {}
T {long and near 0.4 V overdrive, which keeps their mismatch and noise small at the input} 160 -875 0 0 0.2 0.2 {}
T {tail} -700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=M5A L=1 W=65 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -620 -700 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} -580 -670 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -580 -700 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=M5B L=1 W=65 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -420 -700 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} -380 -670 0 1 {name=l23 lab=tail}
C {lab_pin.sym} -380 -700 0 1 {name=l24 lab=vdd}
T {80 uA fast, vsd,sat under 0.15 V at the input top} -700 -640 0 0 0.2 0.2 {}
T {two halves on either side of the quad's axis} -700 -620 0 0 0.2 0.2 {}
T {input quad, inn side} -700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -500 0 0 {name=M1A L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -530 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -720 -500 0 0 {name=l26 lab=inn}
C {lab_pin.sym} -680 -470 0 1 {name=l27 lab=n0}
C {lab_pin.sym} -680 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -500 0 0 {name=M1B L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -530 -530 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -570 -500 0 0 {name=l30 lab=inn}
C {lab_pin.sym} -530 -470 0 1 {name=l31 lab=n0}
C {lab_pin.sym} -530 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=M1C L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -420 -500 0 0 {name=l34 lab=inn}
C {lab_pin.sym} -380 -470 0 1 {name=l35 lab=n0}
C {lab_pin.sym} -380 -500 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -500 0 0 {name=M1D L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -530 0 1 {name=l37 lab=tail}
C {lab_pin.sym} -270 -500 0 0 {name=l38 lab=inn}
C {lab_pin.sym} -230 -470 0 1 {name=l39 lab=n0}
C {lab_pin.sym} -230 -500 0 1 {name=l40 lab=vdd}
T {four 68 um2 units a side, w/l 17 raises gm1 over the mirror and folding sources, for 1.5 mV sigma, wells on vdd} -700 -440 0 0 0.2 0.2 {}
T {input quad, inp side} -100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -500 0 0 {name=M2A L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -120 -500 0 0 {name=l42 lab=inp}
C {lab_pin.sym} -80 -470 0 1 {name=l43 lab=n2}
C {lab_pin.sym} -80 -500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -500 0 0 {name=M2B L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 -530 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 30 -500 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 70 -470 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 70 -500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M2C L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 180 -500 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 220 -470 0 1 {name=l51 lab=n2}
C {lab_pin.sym} 220 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -500 0 0 {name=M2D L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -530 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 330 -500 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 370 -470 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 370 -500 0 1 {name=l56 lab=vdd}
T {mirror load} -700 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -300 0 0 {name=M3 L=4 W=50 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l57 lab=n0}
C {lab_pin.sym} -620 -300 0 0 {name=l58 lab=ng}
C {lab_pin.sym} -580 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -580 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 0 {name=M4 L=4 W=50 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l61 lab=n2}
C {lab_pin.sym} -120 -300 0 0 {name=l62 lab=ng}
C {lab_pin.sym} -80 -270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l64 lab=vss}
T {200 um2 for offset and flicker noise, long for gain} -600 -240 0 0 0.2 0.2 {}
T {six fingers each, interdigitated A B B A for a common centroid} -600 -220 0 0 0.2 0.2 {}
T {gates on ng, drains held at n0 by the cascodes} -600 -215 0 0 0.2 0.2 {}
T {second stage} 500 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M7 L=1 W=845 nf=65 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 620 -670 0 1 {name=l67 lab=out}
C {lab_pin.sym} 620 -700 0 1 {name=l68 lab=vdd}
T {6.5 times m5, feeds the divider and m6} 640 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M6 L=1 W=340 nf=17 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l69 lab=out}
C {lab_pin.sym} 580 -300 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 620 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l72 lab=vss}
T {short for its gate load, width set for the output pole, since n1 no longer has to sit at v(n0)} 640 -290 0 0 0.2 0.2 {}
T {compensation} 900 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -700 0 0 {name=C1 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 0 {name=l73 lab=cz}
C {lab_pin.sym} 1000 -670 0 0 {name=l74 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -700 0 0 {name=C2 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 0 {name=l75 lab=cz}
C {lab_pin.sym} 1100 -670 0 0 {name=l76 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -700 0 0 {name=C3 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 0 {name=l77 lab=cz}
C {lab_pin.sym} 1200 -670 0 0 {name=l78 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=C4 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l79 lab=cz}
C {lab_pin.sym} 1300 -670 0 0 {name=l80 lab=out}
T {cc 2.4 pF, phase margin at fs_hot_low in the fast mode} 1000 -650 0 0 0.2 0.2 {}
T {four 17 um units, the generator's limit is 30 um; top plate on cz, metal 3 bottom plate on out} 1000 -630 0 0 0.2 0.2 {}
T {nulling resistor segments, isolated p-well on n1} 900 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MZ0 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l81 lab=cz}
C {lab_pin.sym} 880 -500 0 0 {name=l82 lab=vrz}
C {lab_pin.sym} 920 -470 0 1 {name=l83 lab=n1}
C {lab_pin.sym} 920 -500 0 1 {name=l84 lab=n1}
T {always on, 1/gm6 in the monitoring mode} 900 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MZ1 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l85 lab=cz}
C {lab_pin.sym} 1080 -500 0 0 {name=l86 lab=rzg}
C {lab_pin.sym} 1120 -470 0 1 {name=l87 lab=n1}
C {lab_pin.sym} 1120 -500 0 1 {name=l88 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -500 0 0 {name=MZ2 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -530 0 1 {name=l89 lab=cz}
C {lab_pin.sym} 1230 -500 0 0 {name=l90 lab=rzg}
C {lab_pin.sym} 1270 -470 0 1 {name=l91 lab=n1}
C {lab_pin.sym} 1270 -500 0 1 {name=l92 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MZ3 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l93 lab=cz}
C {lab_pin.sym} 1380 -500 0 0 {name=l94 lab=rzg}
C {lab_pin.sym} 1420 -470 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 1420 -500 0 1 {name=l96 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -500 0 0 {name=MZ4 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -530 0 1 {name=l97 lab=cz}
C {lab_pin.sym} 1530 -500 0 0 {name=l98 lab=rzg}
C {lab_pin.sym} 1570 -470 0 1 {name=l99 lab=n1}
C {lab_pin.sym} 1570 -500 0 1 {name=l100 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MZ5 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 1 {name=l101 lab=cz}
C {lab_pin.sym} 1080 -350 0 0 {name=l102 lab=rzg}
C {lab_pin.sym} 1120 -320 0 1 {name=l103 lab=n1}
C {lab_pin.sym} 1120 -350 0 1 {name=l104 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -350 0 0 {name=MZ6 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -380 0 1 {name=l105 lab=cz}
C {lab_pin.sym} 1230 -350 0 0 {name=l106 lab=rzg}
C {lab_pin.sym} 1270 -320 0 1 {name=l107 lab=n1}
C {lab_pin.sym} 1270 -350 0 1 {name=l108 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MZ7 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 1 {name=l109 lab=cz}
C {lab_pin.sym} 1380 -350 0 0 {name=l110 lab=rzg}
C {lab_pin.sym} 1420 -320 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 1420 -350 0 1 {name=l112 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -350 0 0 {name=MZ8 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -380 0 1 {name=l113 lab=cz}
C {lab_pin.sym} 1530 -350 0 0 {name=l114 lab=rzg}
C {lab_pin.sym} 1570 -320 0 1 {name=l115 lab=n1}
C {lab_pin.sym} 1570 -350 0 1 {name=l116 lab=n1}
T {eight switched in the fast mode, where gm6 is about nine times higher} 1100 -290 0 0 0.2 0.2 {}
T {segment gate switch} 900 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l117 lab=vrz}
C {lab_pin.sym} 880 -100 0 0 {name=l118 lab=rzen}
C {lab_pin.sym} 920 -70 0 1 {name=l119 lab=rzg}
C {lab_pin.sym} 920 -100 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MG2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l121 lab=vrz}
C {lab_pin.sym} 1080 -100 0 0 {name=l122 lab=rzen_b}
C {lab_pin.sym} 1120 -70 0 1 {name=l123 lab=rzg}
C {lab_pin.sym} 1120 -100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l125 lab=rzg}
C {lab_pin.sym} 1280 -100 0 0 {name=l126 lab=rzen_b}
C {lab_pin.sym} 1320 -70 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l128 lab=vss}
T {minimum size, only gate charge moves} 900 -40 0 0 0.2 0.2 {}
T {estimated wire loads, left out of the lvs netlist} -700 -100 0 0 0.3 0.3 {}
C {capa.sym} -600 -20 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} -600 -50 0 0 {name=l129 lab=tail}
C {lab_pin.sym} -600 10 0 0 {name=l130 lab=vdd}
C {capa.sym} -450 -20 0 0 {name=CW2 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} -450 -50 0 0 {name=l131 lab=n0}
C {lab_pin.sym} -450 10 0 0 {name=l132 lab=vss}
C {capa.sym} -300 -20 0 0 {name=CW3 m=1 value=25f lvs_ignore=open}
C {lab_pin.sym} -300 -50 0 0 {name=l133 lab=n1}
C {lab_pin.sym} -300 10 0 0 {name=l134 lab=vss}
C {capa.sym} -150 -20 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -150 -50 0 0 {name=l135 lab=out}
C {lab_pin.sym} -150 10 0 0 {name=l136 lab=vss}
C {capa.sym} 0 -20 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 -50 0 0 {name=l137 lab=cz}
C {lab_pin.sym} 0 10 0 0 {name=l138 lab=vss}
C {capa.sym} 150 -20 0 0 {name=CW6 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 150 -50 0 0 {name=l139 lab=n2}
C {lab_pin.sym} 150 10 0 0 {name=l140 lab=vss}
C {capa.sym} 300 -20 0 0 {name=CW7 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 300 -50 0 0 {name=l141 lab=ng}
C {lab_pin.sym} 300 10 0 0 {name=l142 lab=vss}
T {dummies of the layout} -700 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 200 0 0 {name=MDQ1 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 170 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -720 200 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} -680 230 0 1 {name=l145 lab=n0}
C {lab_pin.sym} -680 200 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 200 0 0 {name=MDQ2 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -530 170 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -570 200 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} -530 230 0 1 {name=l149 lab=n0}
C {lab_pin.sym} -530 200 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 200 0 0 {name=MDQ3 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} -420 200 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} -380 230 0 1 {name=l153 lab=n2}
C {lab_pin.sym} -380 200 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 200 0 0 {name=MDQ4 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -270 200 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} -230 230 0 1 {name=l157 lab=n2}
C {lab_pin.sym} -230 200 0 1 {name=l158 lab=vdd}
T {quad dummy, shares a drain with the row's end unit} -700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=MDM1 L=4 W=8.33 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l159 lab=n2}
C {lab_pin.sym} -120 200 0 0 {name=l160 lab=vss}
C {lab_pin.sym} -80 230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} -80 200 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 200 0 0 {name=MDM2 L=4 W=8.33 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 170 0 1 {name=l163 lab=n2}
C {lab_pin.sym} 30 200 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 70 230 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 70 200 0 1 {name=l166 lab=vss}
T {mirror end finger dummy, shares a drain with m4 on n2} -100 260 0 0 0.2 0.2 {}
