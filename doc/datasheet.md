# jiabuf datasheet

jiabuf is a non-inverting driver with a gain of 2, 4 or 8 for a 10-bit SAR converter, built from SKY130 transistors for a 1.8 V supply. It drives 0.3 to 1.3 V into the converter's sampling switch and 2 pF sampling capacitor from 0.3/G to 1.3/G V at gain G (0.15 to 0.65 V at gain 2), through a 1 kΩ source. A monitoring mode draws under 100 µA for continuous ECG and PPG acquisition, and a fast mode draws under 0.9 mA for burst acquisition. One CMOS pin selects the mode, two select the gain, and in the monitoring mode a fourth swaps the polarity of the first stage, so that a converter that averages a pair of conversions, one in each state, cancels the op-amp's random offset.

Every figure in this datasheet comes from the sign-off run `signoff run signoff/jiabuf.toml` of 2026-12-25, in which the op-amp core jiabuf_opamp is extracted from its layout (capacitance only) and the bias, mirror bank, control cell and divider are simulated from their schematics with junction areas and estimated wire loads. Figures marked "model" are printed by the project's Python model, fitted at each corner to block runs of the same netlists. No figure is measured on silicon.

## Features

- Gain of 2, 4 or 8 from two pins, set by taps of one string of eight matched res_high_po_5p73 units, with no trim
- Cc and Cf switched with the gain, so the loop keeps its phase margin and settling time at every gain
- Untrimmed random input offset sigma of 1.25 mV in the monitoring mode over 300 samples at tt (offset bench, `signoff sim signoff/jiabuf.toml offset --corner tt --samples 300 --seed 2 --at fast=0`, core extracted)
- Two modes from one pin: 92 µA and 716 µA at tt, reference and divider included
- Chopped input in the monitoring mode: the mean of the two chopper states' offsets has a sigma of about 1 µV over 50 samples at tt and stays within ±26 µV at every corner
- 0.1% settling of a 0.5 V output step in at most 165 ns (fast) and under 1 µs (monitoring) with the SAR load at gain 2, with both edges slewing at comparable rates
- Recovery from a 2 µs input overload to 0.8 mV in under 300 ns (fast) and 1.5 µs (monitoring), with no output reversal
- Open-loop gain of 79.8 dB or more and phase margin above 55° at every corner and gain
- Miller compensation with a nulling resistor of switched triode segments, held at 1/gm6 at mid-scale output by a servo and with a segment count that follows gm6 between the modes
- Start-up from a 100 µs supply ramp in under 130 µs, the nulling resistor's gate included
- Drawn, DRC and LVS clean op-amp core of 16876 µm², both choppers included

## Block diagram

```
                      vdd                   chop   fast  gain1 gain0
                       |                      |      |     |     |
              +--------+-----------------------------+-----+-----+-----+
              |  jiabuf_bias         jiabuf_mirrors     jiabuf_control |
              |  beta multiplier --> iref -> vbp        static CMOS    |
              |  start-up kick       vrz (Rz servo)     rzen, rzen_b,  |
              |                      vcn, vbb           sel2/4/8,      |
              |                                         cha, chb       |
              |                               |            |           |
              |                               v            v           |
 --[ 1 kΩ ]-- vin ------> inp   jiabuf_opamp        out ---+--------- vout --> SAR switch, 2 pF
              |           inn   choppers, two-stage Miller |           |
              |            ^    Cc 2.4/1.8/1.2 pF, Rz      |           |
              |            |                               |           |
              |            +------- jiabuf_divider --------+           |
              |              eight 7.95 kΩ units, tap 4/2/1, Cf units  |
              +--------+-----------------------------------------------+
                       |
                      vss
```

The input pair is a common-centroid quad of pfet_01v8_lvt units. Its drains sit on two cascodes held near 0.3 V, which keep the pair saturated at the bottom of the input range, and an interdigitated nfet_01v8_lvt mirror below them feeds the second stage M6. In the monitoring mode two slew boosters (pfet_01v8, 24 µm by 0.5 µm, gates on rzen) conduct from a drain of the pair past its cascode once a large step cuts that cascode off. The divider is one string of eight res_high_po_5p73 units from vout to vss, tapped at the middle. The upper four sit over an n-well tied to vout, so the poly capacitance of each half returns to its own end and the string divides by two at every frequency, and Cf cancels only the op-amp's input capacitance. The schematics in xschem/ show each block with its signal path wired.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| vin | input | 0.15 to 0.65 V, driven through 1 kΩ |
| vout | output | 0.3 to 1.3 V into the SAR switch and 2 pF |
| fast | input | CMOS level at vdd; high selects the fast mode. A weak pull-down holds a floating pin in the monitoring mode |
| gain1, gain0 | input | CMOS levels at vdd; the gain code of the table below. Weak pull-downs give gain 2 on floating pins |
| chop | input | CMOS level at vdd; in the monitoring mode it selects the chopper state, and in the fast mode it is ignored. A weak pull-down gives state a on a floating pin |

