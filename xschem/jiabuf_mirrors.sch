v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1250 -660 -1150 -660 {lab=iref}
N -1150 -630 -1150 -660 {lab=iref}
N -1010 -630 -1010 -660 {lab=iref}
N -870 -630 -870 -660 {lab=iref}
N -730 -630 -730 -660 {lab=iref}
N -590 -630 -590 -660 {lab=iref}
N -450 -630 -450 -660 {lab=iref}
N -1150 -660 -1010 -660 {lab=iref}
N -1010 -660 -870 -660 {lab=iref}
N -870 -660 -730 -660 {lab=iref}
N -730 -660 -590 -660 {lab=iref}
N -590 -660 -450 -660 {lab=iref}
N -450 -660 -340 -660 {lab=iref}
N -280 -630 -280 -660 {lab=iref}
N -280 -660 -340 -660 {lab=iref}
N -340 -660 -340 -600 {lab=iref}
N -340 -600 -320 -600 {lab=iref}
N -320 -600 -320 -530 {lab=iref}
N -20 -600 -20 -530 {lab=iref}
N 120 -600 120 -530 {lab=iref}
N 260 -600 260 -530 {lab=iref}
N 400 -600 400 -530 {lab=iref}
N 540 -600 540 -530 {lab=iref}
N 680 -600 680 -530 {lab=iref}
N 820 -600 820 -530 {lab=iref}
N 960 -600 960 -530 {lab=iref}
N 1100 -600 1100 -530 {lab=iref}
N 1240 -600 1240 -530 {lab=iref}
N 1380 -600 1380 -530 {lab=iref}
N 1520 -600 1520 -530 {lab=iref}
N 1660 -600 1660 -530 {lab=iref}
N 1800 -600 1800 -530 {lab=iref}
N 1940 -600 1940 -530 {lab=iref}
N 2080 -600 2080 -530 {lab=iref}
N 2220 -600 2220 -530 {lab=iref}
N -320 -530 -20 -530 {lab=iref}
N -20 -530 120 -530 {lab=iref}
N 120 -530 260 -530 {lab=iref}
N 260 -530 400 -530 {lab=iref}
N 400 -530 540 -530 {lab=iref}
N 540 -530 680 -530 {lab=iref}
N 680 -530 820 -530 {lab=iref}
N 820 -530 960 -530 {lab=iref}
N 960 -530 1100 -530 {lab=iref}
N 1100 -530 1240 -530 {lab=iref}
N 1240 -530 1380 -530 {lab=iref}
N 1380 -530 1520 -530 {lab=iref}
N 1520 -530 1660 -530 {lab=iref}
N 1660 -530 1800 -530 {lab=iref}
N 1800 -530 1940 -530 {lab=iref}
N 1940 -530 2080 -530 {lab=iref}
N 2080 -530 2220 -530 {lab=iref}
N 20 -940 20 -920 {lab=vbp}
N 20 -920 20 -850 {lab=vbp}
N 20 -850 20 -630 {lab=vbp}
N -20 -970 -20 -920 {lab=vbp}
N -20 -920 20 -920 {lab=vbp}
N -150 -850 20 -850 {lab=vbp}
N 20 -850 160 -850 {lab=vbp}
N 160 -850 220 -850 {lab=vbp}
N 220 -850 320 -850 {lab=vbp}
N 320 -850 1140 -850 {lab=vbp}
N 160 -850 160 -810 {lab=vbp}
N 1140 -850 1140 -810 {lab=vbp}
N 320 -940 320 -910 {lab=dx}
N 280 -970 220 -970 {lab=vbp}
N 220 -970 220 -850 {lab=vbp}
N 160 -750 160 -700 {lab=dsw}
N 160 -630 160 -700 {lab=dsw}
N 300 -630 300 -700 {lab=dsw}
N 440 -630 440 -700 {lab=dsw}
N 580 -630 580 -700 {lab=dsw}
N 720 -630 720 -700 {lab=dsw}
N 860 -630 860 -700 {lab=dsw}
N 1000 -630 1000 -700 {lab=dsw}
N 160 -700 300 -700 {lab=dsw}
N 300 -700 440 -700 {lab=dsw}
N 440 -700 580 -700 {lab=dsw}
N 580 -700 720 -700 {lab=dsw}
N 720 -700 860 -700 {lab=dsw}
N 860 -700 1000 -700 {lab=dsw}
N 1140 -750 1140 -700 {lab=dsx}
N 1140 -630 1140 -700 {lab=dsx}
N 1280 -630 1280 -700 {lab=dsx}
N 1420 -630 1420 -700 {lab=dsx}
N 1560 -630 1560 -700 {lab=dsx}
N 1700 -630 1700 -700 {lab=dsx}
N 1840 -630 1840 -700 {lab=dsx}
N 1980 -630 1980 -700 {lab=dsx}
N 2120 -630 2120 -700 {lab=dsx}
N 1140 -700 1280 -700 {lab=dsx}
N 1280 -700 1420 -700 {lab=dsx}
N 1420 -700 1560 -700 {lab=dsx}
N 1560 -700 1700 -700 {lab=dsx}
N 1700 -700 1840 -700 {lab=dsx}
N 1840 -700 1980 -700 {lab=dsx}
N 1980 -700 2120 -700 {lab=dsx}
N 2260 -940 2260 -920 {lab=vbr}
N 2260 -920 2260 -900 {lab=vbr}
N 2260 -900 2260 -630 {lab=vbr}
N 2220 -970 2220 -920 {lab=vbr}
N 2220 -920 2260 -920 {lab=vbr}
N 2700 -830 2700 -880 {lab=vrz}
N 2870 -830 2870 -880 {lab=vrz}
N 3040 -830 3040 -880 {lab=vrz}
N 3210 -830 3210 -880 {lab=vrz}
N 3380 -830 3380 -880 {lab=vrz}
N 2420 -880 2700 -880 {lab=vrz}
N 2700 -880 2870 -880 {lab=vrz}
N 2870 -880 3040 -880 {lab=vrz}
N 3040 -880 3210 -880 {lab=vrz}
N 3210 -880 3380 -880 {lab=vrz}
N 3380 -880 3460 -880 {lab=vrz}
N 3740 -940 3740 -860 {lab=vcn}
N 3740 -860 3740 -830 {lab=vcn}
N 3700 -800 3700 -860 {lab=vcn}
N 3700 -860 3740 -860 {lab=vcn}
N 3740 -860 3860 -860 {lab=vcn}
N 3860 -860 3900 -860 {lab=vcn}
N 3900 -860 3900 -830 {lab=vcn}
N 3860 -800 3860 -860 {lab=vcn}
N 3900 -860 4020 -860 {lab=vcn}
N 3900 -770 3900 -730 {lab=vcb}
N 3740 -770 3740 -630 {lab=vcs}
N 3740 -630 3820 -630 {lab=vcs}
N 3820 -630 3900 -630 {lab=vcs}
N 3900 -630 3900 -670 {lab=vcs}
N 3820 -600 3820 -630 {lab=vcs}
N 20 -340 20 -320 {lab=vbb}
N 20 -320 20 -250 {lab=vbb}
N 20 -250 20 -90 {lab=vbb}
N -20 -370 -20 -320 {lab=vbb}
N -20 -320 20 -320 {lab=vbb}
N -150 -250 20 -250 {lab=vbb}
N 20 -250 160 -250 {lab=vbb}
N 160 -250 160 -210 {lab=vbb}
N 160 -150 160 -120 {lab=dswb}
N 160 -90 160 -120 {lab=dswb}
N 300 -90 300 -120 {lab=dswb}
N 440 -90 440 -120 {lab=dswb}
N 580 -90 580 -120 {lab=dswb}
N 720 -90 720 -120 {lab=dswb}
N 860 -90 860 -120 {lab=dswb}
N 1000 -90 1000 -120 {lab=dswb}
N 160 -120 300 -120 {lab=dswb}
N 300 -120 440 -120 {lab=dswb}
N 440 -120 580 -120 {lab=dswb}
N 580 -120 720 -120 {lab=dswb}
N 720 -120 860 -120 {lab=dswb}
N 860 -120 1000 -120 {lab=dswb}
N -20 -60 -20 10 {lab=iref}
N 120 -60 120 10 {lab=iref}
N 260 -60 260 10 {lab=iref}
N 400 -60 400 10 {lab=iref}
N 540 -60 540 10 {lab=iref}
N 680 -60 680 10 {lab=iref}
N 820 -60 820 10 {lab=iref}
N 960 -60 960 10 {lab=iref}
N -20 10 120 10 {lab=iref}
N 120 10 260 10 {lab=iref}
N 260 10 400 10 {lab=iref}
N 400 10 540 10 {lab=iref}
N 540 10 680 10 {lab=iref}
N 680 10 820 10 {lab=iref}
N 820 10 960 10 {lab=iref}
N 20 -400 -60 -400 {lab=vdd}
N -100 -1000 20 -1000 {lab=vdd}
N 20 -1000 320 -1000 {lab=vdd}
N 320 -1000 2260 -1000 {lab=vdd}
N 2260 -1000 2420 -1000 {lab=vdd}
N 2420 -1000 3580 -1000 {lab=vdd}
N 3580 -1000 3740 -1000 {lab=vdd}
C {iopin.sym} -100 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -520 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -1250 -660 0 0 {name=p3 lab=iref}
C {opin.sym} -150 -850 0 1 {name=p5 lab=vbp}
C {opin.sym} 3460 -880 0 0 {name=p6 lab=vrz}
C {ipin.sym} 140 275 0 0 {name=p7 lab=rzen}
C {ipin.sym} 140 420 0 0 {name=p8 lab=rzen_b}
C {opin.sym} 4020 -860 0 0 {name=p9 lab=vcn}
C {opin.sym} -150 -250 0 1 {name=p10 lab=vbb}
T {reference input} -1150 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -600 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -150 -530 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -280 -570 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -280 -600 0 1 {name=l3 lab=vss}
T {takes the 4 uA iref, long for matching} -440 -505 0 0 0.2 0.2 {}
T {vbp segments, gates never switched} 300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MS0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l5 lab=vss}
T {always on, 2 uA} -20 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -600 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -570 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 160 -600 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -600 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -570 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 300 -600 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -600 0 0 {name=MS3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 440 -600 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=MS4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -570 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 600 -700 0 0 {name=l13 lab=dsw}
C {lab_pin.sym} 580 -600 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MS5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -600 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -600 0 0 {name=MS6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -570 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 860 -600 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -600 0 0 {name=MS7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -570 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1000 -600 0 1 {name=l20 lab=vss}
T {seven more in the fast mode, k = 8} 140 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -780 0 0 {name=MSW L=0.18 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -780 0 0 {name=l21 lab=rzen}
C {lab_pin.sym} 160 -780 0 1 {name=l22 lab=vss}
T {drain switch, keeps the gate line still at mode changes} 300 -760 0 0 0.2 0.2 {}
T {vbp diode} -20 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -970 0 0 {name=MP0 L=1 W=26 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -970 0 1 {name=l23 lab=vdd}
T {m5 and m7 units, 0.15 V overdrive at 16 uA} -20 -1035 0 0 0.2 0.2 {}
T {mode-independent bias} 2220 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -600 0 0 {name=MS8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -570 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2260 -600 0 1 {name=l25 lab=vss}
T {mode-independent 2 uA} 2220 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -970 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2260 -780 3 0 {name=l26 lab=vbr}
C {lab_pin.sym} 2260 -970 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -800 0 0 {name=C1A W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2700 -770 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 -800 0 0 {name=C1B W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2870 -770 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -800 0 0 {name=C1C W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3040 -770 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3210 -800 0 0 {name=C1D W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3210 -770 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 -800 0 0 {name=C1E W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3380 -770 0 0 {name=l39 lab=vss}
T {8.7 pF, ten times the gates of the eight switched segments, in units under the 30 um limit} 2700 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1150 -600 0 0 {name=C2A W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1150 -570 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1010 -600 0 0 {name=C2B W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1010 -570 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -870 -600 0 0 {name=C2C W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -870 -570 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -730 -600 0 0 {name=C2D W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -730 -570 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -590 -600 0 0 {name=C2E W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -590 -570 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -600 0 0 {name=C2F W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -450 -570 0 0 {name=l45 lab=vss}
T {8 pF holds the gate line when the drain switches move} -1150 -540 0 0 0.2 0.2 {}
T {folding source bias} -20 -455 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -370 0 0 {name=MPB L=8 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -400 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l47 lab=vdd}
T {half of mb3} 110 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MSB0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l49 lab=vss}
T {always on, 1 uA} -20 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -180 0 0 {name=MSWB L=0.18 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l50 lab=rzen}
C {lab_pin.sym} 160 -180 0 1 {name=l51 lab=vss}
T {drain switch as for vbp} 260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 0 {name=MSB1 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 160 -60 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MSB2 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 300 -60 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -60 0 0 {name=MSB3 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 440 -60 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MSB4 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 600 -120 0 0 {name=l58 lab=dswb}
C {lab_wire.sym} 560 10 0 0 {name=l59 lab=iref}
C {lab_pin.sym} 580 -30 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 580 -60 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MSB5 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -60 0 0 {name=MSB6 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=MSB7 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1000 -60 0 1 {name=l67 lab=vss}
T {seven more in the fast mode, 20.6 uA in all, cut from 22 uA for the fast mode's systematic offset at gain 8} 140 35 0 0 0.2 0.2 {}
T {cascode gate} 3700 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -970 0 0 {name=MPC L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -970 0 0 {name=l68 lab=vbr}
C {lab_pin.sym} 3740 -970 0 1 {name=l69 lab=vdd}
T {mode-independent 2 uA} 3780 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3720 -800 0 0 {name=MCRA L=0.55 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3740 -800 0 1 {name=l70 lab=vss}
T {one cascode finger, at the cascode density in the fast mode} 4020 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 -800 0 0 {name=MCRB L=0.55 W=21 nf=21 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3900 -800 0 1 {name=l71 lab=vss}
T {twenty-one more in the monitoring mode, the ratio of vbb keeps the density} 4020 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -700 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -750 0 1 {name=l72 lab=vcb}
C {lab_pin.sym} 3860 -700 0 0 {name=l73 lab=rzen_b}
C {lab_pin.sym} 3900 -700 0 1 {name=l74 lab=vss}
T {source side, where its gate has 1.3 V of drive} 3980 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3820 -570 0 0 {name=RC L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 3780 -630 0 0 {name=l75 lab=vcs}
C {lab_pin.sym} 3820 -540 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 3800 -570 0 0 {name=l77 lab=vss}
T {about 0.3 V at 2 uA, the level of n0 and n2} 3960 -560 0 0 0.2 0.2 {}
T {estimated wire loads, left out of the lvs netlist} -300 500 0 0 0.3 0.3 {}
C {capa.sym} -300 580 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} -300 550 0 0 {name=l85 lab=iref}
C {lab_pin.sym} -300 610 0 0 {name=l86 lab=vss}
C {capa.sym} -150 580 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -150 550 0 0 {name=l87 lab=dsw}
C {lab_pin.sym} -150 610 0 0 {name=l88 lab=vss}
C {capa.sym} 0 580 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 550 0 0 {name=l89 lab=n1r}
C {lab_pin.sym} 0 610 0 0 {name=l90 lab=vss}
C {capa.sym} 150 580 0 0 {name=CW4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 150 550 0 0 {name=l91 lab=vcn}
C {lab_pin.sym} 150 610 0 0 {name=l92 lab=vss}
C {capa.sym} 300 580 0 0 {name=CW5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 300 550 0 0 {name=l93 lab=dswb}
C {lab_pin.sym} 300 610 0 0 {name=l94 lab=vss}
T {fast-mode vbp boost} 280 -1075 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -970 0 0 {name=MP0X L=1 W=78 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -970 0 1 {name=l95 lab=vdd}
T {three times mp0 at its density, so vbp is unchanged and its conductance four times higher} 420 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -880 0 0 {name=MSWD L=0.18 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -925 0 1 {name=l96 lab=dx}
C {lab_pin.sym} 280 -880 0 0 {name=l97 lab=rzen}
C {lab_pin.sym} 320 -880 0 1 {name=l98 lab=vss}
T {opens the extra diode in the monitoring mode} 420 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -600 0 0 {name=MS9 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -570 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1140 -600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=MS10 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1280 -600 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MS11 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1420 -600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -600 0 0 {name=MS12 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -570 0 1 {name=l105 lab=vss}
C {lab_wire.sym} 1560 -700 0 0 {name=l106 lab=dsx}
C {lab_pin.sym} 1560 -600 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -600 0 0 {name=MS13 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -570 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1700 -600 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -600 0 0 {name=MS14 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -570 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1840 -600 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -600 0 0 {name=MS15 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -570 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1980 -600 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MS16 L=4 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2120 -600 0 1 {name=l115 lab=vss}
T {three times the vbp segments, in 2 um fingers like theirs so the density matches} 1120 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -780 0 0 {name=MSWX L=0.18 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -780 0 0 {name=l116 lab=rzen}
C {lab_pin.sym} 1140 -780 0 1 {name=l117 lab=vss}
T {drain switch of the boost segments} 1200 -790 0 0 0.2 0.2 {}
T {rz servo} 2400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -600 0 0 {name=MVP3 L=1 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -630 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2480 -600 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2440 -600 0 0 {name=l203 lab=vbp}
T {m6 replica current, 1.1 uA} 2400 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -600 0 0 {name=MVPX L=1 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -630 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 2640 -600 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2600 -600 0 0 {name=l206 lab=vbr}
T {ix, 1.1 uA in both modes} 2560 -660 0 0 0.2 0.2 {}
N 2480 -570 2480 -520 {lab=n1r}
N 2640 -570 2640 -520 {lab=n1r}
N 2480 -520 2640 -520 {lab=n1r}
N 2480 -520 2480 -500 {lab=n1r}
N 2480 -500 2480 -470 {lab=n1r}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -440 0 0 {name=MVA L=1 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2440 -440 2420 -440 {lab=n1r}
N 2420 -440 2420 -500 {lab=n1r}
N 2420 -500 2480 -500 {lab=n1r}
C {lab_pin.sym} 2480 -410 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2480 -440 0 1 {name=l208 lab=vss}
T {m6 at 1/49 of its width and its length, so gm tracks gm6} 2300 -380 0 0 0.2 0.2 {}
N 2640 -520 2780 -520 {lab=n1r}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -490 0 0 {name=MVR0 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -490 0 0 {name=l209 lab=vrz}
C {lab_pin.sym} 2780 -490 0 1 {name=l210 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -430 0 0 {name=MVR1 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 0 {name=l211 lab=vrz}
C {lab_pin.sym} 2780 -430 0 1 {name=l212 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -370 0 0 {name=MVR2 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -370 0 0 {name=l213 lab=vrz}
C {lab_pin.sym} 2780 -370 0 1 {name=l214 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -310 0 0 {name=MVR3 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -310 0 0 {name=l215 lab=vrz}
C {lab_pin.sym} 2780 -310 0 1 {name=l216 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -250 0 0 {name=MVR4 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -250 0 0 {name=l217 lab=vrz}
C {lab_pin.sym} 2780 -250 0 1 {name=l218 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -190 0 0 {name=MVR5 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -190 0 0 {name=l219 lab=vrz}
C {lab_pin.sym} 2780 -190 0 1 {name=l220 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -130 0 0 {name=MVR6 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -130 0 0 {name=l221 lab=vrz}
C {lab_pin.sym} 2780 -130 0 1 {name=l222 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -70 0 0 {name=MVR7 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -70 0 0 {name=l223 lab=vrz}
C {lab_pin.sym} 2780 -70 0 1 {name=l224 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -10 0 0 {name=MVR8 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -10 0 0 {name=l225 lab=vrz}
C {lab_pin.sym} 2780 -10 0 1 {name=l226 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 50 0 0 {name=MVR9 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 50 0 0 {name=l227 lab=vrz}
C {lab_pin.sym} 2780 50 0 1 {name=l228 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 110 0 0 {name=MVR10 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 110 0 0 {name=l229 lab=vrz}
C {lab_pin.sym} 2780 110 0 1 {name=l230 lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 170 0 0 {name=MVR11 L=0.5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l231 lab=vrz}
C {lab_pin.sym} 2780 170 0 1 {name=l232 lab=rzp}
T {twelve units in series, each a segment's length in the segments' model bin} 2820 -500 0 0 0.2 0.2 {}
T {ix across the chain sets dv = ix/g; one p-well on rzp} 2820 -475 0 0 0.2 0.2 {}
N 2780 200 2780 220 {lab=rzp}
N 2780 220 2780 240 {lab=rzp}
C {sky130_fd_pr/nfet_01v8.sym} 2760 270 0 0 {name=MVNX L=4 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 270 0 0 {name=l233 lab=iref}
C {lab_pin.sym} 2780 300 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2780 270 0 1 {name=l235 lab=vss}
T {ix from iref, mode-independent} 2820 290 0 0 0.2 0.2 {}
N 2780 220 3280 220 {lab=rzp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 220 0 0 {name=MVB L=1 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 250 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 3320 220 0 1 {name=l237 lab=vss}
T {copy of mva at dv below it, short by gm6 dv} 3360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 130 0 0 {name=MVC L=0.55 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 130 0 0 {name=l238 lab=vcn}
C {lab_pin.sym} 3320 130 0 1 {name=l239 lab=vss}
N 3320 160 3320 190 {lab=rzd}
T {cascode, mvb's drain near 0.3 V} 3360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=MVPL L=1 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 3320 -600 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3280 -600 0 0 {name=l242 lab=vbp}
T {half of mvp3, so the balance is gm6 dv = ix g / gm6} 3360 -610 0 0 0.2 0.2 {}
N 3320 -570 3320 -500 {lab=vrz}
N 3320 -500 3320 100 {lab=vrz}
N 3320 -500 3460 -500 {lab=vrz}
C {lab_pin.sym} 3460 -500 0 1 {name=l243 lab=vrz}
T {vrz settles where g of one segment is gm6} 3360 -480 0 0 0.2 0.2 {}
C {lab_wire.sym} 2560 -520 0 0 {name=l260 lab=n1r}
C {lab_wire.sym} 3000 220 0 0 {name=l261 lab=rzp}
C {lab_wire.sym} 3320 175 0 1 {name=l262 lab=rzd}
