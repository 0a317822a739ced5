# Crossing tt_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs_hot_low sets tt transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_wcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.868 | mV | tt_wcs_hot_low | 0.868 | 0.868 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 26.619 | ns | tt_wcs_hot_low | 26.619 | 26.619 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 4.6031 | mV | tt_wcs_hot_low | 4.6031 | 4.6031 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.7787 | mV | tt_wcs_hot_low | 1.7787 | 1.7787 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.735 | dB | tt_wcs_hot_low | 68.735 | 68.735 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.735 | dB | tt_wcs_hot_low | 68.735 | 68.735 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.764 | deg | tt_wcs_hot_low | 71.764 | 71.764 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 61.201 | deg | tt_wcs_hot_low | 61.201 | 61.201 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 55.494 | deg | tt_wcs_hot_low | 55.494 | 55.494 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_wcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 177.24 | uV | tt_wcs_hot_low | 177.24 | 177.24 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.7347 dB (at least 72) at tt_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 26.62 | 26.21 | 0.49943 | -0.49914 | 1.43 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.544 | ns | tt_wcs_hot_low cm_offset=0.05 | 26.277 | 28.544 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 5.0251 | mV | tt_wcs_hot_low cm_offset=0.05 | 4.2056 | 5.0251 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.8036 | mV | tt_wcs_hot_low cm_offset=0.05 | 0.9481 | 2.8036 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 26.28 | 26.05 | 0.49989 | -0.49851 | 1.60 |
| cm_offset=0.05 | 28.54 | 27.87 | 0.49887 | -0.49968 | 1.45 |