Each pull-down is an nfet_01v8 of 0.42 µm by 16 µm with its gate on vdd, so a pin held high sinks a few µA from its driver, which the supply rows do not count.

## Gain codes

| gain1 gain0 | Gain | Input range (V) | Tap of the string | Cc (pF) | Cf units |
|---|---|---|---|---|---|
| 0 0 | 2 | 0.15 to 0.65 | four units from vss | 2.4 | CF, CFA, CFB |
| 0 1 | 4 | 0.075 to 0.325 | two units | 1.8 | CF, CFA |
| 1 0 or 1 1 | 8 | 0.0375 to 0.1625 | one unit | 1.2 | CF |

jiabuf_control decodes the pins in static CMOS, with no clock, and drives one tap switch (nfet_01v8, 0.8 µm by 0.15 µm at gain 2 and 2 µm by 0.15 µm at gains 4 and 8) that joins the tap to the op-amp's inverting input. No DC current flows through it, so its on-resistance sets no gain error. Two of the four 0.6 pF Cc units are switched on their cz side by 200 µm nfet_01v8 switches, and a unit that is out is parked on vout by a transmission gate, so its plate never floats and parking it moves no charge into vout. Cf is split in the same way (0.08 pF always, 0.08 pF added at gains 2 and 4 and 0.3 pF at gain 2), so the divider's doublet stays short at every gain. The code may change at any time. The output settles within 0.1% of its step after a change between gains 2 and 8 in the time of the row *Gain change* of the table (gain-change bench, at vin = 0.1 V and 0.0375 V), and it stays between 0 V and vdd. The input-referred offset and noise do not depend on the gain, so the output error grows with it.

## Chopped input

In the monitoring mode the chop pin selects one of two polarities of the first stage. An input chopper of four nfet_01v8 switches joins inn to one side of the input quad and inp to the other, or the reverse, and an output chopper of four more joins the drain of one cascode to the mirror's gate line and the other to the second stage's gate, or the reverse. The pair, the mirror, the cascodes, the slew boosters and the folding sources lie between the two choppers, so their offset changes sign with chop, while the second stage, Rz and Cc keep their polarity.

| chop | fast | State | Input quad sides (M1, M2) | Cascode drains to (ng, n1) |
|---|---|---|---|---|
| low or open | low | a | inn, inp | MC3, MC4 |
| high | low | b | inp, inn | MC4, MC3 |
| either | high | a | inn, inp | MC3, MC4 |

The converter toggles chop between conversions and averages each pair of results. Nothing inside the IP is clocked. jiabuf_control turns a chop edge into break-before-make phases (cha and chb), so inp never meets inn and a cascode drain never joins both gate lines. The output settles within 0.1% of its new value in the time of the row *Output within 0.1% after a chop edge* of the table, so a conversion may start that long after the edge. The mean of a pair leaves the offset outside the choppers, which is the monitoring mode's systematic offset (the row *Systematic input offset in either chopper state*), any difference between the two states' parasitics, and charge that has not settled when the converter samples. The rows of the monitoring mode hold in state b as they do in state a (the rows marked *chopper state b*). In the sign-off run the mean of the two states' offsets has a sigma of 1.15 µV at gain 2 and 0.80 µV at gain 8 over 50 samples at tt, lies between −25.7 and +6.6 µV over the corners without mismatch, and the output settles within 0.1% in at most 134 ns (gain 2) and 381 ns (gain 8) after a chop edge.

![Input offset with and without chopping](jiabuf_chop_offset.png)

The curve gives the input offset in state a and the mean of the two states for the same 50 mismatch samples at tt (chop bench). The residual's sigma is below the specification's offset row by three orders of magnitude, so what limits a chopped conversion is the systematic part, which peaks at ff_hot, and the converter's own offset.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.98 | V |
| Temperature | −20 | 85 | °C |
| Input voltage vin, gain G | 0.3/G | 1.3/G | V |
| Source resistance, as simulated | 1 | 1 | kΩ |
| Load | SAR transmission gate and 2 pF cap_mim_m3_1 | | |

The sign-off corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C, high passives), ss_hot (1.62 V, 85 °C, high passives), ff_hot (1.98 V, 85 °C, low passives) and fs_hot_low (fs, 1.62 V, 85 °C, low passives). Min and max below are the least and greatest over these corners, and typ is tt. Rows run at tt alone show typ only.

## Electrical characteristics

vdd, temperature and load as in the operating conditions, SAR switch tracking, 1 kΩ source. Limits are the specification's, and "own" marks a row that the project keeps beside them. The table is generated from the run's values by doc/characteristics.py (`make datasheet`).

<!-- electrical characteristics: generated by doc/characteristics.py, do not edit -->

