jiabuf closed-loop response and miller capacitance
.include build/jiabuf.spice
.include benches/sar_load.spice
.include replicas.spice

vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.4 ac 1
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* the miller capacitor units, alone across a source
vmiller miller 0 dc 0 ac 1
xmiller miller 0 miller_copy

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
let miller_capacitance = -imag(i(vmiller)) / (2 * pi * frequency)
let out_re = real(v(out))
let out_im = imag(v(out))
let in_re = real(v(in))
let in_im = imag(v(in))
let fb_re = real(v(xdut.fb))
let fb_im = imag(v(xdut.fb))
let miller_pf = real(miller_capacitance) * 1e12
wrdata closedloop.dat out_re out_im in_re in_im fb_re fb_im miller_pf
.endc
