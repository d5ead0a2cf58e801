jiabuf start-up from a 10 ms supply ramp
.include build/jiabuf.spice
.include benches/sar_load.spice

.param ramp = 10e-3

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 dc 0.40
rsource drive in 1k
vmode mode 0 pwl(0 0 {ramp} {fast*vdd})
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 pwl(0 0 {ramp} {vdd})
xload out cap trk vdd 0 sar_load

.tran 1u 12m 0 2u uic

.control
set wr_singlescale
set wr_vecnames

* reference and kick devices
* bsim4 gives id of either type positive in its normal direction, so no sign is applied.
set iref_device = @m.xdut.xcore.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt
set kick_device = @m.xdut.xcore.xbias.xmk.msky130_fd_pr__nfet_01v8

save v(vdd) v(out) v(xdut.xcore.vrz) {$iref_device}[id] {$kick_device}[id]
run
let vdd = v(vdd)
let vout = v(out)
let vrz = v(xdut.xcore.vrz)
let iref = {$iref_device}[id]
let ikick = {$kick_device}[id]
wrdata startup.dat vdd vout iref ikick vrz
.endc
