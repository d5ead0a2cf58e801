v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1120 -1000 -1020 -1000 {lab=vdd}
N -1020 -1000 -740 -1000 {lab=vdd}
N -740 -1000 -600 -1000 {lab=vdd}
N -600 -1000 20 -1000 {lab=vdd}
N 20 -1000 220 -1000 {lab=vdd}
N 220 -1000 840 -1000 {lab=vdd}
N 840 -1000 980 -1000 {lab=vdd}
N 980 -1000 1260 -1000 {lab=vdd}
N 1260 -1000 3220 -1000 {lab=vdd}
N -740 -870 -740 -1000 {lab=vdd}
N -600 -870 -600 -1000 {lab=vdd}
N 840 -870 840 -1000 {lab=vdd}
N 980 -870 980 -1000 {lab=vdd}
N -1120 -410 -1020 -410 {lab=vss}
N -1020 -410 1260 -410 {lab=vss}
N 1260 -410 1400 -410 {lab=vss}
N 1400 -410 1540 -410 {lab=vss}
N 1540 -410 1900 -410 {lab=vss}
N 1900 -410 3220 -410 {lab=vss}
N -460 -900 -320 -900 {lab=tail}
N -320 -900 -180 -900 {lab=tail}
N -180 -900 -40 -900 {lab=tail}
N -40 -900 20 -900 {lab=tail}
N 20 -900 220 -900 {lab=tail}
N 220 -900 280 -900 {lab=tail}
N 280 -900 420 -900 {lab=tail}
N 420 -900 560 -900 {lab=tail}
N 560 -900 700 -900 {lab=tail}
N -460 -870 -460 -900 {lab=tail}
N -320 -870 -320 -900 {lab=tail}
N -180 -870 -180 -900 {lab=tail}
N -40 -870 -40 -900 {lab=tail}
N 20 -940 20 -900 {lab=tail}
N 220 -940 220 -900 {lab=tail}
N 280 -870 280 -900 {lab=tail}
N 420 -870 420 -900 {lab=tail}
N 560 -870 560 -900 {lab=tail}
N 700 -870 700 -900 {lab=tail}
N 60 -970 120 -970 {lab=vbp}
N 120 -970 180 -970 {lab=vbp}
N -800 -780 -500 -780 {lab=inn}
N -500 -780 -360 -780 {lab=inn}
N -360 -780 -220 -780 {lab=inn}
N -220 -780 -80 -780 {lab=inn}
N -500 -840 -500 -780 {lab=inn}
N -360 -840 -360 -780 {lab=inn}
N -220 -840 -220 -780 {lab=inn}
N -80 -840 -80 -780 {lab=inn}
N 320 -780 460 -780 {lab=inp}
N 460 -780 600 -780 {lab=inp}
N 600 -780 740 -780 {lab=inp}
N 740 -780 1060 -780 {lab=inp}
N 740 -840 740 -780 {lab=inp}
N 600 -840 600 -780 {lab=inp}
N 460 -840 460 -780 {lab=inp}
N 320 -840 320 -780 {lab=inp}
N -740 -810 -740 -740 {lab=n0}
N -600 -810 -600 -740 {lab=n0}
N -460 -810 -460 -740 {lab=n0}
N -320 -810 -320 -740 {lab=n0}
N -180 -810 -180 -740 {lab=n0}
N -40 -810 -40 -740 {lab=n0}
N -740 -740 -600 -740 {lab=n0}
N -600 -740 -460 -740 {lab=n0}
N -460 -740 -320 -740 {lab=n0}
N -320 -740 -180 -740 {lab=n0}
N -180 -740 -40 -740 {lab=n0}
N -740 -740 -840 -740 {lab=n0}
N -840 -740 -840 -520 {lab=n0}
N -840 -520 -1020 -520 {lab=n0}
N 280 -810 280 -740 {lab=n2}
N 420 -810 420 -740 {lab=n2}
N 560 -810 560 -740 {lab=n2}
N 700 -810 700 -740 {lab=n2}
N 840 -810 840 -740 {lab=n2}
N 980 -810 980 -740 {lab=n2}
N 280 -740 420 -740 {lab=n2}
N 420 -740 560 -740 {lab=n2}
N 560 -740 700 -740 {lab=n2}
N 700 -740 840 -740 {lab=n2}
N 840 -740 980 -740 {lab=n2}
N 980 -740 1100 -740 {lab=n2}
N 1100 -740 1100 -520 {lab=n2}
N 1100 -520 1260 -520 {lab=n2}
N -1020 -940 -1020 -860 {lab=ng}
N -1020 -860 -1020 -630 {lab=ng}
N -1020 -570 -1020 -520 {lab=n0}
N -1020 -520 -1020 -470 {lab=n0}
N -880 -860 -880 -440 {lab=ng}
N -980 -440 -880 -440 {lab=ng}
N -880 -440 1220 -440 {lab=ng}
N 1260 -940 1260 -680 {lab=n1}
N 1260 -680 1260 -630 {lab=n1}
N 1260 -570 1260 -520 {lab=n2}
N 1260 -520 1260 -470 {lab=n2}
N 1260 -520 1400 -520 {lab=n2}
N 1400 -520 1540 -520 {lab=n2}
N 1400 -520 1400 -470 {lab=n2}
N 1540 -520 1540 -470 {lab=n2}
N 3220 -940 3220 -700 {lab=out}
N 3220 -700 3220 -640 {lab=out}
N 3220 -640 3220 -470 {lab=out}
N 3220 -640 3420 -640 {lab=out}
N 1440 -720 1440 -680 {lab=n1}
N 1560 -720 1560 -680 {lab=n1}
N 1680 -720 1680 -680 {lab=n1}
N 1800 -720 1800 -680 {lab=n1}
N 1920 -720 1920 -680 {lab=n1}
N 2040 -720 2040 -680 {lab=n1}
N 2160 -720 2160 -680 {lab=n1}
N 2280 -720 2280 -680 {lab=n1}
N 2400 -720 2400 -680 {lab=n1}
N 1440 -680 1560 -680 {lab=n1}
N 1560 -680 1680 -680 {lab=n1}
N 1680 -680 1800 -680 {lab=n1}
N 1800 -680 1920 -680 {lab=n1}
N 1920 -680 2040 -680 {lab=n1}
N 2040 -680 2160 -680 {lab=n1}
N 2160 -680 2280 -680 {lab=n1}
N 2280 -680 2400 -680 {lab=n1}
N 2400 -680 2440 -680 {lab=n1}
N 2440 -680 2440 -440 {lab=n1}
N 2440 -440 3180 -440 {lab=n1}
N 1440 -780 1440 -820 {lab=cz}
N 1560 -780 1560 -820 {lab=cz}
N 1680 -780 1680 -820 {lab=cz}
N 1800 -780 1800 -820 {lab=cz}
N 1920 -780 1920 -820 {lab=cz}
N 2040 -780 2040 -820 {lab=cz}
N 2160 -780 2160 -820 {lab=cz}
N 2280 -780 2280 -820 {lab=cz}
N 2400 -780 2400 -820 {lab=cz}
N 2580 -780 2580 -820 {lab=cz}
N 2740 -780 2740 -820 {lab=cz}
N 1440 -820 1560 -820 {lab=cz}
N 1560 -820 1680 -820 {lab=cz}
N 1680 -820 1800 -820 {lab=cz}
N 1800 -820 1920 -820 {lab=cz}
N 1920 -820 2040 -820 {lab=cz}
N 2040 -820 2160 -820 {lab=cz}
N 2160 -820 2280 -820 {lab=cz}
N 2280 -820 2400 -820 {lab=cz}
N 2400 -820 2580 -820 {lab=cz}
N 2580 -820 2740 -820 {lab=cz}
N 2580 -720 2580 -700 {lab=out}
N 2740 -720 2740 -700 {lab=out}
N 2900 -720 2900 -700 {lab=out}
N 3060 -720 3060 -700 {lab=out}
N 2580 -700 2740 -700 {lab=out}
N 2740 -700 2900 -700 {lab=out}
N 2900 -700 3060 -700 {lab=out}
N 3060 -700 3220 -700 {lab=out}
N 1520 -750 1520 -650 {lab=rzg}
N 1640 -750 1640 -650 {lab=rzg}
N 1760 -750 1760 -650 {lab=rzg}
N 1880 -750 1880 -650 {lab=rzg}
N 2000 -750 2000 -650 {lab=rzg}
N 2120 -750 2120 -650 {lab=rzg}
N 2240 -750 2240 -650 {lab=rzg}
N 2360 -750 2360 -650 {lab=rzg}
N 1520 -650 1640 -650 {lab=rzg}
N 1640 -650 1760 -650 {lab=rzg}
N 1760 -650 1880 -650 {lab=rzg}
N 1880 -650 1900 -650 {lab=rzg}
N 1900 -650 2000 -650 {lab=rzg}
N 2000 -650 2120 -650 {lab=rzg}
N 2120 -650 2240 -650 {lab=rzg}
N 2240 -650 2360 -650 {lab=rzg}
N 1900 -650 1900 -530 {lab=rzg}
N 1900 -530 1900 -470 {lab=rzg}
N 1640 -530 1860 -530 {lab=rzg}
N 1860 -530 1900 -530 {lab=rzg}
N 1640 -590 1760 -590 {lab=vrz}
N 1760 -590 1860 -590 {lab=vrz}
C {iopin.sym} -1120 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1120 -410 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 1060 -780 0 1 {name=l600 lab=g2}
C {lab_pin.sym} -800 -780 0 0 {name=l601 lab=g1}
C {opin.sym} 3420 -640 0 0 {name=p5 lab=out}
C {ipin.sym} -1160 -1250 0 0 {name=p6 lab=vbp}
C {ipin.sym} -1160 -1220 0 0 {name=p7 lab=vrz}
C {ipin.sym} -1160 -1190 0 0 {name=p8 lab=rzen}
C {ipin.sym} -1160 -1160 0 0 {name=p9 lab=rzen_b}
C {ipin.sym} -1160 -1130 0 0 {name=p10 lab=vcn}
C {ipin.sym} -1160 -1100 0 0 {name=p11 lab=vbb}
T {mirror cascodes and folding sources} -1100 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -600 0 1 {name=MC3 L=0.55 W=22 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -600 0 1 {name=l1 lab=vcn}
C {lab_pin.sym} -1020 -600 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -600 0 0 {name=MC4 L=0.55 W=22 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -600 0 0 {name=l3 lab=vcn}
C {lab_pin.sym} 1260 -600 0 1 {name=l4 lab=vss}
T {vcn holds n0 and n2 at 0.18 to 0.33 V, below vgs3, for the input bottom at fs} -1110 -615 0 1 0.2 0.2 {}
T {1 um fingers, the unit of the vcn diodes, at 2 uA a finger in the fast mode, l 0.55 for a clean model bin} -1110 -590 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -970 0 1 {name=MB3 L=8 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -970 0 1 {name=l6 lab=vbb}
C {lab_pin.sym} -1020 -970 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -970 0 0 {name=MB4 L=8 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 0 {name=l8 lab=vbb}
C {lab_pin.sym} 1260 -970 0 1 {name=l9 lab=vdd}
T {41 uA fast, 2 uA monitoring, equal so that i1 = i2 at balance} 1380 -990 0 0 0.2 0.2 {}
T {long and near 0.4 V overdrive, which keeps their mismatch and noise small at the input} 1380 -965 0 0 0.2 0.2 {}
T {tail} 20 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -970 0 1 {name=M5A L=1 W=65 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 120 -900 0 0 {name=l10 lab=tail}
C {lab_wire.sym} 120 -970 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -970 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -970 0 0 {name=M5B L=1 W=65 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l13 lab=vdd}
T {80 uA fast, vsd,sat under 0.15 V at the input top} 320 -990 0 0 0.2 0.2 {}
T {two halves on either side of the quad's axis} 320 -965 0 0 0.2 0.2 {}
T {input quad, inn side} -780 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -840 0 0 {name=M1A L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -300 -740 0 0 {name=l14 lab=n0}
C {lab_pin.sym} -460 -840 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -840 0 0 {name=M1B L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -840 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -840 0 0 {name=M1C L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -840 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -840 0 0 {name=M1D L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -840 0 1 {name=l18 lab=vdd}
T {four 68 um2 units a side, w/l 17 raises gm1 over the mirror and folding sources, for 1.5 mV sigma, wells on vdd} -780 -690 0 0 0.2 0.2 {}
T {input quad, inp side} 300 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -840 0 1 {name=M2A L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 540 -740 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 700 -840 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -840 0 1 {name=M2B L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -840 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -840 0 1 {name=M2C L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -840 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -840 0 1 {name=M2D L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -840 0 0 {name=l23 lab=vdd}
T {mirror load} -1000 -395 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -440 0 1 {name=M3 L=4 W=50 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 -440 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -440 0 0 {name=M4 L=4 W=50 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -440 0 1 {name=l25 lab=vss}
T {200 um2 for offset and flicker noise, long for gain} -1000 -355 0 0 0.2 0.2 {}
T {six fingers each, interdigitated A B B A for a common centroid} -1000 -335 0 0 0.2 0.2 {}
T {gates on ng, drains held at n0 by the cascodes} -1000 -315 0 0 0.2 0.2 {}
T {second stage} 3180 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -970 0 0 {name=M7 L=1 W=845 nf=65 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -970 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 3220 -970 0 1 {name=l27 lab=vdd}
T {6.5 times m5, feeds the divider and m6} 3340 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -440 0 0 {name=M6 L=1 W=340 nf=17 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -440 0 1 {name=l28 lab=vss}
T {short for its gate load, width set for the output pole, since n1 no longer has to sit at v(n0)} 3340 -450 0 0 0.2 0.2 {}
T {compensation} 2560 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -750 0 0 {name=C1 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 2480 -820 0 0 {name=l29 lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -750 0 0 {name=C2 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -750 0 0 {name=C3 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -750 0 0 {name=C4 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cc 2.4 pF at gain 2, 1.8 pF at gain 4, 1.2 pF at gain 8} 2560 -900 0 0 0.2 0.2 {}
T {four 17 um units, the generator's limit is 30 um; top plate on cz, metal 3 bottom plate on out} 2560 -875 0 0 0.2 0.2 {}
T {nulling resistor segments, isolated p-well on n1} 1400 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -750 0 0 {name=MZ0 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -750 0 0 {name=l31 lab=vrz}
C {lab_pin.sym} 1440 -750 0 1 {name=l32 lab=n1}
T {always on, 1/gm6 in the monitoring mode} 1400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -750 0 0 {name=MZ1 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -750 0 1 {name=l33 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -750 0 0 {name=MZ2 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -750 0 1 {name=l34 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -750 0 0 {name=MZ3 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -750 0 1 {name=l35 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -750 0 0 {name=MZ4 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -750 0 1 {name=l36 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -750 0 0 {name=MZ5 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -750 0 1 {name=l37 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -750 0 0 {name=MZ6 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -750 0 1 {name=l38 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -750 0 0 {name=MZ7 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -750 0 1 {name=l39 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -750 0 0 {name=MZ8 L=0.5 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -750 0 1 {name=l40 lab=n1}
T {eight switched in the fast mode, where gm6 is about nine times higher} 1400 -875 0 0 0.2 0.2 {}
T {segment gate switch} 1980 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -560 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1760 -590 0 0 {name=l41 lab=vrz}
C {lab_pin.sym} 1600 -560 0 0 {name=l42 lab=rzen}
C {lab_pin.sym} 1640 -560 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -560 0 0 {name=MG2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -560 0 0 {name=l44 lab=rzen_b}
C {lab_pin.sym} 1860 -560 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -440 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1990 -650 0 0 {name=l46 lab=rzg}
C {lab_pin.sym} 1860 -440 0 0 {name=l47 lab=rzen_b}
C {lab_pin.sym} 1900 -440 0 1 {name=l48 lab=vss}
T {minimum size, only gate charge moves} 1980 -580 0 0 0.2 0.2 {}
T {estimated wire loads, left out of the lvs netlist} -1040 -260 0 0 0.3 0.3 {}
C {capa.sym} -1000 -160 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} -1000 -190 0 0 {name=l49 lab=tail}
C {lab_pin.sym} -1000 -130 0 0 {name=l50 lab=vdd}
C {capa.sym} -850 -160 0 0 {name=CW2 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} -850 -190 0 0 {name=l51 lab=n0}
C {lab_pin.sym} -850 -130 0 0 {name=l52 lab=vss}
C {capa.sym} -700 -160 0 0 {name=CW3 m=1 value=25f lvs_ignore=open}
C {lab_pin.sym} -700 -190 0 0 {name=l53 lab=n1}
C {lab_pin.sym} -700 -130 0 0 {name=l54 lab=vss}
C {capa.sym} -550 -160 0 0 {name=CW4 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -550 -190 0 0 {name=l55 lab=out}
C {lab_pin.sym} -550 -130 0 0 {name=l56 lab=vss}
C {capa.sym} -400 -160 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -400 -190 0 0 {name=l57 lab=cz}
C {lab_pin.sym} -400 -130 0 0 {name=l58 lab=vss}
C {capa.sym} -250 -160 0 0 {name=CW6 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} -250 -190 0 0 {name=l59 lab=n2}
C {lab_pin.sym} -250 -130 0 0 {name=l60 lab=vss}
C {capa.sym} -100 -160 0 0 {name=CW7 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} -100 -190 0 0 {name=l61 lab=ng}
C {lab_pin.sym} -100 -130 0 0 {name=l62 lab=vss}
T {dummies of the layout} -780 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -840 0 0 {name=MDQ1 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -840 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -740 -840 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -840 0 0 {name=MDQ2 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -640 -840 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -600 -840 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -840 0 1 {name=MDQ3 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -840 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 840 -840 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -840 0 1 {name=MDQ4 L=2 W=34 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -840 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 -840 0 0 {name=l70 lab=vdd}
T {quad dummy, shares a drain with the row's end unit} -780 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -440 0 0 {name=MDM1 L=4 W=8.33 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -440 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1400 -440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -440 0 0 {name=MDM2 L=4 W=8.33 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -440 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1540 -440 0 1 {name=l74 lab=vss}
T {mirror end finger dummy, shares a drain with m4 on n2} 1360 -380 0 0 0.2 0.2 {}
T {slew boosters} 300 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSB3 L=0.5 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l75 lab=n0}
C {lab_pin.sym} 320 -270 0 1 {name=l76 lab=d3}
C {lab_pin.sym} 280 -300 0 0 {name=l77 lab=rzen}
C {lab_pin.sym} 320 -300 0 1 {name=l78 lab=n0}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MSB4 L=0.5 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l79 lab=n2}
C {lab_pin.sym} 580 -270 0 1 {name=l80 lab=d4}
C {lab_pin.sym} 540 -300 0 0 {name=l81 lab=rzen}
C {lab_pin.sym} 580 -300 0 1 {name=l82 lab=n2}
T {gates on rzen, low in the monitoring mode only: off while n2 sits at 0.18 to 0.33 V, on once mc4 cuts off and n2 rises} 660 -330 0 0 0.2 0.2 {}
T {in the fast mode ng reaches 0.71 V, and a gate on vss would conduct from it and move the offset} 660 -305 0 0 0.2 0.2 {}
T {w 24 keeps the falling slew above half the rising one at fs_hot_low, 4 um fingers of l 0.5 in a clean model bin} 660 -280 0 0 0.2 0.2 {}
T {msb3 mirrors msb4 on n0 and d3 for a symmetric first stage, wells on their sources, each on its own cascode} 660 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 -780 0 1 {name=l500 lab=cz3}
C {lab_pin.sym} 3060 -780 0 1 {name=l501 lab=cz4}
C {ipin.sym} -1160 -1070 0 0 {name=p12 lab=cc3}
C {ipin.sym} -1160 -1040 0 0 {name=p13 lab=cc3_b}
C {ipin.sym} -1160 -1010 0 0 {name=p14 lab=cc4}
C {ipin.sym} -1160 -980 0 0 {name=p15 lab=cc4_b}
T {cc unit switches} 2560 -360 0 0 0.3 0.3 {}
T {series switches on the cz side near v(n1), wide enough that ron adds at most 15% to rz in the fast mode} 2560 -330 0 0 0.2 0.2 {}
T {an unused unit is parked on out by a transmission gate, so its plate never floats, it leaves the miller path} 2560 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -220 0 0 {name=MS3 L=0.15 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -250 0 1 {name=l502 lab=cz}
C {lab_pin.sym} 2620 -190 0 1 {name=l503 lab=cz3}
C {lab_pin.sym} 2580 -220 0 0 {name=l504 lab=cc3}
C {lab_pin.sym} 2620 -220 0 1 {name=l505 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -220 0 0 {name=MK3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 1 {name=l506 lab=cz3}
C {lab_pin.sym} 2780 -190 0 1 {name=l507 lab=out}
C {lab_pin.sym} 2740 -220 0 0 {name=l508 lab=cc3_b}
C {lab_pin.sym} 2780 -220 0 1 {name=l509 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -220 0 0 {name=MS4 L=0.15 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -250 0 1 {name=l510 lab=cz}
C {lab_pin.sym} 2940 -190 0 1 {name=l511 lab=cz4}
C {lab_pin.sym} 2900 -220 0 0 {name=l512 lab=cc4}
C {lab_pin.sym} 2940 -220 0 1 {name=l513 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -220 0 0 {name=MK4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -250 0 1 {name=l514 lab=cz4}
C {lab_pin.sym} 3100 -190 0 1 {name=l515 lab=out}
C {lab_pin.sym} 3060 -220 0 0 {name=l516 lab=cc4_b}
C {lab_pin.sym} 3100 -220 0 1 {name=l517 lab=vss}
T {and parking it moves no charge into out; parked on n1 it would stay in the miller path} 2560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -100 0 0 {name=MKP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -130 0 1 {name=l900 lab=out}
C {lab_pin.sym} 2780 -70 0 1 {name=l901 lab=cz3}
C {lab_pin.sym} 2740 -100 0 0 {name=l902 lab=cc3}
C {lab_pin.sym} 2780 -100 0 1 {name=l903 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -100 0 0 {name=MKP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 1 {name=l904 lab=out}
C {lab_pin.sym} 3100 -70 0 1 {name=l905 lab=cz4}
C {lab_pin.sym} 3060 -100 0 0 {name=l906 lab=cc4}
C {lab_pin.sym} 3100 -100 0 1 {name=l907 lab=vdd}
T {half-size dummies on cz take back the series switches' channel charge as they open} 2560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MD3 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l908 lab=cz}
C {lab_pin.sym} 2620 -70 0 1 {name=l909 lab=cz}
C {lab_pin.sym} 2580 -100 0 0 {name=l910 lab=cc3_b}
C {lab_pin.sym} 2620 -100 0 1 {name=l911 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -100 0 0 {name=MD4 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -130 0 1 {name=l912 lab=cz}
C {lab_pin.sym} 2940 -70 0 1 {name=l913 lab=cz}
C {lab_pin.sym} 2900 -100 0 0 {name=l914 lab=cc4_b}
C {lab_pin.sym} 2940 -100 0 1 {name=l915 lab=vss}
C {ipin.sym} -1160 -950 0 0 {name=p3 lab=inp}
C {ipin.sym} -1160 -920 0 0 {name=p4 lab=inn}
C {ipin.sym} -1160 -890 0 0 {name=p16 lab=cha}
C {ipin.sym} -1160 -860 0 0 {name=p17 lab=chb}
C {lab_pin.sym} -1020 -860 0 0 {name=l602 lab=d3}
C {lab_pin.sym} -880 -860 0 1 {name=l603 lab=ng}
C {lab_pin.sym} 1260 -680 0 0 {name=l604 lab=d4}
C {lab_pin.sym} 1440 -680 0 1 {name=l605 lab=n1}
T {choppers} -1000 60 0 0 0.3 0.3 {}
T {cha on: inn to g1 (m1), inp to g2 (m2), d3 to ng, d4 to n1; chb on: the reverse} -1000 90 0 0 0.2 0.2 {}
T {the pair, mirror, cascodes, boosters and folding sources lie between them; m6, rz and cc keep their polarity} -1000 110 0 0 0.2 0.2 {}
T {input: nf 2 with inn or inp on the shared drain, the least junction on inn; ron under 1% of the 1 kohm source} -1000 320 0 0 0.2 0.2 {}
T {output: ron with the gate lines' 2 to 3 pF puts the pole above ten times the fast crossover; no dc current flows} -400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=MIA1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 170 0 1 {name=lc1 lab=inn}
C {lab_pin.sym} -980 230 0 1 {name=lc2 lab=g1}
C {lab_pin.sym} -1020 200 0 0 {name=lc3 lab=cha}
C {lab_pin.sym} -980 200 0 1 {name=lc4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -860 200 0 0 {name=MIB2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -840 170 0 1 {name=lc5 lab=inn}
C {lab_pin.sym} -840 230 0 1 {name=lc6 lab=g2}
C {lab_pin.sym} -880 200 0 0 {name=lc7 lab=chb}
C {lab_pin.sym} -840 200 0 1 {name=lc8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -720 200 0 0 {name=MIA2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 170 0 1 {name=lc9 lab=inp}
C {lab_pin.sym} -700 230 0 1 {name=lc10 lab=g2}
C {lab_pin.sym} -740 200 0 0 {name=lc11 lab=cha}
C {lab_pin.sym} -700 200 0 1 {name=lc12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -580 200 0 0 {name=MIB1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 170 0 1 {name=lc13 lab=inp}
C {lab_pin.sym} -560 230 0 1 {name=lc14 lab=g1}
C {lab_pin.sym} -600 200 0 0 {name=lc15 lab=chb}
C {lab_pin.sym} -560 200 0 1 {name=lc16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MOA3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=lc17 lab=d3}
C {lab_pin.sym} -380 230 0 1 {name=lc18 lab=ng}
C {lab_pin.sym} -420 200 0 0 {name=lc19 lab=cha}
C {lab_pin.sym} -380 200 0 1 {name=lc20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 200 0 0 {name=MOB4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 170 0 1 {name=lc21 lab=d4}
C {lab_pin.sym} -240 230 0 1 {name=lc22 lab=ng}
C {lab_pin.sym} -280 200 0 0 {name=lc23 lab=chb}
C {lab_pin.sym} -240 200 0 1 {name=lc24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=MOA4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=lc25 lab=d4}
C {lab_pin.sym} -100 230 0 1 {name=lc26 lab=n1}
C {lab_pin.sym} -140 200 0 0 {name=lc27 lab=cha}
C {lab_pin.sym} -100 200 0 1 {name=lc28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 200 0 0 {name=MOB3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 170 0 1 {name=lc29 lab=d3}
C {lab_pin.sym} 40 230 0 1 {name=lc30 lab=n1}
C {lab_pin.sym} 0 200 0 0 {name=lc31 lab=chb}
C {lab_pin.sym} 40 200 0 1 {name=lc32 lab=vss}
C {capa.sym} 50 -160 0 0 {name=CW8 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 50 -190 0 0 {name=l606 lab=d3}
C {lab_pin.sym} 50 -130 0 0 {name=l607 lab=vss}
C {capa.sym} 200 -160 0 0 {name=CW9 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 200 -190 0 0 {name=l608 lab=d4}
C {lab_pin.sym} 200 -130 0 0 {name=l609 lab=vss}
