# Crossing ff_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_bcs_hot_low sets ff transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_bcs_hot_low --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.556 | mV | ff_bcs_hot_low | 1.556 | 1.556 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 27.668 | ns | ff_bcs_hot_low | 27.668 | 27.668 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 24.995 | mV | ff_bcs_hot_low | 24.995 | 24.995 | missed on the schematic |
| OTA differential DC gain | at least 66 | 64.713 | dB | ff_bcs_hot_low | 64.713 | 64.713 | missed on the schematic |
| OTA differential DC gain, stretch | at least 72 | 64.713 | dB | ff_bcs_hot_low | 64.713 | 64.713 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 62.816 | deg | ff_bcs_hot_low | 62.816 | 62.816 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 69.906 | deg | ff_bcs_hot_low | 69.906 | 69.906 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 58.781 | deg | ff_bcs_hot_low | 58.781 | 58.781 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.35 | us | ff_bcs_hot_low | 1.35 | 1.35 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 207.6 | uV | ff_bcs_hot_low | 207.6 | 207.6 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 24.9953 mV (at most 10) at ff_bcs_hot_low
dc_gain, missed on the schematic: 64.7126 dB (at least 66) at ff_bcs_hot_low
noise, missed on the schematic: 207.604 uV (at most 200) at ff_bcs_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 64.7126 dB (at least 72) at ff_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 27.67 | 27.07 | 0.49931 | -0.49875 | 1.94 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 50 | ns | ff_bcs_hot_low cm_offset=-0.05 | 29.388 | 50 | missed on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 46.042 | mV | ff_bcs_hot_low cm_offset=0.05 | 14.997 | 46.042 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
settling, missed on the schematic: 50 ns (at most 40) at ff_bcs_hot_low cm_offset=-0.05; 2 values from 29.388 to 50, 1 outside
output_cm_settling, missed on the schematic: 46.0422 mV (at most 10) at ff_bcs_hot_low cm_offset=0.05; 2 values from 14.997 to 46.042, 2 outside
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 27.56 | 27.22 | 0.49940 | -0.49745 | 3.15 |
| cm_offset=0.05 | 29.39 | 27.51 | 0.49823 | -0.49954 | 2.22 |
