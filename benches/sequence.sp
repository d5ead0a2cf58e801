jiabuf start-up and sar acquisitions across both mode changes, at gains 2, 4 and 8 in turn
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

* gain codes: acquisitions 1, 4 and 7 at gain 2 (00), 2, 5 and 8 at gain 4 (01), 3, 6 and 9 at gain 8 (10).
* the code changes a quarter into the hold before each acquisition (0.5 us or 50 ns after the last
* opening), or 0.5 us after a mode edge, and the input moves with it to the new gain's mid-scale
* (0.8 V out), so that the output stays in range; the input then moves to its level at the acquisition
.param lead_slow = 1.5e-6
.param lead_fast = 150e-9
.param g2 = {a2 - lead_slow}
.param g3 = {a3 - lead_slow}
.param g4 = {rise + 0.5e-6}
.param g5 = {a5 - lead_fast}
.param g6 = {a6 - lead_fast}
.param g7 = {fall + 0.5e-6}
.param g8 = {a8 - lead_slow}
.param g9 = {a9 - lead_slow}

* input of each acquisition, in each gain's range 0.3/G to 1.3/G: every gain and every mode
* sees the output's bottom (0.3 V), top (1.3 V) and middle (0.8 V) once
.param l1 = {0.3 / 2}
.param l2 = {1.3 / 4}
.param l3 = {0.8 / 8}
.param l4 = {1.3 / 2}
.param l5 = {0.8 / 4}
.param l6 = {0.3 / 8}
.param l7 = {0.8 / 2}
.param l8 = {0.3 / 4}
.param l9 = {1.3 / 8}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vdrive drive 0 pwl(0 0.40
+ {a1} 0.40 {a1 + edge} {l1}
+ {g2} {l1} {g2 + edge} {0.8 / 4} {a2} {0.8 / 4} {a2 + edge} {l2}
+ {g3} {l2} {g3 + edge} {0.8 / 8} {a3} {0.8 / 8} {a3 + edge} {l3}
+ {g4} {l3} {g4 + edge} {0.8 / 2} {a4} {0.8 / 2} {a4 + edge} {l4}
+ {g5} {l4} {g5 + edge} {0.8 / 4} {a5} {0.8 / 4} {a5 + edge} {l5}
+ {g6} {l5} {g6 + edge} {0.8 / 8} {a6} {0.8 / 8} {a6 + edge} {l6}
+ {g7} {l6} {g7 + edge} {0.8 / 2} {a7} {0.8 / 2} {a7 + edge} {l7}
+ {g8} {l7} {g8 + edge} {0.8 / 4} {a8} {0.8 / 4} {a8 + edge} {l8}
+ {g9} {l8} {g9 + edge} {0.8 / 8} {a9} {0.8 / 8} {a9 + edge} {l9})
rsource drive in 1k
vmode mode 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
rmode mode fast 1k
* gain pins driven here, through the source impedance of the fast pin; the deck parameter gain is not used
vgain0 code0 0 pwl(0 0
+ {g2} 0 {g2 + edge} {vdd} {g3} {vdd} {g3 + edge} 0
+ {g5} 0 {g5 + edge} {vdd} {g6} {vdd} {g6 + edge} 0
+ {g8} 0 {g8 + edge} {vdd} {g9} {vdd} {g9 + edge} 0)
rgain0 code0 gain0 1k
vgain1 code1 0 pwl(0 0
+ {g3} 0 {g3 + edge} {vdd} {g4} {vdd} {g4 + edge} 0
+ {g6} 0 {g6 + edge} {vdd} {g7} {vdd} {g7 + edge} 0
+ {g9} 0 {g9 + edge} {vdd})
rgain1 code1 gain1 1k
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf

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

.save v(drive) v(cap) v(trk) v(gain0) v(gain1)
.tran 1n {a9 + period_slow} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(drive)
let vcap = v(cap)
let vtrack = v(trk)
let g0 = v(gain0)
let g1 = v(gain1)
wrdata acquire.dat vin vcap vtrack g0 g1
.endc
