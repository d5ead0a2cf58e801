# Second-stage device at the wrong density

## Failure

The acquire bench at ff_hot in the fast mode sampled vout 8.4 mV below 2·vin at vin = 0.15 V, against 5.1 mV. A DC sweep showed a static input error of 2.9 mV at vin = 0.15 V and 1.2 mV at 0.65 V, while the offset bench, which corrects each point by its own measured gain, read a systematic offset of only 0.3 mV. The phase margin in the fast mode at ff_hot was 53.8°.

## Cause

M6 was W = 800 µm at L = 1 µm, five times wider than the systematic-offset ratio asks, so V(n1) sat 58 mV below V(n0) at tt and 87 mV below at ff_hot in the fast mode. With the two input halves at unequal VSD, a common-mode move of the inputs turned into a differential error, and the closed-loop error grew towards the bottom of the input range. The wide M6 also put about 7 pF of gate on n1, which held the output pole down.

## Fix

M6 is W = 340 µm in 17 fingers, which keeps V(n1) within 15 mV of V(n0) in the fast mode at tt and ff_hot. The replica MBOT follows at the same density (W = 21 µm). The open-loop gain at 0.3 V and ff_hot is 61.8 dB in the fast mode, because M6 now needs more VDS there. Cc was raised from 1.6 pF to 2 pF (31 µm by 31 µm), and the fast-mode phase margin at ff_hot rose to 57.0°, with fast-mode settling at most 165 ns at ss_hot. The acquire error at ff_hot in the fast mode is 4.7 mV. All figures are from the schematic (`signoff run signoff/jiabuf.toml`).

The lengths of M4 (4 µm) and M6 (1 µm) differ, so the ratio (W/L)6/(W/L)4 = 2(W/L)7/(W/L)5 does not hold on paper. M6's width was set in simulation so that V(n1) equals V(n0), which is the condition that the ratio stands for. Both modes keep it, because M5 and M7 are scaled together from vbp.

The cascoded mirror load of the design note *Input pair in triode at fs, 1.62 V and 85 °C* later removed the link between V(n1) and V(n0). M3 and M4 now see equal VDS through the cascodes, and M6 keeps W = 340 µm for its output pole.
