# Crossing tt_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs_hot_low sets tt transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_bcs_hot_low --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.2094 | mV | tt_bcs_hot_low | 1.2094 | 1.2094 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 27.068 | ns | tt_bcs_hot_low | 27.068 | 27.068 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 10.381 | mV | tt_bcs_hot_low | 10.381 | 10.381 | missed on the schematic |
| OTA differential DC gain | at least 66 | 68.614 | dB | tt_bcs_hot_low | 68.614 | 68.614 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.614 | dB | tt_bcs_hot_low | 68.614 | 68.614 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 63.629 | deg | tt_bcs_hot_low | 63.629 | 63.629 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 72.613 | deg | tt_bcs_hot_low | 72.613 | 72.613 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 52.578 | deg | tt_bcs_hot_low | 52.578 | 52.578 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.35 | us | tt_bcs_hot_low | 1.35 | 1.35 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 208.06 | uV | tt_bcs_hot_low | 208.06 | 208.06 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 10.3809 mV (at most 10) at tt_bcs_hot_low
noise, missed on the schematic: 208.061 uV (at most 200) at tt_bcs_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.6136 dB (at least 72) at tt_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 27.07 | 26.50 | 0.49908 | -0.49906 | 1.85 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.494 | ns | tt_bcs_hot_low cm_offset=0.05 | 26.543 | 28.494 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 23.901 | mV | tt_bcs_hot_low cm_offset=0.05 | 3.2108 | 23.901 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 23.9015 mV (at most 10) at tt_bcs_hot_low cm_offset=0.05; 2 values from 3.2108 to 23.901, 1 outside
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 26.54 | 26.39 | 0.49976 | -0.49830 | 1.94 |
| cm_offset=0.05 | 28.49 | 26.80 | 0.49807 | -0.49971 | 2.22 |
