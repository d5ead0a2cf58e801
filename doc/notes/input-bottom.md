# Input pair in triode at fs, 1.62 V and 85 °C

The drains of the input pair sit on two low-impedance nodes, n0 and n2, held near 0.3 V by the nfet_01v8_lvt cascodes MC3 and MC4. The mirror M3/M4 takes its gate from the drain of MC3 (ng), so VGS3 no longer sets the level of the pair's drains. PMOS sources MB3 and MB4 feed ng and the first-stage output n1, and the mirror bank biases them from their own gate line vbb. The gate of the cascodes, vcn, is a diode copy of MC3 above a res_high_po drop, built in jiabuf_mirrors.

## Failure

The corner fs_hot_low (fs, 1.62 V, 85 °C, low resistors and capacitors) failed in both modes with the diode-connected mirror of the first landing. At vin = 0.15 V the openloop bench gave 45.1 dB in the fast mode and 56.4 dB in the monitoring mode, with a VSD1 margin of −71 mV and +74 mV. The acquire error was 12.4 mV in the fast mode and the systematic offset 2.35 mV in the monitoring mode.

## Cause

The pair stays saturated at the bottom of the input range only while vin + |VGS1| − VSD,sat1 − V(n0) exceeds a few Ut. |VGS1| − VSD,sat1 stays near |VT1| whatever the pair's size, and |VT1| is 0.38 to 0.43 V at this corner, where the kit lowers the threshold of pfet_01v8_lvt by 155 mV and raises that of the nfets by 27 mV. With a diode-connected M3, V(n0) = VGS3 = 0.62 V in the fast mode (53 µA in M3, since the low R_B raises every current), so the condition fails by about 0.2 V. Resizing the pair, the mirror or M6 moves VGS3 by tens of millivolts only.

Two quick checks ruled out the other device options. A native nfet_05v0_nvt mirror runs at the edge of saturation (VT near 0.04 V, VGS 0.35 V, VDS,sat 0.33 V), and forward body bias of M3 lowers VGS3 by at most 121 mV at 0.5 V of bias while its body current reaches 1.5 µA. Neither reaches the 0.2 V needed, so the level of the pair's drains was separated from VGS3.

## Attempts

Every figure comes from the schematic netlists with junction areas and estimated wire loads, run with `signoff sim` on one bench at a time. The first attempt was run on a copy of the netlist.

1. Cascodes with a fixed gate. MC3 and MC4 (W = 5 µm, L = 0.5 µm) with MB3 and MB4 on vbp (pfet_01v8, W = 26 µm, L = 1 µm, a quarter of M5), and vcn from a single diode (W = 0.625 µm) at a fixed 2 µA above 130 µm of res_high_po_0p35. The fast mode worked at fs_hot_low (n0 at 0.31 V, VSD1 margin +238 mV, 83.5 dB), but the cascode current follows the mode eightfold while vcn does not, so n0 rose by 0.1 V in the monitoring mode. MC3 left saturation there (−16 mV at fs_hot_low, −57 mV at ff_hot) and the gain fell to 70 dB.
2. Mode-tracking vcn on vbp. The vcn diode became one finger (MCRA) plus seven that an nfet_01v8 switch (MSC) connects in the monitoring mode, so its density follows the cascodes' in both modes. n0 stayed at 0.31 V in both modes at fs_hot_low, with 84 and 87 dB. The fast-mode phase margin fell to 54.4° at fs_hot_low and 55.5° at ff_hot (55.9° and 57.0° before), because the source nodes of the cascodes add a pole of a few hundred megahertz, and the output fall of the step slewed at Ib/Cc, which gave 184 ns at ss_hot. Doubling MB3 and MB4 (W = 52 µm) with MC3 and MC4 at W = 16 µm recovered 55.9° and 57.0° and 167 ns, but raised the monitoring supply to 97.6 µA at tt and the random offset to 2.01 mV (fast) and 1.80 mV (monitoring), 50 seeds at tt. At L = 1 µm and 0.15 V of overdrive the gm of MB3 and MB4 is close to gm1, so their mismatch reaches the input almost unattenuated.
3. Folding sources on their own line. MB3 and MB4 moved to a gate line vbb of their own, pfet_01v8 at 0.4 V of overdrive and 30 µA fast, 2 µA monitoring (L = 4 µm, W = 24 µm). This met every row at the five corners, with 55.7° at fs_hot_low, 1.33 mV of random offset and 94.3 µA in the monitoring mode. Raising the fast-mode current to 44 µA gained 0.5 to 0.9° more, but at L = 4 µm it raised the random offset to 1.42 mV. With MB3 and MB4 at L = 8 µm (W = 48 µm) the offset returned to 1.35 mV, and this is the design that stands.

