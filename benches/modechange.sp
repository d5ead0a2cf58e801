jiabuf bias line and output across both mode changes
.include build/jiabuf.spice
.include benches/sar_load.spice

vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.65
rsource drive in 1k
vmode mode 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

.save v(out) v(fast) v(xdut.xcore.iref) i(vsupply)
.tran 0.1n 10u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let mode_pin = v(fast)
let vout = v(out)
wrdata modechange.dat mode_pin vout
let line = v(xdut.xcore.iref)
let idd = -i(vsupply)

* levels just before each edge
meas tran line_before_rise find line at=2u
meas tran line_before_fall find line at=6u
meas tran out_before_rise find v(out) at=2u
meas tran out_before_fall find v(out) at=6u

* largest excursion within 1 us after each edge
let line_shift_rise = abs(line - line_before_rise) / line_before_rise * 100
let line_shift_fall = abs(line - line_before_fall) / line_before_fall * 100
let out_shift_rise = abs(v(out) - out_before_rise) * 1e3
let out_shift_fall = abs(v(out) - out_before_fall) * 1e3
meas tran line_dip_rise max line_shift_rise from=2u to=3u
meas tran line_dip_fall max line_shift_fall from=6u to=7u
meas tran out_dip_rise max out_shift_rise from=2u to=3u
meas tran out_dip_fall max out_shift_fall from=6u to=7u
let line_dip = (line_dip_rise + line_dip_fall + abs(line_dip_rise - line_dip_fall)) / 2
let out_dip = (out_dip_rise + out_dip_fall + abs(out_dip_rise - out_dip_fall)) / 2

* the mode must really change, which the supply current shows
meas tran idd_monitor avg idd from=1u to=2u
meas tran idd_fast avg idd from=5u to=6u

if idd_fast lt 2 * idd_monitor
  echo "dips withheld: the supply current did not rise in the fast mode"
else
  if line_before_rise lt 0.1
    echo "dips withheld: the bias line is dead"
  else
    if abs(out_before_rise - 1.3) gt 0.02
      echo "dips withheld: the output is not at 1.3 V before the edges"
    else
      echo "line_dip_pct = $&line_dip"
      echo "vout_dip_mv = $&out_dip"
    end
  end
end
.endc
