# jiabuf

jiabuf is a dual-speed, non-inverting gain-of-two driver for the 10-bit SAR converter of a wearable ECG and PPG sensor hub, built from SKY130 transistors at 1.8 V. It takes 0.15 to 0.65 V through a 1 kΩ source and drives 0.3 to 1.3 V into the converter's sampling switch and 2 pF sampling capacitor. A monitoring mode runs continuously at under 100 µA, and a fast mode serves burst acquisition at under 0.9 mA. The fast pin selects the mode.

The driver is a two-stage Miller op-amp with a PMOS input pair, closed by a resistive divider. The pair's drains sit on the sources of two cascodes held near 0.3 V, which keep the pair saturated at the bottom of the input range at every corner, and the NMOS mirror below them takes its gate from the cascode on the diode side. A constant-gm reference feeds a mirror bank that scales the tail and the second stage by eight between the modes. The Miller zero is held near infinity by a nulling resistor of triode nfet_01v8 segments, whose gate bias comes from a replica of the second stage, and the number of segments switched in follows gm6 from one mode to the other.

## Block diagram

```
 jiabuf = jiabuf_core with mid joined to inn
 +--------------------------------------------------------------------------+
 | jiabuf_bias        jiabuf_mirrors                 jiabuf_opamp           |
 | beta multiplier    iref -> vbp (M5, M7)           M1A-D/M2A-D lvt quad   |
 | R_B, kick -- iref> vrz (Rz replica)               M3/M4, M6 lvt          |
 |                    vbb, vcn (folding, cascode)    MC3/MC4, MB3/MB4       |
 |                    fast -> rzen, rzen_b  -------> Cc 2 pF, Rz segments   |
 |                                                                          |
 vin -[1 kOhm]-----------------------------------> inp       out ----------+-- vout
 |                                          inn <--+                       |   |
 |                                                 | (loop break)          |   SAR switch
 |                                          mid ---+-- jiabuf_divider -----+   2 pF
 +--------------------------------------------------------------------------+
```

| Cell | Ports | Contents |
|---|---|---|
| jiabuf | vdd vss vin vout fast | jiabuf_core with mid joined to inn |
| jiabuf_core | vdd vss vin vout fast mid inn | the four blocks and their estimated wire loads |
| jiabuf_bias | vdd vss iref | beta multiplier, R_B in res_high_po, start-up kick |
| jiabuf_mirrors | vdd vss iref fast vbp vrz rzen rzen_b vcn vbb | mirror bank with drain-switched segments, Rz replica, cascode gate and folding-source bias, mode buffers, pull-down on fast |
| jiabuf_opamp | vdd vss inp inn out vbp vrz rzen rzen_b vcn vbb | two-stage Miller op-amp with a cascoded mirror load, cap_mim_m3_1 Cc and switched Rz segments |
| jiabuf_divider | out mid vss | Rf = Rg = 31.75 kΩ in res_high_po, Cf = 0.37 pF |

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| vin | input | 0.15 to 0.65 V, driven through 1 kΩ |
| vout | output | 0.3 to 1.3 V into the SAR switch and 2 pF |
| fast | input | high selects the fast mode; a weak pull-down holds a floating pin in the monitoring mode |

## Results

Every figure below comes from the schematic netlists, with junction areas and estimated wire loads, in a whole `signoff run` of signoff/jiabuf.toml with the corner fs_hot_low added (fs, 1.62 V, 85 °C, low passives), on 2026-12-25. It is the worst over the corners tt, ss_cold, ss_hot, ff_hot and fs_hot_low unless the row names fewer. None comes from an extracted layout, because the op-amp core is not drawn yet, and none from a model.

| Row | Limit | Fast mode | Monitoring mode | Status |
|---|---|---|---|---|
| Open-loop DC gain, least over 0.3 to 1.3 V | at least 60 dB | 81.1 dB (ff_hot) | 81.5 dB (ff_hot) | met on the schematic |
| Loop phase margin at gain 2 with the SAR load | at least 55° | 56.2° (fs_hot_low) | 67.0° (fs_hot_low) | met on the schematic |
| 0.1% settling of the 0.6 V to 1.1 V step | 200 ns fast, 2 µs monitoring (stretch) | 164 ns (ss_hot) | 1405 ns (ss_cold) | met on the schematic |
| Random input offset sigma, 50 seeds at tt | at most 1.5 mV | 1.35 mV | 1.31 mV | met on the schematic |
| Systematic input offset | within ±1 mV | −0.41 mV (ff_hot) | −0.03 mV (ff_hot) | met on the schematic |
| Supply current at tt | 900 µA fast, 100 µA monitoring | 695 µA | 94.3 µA | met on the schematic |
| Input-referred noise at 1 kHz | at most 100 nV/√Hz (stretch) | | 79.8 nV/√Hz (fs_hot_low) | met on the schematic |
| Sampled error of SAR acquisitions | at most 5.1 mV | 3.39 mV (ff_hot) | 3.48 mV (ff_hot) | met on the schematic |
| Sampled error over start-up and mode changes, tt | at most 5.1 mV | 2.83 mV | 2.83 mV | met on the schematic |
| Start-up from a 100 µs supply ramp | at most 150 µs | 101.2 µs (ss_cold) | 101.2 µs (ss_cold) | met on the schematic |
| Model against transistors, fast-mode settling | at most 15% | | | the model is not built |
| Rz·gm6 (own row) | 0.8 to 1.25 | 0.90 to 1.19 | 0.75 to 1.44 | missed in the monitoring mode |
| Divider doublet below a tenth of the band (own row) | at most 200 ns | 108 ns (ss_hot) | 69 ns (ss_hot) | met on the schematic |
| Mirror gate line dip at mode edges (own row) | at most 5% | 3.04% (ff_hot) | | met on the schematic |
| Bench SAR switch on-resistance (own row) | at most 2 kΩ | 1.35 kΩ (ss_cold) | | met |
| Loop margin against small-step overshoot, tt (own row) | at most 3° | 1.79° | 1.96° | met on the schematic |

The crossings outside CI (sf and fs at -20 and 85 °C, fs at 1.62 V and 85 °C with low passives, ff at 1.62 V, passives against transistors, ramps of 1 µs and 10 ms) are tabulated in the design note *Crossings of process, supply and temperature*. The input bottom failed at fs and 85 °C and at ff with 1.62 V with the diode-connected mirror, and the cascoded mirror load mends it (design note *Input pair in triode at fs, 1.62 V and 85 °C*). Only rz_gm6 still misses there, in the monitoring mode, and stands in signoff/pending.

## Use

These two commands set up and run the main job, the acquire bench at tt in both modes, and run the tests:

```
make setup acquire
make test
```

`make signoff` netlists the schematics and runs `signoff run signoff/jiabuf.toml`, the whole sign-off over corners and mismatch, in about a minute on 8 cores. `make crossings` runs the short benches at the crossing corners, outside CI.

The project needs these tools on PATH: `signoff`, the sign-off command of this machine, together with ngspice, xschem, GNU make and Python 3 with NumPy and pytest (`make setup` installs the two Python packages). The sky130A PDK must lie under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints, and the design is not signed off. The present verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each cell, with the reason for each size beside the device |
| benches/ | one plain ngspice deck for each bench, the SAR load, and the measurement scripts in benches/post/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the ramp variants of the start-up bench |
| tests/ | pytest tests of the measurement scripts, with their inputs and the planted faults in tests/cases/ |
| doc/ | the design review table and the design notes |

`make` netlists every schematic into build/, once for simulation and once for LVS with the wire-load capacitors left out. Nothing in build/ is committed.
