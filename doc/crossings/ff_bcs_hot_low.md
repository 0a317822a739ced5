# Crossing ff_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_bcs_hot_low sets ff transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_bcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.6283 | mV | ff_bcs_hot_low | 1.6283 | 1.6283 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.672 | ns | ff_bcs_hot_low | 31.672 | 31.672 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.8396 | mV | ff_bcs_hot_low | 2.8396 | 2.8396 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.4564 | mV | ff_bcs_hot_low | 3.4564 | 3.4564 | met on the schematic |
| OTA differential DC gain | at least 66 | 66.704 | dB | ff_bcs_hot_low | 66.704 | 66.704 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 66.704 | dB | ff_bcs_hot_low | 66.704 | 66.704 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 65.112 | deg | ff_bcs_hot_low | 65.112 | 65.112 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 57.104 | deg | ff_bcs_hot_low | 57.104 | 57.104 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 57.229 | deg | ff_bcs_hot_low | 57.229 | 57.229 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | ff_bcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 194.7 | uV | ff_bcs_hot_low | 194.7 | 194.7 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 66.7037 dB (at least 72) at ff_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 31.67 | 31.54 | 0.49927 | -0.49882 | 1.91 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 32.145 | ns | ff_bcs_hot_low cm_offset=0.05 | 31.591 | 32.145 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 3.7461 | mV | ff_bcs_hot_low cm_offset=0.05 | 2.0687 | 3.7461 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 4.8584 | mV | ff_bcs_hot_low cm_offset=-0.05 | 1.6726 | 4.8584 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 31.59 | 31.29 | 0.49959 | -0.49789 | 2.52 |
| cm_offset=0.05 | 32.04 | 32.14 | 0.49866 | -0.49947 | 1.87 |
