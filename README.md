# jiabuf

jiabuf is a dual-speed, non-inverting driver with a gain of 2, 4 or 8 for the 10-bit SAR converter of a wearable ECG and PPG sensor hub, built from SKY130 transistors at 1.8 V. At gain 2 it takes 0.15 to 0.65 V through a 1 kΩ source, at gain G it takes 0.3/G to 1.3/G V, and it drives 0.3 to 1.3 V into the converter's sampling switch and 2 pF sampling capacitor. A monitoring mode runs continuously at under 100 µA, and a fast mode serves burst acquisition at under 0.9 mA. The fast pin selects the mode and the pins gain1 and gain0 the gain. In the monitoring mode the chop pin swaps the polarity of the first stage, and a converter that toggles it between conversions and averages each pair removes the op-amp's random offset.

The driver is a two-stage Miller op-amp with a PMOS input pair, closed by a string of eight matched res_high_po_5p73 units. A switch joins one tap of the string (four, two or one unit from vss) to the inverting input, and the gain code switches Cc and the divider's Cf with it, so Cc falls from 2.4 pF at gain 2 to 1.8 and 1.2 pF at gains 4 and 8 and the loop keeps its bandwidth. The pair's drains sit on the sources of two cascodes held near 0.3 V, which keep the pair saturated at the bottom of the input range at every corner, and the NMOS mirror below them takes its gate from the cascode on the diode side. In the monitoring mode two slew boosters, PMOS devices from each drain of the pair to the far side of its cascode, carry the tail current into the first-stage output once a large step cuts a cascode off, so the output falls as fast as it rises. A constant-gm reference feeds a mirror bank that scales the tail and the second stage by eight between the modes, and in the fast mode a second diode on the tail and second-stage gate line holds it against the output swing. The Miller zero is held near infinity by a nulling resistor of triode nfet_01v8 segments. A servo sets their gate line so that a chain of segment units carries a fixed current at a drop that an M6 replica at M6's current density turns into the same current, which holds one segment's conductance at gm6 at mid-scale output in either mode, and the number of segments switched in follows gm6 from one mode to the other. M6 also carries the divider's current, so in the monitoring mode Rz·gm6 leaves the 0.8 to 1.25 band toward both ends of the output range, low near 1.3 V out and high near 0.3 V out.

The op-amp core is drawn in Magic (doc/jiabuf_opamp_layout.png), DRC and LVS clean, and every row of the driver is simulated with the core extracted. A Python model of errors and noise (model/) is fitted at each corner to runs of the same netlists. The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics over the corners, curves, modes and application circuit.

## Block diagram

```
 jiabuf = jiabuf_core with mid joined to inn
 +--------------------------------------------------------------------------+
 | jiabuf_bias        jiabuf_mirrors                 jiabuf_opamp           |
 | beta multiplier    iref -> vbp (M5, M7)           M1A-D/M2A-D lvt quad   |
 | R_B, kick -- iref> vrz (Rz servo)                 M3/M4, M6 lvt          |
 |                    vbb, vcn (folding, cascode)    MC3/MC4, MB3/MB4       |
 |                                                   MSB3/MSB4 boosters     |
 | jiabuf_control     fast -> rzen, rzen_b  -------> Cc 1.2 + 0.6 + 0.75 pF |
 | static CMOS        gain1, gain0 -> sel2, sel4,    switched units, Rz     |
 |                    sel8, sel2_b, sel8_b  -------> segments               |
 |                    chop, fast -> cha, chb ------> input, output choppers |
 |                                                                          |
 vin -[1 kOhm]-----------------------------------> inp       out ----------+-- vout
 |                                          inn <--+                       |   |
 |                                                 | (loop break)          |   SAR switch
 |                                          mid ---+-- jiabuf_divider -----+   2 pF
 |                                     tap4, tap2 or tap1 by sel2/4/8       |
 +--------------------------------------------------------------------------+
```

