# Crossings of process, supply and temperature

The sign-off configuration runs jiabuf at four corners (tt, ss_cold, ss_hot and ff_hot). The specification's ranges also allow crossings that those corners do not cover, and the short benches are run once at each crossing outside CI. Every figure below is from the schematic netlists in build/, with junction areas and estimated wire loads, and was printed by `make crossings`. The input bottom failed at fs_hot, ff_hot_low and fs_hot_low with the first op-amp, and the figures are those of the cascoded mirror load that mends it (design note *Input pair in triode at fs, 1.62 V and 85 °C*).

## Corners

| Corner | Process | vdd (V) | temp (°C) | res, cap |
|---|---|---|---|---|
| fs_hot | fs | 1.8 | 85 | typical |
| fs_cold | fs | 1.8 | -20 | typical |
| sf_hot | sf | 1.8 | 85 | typical |
| sf_cold | sf | 1.8 | -20 | typical |
| ff_hot_low | ff | 1.62 | 85 | low |
| ff_passive_high | ff | 1.98 | 85 | high |
| ss_passive_low | ss | 1.62 | -20 | low |
| fs_hot_low | fs | 1.62 | 85 | low |

The skewed corners are run at the nominal supply with typical passives. ff_hot_low is ff_hot at the lowest supply. ff_passive_high is ff_hot with high passives, and ss_passive_low is ss_cold with low passives. fs_hot_low joins the lowest pfet threshold to the highest nfet threshold at the lowest supply, and is the worst case of the input bottom.

## Configuration

The corners are in crossings/jiabuf.crossings.toml, which is kept outside signoff/ because CI runs every configuration there. It includes the sign-off configuration and so carries the same benches, rows and corners, and it adds the crossing corners and two supply-ramp benches. It changes neither the locked limits nor the sign-off configuration. Its runs are written to build/signoff/jiabuf-crossings.sim.BENCH/.

Each bench is run at one corner at a time with

```
signoff sim crossings/jiabuf.crossings.toml BENCH --corner NAME --samples 0
```

The included offset_random row would otherwise run 50 mismatch samples at every corner, so `--samples 0` is passed and the offset figures are the systematic offset alone. The ramp benches have no rows and are run with `--at fast=0,1` instead. The target runs on after a miss and exits with an error at the end, as it does now because of the misses below.

## Results

The limits are the specification's rows, except rz_gm6, which is the project's row from the design review (DR4). settle_monitor is a stretch row. The VSD1 margin (VSD1 − VSD,sat1 at vin = 0.15 V) and the first-stage gain from the inputs to n1 at the same point are printed for the headroom budget and have no limit. The gain shows a pair that is starved at 85 °C while its margin still reads positive (DR16).