Wider cascodes at the same current lost phase margin (W = 30 µm, 55.4° against 55.7° at fs_hot_low), because they sit near weak inversion, where more width adds capacitance but no gm. M6 at 240 µm and 440 µm moved the margin by less than 0.4°.

## Fix

| Device | Cell | Type | W (µm) | L (µm) | nf | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|---|---|
| M1A to M1D | jiabuf_opamp | pfet_01v8_lvt | 34 | 2 | 1 | n0 | inn | tail | vdd |
| M2A to M2D | jiabuf_opamp | pfet_01v8_lvt | 34 | 2 | 1 | n2 | inp | tail | vdd |
| M3 | jiabuf_opamp | nfet_01v8_lvt | 50 | 4 | 6 | n0 | ng | vss | vss |
| M4 | jiabuf_opamp | nfet_01v8_lvt | 50 | 4 | 6 | n2 | ng | vss | vss |
| MC3 | jiabuf_opamp | nfet_01v8_lvt | 22 | 0.55 | 22 | ng | vcn | n0 | vss |
| MC4 | jiabuf_opamp | nfet_01v8_lvt | 22 | 0.55 | 22 | n1 | vcn | n2 | vss |
| MB3 | jiabuf_opamp | pfet_01v8 | 48 | 8 | 4 | ng | vbb | vdd | vdd |
| MB4 | jiabuf_opamp | pfet_01v8 | 48 | 8 | 4 | n1 | vbb | vdd | vdd |
| MPB | jiabuf_mirrors | pfet_01v8 | 24 | 8 | 2 | vbb | vbb | vdd | vdd |
| MSB0 | jiabuf_mirrors | nfet_01v8 | 1 | 4 | 1 | vbb | iref | vss | vss |
| MSB1 to MSB7 | jiabuf_mirrors | nfet_01v8 | 3 | 4 | 1 | dswb | iref | vss | vss |
| MSWB | jiabuf_mirrors | nfet_01v8 | 4 | 0.18 | 1 | vbb | rzen | dswb | vss |
| MPC | jiabuf_mirrors | pfet_01v8 | 4 | 1 | 1 | vcn | vbr | vdd | vdd |
| MCRA | jiabuf_mirrors | nfet_01v8_lvt | 1 | 0.55 | 1 | vcn | vcn | vcs | vss |
| MCRB | jiabuf_mirrors | nfet_01v8_lvt | 21 | 0.55 | 21 | vcn | vcn | vcb | vss |
| MSC | jiabuf_mirrors | nfet_01v8 | 2 | 0.15 | 1 | vcb | rzen_b | vcs | vss |

RC is a res_high_po_0p35 of L = 130 µm from vcs to vss, with its body on vss. jiabuf_opamp and jiabuf_mirrors each gain the ports vcn and vbb, which jiabuf_core joins. MSB1 to MSB7 follow the drain-switched scheme of the vbp segments, so the iref line is never switched. The gate line vbb carries 1 µA in the monitoring mode and 22 µA in the fast mode, a ratio of 22 that MCRB (21 fingers) matches, so vcn keeps the cascodes and MCRA at the same density in both modes. n0 and n2 then sit at about 2 µA times RC, from 0.18 V at ss_cold to 0.33 V at ff_hot, and within 10 mV of each other between the modes.

The cascodes hold n0 and n2 within 3 mV of each other, so M3 and M4 see equal VDS, and MB3 equals MB4, so the pair's currents are equal at balance whatever the level of n1. This replaces the rule (W/L)6/(W/L)4 = 2(W/L)7/(W/L)5 for the systematic offset, and M6 keeps its width for the output pole alone. The residual offset comes from the unequal drains of MC3 and MC4 (ng against n1) and is −0.41 mV at worst (ff_hot, fast mode). The monitoring supply grows by about 6 µA (2 µA in each source, 1 µA on vbb and 2 µA for vcn) and the fast supply by about 100 µA.

