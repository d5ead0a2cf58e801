jiabuf_core feedback factor of the divider loaded by the op-amp input
.include build/jiabuf_core.spice
.include benches/sar_load.spice

vsupply vdd 0 {vdd}
vdrive drive 0 dc {0.8 / gain}
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop fb fb jiabuf_core
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* the loop holds the output at dc and the source takes it over in ac, so the tap
* sees the divider and the real input load with no feedthrough from vin
vforce force 0 dc 0 ac 1
cforce force out 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let beta = v(fb) / v(out)
let beta_re = real(beta)
let beta_im = imag(beta)
wrdata divider.dat beta_re beta_im
.endc
