# Crossings of process, supply and temperature

The sign-off configuration runs jiabuf at five corners (tt, ss_cold, ss_hot, ff_hot and fs_hot_low). The specification's ranges also allow crossings that those corners do not cover, and the short benches are run once at each crossing outside CI. Every figure below was printed on 2026-12-25 by the runs of `make crossings` (the same `signoff sim` commands, run one after another), after the Rz servo was added, with jiabuf_opamp extracted from its layout and the other blocks simulated from their schematic netlists with junction areas and estimated wire loads. fs_hot_low, the worst case of the input bottom, was a crossing until the cascoded mirror load met it (design note *Input pair in triode at fs, 1.62 V and 85 °C*) and is now a corner of the sign-off.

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

The skewed corners are run at the nominal supply with typical passives. ff_hot_low is ff_hot at the lowest supply. ff_passive_high is ff_hot with high passives, and ss_passive_low is ss_cold with low passives.

## Configuration

The corners are in crossings/jiabuf.crossings.toml, which is kept outside signoff/ because CI runs every configuration there. It includes the sign-off configuration and so carries the same benches, rows and corners, and it adds the crossing corners and two supply-ramp benches. It changes neither the locked limits nor the sign-off configuration. Its runs are written to build/signoff/jiabuf-crossings.sim.BENCH/.

Each bench is run at one corner at a time with

```
signoff sim crossings/jiabuf.crossings.toml BENCH --corner NAME --samples 0
```

The included offset_random row would otherwise run 50 mismatch samples at every corner, so `--samples 0` is passed and the offset figures are the systematic offset alone. The ramp benches have no rows and are run with `--at fast=0,1` instead. The target runs on after a miss and exits with an error at the end. It now exits without one, since no crossing misses a row.

## Results

The limits are the specification's rows, except rz_gm6 (design review DR4 and DR21), slew_balance, gain_error_systematic, divider_doublet, the recovery rows, psrr_1k and servo_overshoot, which are the project's own. settle_monitor is a stretch row. VSD1 at vin = 0.15 V and the first-stage gain from the inputs to n1 at the same point are printed for the headroom budget and have no limit (DR16).

