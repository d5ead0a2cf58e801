v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -640 0 0 {name=p3 lab=vin}
C {opin.sym} -900 -610 0 0 {name=p4 lab=vout}
C {ipin.sym} -900 -580 0 0 {name=p5 lab=fast}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=mid}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=inn}
C {jiabuf_bias.sym} -600 -400 0 0 {name=xbias}
C {lab_pin.sym} -680 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -680 -370 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -520 -400 0 1 {name=l3 lab=iref}
C {jiabuf_mirrors.sym} -200 -400 0 0 {name=xmir}
C {lab_pin.sym} -300 -400 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -300 -380 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -300 -360 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -300 -340 0 0 {name=l7 lab=fast}
C {lab_pin.sym} -100 -400 0 1 {name=l8 lab=vbp}
C {lab_pin.sym} -100 -380 0 1 {name=l9 lab=vrz}
C {lab_pin.sym} -100 -360 0 1 {name=l10 lab=rzen}
C {lab_pin.sym} -100 -340 0 1 {name=l11 lab=rzen_b}
C {lab_pin.sym} -100 -320 0 1 {name=l42 lab=vcn}
C {lab_pin.sym} -100 -300 0 1 {name=l46 lab=vbb}
C {jiabuf_opamp.sym} 300 -400 0 0 {name=xamp}
C {lab_pin.sym} 200 -400 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 200 -380 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 200 -360 0 0 {name=l14 lab=vin}
C {lab_pin.sym} 200 -340 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 400 -400 0 1 {name=l16 lab=vout}
C {lab_pin.sym} 400 -380 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 400 -360 0 1 {name=l18 lab=vrz}
C {lab_pin.sym} 400 -340 0 1 {name=l19 lab=rzen}
C {lab_pin.sym} 400 -320 0 1 {name=l20 lab=rzen_b}
C {lab_pin.sym} 200 -320 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 200 -300 0 0 {name=l47 lab=vbb}
C {jiabuf_divider.sym} 700 -400 0 0 {name=xdiv}
C {lab_pin.sym} 600 -400 0 0 {name=l21 lab=vout}
C {lab_pin.sym} 600 -380 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 800 -400 0 1 {name=l23 lab=vss}
T {estimated wire loads between the blocks, left out of the lvs netlist} -600 -200 0 0 0.3 0.3 {}
C {capa.sym} -600 -100 0 0 {name=CW1 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -600 -130 0 0 {name=l24 lab=vout}
C {lab_pin.sym} -600 -70 0 0 {name=l25 lab=vss}
C {capa.sym} -450 -100 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -450 -130 0 0 {name=l26 lab=vin}
C {lab_pin.sym} -450 -70 0 0 {name=l27 lab=vss}
C {capa.sym} -300 -100 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -300 -130 0 0 {name=l28 lab=inn}
C {lab_pin.sym} -300 -70 0 0 {name=l29 lab=vss}
C {capa.sym} -150 -100 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} -150 -130 0 0 {name=l30 lab=mid}
C {lab_pin.sym} -150 -70 0 0 {name=l31 lab=vss}
C {capa.sym} 0 -100 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 -130 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 0 -70 0 0 {name=l33 lab=vdd}
C {capa.sym} 150 -100 0 0 {name=CW6 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 150 -130 0 0 {name=l34 lab=vrz}
C {lab_pin.sym} 150 -70 0 0 {name=l35 lab=vss}
C {capa.sym} 300 -100 0 0 {name=CW7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 300 -130 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 300 -70 0 0 {name=l37 lab=vss}
C {capa.sym} 450 -100 0 0 {name=CW8 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 450 -130 0 0 {name=l38 lab=rzen}
C {lab_pin.sym} 450 -70 0 0 {name=l39 lab=vss}
C {capa.sym} 600 -100 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 -130 0 0 {name=l40 lab=rzen_b}
C {lab_pin.sym} 600 -70 0 0 {name=l41 lab=vss}
C {capa.sym} 750 -100 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 750 -130 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 750 -70 0 0 {name=l45 lab=vss}
C {capa.sym} 900 -100 0 0 {name=CW11 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 900 -130 0 0 {name=l48 lab=vbb}
C {lab_pin.sym} 900 -70 0 0 {name=l49 lab=vdd}