| Cell | Ports | Contents |
|---|---|---|
| jiabuf | vdd vss vin vout fast gain0 gain1 chop | jiabuf_core with mid joined to inn |
| jiabuf_core | vdd vss vin vout fast gain0 gain1 chop mid inn | the five blocks and their estimated wire loads |
| jiabuf_bias | vdd vss iref | beta multiplier, R_B in res_high_po, start-up kick |
| jiabuf_mirrors | vdd vss iref vbp vrz rzen rzen_b vcn vbb | mirror bank with drain-switched segments, fast-mode vbp diode, Rz servo, cascode gate and folding-source bias |
| jiabuf_control | vdd vss fast gain0 gain1 chop rzen rzen_b sel2 sel2_b sel4 sel8 sel8_b cha chb | static CMOS decode of the gain pins, the mode buffers, break-before-make chopper phases, weak pull-downs on fast, gain0, gain1 and chop |
| jiabuf_opamp | vdd vss inp inn out vbp vrz rzen rzen_b vcn vbb cc3 cc3_b cc4 cc4_b cha chb | two-stage Miller op-amp with a cascoded mirror load, input and output choppers, slew boosters, cap_mim_m3_1 Cc in four units of which two are switched, and switched Rz segments, drawn in layout/jiabuf_opamp.tcl |
| jiabuf_divider | out mid vss sel2 sel4 sel8 sel2_b sel8_b | eight res_high_po_5p73 units of 7.95 kΩ from out to vss, the upper four over an n-well on out, tap switches at four, two and one unit, Cf of 0.08 pF with 0.08 and 0.3 pF switched in at the lower gains |

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| vin | input | 0.3/G to 1.3/G V at gain G (0.15 to 0.65 V at gain 2), driven through 1 kΩ |
| vout | output | 0.3 to 1.3 V into the SAR switch and 2 pF |
| fast | input | high selects the fast mode; a weak pull-down holds a floating pin in the monitoring mode |
| gain1, gain0 | input | gain code: 00 gives 2, 01 gives 4, 10 and 11 give 8; weak pull-downs give gain 2 on floating pins |
| chop | input | chopper state in the monitoring mode, toggled between conversions; ignored in the fast mode; a weak pull-down gives state a |

## Results

Every figure below comes from the whole run `signoff run signoff/jiabuf.toml` of 2026-12-25, with jiabuf_opamp extracted from its layout (capacitance only) and the bias, mirror bank, control cell and divider simulated from their schematic netlists with junction areas and estimated wire loads. It is the worst over the corners tt, ss_cold, ss_hot, ff_hot and fs_hot_low (fs, 1.62 V, 85 °C, low passives) unless the row names fewer. Only the model rows compare the model with the transistors, and no other figure comes from the model. The random offset is a sigma of 50 samples, which scatters by about 10% around the design's own sigma of 1.22 mV (fast) and 1.25 mV (monitoring) that a device-by-device sensitivity analysis gives (design note *Random offset with the cascoded mirror*). The 50-sample figure moves with the order of the draws whenever devices are added: the servo's devices took it from 1.18 to 1.44 mV in the monitoring mode, the gain code's devices and the lower fast-mode folding current brought it to 1.24 mV, and the choppers' devices to 1.26 mV, although no device of the input pair changed. A 300-sample run on another seed (`signoff sim signoff/jiabuf.toml offset --corner tt --samples 300 --seed 2 --at fast=0`) gave 1.14 mV with the servo and gives 1.25 mV with the gain code, the design's own figure. Rows marked own are the project's, beside the specification's.