| Parameter | Mode | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Supply current | monitoring |  | 91.7 |  | µA | ≤ 100 | extracted core |
| Supply current | fast |  | 716 |  | µA | ≤ 900 | extracted core |
| Supply share of the reference | monitoring |  | 12.0 |  | µA |  | extracted core |
| Supply share of the mirror bank | monitoring |  | 6.28 |  | µA |  | extracted core |
| Supply share of the mirror bank | fast |  | 80.7 |  | µA |  | extracted core |
| Supply share of the Rz servo | monitoring |  | 2.81 |  | µA |  | extracted core |
| Supply share of the Rz servo | fast |  | 13.5 |  | µA |  | extracted core |
| Supply share of the tail M5 | monitoring |  | 9 |  | µA |  | extracted core |
| Supply share of the tail M5 | fast |  | 71.1 |  | µA |  | extracted core |
| Supply share of the folding sources | monitoring |  | 3.26 |  | µA |  | extracted core |
| Supply share of the folding sources | fast |  | 75.2 |  | µA |  | extracted core |
| Supply share of M7, divider included | monitoring |  | 58.3 |  | µA |  | extracted core |
| Supply share of M7, divider included | fast |  | 464 |  | µA |  | extracted core |
| Open-loop DC gain, least over 0.3 to 1.3 V out | monitoring | 80.5 | 87.6 | 87.6 | dB | ≥ 60 | extracted core |
| Open-loop DC gain, least over 0.3 to 1.3 V out | fast | 85.3 | 89.3 | 89.3 | dB | ≥ 60 | extracted core |
| Gain error, worst of 0.3, 0.8 and 1.3 V out | monitoring | -0.0187 | -0.00858 | -0.00858 | % |  | model |
| Gain error, worst of 0.3, 0.8 and 1.3 V out | fast | -0.0101 | -0.0078 | -0.0078 | % |  | model |
| Closed-loop gain error, end points 0.15 and 0.65 V | monitoring | -0.0131 | -0.00726 | -0.00726 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error, end points 0.15 and 0.65 V | fast | -0.0083 | -0.00702 | -0.00612 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error, sigma of 50 seeds at tt | monitoring |  | 0.0283 |  | % | ≤ 0.05 (own) | extracted core |
| Closed-loop gain error, sigma of 50 seeds at tt | fast |  | 0.0302 |  | % | ≤ 0.05 (own) | extracted core |
| Gain sigma from the divider's unit mismatch | either | 0.0269 | 0.0269 | 0.0269 | % |  | model |
| Loop phase margin at gain 2 with the SAR load | monitoring | 60.1 | 65.6 | 66.8 | ° | ≥ 55 | extracted core |
| Loop phase margin at gain 2 with the SAR load | fast | 55.2 | 61.2 | 64.2 | ° | ≥ 55 | extracted core |
| Op-amp unity-gain frequency in the loop | monitoring | 3.05 | 4.55 | 6.96 | MHz |  | model |
| Op-amp unity-gain frequency in the loop | fast | 19.4 | 25.8 | 34.9 | MHz |  | model |
| Slew rate of the rising edge, first-stage current over Cc | monitoring | 2.17 | 3.61 | 6.26 | V/µs |  | model |
| Slew rate of the rising edge, first-stage current over Cc | fast | 15.3 | 25.2 | 42.6 | V/µs |  | model |
| Slew rate of the falling edge, first-stage current over Cc | monitoring | 1.75 | 2.62 | 4.25 | V/µs |  | model |
| Slew rate of the falling edge, first-stage current over Cc | fast | 9.34 | 15.3 | 26.0 | V/µs |  | model |
| Slew rate of the rising edge, 20% to 80% of the step | monitoring | 1.49 | 2.46 | 4.21 | V/µs |  | extracted core |
| Slew rate of the rising edge, 20% to 80% of the step | fast | 11.0 | 17.0 | 25.7 | V/µs |  | extracted core |
| Slew rate of the falling edge, 20% to 80% of the step | monitoring | 1.56 | 2.37 | 3.84 | V/µs |  | extracted core |
| Slew rate of the falling edge, 20% to 80% of the step | fast | 8.67 | 14.1 | 23.9 | V/µs |  | extracted core |
| Falling over rising slew rate | monitoring | 0.612 | 0.961 | 1.07 |  | ≥ 0.5 (own) | extracted core |
| Falling over rising slew rate | fast | 0.787 | 0.826 | 0.928 |  | ≥ 0.5 (own) | extracted core |
| 0.1% settling, 0.6 V to 1.1 V output step and back | monitoring | 399 | 655 | 960 | ns | ≤ 2000 (stretch) | extracted core |
| 0.1% settling, 0.6 V to 1.1 V output step and back | fast | 100 | 112 | 165 | ns | ≤ 200 | extracted core |
| 0.1% settling of the rising step | monitoring | 413 | 614 | 885 | ns |  | model |
| 0.1% settling of the rising step | fast | 105 | 105 | 145 | ns |  | model |
| Model against transistors, rising-step settling | fast | 3.51 | 5.93 | 13.2 | % | ≤ 15 | model |
| Random input offset, sigma of 50 seeds at tt | monitoring |  | 1.26 |  | mV | ≤ 1.5 | extracted core |
| Random input offset, sigma of 50 seeds at tt | fast |  | 1.22 |  | mV | ≤ 1.5 | extracted core |
| Systematic input offset | monitoring | -0.0231 | -0.000475 | 0.00646 | mV | ±1 | extracted core |
| Systematic input offset | fast | -0.242 | -0.144 | -0.102 | mV | ±1 | extracted core |
| Input-referred noise at 1 kHz | monitoring | 62.9 | 64.5 | 70.0 | nV/√Hz | ≤ 100 (stretch) | extracted core |
| Input-referred noise at 1 kHz | fast | 79.0 | 91.0 | 108 | nV/√Hz |  | model |
| Supply rejection at 1 kHz, vin 0.4 V | monitoring | 78.5 | 80.5 | 82.2 | dB | ≥ 60 (own) | extracted core |
| Supply rejection at 1 kHz, vin 0.4 V | fast | 65.4 | 84.3 | 85.7 | dB | ≥ 60 (own) | extracted core |
| Supply rejection at 100 kHz | monitoring | 38.6 | 40.5 | 42.7 | dB |  | extracted core |
| Supply rejection at 100 kHz | fast | 43.4 | 45.6 | 47.3 | dB |  | extracted core |
| Supply rejection at 1 MHz | monitoring | 19.0 | 20.9 | 22.9 | dB |  | extracted core |
| Supply rejection at 1 MHz | fast | 23.5 | 25.7 | 27.4 | dB |  | extracted core |
| Sampled output error of SAR acquisitions | monitoring | 1.89 | 2.61 | 3.19 | mV | ≤ 5.1 | extracted core |
| Sampled output error of SAR acquisitions | fast | 2.2 | 2.7 | 3.25 | mV | ≤ 5.1 | extracted core |
| Sampled error over start-up and mode changes | both |  | 3.66 |  | mV | ≤ 5.1 | extracted core |
| Start-up from a 100 µs supply ramp to 1% | monitoring | 83.0 | 94.4 | 125 | µs | ≤ 150 | extracted core |
| Start-up from a 100 µs supply ramp to 1% | fast | 83.0 | 85.0 | 93.2 | µs | ≤ 150 | extracted core |
| Overload recovery to 0.8 mV, from 0.9 V and −0.05 V in | monitoring | 600 | 906 | 1403 | ns | ≤ 2000 (own) | extracted core |
| Overload recovery to 0.8 mV, from 0.9 V and −0.05 V in | fast | 158 | 190 | 298 | ns | ≤ 300 (own) | extracted core |
| Output late in an input overload at 0.9 V, least | monitoring | 1.59 | 1.78 | 1.8 | V |  | extracted core |
| Output late in an input overload at 0.9 V, least | fast | 1.62 | 1.8 | 1.8 | V |  | extracted core |
| Output late in an input overload at −0.05 V, greatest | monitoring | 0.0067 | 0.0305 | 0.207 | V |  | extracted core |
| Output late in an input overload at −0.05 V, greatest | fast | 0.00691 | 0.00765 | 0.0194 | V |  | extracted core |
| Output within 0.1% after a mode edge, vout 1.3 V | either edge | 393 | 393 | 587 | ns |  | extracted core |
| Mirror gate line dip at a mode edge | either edge | 1.89 | 2.54 | 3.43 | % | ≤ 5 (own) | extracted core |
| Rz·gm6 at 0.8 V out | monitoring | 0.888 | 1.02 | 1.14 |  | 0.8 to 1.25 (own) | extracted core |
| Rz·gm6 at 0.8 V out | fast | 0.958 | 0.979 | 1.05 |  | 0.8 to 1.25 (own) | extracted core |
| Rz servo step overshoot | monitoring | 0 | 8.57e-07 | 3.05e-05 | % | ≤ 10 (own) | extracted core |
| Rz servo step overshoot | fast | 0 | 0 | 3.74e-07 | % | ≤ 10 (own) | extracted core |
| Rz servo settling to 2% of a small step | monitoring | 6.56 | 7.97 | 10.3 | µs |  | extracted core |
| Rz servo settling to 2% of a small step | fast | 1.14 | 1.48 | 1.89 | µs |  | extracted core |
| Divider doublet below a tenth of the 0.1% band | monitoring | 96.6 | 114 | 138 | ns | ≤ 200 (own) | extracted core |
| Divider doublet below a tenth of the 0.1% band | fast | 113 | 135 | 163 | ns | ≤ 200 (own) | extracted core |
| Rz·gm6 through a Cc unit's series switch at 0.8 V out | monitoring | 0.896 | 1.03 | 1.16 |  | 0.8 to 1.25 (own) | extracted core |
| Rz·gm6 through a Cc unit's series switch at 0.8 V out | fast | 1.01 | 1.03 | 1.15 |  | 0.8 to 1.25 (own) | extracted core |
| Select and mode lines from their rails | both | 6.54e-06 | 1.18e-05 | 0.00336 | % | ≤ 10 (own) | extracted core |
| Pin edge to the last select line edge | both | 1.87 | 2.31 | 3.26 | ns | ≤ 20 (own) | extracted core |
| Closed-loop DC gain against the code, vin 0.15 V | both | 0.0928 | 0.12 | 0.19 | % | ≤ 1 (own) | extracted core |
| Gain change 2 to 8 and back, settling to 0.1% | monitoring | 572 | 755 | 1222 | ns | ≤ 3000 (own) | extracted core |
| Gain change 2 to 8 and back, settling to 0.1% | fast | 159 | 159 | 258 | ns | ≤ 300 (own) | extracted core |
| Lowest output over gain changes | monitoring | 0.0625 | 0.064 | 0.0711 | V | ≥ 0 (own) | extracted core |
| Lowest output over gain changes | fast | 0.063 | 0.0708 | 0.0746 | V | ≥ 0 (own) | extracted core |
| Capacitance of the tap and Cf switches at inn | fast | 11.3 | 12.3 | 13.9 | fF |  | extracted core |
| Capacitance of the input chopper at inn | fast | 39.5 | 42.7 | 47.5 | fF |  | extracted core |
| Systematic input offset in either chopper state | monitoring | -0.0248 | -0.000547 | 0.00607 | mV | ±0.05 (own) | extracted core |
| Output chopper's pole over the loop crossover | fast | 13.4 | 69.5 | 69.5 |  | ≥ 10 (own) | extracted core |
| Chopper phase dead time | both | 0.835 | 1.13 | 1.76 | ns | ≥ 0.3 (own) | extracted core |
| Chopper phase excursion on a chop edge | fast | 0.00611 | 0.0078 | 0.0673 | mV | ≤ 100 (own) | extracted core |
| Open-loop DC gain in chopper state b | monitoring | 80.5 | 87.6 | 87.6 | dB | ≥ 60 (own) | extracted core |
| Loop phase margin in chopper state b | monitoring | 60.3 | 65.7 | 67.0 | ° | ≥ 55 (own) | extracted core |
| 0.1% settling of the output step in chopper state b | monitoring | 402 | 656 | 961 | ns | ≤ 2000 (own) | extracted core |
| Input-referred noise at 1 kHz in chopper state b | monitoring | 62.9 | 64.5 | 70.0 | nV/√Hz | ≤ 100 (own) | extracted core |
| Sampled output error of SAR acquisitions in chopper state b | monitoring | 1.89 | 2.61 | 3.2 | mV | ≤ 5.1 (own) | extracted core |
| Chopped residual, the model's outside offset and charge left at 2 µs | monitoring | -4.77 | 3.22 | 13.4 | µV |  | model |
| Chopped residual, sigma of 50 seeds at tt, gain 2 | monitoring |  | 1.15 |  | µV | ≤ 50 (own) | extracted core |
| Chopped residual, mean of the two states' offsets, gain 2 | monitoring | -24.0 | -0.511 | 6.07 | µV | ±50 (own) | extracted core |
| Output within 0.1% after a chop edge, gain 2 | monitoring | 93.8 | 104 | 134 | ns | ≤ 2000 (own) | extracted core |
| Output excursion after a chop edge, gain 2 | monitoring | 4.07 | 5.44 | 6.55 | mV |  | extracted core |
| Mean error of a pair of SAR acquisitions, one in each state, gain 2 | monitoring | 1.89 | 2.62 | 3.2 | mV | ≤ 5.1 (own) | extracted core |
| Chopped residual, sigma of 50 seeds at tt, gain 8 | monitoring |  | 0.796 |  | µV | ≤ 50 (own) | extracted core |
| Chopped residual, mean of the two states' offsets, gain 8 | monitoring | -25.7 | -0.238 | 6.62 | µV | ±50 (own) | extracted core |
| Output within 0.1% after a chop edge, gain 8 | monitoring | 245 | 302 | 381 | ns | ≤ 2000 (own) | extracted core |
| Output excursion after a chop edge, gain 8 | monitoring | 3.13 | 4.53 | 8 | mV |  | extracted core |
| Mean error of a pair of SAR acquisitions, one in each state, gain 8 | monitoring | 1.92 | 2.7 | 3.44 | mV | ≤ 5.1 (own) | extracted core |
| Open-loop DC gain at gain 4 | monitoring | 80.3 | 87.7 | 87.7 | dB | ≥ 60 (own) | extracted core |
| Loop phase margin at gain 4 | monitoring | 69.4 | 72.1 | 73.0 | ° | ≥ 55 (own) | extracted core |
| 0.1% settling of the 0.6 V to 1.1 V step at gain 4 | monitoring | 572 | 937 | 1464 | ns | ≤ 2000 (own) | extracted core |
| Sampled output error against 4·vin | monitoring | 1.9 | 2.64 | 3.28 | mV | ≤ 5.1 (own) | extracted core |
| Closed-loop gain error at gain 4, end points | monitoring | -0.0264 | -0.0144 | -0.0142 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error at gain 4, sigma of 50 seeds at tt | monitoring |  | 0.0425 |  | % | ≤ 0.1 (own) | extracted core |
| Divider doublet at gain 4 | monitoring | 47.2 | 58.3 | 74.9 | ns | ≤ 200 (own) | extracted core |
| VSD1 of the input pair at the input bottom, gain 4 | monitoring | 234 | 513 | 679 | mV |  | extracted core |
| 0.1% settling of the rising step at gain 4 | monitoring | 518 | 759 | 1064 | ns |  | model |
| Open-loop DC gain at gain 4 | fast | 85.1 | 89.4 | 89.4 | dB | ≥ 60 (own) | extracted core |
| Loop phase margin at gain 4 | fast | 56.7 | 63.3 | 67.3 | ° | ≥ 55 (own) | extracted core |
| 0.1% settling of the 0.6 V to 1.1 V step at gain 4 | fast | 119 | 147 | 164 | ns | ≤ 200 (own) | extracted core |
| Sampled output error against 4·vin | fast | 2.42 | 3.03 | 3.81 | mV | ≤ 5.1 (own) | extracted core |
| Closed-loop gain error at gain 4, end points | fast | -0.0142 | -0.0122 | -0.00725 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error at gain 4, sigma of 50 seeds at tt | fast |  | 0.0426 |  | % | ≤ 0.1 (own) | extracted core |
| Divider doublet at gain 4 | fast | 50.6 | 60.8 | 74.5 | ns | ≤ 200 (own) | extracted core |
| VSD1 of the input pair at the input bottom, gain 4 | fast | 364 | 626 | 773 | mV |  | extracted core |
| 0.1% settling of the rising step at gain 4 | fast | 125 | 133 | 154 | ns |  | model |
| Open-loop DC gain at gain 8 | monitoring | 79.8 | 87.8 | 87.8 | dB | ≥ 60 (own) | extracted core |
| Loop phase margin at gain 8 | monitoring | 74.6 | 76.2 | 76.8 | ° | ≥ 55 (own) | extracted core |
| 0.1% settling of the 0.6 V to 1.1 V step at gain 8 | monitoring | 656 | 900 | 1121 | ns | ≤ 2000 (own) | extracted core |
| Sampled output error against 8·vin | monitoring | 1.92 | 2.69 | 3.43 | mV | ≤ 5.1 (own) | extracted core |
| Closed-loop gain error at gain 8, end points | monitoring | -0.0552 | -0.0288 | -0.0288 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error at gain 8, sigma of 50 seeds at tt | monitoring |  | 0.0591 |  | % | ≤ 0.1 (own) | extracted core |
| Divider doublet at gain 8 | monitoring | 24.3 | 32.7 | 46.1 | ns | ≤ 200 (own) | extracted core |
| VSD1 of the input pair at the input bottom, gain 8 | monitoring | 202 | 481 | 647 | mV |  | extracted core |
| 0.1% settling of the rising step at gain 8 | monitoring | 585 | 647 | 1013 | ns |  | model |
| Open-loop DC gain at gain 8 | fast | 85.0 | 89.4 | 89.4 | dB | ≥ 60 (own) | extracted core |
| Loop phase margin at gain 8 | fast | 66.3 | 70.7 | 73.4 | ° | ≥ 55 (own) | extracted core |
| 0.1% settling of the 0.6 V to 1.1 V step at gain 8 | fast | 93.2 | 114 | 161 | ns | ≤ 200 (own) | extracted core |
| Sampled output error against 8·vin | fast | 2.86 | 3.67 | 4.91 | mV | ≤ 5.1 (own) | extracted core |
| Closed-loop gain error at gain 8, end points | fast | -0.0272 | -0.023 | -0.0102 | % | ±0.1 (own) | extracted core |
| Closed-loop gain error at gain 8, sigma of 50 seeds at tt | fast |  | 0.0597 |  | % | ≤ 0.1 (own) | extracted core |
| Divider doublet at gain 8 | fast | 21.0 | 27.5 | 36.5 | ns | ≤ 200 (own) | extracted core |
| VSD1 of the input pair at the input bottom, gain 8 | fast | 332 | 594 | 742 | mV |  | extracted core |
| 0.1% settling of the rising step at gain 8 | fast | 84.2 | 108 | 145 | ns |  | model |

