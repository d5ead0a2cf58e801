jiabuf output settling after chop edges, input at mid-scale
.include build/jiabuf.spice
.include benches/sar_load.spice

* each state is held 10 us, five times the 2 us the output has after an edge
.param plateau = 10e-6
.param edge = 2e-9
.param max_step = 5e-9

vsupply vdd 0 {vdd}
vdrive drive 0 {0.8 / gain}
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice

* chop pin driven here, through the source impedance of the fast pin: state a, b, then a again
vchop chopcode 0 pwl(0 0 {plateau} 0 {plateau + edge} {vdd} {2 * plateau} {vdd} {2 * plateau + edge} 0)
rchop chopcode chop 1k

xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.save v(drive) v(chop) v(xdut.xcore.cha) v(xdut.xcore.chb) v(out) v(vdd)
.tran 0.1n {3 * plateau} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let pin = v(chop)
let cha = v(xdut.xcore.cha)
let chb = v(xdut.xcore.chb)
let vout = v(out)
let supply = v(vdd)
wrdata chopsettle.dat vin pin cha chb vout supply
.endc
