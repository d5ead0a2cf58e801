jiabuf settling of a 0.6 V to 1.1 V output step and back
.include build/jiabuf.spice
.include benches/sar_load.spice

.param plateau = {fast > 0.5 ? 1e-6 : 10e-6}
.param edge = 2e-9
.param max_step = {fast > 0.5 ? 0.5e-9 : 5e-9}

vsupply vdd 0 {vdd}
vdrive drive 0 pwl(0 {0.6 / gain} {plateau} {0.6 / gain} {plateau + edge} {1.1 / gain} {2 * plateau + edge} {1.1 / gain} {2 * plateau + 2 * edge} {0.6 / gain})
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.save v(drive) v(out)
.tran 0.1n {3 * plateau + 2 * edge} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vout = v(out)
wrdata step.dat vin vout
.endc
