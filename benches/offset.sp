jiabuf offset and open-loop gain at both ends of the input range
.include build/jiabuf.spice
.include benches/sar_load.spice

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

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

* the input range's ends at the gain code
.csparam input_scale = {2 / gain}

.control
set wr_singlescale
set wr_vecnames
let scaled = 0.15 * input_scale
set bottom = "$&scaled"
let scaled = 0.65 * input_scale
set top = "$&scaled"
set levels = ( $bottom $top )

setplot new
set results = $curplot
let index = vector(2)
let vin = vector(2)
let vout = vector(2)
let gain = vector(2)

foreach k 1 2
  alter vdrive dc = $levels[$k]
  op
  let {$results}.vin[$k - 1] = v(in)
  let {$results}.vout[$k - 1] = v(out)
  ac lin 1 1 1
  let {$results}.gain[$k - 1] = mag(v(out) / (v(in) - v(xdut.fb)))
end

setplot $results
wrdata offset.dat vin vout gain
.endc
