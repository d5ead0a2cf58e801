# Chopped input in the monitoring mode

## Design

The chop pin selects one of two polarities of the first stage. In state a (chop low, and always in the fast mode) the input chopper joins inn to the gates of M1A to M1D (g1) and inp to those of M2A to M2D (g2), and the output chopper joins the drain of MC3 (d3) to the mirror's gate line ng and the drain of MC4 (d4) to n1. State b swaps both. The pair, the mirror, the cascodes, the slew boosters and the folding sources lie between the choppers, so their offset changes sign with chop, while M6, M7, Rz and Cc keep their polarity. Each folding source and each booster stays on its own cascode. The converter toggles chop between conversions and averages each pair of results, so no clock runs inside the IP.

| Devices | Type | W/L (µm), fingers | Between | Reason |
|---|---|---|---|---|
| MIA1, MIA2, MIB1, MIB2 | nfet_01v8 | 20/0.15, 4 | inn or inp (shared drains) and g1 or g2 | inputs of 0.0375 to 0.65 V conduct at 1.62 V; wide enough that the on-resistance with the quad's gates costs under a degree |
| MOA3, MOA4, MOB3, MOB4 | nfet_01v8 | 20/0.15, 4 | d3 or d4 and ng or n1 | pole with the gate line above ten times the fast crossover (chop_pole_ratio) |
| MH devices in jiabuf_control | static CMOS | | chop, rzen to cha, chb | c = chop and not fast; cross-coupled NOR gates, each fed back from the other phase's buffered output through two inverters of L = 1 µm |

No DC current flows in a chopper switch: g1 and g2 are gates, ng and n1 carry no DC current. A phase rises only after the other has fallen through its buffer and the delay, so inp never meets inn and the gate line never meets n1. The control bench prints the dead time at every chop edge and every fast edge with chop high (chop_dead_ns) and how far a phase moves on a chop edge in the fast mode (chop_hold_mv).

What the mean of the two states leaves is the offset outside the choppers, the difference between the two states' parasitics and the channel charge that has not settled when the converter samples. The first part comes from the cascode drains' levels. The diode side's drain sits at V(ng) and the output side's at V(n1) in both states, so the difference of the current that a half of the first stage gives out at the two levels does not change sign. It is the monitoring mode's systematic offset, which the row offset_systematic_monitor_budget holds within ±50 µV in either state. The layout mirrors each chopper about its axis, so the two states see the same parasitics.

## Phase margin in the fast mode

### Failure

With the choppers in the schematic and the core unchanged otherwise, pm_fast at fs_hot_low fell from 56.91° to 54.75° on the schematic (input chopper W = 10 µm), and the drawn core gave 53.61°, against 55°.

### Cause

Two parts. The on-resistance of the input switch lies between inn and the quad's gates, and the chopper's junctions and the on switch's channel add 40 to 47 fF to inn (inn_chopper_ff, loop bench). Cf at gain 2 had been set for the tap's capacitance without them, so the divider is further from its flat point. The output chopper's on-resistance hardly enters: the cascode's drain is a current source, so a series resistance before the gate line moves only the drain.

### Attempts

All at fs_hot_low in the fast mode, loop bench. The model agreement is the row model_agreement (at most 15%).

| Change | pm_fast | Note |
|---|---|---|
| input chopper W = 5, 10, 20, 40 µm (nf 2, 2, 4, 8) | 53.39°, 54.75°, 55.11°, 54.83° (schematic) | 20 µm kept; beyond it the junctions cost more than the resistance saves |
| output chopper W = 40 µm | 54.49° against 54.75° (schematic) | its capacitance costs more than its resistance |
| CFB 13 µm, then 14 µm | 54.95°, 55.76° (extracted core) | model_agreement 26.9% (ff_hot) and 35.3% (fs_hot_low) with CFB 13, 38.1% (ss_hot) with CFB 14 |
| MT4 W = 6 µm, 1 µm, 0.6 µm (CFB 12 µm) | 53.53°, 54.94°, 55.50° (extracted core) | at 0.6 µm settle_fast reached 175 ns at ss_cold and model_agreement 15.5% |
| M7 7.7% wider | +0.3° (schematic) | not worth its monitoring current |
| C4 19 µm, then 21 µm (CFB 12 µm, MT4 2 µm) | 56.23°, 57.36° (schematic) | recovery_fast at ss_cold 280.1 ns and 288.3 ns (schematic) |

A larger Cf restores the margin, but the transistors' step then settles without the small undershoot that the model still shows, and the model's settling runs up to 38% long. The model overshoots the 0.6 V to 1.1 V step about twice as far as the transistors (85 mV against 43 mV at ff_hot, also before the choppers), so its settling time jumps once the transistors' undershoot falls inside the band.

### Fix

C4 grows from 17 µm to 19 µm (Cc at gain 2 from 2.4 to about 2.55 pF), and MT4 narrows from 2 µm to 1 µm, whose on-resistance keeps the string off mid above the crossover so that Cf sets β there. CFB stays at 12 µm. On the schematic this gives 57.19° at fs_hot_low and 58.61° at ff_hot, recovery_fast 279.3 ns and settle_fast 157.3 ns at ss_cold, and divider_doublet at most 162.4 ns (ss_hot, fast mode).

## Chopped residual in the model

The first cut of the model took the outside offset as the difference of the current of a folding source copy with its drain at V(ng) and at V(n1), over gm1, and gave −19.3 µV at tt in the monitoring mode against −1.1 µV from the transistors. With copies of the whole half (folding source, cascode, booster, mirror and quad) it gave −25.4 µV. Most of V(ng) − V(n1) is what holds n1 at the level that the output needs, which the loop's finite gain already counts, so the model takes vout/a0 off (model/amplifier.py, Chopper). It then gives +3.2 µV at tt against −1.1 µV from the transistors (schematic).

## Dead time at ff_hot

With the feedback delay inverters at L = 0.5 µm the dead time was 0.354 ns at ff_hot (schematic), 54 ps above its 0.3 ns row. At L = 1 µm it is 0.84 ns at ff_hot and 1.76 ns at ss_hot. The control bench runs with trtol = 1, since at the default ngspice crossed a phase swap in one or two steps and read 0.10 ns at tt for a dead time that a 10 ps step gives as 0.49 ns.
