# Crossing tt_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs_hot_low sets tt transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_bcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.3924 | mV | tt_bcs_hot_low | 1.3924 | 1.3924 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.731 | ns | tt_bcs_hot_low | 30.731 | 30.731 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 6.0195 | mV | tt_bcs_hot_low | 6.0195 | 6.0195 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.9986 | mV | tt_bcs_hot_low | 1.9986 | 1.9986 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.358 | dB | tt_bcs_hot_low | 68.358 | 68.358 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.358 | dB | tt_bcs_hot_low | 68.358 | 68.358 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 65.135 | deg | tt_bcs_hot_low | 65.135 | 65.135 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 58.86 | deg | tt_bcs_hot_low | 58.86 | 58.86 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 55.114 | deg | tt_bcs_hot_low | 55.114 | 55.114 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_bcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 194.57 | uV | tt_bcs_hot_low | 194.57 | 194.57 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.3579 dB (at least 72) at tt_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 30.64 | 30.73 | 0.49934 | -0.49892 | 1.74 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.129 | ns | tt_bcs_hot_low cm_offset=0.05 | 30.544 | 31.129 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 6.5521 | mV | tt_bcs_hot_low cm_offset=0.05 | 5.5248 | 6.5521 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.1495 | mV | tt_bcs_hot_low cm_offset=0.05 | 1.0552 | 3.1495 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 30.54 | 30.45 | 0.49988 | -0.49819 | 1.92 |
| cm_offset=0.05 | 30.88 | 31.13 | 0.49869 | -0.49955 | 1.76 |
