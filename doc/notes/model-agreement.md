# Model settling against the extracted core

## Failure

The first model took A(s) with two poles and one zero from a broken-loop AC run of jiabuf_core (inn held by a 1 GH inductor, the test source at inn), the divider from the divider bench, and a hard clip at I5/Cc on the Miller integrator. At tt its fast-mode 0.1% settling was 10% short of the transistors' (83.7 ns against 93.0 ns) and its monitoring-mode settling 43% short (346 ns against 611 ns). The runs were the model bench in a scratch configuration that included signoff/jiabuf.toml, core extracted.

## Causes

Three separate errors were found by comparing the model with the same runs.

1. The closed-loop response of the transistors fell below A/(1 + Aβ) above 1 MHz. In the running loop inn also moves with inp through the input pair and its tail, so the broken-loop A is not the gain that the loop sees, and its DC value was 2 dB high (90.5 dB against 88.4 dB at tt in the fast mode).
2. The transistors' output slope peaked at 18 V/µs in the fast mode at tt against the 29 V/µs of I5/Cc, while the clipped model reached 27 V/µs. A 0.25 V input step leaves the input pair in its transition, where a clip is too sharp.
3. In the monitoring mode the transistors' step overshot by 1.2 mV and decayed over 0.5 µs. The closed-loop AC response showed a bump of 0.06% near 300 kHz, and a fit of three poles and two zeros to A found a left-half-plane doublet at 0.8 MHz (tt), with its zero 2% above its pole, at every corner. In the fast mode the same doublet sits near 10 MHz, close to the loop's crossover.

## Fix

A is now taken in the driver's closed-loop AC run as vout / (vinp − vinn) and fitted with three poles and two zeros (p1, p2, the zero of Rz and Cc, and the doublet). The first stage is I5·tanh(gm1·vd / I5), with gm1 = a0·p1·Cc and I5/Cc from a copy of the tail devices and the Miller units. The model bench prints, at tt, 6.8% in the fast mode and 8.1% in the monitoring mode (model short of the transistors), and at most 9.4% in either mode at any corner of the sign-off (ss_cold), with the fast mode from 9.1% short at ss_cold to 4.1% long at ff_hot (`signoff sim signoff/jiabuf.toml model` at each corner, core extracted).

A linear feedthrough term, vinn = β·vout + γ(s)·vinp with γ fitted from the same run (0.2 at high frequency in the fast mode, 0.055 in the monitoring mode), made the small-signal closed loop exact but moved the fast-mode agreement at ss_cold from −9% to −14%, so it was left out. The model's closed-loop response therefore peaks a few percent higher than the transistors' between 3 and 10 MHz in the fast mode.

## What is left

The model still rises faster than the transistors in the fast mode. On the design of that time, its output slope peaked at 15 V/µs against 12 V/µs at ss_cold, so the input pair compresses more than the tanh of the model, and at tt the model overshot the 1.1 V level by 35 mV against 13 mV. The two errors partly cancel in the settling time. With the feedthrough term the overshoot fell to 17 mV at tt, which was the better waveform, but the settling agreement is the one the row judges.

## Each edge at its own current

With the cascoded mirror load the falling output edge drew only the folding current, while the model slewed both edges at the tail current. The tail copy also overstated the rising edge, since the tail runs at less than its balanced current once the pair is steered (62 µA against 72 µA in the fast mode at tt). The model deck model/decks/edges.sp now holds n1 at its balanced level through a 1 Ω source, steers the input 0.3 V either side, and reads the current that the first stage draws from n1 and pushes into it. Each edge's slew is that current over Cc. On the landed design, before the boosters, this gave 62 and 40 µA in the fast mode and 8.9 and 1.6 µA in the monitoring mode at tt, and the model's falling edge in the monitoring mode came within 15% of the transistors' (1530 ns against 1806 ns at ss_cold), where the symmetric model had given about 830 ns.

## A complex pair at fs_hot_low

With the boosters drawn, the fit of three poles and two zeros at fs_hot_low in the fast mode returned the doublet's pole and p2 as a complex pair near 29 MHz (damping 0.98), and the model bench stopped with an error. The extra well and wiring capacitance on n0 and n2 lowers the mirror's pole, which carries the doublet, until it meets p2. The fit now keeps such a pair as p2 and the doublet's pole, and the step is integrated through one second-order section for p2, the zero of Rz and Cc and the doublet, which holds real and complex poles alike. A test compares a small step through that section with the closed loop's own poles and residues.

With the boosters and the string divider the fast-mode agreement is −8.8% (ss_cold) to +11.7% (ff_hot), and the monitoring mode is 8% to 17% short (`signoff sim signoff/jiabuf.toml model` at each corner, core extracted).

## The zero of Rz and Cc from the servo

