v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -100 -100 -100 {lab=vdd}
N -240 -80 -100 -80 {lab=vss}
N -240 -60 -100 -60 {lab=vin}
N 100 -100 240 -100 {lab=vout}
N 240 -80 100 -80 {lab=fast}
N 100 -60 140 -60 {lab=fb}
N 140 -60 140 -50 {lab=fb}
N 140 -50 140 -40 {lab=fb}
N 140 -40 100 -40 {lab=fb}
C {iopin.sym} -240 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -80 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 -60 0 0 {name=p3 lab=vin}
C {opin.sym} 240 -100 0 0 {name=p4 lab=vout}
C {ipin.sym} 240 -80 0 1 {name=p5 lab=fast}
C {jiabuf_core.sym} 0 -100 0 0 {name=xcore}
C {lab_pin.sym} 140 -50 0 1 {name=l1 lab=fb}
T {divider tap closes the loop on the inverting input} -100 20 0 0 0.2 0.2 {}
C {ipin.sym} -240 -40 0 0 {name=p6 lab=gain0}
C {ipin.sym} -240 -20 0 0 {name=p7 lab=gain1}
N -240 -40 -100 -40 {lab=gain0}
N -240 -20 -100 -20 {lab=gain1}
C {ipin.sym} -240 0 0 0 {name=p8 lab=chop}
N -240 0 -100 0 {lab=chop}