| Row | Limit | Fast mode | Monitoring mode | Status |
|---|---|---|---|---|
| Open-loop DC gain, least over 0.3 to 1.3 V | at least 60 dB | 85.3 dB (ff_hot) | 80.5 dB (ff_hot) | met, extracted core |
| Loop phase margin at gain 2 with the SAR load | at least 55° | 55.2° (fs_hot_low) | 60.1° (fs_hot_low) | met, extracted core |
| 0.1% settling of the 0.6 V to 1.1 V step | 200 ns fast, 2 µs monitoring (stretch) | 165 ns (ss_cold) | 960 ns (ss_cold) | met, extracted core |
| Random input offset sigma, 50 seeds at tt | at most 1.5 mV | 1.22 mV | 1.26 mV | met, extracted core |
| Systematic input offset | within ±1 mV | −0.24 mV (ff_hot) | −0.023 mV (ff_hot) | met, extracted core |
| Supply current at tt | 900 µA fast, 100 µA monitoring | 716 µA | 91.7 µA | met, extracted core |
| Input-referred noise at 1 kHz | at most 100 nV/√Hz (stretch) | | 70.0 nV/√Hz (ss_hot) | met, extracted core |
| Sampled error of SAR acquisitions | at most 5.1 mV | 3.25 mV (ff_hot) | 3.19 mV (ff_hot) | met, extracted core |
| Sampled error over start-up, mode and gain changes, tt | at most 5.1 mV | 3.66 mV | 3.66 mV | met, extracted core |
| Start-up from a 100 µs supply ramp, vrz within 2% | at most 150 µs | 93.2 µs (ss_cold) | 125 µs (ss_cold) | met, extracted core |
| Model against transistors, fast-mode settling | at most 15% | 13.2% (ss_cold) | | met, model against extracted core |
| Closed-loop gain error sigma, 50 seeds at tt (own) | at most 0.05% | 0.0302% | 0.0283% | met, extracted core |
| Closed-loop gain error, end points (own) | within ±0.1% | −0.008% (ff_hot) | −0.013% (ff_hot) | met, extracted core |
| Overload recovery to 0.8 mV (own) | 300 ns fast, 2 µs monitoring | 298 ns (ss_cold) | 1403 ns (ss_cold) | met, extracted core |
| Falling over rising slew rate (own) | at least 0.5 | 0.79 (ss_cold) | 0.61 (fs_hot_low) | met, extracted core |
| Rz·gm6 at 0.8 V out (own) | 0.8 to 1.25 | 0.958 to 1.045 | 0.888 to 1.143 | met, extracted core |
| Supply rejection at 1 kHz, vin 0.4 V (own) | at least 60 dB | 65.4 dB (fs_hot_low) | 78.5 dB (ss_cold) | met, extracted core |
| Rz servo overshoot on a small step (own) | at most 10% | 0% | 0% | met, extracted core |
| Divider doublet below a tenth of the band (own) | at most 200 ns | 163 ns (ss_hot) | 138 ns (ss_hot) | met, extracted core |
| Mirror gate line dip at mode edges (own) | at most 5% | 3.43% (ff_hot) | | met, extracted core |
| Bench SAR switch on-resistance (own) | at most 2 kΩ | 1.34 kΩ (ss_cold) | | met |
| Loop margin against small-step overshoot, tt (own) | at most 3° | 1.94° | 1.51° | met, extracted core |
| Rz·gm6 through a Cc unit's series switch at 0.8 V out (own) | 0.8 to 1.25 | 1.01 to 1.15 | 0.896 to 1.157 | met, extracted core |
| Open-loop DC gain at gains 4 and 8 (own) | at least 60 dB | 85.0 dB (ff_hot, gain 8) | 79.8 dB (ff_hot, gain 8) | met, extracted core |
| Loop phase margin at gains 4 and 8 (own) | at least 55° | 56.7° (fs_hot_low, gain 4) | 69.4° (fs_hot_low, gain 4) | met, extracted core |
| 0.1% settling at gains 4 and 8 (own) | 200 ns fast, 2 µs monitoring | 164 ns (ss_hot, gain 4) | 1464 ns (ss_cold, gain 4) | met, extracted core |
| Sampled error against G·vin at gains 4 and 8 (own) | at most 5.1 mV | 4.91 mV (ff_hot, gain 8) | 3.43 mV (ff_hot, gain 8) | met, extracted core |
| Gain error sigma at gains 4 and 8, 50 seeds at tt (own) | at most 0.1% | 0.0597% (gain 8) | 0.0591% (gain 8) | met, extracted core |
| Gain error at gains 4 and 8, end points (own) | within ±0.1% | −0.027% (ss_hot, gain 8) | −0.055% (ff_hot, gain 8) | met, extracted core |
| Divider doublet at gains 4 and 8 (own) | at most 200 ns | 75 ns (ss_hot, gain 4) | 75 ns (ss_hot, gain 4) | met, extracted core |
| Gain change 2 to 8 and back, to 0.1% (own) | 300 ns fast, 3 µs monitoring | 258 ns (ss_hot) | 1222 ns (ss_cold) | met, extracted core |
| Output over gain changes, lowest and headroom to vdd (own) | at least 0 V each | 0.063 V, 0.72 V | 0.062 V, 0.77 V | met, extracted core |
| Select lines from their rails, pin to select delay, gain code (own) | 10%, 20 ns, 1% | 0.0034%, 3.3 ns, 0.19% (all modes) | | met, schematic control cell |
| Systematic offset in either chopper state (own) | within ±50 µV | | −24.8 µV (ff_hot) | met, extracted core |
| Output chopper's pole over the loop crossover (own) | at least 10 | 13.4 (fs_hot_low) | | met, extracted core |
| Gain, phase margin, settling, noise and acquisitions in chopper state b (own) | as in state a | | 80.5 dB, 60.3°, 961 ns, 70.0 nV/√Hz, 3.20 mV | met, extracted core |
| Chopped residual sigma, 50 seeds at tt, gains 2 and 8 (own) | at most 50 µV | | 1.15 µV (gain 2) | met, extracted core |
| Chopped residual, mean of the two states' offsets (own) | within ±50 µV | | −25.7 µV (ff_hot, gain 8) | met, extracted core |
| Output within 0.1% after a chop edge, gains 2 and 8 (own) | at most 2 µs | | 381 ns (ss_hot, gain 8) | met, extracted core |
| Mean error of a pair of acquisitions, one in each state (own) | at most 5.1 mV | | 3.44 mV (ff_hot, gain 8) | met, extracted core |
| Chopper phase dead time, phase excursion on a fast-mode chop edge (own) | 0.3 ns, 100 mV | 0.835 ns (ff_hot), 0.067 mV | | met, schematic control cell |

