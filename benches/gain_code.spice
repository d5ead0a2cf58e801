* gain pins from the deck's gain (2, 4 or 8), through the source impedance of the fast pin
vgain0 code0 0 {(gain > 3 && gain < 6) ? vdd : 0}
rgain0 code0 gain0 1k
vgain1 code1 0 {gain > 6 ? vdd : 0}
rgain1 code1 gain1 1k
