# Falling output edge in the monitoring mode

## Failure

In the monitoring mode the output fell far more slowly than it rose. The falling edge of settle_monitor took 1806 ns at ss_cold against 916 ns for the rising one, and after 2 µs at vin = 0.9 V through 1 kΩ the output took 2292 ns (tt), 2407 ns (ss_hot) and 3902 ns (ss_cold) to come within 0.8 mV of its final value once vin returned to 0.4 V (extracted core, figures in the tables below).

## Cause

The current into n1 is I2 − I1 only while it is smaller than the folding current. Beyond that MC4 cuts off, n2 rises, and MB4 alone pulls n1 up, so the output falls at 2 µA/2.4 pF in the monitoring mode and 44 µA/2.4 pF in the fast mode, against I5/Cc on the rising edge. The folding current cannot rise in the monitoring mode, since that costs random and systematic offset (design note *Random offset with the cascoded mirror*).

## Attempts

Each attempt adds a pfet_01v8 from n2 to n1 with its n-well on n2 (MSB4) and its mirror image from n0 to ng with its n-well on n0 (MSB3).

1. Gates on vss, W = 8 µm, L = 0.5 µm (drawn and extracted). Recovery and settling met at every corner, but the fast-mode systematic offset moved from −0.235 to −0.430 mV at fs_hot_low, and by 52 to 58 µV at ss_hot and ff_hot. In the fast mode ng sits at 0.71 V and n1 at 0.59 V at fs_hot_low, so with its gate on vss each booster conducts from its drain side, MSB3 2.7 µA and MSB4 0.25 µA (operating point, schematic). The current that MSB3 takes past MC3 lowers MC3's VGS and raises n0, and M3, close to the edge of saturation there, changes its current. MSB3 alone moved the offset by −177 µV and MSB4 alone by +30 µV (offset bench, schematic).
2. Gates on their drains (ng and n1), W = 8 µm. The fast-mode offset at fs_hot_low stayed within 1 µV, but a booster now conducts only once n2 is a threshold above n1, and the recovery from 0.9 V took 3036 ns at ss_cold (schematic).
3. Cross-coupled gates (MSB4 on n0, MSB3 on n2), W = 8 µm and 16 µm. The fast-mode offset at fs_hot_low stayed within 4 µV, but the recovery from 0.9 V took 1750 ns and 1660 ns at ss_cold (schematic, without the wire loads), too close to 2 µs. n2 must rise a threshold above n0 before MSB4 conducts, and the tail rises with it, from 1.15 V just after the input edge to 1.31 V while the output falls (W = 16 µm, ss_cold, schematic).

## Fix

Both gates are on rzen, which is low only in the monitoring mode. There, ng and n1 sit near 0.46 V and the boosters stay off until n2 rises, which is the behaviour of attempt 1 without its offset in the fast mode. In the fast mode the gates are at vdd and the boosters are off, and the falling edge keeps the 44 µA folding current, which already gives a falling slew above half the rising one.

| Device | Type | W/L (µm) | Fingers | Drain | Gate | Source and well |
|---|---|---|---|---|---|---|
| MSB3 | pfet_01v8 | 24/0.5 | 6 | ng | rzen | n0 |
| MSB4 | pfet_01v8 | 24/0.5 | 6 | n1 | rzen | n2 |

W = 16 µm gave a falling slew of 0.49 of the rising one at fs_hot_low in the monitoring mode, and W = 32 µm cost 0.94° of fast-mode phase margin at fs_hot_low against 0.71° for W = 24 µm (loop bench, schematic). The margin loss comes from MSB4 alone, so it grows with the width. A 4 µm finger at L = 0.5 µm gives no BSIM4 parameter-check message at tt, ss, ff, sf and fs at −20 and 85 °C (one deck a corner with W = 24 µm in six fingers, and with W = 8 µm in two, each bsim4v5.out read and deleted, as in the design note *Devices on model bins with parameter-check messages*).

## Layout

The boosters form a row of their own between the cascodes and the mirror, MSB3 left and MSB4 right of the axis, each in an n-well whose n+ ring is on its source net. The inner side of each ring lies under the n0 or n2 line, which takes the sources and the well through one via stack, so n0 gets no wiring beyond that stack. MSB3's drain reaches ng on the axis, and MSB4's drain runs on metal 2 to the n1 riser beside the mirror. Both wells share one p+ ring on vss, strapped to the cascodes' and the mirror's rings. rzen comes from the segment switches on metal 4 over M6. The mirror and every row below it moved down by 11.7 µm, so the cell is now 123.8 µm by 136.3 µm (16876 µm²). inn is unchanged.

