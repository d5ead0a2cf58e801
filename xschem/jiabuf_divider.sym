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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
T {out} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {mid} -75 14 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {vss} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=out dir=inout pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=mid dir=inout pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout pinnumber=3}
L 4 80 20 100 20 {}
T {sel2} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=sel2 dir=in pinnumber=4}
L 4 80 40 100 40 {}
T {sel4} 75 34 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=sel4 dir=in pinnumber=5}
L 4 80 60 100 60 {}
T {sel8} 75 54 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=sel8 dir=in pinnumber=6}
L 4 80 80 100 80 {}
T {sel2_b} 75 74 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=sel2_b dir=in pinnumber=7}
L 4 80 100 100 100 {}
T {sel8_b} 75 94 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=sel8_b dir=in pinnumber=8}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 125 0 0 0.2 0.2 {}
