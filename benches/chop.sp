jiabuf input offset in both chopper states, from one mismatch draw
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

* chop pin low, then at the rail
op
let rail = v(vdd)
set pins = ( 0 "$&rail" )

setplot new
set results = $curplot
let index = vector(4)
let supply = vector(4)
let cha = vector(4)
let chb = vector(4)
let vin = vector(4)
let vout = vector(4)
let gain = vector(4)

foreach state 1 2
  alter vchop dc = $pins[$state]
  foreach k 1 2
    alter vdrive dc = $levels[$k]
    op
    let {$results}.supply[2 * $state + $k - 3] = v(vdd)
    let {$results}.cha[2 * $state + $k - 3] = v(xdut.xcore.cha)
    let {$results}.chb[2 * $state + $k - 3] = v(xdut.xcore.chb)
    let {$results}.vin[2 * $state + $k - 3] = v(in)
    let {$results}.vout[2 * $state + $k - 3] = v(out)
    ac lin 1 1 1
    let {$results}.gain[2 * $state + $k - 3] = mag(v(out) / (v(in) - v(xdut.fb)))
  end
end

setplot $results
wrdata chop.dat supply cha chb vin vout gain
.endc