| Row | Figure | Limit | fs_hot | fs_cold | sf_hot | sf_cold | ff_hot_low | ff_passive_high | ss_passive_low |
|---|---|---|---|---|---|---|---|---|---|
| gain_fast | openloop.gain_db | at least 60 dB | 86.0 | 89.0 | 85.7 | 89.7 | 86.4 | 87.3 | 90.2 |
| gain_monitor | openloop.gain_db | at least 60 dB | 86.5 | 86.9 | 82.0 | 86.4 | 81.1 | 83.1 | 87.3 |
| pm_fast | loop.pm_deg | at least 55° | 62.9 | 63.9 | 63.4 | 64.8 | 58.2 | 67.6 | 58.3 |
| pm_monitor | loop.pm_deg | at least 55° | 67.9 | 67.1 | 68.7 | 68.2 | 65.8 | 71.6 | 63.8 |
| settle_fast | step.settle_ns | at most 200 ns | 102 | 111 | 102 | 111 | 98 | 114 | 119 |
| settle_monitor | step.settle_ns | at most 2000 ns | 553 | 751 | 549 | 666 | 406 | 707 | 496 |
| slew_balance (fast) | step.slew_ratio | at least 0.5 | 1.01 | 0.86 | 0.99 | 0.86 | 0.82 | 0.97 | 0.73 |
| slew_balance (monitoring) | step.slew_ratio | at least 0.5 | 0.72 | 0.57 | 1.11 | 1.12 | 0.70 | 0.93 | 1.02 |
| offset_systematic_fast | offset.vos_mv | within ±1 mV | −0.25 | −0.13 | −0.24 | −0.12 | −0.21 | −0.19 | −0.10 |
| offset_systematic_monitor | offset.vos_mv | within ±1 mV | 0.00 | 0.01 | −0.02 | 0.00 | −0.03 | −0.01 | 0.00 |
| gain_error_systematic (fast) | offset.gain_error_pct | within ±0.1% | −0.009 | −0.008 | −0.009 | −0.007 | −0.007 | −0.008 | −0.006 |
| gain_error_systematic (monitoring) | offset.gain_error_pct | within ±0.1% | −0.008 | −0.008 | −0.011 | −0.008 | −0.012 | −0.011 | −0.007 |
| function_corners (fast) | acquire.err_mv | at most 5.1 mV | 2.76 | 2.66 | 2.98 | 2.76 | 2.72 | 2.89 | 2.61 |
| function_corners (monitoring) | acquire.err_mv | at most 5.1 mV | 2.50 | 2.68 | 2.95 | 2.93 | 2.61 | 2.96 | 2.42 |
| divider_doublet (fast) | divider.doublet_ns | at most 200 ns | 125 | 113 | 123 | 112 | 100 | 137 | 93 |
| divider_doublet (monitoring) | divider.doublet_ns | at most 200 ns | 91 | 82 | 92 | 83 | 83 | 47 | 77 |
| recovery_fast | recovery.recovery_ns | at most 300 ns | 160 | 193 | 179 | 211 | 147 | 195 | 185 |
| recovery_monitor | recovery.recovery_ns | at most 2000 ns | 723 | 921 | 797 | 946 | 555 | 923 | 742 |
| rz_gm6 (fast) | rz.rz_gm6 | 0.8 to 1.25 | 1.04 | 0.99 | 0.97 | 0.91 | 0.94 | 0.99 | 0.98 |
| rz_gm6 (monitoring) | rz.rz_gm6 | 0.8 to 1.25 | 1.15 | 0.96 | 1.08 | 0.89 | 1.07 | 1.09 | 0.96 |
| servo_overshoot (fast) | servo.servo_overshoot_pct | at most 10% | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| servo_overshoot (monitoring) | servo.servo_overshoot_pct | at most 10% | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| psrr_1k (fast) | psrr.psrr_1k_db | at least 60 dB | 84.2 | 85.1 | 84.0 | 87.3 | 64.0 | 85.4 | 65.6 |
| psrr_1k (monitoring) | psrr.psrr_1k_db | at least 60 dB | 88.6 | 88.7 | 87.9 | 88.2 | 88.7 | 87.6 | 89.5 |
| startup (fast) | startup.t_start_us | at most 150 µs | 83.3 | 86.3 | 83.9 | 88.8 | 85.9 | 82.9 | 89.7 |
| startup (monitoring) | startup.t_start_us | at most 150 µs | 83.3 | 99.8 | 87.3 | 111 | 85.9 | 84.0 | 107 |
| servo 2% settling (fast, µs) | servo.servo_settle_us | none | 1.47 | 1.43 | 1.56 | 1.54 | 1.22 | 1.88 | 1.14 |
| servo 2% settling (monitoring, µs) | servo.servo_settle_us | none | 7.95 | 7.26 | 8.81 | 8.12 | 7.10 | 10.1 | 6.15 |
| VSD1 (fast, mV) | openloop.vsd1_mv | none | 468 | 668 | 692 | 896 | 463 | 527 | 827 |
| VSD1 (monitoring, mV) | openloop.vsd1_mv | none | 333 | 565 | 563 | 794 | 334 | 399 | 731 |
| first-stage gain (fast, dB) | openloop.a1_db_0p3 | none | 52.0 | 53.6 | 51.6 | 54.3 | 53.1 | 52.7 | 55.4 |
| first-stage gain (monitoring, dB) | openloop.a1_db_0p3 | none | 55.1 | 58.0 | 54.9 | 57.5 | 53.8 | 55.0 | 58.5 |

The start-up figure includes vrz within 2% of its final value, and the servo's slow start on 8.7 pF sets it in the monitoring mode at the cold corners. The servo's overshoot prints as zero to within 3e-5%.

## With the programmable gain

