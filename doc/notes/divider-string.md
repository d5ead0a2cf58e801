# Gain error of the divider and the string that replaced it

## Failure

Over 300 samples at tt the closed-loop gain had a σ of 0.48%, about 5 LSB of the 10-bit converter. The divider was four res_high_po_0p35 units of L = 15 µm, and the kit gives such a unit a σ of 1.0%.

## Cause

The ratio of two halves of two units each has a σ of about 0.7 of the unit's, and the gain 1 + Rf/Rg carries half of that. A unit of 5.25 µm² is far too small for a 10-bit ratio.

## Fix

The divider is a string of eight equal res_high_po_5p73 units of L = 139 µm from out to vss, each 7.95 kΩ at tt, 63.6 kΩ in all, tapped at four units for mid. The taps tap1 and tap2, one and two units above vss, are named for the lower gains of a later change. The kit gives this unit a σ of 0.076%, so the gain's σ should be near 0.354 of that, 0.027%. The string is kept near 64 kΩ because a string twice as long missed settle_fast.

| Item | Value |
|---|---|
| unit | res_high_po_5p73, L = 139 µm, 7.95 kΩ at tt |
| poly capacitance of a unit to its third terminal | 86 fF at tt |
| third terminal of R1 to R4 | vss |
| third terminal of R5 to R8 | out, through one n-well under the four units |
| n-well to substrate, estimated | 4500 µm², 350 µm perimeter, 0.43 pF at 0.8 V |
| Cf | cap_mim_m3_1, 14.5 µm by 14.5 µm, 0.43 pF at tt |
| layout order, one row | dummy, R3, R1, R5 to R8 in the n-well, R2, R4, dummy |

The two halves share one centroid in the row, and R1 with R2 is centred on it as well, so the tap at two units needs no other order.

### Bodies of the upper units on out

With every unit's third terminal on vss the string is an RC line of about 0.7 pF, which the one-doublet fit of the divider bench no longer describes. Cf of 18 µm gave doublets of 218 ns at ss_cold and 228 ns at ss_hot in the fast mode, and the monitoring mode printed nothing at tt, ss_cold and ss_hot because the fit missed the sweep by 2.1% to 3.6%. A Cf of 21 µm left doublets of 201 ns at tt and a failed fit at ss_cold, and Cf split in two across the upper pairs (25 µm and 28 µm units) still reached 199 ns and 231 ns at ss_hot. All of these are divider bench runs with the core extracted.

The upper four units sit in one n-well tied to out. Their poly capacitance then runs to out, and that of the lower four to vss, so the string is symmetric about mid and divides by two at every frequency. Cf is left to cancel the op-amp's input capacitance alone, as it did with the small units, and its size is close to the old 0.49 pF. The n-well adds its junction to the substrate on out, which the schematic carries as an estimated diode beside the wire loads, and which costs about 0.5° of phase margin (loop bench, fs_hot_low). The same symmetry holds the voltage across the oxide under each upper unit equal to that under its lower mirror, so a voltage coefficient with respect to the third terminal cancels in the ratio. The kit's res_high_po model carries no voltage coefficient, so this was not simulated.

Cf was swept at 12, 14, 14.5, 15, 16 and 17 µm. At 15 µm and above the monitoring mode is near exact cancellation or past it, and the fit then gives long or negative time constants (214 ns at ss_hot for 16 µm, 254 ns for 17 µm). At 12 µm pm_fast fell to 54.2° at fs_hot_low. 14.5 µm leaves both modes slightly under-compensated at every corner.

## Results

Extracted core, schematic divider, `signoff sim signoff/jiabuf.toml BENCH --corner C`.

| Corner | pm fast (°) | pm monitoring (°) | settle fast (ns) | settle monitoring (ns) | doublet fast (ns) | doublet monitoring (ns) | err fast (mV) | err monitoring (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 64.4 | 69.0 | 102 | 1050 | 118 | 80 | 2.79 | 2.82 |
| ss_cold | 67.7 | 69.4 | 139 | 1799 | 126 | 76 | 2.27 | 2.02 |
| ss_hot | 66.8 | 70.3 | 131 | 1303 | 143 | 88 | 2.42 | 2.10 |
| ff_hot | 59.9 | 67.5 | 86 | 527 | 100 | 78 | 3.35 | 3.49 |
| fs_hot_low | 58.2 | 65.6 | 100 | 634 | 101 | 80 | 2.62 | 2.33 |

The small-step bench at tt gives a margin gap of 0.68° (fast) and 1.57° (monitoring). The model bench, whose divider is one doublet, is 8.0% (tt), 11.8% (ss_cold), 6.8% (ss_hot), 11.8% (ff_hot) and 3.3% (fs_hot_low) from the transistors' fast-mode settling, against 9.14% at most before.

The offset bench prints gain_error_pct, the end-point gain from vin = 0.15 to 0.65 V against 2, with the finite loop gain left in. Over 50 samples at tt its σ is 0.0335% in the fast mode and 0.0317% in the monitoring mode (`signoff sim signoff/jiabuf.toml offset --corner tt --samples 50`). The same 50 samples rerun by hand with the resistors' mismatch set to zero give 0.0116% and 0.0071%, and the resistors' own share is 0.0307% in both modes, within the scatter of 50 samples around 0.027%. The op-amp's share follows its offset (correlation 0.6): the offset moves with the input level, by about 60 µV σ over the 0.5 V span in the fast mode, and that change divided by the span is a gain error. Without mismatch the error is −0.0065% to −0.0131% over the corners, the largest at ff_hot in the monitoring mode, mostly from the finite loop gain.
