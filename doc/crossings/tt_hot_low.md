# Crossing tt_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_hot_low sets tt transistors, 1.08 V, 85 C, typical passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_hot_low --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.0729 | mV | tt_hot_low | 1.0729 | 1.0729 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.111 | ns | tt_hot_low | 28.111 | 28.111 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 11.784 | mV | tt_hot_low | 11.784 | 11.784 | missed on the schematic |
| OTA differential DC gain | at least 66 | 68.715 | dB | tt_hot_low | 68.715 | 68.715 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.715 | dB | tt_hot_low | 68.715 | 68.715 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 66.977 | deg | tt_hot_low | 66.977 | 66.977 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 74.237 | deg | tt_hot_low | 74.237 | 74.237 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 52.886 | deg | tt_hot_low | 52.886 | 52.886 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.35 | us | tt_hot_low | 1.35 | 1.35 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 198.22 | uV | tt_hot_low | 198.22 | 198.22 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 11.7837 mV (at most 10) at tt_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.7146 dB (at least 72) at tt_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 28.11 | 27.21 | 0.49916 | -0.49916 | 1.68 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 29.159 | ns | tt_hot_low cm_offset=0.05 | 27.814 | 29.159 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 25.122 | mV | tt_hot_low cm_offset=0.05 | 4.9134 | 25.122 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 25.1225 mV (at most 10) at tt_hot_low cm_offset=0.05; 2 values from 4.9134 to 25.122, 1 outside
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 27.81 | 27.47 | 0.49978 | -0.49846 | 1.77 |
| cm_offset=0.05 | 29.16 | 26.61 | 0.49823 | -0.49976 | 2.01 |
