Design review
=============

The plan of jiabuf was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand, with the kit's model files, and reported the faults that they could show. A second reading of the plan and the specification later added DR14. A review of the fifth corner and of the layout of the op-amp core, made with short ngspice runs and netgen on the first landing's netlists, added DR15 to DR19, and the same review found the three repairs L1 to L3 in the first landing's files. A third review of the landed driver and of the steps beyond the specification, made with runs on the extracted core and on copies of the schematic, added DR20 to DR29, numbered as that review numbers them, and DR30 came from a review of the landing with the string divider. Runs made while the programmable gain was built added DR31 to DR35, and runs made while the chopped input was built added DR36 to DR41. The table gives each finding with the fix that the design carries and the test or run that covers it.

Every figure in the table comes from the whole run ``signoff run signoff/jiabuf.toml``, in which jiabuf_opamp is extracted from its layout and the other blocks are schematics with junction areas and estimated wire loads, unless another run is named. Its corners are tt, ss_cold, ss_hot, ff_hot and fs_hot_low. ``make crossings`` runs the crossing corners outside CI (design note *Crossings of process, supply and temperature*).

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
     - Each input side is four repeated units of 68 µm² (W = 34 µm, L = 2 µm, 272 µm² a side), drawn as separate instances so that each has its own mismatch draw. M3 and M4 are 200 µm² each. The units were first W = 17 µm, L = 3 µm, and the wider units raise gm1 against the mirror and the folding sources of DR15 (design note *Random offset with the cascoded mirror*).
     - offset_random, 50 fixed seeds at tt, both modes: 1.14 mV in the fast mode and 1.18 mV in the monitoring mode. A sensitivity analysis by hand gives the design's own sigma as 1.22 mV and 1.25 mV, and the 50-sample figure moves by about 10% with the order of the draws (1.29 mV and 1.38 mV before the string divider and the boosters added devices).
   * - DR2
     - fatal
     - gain_fast and acquire at ff_hot with vin = 0.15 V. M1 and M2 leave saturation when the mirror needs too much VGS, and the kit's fs corner is worse still.
     - M3, M4 and M6 are nfet_01v8_lvt. The n-wells of the input units are tied to vdd rather than to the common source, which adds body effect at the bottom of the range (design note *Input pair in triode at the bottom of the input range*). A diode-connected mirror still put the pair in triode at fs and 85 °C, so the pair's drains now sit on the sources of the cascodes MC3 and MC4, held near 0.3 V in both modes (DR15).
     - openloop prints VSD1 at vin = 0.15 V from node voltages (vsd1_mv) and the gain of the first stage there (a1_db_0p3, DR16). The least VSD1 is 297 mV (fs_hot_low, monitoring mode), where the diode-connected mirror left the pair 71 mV into triode in the fast mode.
   * - DR3
     - fatal
     - pm_fast at ss_cold and 1.62 V. With body effect a segment needs about 1.79 V on its gate, so Rz rises tenfold.
     - The segments are nfet_01v8 in a deep n-well with their p-well tied to n1, and M6 is nfet_01v8_lvt.
     - The rz bench prints the segment gate-source voltage vrz − V(n1) as rz_vgs_mv, 652 to 734 mV over the corners. loop at ss_cold gives 67.1° in the fast mode and 68.7° in the monitoring mode.
   * - DR4
     - serious
     - The replica at M6's density already follows the mode, so switching in segments scales Rz a second time and Rz·gm6 falls near 0.26.
     - The top diode of the replica (MTOP) is fed a fixed 2 µA from its own leg (MP2), and the segment count alone follows the mode, one segment in the monitoring mode and nine in the fast mode.
     - Own row rz_gm6, 0.8 to 1.25, both modes, every corner. The rz bench measures Rz and gm6 by small test currents into cz and out, so it runs on the extracted core. At tt it is 1.07 in the monitoring mode and 1.05 in the fast mode. The monitoring mode misses over the corners (0.75 at ss_cold, 1.46 at ff_hot), so the row stands in signoff/pending with three recorded attempts (design note *Nulling resistor does not track gm6 over corners*).
   * - DR5
     - serious
     - pm_fast at tt. M6 at M4's density puts about 2 pF of gate on n1, and with Cc = 1.6 pF the output pole sits too close to the crossover.
     - Cc is 2.4 pF, four cap_mim_m3_1 units of 17 µm, and M6 is short (L = 1 µm, W = 340 µm).
     - loop in the fast mode at every corner: 57.5° (fs_hot_low) to 67.1°.
   * - DR6
     - serious
     - gain_monitor and pm_monitor at ss_cold with vout = 1.3 V. The divider takes most of I7 and leaves M6 starved.
     - The divider current is counted inside I7, which is 65 µA in the monitoring mode, with Rf = Rg = 31.75 kΩ and later the 63.6 kΩ string (see DR14 and DR27).
     - openloop prints the gain of the second stage at each level (a2_db_0p3, a2_db_0p8, a2_db_1p3) from node voltages. At ss_cold in the monitoring mode it is 28.1 dB at 1.3 V, the open-loop gain 85.1 dB and the phase margin 68.7°.
   * - DR7
     - serious
     - Mode change at tt and ss_cold. Switching segment gates onto the mirror gate line shares their charge and cuts every bias for tens of nanoseconds.
     - The segment gates stay on the line and series nfet_01v8 switches sit in their drains. vrz is held by 8.7 pF (ten times the switched segment gates) and the gate line iref by 8 pF (design notes *Mirror gate line disturbed at mode changes* and *Output step disturbs the vbp line*).
     - Own row mode_change_line, a transient toggling fast both ways at vout = 1.3 V, at most 5%: 3.49% at worst (ff_hot). The sequence bench starts the first acquisition 1 µs after each mode edge, and its error is 2.94 mV at tt.
   * - DR8
     - serious
     - acquire at ss_cold from 1.3 V to 0.8 V. A transmission gate of nfet_01v8 and pfet_01v8 is off at mid-scale at 1.62 V.
     - The bench's SAR switch is nfet_01v8_lvt (W = 8 µm, L = 0.18 µm) with pfet_01v8_lvt (W = 16 µm, L = 0.35 µm).
     - Own row sar_switch_ron, a DC sweep from 0.3 to 1.3 V, at most 2 kΩ at every corner: 1.34 kΩ at ss_cold. acquire at ss_cold: 2.02 mV (monitoring) and 2.27 mV (fast).
   * - DR9
     - serious
     - step, openloop, loop and offset at a corner where the output is dead. A constant output is always settled, and a failed meas keeps its old value.
     - Each post script prints its figure only when the run shows the circuit worked (plateaus within 10 mV of 2·vin, all three levels present, offset slope within 2 ± 2%).
     - Known-answer tests in tests/ (an exponential with τ = 10 ns gives 69 ns, unequal edges in both orders, a flat trace and a truncated file print nothing). The planted fault iref_held_at_zero fails settle_fast in the faults check. The model bench measures the transistors' step with its own tested settling function and refuses a step that does not settle within its plateau.
   * - DR10
     - serious
     - startup at ff_hot. Reaching 1% of 0.8 V does not depend on iref, so a kick that stays on passes.
     - t_start_us is the latest of vout within 1%, iref within 2% of its final value and the kick current below 1% of iref, and nothing is printed unless all three are reached.
     - tests/test_startup.py. The planted fault kick_held_on fails the startup row in the faults check. Ramps of 1 µs and 10 ms by hand (``make crossings``): start in 5.3 µs and 8.3 ms at ff_hot and in 13.8 µs and 8.8 ms at ss_cold.
   * - DR11
     - serious
     - loop and openloop had nowhere to break the loop, and rebuilding it from leaf cells would lose the wire load at inn that Cf is sized against.
     - jiabuf_core brings mid and inn out with every wire load, and jiabuf joins them.
     - Own row pm_from_step at tt: the Tian probe on jiabuf_core against the margin implied by the overshoot of a 10 mV input step on jiabuf, at most 3°. The gap is 0.97° in the fast mode and 1.94° in the monitoring mode.
   * - DR12
     - serious
     - noise_monitor at tt. A 35 µm² mirror gives 106 to 140 nV/√Hz at 1 kHz.
     - M3 and M4 are 200 µm² each.
     - The noise bench prints each device's share of the output noise power at 1 kHz. On the extracted core the op-amp's devices are no longer named, so the shares come from ``signoff sim signoff/jiabuf.toml noise --corner tt --schematic``: M4 and M3 give 29.4% each and each input unit 3.6%, at 64.3 nV/√Hz. The density is 62.6 to 69.5 nV/√Hz over the corners with the core extracted.
   * - DR13
     - minor
     - offset at any corner. Unequal gains at the two points give a false intercept of up to ±0.35 mV.
     - Each point is corrected by its own vout/A before the intercept is taken.
     - tests/test_offset.py: synthetic points with a known offset and gains of 60 and 80 dB, in both orders, return the offset within 10 µV.
   * - DR14
     - serious
     - settle_fast over the corners. With Rf = 100 kΩ and Cf near 1 pF the divider's pole and zero lie near 100 ns, and since Cf does not track the gate capacitance at inn, the residual decays too slowly for 0.1% in 200 ns.
     - Rf = Rg = 31.75 kΩ and I7 = 65 µA in the monitoring mode (design note *Divider doublet longer than the settling time*). Cf was raised from 0.37 pF to 0.49 pF for phase margin at fs_hot_low with the core extracted (DR18). The divider is now the string of DR22 and DR27, 63.6 kΩ in all, with Cf switched per gain (DR30).
     - Own row divider_doublet: the divider bench measures β from the output to the tap with the real input load and gives the time for the doublet's tail to fall below a tenth of the 0.1% band, at most 200 ns. The worst is 142 ns (ss_hot, fast mode). The planted fault cf_left_out (Cf left out of the divider) fails pm_fast in the faults check (43.9° at tt), and at tt it moves the model's fast-mode settling of the rising edge from 96 ns to 193 ns, against 206 ns on the transistors (``signoff sim signoff/jiabuf.toml model --corner tt`` on a copy with the fault's patch, core extracted). settle_fast is 86 to 144 ns over the corners. With passives against transistors (``make crossings``) it is 114 ns at ff_passive_high and 119 ns at ss_passive_low.
   * - DR15
     - fatal
     - Input bottom at fs, 1.62 V, 85 °C with low passives, vin = 0.15 V. With a diode-connected M3, V(n0) = VGS3 = 0.62 V in the fast mode, while the pair needs it below about 0.4 V because its \|VT\| falls to 0.38 V there. The gain was 45.1 dB (fast) and 56.4 dB (monitoring), the acquisition error 12.4 mV (fast) and the systematic offset 2.35 mV (monitoring).
     - The cascodes MC3 and MC4 hold the pair's drains (n0 and n2) near 0.3 V from the gate line vcn, a copy of MC3 above a res_high_po drop whose width follows the mode. The PMOS sources MB3 and MB4 on their own line vbb feed the mirror gate and n1. Equal VDS on M3 and M4 and equal folding currents replace the rule (W/L)6/(W/L)4 = 2(W/L)7/(W/L)5 for the systematic offset (design note *Input pair in triode at fs, 1.62 V and 85 °C*, with three recorded attempts).
     - fs_hot_low is a corner of signoff/jiabuf.toml. There the gain is 86.4 dB and 86.7 dB, the phase margin 57.5° and 64.8°, the acquisition error 2.62 mV and 2.34 mV and the systematic offset −0.24 mV and −0.01 mV (fast and monitoring mode).
   * - DR16
     - serious
     - VSD1 margin at fs_hot_low in the monitoring mode. It read +74 mV while the gain was 56.4 dB, because M2 had a gm/gds near 20 at 85 °C, so the margin alone cannot warn.
     - The openloop bench prints the gain from the inputs to n1 at vin = 0.15 V as a1_db_0p3, from node voltages, so that it also runs on the extracted core. The device-based margin VSD1 − VSD,sat1 does not survive extraction and is replaced by VSD1 from the tail and n0 voltages.
     - openloop at every corner and crossing. The least first-stage gain is 51.1 dB (ff_hot, fast mode) and 52.8 dB (ff_hot, monitoring mode).
   * - DR17
     - serious
     - LVS of the drawn core. Magic extracts cap_mim_m3_1 with the top plate first, and the kit's netgen setup does not permute it, and dummies that are not shorted are kept by netgen.
     - Each Cc unit is written cz first, out second, with the metal 3 bottom plate on out, and every dummy of the layout (four quad dummies, two mirror end fingers) is a device of the schematic with the terminals the layout gives it.
     - lvs of signoff/jiabuf_opamp.toml: 40 devices and 11 ports match. The planted layout fault mirror_dummy_gate_floating (the mirror dummies' gates left off vss) fails lvs.
   * - DR18
     - serious
     - pm_fast on the extracted core at fs_hot_low. About 45 fF at inn takes the phase margin below 55°.
     - inn is routed on metal 4 over the quad's gate contacts and enters beside inp. The taller input units of DR1 brought its wiring above the budget, so Cf was retuned to 0.49 pF against the extracted core (DR14), and to 0.43 pF with the string divider (DR27), and it is now split into units switched with the gain (DR30).
     - The loop bench prints the extracted wiring capacitance of inn beside the phase margin (inn_wiring_ff): 33.5 fF, against the 30 fF budget. pm_fast at fs_hot_low is 57.5°.
   * - DR19
     - not a fault
     - The analog configuration of the core holds only core_gain, so an extracted phase margin, settling or offset miss would not be seen there.
     - The configuration signoff/jiabuf.toml carries the core's layout key, so every row of jiabuf runs on the extracted core.
     - ``signoff run`` on both configurations in CI. core_gain is at least 80.5 dB.
   * - L1
     - minor
     - A BSIM4 parameter-check log (bsim4v5.out) naming the start-up pull-up MS3 with "Pclm is not positive" was committed at the project root.
     - The file is removed and ignored. Every device geometry of the netlists was checked at the five process corners and both temperature ends, and the devices on bins with check messages moved to clean bins (design note *Devices on model bins with parameter-check messages*).
     - The scan of that note, run by hand. The sign-off runs leave no bsim4v5.out.
   * - L2
     - serious
     - Cc was one 31 µm by 31 µm cap_mim_m3_1, above the 30 µm limit of the kit's generator, and the mirror bank's 66 µm and 45 µm capacitors had the same fault.
     - Cc is four 17 µm units in the schematic and the layout. C1 on vrz is five units of 29.5 µm and C2 on iref six units of 26 µm.
     - lvs of signoff/jiabuf_opamp.toml compares the four units.
   * - L3
     - minor
     - Numbers in the documents disagreed with the design: vrz was said to be held by 6 pF against 8.7 pF, and the divider's text gave 15 kΩ units and 30 kΩ a side against 31.75 kΩ.
     - The review table, the README and the schematic texts now give the values of the netlists, and each figure names the run that made it.
     - This table and the README, against the run named above.
   * - DR20
     - serious
     - Monitoring mode, falling output edge. After 2 µs at vin = 0.9 V through 1 kΩ the output needed 2292 ns (tt), 2406 ns (ss_hot) and 3898 ns (ss_cold) to come within 0.8 mV of its final value, and the falling edge of settle_monitor took 1806 ns at ss_cold against 916 ns rising. Once I2 − I1 exceeds the folding current, MC4 cuts off and only MB4's 2 µA pulls n1 up.
     - The slew boosters MSB3 (n0 to ng) and MSB4 (n2 to n1), pfet_01v8 of 24 µm by 0.5 µm with their wells on their sources and their gates on rzen, conduct once n2 or n0 rises and carry the tail current into n1 or ng. With their gates on vss they also conducted in the fast mode and moved its systematic offset at fs_hot_low from −0.24 to −0.43 mV, so they are off in that mode, where the folding current, 44 µA then and 41 µA since DR32, already serves the falling edge (design note *Falling output edge in the monitoring mode*, three recorded attempts).
     - Own rows recovery_fast and recovery_monitor on the recovery bench (at most 300 ns and 2 µs after the input returns from 0.9 V and from −0.05 V, with no reversal during the overload): 134 to 258 ns and 535 to 1247 ns, worst at ss_cold. Own row slew_balance on the step bench (falling over rising 20% to 80% slew at least 0.5): at least 0.60 (fs_hot_low, monitoring mode). settle_monitor is at most 906 ns (ss_cold).
   * - DR21
     - serious
     - rz_gm6 in the monitoring mode: 0.77 at ss_cold, 1.45 at ff_hot and 1.31 at fs_hot_low.
     - A servo in jiabuf_mirrors drives vrz. A mode-independent 1.1 µA flows through a chain of twelve segment units from n1r, the node of an M6 replica at M6's density, and a copy of that replica with its gate at the chain's end pulls vrz against half of the replica's current, so at mid-scale output one segment's conductance is held at gm6 whatever the inversion level (design note *Nulling resistor does not track gm6 over corners*). The servo draws 2.81 µA in the monitoring mode at tt, and the planted fault servo_input_on_replica puts the copy's gate on the replica diode.
     - Own row rz_gm6 at every corner: 0.888 to 1.143 (monitoring) and 0.958 to 1.045 (fast), and 0.891 to 1.152 over the crossings of `make crossings`. The start-up figure now waits for vrz within 2% of its final value (125 µs at ss_cold). Own row servo_overshoot on the servo bench (a 40 nA step into the chain's end, at most 10%): no overshoot at any corner or crossing, with 2% settling in 1.1 to 1.9 µs (fast) and 6.6 to 10.3 µs (monitoring). mode_change_line reads 3.48% at worst, and the sequence bench's error over start-up and mode changes is 2.91 mV.
   * - DR22
     - serious
     - Closed-loop gain at tt over 300 samples: σ 0.48%, about 5 LSB of the 10-bit converter, from four res_high_po_0p35 units of 5.25 µm² with a unit σ of 1.0%.
     - The divider is a string of eight res_high_po_5p73 units of L = 139 µm (7.95 kΩ each, unit σ 0.076%), tapped at four units for mid, with the taps at one and two units named for later gains. The model gives 0.027% for the gain's σ from the units alone (design note *Gain error of the divider and the string that replaced it*).
     - Own row gain_error_random on the offset bench (σ of the end-point gain error over 50 samples at tt, at most 0.05%): 0.0295% (fast) and 0.0276% (monitoring). Own row gain_error_systematic (within ±0.1% at every corner): −0.013% at worst (ff_hot, monitoring mode).
   * - DR23
     - minor
     - PSRR has no bench: 64 to 89 dB at 1 kHz and 27 to 30 dB at 1 MHz over the corners in a deck outside CI.
     - The psrr bench takes the closed-loop gain from vin and from vdd to vout at vin = 0.4 V from 1 Hz to 100 MHz.
     - Own row psrr_1k (at least 60 dB, both modes, every corner): 63.7 dB at worst (fs_hot_low, fast mode), where the supply gain is flat from DC to a few kHz. The bench prints 100 kHz (46.7 dB at worst) and 1 MHz (26.8 dB at worst, ss_hot fast) beside it.
   * - DR24
     - minor
     - The input-bottom design note gave the input units as W = 25.5 µm while the netlist has 34 µm.
     - The note gives the netlist's W = 34 µm and names the earlier sizes as earlier.
     - The design note *Input pair in triode at fs, 1.62 V and 85 °C* against build/jiabuf_opamp.spice, read by hand.
   * - DR25
     - fatal
     - offset_random at tt with the monitoring folding current raised to the tail current, the plan's first fix for DR20: σ(Vos) rose from 1.25 to 1.62 mV.
     - The monitoring folding current stays near 2 µA and the boosters of DR20 carry the falling edge.
     - offset_random at 300 samples on a second seed (``signoff sim signoff/jiabuf.toml offset --corner tt --samples 300 --seed 2``) before and after the boosters: 1.12 to 1.09 mV (fast) and 1.18 to 1.13 mV (monitoring). offset_random in the sign-off (50 samples): 1.14 mV (fast) and 1.18 mV (monitoring).
   * - DR26
     - serious
     - Systematic offset with the folding current raised: the monitoring mode moved from −26 to −294 µV at ff_hot.
     - Folding current not raised, and V(n1) held at V(ng). The boosters are off in the fast mode, where a gate on vss let them conduct from ng and n1.
     - offset_systematic in both modes at every corner: the boosters move it by 3.4 µV at most (fs_hot_low, monitoring mode). The sign-off figures are −0.24 to −0.10 mV (fast) and −0.023 to +0.006 mV (monitoring). With the choppers, offset_systematic_monitor_budget holds it within ±50 µV in either chopper state (−24.8 to +6.5 µV), beside chop_residual_systematic (−25.7 to +6.6 µV).
   * - DR27
     - fatal
     - settle_fast with a 128 kΩ string of 400 µm² units: 212 to 239 ns against 200 ns, and the divider doublet 190 to 380 ns.
     - The string stays at 63.6 kΩ. The poly capacitance of the upper four units goes to out through one n-well under them and that of the lower four to vss, so the string divides by two at every frequency and Cf (0.43 pF, 14.5 µm MIM) cancels the op-amp's input alone.
     - settle_fast 88 to 148 ns, pm_fast 56.0° at fs_hot_low and divider_doublet at most 129 ns (ss_hot, fast mode) at every corner, with Cf split per gain since (DR30). The planted fault cf_left_out, now the three Cf units left out, still fails pm_fast (41.3° at tt, fast mode, on a patched copy).
   * - DR28
     - serious
     - gain_error_random at gain 8 of the programmable gain, where σ(G8) is 0.935 of the unit's σ.
     - The string's 5p73 units, tapped at one and two units for gains 8 and 4.
     - gain_error_random_gains_4_8 (σ at most 0.1%, 50 samples at tt): 0.072% at gain 8 and 0.052% at gain 4. The model prints the divider's share at each code (model_gain_sigma_pct_gain4 and _gain8).
   * - DR29
     - minor
     - Gain change from 8 to 2 with the output at 0.3 V: a Cc unit switched off would float and dump about 1.7 pC into n1 when switched back.
     - A transmission gate parks each unit that is off on out, with half-size dummies on cz against the series switches' channel charge. Parked on n1, as first planned, a unit stays in the Miller path through its park switch (gain 8 crossover 3.47 MHz against 6.47 MHz at tt, settle_fast at gain 8 379 ns at ss_cold, schematic). Parked on vss, the plate's drop pulled the output to −73 mV (ff_hot, monitoring, schematic).
     - The gain-change bench at every corner in both modes, gains 2 to 8 and back at vin = 0.1 V and 0.0375 V: gain_change_floor (least output 62 mV), gain_change_ceiling, gain_change_fast (at most 277 ns) and gain_change_monitor (at most 1229 ns). The design note *Programmable gain* gives the three parks.
   * - DR30
     - note
     - Taps at one and two units: the n-well under the upper four units balances the poly's capacitance about the middle tap only.
     - Cf is three units switched with the gain (CF always, CFA at gains 2 and 4, CFB at gain 2), each parked on vss when out.
     - divider_doublet_gains_4_8 at every corner and gain: at most 66 ns (ss_hot, gain 4, fast mode). divider_doublet at gain 2: at most 129 ns.
   * - DR31
     - serious
     - Series switches of the Cc units: a 40 µm switch adds its on-resistance to Rz and took Rz·gm6 through the switch to 1.71 at fs_hot_low in the fast mode (schematic).
     - MS3 and MS4 are 200 µm wide.
     - rz_gm6_switched (0.8 to 1.25, both modes, every corner): 0.896 to 1.157.
   * - DR32
     - serious
     - Acquisition error at gain 8: eight times the fast mode's systematic offset (−0.286 mV at ff_hot) with the SAR switch's part at 0.3 V out gave 5.36 mV against 5.1 mV (schematic).
     - The fast-mode folding current is cut from 44 to 41 µA, which lowers the offset's share. Lower currents missed recovery_fast (304 ns at 38 µA, core extracted).
     - acquire_gains_4_8 at every corner: 4.90 mV (ff_hot, gain 8, fast mode), and recovery_fast 291.6 ns (ss_cold). Both have little room, as the design note *Programmable gain* records.
   * - DR33
     - note
     - The model fitted one divider doublet over 1 kHz to 100 MHz, which the tap switches pulled to 10.9 ns and 13.0 ns at ss_hot against 17.5 ns and 20.3 ns below 20 MHz, and model_agreement read 25.1%.
     - The model fits the divider over the divider bench's band.
     - model_agreement at every corner: 0.8% to 10.5%.
   * - DR34
     - note
     - The pin pull-downs sink a few µA from a pin held high, and a code change that moves both pins at once is not simulated.
     - Both are stated in the datasheet. The control bench walks every one-pin change in both directions.
     - control_level, control_delay (at most 3.3 ns) and gain_code (at most 0.19%) at every corner. The planted fault tap_gate_on_wrong_select fails gain_code.
   * - DR35
     - note
     - Supply rejection above a few hundred hertz in the monitoring mode: the 200 µm Cc series switches have their gates at vdd, and their channels couple the supply into cz.
     - None. psrr_1k holds with 14 dB of room in the monitoring mode, and the loss is given in the datasheet.
     - psrr bench at tt on the schematic: 81.7 dB at 1 kHz and 41.7 dB at 100 kHz, against 86.9 dB and 47.0 dB on a copy with 40 µm switches. psrr_1k in the sign-off run: 65.4 dB (fs_hot_low, fast) and 79.1 dB (ss_cold, monitoring).
   * - DR36
     - serious
     - pm_fast at fs_hot_low with the choppers: 54.75° on the schematic and 53.6° on the drawn core with a 10 µm input chopper, against 55°.
     - The input chopper is 20 µm (four fingers), and the gain-2 tap switch MT4 narrows to 0.8 µm, whose on-resistance keeps the string off mid above the crossover, where Cf sets β. The output chopper is 20 µm, where its pole with the gate lines lies above ten times the crossover.
     - pm_fast at every corner: 55.2° (fs_hot_low), the row with the least room. chop_pole_ratio (own, at least 10): 13.4 (fs_hot_low). The loop bench prints the input chopper's load on inn (inn_chopper_ff). The design note *Chopped input in the monitoring mode* gives the trials.
   * - DR37
     - serious
     - A larger Cf (CFB 13 or 14 µm) restored the margin (55.8° at fs_hot_low, extracted core), but the transistors' step then settled without the small undershoot that the model shows, and model_agreement read 27% to 38% at ff_hot, fs_hot_low and ss_hot.
     - CFB stays 12 µm. A feedthrough term from inp to inn in the model matched the transistors' overshoot (38.7 mV against 38.7 mV at ff_hot) but left a slow tail that the large step does not show, so the model keeps its structure and the fix is in the divider (DR36).
     - model_agreement at every corner: 3.5% to 13.2% (ss_cold).
   * - DR38
     - note
     - recovery_fast at ss_cold moved from 291.6 ns to 298 ns with the choppers, and C4 at 19 µm (Cc 2.55 pF at gain 2), which gave 56.0° at fs_hot_low, took it to 307.7 ns (extracted core).
     - C4 stays 17 µm.
     - recovery_fast at every corner: at most 298.1 ns (ss_cold), the row with the least room after pm_fast.
   * - DR39
     - note
     - The chopper phases' dead time was 0.354 ns at ff_hot with the feedback delay inverters at L = 0.5 µm, and the control bench at the default transient tolerance read 0.10 ns at tt for a dead time of 0.49 ns.
     - The delay inverters are L = 1 µm, and the control bench runs with trtol = 1.
     - chop_dead_time (own, at least 0.3 ns) at every corner: 0.835 ns (ff_hot) to 1.76 ns. chop_hold (own): a fast-mode chop edge moves a phase by 0.067 mV at most.
   * - DR40
     - note
     - What the mean of the two chopper states leaves: the offset outside the choppers, the two states' parasitics and unsettled charge.
     - The choppers and the first stage are symmetric in schematic and layout. The model computes the outside part from copies of one half of the first stage.
     - chop_residual_random (own, sigma at most 50 µV, 50 samples at tt, gains 2 and 8): 1.15 µV. chop_residual_systematic: −25.7 to +6.6 µV. chop_settle (own, at most 2 µs): 381 ns (ss_hot, gain 8). chop_acquire (own): 3.44 mV. With mismatch at ff_hot, single samples reach −65 µV (schematic), which no row gates.
   * - DR41
     - note
     - A chopper that never swaps leaves the random offset in the mean of a pair.
     - The planted fault chop_pin_ignored ties the inputs of the gate that forms c to vdd, so the phases hold state a whatever chop does.
     - The fault fails chop_residual_systematic, whose bench finds no run in state b and prints no figure.
