# Output step disturbs the vbp line

## Failure

With the op-amp core first extracted, the fast-mode 0.1% settling of the 0.6 V to 1.1 V step rose from 164 ns on the schematic to 181 ns at ss_hot (step bench, `signoff run` with the fs_hot_low corner added). The response overshot and then undershot the band by about 0.8 mV between 120 and 180 ns, a tail that decayed with a time constant of 25 to 50 ns.

## Cause

The output swings 0.5 V across the gate-drain capacitance of M7 (W = 845 µm) and about 53 fF of extracted wiring between out and vbp. The charge moves the vbp line, which is held only by the diode MP0 at 16 µA (about 0.4 mS) against some 7 pF of M7 and M5 gate, so I7 is disturbed for several tens of nanoseconds and the loop has to correct it. A 1 µF capacitor on vbp in a copy of the schematic deck removed the tail (settling 104 ns at tt against 136 ns, and 146 ns with the 53 fF added). The extracted wiring alone moved the schematic figure at tt from 136 ns to 146 ns and at ss_hot from 118 ns to 174 ns, because the tail sits close to the 0.5 mV band and a small change in its size moves the settling time from one lobe of the ringing to the next.

## Attempts

1. A 5 pF cap_mim_m3_1 from vbp to vdd. The disturbance became smaller but decayed more slowly, and settling at tt became 154 ns while ss_hot improved to 132 ns (extracted core). 2 pF and 3 pF changed nothing, so a capacitor of practical size sits on the wrong side of the trade.
2. A diode of three times MP0 (MP0X) on vbp in the fast mode, fed from eight more drain-switched segments of the mirror bank. The conductance of vbp rises fourfold at the same density, and settling fell to 108 to 136 ns over the five corners with the extracted core. The first segments were single 6 µm fingers, whose current per micrometre is 15% higher than that of the 2 µm vbp segments, which raised I7 by 12% and the fast supply current by 115 µA. With 2 µm fingers (W = 6 µm, nf = 3) the density matches and the fast supply current rises by 44 µA.

## Fix

MP0X (pfet_01v8, W = 78 µm, L = 1 µm) is connected to vbp through the drain switch MSWD, and its 44 µA comes from MS9 to MS16 through the drain switch MSWX, both closed only in the fast mode. The monitoring mode is unchanged. The extra drain switch added to the charge that the mode edges put on iref, and the gate-line dip rose to 5.8% at ff_hot against the 5% of the own row mode_change_line, so C2 on iref grew from 4 pF to 8 pF (six units of 26 µm), which brought it to 3.5%.
