# Crossing tt_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_hot_low sets tt transistors, 1.08 V, 85 C, typical passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.0938 | mV | tt_hot_low | 1.0938 | 1.0938 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.944 | ns | tt_hot_low | 31.944 | 31.944 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 5.3072 | mV | tt_hot_low | 5.3072 | 5.3072 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.9349 | mV | tt_hot_low | 1.9349 | 1.9349 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.559 | dB | tt_hot_low | 68.559 | 68.559 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.559 | dB | tt_hot_low | 68.559 | 68.559 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 68.453 | deg | tt_hot_low | 68.453 | 68.453 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 60.181 | deg | tt_hot_low | 60.181 | 60.181 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 55.326 | deg | tt_hot_low | 55.326 | 55.326 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 184.76 | uV | tt_hot_low | 184.76 | 184.76 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.5588 dB (at least 72) at tt_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 31.60 | 31.94 | 0.49939 | -0.49904 | 1.57 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.794 | ns | tt_hot_low cm_offset=0.05 | 31.791 | 31.794 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 5.7889 | mV | tt_hot_low cm_offset=0.05 | 4.8516 | 5.7889 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.0273 | mV | tt_hot_low cm_offset=0.05 | 1.0471 | 3.0273 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 31.65 | 31.79 | 0.49989 | -0.49837 | 1.74 |
| cm_offset=0.05 | 30.94 | 31.79 | 0.49879 | -0.49962 | 1.59 |