The gain error is the end-point gain from vin = 0.3/G to 1.3/G V against G, with the finite loop gain left in. At gain 8 the acquisition error is eight times the fast mode's systematic offset plus the SAR switch's share at 0.3 V out, so that row and the overload recovery in the fast mode, which the folding current sets, have the least room (design note *Programmable gain*). The gain-change row switches between gains 2 and 8 in both directions at vin = 0.1 V and 0.0375 V, the second with the output at 0.3 V at gain 8. The control rows come from the control bench, which walks every code and mode through one-pin changes. The model gives a sigma of 0.027% from the divider's unit mismatch alone (res_high_po_5p73 units of 5.73 µm by 139 µm), and the op-amp's offset, which moves with the input level, adds the rest. The recovery row holds the input at 0.9 V and at −0.05 V through 1 kΩ for 2 µs each and returns it to 0.4 V, and the output may not turn back into the output range during either overload.

The supply bench splits the current at tt by branch from the device currents on vdd, with the shares adding up to the row's figure.

| Branch | Monitoring (µA) | Fast (µA) |
|---|---|---|
| reference, three legs | 12.0 | 12.0 |
| mirror bank, vcn and vbb | 6.28 | 80.7 |
| Rz servo | 2.81 | 13.5 |
| tail M5 | 9.00 | 71.1 |
| folding sources MB3 and MB4 | 3.26 | 75.2 |
| M7, divider included | 58.3 | 464 |
| total | 91.7 | 716 |

The supply rejection is the closed-loop gain from vin over the gain from vdd to vout at vin = 0.4 V (psrr bench). In the monitoring mode the supply gain has a DC floor (about 110 dB of rejection at tt) and rises at 20 dB a decade above about 100 Hz, so the 1 kHz figure is 78.5 dB or more. In the fast mode the DC floor is higher and the supply gain is flat up to a few kHz, and at the hot and slow corners the 1 kHz figure is that DC sensitivity (65.4 dB at fs_hot_low, 72.6 dB at ss_hot). Over the corners and modes the bench gives 38.6 to 47.3 dB at 100 kHz and 19.0 to 27.4 dB at 1 MHz. The gates of the two 200 µm Cc series switches sit at vdd, and their channels couple the supply into cz. That costs about 5 dB above a few hundred hertz in the monitoring mode: at tt on the schematic the psrr bench gives 81.7 dB at 1 kHz and 41.7 dB at 100 kHz, against 86.9 dB and 47.0 dB on a copy with 40 µm switches.

