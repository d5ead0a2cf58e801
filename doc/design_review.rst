Design review
=============

The plan of jiabuf was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand, with the kit's model files, and reported the faults that they could show. A second reading of the plan and the specification later added DR14, and the review of the fifth corner and the layout of the op-amp core added DR15 and DR16. The table gives each finding with the fix that the design carries and the test or run that covers it.

Every figure in the table comes from the schematic netlists, with junction areas and estimated wire loads, in the whole run ``signoff run signoff/jiabuf.toml`` unless another run is named. ``make crossings`` runs the crossing corners outside CI (design note *Crossings of process, supply and temperature*). Nothing has been simulated on extracted layout yet, because the op-amp core is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - fatal
     - offset_random at tt. The kit's VT mismatch of 10.89 mV·µm for pfet_01v8_lvt gives about 2.0 mV of sigma with 60 µm² input devices, against 1.5 mV.
     - Each input side is four repeated units of W = 17 µm, L = 3 µm (204 µm² a side), drawn as separate instances so that each has its own mismatch draw. M3 and M4 are 200 µm² each.
     - offset_random, 50 fixed seeds at tt, both modes. Sigma is 1.31 mV in the monitoring mode and 1.35 mV in the fast mode, the folding sources MB3 and MB4 included.
   * - DR2
     - fatal
     - gain_fast and acquire at ff_hot with vin = 0.15 V. M1 and M2 leave saturation when the mirror needs too much VGS, and the kit's fs corner is worse still.
     - M3, M4 and M6 are nfet_01v8_lvt. The n-wells of the input units are tied to vdd rather than to the common source, which adds body effect at the bottom of the range (design note *Input pair in triode at the bottom of the input range*). A diode-connected mirror still put the pair in triode at fs and 85 °C, so the pair's drains now sit on the sources of the cascodes MC3 and MC4, held near 0.3 V in both modes, and M3 and M4 take their gate from the drain of MC3 (DR15).
     - openloop prints VSD1 − VSD,sat1 at vin = 0.15 V as vsd1_margin_mv. The least over the four corners is 313 mV (ff_hot, monitoring mode), and over the crossings 222 mV (fs_hot_low, monitoring mode), where the diode-connected mirror gave −71 mV in the fast mode.
   * - DR3
     - fatal
     - pm_fast at ss_cold and 1.62 V. With body effect a segment needs about 1.79 V on its gate, so Rz rises tenfold.
     - The segments are nfet_01v8 with their p-well tied to n1, and M6 is nfet_01v8_lvt.
     - The rz bench prints vrz − V(n1) − VT of the always-on segment as rz_vov_mv at every corner. The least is 27 mV (ss_cold, fast mode). loop at ss_cold gives 66.2° in the fast mode and 69.1° in the monitoring mode.
   * - DR4
     - serious
     - The replica at M6's density already follows the mode, so switching in segments scales Rz a second time and Rz·gm6 falls near 0.26.
     - The top diode of the replica (MTOP) is fed a fixed 2 µA from its own leg (MP2), and the segment count alone follows the mode, one segment in the monitoring mode and nine in the fast mode.
     - Own row rz_gm6, 0.8 to 1.25, both modes, every corner. At tt it is 1.06 in the monitoring mode and 1.05 in the fast mode. Over the corners the monitoring mode misses (0.75 at ss_cold, 1.44 at ff_hot), so the row stands in signoff/pending with three recorded attempts (design note *Nulling resistor does not track gm6 over corners*).
   * - DR5
     - serious
     - pm_fast at tt. M6 at M4's density puts about 2 pF of gate on n1, and with Cc = 1.6 pF the output pole sits too close to the crossover.
     - Cc is 2 pF (cap_mim_m3_1, 31 µm by 31 µm) and M6 is short (L = 1 µm, W = 340 µm).
     - loop in the fast mode at every corner: 57.5° (ff_hot) to 66.2°, and 56.2° at the crossing fs_hot_low. The run on the extracted core waits for the layout.
   * - DR6
     - serious
     - gain_monitor and pm_monitor at ss_cold with vout = 1.3 V. The divider takes most of I7 and leaves M6 starved.
     - The divider current is counted inside I7, which is 65 µA in the monitoring mode, with Rf = Rg = 31.75 kΩ (see DR14).
     - openloop prints I(M6) at each level. At ss_cold in the monitoring mode M6 keeps 20.9 µA at 1.3 V, the gain is 84.5 dB and the phase margin 69.1°.
   * - DR7
     - serious
     - Mode change at tt and ss_cold. Switching segment gates onto the mirror gate line shares their charge and cuts every bias for tens of nanoseconds.
     - The segment gates stay on the line and series nfet_01v8 switches sit in their drains (MSW). vrz is held by 6 pF (ten times the switched segment gates) and the gate line by 4 pF (design note *Mirror gate line disturbed at mode changes*).
     - Own row mode_change_line, a transient toggling fast both ways at vout = 1.3 V, at most 5%: 3.04% at worst (ff_hot), with the seven drain-switched segments of the folding-source bias on the same line. The sequence bench starts the first acquisition 1 µs after each mode edge and its error is 2.83 mV at tt.
   * - DR8
     - serious
     - acquire at ss_cold from 1.3 V to 0.8 V. A transmission gate of nfet_01v8 and pfet_01v8 is off at mid-scale at 1.62 V.
     - The bench's SAR switch is nfet_01v8_lvt (W = 8 µm, L = 0.15 µm) with pfet_01v8_lvt (W = 16 µm, L = 0.35 µm).
     - Own row sar_switch_ron, a DC sweep from 0.3 to 1.3 V, at most 2 kΩ at every corner: 1.35 kΩ at ss_cold. acquire at ss_cold: 2.03 mV (monitoring) and 2.17 mV (fast).
   * - DR9
     - serious
     - step, openloop, loop and offset at a corner where the output is dead. A constant output is always settled, and a failed meas keeps its old value.
     - Each post script prints its figure only when the run shows the circuit worked (plateaus within 10 mV of 2·vin, all three levels present, offset slope within 2 ± 2%).
     - Known-answer tests in tests/ (an exponential with τ = 10 ns gives 69 ns, unequal edges in both orders, a flat trace and a truncated file print nothing). The planted fault iref_held_at_zero fails settle_fast in the faults check.
   * - DR10
     - serious
     - startup at ff_hot. Reaching 1% of 0.8 V does not depend on iref, so a kick that stays on passes.
     - t_start_us is the latest of vout within 1%, iref within 2% of its final value and the kick current below 1% of iref, and nothing is printed unless all three are reached.
     - tests/test_startup.py. The planted fault kick_held_on fails the startup row in the faults check. Ramps of 1 µs and 10 ms by hand (``make crossings``) start in 4.8 µs and 8.3 ms at ff_hot and in 13.6 µs and 8.8 ms at ss_cold.
   * - DR11
     - serious
     - loop and openloop had nowhere to break the loop, and rebuilding it from leaf cells would lose the wire load at inn that Cf is sized against.
     - jiabuf_core brings mid and inn out with every wire load, and jiabuf joins them.
     - Own row pm_from_step at tt: the Tian probe on jiabuf_core against the margin implied by the overshoot of a 10 mV input step on jiabuf, at most 3°. The gap is 1.79° in the fast mode and 1.96° in the monitoring mode.
   * - DR12
     - serious
     - noise_monitor at tt. A 35 µm² mirror gives 106 to 140 nV/√Hz at 1 kHz.
     - M3 and M4 are 200 µm² each.
     - The noise bench prints each device's share of the output noise power at 1 kHz. At tt in the monitoring mode M4 and M3 give 31.3% and 31.2%, each input unit 3.3%, and the density is 72.0 nV/√Hz (67.0 to 79.1 over the corners, 79.8 at fs_hot_low). M3 and M4 also carry the folding current, which raised their share.
   * - DR13
     - minor
     - offset at any corner. Unequal gains at the two points give a false intercept of up to ±0.35 mV.
     - Each point is corrected by its own vout/A before the intercept is taken.
     - tests/test_offset.py: synthetic points with a known offset and gains of 60 and 80 dB, in both orders, return the offset within 10 µV.
   * - DR14
     - serious
     - settle_fast over the corners. With Rf = 100 kΩ and Cf near 1 pF the divider's pole and zero lie near 100 ns, and since Cf does not track the gate capacitance at inn, the residual decays too slowly for 0.1% in 200 ns.
     - Rf = Rg = 31.75 kΩ, Cf = 0.37 pF and I7 = 65 µA in the monitoring mode, which kept the supply current near 88 µA, 94 µA with the folding sources of DR15 (design note *Divider doublet longer than the settling time*).
     - Own row divider_doublet: the divider bench measures β from the output to the tap with the real input load and gives the time for the doublet's tail to fall below a tenth of the 0.1% band, at most 200 ns. The worst is 108 ns (ss_hot, fast mode). settle_fast is 114 to 164 ns over the corners, and 159 ns and 116 ns with passives against transistors (``make crossings``).
   * - DR15
     - fatal
     - Input bottom at fs, 1.62 V, 85 °C with low passives, vin = 0.15 V. With a diode-connected M3, V(n0) = VGS3 = 0.62 V in the fast mode, while the pair needs it below about 0.4 V because its \|VT\| falls to 0.38 V there. The gain was 45.1 dB (fast) and 56.4 dB (monitoring), the acquisition error 12.4 mV (fast) and the systematic offset 2.35 mV (monitoring).
     - The cascodes MC3 and MC4 hold the pair's drains (n0 and n2) near 0.3 V from the gate line vcn, a copy of MC3 above a res_high_po drop whose width follows the mode. The PMOS sources MB3 and MB4 on their own line vbb feed the mirror gate and n1. Equal VDS on M3 and M4 and equal folding currents replace the rule (W/L)6/(W/L)4 = 2(W/L)7/(W/L)5 for the systematic offset (design note *Input pair in triode at fs, 1.62 V and 85 °C*, with three recorded attempts).
     - fs_hot_low is a corner of ``make crossings``: 83.3 dB and 86.3 dB, 56.2° and 67.0°, acquisition error 2.53 mV and 2.79 mV, systematic offset −0.33 mV and −0.01 mV (fast and monitoring).
   * - DR16
     - serious
     - VSD1 margin at fs_hot_low in the monitoring mode. It read +74 mV while the gain was 56.4 dB, because M2 had a gm/gds near 20 at 85 °C, so the margin alone cannot warn.
     - The openloop bench also prints the gain from the inputs to n1 at vin = 0.15 V as stage1_gain_db.
     - openloop at every corner and crossing. The least is 47.8 dB (ff_hot, fast mode) and 53.3 dB (ff_hot, monitoring mode).
