jiabuf servo of the segment gate line, step response to a small current into its loop
.include build/jiabuf.spice
.include benches/sar_load.spice

.param before = {fast > 0.5 ? 2e-6 : 5e-6}
.param after = {fast > 0.5 ? 10e-6 : 40e-6}
.param edge = 10e-9
.param max_step = {fast > 0.5 ? 10e-9 : 40e-9}

* 40 nA is 3.6% of the chain's 1.1 uA; half of it moves the normalised response by under 1%
.param test_current = 40e-9

vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.4
rsource drive in 1k
vmode mode 0 dc {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* MVNX sinks a fixed ix, so current pushed into rzp leaves less in the chain and vrz falls to hold its drop
itest 0 xdut.xcore.xmir.rzp pwl(0 0 {before} 0 {before + edge} {test_current})

.save v(xdut.xcore.vrz) v(out) @itest[current]

* the operating point starts vrz settled, which the post script checks before the step
.tran 10n {before + after} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let istep = @itest[current]
let vrz = v(xdut.xcore.vrz)
let vout = v(out)
wrdata servo.dat istep vrz vout
.endc
.end
