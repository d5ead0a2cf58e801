# Random offset with the cascoded mirror

## Failure

With the cascoded mirror load and the folding sources MB3 and MB4, the random offset over 50 fixed seeds at tt read between 1.22 mV and 1.56 mV against the 1.5 mV of the specification, depending only on the order of the devices in the netlist (offset bench, `signoff sim signoff/jiabuf.toml offset --corner tt`). Splitting the mirror bank's MIM capacitors into units, which changes nothing electrically, moved it from 1.22 mV to 1.40 mV, and adding the fast-mode vbp diode moved the extracted run to 1.56 mV in the fast mode.

## Cause

Each sample's draws are taken in netlist order, so a change anywhere in the netlist deals a new set of 50 samples, and a sigma from 50 samples scatters by about 10%. The design's own sigma was near 1.4 mV, too close to the limit for any set of draws to pass reliably. The input units (W = 17 µm, L = 3 µm) gave about 1.08 mV, and the mirror and the folding sources, referred to the input through gm3/gm1 and gmB/gm1, gave most of the rest, because the long input units run at a gm/ID near 5.

## Fix

The input units keep their area (51 µm²) at W = 25.5 µm, L = 2 µm, which raises gm1 by about 40% and shrinks the share of the mirror and the folding sources. With the same draws on the schematic, sigma fell from 1.24 mV to 1.06 mV (W = 25.5 µm, L = 2 µm) and 1.03 mV (W = 34 µm, L = 1.5 µm). The smaller change was taken, because the higher gm1 also raises the crossover, and Cc grew from 2 pF to 2.4 pF to hold the phase margin at fs_hot_low. The whole run with the core extracted gives 1.15 mV (fast) and 1.18 mV (monitoring), and the fast-mode settling improved to 143 ns at worst.
