jiabuf supply current at the top of the input range
.include build/jiabuf.spice
.include benches/sar_load.spice


vsupply vdd 0 {vdd}
vdrive drive 0 dc 0.65
rsource drive in 1k
vmode mode 0 {fast*vdd}
rmode mode fast 1k
.include benches/gain_code.spice
.include benches/chop_code.spice
xdut vdd 0 in out fast gain0 gain1 chop jiabuf
vtrack trk 0 {vdd}
xload out cap trk vdd 0 sar_load

* every device current is saved, since the post script finds the devices on vdd in the netlist
.options savecurrents
.save v(out) i(vsupply)
.tran 1n 10u 0 10n

.control
run
let idd = -i(vsupply) * 1e6
meas tran idd_mean avg idd from=8u to=10u
meas tran vout_mean avg v(out) from=8u to=10u

* a dead driver draws little, so the current is reported only with the output where it belongs
if abs(vout_mean - 1.3) lt 0.02
  echo "idd_ua = $&idd_mean"
else
  echo "idd_ua withheld: the output sits at $&vout_mean V, not 1.3 V"
end

* shares for the post script
* the listing cuts the kit's model cards past 4 kB with a warning each, and only device lines are read
print idd_mean vout_mean > supply_total.txt
listing expand > supply_netlist.txt
let cut-tstart = 7.9u
cutout
set wr_singlescale
set wr_vecnames
wrdata supply_currents.dat all
.endc
