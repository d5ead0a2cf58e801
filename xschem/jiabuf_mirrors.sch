v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=iref}
C {ipin.sym} -900 -610 0 0 {name=p4 lab=fast}
C {opin.sym} -900 -580 0 0 {name=p5 lab=vbp}
C {opin.sym} -900 -550 0 0 {name=p6 lab=vrz}
C {opin.sym} -900 -520 0 0 {name=p7 lab=rzen}
C {opin.sym} -900 -490 0 0 {name=p8 lab=rzen_b}
C {opin.sym} -900 -460 0 0 {name=p9 lab=vcn}
C {opin.sym} -900 -430 0 0 {name=p10 lab=vbb}
T {reference input} -700 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=vss}
T {takes the 4 uA iref, long for matching} -600 -240 0 0 0.2 0.2 {}
T {vbp segments, gates never switched} -400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MS0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -280 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -300 0 1 {name=l8 lab=vss}
T {always on, 2 uA} -300 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -330 0 1 {name=l9 lab=dsw}
C {lab_pin.sym} -170 -300 0 0 {name=l10 lab=iref}
C {lab_pin.sym} -130 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -130 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=dsw}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=MS3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l17 lab=dsw}
C {lab_pin.sym} 130 -300 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 170 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MS4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=dsw}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=MS5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -330 0 1 {name=l25 lab=dsw}
C {lab_pin.sym} 430 -300 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 470 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 470 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MS6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l29 lab=dsw}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=MS7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l33 lab=dsw}
C {lab_pin.sym} 730 -300 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 770 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 770 -300 0 1 {name=l36 lab=vss}
T {seven more in the fast mode, k = 8} -150 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=MSW L=0.18 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 280 -480 0 0 {name=l38 lab=rzen}
C {lab_pin.sym} 320 -450 0 1 {name=l39 lab=dsw}
C {lab_pin.sym} 320 -480 0 1 {name=l40 lab=vss}
T {drain switch, keeps the gate line still at mode changes} 340 -470 0 0 0.2 0.2 {}
T {vbp diode} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -700 0 0 {name=MP0 L=1 W=26 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -320 -700 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} -280 -670 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} -280 -700 0 1 {name=l44 lab=vdd}
T {m5 and m7 units, 0.15 V overdrive at 16 uA} -300 -640 0 0 0.2 0.2 {}
T {rz replica} 900 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MS8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l45 lab=vbr}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 920 -270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=vss}
T {mode-independent 2 uA} 900 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 -700 0 0 {name=l50 lab=vbr}
C {lab_pin.sym} 920 -670 0 1 {name=l51 lab=vbr}
C {lab_pin.sym} 920 -700 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 -700 0 0 {name=l54 lab=vbr}
C {lab_pin.sym} 1120 -670 0 1 {name=l55 lab=vrz}
C {lab_pin.sym} 1120 -700 0 1 {name=l56 lab=vdd}
T {fixed current sets the segment overdrive} 1140 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -550 0 0 {name=MTOP L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -580 0 1 {name=l57 lab=vrz}
C {lab_pin.sym} 1080 -550 0 0 {name=l58 lab=vrz}
C {lab_pin.sym} 1120 -520 0 1 {name=l59 lab=n1r}
C {lab_pin.sym} 1120 -550 0 1 {name=l60 lab=n1r}
T {a segment's length, isolated p-well on its source} 1140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MP3 L=1 W=52 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 -700 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1420 -670 0 1 {name=l63 lab=n1r}
C {lab_pin.sym} 1420 -700 0 1 {name=l64 lab=vdd}
T {scales with the mode like i6} 1440 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=MBOT L=1 W=21 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l65 lab=n1r}
C {lab_pin.sym} 1380 -400 0 0 {name=l66 lab=n1r}
C {lab_pin.sym} 1420 -370 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=l68 lab=vss}
T {m6 copy at m6 density, gives v(n1)} 1440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -550 0 0 {name=C1A W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 -580 0 0 {name=l162 lab=vrz}
C {lab_pin.sym} 1700 -520 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -550 0 0 {name=C1B W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -580 0 0 {name=l164 lab=vrz}
C {lab_pin.sym} 1800 -520 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -550 0 0 {name=C1C W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -580 0 0 {name=l166 lab=vrz}
C {lab_pin.sym} 1900 -520 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -550 0 0 {name=C1D W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 -580 0 0 {name=l168 lab=vrz}
C {lab_pin.sym} 2000 -520 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -550 0 0 {name=C1E W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -580 0 0 {name=l170 lab=vrz}
C {lab_pin.sym} 2100 -520 0 0 {name=l171 lab=vss}
T {8.7 pF, ten times the gates of the eight switched segments, in units under the 30 um limit} 1720 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -300 0 0 {name=C2A W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -750 -330 0 0 {name=l172 lab=iref}
C {lab_pin.sym} -750 -270 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -300 0 0 {name=C2B W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -650 -330 0 0 {name=l174 lab=iref}
C {lab_pin.sym} -650 -270 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -300 0 0 {name=C2C W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -550 -330 0 0 {name=l176 lab=iref}
C {lab_pin.sym} -550 -270 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -300 0 0 {name=C2D W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -450 -330 0 0 {name=l228 lab=iref}
C {lab_pin.sym} -450 -270 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 -300 0 0 {name=C2E W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -350 -330 0 0 {name=l230 lab=iref}
C {lab_pin.sym} -350 -270 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -300 0 0 {name=C2F W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -250 -330 0 0 {name=l232 lab=iref}
C {lab_pin.sym} -250 -270 0 0 {name=l233 lab=vss}
T {8 pF holds the gate line when the drain switches move} -900 -230 0 0 0.2 0.2 {}
T {folding source bias} 2000 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1100 0 0 {name=MPB L=8 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1130 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 2080 -1100 0 0 {name=l121 lab=vbb}
C {lab_pin.sym} 2120 -1070 0 1 {name=l122 lab=vbb}
C {lab_pin.sym} 2120 -1100 0 1 {name=l123 lab=vdd}
T {half of mb3} 2140 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -950 0 0 {name=MSB0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -980 0 1 {name=l124 lab=vbb}
C {lab_pin.sym} 2080 -950 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 2120 -920 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2120 -950 0 1 {name=l127 lab=vss}
T {always on, 1 uA} 2100 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -1100 0 0 {name=MSWB L=0.18 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -1130 0 1 {name=l128 lab=vbb}
C {lab_pin.sym} 2330 -1100 0 0 {name=l129 lab=rzen}
C {lab_pin.sym} 2370 -1070 0 1 {name=l130 lab=dswb}
C {lab_pin.sym} 2370 -1100 0 1 {name=l131 lab=vss}
T {drain switch as for vbp} 2390 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -950 0 0 {name=MSB1 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -980 0 1 {name=l132 lab=dswb}
C {lab_pin.sym} 2380 -950 0 0 {name=l133 lab=iref}
C {lab_pin.sym} 2420 -920 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2420 -950 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -950 0 0 {name=MSB2 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -980 0 1 {name=l136 lab=dswb}
C {lab_pin.sym} 2530 -950 0 0 {name=l137 lab=iref}
C {lab_pin.sym} 2570 -920 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2570 -950 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -950 0 0 {name=MSB3 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -980 0 1 {name=l140 lab=dswb}
C {lab_pin.sym} 2680 -950 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 2720 -920 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2720 -950 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -950 0 0 {name=MSB4 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -980 0 1 {name=l144 lab=dswb}
C {lab_pin.sym} 2830 -950 0 0 {name=l145 lab=iref}
C {lab_pin.sym} 2870 -920 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2870 -950 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -950 0 0 {name=MSB5 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -980 0 1 {name=l148 lab=dswb}
C {lab_pin.sym} 2980 -950 0 0 {name=l149 lab=iref}
C {lab_pin.sym} 3020 -920 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 3020 -950 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -950 0 0 {name=MSB6 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3170 -980 0 1 {name=l152 lab=dswb}
C {lab_pin.sym} 3130 -950 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 3170 -920 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3170 -950 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -950 0 0 {name=MSB7 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -980 0 1 {name=l156 lab=dswb}
C {lab_pin.sym} 3280 -950 0 0 {name=l157 lab=iref}
C {lab_pin.sym} 3320 -920 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 3320 -950 0 1 {name=l159 lab=vss}
T {seven more in the fast mode, 22 uA in all} 2400 -890 0 0 0.2 0.2 {}
T {cascode gate} 2000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MPC L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l100 lab=vbr}
C {lab_pin.sym} 2120 -670 0 1 {name=l101 lab=vcn}
C {lab_pin.sym} 2120 -700 0 1 {name=l102 lab=vdd}
T {mode-independent 2 uA} 2140 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -550 0 0 {name=MCRA L=0.55 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -580 0 1 {name=l103 lab=vcn}
C {lab_pin.sym} 2080 -550 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 2120 -520 0 1 {name=l105 lab=vcs}
C {lab_pin.sym} 2120 -550 0 1 {name=l106 lab=vss}
T {one cascode finger, at the cascode density in the fast mode} 2140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 -550 0 0 {name=MCRB L=0.55 W=21 nf=21 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 -580 0 1 {name=l107 lab=vcn}
C {lab_pin.sym} 2330 -550 0 0 {name=l108 lab=vcn}
C {lab_pin.sym} 2370 -520 0 1 {name=l109 lab=vcb}
C {lab_pin.sym} 2370 -550 0 1 {name=l110 lab=vss}
T {twenty-one more in the monitoring mode, the ratio of vbb keeps the density} 2390 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -400 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -430 0 1 {name=l111 lab=vcb}
C {lab_pin.sym} 2330 -400 0 0 {name=l112 lab=rzen_b}
C {lab_pin.sym} 2370 -370 0 1 {name=l113 lab=vcs}
C {lab_pin.sym} 2370 -400 0 1 {name=l114 lab=vss}
T {source side, where its gate has 1.3 V of drive} 2390 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -400 0 0 {name=RC L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l115 lab=vcs}
C {lab_pin.sym} 2100 -370 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2080 -400 0 0 {name=l117 lab=vss}
T {about 0.3 V at 2 uA, the level of n0 and n2} 2120 -360 0 0 0.2 0.2 {}
T {mode buffers} -400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -20 0 0 {name=MPD L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -50 0 1 {name=l71 lab=fast}
C {lab_pin.sym} -620 -20 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -580 10 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -580 -20 0 1 {name=l74 lab=vss}
T {weak pull-down, a floating pin gives the monitoring mode} -600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MI1P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l76 lab=fast}
C {lab_pin.sym} -280 -70 0 1 {name=l77 lab=rzen_b}
C {lab_pin.sym} -280 -100 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MI1N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l79 lab=rzen_b}
C {lab_pin.sym} -320 50 0 0 {name=l80 lab=fast}
C {lab_pin.sym} -280 80 0 1 {name=l81 lab=vss}
C {lab_pin.sym} -280 50 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MI2P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l84 lab=rzen_b}
C {lab_pin.sym} -80 -70 0 1 {name=l85 lab=rzen}
C {lab_pin.sym} -80 -100 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 50 0 0 {name=MI2N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=l87 lab=rzen}
C {lab_pin.sym} -120 50 0 0 {name=l88 lab=rzen_b}
C {lab_pin.sym} -80 80 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -80 50 0 1 {name=l90 lab=vss}
T {estimated wire loads, left out of the lvs netlist} 300 -100 0 0 0.3 0.3 {}
C {capa.sym} 400 -20 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 400 -50 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 400 10 0 0 {name=l92 lab=vss}
C {capa.sym} 550 -20 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 550 -50 0 0 {name=l93 lab=dsw}
C {lab_pin.sym} 550 10 0 0 {name=l94 lab=vss}
C {capa.sym} 700 -20 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 700 -50 0 0 {name=l95 lab=n1r}
C {lab_pin.sym} 700 10 0 0 {name=l96 lab=vss}
C {capa.sym} 850 -20 0 0 {name=CW4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 850 -50 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 850 10 0 0 {name=l119 lab=vss}
C {capa.sym} 1000 -20 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1000 -50 0 0 {name=l160 lab=dswb}
C {lab_pin.sym} 1000 10 0 0 {name=l161 lab=vss}
T {fast-mode vbp boost} -400 -1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1200 0 0 {name=MP0X L=1 W=78 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1230 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} -320 -1200 0 0 {name=l185 lab=vbp}
C {lab_pin.sym} -280 -1170 0 1 {name=l186 lab=dx}
C {lab_pin.sym} -280 -1200 0 1 {name=l187 lab=vdd}
T {three times mp0 at its density, so vbp is unchanged and its conductance four times higher} -300 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -1200 0 0 {name=MSWD L=0.18 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -1230 0 1 {name=l188 lab=dx}
C {lab_pin.sym} -120 -1200 0 0 {name=l189 lab=rzen}
C {lab_pin.sym} -80 -1170 0 1 {name=l190 lab=vbp}
C {lab_pin.sym} -80 -1200 0 1 {name=l191 lab=vss}
T {opens the extra diode in the monitoring mode} -100 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1200 0 0 {name=MS9 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1230 0 1 {name=l192 lab=dsx}
C {lab_pin.sym} 80 -1200 0 0 {name=l193 lab=iref}
C {lab_pin.sym} 120 -1170 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 120 -1200 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -1200 0 0 {name=MS10 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -1230 0 1 {name=l196 lab=dsx}
C {lab_pin.sym} 230 -1200 0 0 {name=l197 lab=iref}
C {lab_pin.sym} 270 -1170 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 270 -1200 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1200 0 0 {name=MS11 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1230 0 1 {name=l200 lab=dsx}
C {lab_pin.sym} 380 -1200 0 0 {name=l201 lab=iref}
C {lab_pin.sym} 420 -1170 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 420 -1200 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -1200 0 0 {name=MS12 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -1230 0 1 {name=l204 lab=dsx}
C {lab_pin.sym} 530 -1200 0 0 {name=l205 lab=iref}
C {lab_pin.sym} 570 -1170 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 570 -1200 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1200 0 0 {name=MS13 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1230 0 1 {name=l208 lab=dsx}
C {lab_pin.sym} 680 -1200 0 0 {name=l209 lab=iref}
C {lab_pin.sym} 720 -1170 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 720 -1200 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -1200 0 0 {name=MS14 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -1230 0 1 {name=l212 lab=dsx}
C {lab_pin.sym} 830 -1200 0 0 {name=l213 lab=iref}
C {lab_pin.sym} 870 -1170 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 870 -1200 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MS15 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l216 lab=dsx}
C {lab_pin.sym} 980 -1200 0 0 {name=l217 lab=iref}
C {lab_pin.sym} 1020 -1170 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1020 -1200 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -1200 0 0 {name=MS16 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -1230 0 1 {name=l220 lab=dsx}
C {lab_pin.sym} 1130 -1200 0 0 {name=l221 lab=iref}
C {lab_pin.sym} 1170 -1170 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1170 -1200 0 1 {name=l223 lab=vss}
T {three times the vbp segments, in 2 um fingers like theirs so the density matches} 100 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1200 0 0 {name=MSWX L=0.18 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 1 {name=l224 lab=vbp}
C {lab_pin.sym} 1380 -1200 0 0 {name=l225 lab=rzen}
C {lab_pin.sym} 1420 -1170 0 1 {name=l226 lab=dsx}
C {lab_pin.sym} 1420 -1200 0 1 {name=l227 lab=vss}
T {drain switch of the boost segments} 1400 -1140 0 0 0.2 0.2 {}
