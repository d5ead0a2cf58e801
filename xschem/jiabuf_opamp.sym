v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -20 {}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vbp} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {vrz} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {rzen} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {rzen_b} 75 74 0 1 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {vcn} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {vbb} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in pinnumber=3}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out pinnumber=5}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=in pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=vrz dir=in pinnumber=7}
B 5 97.5 57.5 102.5 62.5 {name=rzen dir=in pinnumber=8}
B 5 97.5 77.5 102.5 82.5 {name=rzen_b dir=in pinnumber=9}
B 5 -102.5 77.5 -97.5 82.5 {name=vcn dir=in pinnumber=10}
B 5 -102.5 97.5 -97.5 102.5 {name=vbb dir=in pinnumber=11}
L 4 -100 120 -80 120 {}
T {cc3} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cc3 dir=in pinnumber=12}
L 4 -100 140 -80 140 {}
T {cc3_b} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cc3_b dir=in pinnumber=13}
L 4 -100 160 -80 160 {}
T {cc4} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cc4 dir=in pinnumber=14}
L 4 -100 180 -80 180 {}
T {cc4_b} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=cc4_b dir=in pinnumber=15}
L 4 -100 200 -80 200 {}
T {cha} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=cha dir=in pinnumber=16}
L 4 -100 220 -80 220 {}
T {chb} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=chb dir=in pinnumber=17}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 245 0 0 0.2 0.2 {}