<!-- end of generated table -->

Rz·gm6 is held by a servo in jiabuf_mirrors, which sets the segments' gate line vrz so that a chain of twelve segment units carrying a fixed 1.1 µA drops what an M6 replica at M6's current density turns into the same current. The servo is a single-pole loop on the 8.7 pF of vrz and settles a small step to 2% in 1.1 to 1.9 µs (fast) and 6.6 to 10.3 µs (monitoring) without overshoot (servo bench). Mismatch moves Rz·gm6 with a sigma of 0.11 (monitoring) and 0.10 (fast) at tt, as much as the fixed replica it replaced (rz bench, `signoff sim signoff/jiabuf.toml rz --corner tt --samples 50`, core extracted). The supply shares are those of the supply bench at tt, taken from the device currents on vdd.

The settling rows take the slower edge of the 0.6 V to 1.1 V step and back. A rising output draws the whole tail current from the first-stage output. A falling output draws the folding current of 41 µA in the fast mode, and in the monitoring mode the boosters add the tail current to the 2 µA folding current, so both edges slew at comparable rates in both modes. The slew figures are 20% to 80% of each edge on the transistors, and the model gives each edge's first-stage current over Cc. The model's settling figures and the row model_agreement cover the rising edge.

The gain error is the end-point gain from vin = 0.15 to 0.65 V against 2, with the finite loop gain left in, so it is what the converter sees after its offset is removed. Its sigma comes from the divider's units and from the op-amp's offset, which moves with the input level. The model's figure is the divider's share alone.

