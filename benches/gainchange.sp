jiabuf settling of gain changes between 2 and 8, at mid-scale and with the output at its bottom
.include build/jiabuf.spice
.include benches/sar_load.spice

* each state is held 10 us in the monitoring mode, over three times the row's 3 us, and 1 us in the fast mode, as step.sp holds its plateau
.param plateau = {fast > 0.5 ? 1e-6 : 10e-6}
.param edge = 2e-9
.param max_step = {fast > 0.5 ? 0.5e-9 : 5e-9}

* input levels: mid-scale (0.2 V at gain 2, 0.8 V at gain 8) and the output's bottom (0.075 V and 0.3 V)
.param vmid = 0.1
.param vlow = 0.0375

* edges: gain 2 to 8 and back at vmid, the input to vlow at gain 2, then gain 2 to 8 and back at vlow
.param up1 = {plateau}
.param down1 = {2 * plateau}
.param drop = {3 * plateau}
.param up2 = {4 * plateau}
.param down2 = {5 * plateau}

vsupply vdd 0 {vdd}
vdrive drive 0 pwl(0 {vmid} {drop} {vmid} {drop + edge} {vlow})
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k

* gain pins driven here, through the source impedance of the fast pin: code 00 (gain 2) and 10 (gain 8)
vgain0 code0 0 pwl(0 0)
rgain0 code0 gain0 1k
vgain1 code1 0 pwl(0 0
+ {up1} 0 {up1 + edge} {vdd} {down1} {vdd} {down1 + edge} 0
+ {up2} 0 {up2 + edge} {vdd} {down2} {vdd} {down2 + edge} 0)
rgain1 code1 gain1 1k

.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.save v(drive) v(gain0) v(gain1) v(out) v(vdd)
.tran 0.1n {6 * plateau + edge} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let g0 = v(gain0)
let g1 = v(gain1)
let vout = v(out)
let supply = v(vdd)
wrdata gainchange.dat vin g0 g1 vout supply
.endc
