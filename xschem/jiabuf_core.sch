v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -480 -560 -300 -560 {lab=iref}
N -100 -600 -60 -600 {lab=vbp}
N -100 -580 -60 -580 {lab=vrz}
N -100 -560 -60 -560 {lab=rzen}
N -100 -540 -60 -540 {lab=rzen_b}
N -100 -520 -60 -520 {lab=vcn}
N -100 -500 -60 -500 {lab=vbb}
N -60 -260 200 -260 {lab=vin}
N -60 -240 200 -240 {lab=inn}
N 200 -220 160 -220 {lab=vcn}
N 200 -200 160 -200 {lab=vbb}
N 400 -280 440 -280 {lab=vbp}
N 400 -260 440 -260 {lab=vrz}
N 400 -240 440 -240 {lab=rzen}
N 400 -220 440 -220 {lab=rzen_b}
N 400 -300 560 -300 {lab=vout}
N 560 -300 700 -300 {lab=vout}
N 560 -300 560 -420 {lab=vout}
N 560 -420 1000 -420 {lab=vout}
N 700 -280 660 -280 {lab=mid}
N 660 -280 660 -160 {lab=mid}
N 660 -160 1000 -160 {lab=mid}
C {iopin.sym} -700 -720 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -720 0 1 {name=l1 lab=vdd}
C {iopin.sym} -700 -690 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -700 -690 0 1 {name=l2 lab=vss}
C {ipin.sym} -60 -260 0 0 {name=p3 lab=vin}
C {opin.sym} 1000 -420 0 0 {name=p4 lab=vout}
C {ipin.sym} -700 -480 0 0 {name=p5 lab=fast}
C {iopin.sym} 1000 -160 0 0 {name=p6 lab=mid}
C {ipin.sym} -700 -450 0 0 {name=p8 lab=gain0}
C {ipin.sym} -700 -420 0 0 {name=p9 lab=gain1}
C {iopin.sym} -60 -240 0 1 {name=p7 lab=inn}
C {jiabuf_bias.sym} -560 -560 0 0 {name=xbias}
C {lab_wire.sym} -400 -560 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -640 -590 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -640 -530 0 0 {name=l5 lab=vss}
C {jiabuf_mirrors.sym} -200 -600 0 0 {name=xmir}
C {lab_pin.sym} -300 -600 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -300 -580 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -60 -600 0 1 {name=l8 lab=vbp}
C {lab_pin.sym} -60 -580 0 1 {name=l9 lab=vrz}
C {lab_pin.sym} -60 -560 0 1 {name=l10 lab=rzen}
C {lab_pin.sym} -60 -540 0 1 {name=l11 lab=rzen_b}
C {lab_pin.sym} -60 -520 0 1 {name=l12 lab=vcn}
C {lab_pin.sym} -60 -500 0 1 {name=l13 lab=vbb}
C {jiabuf_opamp.sym} 300 -300 0 0 {name=xamp}
C {lab_pin.sym} 200 -300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 200 -280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 -220 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 160 -200 0 0 {name=l17 lab=vbb}
C {lab_pin.sym} 440 -280 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 440 -260 0 1 {name=l19 lab=vrz}
C {lab_pin.sym} 440 -240 0 1 {name=l20 lab=rzen}
C {lab_pin.sym} 440 -220 0 1 {name=l21 lab=rzen_b}
C {jiabuf_divider.sym} 800 -300 0 0 {name=xdiv}
C {lab_pin.sym} 900 -300 0 1 {name=l22 lab=vss}
T {estimated wire loads between the blocks, left out of the lvs netlist} -500 -100 0 0 0.3 0.3 {}
C {capa.sym} -500 0 0 0 {name=CW1 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -500 -30 0 0 {name=l23 lab=vout}
C {lab_pin.sym} -500 30 0 0 {name=l24 lab=vss}
C {capa.sym} -360 0 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -360 -30 0 0 {name=l25 lab=vin}
C {lab_pin.sym} -360 30 0 0 {name=l26 lab=vss}
C {capa.sym} -220 0 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -220 -30 0 0 {name=l27 lab=inn}
C {lab_pin.sym} -220 30 0 0 {name=l28 lab=vss}
C {capa.sym} -80 0 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} -80 -30 0 0 {name=l29 lab=mid}
C {lab_pin.sym} -80 30 0 0 {name=l30 lab=vss}
C {capa.sym} 60 0 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 60 -30 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 60 30 0 0 {name=l32 lab=vdd}
C {capa.sym} 200 0 0 0 {name=CW6 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 200 -30 0 0 {name=l33 lab=vrz}
C {lab_pin.sym} 200 30 0 0 {name=l34 lab=vss}
C {capa.sym} 340 0 0 0 {name=CW7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 340 -30 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 340 30 0 0 {name=l36 lab=vss}
C {capa.sym} 480 0 0 0 {name=CW8 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 480 -30 0 0 {name=l37 lab=rzen}
C {lab_pin.sym} 480 30 0 0 {name=l38 lab=vss}
C {capa.sym} 620 0 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 620 -30 0 0 {name=l39 lab=rzen_b}
C {lab_pin.sym} 620 30 0 0 {name=l40 lab=vss}
C {capa.sym} 760 0 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 760 -30 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 760 30 0 0 {name=l42 lab=vss}
C {capa.sym} 900 0 0 0 {name=CW11 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 900 -30 0 0 {name=l43 lab=vbb}
C {lab_pin.sym} 900 30 0 0 {name=l44 lab=vdd}
C {jiabuf_control.sym} -200 -360 0 0 {name=xctl}
C {lab_pin.sym} -300 -360 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -300 -340 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -300 -320 0 0 {name=l103 lab=fast}
C {lab_pin.sym} -300 -300 0 0 {name=l104 lab=gain0}
C {lab_pin.sym} -300 -280 0 0 {name=l105 lab=gain1}
C {lab_pin.sym} -100 -360 0 1 {name=l106 lab=rzen}
C {lab_pin.sym} -100 -340 0 1 {name=l107 lab=rzen_b}
C {lab_pin.sym} -100 -320 0 1 {name=l108 lab=sel2}
C {lab_pin.sym} -100 -300 0 1 {name=l109 lab=sel2_b}
C {lab_pin.sym} -100 -280 0 1 {name=l110 lab=sel4}
C {lab_pin.sym} -100 -260 0 1 {name=l111 lab=sel8}
C {lab_pin.sym} -100 -240 0 1 {name=l112 lab=sel8_b}
C {lab_pin.sym} 200 -180 0 0 {name=l113 lab=sel8_b}
C {lab_pin.sym} 200 -160 0 0 {name=l114 lab=sel8}
C {lab_pin.sym} 200 -140 0 0 {name=l115 lab=sel2}
C {lab_pin.sym} 200 -120 0 0 {name=l116 lab=sel2_b}
C {lab_pin.sym} 900 -280 0 1 {name=l117 lab=sel2}
C {lab_pin.sym} 900 -260 0 1 {name=l118 lab=sel4}
C {lab_pin.sym} 900 -240 0 1 {name=l119 lab=sel8}
C {lab_pin.sym} 900 -220 0 1 {name=l120 lab=sel2_b}
C {lab_pin.sym} 900 -200 0 1 {name=l121 lab=sel8_b}
C {lab_pin.sym} -700 -480 0 1 {name=l200 lab=fast}
C {ipin.sym} -700 -390 0 0 {name=p10 lab=chop}
C {lab_pin.sym} -300 -260 0 0 {name=l121 lab=chop}
C {lab_pin.sym} -100 -220 0 1 {name=l122 lab=cha}
C {lab_pin.sym} -100 -200 0 1 {name=l123 lab=chb}
C {lab_pin.sym} 200 -100 0 0 {name=l124 lab=cha}
C {lab_pin.sym} 200 -80 0 0 {name=l125 lab=chb}
C {capa.sym} 1040 0 0 0 {name=CW12 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1040 -30 0 0 {name=l126 lab=cha}
C {lab_pin.sym} 1040 30 0 0 {name=l127 lab=vss}
C {capa.sym} 1180 0 0 0 {name=CW13 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1180 -30 0 0 {name=l128 lab=chb}
C {lab_pin.sym} 1180 30 0 0 {name=l129 lab=vss}