At vin = 0.15 V the least margins are 36 mV for M3 (ss_cold, fast mode, where n0 is lowest) and 30 mV for MC4 (ff_hot, monitoring mode, where V(n1) is lowest). The open-loop gain is at least 81 dB at every corner. The openloop bench now also prints the gain from the inputs to n1 at vin = 0.15 V (stage1_gain_db), which shows a starved pair even where its VSD1 margin still reads positive.

The figures below come from one whole `signoff run` of signoff/jiabuf.toml with the corner fs_hot_low added, on the schematic.

The table below gives the figures of the fix itself, on the schematic before the core was drawn, from `signoff run` with fs_hot_low added. The sizes above are those of the design as it now stands. Later the input units grew from W = 17 µm, L = 3 µm to W = 25.5 µm and then to W = 34 µm, L = 2 µm (design note *Random offset with the cascoded mirror*), the cascodes and their diodes moved to L = 0.55 µm and MSWB to L = 0.18 µm (design note *Devices on model bins with parameter-check messages*), Cc became 2.4 pF and Cf 0.43 pF, and a fast-mode diode was added on vbp (design note *Output step disturbs the vbp line*). The figures of the present design, with the core extracted and fs_hot_low a corner of the sign-off, are in the README.

| Row | Limit | fs_hot_low | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| gain_fast (dB) | at least 60 | 83.3 | 85.5 | 85.7 | 83.9 | 81.1 |
| gain_monitor (dB) | at least 60 | 86.3 | 86.9 | 84.5 | 85.6 | 81.5 |
| pm_fast (°) | at least 55 | 56.2 | 62.3 | 66.2 | 65.4 | 57.5 |
| pm_monitor (°) | at least 55 | 67.0 | 69.3 | 69.1 | 71.0 | 68.1 |
| settle_fast (ns) | at most 200 | 120 | 139 | 140 | 164 | 114 |
| settle_monitor (ns), stretch | at most 2000 | 519 | 827 | 1405 | 1016 | 430 |
| offset_systematic_fast (mV) | within ±1 | −0.33 | −0.23 | −0.14 | −0.27 | −0.41 |
| offset_systematic_monitor (mV) | within ±1 | −0.01 | 0.00 | 0.00 | 0.00 | −0.03 |
| function_corners, fast (mV) | at most 5.1 | 2.53 | 2.73 | 2.17 | 2.39 | 3.39 |
| function_corners, monitoring (mV) | at most 5.1 | 2.79 | 2.83 | 2.03 | 2.07 | 3.48 |
| startup (µs) | at most 150 | 87.7 | 85.0 | 101.3 | 84.6 | 82.8 |
| noise_monitor (nV/√Hz), stretch | at most 100 | 79.8 | 72.0 | 67.0 | 79.1 | 78.3 |
| VSD1 margin, fast (mV) | none | 233 | 567 | 745 | 498 | 338 |
| VSD1 margin, monitoring (mV) | none | 222 | 535 | 712 | 466 | 313 |
| first-stage gain, fast (dB) | none | 50.0 | 50.5 | 50.8 | 49.5 | 47.8 |
| first-stage gain, monitoring (dB) | none | 56.4 | 57.4 | 57.3 | 57.2 | 53.3 |

At tt the supply current is 94.3 µA in the monitoring mode and 695 µA in the fast mode, the sequence error 2.83 mV, and the random offset 1.35 mV (fast) and 1.31 mV (monitoring) over 50 seeds. The own rows hold: divider_doublet at most 108 ns (ss_hot, fast mode), mode_change_line at most 3.0% (ff_hot, up from 1.4% with the seven vbb segments on iref) and pm_from_step 1.96° at tt. The input-referred noise grew from 60.5 to 72.0 nV/√Hz at tt, mostly from M3 and M4, which now also carry the folding current. rz_gm6 is unchanged at the four locked corners and reads 1.28 in the monitoring mode at fs_hot_low, within the same tracking fault that the design note *Nulling resistor does not track gm6 over corners* describes.
