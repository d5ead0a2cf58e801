jiabuf_core open-loop gain at three output levels
.include build/jiabuf_core.spice
.include benches/sar_load.spice


vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.4
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop mid inn jiabuf_core
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* loop closed at dc only
lbreak mid inn 1g
vtest test 0 dc 0 ac 1
ccouple test inn 1

* input levels for 0.3, 0.8 and 1.3 V out at the gain code
.csparam input_scale = {2 / gain}

.control
set wr_singlescale
set wr_vecnames
let scaled = 0.15 * input_scale
set bottom = "$&scaled"
let scaled = 0.40 * input_scale
set middle = "$&scaled"
let scaled = 0.65 * input_scale
set top = "$&scaled"
set levels = ( $bottom $middle $top )
set tags = ( "0p3" "0p8" "1p3" )

setplot new
set results = $curplot
let index = vector(3)
compose target values 0.3 0.8 1.3
let vout = vector(3)
let gain_db = vector(3)

foreach k 1 2 3
  alter vdrive dc = $levels[$k]
  op
  let {$results}.vout[$k - 1] = v(out)
  if $k = 1
    let vsd1 = (v(xdut.xamp.tail) - v(xdut.xamp.n0)) * 1e3
    echo "vsd1_mv = $&vsd1"
  end
  ac lin 1 1 1
  let {$results}.gain_db[$k - 1] = db(v(out) / (v(in) - v(inn)))
  * stage gains from node voltages, which survive extraction
  let stage2 = db(v(out) / v(xdut.xamp.n1))
  echo "a2_db_$tags[$k] = $&stage2"
  if $k = 1
    let stage1 = db(v(xdut.xamp.n1) / (v(in) - v(inn)))
    echo "a1_db_0p3 = $&stage1"
  end
end

setplot $results
wrdata openloop.dat target vout gain_db
.endc