The drawn core has its own configuration, signoff/jiabuf_opamp.toml, which holds zero DRC errors (KLayout deck and Magic's full rules), an LVS match and the row core_gain on the extraction: at least 80.5 dB over the five locked corners, and its verdict is SIGNOFF PASS. The extracted wiring on inn is 8.5 fF and on the quad's gate lines behind the input chopper 45 fF, and the loop bench prints the input chopper's own load on inn (inn_chopper_ff) beside the phase margin.

The model row compares the 0.1% settling of the rising 0.6 V to 1.1 V step, as the model predicts it from block runs at the corner, with the transistors' (design note *Model settling against the extracted core*). The same bench prints the comparison for the falling edge and for the monitoring mode, which gate nothing: the monitoring mode's rising edge is 7.8% short to 14.3% long over the corners. In the monitoring mode the model also gives the chopped residual, +3.2 µV at tt against −0.5 µV from the transistors' two offset runs. It follows the transistors within 8 µV at the other corners except ff_hot, where it gives −4.3 µV against −24.0 µV. The cause of that gap has not been found.

Seven planted faults are [[fault]] entries, each a patch in tests/cases/ that the faults check applies to a copy: iref_held_at_zero (the reference's output held off) fails settle_fast, kick_held_on (the start-up kick never released) fails startup, servo_input_on_replica (the servo's copy of the M6 replica takes its gate from the replica instead of the segment chain) fails rz_gm6, cf_left_out (the divider's three Cf units left out, which moves the model's divider time constants and its settling) fails pm_fast, tap_gate_on_wrong_select (the tap switch of gain 4 with its gate on sel8) fails gain_code, chop_pin_ignored (the gate that forms the chopper state from chop tied to vdd, so the phases never swap) fails chop_residual_systematic, and mirror_dummy_gate_floating in the drawn core fails lvs. The faults check passes in both configurations.

The crossings outside CI (sf and fs at -20 and 85 °C, ff at 1.62 V, passives against transistors, ramps of 1 µs and 10 ms) are tabulated in the design note *Crossings of process, supply and temperature*. No row missed at any crossing when the table was taken with the programmable gain. The crossings were not run again with the choppers, apart from the control bench at sf_cold (dead time 0.52 ns with the earlier delay inverters, schematic). The pending list is empty: the specification's later work, the programmable gain and the chopped input, is built.

## Use

These two commands set up and run the main job, the acquire bench at tt in both modes, and run the tests:

```
make setup acquire
make test
```

`make signoff` netlists the schematics, draws the core and runs `signoff run` on signoff/jiabuf.toml and signoff/jiabuf_opamp.toml, the whole sign-off over corners and mismatch, in about fifteen minutes on 8 cores. `make crossings` runs the short benches at the crossing corners, outside CI, and `make render` draws doc/jiabuf_opamp_layout.png from the layout. After a sign-off run, `make datasheet` redraws the curves of the datasheet (doc/plots.py) and rewrites its table of electrical characteristics (doc/characteristics.py) from the run folders in build/signoff/jiabuf/spec.

The project needs these tools on PATH: `signoff`, the sign-off command of this machine, together with ngspice, xschem, Magic, GNU make and Python 3 with NumPy, pytest and matplotlib (`make setup` installs the three Python packages). `make render` also needs KLayout. The sky130A PDK must lie under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints, and the design is not signed off. The present verdicts are SIGNOFF PASS for both signoff/jiabuf.toml and signoff/jiabuf_opamp.toml, and the pending list is empty.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each cell, with the signal path wired and the reason for each size beside the device |
| layout/ | the Magic script that draws jiabuf_opamp, and the script that renders it |
| benches/ | one plain ngspice deck for each bench, the SAR load, and the measurement scripts in benches/post/ |
| signoff/ | the configurations of the driver and of the drawn core, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the ramp variants of the start-up bench |
| model/ | the Python model of the driver (amplifier.py), its fits (fit.py), the runs it makes at a corner (simulate.py, decks/) and its sign-off bench (bench.py) |
| tests/ | pytest tests of the measurement scripts and the model, with their inputs and the planted circuit and layout faults in tests/cases/ |
| doc/ | the datasheet with its curves and the scripts that draw them, the design review table and the design notes |

`make` netlists every schematic into build/, once for simulation and once for LVS with the wire-load capacitors left out, and draws the core into build/layout/. Nothing in build/ is committed.
