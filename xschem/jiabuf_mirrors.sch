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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -550 0 0 {name=C1 W=66 L=66 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 -580 0 0 {name=l69 lab=vrz}
C {lab_pin.sym} 1700 -520 0 0 {name=l70 lab=vss}
T {8.7 pF, ten times the gates of the eight switched segments} 1720 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -300 0 0 {name=C2 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -750 -330 0 0 {name=l97 lab=iref}
C {lab_pin.sym} -750 -270 0 0 {name=l98 lab=vss}
T {4 pF holds the gate line when the drain switch moves} -900 -230 0 0 0.2 0.2 {}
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
