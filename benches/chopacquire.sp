jiabuf driving pairs of sar acquisitions, chop toggled between conversions
.include build/jiabuf.spice
.include benches/sar_load.spice

.param track = 10e-6
.param hold = 2e-6
.param edge = 2e-9
.param period = {track + hold + 2 * edge}
.param max_step = 5e-9

* acquisition starts, two at each input level
.param a1 = {hold}
.param a2 = {a1 + period}
.param a3 = {a2 + period}
.param a4 = {a3 + period}
.param a5 = {a4 + period}
.param a6 = {a5 + period}

* the converter toggles chop a quarter into each hold, once the switch has opened
.param lead = {hold / 4}
.param t1 = {a1 + 2 * edge + track + lead}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param t4 = {t3 + period}
.param t5 = {t4 + period}

vsupply vdd 0 {vdd}
* mid-scale, then pairs at the bottom, top and middle of the input range at the gain code
.param middle = {0.8 / gain}
.param bottom = {0.3 / gain}
.param top = {1.3 / gain}
vdrive drive 0 pwl(0 {middle}
+ {a1} {middle} {a1 + edge} {bottom}
+ {a3} {bottom} {a3 + edge} {top}
+ {a5} {top} {a5 + edge} {middle})
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice

* chop pin driven here, through the source impedance of the fast pin: state a for odd acquisitions, b for even
vchop chopcode 0 pwl(0 0
+ {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0
+ {t3} 0 {t3 + edge} {vdd} {t4} {vdd} {t4 + edge} 0
+ {t5} 0 {t5 + edge} {vdd})
rchop chopcode chop 1k

xdut vdd 0 in out fast gain0 gain1 chop jiabuf

* the switch closes once vin has moved and stays closed for the track time
vtrack trk 0 pwl(0 0
+ {a1 + edge} 0 {a1 + 2 * edge} {vdd} {a1 + edge + track} {vdd} {a1 + 2 * edge + track} 0
+ {a2 + edge} 0 {a2 + 2 * edge} {vdd} {a2 + edge + track} {vdd} {a2 + 2 * edge + track} 0
+ {a3 + edge} 0 {a3 + 2 * edge} {vdd} {a3 + edge + track} {vdd} {a3 + 2 * edge + track} 0
+ {a4 + edge} 0 {a4 + 2 * edge} {vdd} {a4 + edge + track} {vdd} {a4 + 2 * edge + track} 0
+ {a5 + edge} 0 {a5 + 2 * edge} {vdd} {a5 + edge + track} {vdd} {a5 + 2 * edge + track} 0
+ {a6 + edge} 0 {a6 + 2 * edge} {vdd} {a6 + edge + track} {vdd} {a6 + 2 * edge + track} 0)
xload out cap trk vdd 0 sar_load

.save v(drive) v(cap) v(trk) v(chop) v(xdut.xcore.cha) v(xdut.xcore.chb)
.tran 0.1n {a6 + period} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vcap = v(cap)
let vtrack = v(trk)
let pin = v(chop)
let cha = v(xdut.xcore.cha)
let chb = v(xdut.xcore.chb)
wrdata chopacquire.dat vin vcap vtrack pin cha chb
.endc