| Net | Wiring before (fF) | Wiring after (fF) |
|---|---|---|
| inn | 33.5 | 33.5 |
| n0 | 59.4 | 74.6 |
| n2 | 61.7 | 76.5 |
| ng | 75.0 | 81.1 |
| n1 | 169.0 | 177.8 |

The figures are the sum of each net's coupling capacitors in the extraction of `signoff run signoff/jiabuf_opamp.toml`. Most of the rise on n0 and n2 is the wells' capacitance to the substrate and the longer n0 and n2 risers past the new row.

## Results

Every figure is from the extracted core with `signoff sim signoff/jiabuf.toml BENCH --corner C`. Recovery is the time for the output to come within 0.8 mV of its final value after vin returns to 0.4 V from 2 µs at 0.9 V (high) or at −0.05 V (low) through 1 kΩ, measured with a deck of the same kind as the step bench before the recovery bench was written. The recovery bench of the sign-off, with the string divider in place as well, gives 791 to 1247 ns in the monitoring mode and 134 to 258 ns in the fast mode, worst at ss_cold (README, Results).

| Corner | Recovery from high, monitoring (ns) | Recovery from low, monitoring (ns) | Recovery from high, fast (ns) | Recovery from low, fast (ns) |
|---|---|---|---|---|
| tt | 2292 → 797 | 781 → 845 | 162 → 165 | 193 → 176 |
| ss_cold | 3902 → 1262 | 908 → 1072 | 251 → 256 | 229 → 222 |
| ss_hot | 2407 → 967 | 846 → 965 | 190 → 196 | 214 → 199 |
| ff_hot | 872 → 392 | 669 → 538 | 98 → 99 | 168 → 142 |
| fs_hot_low | 1196 → 561 | 627 → 512 | 135 → 134 | 156 → 144 |

The recovery from the low overload is slower than before at tt, ss_cold and ss_hot, by up to 165 ns, and stays within 2 µs.

| Corner | settle_ns, monitoring | settle_ns, fast | Falling/rising slew, monitoring | Falling/rising slew, fast |
|---|---|---|---|---|
| tt | 1055 → 610 | 99 → 104 | 0.24 → 0.94 | 0.93 → 0.93 |
| ss_cold | 1806 → 914 | 139 → 142 | 0.23 → 1.02 | 0.87 → 0.87 |
| ss_hot | 1307 → 742 | 116 → 121 | 0.24 → 1.06 | 0.97 → 0.97 |
| ff_hot | 529 → 387 | 92 → 91 | 0.30 → 0.90 | 1.05 → 1.04 |
| fs_hot_low | 636 → 403 | 100 → 100 | 0.24 → 0.60 | 0.89 → 0.89 |

The slew of each edge is 60% of the swing over the time from 20% to 80%, read from step.dat of the step bench.

| Corner | vos_mv, monitoring | vos_mv, fast | pm_deg, monitoring | pm_deg, fast |
|---|---|---|---|---|
| tt | −0.0012 → −0.0011 | −0.1667 → −0.1667 | 69.9 → 69.2 | 64.3 → 63.7 |
| ss_cold | 0.0047 → 0.0048 | −0.1172 → −0.1172 | 70.1 → 69.4 | 68.0 → 67.4 |
| ss_hot | −0.0026 → −0.0024 | −0.2026 → −0.2034 | 71.1 → 70.5 | 66.8 → 66.2 |
| ff_hot | −0.0277 → −0.0281 | −0.2776 → −0.2777 | 68.4 → 67.7 | 59.5 → 58.8 |
| fs_hot_low | −0.0083 → −0.0117 | −0.2353 → −0.2358 | 66.6 → 65.8 | 57.7 → 57.0 |

The systematic offset moves by 3.4 µV at most (fs_hot_low, monitoring). The fast-mode phase margin at fs_hot_low falls by 0.7° to 57.0°, 2.0° above its limit. The random offset over 300 samples at tt with seed 2 (`signoff sim signoff/jiabuf.toml offset --corner tt --samples 300 --seed 2`) went from 1.12 to 1.09 mV in the fast mode and from 1.18 to 1.13 mV in the monitoring mode. The new devices change the order of the draws, so the change is within the scatter of a 300-sample sigma.

The other rows that the first stage touches hold, each the worst over the five corners and both modes.

| Row | Before | After |
|---|---|---|
| openloop gain_db | 80.82 dB (ff_hot, monitoring) | 80.79 dB (ff_hot, monitoring) |
| acquire err_mv | 3.951 mV (ff_hot, monitoring) | 3.954 mV (ff_hot, monitoring) |
| modechange line_dip_pct | 3.53% (ff_hot) | 3.49% (ff_hot) |
| sequence err_mv, tt | 3.124 mV | 3.123 mV |
