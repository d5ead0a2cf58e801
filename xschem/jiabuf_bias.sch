v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -290 -80 -290 {lab=vdd}
N -80 -290 180 -290 {lab=vdd}
N 180 -290 440 -290 {lab=vdd}
N -760 180 -80 180 {lab=vss}
N -80 180 380 180 {lab=vss}
N -80 30 -80 180 {lab=vss}
N 380 150 380 180 {lab=vss}
N -40 -260 100 -260 {lab=vbp}
N 100 -260 140 -260 {lab=vbp}
N 100 -260 100 -200 {lab=vbp}
N 180 -230 180 -200 {lab=vbp}
N 180 -200 180 -60 {lab=vbp}
N 180 -60 180 -30 {lab=vbp}
N 100 -200 180 -200 {lab=vbp}
N 180 -60 380 -60 {lab=vbp}
N 380 -60 580 -60 {lab=vbp}
N 580 -60 780 -60 {lab=vbp}
N 380 -60 380 -30 {lab=vbp}
N 580 -60 580 -30 {lab=vbp}
N 780 -60 780 -30 {lab=vbp}
N -240 -190 -240 -200 {lab=vbp}
N -240 -200 100 -200 {lab=vbp}
N -80 -230 -80 -130 {lab=vbn}
N -80 -130 -80 -100 {lab=vbn}
N -80 -100 -80 -60 {lab=vbn}
N -80 -60 -80 -30 {lab=vbn}
N -240 -130 -80 -130 {lab=vbn}
N -120 0 -120 -60 {lab=vbn}
N -120 -60 -80 -60 {lab=vbn}
N -80 -100 140 -100 {lab=vbn}
N 140 -100 340 -100 {lab=vbn}
N 340 -100 540 -100 {lab=vbn}
N 540 -100 740 -100 {lab=vbn}
N 140 -100 140 0 {lab=vbn}
N 340 -100 340 0 {lab=vbn}
N 540 -100 540 0 {lab=vbn}
N 740 -100 740 0 {lab=vbn}
N -580 -400 -660 -400 {lab=vbn}
N -580 -280 -660 -280 {lab=vbn}
N -580 -160 -660 -160 {lab=vbn}
N -660 -400 -660 -280 {lab=vbn}
N -660 -280 -660 -160 {lab=vbn}
N -660 -160 -660 120 {lab=vbn}
N -660 120 -140 120 {lab=vbn}
N -140 120 -140 0 {lab=vbn}
N -140 0 -120 0 {lab=vbn}
N 180 60 380 60 {lab=vrb}
N 380 60 580 60 {lab=vrb}
N 580 60 780 60 {lab=vrb}
N 180 30 180 60 {lab=vrb}
N 380 30 380 60 {lab=vrb}
N 580 30 580 60 {lab=vrb}
N 780 30 780 60 {lab=vrb}
N 380 90 380 60 {lab=vrb}
N -540 -370 -540 -310 {lab=pullup1}
N -540 -250 -540 -190 {lab=pullup2}
N -540 -130 -540 -80 {lab=startup}
N -540 -80 -540 -30 {lab=startup}
N -540 -80 -320 -80 {lab=startup}
N -320 -80 -320 -160 {lab=startup}
N -320 -160 -280 -160 {lab=startup}
C {iopin.sym} -200 -290 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 180 0 1 {name=p2 lab=vss}
C {iopin.sym} 600 -260 0 0 {name=p3 lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -260 0 1 {name=M11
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
C {lab_pin.sym} -80 -260 0 0 {name=l1 lab=vdd}
T {lvt keeps m12 in saturation at ss_cold} -190 -250 0 1 0.2 0.2 {}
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
C {lab_wire.sym} 40 -260 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 180 -260 0 1 {name=l3 lab=vdd}
T {long, 0.4 v overdrive for matching} 200 -215 0 0 0.2 0.2 {}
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
C {lab_wire.sym} 60 -100 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} -80 0 0 1 {name=l5 lab=vss}
T {same as the bank input diode} -60 35 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vss}
T {unit of m13, four give k = 4} 190 75 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=vss}
T {unit of m13} 390 75 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {unit of m13} 590 75 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 780 0 0 1 {name=l13 lab=vss}
T {unit of m13} 790 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 120 0 0 {name=RB
L=42.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_wire.sym} 280 60 0 0 {name=l14 lab=vrb}
C {lab_pin.sym} 360 120 0 0 {name=l15 lab=vss}
T {sets iref = 4 ua at tt} 300 200 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -540 -340 0 1 {name=l16 lab=pullup1}
C {lab_pin.sym} -540 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -540 -400 0 1 {name=l18 lab=vdd}
T {weak pull-up, gate on vbn} -680 -410 0 1 0.2 0.2 {}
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
C {lab_pin.sym} -540 -220 0 1 {name=l19 lab=pullup2}
C {lab_pin.sym} -540 -280 0 1 {name=l20 lab=vdd}
T {second pull-up unit} -680 -290 0 1 0.2 0.2 {}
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
C {lab_pin.sym} -540 -160 0 1 {name=l21 lab=vdd}
T {three units keep idle pull-up under 50 na} -680 -170 0 1 0.2 0.2 {}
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
C {lab_pin.sym} -240 -160 0 1 {name=l22 lab=vss}
T {about 2 ua kick, gate 0.7 v below source after start} -470 -60 0 0 0.2 0.2 {}
