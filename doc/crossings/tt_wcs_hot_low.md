# Crossing tt_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs_hot_low sets tt transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_wcs_hot_low --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.9331 | mV | tt_wcs_hot_low | 0.9331 | 0.9331 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 23.144 | ns | tt_wcs_hot_low | 23.144 | 23.144 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 13.75 | mV | tt_wcs_hot_low | 13.75 | 13.75 | missed on the schematic |
| OTA differential DC gain | at least 66 | 68.795 | dB | tt_wcs_hot_low | 68.795 | 68.795 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.795 | dB | tt_wcs_hot_low | 68.795 | 68.795 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 70.302 | deg | tt_wcs_hot_low | 70.302 | 70.302 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 75.701 | deg | tt_wcs_hot_low | 75.701 | 75.701 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 53.17 | deg | tt_wcs_hot_low | 53.17 | 53.17 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.35 | us | tt_wcs_hot_low | 1.35 | 1.35 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 190.81 | uV | tt_wcs_hot_low | 190.81 | 190.81 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 13.7498 mV (at most 10) at tt_wcs_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.7951 dB (at least 72) at tt_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 23.14 | 22.94 | 0.49922 | -0.49924 | 1.54 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 25.692 | ns | tt_wcs_hot_low cm_offset=0.05 | 21.88 | 25.692 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 26.087 | mV | tt_wcs_hot_low cm_offset=0.05 | 6.6323 | 26.087 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 26.0867 mV (at most 10) at tt_wcs_hot_low cm_offset=0.05; 2 values from 6.6323 to 26.087, 1 outside
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 21.88 | 21.68 | 0.49979 | -0.49859 | 1.63 |
| cm_offset=0.05 | 25.34 | 25.69 | 0.49836 | -0.49979 | 1.85 |
