jiabuf start-up and sar acquisitions across both mode changes
.include build/jiabuf.spice
.include benches/sar_load.spice

.param ramp = 100e-6
.param edge = 2e-9
.param track_slow = 10e-6
.param hold_slow = 2e-6
.param period_slow = {track_slow + hold_slow + 2 * edge}
.param track_fast = 250e-9
.param hold_fast = 200e-9
.param period_fast = {track_fast + hold_fast + 2 * edge}

* acquisition starts and mode edges
.param a1 = 160e-6
.param a2 = {a1 + period_slow}
.param a3 = {a2 + period_slow}
.param rise = {a3 + period_slow}
.param a4 = {rise + 1e-6}
.param a5 = {a4 + period_fast}
.param a6 = {a5 + period_fast}
.param fall = {a6 + period_fast}
.param a7 = {fall + 1e-6}
.param a8 = {a7 + period_slow}
.param a9 = {a8 + period_slow}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 pwl(0 0.40
+ {a1} 0.40 {a1 + edge} 0.15 {a2} 0.15 {a2 + edge} 0.65 {a3} 0.65 {a3 + edge} 0.40
+ {a4} 0.40 {a4 + edge} 0.15 {a5} 0.15 {a5 + edge} 0.65 {a6} 0.65 {a6 + edge} 0.40
+ {a7} 0.40 {a7 + edge} 0.15 {a8} 0.15 {a8 + edge} 0.65 {a9} 0.65 {a9 + edge} 0.40)
rsource drive in 1k
vmode mode 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
rmode mode fast 1k
.include benches/gain_code.spice
xdut vdd 0 in out fast gain0 gain1 jiabuf

vtrack trk 0 pwl(0 0
+ {a1 + edge} 0 {a1 + 2 * edge} {vdd} {a1 + edge + track_slow} {vdd} {a1 + 2 * edge + track_slow} 0
+ {a2 + edge} 0 {a2 + 2 * edge} {vdd} {a2 + edge + track_slow} {vdd} {a2 + 2 * edge + track_slow} 0
+ {a3 + edge} 0 {a3 + 2 * edge} {vdd} {a3 + edge + track_slow} {vdd} {a3 + 2 * edge + track_slow} 0
+ {a4 + edge} 0 {a4 + 2 * edge} {vdd} {a4 + edge + track_fast} {vdd} {a4 + 2 * edge + track_fast} 0
+ {a5 + edge} 0 {a5 + 2 * edge} {vdd} {a5 + edge + track_fast} {vdd} {a5 + 2 * edge + track_fast} 0
+ {a6 + edge} 0 {a6 + 2 * edge} {vdd} {a6 + edge + track_fast} {vdd} {a6 + 2 * edge + track_fast} 0
+ {a7 + edge} 0 {a7 + 2 * edge} {vdd} {a7 + edge + track_slow} {vdd} {a7 + 2 * edge + track_slow} 0
+ {a8 + edge} 0 {a8 + 2 * edge} {vdd} {a8 + edge + track_slow} {vdd} {a8 + 2 * edge + track_slow} 0
+ {a9 + edge} 0 {a9 + 2 * edge} {vdd} {a9 + edge + track_slow} {vdd} {a9 + 2 * edge + track_slow} 0)
xload out cap trk vdd 0 sar_load

.save v(drive) v(cap) v(trk)
.tran 1n {a9 + period_slow} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vcap = v(cap)
let vtrack = v(trk)
wrdata acquire.dat vin vcap vtrack
.endc
