# Divider doublet longer than the settling time

## Failure

The planned divider of 2 x 100 kΩ with a Cf near 1 pF left tails of 300 to 600 ns on the fast-mode 0.6 V to 1.1 V step (step bench, schematic), against the 200 ns of the specification.

## Cause

Inside the loop bandwidth vout follows 1/β, and β of a divider with Cf across Rf and the op-amp input capacitance Cin at inn has a zero at 1/(Rf·Cf) and a pole at 2/(Rf·(Cf + Cin)). With Rf = 100 kΩ both lie near 100 ns. Cf is a MIM capacitor while Cin is gate and wiring capacitance, so the two never cancel over corners and modes, and the residual decays with the 100 ns time constant.

## Fix

Rf = Rg = 31.75 kΩ (two res_high_po_0p35 units of L = 15 each), Cf = 0.37 pF (cap_mim_m3_1, 13 µm by 13 µm), and M7 raised to 65 µA in the monitoring mode so that M6 keeps its current at vout = 1.3 V. The time constants fall near 10 ns. Cin still differs between the modes (about 0.37 pF in the monitoring mode and 0.62 pF in the fast mode at tt), so Cf cannot cancel it in both. The divider bench measures β from the output to the tap with the real input load and prints the time for the doublet's tail to fall below a tenth of the 0.1% band. It is 67 ns in the monitoring mode and 88 ns in the fast mode at tt, and at most 109 ns at ss_hot in the fast mode (`signoff sim signoff/jiabuf.toml divider`, schematic), against the own row divider_doublet of 200 ns.

## With the core extracted

The divider bench fits one pole and one zero to β up to a top frequency and refuses the fit when it misses the sweep by more than 2%. With the core extracted, the input load at inn also couples to n0 and tail, which move with the signal, and at ff_hot in the fast mode the fit missed by 2.2% up to 30 MHz, so the row printed nothing. The fit now stops at 20 MHz, still above the loop's crossover of 8 to 13 MHz, where it misses by 1.5%.

Cf was later raised to 0.43 pF and then, with the wider input units of the design note *Random offset with the cascoded mirror*, to 0.49 pF (15 µm by 15 µm), tuned on the extracted core for the phase margin at fs_hot_low. The doublet time is at most 115 ns (ss_hot, fast mode) and 67 ns in the monitoring mode (`signoff run signoff/jiabuf.toml`, core extracted). With Cf at 0.65 pF the monitoring mode was overcompensated and reached 213 ns, and where Cf cancels the input pole almost exactly the one-doublet fit returns negative time constants and the bench prints nothing, so Cf is kept clear of both.

The four small units were later replaced by a string of eight res_high_po_5p73 units for the gain's matching, with the upper half's poly capacitance returned to out, and Cf became 0.43 pF (design note *Gain error of the divider and the string that replaced it*). The doublet time is then at most 142 ns (ss_hot, fast mode) and 95 ns in the monitoring mode.
