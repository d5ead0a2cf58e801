# Mirror gate line disturbed at mode changes

## Failure

The first mirror bank had the drain-switched segments of the gate line iref and no decoupling. The modechange bench at tt, which toggles fast both ways with vout at 1.3 V, showed the gate line dipping by 8.6% at the rising edge of fast, against the 5% that the design review allows, and vout falling by 167 mV at the falling edge.

## Cause

The drain switch MSW couples its gate edge into the drains of the seven switched segments, and their gate-drain capacitance carries part of that edge onto iref, which is a high-impedance diode node at 4 µA.

## Fix

A 4 pF cap_mim_m3_1 (C2, 45 µm by 45 µm) holds iref. The dip fell to 1.0% at tt and stays below 1.4% at every corner (modechange bench, schematic, `signoff run`). The seven drain-switched segments that bias the folding sources (vbb) were later added to the same line, and the dip is now 2.2% at tt and 3.0% at ff_hot. The figures without C2 come from the same bench at tt with C2 shrunk to 1 µm by 1 µm in a copy of the netlist.

## Recovery of vrz

The larger C1 on vrz (8.7 pF, ten times the gates of the eight switched segments) slows the return of the segment bias after a mode edge, because only the fixed 2 µA of the top diode recharges the line and the gates that have just joined it. One microsecond after fast rises, vrz − V(n1) is still 14 mV below its final value at tt and 30 mV below at ss_cold, where the segment overdrive is only 27 mV. The sequence bench, which starts the first acquisition 1 µs after each mode edge, still meets the row at every corner when run by hand (`signoff sim signoff/jiabuf.toml sequence --corner NAME`): 2.67 mV at tt, 1.87 mV at ss_cold, 2.40 mV at ss_hot and 4.74 mV at ff_hot, schematic.
