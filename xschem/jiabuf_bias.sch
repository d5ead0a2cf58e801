v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -760 -520 0 0 {name=p2 lab=vss}
C {iopin.sym} -760 -480 0 0 {name=p3 lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -260 0 0 {name=M11
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 -290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -230 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 -260 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt keeps m12 in saturation at ss_cold} -120 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -260 0 0 {name=M10
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -290 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -230 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 -260 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {long, 0.4 v overdrive for matching} 140 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -260 0 0 {name=MREF
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -230 0 1 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 -260 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {copy of m11, same drain level} 400 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M13
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as the bank input diode} -120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M12A
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 30 0 1 {name=l18 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 140 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit of m13, four give k = 4} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M12B
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 30 0 1 {name=l22 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 340 0 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit of m13} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M12C
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -30 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 30 0 1 {name=l26 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 540 0 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit of m13} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M12D
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -30 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 30 0 1 {name=l30 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 740 0 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit of m13} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 180 0 0 {name=RB
L=42.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 150 0 0 {name=l33 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 360 210 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 180 0 0 {name=l35 sig_type=std_logic lab=vss}
T {sets iref = 4 ua at tt} 340 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -400 0 0 {name=MS1
W=0.42
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 -430 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 -370 0 1 {name=l37 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} -580 -400 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -540 -400 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {weak pull-up, gate on vbn} -580 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -280 0 0 {name=MS2
W=0.42
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 -310 0 1 {name=l40 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} -540 -250 0 1 {name=l41 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} -580 -280 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -540 -280 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {second pull-up unit} -580 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -160 0 0 {name=MS3
W=0.42
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 -190 0 1 {name=l44 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} -540 -130 0 1 {name=l45 sig_type=std_logic lab=startup}
C {lab_pin.sym} -580 -160 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -540 -160 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {three units keep idle pull-up under 50 na} -580 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 0 0 0 {name=MS4
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -540 -30 0 1 {name=l48 sig_type=std_logic lab=startup}
C {lab_pin.sym} -540 30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 0 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -540 0 0 1 {name=l51 sig_type=std_logic lab=vss}
T {sinks far more than the pull-up} -580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -160 0 0 {name=MK
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -240 -190 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -240 -130 0 1 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 -160 0 0 {name=l54 sig_type=std_logic lab=startup}
C {lab_pin.sym} -240 -160 0 1 {name=l55 sig_type=std_logic lab=vss}
T {about 2 ua kick, gate 0.7 v below source after start} -280 -115 0 0 0.2 0.2 {}