| Row | Figure | Limit | fs_hot | fs_cold | sf_hot | sf_cold | ff_hot_low | ff_passive_high | ss_passive_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_fast | openloop.gain_db | at least 60 dB | 83.2 | 86.4 | 82.2 | 86.5 | 83.1 | 84.2 | 87.1 | 83.3 |
| gain_monitor | openloop.gain_db | at least 60 dB | 86.7 | 86.2 | 83.0 | 86.2 | 81.7 | 83.6 | 86.5 | 86.3 |
| pm_fast | loop.pm_deg | at least 55° | 62.1 | 62.7 | 61.9 | 62.7 | 56.4 | 66.7 | 56.1 | 56.2 |
| pm_monitor | loop.pm_deg | at least 55° | 69.6 | 68.0 | 70.1 | 68.5 | 67.8 | 72.7 | 65.0 | 67.0 |
| settle_fast | step.settle_ns | at most 200 ns | 148 | 142 | 140 | 131 | 120 | 159 | 116 | 120 |
| settle_monitor | step.settle_ns | at most 2000 ns | 724 | 1004 | 646 | 910 | 466 | 724 | 720 | 519 |
| offset_systematic_fast | offset.vos_mv | within ±1 mV | -0.34 | -0.17 | -0.35 | -0.18 | -0.31 | -0.28 | -0.14 | -0.33 |
| offset_systematic_monitor | offset.vos_mv | within ±1 mV | 0.00 | 0.01 | -0.02 | 0.00 | -0.03 | -0.01 | 0.00 | -0.01 |
| function_corners (fast) | acquire.err_mv | at most 5.1 mV | 2.71 | 2.56 | 3.01 | 2.66 | 2.64 | 2.91 | 2.48 | 2.53 |
| function_corners (monitoring) | acquire.err_mv | at most 5.1 mV | 2.49 | 2.70 | 2.95 | 2.99 | 2.58 | 2.96 | 2.44 | 2.79 |
| rz_gm6 (fast) | rz.rz_gm6 | 0.8 to 1.25 | 1.05 | 0.89 | 1.21 | 1.07 | 1.19 | 1.18 | 0.94 | 1.06 |
| rz_gm6 (monitoring) | rz.rz_gm6 | 0.8 to 1.25 | 1.14 | 0.82 | 1.32 **miss** | 0.99 | 1.41 **miss** | 1.20 | 0.94 | 1.28 **miss** |
| startup (fast) | startup.t_start_us | at most 150 µs | 83.1 | 86.3 | 83.8 | 92.8 | 85.9 | 82.7 | 96.5 | 87.7 |
| startup (monitoring) | startup.t_start_us | at most 150 µs | 83.1 | 86.3 | 83.8 | 92.5 | 85.9 | 82.7 | 96.4 | 87.7 |
| VSD1 margin (fast) | openloop.vsd1_margin_mv | none | 292 | 547 | 554 | 809 | 286 | 384 | 712 | 233 |
| VSD1 margin (monitoring) | openloop.vsd1_margin_mv | none | 268 | 522 | 519 | 771 | 271 | 352 | 692 | 222 |
| first-stage gain (fast) | openloop.stage1_gain_db | none | 49.1 | 51.0 | 48.2 | 51.1 | 49.7 | 49.6 | 52.5 | 50.0 |
| first-stage gain (monitoring) | openloop.stage1_gain_db | none | 56.8 | 57.6 | 55.2 | 57.4 | 53.9 | 55.1 | 58.1 | 56.4 |

## Supply ramps

The start-up bench is repeated with ramps of 1 µs (crossings/startup_1us.sp) and 10 ms (crossings/startup_10ms.sp). Both decks are copies of the start-up bench with the ramp and run length changed. The 10 ms deck runs for 12 ms with a largest step of 2 µs, and a run at ss_cold with a 0.25 µs step gave the same figure.

| Ramp | Corner | t_start_us (fast) | t_start_us (monitoring) |
|---|---|---|---|
| 1 µs | ff_hot | 4.9 | 4.8 |
| 1 µs | ss_cold | 13.7 | 13.6 |
| 10 ms | ff_hot | 8332 | 8332 |
| 10 ms | ss_cold | 8752 | 8752 |

The specification's start-up limit of 150 µs is written for the 100 µs ramp, and the 1 µs ramp meets it at both corners. With the 10 ms ramp the output, iref and the kick current reach their bands before the ramp ends, while vdd is near 1.65 V (ff_hot) and 1.42 V (ss_cold), and hold them to the end of the run. The reference starts at both ramp rates and both corners.

## Misses

The following crossings miss a row. None of them is a corner or a row of the sign-off configuration yet, and they are listed here and in the pending list that CI prints.

| Corner | Mode | Row | Figure | Limit |
|---|---|---|---|---|
| sf_hot | monitoring | rz_gm6 | 1.32 | 0.8 to 1.25 |
| ff_hot_low | monitoring | rz_gm6 | 1.41 | 0.8 to 1.25 |
| fs_hot_low | monitoring | rz_gm6 | 1.28 | 0.8 to 1.25 |

All three are the tracking fault of the design note *Nulling resistor does not track gm6 over corners*. The input bottom, which failed at fs_hot, ff_hot_low and fs_hot_low with the diode-connected mirror (VSD1 margin down to −71 mV in the fast mode), now keeps at least 222 mV of margin and 48 dB of first-stage gain at every crossing. The phase margin in the fast mode is met with little to spare at ss_passive_low (56.1°), fs_hot_low (56.2°) and ff_hot_low (56.4°).
