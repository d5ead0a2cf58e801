v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=mid}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=vss}
T {rf, two units} -300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -400 0 0 {name=RF1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -430 0 0 {name=l1 lab=out}
C {lab_pin.sym} -200 -370 0 0 {name=l2 lab=fa}
C {lab_pin.sym} -220 -400 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -300 0 0 {name=RF2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 0 {name=l4 lab=fa}
C {lab_pin.sym} -200 -270 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=vss}
T {rg, two units} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -400 0 0 {name=RG1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 100 -370 0 0 {name=l8 lab=ga}
C {lab_pin.sym} 80 -400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=RG2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 100 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 80 -300 0 0 {name=l12 lab=vss}
T {15.9 kohm units, 31.8 kohm a side keeps the rf cf doublet near 10 ns} -300 -230 0 0 0.2 0.2 {}
T {units laid abba with dummies, so the ratio needs no trim} -300 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -350 0 0 {name=CF W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l13 lab=out}
C {lab_pin.sym} 300 -320 0 0 {name=l14 lab=mid}
T {0.49 pF, cancels the input pole of rf || rg, tuned on the extracted core for phase margin at fs_hot_low} 320 -340 0 0 0.2 0.2 {}
T {estimated wire loads, left out of the lvs netlist} 0 -150 0 0 0.3 0.3 {}
C {capa.sym} 100 -80 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 100 -110 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 100 -50 0 0 {name=l16 lab=vss}
