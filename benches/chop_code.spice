* chop pin from the deck's chop (0 or 1), through the source impedance of the fast pin
vchop chopcode 0 {chop * vdd}
rchop chopcode chop 1k