The table above comes from the runs before the gain code was built. After it, every bench of `make crossings` (control and gainchange added) was run again at the seven crossings, each bench at all of them at once (`signoff sim crossings/jiabuf.crossings.toml BENCH --corner fs_hot,fs_cold,sf_hot,sf_cold,ff_hot_low,ff_passive_high,ss_passive_low --samples 0 -j 8`), with the core extracted, and no row misses. The table gives the worst over the crossings of each row, gains 4 and 8 and both modes included where the row has them.

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| gain_fast, gain_monitor | at least 60 dB | 80.7 dB | ff_hot_low, monitoring |
| gain_gains_4_8 | at least 60 dB | 80.3 dB | ff_hot_low, monitoring, gain 8 |
| pm_fast | at least 55° | 56.6° | ss_passive_low |
| pm_monitor | at least 55° | 62.2° | ss_passive_low |
| pm_gains_4_8 | at least 55° | 59.9° | ff_hot_low, fast, gain 4 |
| settle_fast | at most 200 ns | 123 ns | ss_passive_low |
| settle_monitor (stretch) | at most 2000 ns | 780 ns | fs_cold |
| settle_fast_gains_4_8 | at most 200 ns | 157 ns | ff_passive_high, gain 8 |
| settle_monitor_gains_4_8 | at most 2000 ns | 1196 ns | fs_cold, gain 4 |
| slew_balance | at least 0.5 | 0.58 | fs_cold, monitoring |
| offset_systematic_fast | within ±1 mV | −0.21 mV | fs_hot |
| offset_systematic_monitor | within ±1 mV | −0.025 mV | ff_hot_low |
| gain_error_systematic | within ±0.1% | −0.012% | ff_hot_low, monitoring |
| gain_error_systematic_gains_4_8 | within ±0.1% | −0.048% | ff_hot_low, monitoring, gain 8 |
| function_corners | at most 5.1 mV | 2.89 mV | sf_hot, fast |
| acquire_gains_4_8 | at most 5.1 mV | 4.31 mV | sf_hot, fast, gain 8 |
| divider_doublet | at most 200 ns | 131 ns | ff_passive_high, fast |
| divider_doublet_gains_4_8 | at most 200 ns | 63 ns | ff_passive_high, fast, gain 4 |
| recovery_fast | at most 300 ns | 225 ns | sf_cold |
| recovery_monitor | at most 2000 ns | 1012 ns | ff_passive_high |
| rz_gm6 | 0.8 to 1.25 | 0.891 to 1.152 | sf_cold and fs_hot, monitoring |
| rz_gm6_switched | 0.8 to 1.25 | 0.895 to 1.160 | fs_hot, monitoring |
| psrr_1k | at least 60 dB | 65.4 dB | ff_hot_low, fast |
| servo_overshoot | at most 10% | 2.5e-5% | ff_passive_high, monitoring |
| startup | at most 150 µs | 111 µs | sf_cold, monitoring |
| gain_change_fast | at most 300 ns | 272 ns | ff_passive_high |
| gain_change_monitor | at most 3000 ns | 1005 ns | ff_passive_high |
| gain_change_floor | at least 0 V | 55 mV | sf_hot, monitoring |
| gain_change_ceiling | at least 0 V | 0.71 V | ff_hot_low, fast |
| control_level | at most 10% | 0.0006% | ff_passive_high |
| control_delay | at most 20 ns | 3.3 ns | ss_passive_low |
| gain_code | at most 1% | 0.17% | sf_hot |

The supply ramps below were run again with the gain code and gave the same figures to the digits shown.

## Supply ramps

The start-up bench is repeated with ramps of 1 µs (crossings/startup_1us.sp) and 10 ms (crossings/startup_10ms.sp). Both decks are copies of the start-up bench with the ramp and run length changed. The 10 ms deck runs for 12 ms with a largest step of 2 µs, and a run at ss_cold with a 0.25 µs step gave the same figure.

| Ramp | Corner | t_start_us (fast) | t_start_us (monitoring) |
|---|---|---|---|
| 1 µs | ff_hot | 4.4 | 16.2 |
| 1 µs | ss_cold | 9.95 | 41.8 |
| 10 ms | ff_hot | 8332 | 8332 |
| 10 ms | ss_cold | 8752 | 8752 |

The specification's start-up limit of 150 µs is written for the 100 µs ramp, and the 1 µs ramp meets it at both corners. With the 10 ms ramp the output, iref, vrz and the kick current reach their bands before the ramp ends, while vdd is near 1.65 V (ff_hot) and 1.42 V (ss_cold), and hold them to the end of the run. The reference starts at both ramp rates and both corners.

## Misses

No crossing misses a row. The earlier misses of rz_gm6 in the monitoring mode (1.30 at sf_hot and 1.41 at ff_hot_low) are mended by the Rz servo (design note *Nulling resistor does not track gm6 over corners*). The input bottom, which failed at fs_hot, ff_hot_low and fs_hot_low with the diode-connected mirror (VSD1 margin down to −71 mV in the fast mode), keeps VSD1 above 333 mV and the first-stage gain above 51 dB at every crossing. Before the gain code the least phase margin in the fast mode was 58.2° (ff_hot_low) and the least supply rejection at 1 kHz 64.0 dB (ff_hot_low, fast mode). With it they are 56.6° (ss_passive_low) and 65.4 dB (ff_hot_low), and the project's own rows with the least room are the gain change in the fast mode (272 ns at ff_passive_high) and the acquisition at gain 8 (4.31 mV at sf_hot).
