jiabuf_core loop gain at gain 2 by the tian probe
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

* tian probe between the divider tap and the inverting input
vprobe mid inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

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

foreach k 1 2 3
  alter vdrive dc = $levels[$k]

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 10g
  set voltage_run = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10g
  set current_run = $curplot

  setplot new
  let freq = real({$voltage_run}.frequency)
  let re_v1 = real({$voltage_run}.v(inn))
  let im_v1 = imag({$voltage_run}.v(inn))
  let re_i1 = real({$voltage_run}.i(vprobe))
  let im_i1 = imag({$voltage_run}.i(vprobe))
  let re_v2 = real({$current_run}.v(inn))
  let im_v2 = imag({$current_run}.v(inn))
  let re_i2 = real({$current_run}.i(vprobe))
  let im_i2 = imag({$current_run}.i(vprobe))
  wrdata tian_$tags[$k].dat re_v1 im_v1 re_i1 im_i1 re_v2 im_v2 re_i2 im_i2
end

* capacitance that the tap and cf switches hang on mid at mid-scale: an off switch adds
* its mid-side junction and overlap, an on switch all of itself, since its far side sits
* one on-resistance away
alter vdrive dc = $middle
op
let switch_f = 0
set switches = ( @m.xdut.xdiv.xmt4.msky130_fd_pr__nfet_01v8 @m.xdut.xdiv.xmt2.msky130_fd_pr__nfet_01v8 @m.xdut.xdiv.xmt1.msky130_fd_pr__nfet_01v8 @m.xdut.xdiv.xmfa.msky130_fd_pr__nfet_01v8 @m.xdut.xdiv.xmfb.msky130_fd_pr__nfet_01v8 )
foreach device $switches
  let vgs = {$device}[vgs]
  if vgs gt 0.5
    let switch_f = switch_f + {$device}[capbs] + {$device}[capbd] + {$device}[cgg]
  else
    let switch_f = switch_f + {$device}[capbs] + abs({$device}[cgs])
  end
end
let switch_ff = switch_f * 1e15
echo "inn_switch_ff = $&switch_ff"
.endc
