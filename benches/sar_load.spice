* sampling switch and capacitor of the sar converter
.subckt sar_load in cap trk vdd vss

* transmission gate
* lvt devices because a regular-vt gate is off at mid-scale at ss, 1.62 V.
* 8 / 16 um keeps ron near 1.3 kohm at ss, -20 C, the worst corner.
XMN in trk cap vss sky130_fd_pr__nfet_01v8_lvt l=0.18 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMP in trk_b cap vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1

* gate driver
* minimum inverter, since the pfet gate is about 50 fF
XMINVN trk_b trk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMINVP trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* sampling capacitor, 2 pF at 2 fF/um2
XCS cap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1 m=1
.ends
