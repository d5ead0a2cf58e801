# Devices on model bins with parameter-check messages

## Failure

With the pull-down MPD on the fast pin drawn as nfet_01v8 at W = 0.42 µm, L = 20 µm, every run at ss stopped in BSIM4 parameter checking with "Pclm is not positive". Later, a bsim4v5.out left at the project root named the start-up pull-up MS3 in jiabuf_bias (pfet_01v8, W = 0.42 µm, L = 20 µm) with the same message.

## Cause

The kit's bin for those sizes carries a negative Pclm at the ss corner. ngspice writes its check messages to bsim4v5.out in the working folder, which it overwrites for each model, so a run log shows at most the last one.

## Check

Every device geometry of the netlists was simulated alone, one deck a geometry, at tt, ss, ff, sf and fs at -20 and 85 °C, and each bsim4v5.out was read.

| Device | Size (µm) | Message | Corners |
|---|---|---|---|
| MS1 to MS3 (bias) | pfet_01v8 0.42/20 | Fatal: Pclm not positive, A2 above 1 | ss |
| MK (bias) | nfet_01v8 1/1 | Eta0 negative | ss |
| MSW, MI1N, MI2N (mirrors) | nfet_01v8 4/0.15, 0.5/0.15 | Eta0 negative | ff, ss |
| MI1P, MI2P (mirrors), MG2 (op-amp) | pfet_01v8 1/0.15, 2/0.15 | A2 above 1, Pdibl1 and Pdibl2 negative | ff |
| XMN (bench SAR switch) | nfet_01v8_lvt 8/0.15 | Pdibl2 negative | ff |
| MSWB (mirrors) | nfet_01v8 4/0.15 | Eta0 negative | ff, ss |
| MC3, MC4 (op-amp), MCRB (mirrors) | nfet_01v8_lvt 22/0.5, 21/0.5 | Eta0 negative (−1e-4) | ss |
| XMINVP (bench switch driver) | pfet_01v8 2/0.15 | A2 above 1, Pdibl1 and Pdibl2 negative | ff |

## Fix

Each device moved to a bin that checks clean at all ten corners.

| Device | New size (µm) |
|---|---|
| MPD | nfet_01v8 0.42/16 |
| MS1 to MS3 | pfet_01v8 0.42/12 |
| MK | nfet_01v8 2/2 |
| MSW, MSWB, MI1N, MI2N | nfet_01v8 4/0.18, 0.5/0.18 |
| MC3, MC4, MCRA, MCRB | nfet_01v8_lvt L = 0.55 |
| MI1P, MI2P, MG2, XMINVP | pfet_01v8 1/0.18, 2/0.18 |
| XMN | nfet_01v8_lvt 8/0.18 |

MG1 and MG3 (nfet_01v8 1/0.15) already check clean. MCRA (1/0.5) checks clean too, and moves with the cascodes because it sets their gate. The shorter pull-up chain raises the idle pull-up current by about 1.7 times, which MS4 still sinks many times over. The bench switch keeps 1.34 kΩ at ss_cold (ron bench, `signoff sim signoff/jiabuf.toml ron`). bsim4v5.out is ignored by git, since it is a run output.
