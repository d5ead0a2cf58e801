jiabuf driving three sar acquisitions
.include build/jiabuf.spice
.include benches/sar_load.spice

.param track = {fast > 0.5 ? 250e-9 : 10e-6}
.param hold = {fast > 0.5 ? 200e-9 : 2e-6}
.param edge = 2e-9
.param period = {track + hold + 2 * edge}
.param max_step = {fast > 0.5 ? 0.5e-9 : 5e-9}

* acquisition starts
.param a1 = {hold}
.param a2 = {a1 + period}
.param a3 = {a2 + period}

vsupply vdd 0 {vdd}
* mid-scale, bottom and top of the input range at the gain code
.param middle = {0.8 / gain}
.param bottom = {0.3 / gain}
.param top = {1.3 / gain}
vdrive drive 0 pwl(0 {middle}
+ {a1} {middle} {a1 + edge} {bottom}
+ {a2} {bottom} {a2 + edge} {top}
+ {a3} {top} {a3 + edge} {middle})
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf

* the switch closes once vin has moved and stays closed for the track time
vtrack trk 0 pwl(0 0
+ {a1 + edge} 0 {a1 + 2 * edge} {vdd} {a1 + edge + track} {vdd} {a1 + 2 * edge + track} 0
+ {a2 + edge} 0 {a2 + 2 * edge} {vdd} {a2 + edge + track} {vdd} {a2 + 2 * edge + track} 0
+ {a3 + edge} 0 {a3 + 2 * edge} {vdd} {a3 + edge + track} {vdd} {a3 + 2 * edge + track} 0)
xload out cap trk vdd 0 sar_load

.save v(drive) v(cap) v(trk)
.tran 0.1n {a3 + period} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vcap = v(cap)
let vtrack = v(trk)
wrdata acquire.dat vin vcap vtrack
.endc