An input beyond the range drives the output toward a rail without reversal. The overload rows hold the input at 0.9 V and at −0.05 V through 1 kΩ for 2 µs and give the time until the output is within 0.8 mV of its final value after the input returns to 0.4 V (recovery bench).

## Typical performance curves

All curves are at tt, drawn by doc/plots.py (`make plots`) from the run folders of the sign-off run.

![Open-loop gain and phase](jiabuf_open_loop.png)

The open-loop gain is taken in the running loop, as vout / (vinp − vinn) in an AC run of the closed driver, so it carries the common-mode response that a broken-loop run leaves out. Its DC value is about 2 dB below the broken-loop figure of the gain rows. The dashed curves are the model's fit of three poles and two zeros.

![Step response](jiabuf_step.png)

![Input-referred noise](jiabuf_noise.png)

![Random input offset](jiabuf_offset.png)

![Supply rejection](jiabuf_psrr.png)

![Settling against the gain](jiabuf_settle_gain.png)

Cc falls from 2.4 pF to 1.8 and 1.2 pF as the gain rises, so the crossover falls by less than β. In the fast mode the step settles in 88 to 177 ns at every gain and corner. In the monitoring mode gain 4 is the slowest code (1465 ns at ss_cold), because its Cc is three quarters of that of gain 2 for half the β. The curve is drawn at all five corners from the step bench.

