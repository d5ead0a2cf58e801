jiabuf miller capacitance at each gain code
.include replicas.spice

vmiller2 plate2 0 dc 0 ac 1
xmiller2 plate2 0 miller_copy
vmiller4 plate4 0 dc 0 ac 1
xmiller4 plate4 0 miller_copy_4
vmiller8 plate8 0 dc 0 ac 1
xmiller8 plate8 0 miller_copy_8

.control
ac lin 1 1meg 1meg
let cc_2 = real(-imag(i(vmiller2)) / (2 * pi * frequency))
let cc_4 = real(-imag(i(vmiller4)) / (2 * pi * frequency))
let cc_8 = real(-imag(i(vmiller8)) / (2 * pi * frequency))
print cc_2 cc_4 cc_8 > miller.txt
.endc
