# Crossing ff_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs_hot_low sets ff transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_wcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.9478 | mV | ff_wcs_hot_low | 0.9478 | 0.9478 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 33.855 | ns | ff_wcs_hot_low | 33.855 | 33.855 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 1.8888 | mV | ff_wcs_hot_low | 1.8888 | 1.8888 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.4222 | mV | ff_wcs_hot_low | 3.4222 | 3.4222 | met on the schematic |
| OTA differential DC gain | at least 66 | 66.933 | dB | ff_wcs_hot_low | 66.933 | 66.933 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 66.933 | dB | ff_wcs_hot_low | 66.933 | 66.933 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.072 | deg | ff_wcs_hot_low | 71.072 | 71.072 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 59.423 | deg | ff_wcs_hot_low | 59.423 | 59.423 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 57.554 | deg | ff_wcs_hot_low | 57.554 | 57.554 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | ff_wcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 175.88 | uV | ff_wcs_hot_low | 175.88 | 175.88 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 66.9326 dB (at least 72) at ff_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 33.86 | 32.37 | 0.49937 | -0.49905 | 1.57 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 33.593 | ns | ff_wcs_hot_low cm_offset=-0.05 | 32.038 | 33.593 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.6742 | mV | ff_wcs_hot_low cm_offset=0.05 | 1.2297 | 2.6742 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 4.7224 | mV | ff_wcs_hot_low cm_offset=-0.05 | 1.7329 | 4.7224 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 33.59 | 31.91 | 0.49964 | -0.49824 | 2.12 |
| cm_offset=0.05 | 32.04 | 26.96 | 0.49884 | -0.49961 | 1.54 |
