# Programmable gain

## Design

Two pins, gain1 and gain0, select the closed-loop gain. Each has a weak pull-down, so a floating pair gives gain 2.

| gain1 gain0 | Gain | Input range (V) | Tap joined to mid | Cc (pF) | Cf units in |
|---|---|---|---|---|---|
| 0 0 | 2 | 0.15 to 0.65 | tap4 (four units from vss) | 2.4 (C1 to C4) | CF, CFA, CFB |
| 0 1 | 4 | 0.075 to 0.325 | tap2 | 1.8 (C1 to C3) | CF, CFA |
| 1 0, 1 1 | 8 | 0.0375 to 0.1625 | tap1 | 1.2 (C1, C2) | CF |

jiabuf_control decodes the pins with static CMOS (two input inverters, a NAND, a NOR and buffers) into sel2, sel4 and sel8, with sel2_b and sel8_b for the park switches, and it holds the mode buffers that drive rzen and rzen_b. It has no clock and no state.

The tap switches MT4, MT2 and MT1 (nfet_01v8, 2 µm by 0.15 µm, MT4 0.8 µm since the chopped input, design note *Chopped input in the monitoring mode*) join one tap of the string to mid, which drives only the op-amp's gate, so no DC current flows through a switch and its on-resistance sets no gain error. Its on-resistance and the input capacitance form a pole inside the loop, which the phase margin rows at each gain include. The loop bench prints the capacitance that the five switches on mid add there (inn_switch_ff), 8.7 to 16.7 fF over the corners and gains on the schematic.

Cc is the four 17 µm MIM units of gain 2. C1 and C2 stay on cz. C3 joins at gains 2 and 4 and C4 at gain 2, each through a series switch on the cz side (MS3, MS4), where the level is near V(n1) and an nfet conducts well. The crossover is β·gm1/(2π·Cc), so Cc falls with β, but never below half of gain 2's Cc because the output pole gm6/(C2 + C1 + C1·C2/Cc) falls with it.

## Series switch size

The series switch adds its on-resistance to Rz for its unit, and the rz bench prints the product with gm6 through MS4 (rz_switched_gm6, own row 0.8 to 1.25) beside rz_gm6. Schematic runs in the fast mode, where Rz is near 110 to 160 Ω:

| MS3, MS4 (L = 0.15 µm) | rz_switched_gm6, tt | ss_cold | fs_hot_low |
|---|---|---|---|
| W = 40 µm, nf = 4 | 1.254 | 1.447 | 1.708 |
| W = 120 µm, nf = 12 | 1.071 | 1.136 | 1.236 |
| W = 200 µm, nf = 20 | | 1.074 | 1.142 |

The 40 µm switch is about 39 Ω at fs_hot_low, against 13 Ω at 120 µm in a scratch deck. 200 µm is kept.

## Parking an unused unit

A unit that is switched off must not float, because its plate would follow out below ground at gain 8 and forward-bias the switch's junction. Three ways of holding it were run on the schematic, each on the gain-change bench (changes between gains 2 and 8 at vin = 0.1 V and 0.0375 V) and the loop and step benches.

| Park | Result |
|---|---|
| on n1, nfet W = 1 µm | the parked unit stays in the Miller path through the park switch: at gain 8 the fast-mode crossover at tt is 3.47 MHz against 6.47 MHz, and settle_fast at gain 8 and ss_cold is 379 ns against 148 ns |
| on vss, nfet W = 1 µm | the plate drops from near V(n1) to 0 V and pulls out with it: the output dips to −73 mV (ff_hot, monitoring) when the gain goes from 2 to 8 with the output at 0.075 V |
| on out, transmission gate, with half-size dummies on cz | least output 54 mV at the same change (ss_cold, monitoring) and 62 mV in the fast mode on the schematic, and 62 mV (ss_cold, monitoring) with the core extracted |

Parked on out, a unit has both plates on one net, so parking it moves no charge into out and the unit leaves the loop. About half of the remaining dip came from the channel charge of the two 200 µm series switches, which the dummies MD3 and MD4 (100 µm, drain and source on cz, gates on the complement) take back as the switches open. The park gate must pass 0.3 to 1.3 V, so it is a transmission gate (MK3 and MKP3, MK4 and MKP4). The dummies and the park gates cost 0.2° of phase margin at gain 2 and fs_hot_low in the fast mode (56.97° against 57.14°, schematic).

## Cf per gain

Cf is split in the same way as Cc. CF (6 µm, about 0.08 pF) is always in, CFA (6 µm) joins at gains 2 and 4 and CFB (12 µm, about 0.3 pF) at gain 2, each through a 2 µm nfet to mid and parked on vss by a 0.5 µm nfet when out. On the schematic the divider bench gives doublets of 23 to 70 ns at gains 4 and 8, so these starting values were kept, and the string is slightly undercompensated at every gain (tau_pole above tau_zero).

## Fast-mode folding current

The output error of an acquisition at gain 8 is eight times the input offset plus the part that the SAR switch leaves on its capacitor. At ff_hot in the fast mode on the schematic, with the folding current at 44 µA, the three acquisitions of the acquire bench missed G·vin by −1.30 mV (1.3 V out), −2.75 mV (0.8 V) and −5.36 mV (0.3 V). Eight times the systematic offset of −0.286 mV accounts for −2.29 mV of each, and the rest follows the output level as the SAR switch's charge does, about −3 mV at 0.3 V out at every gain. The offset comes from V(ng) − V(n1), 140 mV in the fast mode at ff_hot against 28 mV in the monitoring mode, across the folding sources' output conductance, which scales with their current. A lower fast-mode folding current slows the falling edge, which recovery_fast holds.

| Fast-mode folding current (MSB1 to MSB7) | Offset, ff_hot, fast | Acquisition error at gain 8, ff_hot, fast | recovery_fast at ss_cold |
|---|---|---|---|
| 44 µA (W = 3 µm) | −0.286 mV, schematic | 5.36 mV, schematic | 281.4 ns, extracted core |
| 41 µA (W = 2.8 µm) | −0.242 mV, extracted core | 4.90 mV, extracted core | 291.6 ns, extracted core |
| 38 µA (W = 2.6 µm) | −0.220 mV, schematic | 4.79 mV, schematic | 304.3 ns, extracted core |
| 30 µA (W = 2 µm) | −0.145 mV, schematic | 4.19 mV, schematic | 333.9 ns, schematic |

41 µA is kept. Both rows hold with little room (4.90 mV against 5.1 mV, 291.6 ns against 300 ns), and the figures of the 41 µA line come from the sign-off run `signoff run signoff/jiabuf.toml`. More room at gain 8 would need the folding sources' output conductance lowered in the core (longer MB3 and MB4, or a cascode), which moves the random offset and is not done here.
