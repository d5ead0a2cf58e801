jiabuf supply rejection at mid-scale
.include build/jiabuf.spice
.include benches/sar_load.spice

vsupply vdd 0 dc {vdd} ac 0
vdrive drive 0 dc 0.4 ac 0
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.control
set wr_singlescale
set wr_vecnames

op
let vout = v(out)
set vout_op = $&vout

* signal gain
alter vdrive acmag = 1
alter vsupply acmag = 0
ac dec 20 1 100meg
set signal_run = $curplot

* supply gain
alter vdrive acmag = 0
alter vsupply acmag = 1
ac dec 20 1 100meg
set supply_run = $curplot

setplot new
let freq = real({$signal_run}.frequency)
let signal_re = real({$signal_run}.v(out))
let signal_im = imag({$signal_run}.v(out))
let supply_re = real({$supply_run}.v(out))
let supply_im = imag({$supply_run}.v(out))
let vout_op = unitvec(length(freq)) * $vout_op
wrdata psrr.dat signal_re signal_im supply_re supply_im vout_op
.endc
