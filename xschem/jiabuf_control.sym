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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {fast} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {gain0} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {gain1} -75 74 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {rzen} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {rzen_b} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {sel2} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {sel2_b} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {sel4} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {sel8} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {sel8_b} 75 114 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=fast dir=in pinnumber=3}
B 5 -102.5 57.5 -97.5 62.5 {name=gain0 dir=in pinnumber=4}
B 5 -102.5 77.5 -97.5 82.5 {name=gain1 dir=in pinnumber=5}
L 4 -100 100 -80 100 {}
T {chop} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=chop dir=in pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=rzen dir=out pinnumber=7}
B 5 97.5 17.5 102.5 22.5 {name=rzen_b dir=out pinnumber=8}
B 5 97.5 37.5 102.5 42.5 {name=sel2 dir=out pinnumber=9}
B 5 97.5 57.5 102.5 62.5 {name=sel2_b dir=out pinnumber=10}
B 5 97.5 77.5 102.5 82.5 {name=sel4 dir=out pinnumber=11}
B 5 97.5 97.5 102.5 102.5 {name=sel8 dir=out pinnumber=12}
B 5 97.5 117.5 102.5 122.5 {name=sel8_b dir=out pinnumber=13}
L 4 80 140 100 140 {}
T {cha} 75 134 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=cha dir=out pinnumber=14}
L 4 80 160 100 160 {}
T {chb} 75 154 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=chb dir=out pinnumber=15}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 185 0 0 0.2 0.2 {}
