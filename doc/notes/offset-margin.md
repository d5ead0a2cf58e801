# Random offset with the cascoded mirror

## Failure

With the cascoded mirror load and the folding sources MB3 and MB4, the random offset over 50 fixed seeds at tt read between 1.22 mV and 1.56 mV against the 1.5 mV of the specification, depending only on the order of the devices in the netlist (offset bench, `signoff sim signoff/jiabuf.toml offset --corner tt`). Splitting the mirror bank's MIM capacitors into units, which changes nothing electrically, moved it from 1.22 mV to 1.40 mV, and adding the fast-mode vbp diode moved the run with the core extracted to 1.56 mV in the fast mode.

## Cause

Each sample's draws are taken in netlist order, so a change anywhere in the netlist deals a new set of 50 samples, and a sigma from 50 samples scatters by about 10%. The design's own sigma was 1.37 mV in both modes, too close to the limit for any set of draws to pass reliably. That figure comes from a sensitivity analysis run by hand on a copy of the offset deck at tt (schematic): the gate of each op-amp device in turn was shifted by 1 mV, the change of the output was referred to the input, and the product with the device's σVT (the kit's mismatch constant over the square root of its area) was summed in quadrature.

| Device | Input-referred share, fast mode (mV) |
|---|---|
| each input unit (W = 25.5 µm, L = 2 µm) | 0.38 |
| M3, M4 | 0.58 each |
| MB3, MB4 | 0.13 each |
| MC3, MC4 | 0.11 each |
| total | 1.37 |

M3 and M4 carry the folding current as well as the pair's, so gm3/gm1 is near 1.5, and the mirror's share is almost as large as the pair's.

## Attempts

1. Longer mirror devices (W = 50 µm, L = 6 µm) cut the mirror's share to 0.34 mV and the total with wider input units to 1.10 mV, but the extra gate capacitance on ng lowered the fast-mode phase margin at fs_hot_low to 50.4° (schematic).
2. Input units of W = 40 µm, L = 2 µm gave 1.14 mV. The larger input capacitance needed Cf = 0.65 pF for the phase margin, which the monitoring mode's smaller input capacitance could not follow, and the divider doublet reached 213 ns at ss_hot against 200 ns.
3. Input units of W = 34 µm, L = 2 µm (68 µm², four a side) with Cf = 0.49 pF. This is the fix.

## Fix

The input units are W = 34 µm, L = 2 µm, which raises the pair's area by a third and gm1 with it. The sensitivity analysis gives 1.22 mV in the fast mode and 1.25 mV in the monitoring mode, with the mirror at 0.53 and 0.58 mV a device. The whole run with the core extracted reads 1.29 mV (fast) and 1.38 mV (monitoring) from its 50 samples, and a run with the core's schematic reads 1.25 mV and 1.16 mV. Cf moved to 0.49 pF (15 µm by 15 µm) on the extracted core, which holds the fast-mode phase margin at 57.7° at fs_hot_low. A wider margin on this row needs a smaller mirror share, which the mirror pole on ng does not allow at the present folding current.
