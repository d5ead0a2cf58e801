v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -480 0 -480 {lab=out}
N 0 -480 0 -430 {lab=out}
N 0 -480 160 -480 {lab=out}
N 160 -480 160 -370 {lab=out}
N 0 -370 0 -330 {lab=fa}
N 0 -270 0 -260 {lab=mid}
N 0 -260 0 -230 {lab=mid}
N -240 -260 0 -260 {lab=mid}
N 160 -310 160 -260 {lab=mid}
N 160 -260 0 -260 {lab=mid}
N 0 -170 0 -130 {lab=ga}
N 0 -70 0 -20 {lab=vss}
N -240 -20 0 -20 {lab=vss}
C {iopin.sym} -240 -480 0 1 {name=p1 lab=out}
C {iopin.sym} -240 -260 0 1 {name=p2 lab=mid}
C {iopin.sym} -240 -20 0 1 {name=p3 lab=vss}
T {rf, two units} -160 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RF1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 0 -350 0 1 {name=l2 lab=fa}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=RF2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {rg, two units} -160 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RG1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 0 -150 0 1 {name=l5 lab=ga}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=RG2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vss}
T {15.9 kohm units, 31.8 kohm a side keeps the rf cf doublet near 10 ns} -240 30 0 0 0.2 0.2 {}
T {units laid abba with dummies, so the ratio needs no trim} -240 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -340 0 0 {name=CF W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.49 pF, cancels the input pole of rf || rg, tuned on the extracted core for phase margin at fs_hot_low} 180 -295 0 0 0.2 0.2 {}
T {estimated wire loads, left out of the lvs netlist} 380 -290 0 0 0.3 0.3 {}
C {capa.sym} 460 -200 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 460 -230 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 460 -170 0 0 {name=l8 lab=vss}
