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
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {vin} -75 34 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {vout} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {fast} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=vin dir=in pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=fast dir=in pinnumber=5}
L 4 -100 60 -80 60 {}
T {gain0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gain0 dir=in pinnumber=6}
L 4 -100 80 -80 80 {}
T {gain1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gain1 dir=in pinnumber=7}
L 4 -100 100 -80 100 {}
T {chop} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=chop dir=in pinnumber=8}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 125 0 0 0.2 0.2 {}