Both modes have a flat DC rejection (about 110 dB in the monitoring mode and 90 dB in the fast mode at tt) and fall at 20 dB a decade above it. In the fast mode the DC rejection is least at the hot, low-supply corners, so the figure at 1 kHz is the DC figure there (65.4 dB at fs_hot_low). The gates of the two 200 µm Cc series switches sit at vdd, and their channels couple the supply into cz. That costs about 5 dB above a few hundred hertz in the monitoring mode: at tt on the schematic the psrr bench gives 81.7 dB at 1 kHz and 41.7 dB at 100 kHz, against 86.9 dB and 47.0 dB on a copy with 40 µm switches.

## Modes

| | Monitoring mode | Fast mode |
|---|---|---|
| fast pin | low or open | high |
| First-stage current of a rising and a falling output at tt (model bench, n1 held) | 8.9 and 6.5 µA | 62 and 38 µA |
| Slew boosters | on | off |
| Rz segments on | 1 | 9 |
| Supply current at tt | 91.7 µA | 716 µA |

The mode pin is buffered by two inverters into rzen and rzen_b, and it switches drain-side segments of the mirror bank, so every branch current of the op-amp scales by the same factor while the bias line keeps its voltage. Either edge can be applied at any time. With the output at 1.3 V, the output is back within 0.1% of its final value after the recovery time of the table (modechange bench, the slower of the two edges), and a SAR acquisition that starts 1 µs after a mode edge meets the sampled-error row (sequence bench).

