jiabuf small step against the tian probe of jiabuf_core at the same operating point
.include build/jiabuf.spice
.include benches/sar_load.spice

.param plateau = {fast > 0.5 ? 1e-6 : 10e-6}
.param edge = 2e-9
.param max_step = {fast > 0.5 ? 0.5e-9 : 5e-9}

vsupply vdd 0 {vdd}
vmode mode 0 {fast*vdd}
vtrack trk 0 {vdd}

* one source feeds both copies, so the ac run sees the step's starting point
vdrive drive 0 pwl(0 0.40 {plateau} 0.40 {plateau + edge} 0.41 {2 * plateau + edge} 0.41 {2 * plateau + 2 * edge} 0.40)

* joined driver for the step
rsource drive in 1k
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
xload out cap trk vdd 0 sar_load

* core with the loop broken by the tian probe
rsource_loop drive in_loop 1k
rmode_loop mode fast_loop 1k
xloop vdd 0 in_loop out_loop fast_loop gain0 gain1 chop mid inn jiabuf_core
xload_loop out_loop cap_loop trk vdd 0 sar_load
vprobe mid inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.save v(drive) v(out) v(inn) i(vprobe)
.tran 0.1n {3 * plateau + 2 * edge} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames

run
let vin = v(drive)
let vout = v(out)
wrdata smallstep.dat vin vout

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 10g
set voltage_run = $curplot

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10g
set current_run = $curplot

setplot new
let freq = real({$voltage_run}.frequency)
let re_v1 = real({$voltage_run}.v(inn))
let im_v1 = imag({$voltage_run}.v(inn))
let re_i1 = real({$voltage_run}.i(vprobe))
let im_i1 = imag({$voltage_run}.i(vprobe))
let re_v2 = real({$current_run}.v(inn))
let im_v2 = imag({$current_run}.v(inn))
let re_i2 = real({$current_run}.i(vprobe))
let im_i2 = imag({$current_run}.i(vprobe))
wrdata tian_0p8.dat re_v1 im_v1 re_i1 im_i1 re_v2 im_v2 re_i2 im_i2
.endc
