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

All at fs_hot_low in the fast mode, loop bench, unless a row names another bench. model_agreement is the row of the model against the transistors (at most 15%), and recovery_fast the overload row (at most 300 ns, worst at ss_cold).

| Change | pm_fast | Other rows |
|---|---|---|
| input chopper W = 5, 10, 20, 40 µm (nf 2, 2, 4, 8) | 53.39°, 54.75°, 55.11°, 54.83° (schematic) | 20 µm kept; beyond it the junctions cost more than the resistance saves |
| output chopper W = 40 µm | 54.49° against 54.75° (schematic) | its capacitance costs more than its resistance |
| CFB 13 µm, then 14 µm | 54.95°, 55.76° (extracted core) | model_agreement 31.9% (ff_hot) with CFB 13, 38.1% (ss_hot) with CFB 14; recovery_fast 295.7 ns with CFB 14 |
| MT4 W = 6 µm, 1 µm (CFB 12 µm) | 53.53°, 54.94° (extracted core) | with 1 µm model_agreement at most 12.2% and recovery_fast 298.2 ns |
| MT4 W = 1 µm with CFB 13 µm | 55.98° (extracted core) | model_agreement 26.9% (ff_hot) and 35.3% (fs_hot_low) |
| MT4 W = 0.6 µm (CFB 12 µm) | 55.50° (extracted core) | settle_fast 175 ns and model_agreement 15.5% at ss_cold |
| M7 7.7% wider | +0.3° (schematic) | not worth its monitoring current |
| C4 19 µm (MT4 1 µm, CFB 12 µm) | 55.97° (extracted core) | recovery_fast 307.7 ns |

A larger Cf restores the margin, but the transistors' step then settles without the small undershoot that the model still shows, and the model's settling runs up to 38% long. The model overshoots the 0.6 V to 1.1 V step about twice as far as the transistors (85 mV against 43 mV at ff_hot, also before the choppers). The closed-loop runs show why: inp reaches inn past the loop, through the quad's gate capacitance and the tail, by s·tf/(1 + s·tg) with tf near 4 ns and tg near 25 ns. With that term in the model the closed-loop response matched the transistors' to 1% at 5 MHz and the overshoot matched (38.7 mV at ff_hot on both), but the term then left a tail of about 1 mV for 100 ns after the step, which the transistors do not show because the quad is steered fully during the step and the tail stops following inp. The settling error grew to 58% at ss_hot, and a term gated by the quad's linear range still gave 36% at fs_hot_low, so the model was left as it was.

### Fix

MT4 narrows from 2 µm to 0.8 µm, whose on-resistance keeps the string off mid above the crossover, so that Cf sets β there. CFB stays at 12 µm and C4 at 17 µm. The three rows that the choppers bear on most then hold with little room at fs_hot_low and ss_cold: pm_fast, model_agreement and recovery_fast (figures below).

### Figures

From the sign-off run `signoff run signoff/jiabuf.toml` with the core extracted: pm_fast 55.2° (fs_hot_low), model_agreement 3.5% to 13.2% (ss_cold), recovery_fast 298.1 ns (ss_cold), settle_fast 164.9 ns (ss_cold), divider_doublet 162.7 ns (ss_hot, fast mode) and chop_pole_ratio 13.4 (fs_hot_low). Before the choppers the same run gave 55.98°, 0.8% to 10.5%, 291.6 ns, 148 ns and 129 ns.

## Chopped residual in the model

The first cut of the model took the outside offset as the difference of the current of a folding source copy with its drain at V(ng) and at V(n1), over gm1, and gave −19.3 µV at tt in the monitoring mode against −1.1 µV from the transistors. With copies of the whole half (folding source, cascode, booster, mirror and quad) it gave −25.4 µV. Most of V(ng) − V(n1) is what holds n1 at the level that the output needs, which the loop's finite gain already counts, so the model takes vout/a0 off (model/amplifier.py, Chopper). It then gives +3.2 µV at tt against −1.1 µV from the transistors (schematic). In the sign-off run, with the core extracted, it gives +3.2 µV against −0.5 µV at tt, 13.4 against 6.1 µV at ss_cold, 2.4 against 6.0 µV at ss_hot, −4.8 against −6.5 µV at fs_hot_low and −4.3 against −24.0 µV at ff_hot. The gap at ff_hot, where the outside offset is largest, is not explained yet: the copies of the half carry no wiring and see the drain levels of the closed loop only, and the junction leakage of the choppers is not in the model.

## Dead time at ff_hot

With the feedback delay inverters at L = 0.5 µm the dead time was 0.354 ns at ff_hot (schematic), 54 ps above its 0.3 ns row. At L = 1 µm it is 0.84 ns at ff_hot and 1.76 ns at ss_hot. The control bench runs with trtol = 1, since at the default ngspice crossed a phase swap in one or two steps and read 0.10 ns at tt for a dead time that a 10 ps step gives as 0.49 ns.