## Application circuit

```
 front end            jiabuf                  SAR converter input
 ---[ 1 kΩ ]---- vin          vout ------[ TG ]----+---- comparator
                                                   |
 mode select --- fast                             === 2 pF
                 vdd 1.8 V    vss                  |
                                                  vss
```

The benches load vout with the converter's input as the next stage: a transmission gate of nfet_01v8_lvt (W = 8 µm, L = 0.18 µm) and pfet_01v8_lvt (W = 16 µm, L = 0.35 µm), with an on-resistance of at most 1.34 kΩ from 0.3 to 1.3 V at every corner, and a 2 pF cap_mim_m3_1. The acquisition bench tracks for 250 ns and holds for 200 ns in the fast mode, and tracks for 10 µs and holds for 2 µs in the monitoring mode, after input steps of up to the whole 0.5 V input range. The sampled-error row takes the worst of the three acquisitions. Any further capacitance on vout lowers the output pole, and the phase margin at fs_hot_low in the fast mode is the row with the least room.

## Layout of the op-amp core

![Layout of jiabuf_opamp](jiabuf_opamp_layout.png)

The core is drawn by the Magic script layout/jiabuf_opamp.tcl with the kit's device generators and measures 123.8 µm by 136.3 µm (16876 µm²). The input quad is laid D A B B A D over D B A A B D with end dummies, the mirror is interdigitated with dummy fingers, and the cascodes, the slew boosters and the folding sources are matched pairs. Each booster sits in an n-well of its own tied to its source. The input chopper sits left of the quad's ring as a 2 by 2 group that a half turn maps onto itself with inn and inp swapped, and the output chopper sits in the boosters' row, mirrored about the axis. The Rz segments sit in a deep n-well with their p-well on n1, and Cc is four 17 µm MIM units, with the series switches, the park gates and the channel-charge dummies of the two switched units in two rows below them. The configuration signoff/jiabuf_opamp.toml holds it to zero DRC errors, an LVS match of every device and the 17 ports, and the core's open-loop gain on the extraction, and its verdict is SIGNOFF PASS. The bias, mirror bank, control cell and divider are not drawn. The divider's schematic gives the order of its units for a common-centroid row, and it carries the junction of the n-well under its upper half as an estimated diode.

