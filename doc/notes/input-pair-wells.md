# Input pair in triode at the bottom of the input range

## Failure

With the n-wells of M1 and M2 tied to the common source, as first planned, the open-loop gain at vout = 0.3 V and ff_hot fell to 47 dB in the fast mode (openloop bench, schematic). At vin = 0.15 V the input devices had left saturation.

## Cause

At ff_hot the thresholds of pfet_01v8_lvt drop by about 0.2 V, so VSD1 = vin + |VGS1| - VGS3 is smallest there. A well on the source removes body effect and with it the extra |VGS1| that the bottom of the range needs.

## Fix

The wells of all eight input units are tied to vdd. Body effect then raises |VGS1| by about 0.1 V at the bottom of the input range, and the gain at ff_hot and 0.3 V rose to 67 dB with the second stage of that time (openloop bench, schematic). The present figures are in the results table of the README. This departs from the plan, which put the well on the source to keep body effect out at the top of the range. The cost is headroom for M5 at ss_cold with vin = 0.65 V, where VSD5 is 0.127 V against a VDS,sat of 0.099 V in the fast mode (DC operating point at vin = 0.65 V, schematic). The openloop bench prints VSD1 at vin = 0.15 V (vsd1_mv, from the tail and n0 node voltages) and the gain from the inputs to n1 there (a1_db_0p3), so that a corner which erodes the headroom shows before the gain row fails. Both come from node voltages, because device quantities such as VSD,sat do not survive extraction.
