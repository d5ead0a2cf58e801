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

* test currents across the output chopper's switches: d3 to ng and d4 to n1 are on in state a,
* d4 to ng and d3 to n1 in state b, which only chop in the monitoring mode selects
.csparam state_b = {chop > 0.5 && fast < 0.5}
ichopa3 xdut.xamp.ng xdut.xamp.d3 dc 0 ac 0
ichopa4 xdut.xamp.n1 xdut.xamp.d4 dc 0 ac 0
ichopb4 xdut.xamp.ng xdut.xamp.d4 dc 0 ac 0
ichopb3 xdut.xamp.n1 xdut.xamp.d3 dc 0 ac 0

* copies of m6 and of m3 with m4 at their operating points, for the gate lines' capacitance
ecopy6 gate6 0 xdut.xamp.n1 0 1
edrain6 drain6 0 out 0 1
xcopy6 drain6 gate6 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=340 nf=17
ecopy3 gate3 0 xdut.xamp.ng 0 1
edrain3 drain3 0 xdut.xamp.n0 0 1
xcopy3 drain3 gate3 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=100 nf=12

* copies of the input chopper's two switches on inn in state a, mia1 on and mib2 off
ecopyinn copyinn 0 inn 0 1
ecopyg2 copyg2 0 xdut.xamp.g2 0 1
xcopyon copyinn vdd copyinn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcopyoff copyinn 0 copyg2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
* the on switch's junctions and gate sit on inn as the divider's do, the off switch's inn junction and overlap
let junction_f = @m.xcopyon.msky130_fd_pr__nfet_01v8[capbd] + @m.xcopyon.msky130_fd_pr__nfet_01v8[capbs] + @m.xcopyoff.msky130_fd_pr__nfet_01v8[capbd]
let chopper_f = junction_f + @m.xcopyon.msky130_fd_pr__nfet_01v8[cgg] + abs(@m.xcopyoff.msky130_fd_pr__nfet_01v8[cgd])
let junction_ff = junction_f * 1e15
let chopper_ff = chopper_f * 1e15
echo "inn_chopper_junction_ff = $&junction_ff"
echo "inn_chopper_ff = $&chopper_ff"

* output chopper on-resistance at 1 hz, where d3 and d4 leave the switch as the only path
let c_line = @m.xcopy3.msky130_fd_pr__nfet_01v8_lvt[cgg]
set c_ng = $&c_line
let c_line = @m.xcopy6.msky130_fd_pr__nfet_01v8_lvt[cgg]
set c_n1 = $&c_line
alter vprobe acmag = 0
alter iprobe acmag = 0
if state_b
  set sides = ( ichopb4 ichopb3 )
  set drains = ( d4 d3 )
else
  set sides = ( ichopa3 ichopa4 )
  set drains = ( d3 d4 )
end
alter $sides[1] acmag = 1
ac lin 1 1 1
let ron = real(v(xdut.xamp.$drains[1]) - v(xdut.xamp.ng))
set ron_ng = $&ron
alter $sides[1] acmag = 0
alter $sides[2] acmag = 1
ac lin 1 1 1
let ron = real(v(xdut.xamp.$drains[2]) - v(xdut.xamp.n1))
set ron_n1 = $&ron
alter $sides[2] acmag = 0

setplot new
let index = vector(1)
let ron_ng = $ron_ng
let ron_n1 = $ron_n1
let c_ng = $c_ng
let c_n1 = $c_n1
wrdata chop_pole.dat ron_ng ron_n1 c_ng c_n1
.endc