With vrz driven by the servo in jiabuf_mirrors, the model bench also runs the rz bench (benches/rz.sp) in each mode, which now writes Rz and gm6 to rz.txt beside its printed rows, and takes the zero z = 1/(Cc (1/gm6 − Rz)) with Cc from the copy of the Miller units. Held in the fit in place of the fitted zero, that zero made the fit fail: in the monitoring mode the fit put a pole in the right half-plane at every corner (near 20 MHz at tt). In the fast mode the fit with the held zero ran and gave settling agreements of −4.5% (tt), −5.7% (ss_cold), −3.2% (ss_hot), +12.5% (ff_hot) and +5.9% (fs_hot_low), but p2 and the doublet's pole came out as one complex pair and the doublet's zero moved from 15.8 MHz to 66 MHz at tt. These figures come from the model bench with the zero held, `signoff sim signoff/jiabuf.toml model` at each corner, and the fast-mode fit was taken from the same run folders after the monitoring mode failed.

The model therefore keeps the fitted zero, which fit_zero_mhz still prints, and prints the zero of Rz and Cc beside it as model_zero_mhz together with the model_rz_gm6 it comes from. A zero beyond 1 THz, and the infinite zero at Rz·gm6 = 1, prints as 10⁶ MHz with its sign. The table gives both per mode from the model bench of the sign-off run `signoff run signoff/jiabuf.toml` with the servo at its final sizes, model fitted to runs with the core extracted.

| Corner | Rz·gm6, fast | From Rz, fast | Fitted, fast | Rz·gm6, monitoring | From Rz, monitoring | Fitted, monitoring |
|---|---|---|---|---|---|---|
| tt | 0.979 | +22.2 GHz | +254 MHz | 1.023 | −3.12 GHz | +22.4 MHz |
| ss_cold | 0.978 | +15.9 GHz | +291 MHz | 0.888 | +407 MHz | +15.6 MHz |
| ss_hot | 1.045 | −7.97 GHz | +251 MHz | 1.114 | −461 MHz | +18.3 MHz |
| ff_hot | 0.958 | +15.3 GHz | +288 MHz | 1.115 | −951 MHz | +35.5 MHz |
| fs_hot_low | 1.012 | −54.6 GHz | +283 MHz | 1.143 | −738 MHz | +28.4 MHz |

The fitted zero lies in the right half-plane in both modes at every corner, a decade or more below the zero of Rz and Cc, and keeps its sign where Rz·gm6 is above one. It therefore stands for excess phase from elsewhere in the loop, not for Rz, and its source is not yet known. The model's op-amp is unchanged, so the fast-mode agreement is as before: −5.9% (tt), −9.0% (ss_cold), −4.6% (ss_hot), +10.9% (ff_hot) and +4.6% (fs_hot_low), model against the extracted core, and the monitoring mode, which no row gates, is 8.0% to 15.3% short (15.3% at fs_hot_low).

## Divider fit with the tap switches

With the tap switches and the switched Cf units in the divider, the model's fit of one doublet over the whole divider sweep (1 kHz to 100 MHz) returned 10.9 ns and 13.0 ns at ss_hot in the fast mode, against 17.5 ns and 20.3 ns from the divider bench, which fits below 20 MHz. The shorter doublet made the model settle the rising step in 96.8 ns against 129.2 ns on the extracted core, and model_agreement read 25.1% (ss_hot) and 24.4% (ss_cold) in the sign-off run. The transistors' step at ss_hot was unchanged from the landing before the gain codes (settle_rise_ns 130.8 ns then, 129.2 ns now, `signoff sim signoff/jiabuf.toml step --corner ss_hot --at fast=1` on both). The model now fits the divider over the divider bench's band, and the same run gives 0.65% at ss_hot (`signoff sim signoff/jiabuf.toml model --corner ss_hot`, core extracted). At gains 4 and 8 the doublet's corners lie above 20 MHz (2.5 to 7.6 ns on the divider bench), where a fit below 20 MHz sets them to zero, so the model fits those codes over the whole sweep.

At gains 4 and 8 the model is not fitted again. It scales p1, the slew rates and the fitted zero by the Cc of the code over that of gain 2, taken from copies of the Miller units in force (model/decks/miller.sp), holds a0, p2 and the doublet, and takes β from the divider run at that code. It prints its settling and gain error at each code beside the transistors' step at that code, and no row gates them.

## With the choppers

The choppers moved model_agreement to 3.5% to 13.2% (ss_cold) in the sign-off run. A larger Cf, tried for the phase margin, made the transistors' step settle without its small undershoot while the model kept it, and the agreement read up to 38%. An input feedthrough term fitted from the closed-loop runs matched the overshoot but not the settling. Both are in the design note *Chopped input in the monitoring mode*.
