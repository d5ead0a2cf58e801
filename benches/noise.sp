jiabuf input-referred noise
.include build/jiabuf.spice
.include benches/sar_load.spice

.param fast=0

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

.control
set wr_singlescale
set wr_vecnames

* spectrum
noise v(out) vdrive dec 20 1 10meg
setplot previous
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise.dat inoise onoise

* 1 khz is a point of the sweep
let at_1k = abs(frequency - 1e3) lt 1e-3
if mean(at_1k) * length(at_1k) = 1
  let vn = vecmax(inoise_spectrum * at_1k) * 1e9
  echo "vn_nv = $&vn"
else
  echo "vn_nv withheld: the sweep has no point at 1 kHz"
end

* contributions at 1 khz
noise v(out) vdrive lin 1 1k 1k 1
print all > noise_1k.txt
.endc
