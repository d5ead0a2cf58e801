jiabuf recovery from input overloads at 0.9 V and -0.05 V
.include build/jiabuf.spice
.include benches/sar_load.spice

.param plateau = {fast > 0.5 ? 3e-6 : 8e-6}
.param overload = 2e-6
.param edge = 2e-9
.param max_step = {fast > 0.5 ? 0.5e-9 : 5e-9}

* overload starts
.param high = {plateau}
.param low = {2 * plateau + overload + 2 * edge}

vsupply vdd 0 {vdd}
vdrive drive 0 pwl(0 0.40
+ {high} 0.40 {high + edge} 0.90
+ {high + edge + overload} 0.90 {high + 2 * edge + overload} 0.40
+ {low} 0.40 {low + edge} -0.05
+ {low + edge + overload} -0.05 {low + 2 * edge + overload} 0.40)
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.save v(drive) v(out)
.tran 0.1n {low + 2 * edge + overload + plateau} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vout = v(out)
wrdata recovery.dat vin vout
.endc
