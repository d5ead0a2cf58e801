jiabuf folding sources, input pair and input switch at their operating points, for the chopped residual
.include build/jiabuf.spice
.include benches/sar_load.spice

vsupply vdd 0 {vdd}
vdrive drive 0 dc {0.8 / gain}
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* copies of one half of the first stage, from the pair to the cascode's drain, which is held at
* v(ng) or at v(n1): each current is what the half gives out at that drain
.subckt half drain bias cascode rzen gate tail mirror vdd
xfold drain bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=48 nf=4
xcascode drain cascode source 0 sky130_fd_pr__nfet_01v8_lvt L=0.55 W=22 nf=22
xboost drain rzen source source sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=6
xmirror source mirror 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=50 nf=6
xpair source gate tail vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=136 nf=4
.ends
ebias bias 0 xdut.xcore.vbb 0 1
ecascode cascode 0 xdut.xcore.vcn 0 1
erzen rzen 0 xdut.xcore.rzen 0 1
emirror mirror 0 xdut.xcore.xamp.ng 0 1
eng level_ng 0 xdut.xcore.xamp.ng 0 1
en1 level_n1 0 xdut.xcore.xamp.n1 0 1
vhalfng drain_ng level_ng 0
vhalfn1 drain_n1 level_n1 0
xhalfng drain_ng bias cascode rzen gate1 tail mirror vdd half
xhalfn1 drain_n1 bias cascode rzen gate1 tail mirror vdd half

* one side of the input quad, four units
egate gate1 0 xdut.xcore.xamp.g1 0 1
etail tail 0 xdut.xcore.xamp.tail 0 1
edrain drain1 0 xdut.xcore.xamp.n0 0 1
xpair drain1 gate1 tail vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=136 nf=4

* an input switch that is on, at the level of inn
einn level_inn 0 xdut.fb 0 1
xswitch level_inn vdd level_inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4

.control
set wr_singlescale
set wr_vecnames
op
let half_ng = i(vhalfng)
let half_n1 = i(vhalfn1)
let gm1 = @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm]
let gate_f = @m.xpair.msky130_fd_pr__pfet_01v8_lvt[cgg]
let switch_f = @m.xswitch.msky130_fd_pr__nfet_01v8[cgg]
let overdrive = @m.xswitch.msky130_fd_pr__nfet_01v8[vgs] - @m.xswitch.msky130_fd_pr__nfet_01v8[vth]
let vout = v(out)
set values = ( $&half_ng $&half_n1 $&gm1 $&gate_f $&switch_f $&overdrive $&vout )

setplot new
let index = vector(1)
let half_ng = $values[1]
let half_n1 = $values[2]
let gm1 = $values[3]
let gate_f = $values[4]
let switch_f = $values[5]
let overdrive = $values[6]
let vout = $values[7]
wrdata folding.dat half_ng half_n1 gm1 gate_f switch_f overdrive vout
.endc
.end
