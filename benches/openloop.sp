jiabuf_core open-loop gain at three output levels
.include build/jiabuf_core.spice
.include benches/sar_load.spice


vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.4
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
xdut vdd 0 in out fast mid inn jiabuf_core
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* loop closed at dc only
lbreak mid inn 1g
vtest test 0 dc 0 ac 1
ccouple test inn 1

.control
set wr_singlescale
set wr_vecnames
set levels = ( 0.15 0.40 0.65 )
set tags = ( "0p3" "0p8" "1p3" )

* probes of the op-amp devices
set m6_device = @m.xdut.xamp.xm6.msky130_fd_pr__nfet_01v8_lvt
set m1_device = @m.xdut.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt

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
  let i_m6 = {$m6_device}[id] * 1e6
  echo "i_m6_ua_$tags[$k] = $&i_m6"
  if $k = 1
    * bsim4 reports vds and vdsat of a pfet with the sign of its type, so both are positive in saturation
    let margin = ({$m1_device}[vds] - {$m1_device}[vdsat]) * 1e3
    echo "vsd1_margin_mv = $&margin"
  end
  ac lin 1 1 1
  let {$results}.gain_db[$k - 1] = db(v(out) / (v(in) - v(inn)))
  if $k = 1
    * first-stage gain at the input bottom, since a hot pair can lose gain with its vsd margin still positive
    let stage1 = db(v(xdut.xamp.n1) / (v(in) - v(inn)))
    echo "stage1_gain_db = $&stage1"
  end
end

setplot $results
wrdata openloop.dat target vout gain_db
.endc
