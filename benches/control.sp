jiabuf control cell: select, mode and chopper lines and closed-loop gain over every gain and chop code in both modes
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

* states 0 to 32, state k held from k hold to (k + 1) hold, as fast chop gain1 gain0:
*   0 0000   1 0001   2 0011   3 0010   4 0000   5 0010   6 0011   7 0001   8 0000
*   9 1000  10 1001  11 1011  12 1010  13 1000  14 1010  15 1011  16 1001  17 1000
*  18 1100  19 1101  20 1111  21 1110  22 1100
*  23 0100  24 0101  25 0111  26 0110  27 0100
*  28 0000  29 0100  30 1100  31 1000  32 0000
* with chop low the codes walk 00 01 11 10 00 10 11 01 00 in each mode, every one-pin change in
* both directions, and with chop high 00 01 11 10 00. At code 00 fast and chop then take every
* edge of their square, each in both directions. The deck drives chop itself, so a chop parameter
* from a row has no effect here.
vmode mode 0 pwl(0 0
+ {9 * hold} 0 {9 * hold + edge} {vdd} {23 * hold} {vdd} {23 * hold + edge} 0
+ {30 * hold} 0 {30 * hold + edge} {vdd} {32 * hold} {vdd} {32 * hold + edge} 0)
rmode mode fast 1k
vchop chopcode 0 pwl(0 0
+ {18 * hold} 0 {18 * hold + edge} {vdd} {28 * hold} {vdd} {28 * hold + edge} 0
+ {29 * hold} 0 {29 * hold + edge} {vdd} {31 * hold} {vdd} {31 * hold + edge} 0)
rchop chopcode chop 1k
vcode0 code0 0 pwl(0 0
+ {1 * hold} 0 {1 * hold + edge} {vdd} {3 * hold} {vdd} {3 * hold + edge} 0
+ {6 * hold} 0 {6 * hold + edge} {vdd} {8 * hold} {vdd} {8 * hold + edge} 0
+ {10 * hold} 0 {10 * hold + edge} {vdd} {12 * hold} {vdd} {12 * hold + edge} 0
+ {15 * hold} 0 {15 * hold + edge} {vdd} {17 * hold} {vdd} {17 * hold + edge} 0
+ {19 * hold} 0 {19 * hold + edge} {vdd} {21 * hold} {vdd} {21 * hold + edge} 0
+ {24 * hold} 0 {24 * hold + edge} {vdd} {26 * hold} {vdd} {26 * hold + edge} 0)
rcode0 code0 gain0 1k
vcode1 code1 0 pwl(0 0
+ {2 * hold} 0 {2 * hold + edge} {vdd} {4 * hold} {vdd} {4 * hold + edge} 0
+ {5 * hold} 0 {5 * hold + edge} {vdd} {7 * hold} {vdd} {7 * hold + edge} 0
+ {11 * hold} 0 {11 * hold + edge} {vdd} {13 * hold} {vdd} {13 * hold + edge} 0
+ {14 * hold} 0 {14 * hold + edge} {vdd} {16 * hold} {vdd} {16 * hold + edge} 0
+ {20 * hold} 0 {20 * hold + edge} {vdd} {22 * hold} {vdd} {22 * hold + edge} 0
+ {25 * hold} 0 {25 * hold + edge} {vdd} {27 * hold} {vdd} {27 * hold + edge} 0)
rcode1 code1 gain1 1k

xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* vdd is written too, as the rails that the post script reads the lines against
.save v(vdd) v(fast) v(chop) v(gain0) v(gain1) v(in) v(out)
.save v(xdut.xcore.rzen) v(xdut.xcore.rzen_b) v(xdut.xcore.sel2) v(xdut.xcore.sel2_b)
.save v(xdut.xcore.sel4) v(xdut.xcore.sel8) v(xdut.xcore.sel8_b)
.save v(xdut.xcore.cha) v(xdut.xcore.chb)
* the default trtol crosses a phase swap in one or two steps and reads a 0.49 ns dead time as 0.1 ns
.options trtol=1
* a 5 ns step leaves sub-millivolt kinks in the held output at ff_hot, 2 ns none
.tran 0.1n {33 * hold} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
let fast_pin = v(fast)
let chop_pin = v(chop)
let gain0_pin = v(gain0)
let gain1_pin = v(gain1)
let rzen = v(xdut.xcore.rzen)
let rzen_b = v(xdut.xcore.rzen_b)
let sel2 = v(xdut.xcore.sel2)
let sel2_b = v(xdut.xcore.sel2_b)
let sel4 = v(xdut.xcore.sel4)
let sel8 = v(xdut.xcore.sel8)
let sel8_b = v(xdut.xcore.sel8_b)
let cha = v(xdut.xcore.cha)
let chb = v(xdut.xcore.chb)
let vin = v(in)
let vout = v(out)
wrdata control.dat supply fast_pin chop_pin gain0_pin gain1_pin rzen rzen_b sel2 sel2_b sel4 sel8 sel8_b cha chb vin vout
.endc
