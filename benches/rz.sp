jiabuf nulling resistor against gm6
.include build/jiabuf.spice
.include benches/sar_load.spice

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

* test currents into inner nets of the core, which the extracted core keeps as labels
izero xdut.xcore.xamp.n1 xdut.xcore.xamp.cz dc 0 ac 0
izero4 xdut.xcore.xamp.n1 xdut.xcore.xamp.cz4 dc 0 ac 0
iload 0 out dc 0 ac 0

.control
op
let vout = v(out)
let vgs_mv = (v(xdut.xcore.vrz) - v(xdut.xcore.xamp.n1)) * 1000
set vout_v = $&vout
set vgs = $&vgs_mv

* at 1 hz cc is open, so all of izero flows through the segments
alter izero acmag = 1
ac lin 1 1 1
let rz = real(v(xdut.xcore.xamp.cz) - v(xdut.xcore.xamp.n1))
set rz_ohm = $&rz

* the same through the series switch of the unit that gain 2 adds
alter izero acmag = 0
alter izero4 acmag = 1
ac lin 1 1 1
let rz = real(v(xdut.xcore.xamp.cz4) - v(xdut.xcore.xamp.n1))
set rz_switched_ohm = $&rz
alter izero4 acmag = 0

* the loop holds out, so m6 sinks iload and n1 moves by iload/gm6
alter izero acmag = 0
alter iload acmag = 1
ac lin 1 1 1
let gm6 = 1 / real(v(xdut.xcore.xamp.n1))
let rz = $rz_ohm
let rz_switched = $rz_switched_ohm

let vout = $vout_v
let vgs_mv = $vgs
if abs(vout - 0.8) gt 0.02
  echo "rz: output at $&vout V, not 0.8 V, so nothing is printed"
else
  if rz le 0 or rz_switched le 0 or gm6 le 0
    echo "rz: rz or gm6 is not positive, so nothing is printed"
  else
    let ratio = rz * gm6
    echo "rz_gm6 = $&ratio"
    let ratio = rz_switched * gm6
    echo "rz_switched_gm6 = $&ratio"
    echo "rz_vgs_mv = $&vgs_mv"
* rz and gm6 apart, for the model
    print rz gm6 > rz.txt
  end
end
.endc
.end
