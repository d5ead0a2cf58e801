jiabuf first-stage output current of each edge, n1 held at its balanced level
.include build/jiabuf.spice
.include benches/sar_load.spice

vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.4
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* the hold stays open for the balanced operating point, then clamps n1 there
vhold held 0 dc 0
rhold held xdut.xcore.xamp.n1 1e15

.control
set wr_singlescale
set wr_vecnames
setplot new
set results = $curplot
let n1_level = 0
let balance = 0
let rise_current = 0
let fall_current = 0

op
let level = v(xdut.xcore.xamp.n1)
let {$results}.n1_level = level
alter vhold dc = $&level
alter rhold = 1

* the input steered 0.3 V either side of the held loop's level
op
let {$results}.balance = i(vhold)
alter vdrive dc = 0.7
op
let {$results}.rise_current = {$results}.balance - i(vhold)
alter vdrive dc = 0.1
op
let {$results}.fall_current = i(vhold) - {$results}.balance

setplot $results
print n1_level rise_current fall_current > edge_currents.txt
.endc