## Model

The Python model in model/ is a two-stage Miller op-amp closed by the divider: A(s) with its DC gain, the dominant and non-dominant poles, the zero of Rz and Cc and a doublet, a first stage limited by a tanh to the current that each edge draws (from a run with the first-stage output held at its level and the input steered 0.3 V either way), the divider's β(s), the input RC of the 1 kΩ source, the offset from the offset bench's two DC points, and a white and flicker noise density fitted to .noise. The sign-off's model bench fits it at each corner to runs of the same netlists and simulates the same step on the transistors. Where the doublet's pole meets the non-dominant pole, as at fs_hot_low in the fast mode, the fit returns the two as a complex pair and the step is integrated through a second-order section. The model also gives the gain's sigma from the mismatch of the divider's units by Pelgrom's law, with the kit's 0.076% for a 5.73 µm by 139 µm unit (model_gain_sigma_pct, 0.027%). Its fast-mode 0.1% settling agrees with the extracted core within the row model_agreement (at most 15%). The design note *Model settling against the extracted core* gives the steps that brought it there. With the divider's three Cf units left out (the planted fault cf_left_out), the model's divider time constants move from 16.0 ns and 19.4 ns to 0 and 13.9 ns and its fast-mode settling of the rising edge from 101 ns to 340 ns, against 248 ns on the transistors, and pm_fast falls to 41.3° (`signoff sim signoff/jiabuf.toml model loop --corner tt` on a copy with the fault's patch, core extracted). At gains 4 and 8 the model is scaled from its fit at gain 2 by the Cc of each code, from copies of the Miller units in force, and takes β from the divider run at that code. It prints its settling there beside the transistors' step and gates nothing. In the monitoring mode it gives the chopped residual from copies of one half of the first stage, from the quad to the cascode's drain, held at V(ng) and at V(n1): the difference of the two currents over gm1, less the part vout/a0 that holds the output, with a bound on the input switches' charge left 2 µs after an edge. At tt it gives +3.2 µV against −0.5 µV from the transistors' two offset runs, within 8 µV of them at the other corners except ff_hot (−4.3 µV against −24.0 µV), where the cause of the gap has not been found (model bench, core extracted). In the fast mode it is 6.2% (gain 4) and −15.8% (gain 8) from the extracted core at tt.

## Not covered

- jiabuf has no clocked logic. The mode and gain pins act through transistor-level static CMOS, so there is no RTL and no OpenROAD flow.
- Only the op-amp core is drawn. The bias, mirror bank, control cell and divider are simulated from their schematics, with estimated wire loads.
- The control bench changes one pin at a time. A code change that moves both pins at once (01 to 10, 00 to 11) can select another tap for the skew between the pins, and it is not simulated.
- Noise is from .noise at the operating point. ngspice has no periodic noise analysis, so the noise sampled by the SAR is not simulated.
- The model does not include the input pair's feedthrough from inp to inn, so its closed-loop response peaks a few percent above the transistors' between 3 and 10 MHz in the fast mode, and its step overshoots further than the transistors' (step curve above). Its settling times are the figures to use.
- Output short circuit, ESD and electromigration are not characterised.
- The chop rows are taken with chop edges at mid-scale and with the converter sampling at least 2 µs after an edge. With mismatch, single samples of the chopped residual reach −65 µV at ff_hot (50 samples on the schematic), and only the sigma at tt is a row.
