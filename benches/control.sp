jiabuf control cell: select and mode lines and closed-loop gain over every gain code in both modes
.include build/jiabuf.spice
.include benches/sar_load.spice

* each state is held long enough for the monitoring mode to settle a 0.9 V output change,
* and every pin edge takes 2 ns
.param hold = 4e-6
.param edge = 2e-9

* vin 0.15 V puts the output at 0.3 V (gain 2), 0.6 V (gain 4) and 1.2 V (gain 8)
vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.15
rsource drive in 1k

* states 0 to 18, state k held from k hold to (k + 1) hold, as fast gain1 gain0:
*   0 000   1 001   2 011   3 010   4 000   5 010   6 011   7 001   8 000
*   9 100  10 101  11 111  12 110  13 100  14 110  15 111  16 101  17 100
*  18 000
* in each mode the codes walk 00 01 11 10 00 10 11 01 00, every one-pin change in both
* directions, and fast rises and falls at code 00
vmode mode 0 pwl(0 0 {9 * hold} 0 {9 * hold + edge} {vdd} {18 * hold} {vdd} {18 * hold + edge} 0)
rmode mode fast 1k
vcode0 code0 0 pwl(0 0
+ {1 * hold} 0 {1 * hold + edge} {vdd} {3 * hold} {vdd} {3 * hold + edge} 0
+ {6 * hold} 0 {6 * hold + edge} {vdd} {8 * hold} {vdd} {8 * hold + edge} 0
+ {10 * hold} 0 {10 * hold + edge} {vdd} {12 * hold} {vdd} {12 * hold + edge} 0
+ {15 * hold} 0 {15 * hold + edge} {vdd} {17 * hold} {vdd} {17 * hold + edge} 0)
rcode0 code0 gain0 1k
vcode1 code1 0 pwl(0 0
+ {2 * hold} 0 {2 * hold + edge} {vdd} {4 * hold} {vdd} {4 * hold + edge} 0
+ {5 * hold} 0 {5 * hold + edge} {vdd} {7 * hold} {vdd} {7 * hold + edge} 0
+ {11 * hold} 0 {11 * hold + edge} {vdd} {13 * hold} {vdd} {13 * hold + edge} 0
+ {14 * hold} 0 {14 * hold + edge} {vdd} {16 * hold} {vdd} {16 * hold + edge} 0)
rcode1 code1 gain1 1k

.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* vdd is written too, as the rails that the post script reads the lines against
.save v(vdd) v(fast) v(gain0) v(gain1) v(in) v(out)
.save v(xdut.xcore.rzen) v(xdut.xcore.rzen_b) v(xdut.xcore.sel2) v(xdut.xcore.sel2_b)
.save v(xdut.xcore.sel4) v(xdut.xcore.sel8) v(xdut.xcore.sel8_b)
* a 5 ns step leaves sub-millivolt kinks in the held output at ff_hot, 2 ns none
.tran 0.1n {19 * hold} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
let fast_pin = v(fast)
let gain0_pin = v(gain0)
let gain1_pin = v(gain1)
let rzen = v(xdut.xcore.rzen)
let rzen_b = v(xdut.xcore.rzen_b)
let sel2 = v(xdut.xcore.sel2)
let sel2_b = v(xdut.xcore.sel2_b)
let sel4 = v(xdut.xcore.sel4)
let sel8 = v(xdut.xcore.sel8)
let sel8_b = v(xdut.xcore.sel8_b)
let vin = v(in)
let vout = v(out)
wrdata control.dat supply fast_pin gain0_pin gain1_pin rzen rzen_b sel2 sel2_b sel4 sel8 sel8_b vin vout
.endc
